# Specification files

import math
import tomllib
from pathlib import Path

from tekal.errors import TekalError

LIMITS = Path("signoff/modulator.limits.toml")


def read_toml(path):
    """Read a TOML file, failing with a clear message when it is missing or not TOML."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise TekalError(f"{path}: not a TOML file ({error})") from None


def limits(path=LIMITS):
    return read_toml(path)


def row(limits_data, name):
    """The locked specification row of that name."""
    for entry in limits_data.get("spec", []):
        if entry.get("name") == name:
            return entry
    raise TekalError(f"the locked limits have no row '{name}'")


def corner(limits_data, name):
    """The locked corner of that name."""
    for entry in limits_data.get("corner", []):
        if entry.get("name") == name:
            return entry
    raise TekalError(f"the locked limits have no corner '{name}'")


def number(table, key, where, low=None, integer=False):
    """A number from a spec table, failing clearly where it is missing or out of range."""
    if key not in table:
        raise TekalError(f"{where} has no key '{key}'")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, int if integer else (int, float)):
        raise TekalError(f"{where}: {key} = {value!r} is not {'an integer' if integer else 'a number'}")
    if not math.isfinite(value) or low is not None and value <= low:
        raise TekalError(f"{where}: {key} = {value!r} must be above {low}")
    return value


def table(data, path, *keys):
    for key in keys:
        data = data.get(key) if isinstance(data, dict) else None
    if not isinstance(data, dict):
        raise TekalError(f"{path} has no table [{'.'.join(keys)}]")
    return data
