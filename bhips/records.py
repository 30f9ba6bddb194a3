# JSON records
import json
from pathlib import Path


def read_json(path, error, missing, hint=""):
    """The content of a JSON file; a missing or garbled file raises the given error with one line."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{path}: {missing}{hint}")
    try:
        return json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as fault:
        raise error(f"{path}: not valid JSON ({fault}){hint}") from None


def write_cell_views(cell, build, schematic_text):
    """A cell's plan in build/layout and its schematic in build/spice; returns both paths."""
    views = {
        Path(build, "layout", f"{cell['cell']}.json"): json.dumps(cell, indent=2) + "\n",
        Path(build, "spice", f"{cell['cell']}.spice"): schematic_text,
    }
    for path, text in views.items():
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return list(views)
