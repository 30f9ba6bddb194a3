# Test decks in ngspice
import os
import shutil
from pathlib import Path

import jinja2
import pytest

CASES = Path(__file__).resolve().parent / "cases"


def require_kit():
    """Fail, never skip, when ngspice or the kit's models are missing."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH")
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "ihp-sg13g2", "libs.tech", "ngspice", "models").is_dir():
        pytest.fail("PDK_ROOT does not hold ihp-sg13g2")


def render(name, **values):
    """A deck of tests/cases with the kit's model folder filled in."""
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    models = Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "models")
    return environment.get_template(name).render(models=models, **values)


# gate delay probe of the four switches
PROBE_V = 0.1
PROBE_STEP_S = 0.5e-12
PROBE_OFF_S = 100e-12
PROBE_ON_S = 600e-12
PROBE_STOP_S = 1000e-12


def switch_entries(record):
    """The four switches of a stage record as a deck's device entries."""
    from bhips import stage_model
    entries = {}
    for name in stage_model.SWITCHES:
        entry = record["switches"][name]
        entries[name] = {"name": name.lower(), "model": entry["device"], "width": entry["w_um"], "length": entry["l_um"], "fingers": entry["fingers"]}
    return entries


def probe_values(record, vdd, ramp_s):
    """Each switch alone, turned off and on again with the bench's ramps and levels."""
    from bhips import stage_model
    vcf = vdd / 2
    sources = {"P1": ("vdd", vdd), "P2": ("vdd", vdd), "N1": ("0", 0.0), "N2": ("0", 0.0)}
    levels = {"P1": (0.0, vdd), "P2": (vdd - vcf, vdd), "N1": (vdd, 0.0), "N2": (vcf, 0.0)}
    switches = []
    for name, entry in switch_entries(record).items():
        on, off = levels[name]
        node, level = sources[name]
        toward = -PROBE_V if stage_model.KIND[name] == "pmos" else PROBE_V
        times = (0.0, PROBE_OFF_S - ramp_s / 2, PROBE_OFF_S + ramp_s / 2, PROBE_ON_S - ramp_s / 2, PROBE_ON_S + ramp_s / 2)
        wave = " ".join(f"{moment:.6e} {value:.6g}" for moment, value in zip(times, (on, on, off, off, on)))
        switches.append(dict(entry, source=node, drain=f"{level + toward:.6g}", gate=wave))
    return {
        "probe": True, "vdd": vdd, "switches": switches, "step": f"{PROBE_STEP_S:.3e}", "stop": f"{PROBE_STOP_S:.3e}",
        "held": f"{PROBE_OFF_S - ramp_s:.3e}", "turn_off": f"{PROBE_OFF_S:.3e}", "turn_on": f"{PROBE_ON_S:.3e}",
    }
