# Cell layout dispatch

import importlib
from pathlib import Path

from tekal.errors import TekalError
from tekal.layout.magic import KIT
from tekal.spec import read_toml

SIZES = {"tgate": "tgate", "capunit": "capunit", "caparray": "capunit", "preamp": "preamp", "latch": "latch",
         "ota": "ota", "comparator": ("preamp", "latch")}


def write_cell(cell, design, out, kit=KIT):
    """Write build/layout/<cell>.tcl from the sizes in design/, or fail and write nothing."""
    if kit != KIT:
        raise TekalError(f"kit '{kit}' is not supported; the layout generators draw for {KIT} only")
    if cell not in SIZES:
        raise TekalError(f"no layout generator for cell '{cell}'")
    generator = importlib.import_module(f"tekal.layout.{cell}")
    out = Path(out)

    # Give a cell built from several sizes files each table by name
    if isinstance(SIZES[cell], tuple):
        sizes = {name: read_toml(Path(design) / f"{name}.toml") for name in SIZES[cell]}
        try:
            script = generator.build(sizes, out / "devices")
        except TekalError as error:
            raise TekalError(f"{Path(design)}/{error}") from None
    else:
        sizes = read_toml(Path(design) / f"{SIZES[cell]}.toml")
        try:
            script = generator.build(sizes, out / "devices")
        except TekalError as error:
            raise TekalError(f"{Path(design) / (SIZES[cell] + '.toml')}: {error}") from None
    text = script.finish(f"../gds/{cell}.gds")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{cell}.tcl"
    path.write_text(text)
    print(f"wrote {path}")
    return path
