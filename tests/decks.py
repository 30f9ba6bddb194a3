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
