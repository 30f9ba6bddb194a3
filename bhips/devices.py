# Device data reader
import bisect
import math
from pathlib import Path

from bhips.errors import BhipsError
from bhips.records import read_json

RON_DEVICES = ("nmos", "nmos_substrate", "pmos")
SWITCH_DEVICES = ("nmos", "pmos")
SCALARS = ("cmim_ff_um2", "rppd_ohm_sq", "well_area_ff_um2", "well_edge_ff_um")
WORDS = ("process", "res", "cap")
GRID_SLACK = 1e-9


class DeviceError(BhipsError, ValueError):
    pass


def positive(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value) and value > 0


class DeviceData:
    def __init__(self, path):
        self.path = Path(path)
        data = read_json(self.path, DeviceError, "no such device data")
        if not isinstance(data, dict) or not isinstance(data.get("corners"), dict) or not data["corners"]:
            raise DeviceError(f"{self.path}: no corners section")
        self.data = {name: self._check_corner(name, corner) for name, corner in data["corners"].items()}
        self.capacitor = None

    @classmethod
    def load(cls, path):
        return cls(path)

    # validation
    def _fail(self, key, problem):
        raise DeviceError(f"{self.path}: {key} {problem}")

    def _get(self, section, key, name):
        if not isinstance(section, dict) or key not in section:
            self._fail(name, "is missing")
        return section[key]

    def _number(self, value, key):
        if not positive(value):
            self._fail(key, f"is {value!r}, not a finite positive number")
        return float(value)

    def _grid(self, corner, key, name):
        values = self._series(self._get(corner, key, f"{name}.{key}"), f"{name}.{key}", None)
        if any(later <= earlier for earlier, later in zip(values, values[1:])):
            self._fail(f"{name}.{key}", "does not rise strictly")
        if len(values) < 2:
            self._fail(f"{name}.{key}", "has fewer than two points")
        return values

    def _series(self, values, key, length):
        if not isinstance(values, list):
            self._fail(key, "is not a list")
        if length is not None and len(values) != length:
            self._fail(key, f"has {len(values)} values for a grid of {length}")
        return [self._number(value, f"{key}[{index}]") for index, value in enumerate(values)]

    def _check_corner(self, name, corner):
        prefix = f"corners.{name}"
        if not isinstance(corner, dict):
            self._fail(prefix, "is not a table")
        checked = {word: self._get(corner, word, f"{prefix}.{word}") for word in WORDS}
        checked["vdd_v"] = self._number(self._get(corner, "vdd_v", f"{prefix}.vdd_v"), f"{prefix}.vdd_v")
        temperature = self._get(corner, "temp_c", f"{prefix}.temp_c")
        if isinstance(temperature, bool) or not isinstance(temperature, (int, float)) or not math.isfinite(temperature):
            self._fail(f"{prefix}.temp_c", f"is {temperature!r}, not a finite number")
        checked["temp_c"] = float(temperature)

        # grids
        vgs = self._grid(corner, "vgs_v", prefix)
        currents = self._grid(corner, "current_ua_um", prefix)
        biases = self._grid(corner, "mos_vcf_v", prefix)
        checked["vgs_v"] = vgs
        checked["current_ua_um"] = currents
        checked["mos_vcf_v"] = biases

        # curves and figures
        groups = (("ron_ohm_um", RON_DEVICES, len(vgs)), ("drive_ua_um", SWITCH_DEVICES, len(vgs)), ("gate_charge_fc_um", SWITCH_DEVICES, len(vgs)), ("third_quadrant_v", SWITCH_DEVICES, len(currents)), ("drain_charge_ff_um", SWITCH_DEVICES, None), ("gate_charge_half_fc_um", SWITCH_DEVICES, None))
        for key, devices, length in groups:
            section = self._get(corner, key, f"{prefix}.{key}")
            checked[key] = {}
            for device in devices:
                label = f"{prefix}.{key}.{device}"
                value = self._get(section, device, label)
                checked[key][device] = self._number(value, label) if length is None else self._series(value, label, length)
        key = "mos_capacitance_ff_um2"
        checked[key] = self._series(self._get(corner, key, f"{prefix}.{key}"), f"{prefix}.{key}", len(biases))
        for key in SCALARS:
            checked[key] = self._number(self._get(corner, key, f"{prefix}.{key}"), f"{prefix}.{key}")
        return checked

    # lookup
    def _corner(self, corner):
        if corner not in self.data:
            raise DeviceError(f"{self.path}: no corner {corner!r}, only {', '.join(self.data)}")
        return self.data[corner]

    def _curve(self, corner, key, device):
        section = self._corner(corner)[key]
        if device not in section:
            raise DeviceError(f"{self.path}: corners.{corner}.{key} has no device {device!r}, only {', '.join(section)}")
        return section[device]

    def _segment(self, grid, value, key, unit):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DeviceError(f"{self.path}: {key} asked at {value!r}, not a finite number")
        low, high = grid[0], grid[-1]
        slack = GRID_SLACK * max(abs(low), abs(high))
        if value < low - slack or value > high + slack:
            raise DeviceError(f"{self.path}: {value:g} {unit} is outside {key} ({low:g} to {high:g} {unit})")
        index = min(max(bisect.bisect_right(grid, value) - 1, 0), len(grid) - 2)
        return index, index + 1

    def _along_vgs(self, corner, key, device, vgs):
        grid = self._corner(corner)["vgs_v"]
        values = self._curve(corner, key, device)
        low, high = self._segment(grid, vgs, f"corners.{corner}.vgs_v", "V")
        fraction = (vgs - grid[low]) / (grid[high] - grid[low])
        return values[low] + fraction * (values[high] - values[low])

    def corners(self):
        return list(self.data)

    def vdd(self, corner):
        return self._corner(corner)["vdd_v"]

    def temp(self, corner):
        return self._corner(corner)["temp_c"]

    def ron_ohm_um(self, corner, device, vgs):
        grid = self._corner(corner)["vgs_v"]
        resistance = self._curve(corner, "ron_ohm_um", device)
        low, high = self._segment(grid, vgs, f"corners.{corner}.vgs_v", "V")
        fraction = (vgs - grid[low]) / (grid[high] - grid[low])
        conductance = 1 / resistance[low] + fraction * (1 / resistance[high] - 1 / resistance[low])
        return 1 / conductance

    def drive_ua_um(self, corner, device, vgs):
        return self._along_vgs(corner, "drive_ua_um", device, vgs)

    def gate_charge_fc_um(self, corner, device, vgs):
        return self._along_vgs(corner, "gate_charge_fc_um", device, vgs)

    def drain_charge_ff_um(self, corner, device):
        return self._curve(corner, "drain_charge_ff_um", device)

    def third_quadrant_v(self, corner, device, current_ua_um):
        grid = self._corner(corner)["current_ua_um"]
        drop = self._curve(corner, "third_quadrant_v", device)
        low, high = self._segment(grid, current_ua_um, f"corners.{corner}.current_ua_um", "uA/um")
        fraction = math.log(current_ua_um / grid[low]) / math.log(grid[high] / grid[low])
        return drop[low] + fraction * (drop[high] - drop[low])

    def cmim_ff_um2(self, corner):
        return self._corner(corner)["cmim_ff_um2"]

    def rppd_ohm_sq(self, corner):
        return self._corner(corner)["rppd_ohm_sq"]

    def mos_capacitance_ff_um2(self, corner, vcf):
        grid = self._corner(corner)["mos_vcf_v"]
        values = self._corner(corner)["mos_capacitance_ff_um2"]
        low, high = self._segment(grid, vcf, f"corners.{corner}.mos_vcf_v", "V")
        fraction = (vcf - grid[low]) / (grid[high] - grid[low])
        return values[low] + fraction * (values[high] - values[low])

    def mos_vcf_range(self, corner):
        grid = self._corner(corner)["mos_vcf_v"]
        return grid[0], grid[-1]

    def well_area_ff_um2(self, corner):
        return self._corner(corner)["well_area_ff_um2"]

    def well_edge_ff_um(self, corner):
        return self._corner(corner)["well_edge_ff_um"]

    def gate_charge_half_fc_um(self, corner, kind):
        return self._curve(corner, "gate_charge_half_fc_um", kind)


class CapacitorData:
    """The drawn C_F's junction to the substrate per um2 of MOS gate, from make measure."""

    def __init__(self, path):
        self.path = Path(path)
        data = read_json(self.path, DeviceError, "no such capacitor data", "; run make measure")
        cell = data.get("cell") if isinstance(data, dict) else None
        corners = data.get("corners") if isinstance(data, dict) else None
        if not isinstance(cell, dict) or not positive(cell.get("gate_um2")):
            raise DeviceError(f"{self.path}: cell.gate_um2 is missing or not a finite positive number")
        if not isinstance(corners, dict) or not corners:
            raise DeviceError(f"{self.path}: no corners section")
        self.gate_um2 = float(cell["gate_um2"])
        self.junction_pf = {}
        for name, corner in corners.items():
            value = corner.get("junction_pf") if isinstance(corner, dict) else None
            if not positive(value):
                raise DeviceError(f"{self.path}: corners.{name}.junction_pf is {value!r}, not a finite positive number")
            self.junction_pf[name] = float(value)

    def junction_f_per_gate_um2(self, corner):
        if corner not in self.junction_pf:
            raise DeviceError(f"{self.path}: no corner {corner}")
        return self.junction_pf[corner] * 1e-12 / self.gate_um2

