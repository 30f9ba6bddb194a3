# Stage specification
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from bhips.errors import BhipsError

# kit DRC limit on the MIM of one layout (MIM.gR), and on the Activ over its drawn extent (AFil.g1)
KIT_MIM_BUDGET_UM2 = 174800.0
KIT_ACTIV_FRACTION = 0.55

# rows that the stage sizing predicts, with the sense of each limit
PREDICTED_ROWS = {"efficiency": "min", "cf_ripple": "max", "vds_peak": "max", "stage_area": "max"}

POSITIVE = "positive"
NONNEGATIVE = "nonnegative"
FRACTION = "fraction"

SCHEMA = {
    "limits": {"file": str, "binding": list},
    "supply": {"vdd_v": POSITIVE},
    "load": {"vout_v": list, "current_ma": POSITIVE},
    "margins": None,
    "flying_capacitor": {
        "mim_budget_um2": POSITIVE,
        "unit_um": POSITIVE,
        "columns": POSITIVE,
        "bottom_plate_fraction": FRACTION,
        "vcf_offset_mv": NONNEGATIVE,
        "technology": str,
    },
    "mos_capacitor": {"step_um2": POSITIVE, "most_um2": POSITIVE, "activ_fraction": FRACTION, "gate_per_activ": FRACTION},
    "inductor": {"edges": str, "hard_ripple_fraction": POSITIVE},
    "switches": {"nmos_finger_um": POSITIVE, "pmos_finger_um": POSITIVE, "wiring_fraction": FRACTION},
    "drive": {
        "overhead_fraction": NONNEGATIVE,
        "flying_overhead_fraction": NONNEGATIVE,
        "fixed_energy_pj": NONNEGATIVE,
        "static_uw": NONNEGATIVE,
        "detector_delay_ps": POSITIVE,
        "transition_ps": POSITIVE,
        "reversal_ma": NONNEGATIVE,
        "excursion_mv": NONNEGATIVE,
        "bounce_mv": NONNEGATIVE,
        "flying_supply": str,
        "shoot_through_pc": POSITIVE,
        "takeover_ps": POSITIVE,
    },
    "board": {"bond_wire_ohm": NONNEGATIVE, "pad_capacitance_pf": NONNEGATIVE, "divider_ua": NONNEGATIVE, "decoupling_nf": NONNEGATIVE},
    "parasitics": {"well_ff_per_um2": NONNEGATIVE},
    "area": {"driver_box_um": list, "precharge_box_um": list, "divider_box_um": list, "blocks_activ_um2": NONNEGATIVE, "activ_budget": FRACTION},
    "sweep": {"f_min_mhz": POSITIVE, "f_max_mhz": POSITIVE, "f_step_mhz": POSITIVE},
    "divider": {"units": POSITIVE, "unit_w_um": POSITIVE, "idd_ua": POSITIVE, "ratio_margin_pct": NONNEGATIVE, "load_pf": POSITIVE},
    "precharge": {"ramp_us": POSITIVE, "error_pct": POSITIVE, "time_constant_us": POSITIVE, "resistor_w_um": POSITIVE, "switch_share": FRACTION},
    "keeper": {
        "bias_ua": POSITIVE,
        "bias_vgs_v": POSITIVE,
        "mirror_ratio": POSITIVE,
        "clamp_margin": NONNEGATIVE,
        "sense_kohm": POSITIVE,
        "sense_switch_um": POSITIVE,
        "hold_mv": POSITIVE,
        "standing_ua": NONNEGATIVE,
        "armed_ua": NONNEGATIVE,
        "trim_limit": FRACTION,
    },
    "decoupling": {
        "bond_wire_nh": POSITIVE,
        "gate_ff_um2": POSITIVE,
        "edge_ff_um": NONNEGATIVE,
        "corner_spread": FRACTION,
        "channel_ohm_sq": POSITIVE,
        "driver_share": FRACTION,
        "driver_draw_ps": POSITIVE,
        "resistance_share": FRACTION,
    },
}

# sections that only some designs hold; the code that reads one fails without it
OPTIONAL_SECTIONS = {"divider", "precharge", "keeper", "decoupling", "mos_capacitor"}

FLYING_SUPPLIES = ("inductor", "keeper")
TECHNOLOGIES = ("mim", "mim_mos")
EDGE_POLICIES = ("soft", "hard", "choose")

LOAD_PATTERN = re.compile(r"(\d+(?:\.\d+)?)\s*mA load")


class SpecError(BhipsError):
    pass


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    sense: str
    limit: float
    margin: float
    unit: str

    @property
    def target(self):
        """The limit moved inwards by the margin."""
        return self.limit + self.margin if self.sense == "min" else self.limit - self.margin

    def meets(self, value, with_margin=True):
        bound = self.target if with_margin else self.limit
        return value >= bound if self.sense == "min" else value <= bound


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str


class Spec:
    def __init__(self, path, data, limits_path, corners, rows):
        self.path = Path(path)
        self.data = data
        self.limits_path = limits_path
        self.corners = corners
        self.rows = rows

    def __getitem__(self, section):
        return self.data[section]

    @property
    def vouts(self):
        return list(self.data["load"]["vout_v"])

    @property
    def load_a(self):
        return self.data["load"]["current_ma"] * 1e-3

    def frequencies_hz(self):
        sweep = self.data["sweep"]
        count = int(math.floor((sweep["f_max_mhz"] - sweep["f_min_mhz"]) / sweep["f_step_mhz"] + 1e-9)) + 1
        return [(sweep["f_min_mhz"] + index * sweep["f_step_mhz"]) * 1e6 for index in range(count)]


def check_value(where, value, kind):
    if kind in (str, list):
        if not isinstance(value, kind):
            raise SpecError(f"{where} must be a {kind.__name__}")
        return
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{where} must be a number")
    if kind == POSITIVE and value <= 0:
        raise SpecError(f"{where} must be positive, not {value}")
    if kind == NONNEGATIVE and value < 0:
        raise SpecError(f"{where} must not be negative, not {value}")
    if kind == FRACTION and not 0 <= value < 1:
        raise SpecError(f"{where} must lie in [0, 1), not {value}")


def read_limits(path):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{path}: no such limits file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None


def apply_changes(path, data, changes):
    """Set SECTION.KEY to a TOML value for each change; the key must exist already."""
    for change in changes:
        name, separator, text = change.partition("=")
        section, dot, key = name.strip().partition(".")
        if not separator or not dot or not section or not key:
            raise SpecError(f"{path}: a change must read SECTION.KEY=VALUE, not {change!r}")
        if not isinstance(data.get(section), dict) or key not in data[section]:
            raise SpecError(f"{path}: no key {section}.{key} to change")
        try:
            data[section][key] = tomllib.loads(f"value = {text.strip()}")["value"]
        except tomllib.TOMLDecodeError:
            raise SpecError(f"{path}: the value of {section}.{key} is not TOML: {text.strip()!r}") from None
    return data


def load(path, root=None, changes=()):
    """Read and check a specification, with any changes applied; every fault is one SpecError."""
    path = Path(path)
    root = Path(root) if root else Path.cwd()
    if not path.is_file():
        raise SpecError(f"{path}: no such specification")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: not valid TOML ({error})") from None
    data = apply_changes(path, data, changes)

    # sections and keys
    unknown = set(data) - set(SCHEMA)
    if unknown:
        raise SpecError(f"{path}: unknown section [{sorted(unknown)[0]}]")
    for section, keys in SCHEMA.items():
        if section not in data:
            if section in OPTIONAL_SECTIONS:
                continue
            raise SpecError(f"{path}: missing section [{section}]")
        if not isinstance(data[section], dict):
            raise SpecError(f"{path}: [{section}] must be a table")
        if keys is None:
            continue
        extra = set(data[section]) - set(keys)
        if extra:
            raise SpecError(f"{path}: unknown key {section}.{sorted(extra)[0]}")
        for key, kind in keys.items():
            if key not in data[section]:
                raise SpecError(f"{path}: missing key {section}.{key}")
            check_value(f"{path}: {section}.{key}", data[section][key], kind)

    # operating points
    vouts = data["load"]["vout_v"]
    if not vouts:
        raise SpecError(f"{path}: load.vout_v is empty")
    for vout in vouts:
        check_value(f"{path}: load.vout_v", vout, POSITIVE)
        if vout >= data["supply"]["vdd_v"]:
            raise SpecError(f"{path}: an output of {vout} V is not below the {data['supply']['vdd_v']} V supply")
    if data["drive"]["flying_supply"] not in FLYING_SUPPLIES:
        raise SpecError(f"{path}: drive.flying_supply must be one of {', '.join(FLYING_SUPPLIES)}, not {data['drive']['flying_supply']!r}")
    technology = data["flying_capacitor"]["technology"]
    if technology not in TECHNOLOGIES:
        raise SpecError(f"{path}: flying_capacitor.technology must be one of {', '.join(TECHNOLOGIES)}, not {technology!r}")
    if technology == "mim_mos" and "mos_capacitor" not in data:
        raise SpecError(f"{path}: flying_capacitor.technology = 'mim_mos' needs a [mos_capacitor] table")
    if technology == "mim" and "mos_capacitor" in data:
        raise SpecError(f"{path}: a [mos_capacitor] table contradicts flying_capacitor.technology = 'mim'")
    if data["inductor"]["edges"] not in EDGE_POLICIES:
        raise SpecError(f"{path}: inductor.edges must be one of {', '.join(EDGE_POLICIES)}, not {data['inductor']['edges']!r}")
    if data["area"]["activ_budget"] > KIT_ACTIV_FRACTION:
        raise SpecError(f"{path}: an Activ budget of {data['area']['activ_budget']} contradicts the kit's {KIT_ACTIV_FRACTION} (AFil.g1)")
    for key in ("driver_box_um", "precharge_box_um", "divider_box_um"):
        value = data["area"][key]
        if len(value) != 2:
            raise SpecError(f"{path}: area.{key} must be a width and a height")
        for item in value:
            check_value(f"{path}: area.{key}", item, POSITIVE)
    sweep = data["sweep"]
    if sweep["f_max_mhz"] < sweep["f_min_mhz"]:
        raise SpecError(f"{path}: sweep.f_max_mhz is below sweep.f_min_mhz")
    if data["flying_capacitor"]["mim_budget_um2"] > KIT_MIM_BUDGET_UM2:
        raise SpecError(f"{path}: a MIM budget of {data['flying_capacitor']['mim_budget_um2']} um2 contradicts the kit's limit of {KIT_MIM_BUDGET_UM2} um2")
    if "divider" in data and (isinstance(data["divider"]["units"], float) or data["divider"]["units"] % 2):
        raise SpecError(f"{path}: divider.units must be an even whole number, not {data['divider']['units']}")
    if data["flying_capacitor"]["unit_um"] ** 2 > 5625.0:
        raise SpecError(f"{path}: a {data['flying_capacitor']['unit_um']} um unit is over the 5625 um2 of one MIM device")

    limits_path = root / data["limits"]["file"]
    limits = read_limits(limits_path)
    corners = read_corners(limits_path, limits)
    rows = binding_rows(path, data, limits_path, limits, corners)
    return Spec(path, data, limits_path, corners, rows)


def read_corners(limits_path, limits):
    corners = []
    for entry in limits.get("corner", []):
        try:
            corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]), entry["res"], entry["cap"]))
        except (KeyError, TypeError, ValueError):
            raise SpecError(f"{limits_path}: a [[corner]] lacks name, process, vdd, temp, res or cap") from None
    if not corners:
        raise SpecError(f"{limits_path}: no [[corner]]")
    return corners


def binding_rows(path, data, limits_path, limits, corners):
    locked = {entry.get("name"): entry for entry in limits.get("spec", [])}
    binding = data["limits"]["binding"]
    if not binding:
        raise SpecError(f"{path}: limits.binding is empty")
    margins = data["margins"]

    # supply against the nominal corner
    nominal = [corner for corner in corners if corner.process == "tt"]
    if not nominal:
        raise SpecError(f"{limits_path}: no typical corner")
    if abs(data["supply"]["vdd_v"] - nominal[0].vdd) > 1e-9:
        raise SpecError(f"{path}: supply.vdd_v = {data['supply']['vdd_v']} contradicts the locked {nominal[0].vdd} V of corner {nominal[0].name}")

    rows = []
    for name in binding:
        if name not in locked:
            raise SpecError(f"{path}: binding row {name!r} is not in {limits_path}")
        if name not in PREDICTED_ROWS:
            raise SpecError(f"{path}: binding row {name!r} is not one the stage sizing predicts")
        entry = locked[name]
        sense = PREDICTED_ROWS[name]
        if sense not in entry:
            raise SpecError(f"{limits_path}: row {name} has no {sense} limit")
        if name not in margins:
            raise SpecError(f"{path}: missing key margins.{name}")
        check_value(f"{path}: margins.{name}", margins[name], NONNEGATIVE)

        # operating points and load current
        points = entry.get("at", {}).get("vout")
        if points is not None and sorted(points) != sorted(data["load"]["vout_v"]):
            raise SpecError(f"{path}: load.vout_v = {data['load']['vout_v']} contradicts the locked operating points {points} of row {name}")
        for stated in LOAD_PATTERN.findall(entry.get("about", "")):
            if abs(float(stated) - data["load"]["current_ma"]) > 1e-9:
                raise SpecError(f"{path}: load.current_ma = {data['load']['current_ma']} contradicts the {stated} mA load of row {name}")
        rows.append(Row(name, entry.get("figure", name), sense, float(entry[sense]), float(margins[name]), entry.get("unit", "")))

    extra = set(margins) - set(binding)
    if extra:
        raise SpecError(f"{path}: unknown key margins.{sorted(extra)[0]}, not a binding row")
    return rows
