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
