# Three-level stage model
import math
from dataclasses import dataclass, field

from bhips import area
from bhips.errors import BhipsError

SWITCHES = ("P1", "P2", "N1", "N2")
KIND = {"P1": "pmos", "P2": "pmos", "N1": "nmos", "N2": "nmos"}

# switches that conduct in each state of (PWM_A, PWM_B)
ON = {(1, 1): ("P1", "P2"), (1, 0): ("P1", "N2"), (0, 1): ("N1", "P2"), (0, 0): ("N1", "N2")}

LOSS_TERMS = (
    "conduction",
    "wiring",
    "gate",
    "driver",
    "flying",
    "diode",
    "hard_edge",
    "pad",
    "bottom_plate",
    "junction",
    "bond_wire",
    "divider",
    "keeper",
)

NEWTON_STEPS = 30
DUTY_STEP = 1e-6


class ModelError(BhipsError):
    pass


class SaturationError(ModelError):
    def __init__(self, message, switch, ratio):
        super().__init__(message)
        self.switch = switch
        self.ratio = ratio


@dataclass
class Design:
    frequency_hz: float
    units: int
    inductance_h: float
    widths_um: dict
    mos_um2: float = 0.0

    def copy(self, **changes):
        values = {"frequency_hz": self.frequency_hz, "units": self.units, "inductance_h": self.inductance_h, "widths_um": dict(self.widths_um),
                  "mos_um2": self.mos_um2}
        values.update(changes)
        return Design(**values)


@dataclass
class Segment:
    state: tuple
    duration: float
    start_current: float
    end_current: float
    charge: float
    square: float
    resistance: float
    least: float
    greatest: float


@dataclass
class Edge:
    time: float
    signal: str
    rising: bool
    incoming: str
    outgoing: str
    current: float
    capacitance: dict
    step_v: float


@dataclass
class Operation:
    corner: str
    vout: float
    vdd: float
    duty_a: float
    duty_b: float
    segments: list
    edges: list
    rms_a: float
    switch_rms_a: dict
    peak_a: float
    valley_a: float
    flying_capacitance_f: float
    ripple_v: float
    vcf_high_v: float
    vcf_low_v: float
    vds_peak_v: float
    reversal_ok: bool
    flying_draw_a: float = 0.0
    keeper_active: bool = False
    trim: float = 0.0
    junction_f: float = 0.0
    hard_edges: int = 0
    channel_ohm: dict = field(default_factory=dict)
    losses_w: dict = field(default_factory=dict)
    output_w: float = 0.0

    @property
    def loss_w(self):
        return sum(self.losses_w.values())

    @property
    def efficiency(self):
        return self.output_w / (self.output_w + self.loss_w)


def mim_capacitance(spec, devices, corner, units):
    unit = spec["flying_capacitor"]["unit_um"]
    return units * unit * unit * devices.cmim_ff_um2(corner) * 1e-15


def mos_capacitance(devices, corner, mos_um2):
    """MOS part of C_F at V_CF = VDD/2, held at the ends of the measured range."""
    if mos_um2 <= 0:
        return 0.0
    low, high = devices.mos_vcf_range(corner)
    vcf = min(max(devices.vdd(corner) / 2, low), high)
    return mos_um2 * devices.mos_capacitance_ff_um2(corner, vcf) * 1e-15


def flying_capacitance(spec, devices, corner, units, mos_um2=0.0):
    return mim_capacitance(spec, devices, corner, units) + mos_capacitance(devices, corner, mos_um2)


def junction_capacitance(spec, devices, corner, mos_um2):
    """The MOS capacitors' n-well to the substrate, on CFT, over the swing the well sees.

    With measured capacitor data it is the drawn C_F's junction per um2 of gate; else the
    floorplan's well at the device data's area and edge figures."""
    if mos_um2 <= 0:
        return 0.0
    measured = getattr(devices, "capacitor", None)
    if measured is not None:
        return measured.junction_f_per_gate_um2(corner) * mos_um2
    block = area.mos_block(spec, mos_um2)
    return (block["footprint_um2"] * devices.well_area_ff_um2(corner) + block["outline_um"] * devices.well_edge_ff_um(corner)) * 1e-15


def cell_area_per_um(kind, isolated=False):
    """Drawn area of a switch cell per um of width, from the generator's geometry."""
    return area.switch_area_per_um(kind, isolated)


class Stage:
    """Device figures of one design at one corner."""

    def __init__(self, spec, devices, design, corner):
        self.spec = spec
        self.devices = devices
        self.design = design
        self.corner = corner
        self.vdd = devices.vdd(corner)
        self.vcf = self.vdd / 2
        self.mim_f = mim_capacitance(spec, devices, corner, design.units)
        self.flying_f = self.mim_f + mos_capacitance(devices, corner, design.mos_um2)
        self.junction_f = junction_capacitance(spec, devices, corner, design.mos_um2)
        widths = design.widths_um
        drive = spec["drive"]
        wiring = spec["switches"]["wiring_fraction"]

        # node capacitance to ground
        drain = {kind: devices.drain_charge_ff_um(corner, kind) * 1e-15 for kind in ("nmos", "pmos")}
        well = spec["parasitics"]["well_ff_per_um2"] * 1e-15
        self.node = {
            "SW": {"pad": spec["board"]["pad_capacitance_pf"] * 1e-12, "switch": drain["nmos"] * widths["N2"] + drain["pmos"] * widths["P2"]},
            "CFB": {"bottom_plate": spec["flying_capacitor"]["bottom_plate_fraction"] * self.mim_f, "switch": drain["nmos"] * widths["N1"]},
            "CFT": {
                "switch": drain["pmos"] * widths["P1"]
                + well * (cell_area_per_um("pmos") * widths["P2"] + cell_area_per_um("nmos", isolated=True) * widths["N2"])
            },
        }
        if self.junction_f:
            self.node["CFT"]["junction"] = self.junction_f

        # drive of each switch
        self.rail_drive = self.vdd
        self.channel = {}
        self.path = {}
        self.vcf_low = self.vcf - spec["flying_capacitor"]["vcf_offset_mv"] * 1e-3
        self.set_flying_drive(self.vcf_low)

        # gate energy per period
        rail_charge = sum(devices.gate_charge_fc_um(corner, KIND[name], self.rail_drive) * 1e-15 * widths[name] for name in ("P1", "N1"))
        self.rail_gate_j = rail_charge * self.rail_drive
        self.flying_gate_c = sum(devices.gate_charge_fc_um(corner, KIND[name], self.vcf) * 1e-15 * widths[name] for name in ("P2", "N2"))
        self.flying_charge_c = self.flying_gate_c * (1 + drive["flying_overhead_fraction"])
        self.keeper = drive["flying_supply"] == "keeper"
        self.wiring = wiring

    def set_flying_drive(self, vgs):
        widths = self.design.widths_um
        for name in SWITCHES:
            drive = self.rail_drive if name in ("P1", "N1") else vgs
            self.channel[name] = self.devices.ron_ohm_um(self.corner, KIND[name], drive) / widths[name]
            self.path[name] = self.channel[name] * (1 + self.spec["switches"]["wiring_fraction"])

    def state_source(self, state):
        """Open-circuit voltage at SW and path resistance in one state."""
        voltage = {(1, 1): self.vdd, (1, 0): self.vdd - self.vcf, (0, 1): self.vcf, (0, 0): 0.0}[state]
        return voltage, sum(self.path[name] for name in ON[state])

    def node_total(self, names):
        return sum(sum(self.node[name].values()) for name in names)


def breakpoints(duty_a, duty_b, period):
    """States of one period with the falling edges of PWM_A and PWM_B held 180 degrees apart."""
    rise_a = (1 - duty_a) * period
    rise_b = (0.5 - duty_b) * period % period
    times = sorted({0.0, rise_a % period, 0.5 * period, rise_b})

    def high(time, start, length):
        return ((time - start) % period) < length

    intervals = []
    for index, start in enumerate(times):
        end = times[index + 1] if index + 1 < len(times) else period
        if end - start <= 1e-18:
            continue
        middle = (start + end) / 2
        state = (int(high(middle, rise_a, duty_a * period)), int(high(middle, rise_b, duty_b * period)))
        intervals.append((start, end - start, state))
    return intervals


def segment_integrals(start_current, duration, voltage, resistance, inductance):
    """Current in one state: exponential towards (V - V_OUT)/R with time constant L/R."""
    final = voltage / resistance
    tau = inductance / resistance
    decay = math.exp(-duration / tau)
    offset = start_current - final
    end = final + offset * decay
    charge = final * duration + offset * tau * (1 - decay)
    square = final * final * duration + 2 * final * offset * tau * (1 - decay) + offset * offset * tau / 2 * (1 - decay * decay)
    return end, charge, square


def waveform(stage, duty_a, duty_b, vout):
    """Periodic inductor current over one period; returns the segments."""
    period = 1 / stage.design.frequency_hz
    inductance = stage.design.inductance_h
    intervals = breakpoints(duty_a, duty_b, period)

    # periodic start current
    gain, offset = 1.0, 0.0
    for _, duration, state in intervals:
        voltage, resistance = stage.state_source(state)
        decay = math.exp(-duration * resistance / inductance)
        gain, offset = gain * decay, offset * decay + (voltage - vout) / resistance * (1 - decay)
    current = offset / (1 - gain)

    segments = []
    for _, duration, state in intervals:
        voltage, resistance = stage.state_source(state)
        end, charge, square = segment_integrals(current, duration, voltage - vout, resistance, inductance)
        segments.append(Segment(state, duration, current, end, charge, square, resistance, min(current, end), max(current, end)))
        current = end
    return intervals, segments


def flying_charge(segments):
    """Charge put on C_F by the inductor in one period."""
    charged = sum(segment.charge for segment in segments if segment.state == (1, 0))
    discharged = sum(segment.charge for segment in segments if segment.state == (0, 1))
    return charged - discharged


def solve_duties(stage, vout, load):
    """Duties of PWM_A and PWM_B for the load current and a balanced C_F."""
    period = 1 / stage.design.frequency_hz
    target = {"charge": 0.0}

    def residual(duty, trim):
        _, segments = waveform(stage, duty + trim, duty - trim, vout)
        mean = sum(segment.charge for segment in segments) / period
        return mean - load, (flying_charge(segments) - target["charge"]) / period

    # follow the solution from no flying drain to the whole drain, so the trim stays on its near branch
    duty, trim = vout / stage.vdd, 0.0
    shares = (0.0,) if stage.keeper else (0.0, 0.5, 1.0)
    for share in shares:
        target["charge"] = share * stage.flying_charge_c
        duty, trim = newton(residual, duty, trim, stage, vout, load)
    return duty + trim, duty - trim


def newton(residual, duty, trim, stage, vout, load):
    for _ in range(NEWTON_STEPS):
        first, second = residual(duty, trim)
        if abs(first) < 1e-9 and abs(second) < 1e-9:
            break
        d_first_d, d_second_d = residual(duty + DUTY_STEP, trim)
        t_first_d, t_second_d = residual(duty, trim + DUTY_STEP)
        jacobian = (
            ((d_first_d - first) / DUTY_STEP, (t_first_d - first) / DUTY_STEP),
            ((d_second_d - second) / DUTY_STEP, (t_second_d - second) / DUTY_STEP),
        )
        determinant = jacobian[0][0] * jacobian[1][1] - jacobian[0][1] * jacobian[1][0]
        if determinant == 0:
            raise ModelError(f"{stage.corner}, {vout} V: the duty equations are singular")
        step_duty = (first * jacobian[1][1] - second * jacobian[0][1]) / determinant
        step_trim = (second * jacobian[0][0] - first * jacobian[1][0]) / determinant
        duty -= max(-0.1, min(0.1, step_duty))
        trim -= max(-0.05, min(0.05, step_trim))
        if not (0.001 < duty - abs(trim) and duty + abs(trim) < 0.999):
            raise ModelError(f"{stage.corner}, {vout} V: no duty delivers {load * 1e3:.1f} mA")
    else:
        raise ModelError(f"{stage.corner}, {vout} V: no pair of duties delivers the load and returns the flying-domain charge")
    return duty, trim


def state_edges(stage, intervals, segments):
    """Switching edges with their current, node capacitance and step."""
    edges = []
    count = len(segments)
    for index in range(count):
        before = segments[index - 1]
        after = segments[index]
        time = intervals[index][0]
        if before.state == after.state:
            continue
        if before.state[0] != after.state[0]:
            signal, rising = "A", after.state[0] == 1
            incoming, outgoing = ("P1", "N1") if rising else ("N1", "P1")
            nodes = ("CFT", "CFB", "SW")
            step = stage.vdd - stage.vcf
        else:
            signal, rising = "B", after.state[1] == 1
            incoming, outgoing = ("P2", "N2") if rising else ("N2", "P2")
            nodes = ("SW",)
            step = stage.vcf
        capacitance = {}
        for node in nodes:
            for part, value in stage.node[node].items():
                # on an A edge SW moves with both plates, so the inner drains keep their voltage
                if signal == "A" and node == "SW" and part == "switch":
                    continue
                capacitance[part] = capacitance.get(part, 0.0) + value
        edges.append(Edge(time, signal, rising, incoming, outgoing, before.end_current, capacitance, step))
    return edges


def swing_time(edge):
    """Time the edge's current takes to swing its node, taken as constant; None when it pushes the wrong way."""
    toward = -edge.current if edge.rising else edge.current
    if toward <= 0:
        return None
    return sum(edge.capacitance.values()) * edge.step_v / toward


def flying_voltage_trace(stage, segments, edges):
    """Swing of V_CF over one period about its start, as (lowest, highest)."""
    value = 0.0
    lowest = highest = 0.0
    edge_at = {round(edge.time * 1e15): edge for edge in edges}
    time = 0.0
    for segment in segments:
        edge = edge_at.get(round(time * 1e15))
        if edge is not None and edge.signal == "A":
            value += flying_step(stage, edge, segment.state)
            lowest, highest = min(lowest, value), max(highest, value)
        if edge is not None and edge.signal == "B":
            # each inner driver takes half the flying-domain charge at its switch's turn-on
            value -= stage.flying_charge_c / 2 / stage.flying_f
            lowest, highest = min(lowest, value), max(highest, value)
        sign = {(1, 0): 1.0, (0, 1): -1.0}.get(segment.state, 0.0)
        if stage.keeper:
            # the keeper returns the flying-domain charge evenly over the period
            value += stage.flying_charge_c * segment.duration * stage.design.frequency_hz / stage.flying_f
            lowest, highest = min(lowest, value), max(highest, value)
        if sign:
            extremes = [0.0, segment.charge]
            crossing = zero_crossing(stage, segment)
            if crossing is not None:
                extremes.append(crossing)
            for charge in extremes:
                point = value + sign * charge / stage.flying_f
                lowest, highest = min(lowest, point), max(highest, point)
            value += sign * segment.charge / stage.flying_f
        time += segment.duration
    return lowest, highest


def flying_step(stage, edge, state):
    """Step of V_CF when the inductor moves both plates: the far plate's charge passes through C_F."""
    far = "CFT" if state[1] == 0 else "CFB"
    charge = stage.node_total((far,)) * edge.step_v
    sign = -1.0 if edge.rising else 1.0
    return sign * charge / stage.flying_f if far == "CFT" else -sign * charge / stage.flying_f


def zero_crossing(stage, segment):
    """Charge passed up to the point where the current crosses zero inside a segment, if it does."""
    if segment.start_current * segment.end_current >= 0:
        return None
    voltage, resistance = stage.state_source(segment.state)
    tau = stage.design.inductance_h / resistance
    final = segment.start_current - (segment.start_current - segment.end_current) / (1 - math.exp(-segment.duration / tau))
    ratio = -final / (segment.start_current - final)
    if ratio <= 0:
        return None
    time = -tau * math.log(ratio)
    offset = segment.start_current - final
    return final * time + offset * tau * (1 - math.exp(-time / tau))


def operate(spec, devices, design, corner, vout):
    """Steady state of one design at one corner and output voltage."""
    load = spec.load_a
    stage = Stage(spec, devices, design, corner)
    drive = spec["drive"]
    offset = spec["flying_capacitor"]["vcf_offset_mv"] * 1e-3

    # two passes: the ripple sets the lowest V_CF, which sets the flying drive
    keeper = spec.data.get("keeper")
    while True:
        for _ in range(2):
            duty_a, duty_b = solve_duties(stage, vout, load)
            intervals, segments = waveform(stage, duty_a, duty_b, vout)
            edges = state_edges(stage, intervals, segments)
            low, high = flying_voltage_trace(stage, segments, edges)
            ripple = high - low
            vcf_low = stage.vcf - offset - ripple / 2
            if vcf_low < devices.data[corner]["vgs_v"][0]:
                raise ModelError(f"{corner}, {vout} V: V_CF falls to {vcf_low:.2f} V, under the drive range of the device data")
            stage.set_flying_drive(vcf_low)
        if stage.keeper or not keeper or abs(duty_a - duty_b) / 2 <= keeper["trim_limit"]:
            break
        # past the trim's limit the armed keeper takes the flying domain over
        stage.keeper = True
        stage.set_flying_drive(stage.vcf_low)
    vcf_high = stage.vcf + offset + ripple / 2

    # linear region: no switch may carry more than its current at 0.5 V across it
    for name in SWITCHES:
        carried = [max(abs(segment.start_current), abs(segment.end_current)) for segment in segments if name in ON[segment.state]]
        drive_v = stage.vdd if name in ("P1", "N1") else vcf_low
        capacity = devices.drive_ua_um(corner, KIND[name], drive_v) * 1e-6 * design.widths_um[name]
        if carried and max(carried) > capacity:
            message = f"{corner}, {vout} V: {name} would carry {max(carried) * 1e3:.0f} mA, over the {capacity * 1e3:.0f} mA it passes at 0.5 V"
            raise SaturationError(message, name, max(carried) / capacity)

    # currents
    period = 1 / design.frequency_hz
    rms = math.sqrt(sum(segment.square for segment in segments) / period)
    switch_rms = {name: math.sqrt(sum(segment.square for segment in segments if name in ON[segment.state]) / period) for name in SWITCHES}
    peak = max(segment.greatest for segment in segments)
    valley = min(segment.least for segment in segments)

    # edges against the reversal margin and the V_DS budget
    reversal = drive["reversal_ma"] * 1e-3
    transition = drive["transition_ps"] * 1e-12
    takeover = drive["takeover_ps"] * 1e-12
    hard_edges = 0
    delay = drive["detector_delay_ps"] * 1e-12
    reversal_ok = True
    excursion = drive["excursion_mv"] * 1e-3
    losses = {term: 0.0 for term in LOSS_TERMS}
    for edge in edges:
        toward = -edge.current if edge.rising else edge.current
        capacitance = sum(edge.capacitance.values())
        if 0 < toward < reversal:
            # a reversal inside the margin is not counted on, so the V_DS budget takes the diode
            reversal_ok = False
            density = max(abs(edge.current), reversal) / design.widths_um[edge.outgoing] * 1e6
            excursion = max(excursion, diode_drop(devices, corner, KIND[edge.outgoing], density))
        if toward <= 0:
            # Hard edge. The current drives the node past the rail it leaves until the incoming
            # switch takes over, which it does a takeover time after the outgoing gate lets go.
            reversal_ok = False
            hard_edges += 1
            held, energy = hard_excursion(devices, corner, design, edge, capacitance, takeover)
            excursion = max(excursion, held)
            losses["diode"] += energy
            unswung = edge.step_v + held
        else:
            swung = min(edge.step_v, toward * transition / capacitance)
            unswung = edge.step_v - swung
            if unswung <= 0:
                density = toward / design.widths_um[edge.incoming] * 1e6
                losses["diode"] += diode_drop(devices, corner, KIND[edge.incoming], density) * toward * delay
        for part, value in edge.capacitance.items():
            term = {"pad": "pad", "bottom_plate": "bottom_plate", "junction": "junction"}.get(part, "hard_edge")
            losses[term] += 0.5 * value * unswung * unswung
    vds_peak = max(vcf_high, stage.vdd - vcf_low) + drive["bounce_mv"] * 1e-3 + excursion

    # conduction, wiring and supply currents
    for segment in segments:
        channel = sum(stage.channel[name] for name in ON[segment.state])
        losses["conduction"] += segment.square * channel
        losses["wiring"] += segment.square * channel * stage.wiring
    supply = sum(segment.charge for segment in segments if "P1" in ON[segment.state]) / period
    frequency = design.frequency_hz
    for term in ("conduction", "wiring", "diode", "hard_edge", "pad", "bottom_plate", "junction"):
        losses[term] *= frequency
    flying_gate_j = stage.flying_gate_c * stage.vcf
    losses["gate"] = stage.rail_gate_j * frequency
    losses["flying"] = flying_gate_j * frequency
    losses["driver"] = (
        (drive["overhead_fraction"] * stage.rail_gate_j + drive["flying_overhead_fraction"] * flying_gate_j) * frequency
        + drive["fixed_energy_pj"] * 1e-12 * frequency
        + drive["static_uw"] * 1e-6
    )
    bond = spec["board"]["bond_wire_ohm"]
    losses["bond_wire"] = bond * (supply ** 2 + (load - supply) ** 2)
    losses["divider"] = stage.vdd * spec["board"]["divider_ua"] * 1e-6
    if stage.keeper:
        # the keeper's current runs from VDD into CFT and out of CFB to VSS, and its own bias from VDD
        losses["keeper"] = stage.flying_charge_c * frequency * (stage.vdd - stage.vcf) + stage.vdd * (keeper or {}).get("standing_ua", 0.0) * 1e-6
    elif keeper:
        # armed and idle while the trim returns the charge
        losses["keeper"] = stage.vdd * keeper["armed_ua"] * 1e-6

    return Operation(
        corner=corner,
        vout=vout,
        vdd=stage.vdd,
        duty_a=duty_a,
        duty_b=duty_b,
        segments=segments,
        edges=edges,
        rms_a=rms,
        switch_rms_a=switch_rms,
        peak_a=peak,
        valley_a=valley,
        flying_capacitance_f=stage.flying_f,
        ripple_v=ripple,
        vcf_high_v=vcf_high,
        vcf_low_v=vcf_low,
        vds_peak_v=vds_peak,
        reversal_ok=reversal_ok,
        flying_draw_a=stage.flying_charge_c * stage.design.frequency_hz,
        keeper_active=stage.keeper,
        trim=(duty_a - duty_b) / 2,
        junction_f=stage.junction_f,
        hard_edges=hard_edges,
        channel_ohm=dict(stage.channel),
        losses_w=losses,
        output_w=vout * load,
    )


def hard_excursion(devices, corner, design, edge, capacitance, takeover):
    """Excursion of a hard edge's node past its rail, and the energy spent in the outgoing switch.

    The node runs off at I / C until the outgoing switch's reverse drop clamps it or the incoming
    switch takes over."""
    current = abs(edge.current)
    density = current / design.widths_um[edge.outgoing] * 1e6
    drop = diode_drop(devices, corner, KIND[edge.outgoing], density)
    if capacitance <= 0:
        return drop, drop * current * takeover
    clamp = drop * capacitance / current
    if clamp >= takeover:
        held = current * takeover / capacitance
        return held, 0.5 * held * current * takeover
    return drop, 0.5 * drop * current * clamp + drop * current * (takeover - clamp)


def diode_drop(devices, corner, kind, density_ua_um):
    """Third-quadrant drop, held at the ends of the measured current range."""
    grid = devices.data[corner]["current_ua_um"]
    density = min(max(density_ua_um, grid[0]), grid[-1])
    return devices.third_quadrant_v(corner, kind, density)
