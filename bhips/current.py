# Wire and via current limits
import tomllib
from pathlib import Path

LIMITS_PATH = Path(__file__).resolve().parent.parent / "data" / "sg13g2_current_limits.toml"


class Limits:
    def __init__(self, path=LIMITS_PATH):
        data = tomllib.loads(Path(path).read_text())
        self.wires = data["wire"]
        self.cuts = data["cut"]

    def wire_ma(self, layer, width_um):
        """Current that a wire of this width may carry."""
        rule = self.wires[layer]
        if width_um <= rule["narrow_um"]:
            return rule["narrow_ma"]
        return rule["ma_per_um"] * width_um

    def cut_ma(self, layer, count=1):
        return self.cuts[layer] * count
