# Pre-charge and keeper plan
import math
from pathlib import Path

from bhips import spec as specification
from bhips.devices import DeviceData
from bhips.driver import device_path
from bhips.errors import BhipsError
from bhips.records import read_json, write_cell_views

CELL = "bhips_precharge"
PORTS = ("VDD", "VSS", "EN", "KEEP", "VREF", "CFT", "CFB")
DOMAINS = {"rail": {"nmos_body": "VSS", "pmos_body": "VDD"}}
NMOS = "sg13_hv_nmos"
PMOS = "sg13_hv_pmos"
ROOT = Path(__file__).resolve().parent.parent

# kit rppd: head resistance of each end, and the model's first-order temperature coefficient
HEAD_OHM_M = 35e-6
RPPD_TC1 = 170e-6
NOMINAL_TEMP = 27.0
SEGMENT_MAXIMUM_UM = 100.0
LENGTH_GRID_UM = 0.01

# keeper bias diode, mirrored into every tail and into the clamp
BIAS_DIODE = (2.0, 2.0)
BIAS_RESISTOR_W_UM = 0.5
SENSE_RESISTOR_W_UM = 0.5
# replica and output of the clamped mirror
MIRROR_UNIT_P_UM = 8.0
MIRROR_UNIT_N_UM = 3.0
OUTPUT_FINGER_P_UM = 20.0
OUTPUT_FINGER_N_UM = 10.0


class PrechargeError(BhipsError, ValueError):
    pass


def resistor_ohm(sheet_ohm, width_um, length_um, segments, temp):
    """An rppd of equal segments in series, at a temperature."""
    body = sheet_ohm * length_um / width_um * (1 + RPPD_TC1 * (temp - NOMINAL_TEMP))
    return segments * (body + 2 * HEAD_OHM_M / (width_um * 1e-6))


def segments_for(total_um):
    """Equal segments no longer than the generator draws, on the length grid."""
    count = max(1, math.ceil(total_um / SEGMENT_MAXIMUM_UM - 1e-9))
    length = round(math.ceil(total_um / count / LENGTH_GRID_UM - 1e-9) * LENGTH_GRID_UM, 3)
    return count, length


def flying_draws(stage):
    """The inner drivers' charge a period times the frequency, in mA at each corner, the worst output."""
    operating = stage.get("operating")
    if not isinstance(operating, dict) or not operating:
        raise PrechargeError("the stage record has no operating table; run make stage")
    draws = {}
    for corner, outputs in operating.items():
        values = [entry.get("flying_draw_ma") for entry in outputs.values()] if isinstance(outputs, dict) else []
        if not values or not all(isinstance(value, (int, float)) and not isinstance(value, bool) and value > 0 for value in values):
            raise PrechargeError(f"the stage record has no flying_draw_ma at {corner}; run make stage")
        draws[corner] = max(values)
    return draws


def flying_capacitances(stage):
    operating = stage["operating"]
    values = {}
    for corner, outputs in operating.items():
        found = [entry.get("cf_pf") for entry in outputs.values()]
        if not all(isinstance(value, (int, float)) and value > 0 for value in found):
            raise PrechargeError(f"the stage record has no cf_pf at {corner}; run make stage")
        values[corner] = max(found)
    return values


def check_clamp(clamps_ma, draws_ma, margin):
    """The keeper's weakest clamp must carry the worst-corner draw with the margin; returns both corners."""
    weakest = min(clamps_ma, key=clamps_ma.get)
    worst = max(draws_ma, key=draws_ma.get)
    needed = draws_ma[worst] * (1 + margin)
    if clamps_ma[weakest] < needed:
        raise PrechargeError(f"the keeper's clamp of {clamps_ma[weakest]:.2f} mA at {weakest} is under the {draws_ma[worst]:.2f} mA that the "
                             f"inner drivers draw at {worst} with a {100 * margin:g} % margin ({needed:.2f} mA)")
    return weakest, worst


def precharge_sizes(targets, corners, devices, capacitances):
    """Pre-charge resistors for their time constant on the largest C_F, and their switches."""
    ramp_s = targets["ramp_us"] * 1e-6
    tau_s = targets["time_constant_us"] * 1e-6
    width = targets["resistor_w_um"]
    worst = max(corners, key=lambda corner: devices.rppd_ohm_sq(corner.name) * (1 + RPPD_TC1 * (corner.temp - NOMINAL_TEMP)))
    capacitance = max(capacitances.values()) * 1e-12
    resistance = 2 * tau_s / capacitance / (1 + targets["switch_share"])
    sheet = devices.rppd_ohm_sq(worst.name) * (1 + RPPD_TC1 * (worst.temp - NOMINAL_TEMP))
    length = (resistance - 2 * HEAD_OHM_M / (width * 1e-6)) * width / sheet
    if length <= 0:
        raise PrechargeError(f"a {tau_s * 1e6:.3f} us pre-charge needs less than the heads of one rppd")
    length = round(math.floor(length / LENGTH_GRID_UM + 1e-9) * LENGTH_GRID_UM, 3)
    segments, segment = segments_for(length)
    ohm = {corner.name: resistor_ohm(devices.rppd_ohm_sq(corner.name), width, segment, segments, corner.temp) for corner in corners}

    # switches at the share of the resistor, at the weakest corner's full gate drive
    switches = {}
    for kind in (PMOS, NMOS):
        key = "pmos" if kind == PMOS else "nmos"
        ron = max(devices.ron_ohm_um(corner.name, key, corner.vdd) for corner in corners)
        switches[kind] = finger_round(ron / (targets["switch_share"] * min(ohm.values())), kind)
    tau = {corner.name: (ohm[corner.name] + switches_ohm(devices, corner, switches)) / 2 * capacitances[corner.name] * 1e-12 for corner in corners}
    lag = {name: 100 * value / ramp_s for name, value in tau.items()}
    print(f"precharge: two rppd of {segments} x {width} x {segment} um, " + ", ".join(f"{name} {value / 1e3:.2f} kOhm" for name, value in ohm.items()))
    print(f"precharge: switches {switches[PMOS]} um PMOS and {switches[NMOS]} um NMOS; lag at the end of the ramp "
          + ", ".join(f"{name} {value:.3f} %" for name, value in lag.items()) + f" against {targets['error_pct']} %")
    check_lag(lag, targets["error_pct"])
    return {"resistor_w_um": width, "segment_l_um": segment, "segments": segments, "resistor_ohm": ohm,
            "switch_p_um": switches[PMOS], "switch_n_um": switches[NMOS], "tau_us": {name: value * 1e6 for name, value in tau.items()},
            "lag_pct": lag}


def check_lag(lags_pct, error_pct):
    """The worst corner's lag of V_CF behind VDD/2 at the end of the ramp must stay within the error; returns that corner."""
    worst = max(lags_pct, key=lags_pct.get)
    if lags_pct[worst] > error_pct:
        raise PrechargeError(f"V_CF would trail VDD/2 by {lags_pct[worst]:.3f} % at {worst} at the end of the ramp, over {error_pct} %")
    return worst


def switches_ohm(devices, corner, switches):
    return sum(devices.ron_ohm_um(corner.name, "pmos" if kind == PMOS else "nmos", corner.vdd) / width for kind, width in switches.items()) / 2


def finger_round(width_um, kind):
    """A width on the finger grid, in fingers no wider than the generator's limit."""
    limit = OUTPUT_FINGER_P_UM if kind == PMOS else OUTPUT_FINGER_N_UM
    fingers = max(1, math.ceil(width_um / limit - 1e-9))
    finger = math.ceil(width_um / fingers * 100 - 1e-9) / 100
    return round(max(finger, 0.5) * fingers, 2)


def keeper_sizes(targets, corners, devices, draws):
    """Bias resistor, clamp ratio and the hand clamp at every corner."""
    typical = next(corner for corner in corners if corner.process == "tt")
    bias_ohm = (typical.vdd - targets["bias_vgs_v"]) / (targets["bias_ua"] * 1e-6)
    sheet = devices.rppd_ohm_sq(typical.name)
    length = (bias_ohm / (1 + RPPD_TC1 * (typical.temp - NOMINAL_TEMP))) * BIAS_RESISTOR_W_UM / sheet
    segments, segment = segments_for(length)
    bias_ua = {}
    for corner in corners:
        ohm = resistor_ohm(devices.rppd_ohm_sq(corner.name), BIAS_RESISTOR_W_UM, segment, segments, corner.temp)
        bias_ua[corner.name] = (corner.vdd - targets["bias_vgs_v"]) / ohm * 1e6

    # clamp ratio so the weakest bias still carries the worst draw with the margin
    mirror = targets["mirror_ratio"]
    needed_ma = max(draws.values()) * (1 + targets["clamp_margin"])
    ratio = math.ceil(needed_ma * 1e3 / (mirror * min(bias_ua.values())) - 1e-9)
    clamps = {name: value * ratio * mirror * 1e-3 for name, value in bias_ua.items()}
    weakest, worst = check_clamp(clamps, draws, targets["clamp_margin"])
    print(f"keeper: bias rppd {segments} x {BIAS_RESISTOR_W_UM} x {segment} um, " + ", ".join(f"{name} {value:.2f} uA" for name, value in bias_ua.items()))
    print(f"keeper: clamp {ratio} x {mirror} times the bias, " + ", ".join(f"{name} {value:.2f} mA" for name, value in clamps.items())
          + f"; the inner drivers draw {draws[worst]:.2f} mA at {worst}")
    return {"bias_segments": segments, "bias_segment_l_um": segment, "bias_ua": bias_ua, "clamp_ratio": ratio,
            "mirror_ratio": mirror, "clamp_ma": clamps, "draw_ma": draws, "clamp_weakest": weakest, "draw_worst": worst}


class Builder:
    def __init__(self):
        self.devices = []

    def mos(self, name, kind, drain, gate, source, width, length=None, fingers=None):
        if fingers is None:
            limit = OUTPUT_FINGER_P_UM if kind == PMOS else OUTPUT_FINGER_N_UM
            fingers = max(1, math.ceil(width / limit - 1e-9))
        self.devices.append({"name": name, "device": kind, "domain": "rail", "w_um": round(width, 2),
                             "l_um": length or (0.40 if kind == PMOS else 0.45), "fingers": fingers,
                             "drain": drain, "gate": gate, "source": source})

    def resistor(self, name, plus, minus, width, length, segments=1):
        self.devices.append({"name": name, "device": "rppd", "domain": "rail", "w_um": width, "l_um": length,
                             "segments": segments, "plus": plus, "minus": minus})

    def inverter(self, name, source, drain):
        self.mos(f"{name}_n", NMOS, drain, source, "VSS", 1.0)
        self.mos(f"{name}_p", PMOS, drain, source, "VDD", 2.0)


def devices_of(precharge, keeper, targets):
    """Every device of the cell, pre-charge first."""
    build = Builder()
    build.inverter("enable", "EN", "enable_b")
    build.inverter("keep", "KEEP", "keep_b")

    # pre-charge divider
    build.mos("precharge_top_switch", PMOS, "precharge_top", "EN", "VDD", precharge["switch_p_um"])
    build.resistor("precharge_top", "precharge_top", "CFT", precharge["resistor_w_um"], precharge["segment_l_um"], precharge["segments"])
    build.resistor("precharge_bottom", "CFT", "precharge_bottom", precharge["resistor_w_um"], precharge["segment_l_um"], precharge["segments"])
    build.mos("precharge_bottom_switch", NMOS, "precharge_bottom", "enable_b", "VSS", precharge["switch_n_um"])

    # bias, off with KEEP low
    build.mos("bias_switch", PMOS, "bias_top", "keep_b", "VDD", 2.0)
    build.resistor("bias", "bias_top", "bias_n", BIAS_RESISTOR_W_UM, keeper["bias_segment_l_um"], keeper["bias_segments"])
    build.mos("bias_diode", NMOS, "bias_n", "bias_n", "VSS", BIAS_DIODE[0], BIAS_DIODE[1])
    build.mos("bias_off", NMOS, "bias_n", "keep_b", "VSS", 1.0)
    build.mos("bias_p_sink", NMOS, "bias_p", "bias_n", "VSS", BIAS_DIODE[0], BIAS_DIODE[1])
    build.mos("bias_p_diode", PMOS, "bias_p", "bias_p", "VDD", 4.0, 2.0)
    build.mos("bias_p_off", PMOS, "bias_p", "KEEP", "VDD", 1.0)

    # VREF buffer, an amplifier with a follower inside its loop
    build.mos("buffer_tail", NMOS, "buffer_tail", "bias_n", "VSS", 4.0, 2.0)
    build.mos("buffer_input", NMOS, "buffer_mirror", "VREF", "buffer_tail", 4.0, 1.0)
    build.mos("buffer_feedback", NMOS, "buffer_out", "reference", "buffer_tail", 4.0, 1.0)
    build.mos("buffer_load_in", PMOS, "buffer_mirror", "buffer_mirror", "VDD", 4.0, 1.0)
    build.mos("buffer_load_out", PMOS, "buffer_out", "buffer_mirror", "VDD", 4.0, 1.0)
    build.mos("buffer_compensation", NMOS, "VSS", "buffer_out", "VSS", 4.0, 4.0)
    build.mos("buffer_follower", NMOS, "VDD", "buffer_out", "reference", 10.0)
    build.mos("buffer_sink", NMOS, "reference", "bias_n", "VSS", 4.0, 2.0)
    build.mos("buffer_off", NMOS, "buffer_out", "keep_b", "VSS", 1.0)

    # sense networks, X = CFT/3 and Y = (CFB + VREF)/3, every low leg switched alike
    sense_segments, sense_length = segments_for(targets["sense_kohm"] * 1e3 * SENSE_RESISTOR_W_UM / 260.0)
    switch = targets["sense_switch_um"]
    build.resistor("sense_top", "CFT", "sense_x", SENSE_RESISTOR_W_UM, sense_length, sense_segments)
    for index in (1, 2):
        build.resistor(f"sense_top_low{index}", "sense_x", f"sense_x_low{index}", SENSE_RESISTOR_W_UM, sense_length, sense_segments)
        build.mos(f"sense_x_switch{index}", NMOS, f"sense_x_low{index}", "KEEP", "VSS", switch)
    build.resistor("sense_bottom", "CFB", "sense_y", SENSE_RESISTOR_W_UM, sense_length, sense_segments)
    build.resistor("sense_bottom_reference", "sense_y", "sense_y_reference", SENSE_RESISTOR_W_UM, sense_length, sense_segments)
    build.resistor("sense_bottom_low", "sense_y", "sense_y_low", SENSE_RESISTOR_W_UM, sense_length, sense_segments)
    build.mos("sense_y_switch", NMOS, "sense_y_reference", "KEEP", "reference", 2 * switch, fingers=2)
    build.mos("sense_y_low_switch", NMOS, "sense_y_low", "KEEP", "VSS", switch)

    # error amplifier, a degenerated PMOS pair into an integrator with a zero
    build.mos("amplifier_tail", PMOS, "amplifier_tail", "bias_p", "VDD", 40.0, 2.0, fingers=2)
    build.resistor("amplifier_reference_degeneration", "amplifier_tail", "amplifier_reference_source", SENSE_RESISTOR_W_UM, 4.0)
    build.resistor("amplifier_sense_degeneration", "amplifier_tail", "amplifier_sense_source", SENSE_RESISTOR_W_UM, 4.0)
    build.mos("amplifier_reference", PMOS, "amplifier_mirror", "sense_y", "amplifier_reference_source", 20.0, 2.0)
    build.mos("amplifier_sense", PMOS, "amplifier_out", "sense_x", "amplifier_sense_source", 20.0, 2.0)
    build.mos("amplifier_load_in", NMOS, "amplifier_mirror", "amplifier_mirror", "VSS", 8.0, 4.0)
    build.mos("amplifier_load_out", NMOS, "amplifier_out", "amplifier_mirror", "VSS", 8.0, 4.0)
    build.mos("amplifier_off", NMOS, "amplifier_out", "keep_b", "VSS", 1.0)
    build.resistor("compensation_zero", "amplifier_out", "compensation", SENSE_RESISTOR_W_UM, 40.0)
    build.mos("compensation", NMOS, "VSS", "compensation", "VSS", 24.0, 10.0, fingers=2)

    # transconductor pair, its tail is the clamp
    build.mos("middle_bias", PMOS, "floor", "bias_p", "VDD", 4.0, 2.0)
    build.resistor("floor", "floor", "middle", SENSE_RESISTOR_W_UM, 70.0)
    build.mos("middle_diode", NMOS, "middle", "middle", "VSS", 1.0, 4.0)
    build.mos("windup", NMOS, "VDD", "floor", "amplifier_out", 1.0)
    build.mos("transconductor", NMOS, "mirror_p", "amplifier_out", "transconductor_tail", 20.0, fingers=2)
    build.mos("transconductor_reference", NMOS, "VDD", "middle", "transconductor_tail", 20.0, fingers=2)
    limit_w = keeper["clamp_ratio"] * BIAS_DIODE[0]
    build.mos("clamp", NMOS, "transconductor_tail", "bias_n", "VSS", limit_w, BIAS_DIODE[1], fingers=max(1, math.ceil(limit_w / 18.0)))

    # source into CFT and sink out of CFB, both at the mirror ratio
    mirror = keeper["mirror_ratio"]
    build.mos("mirror_p_diode", PMOS, "mirror_p", "mirror_p", "VDD", MIRROR_UNIT_P_UM)
    build.mos("mirror_p_off", PMOS, "mirror_p", "KEEP", "VDD", 1.0)
    build.mos("source", PMOS, "CFT", "mirror_p", "VDD", mirror * MIRROR_UNIT_P_UM)
    build.mos("replica", PMOS, "mirror_n", "mirror_p", "VDD", MIRROR_UNIT_P_UM)
    build.mos("mirror_n_diode", NMOS, "mirror_n", "mirror_n", "VSS", MIRROR_UNIT_N_UM)
    build.mos("mirror_n_off", NMOS, "mirror_n", "keep_b", "VSS", 1.0)
    build.mos("sink", NMOS, "CFB", "mirror_n", "VSS", mirror * MIRROR_UNIT_N_UM)
    return build.devices


def make_plan(precharge_targets, keeper_targets, corners, devices, stage):
    missing = [corner.name for corner in corners if corner.name not in devices.corners()]
    if missing:
        raise PrechargeError(f"{devices.path}: no device data at corner {missing[0]}")
    draws = flying_draws(stage)
    unknown = sorted(set(draws) - {corner.name for corner in corners})
    if unknown or len(draws) != len(corners):
        raise PrechargeError(f"the stage record's corners {sorted(draws)} are not the specification's {[corner.name for corner in corners]}")
    precharge = precharge_sizes(precharge_targets, corners, devices, flying_capacitances(stage))
    keeper = keeper_sizes(keeper_targets, corners, devices, draws)
    clamp = max(keeper["clamp_ma"].values())
    return {
        "cell": CELL,
        "kind": "devices",
        "ports": list(PORTS),
        "domains": DOMAINS,
        "devices": devices_of(precharge, keeper, keeper_targets),
        "net_current_ma": {"CFT": round(clamp, 2), "CFB": round(clamp, 2), "VDD": round(clamp, 2), "VSS": round(clamp, 2)},
        "predicted": {"precharge": precharge, "keeper": keeper},
    }


def plan(stage_path, root=None):
    """The pre-charge's plan from build/stage.json and the specification it names."""
    stage = read_json(stage_path, PrechargeError, "no such stage file; run make stage")
    if not isinstance(stage, dict) or not isinstance(stage.get("spec"), str) or not isinstance(stage.get("devices"), str):
        raise PrechargeError(f"{stage_path}: no specification or device data named")
    loaded = specification.load(device_path(stage["spec"]), Path(root) if root else ROOT)
    for section in ("precharge", "keeper"):
        if section not in loaded.data:
            raise PrechargeError(f"{loaded.path}: no [{section}] table")
    devices = DeviceData.load(device_path(stage["devices"]))
    return make_plan(loaded["precharge"], loaded["keeper"], loaded.corners, devices, stage)


def write_views(stage_path, build):
    """Plan and schematic of the pre-charge in the build folder."""
    from bhips.layout.netlist import schematic

    cell = plan(stage_path)
    paths = write_cell_views(cell, build, schematic(cell, stage_path))
    print(f"layout: {CELL}, {len(cell['devices'])} devices -> {', '.join(map(str, paths))}")
    return cell
