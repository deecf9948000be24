# Cell layout dispatch

import importlib
from pathlib import Path

from tekal.errors import TekalError
from tekal.layout.magic import KIT
from tekal.spec import read_toml

SIZES = {"tgate": "tgate", "tgate_ref": "tgate", "tgate_cm": "tgate", "capunit": "capunit", "caparray": "capunit", "preamp": "preamp", "latch": "latch",
         "ota": "ota", "cmfb": ("cmfb", "tgate"), "comparator": ("preamp", "latch"),
         "integrator": ("tgate", "ota", "cmfb", "capunit")}
# Cells that share one generator
GENERATORS = {"tgate_ref": "tgate", "tgate_cm": "tgate"}
# Generators that can leave out the cell's own substrate tap
TAPLESS = {"tgate", "tgate_ref", "tgate_cm", "ota", "cmfb"}


def write_cell(cell, design, out, kit=KIT, tap=True):
    """Write build/layout/<cell>.tcl from the sizes in design/, or fail and write nothing.

    tap=False writes the variant without the cell's own substrate tap, as <cell>_notap.tcl."""
    if kit != KIT:
        raise TekalError(f"kit '{kit}' is not supported; the layout generators draw for {KIT} only")
    if cell not in SIZES:
        raise TekalError(f"no layout generator for cell '{cell}'")
    if not tap and cell not in TAPLESS:
        raise TekalError(f"the {cell} generator has no variant without its substrate tap")
    module = GENERATORS.get(cell, cell)
    generator = importlib.import_module(f"tekal.layout.{module}")
    options = {} if tap else {"tap": False}
    if module != cell:
        options["cell"] = cell
    out = Path(out)

    # Give a cell built from several sizes files each table by name
    if isinstance(SIZES[cell], tuple):
        sizes = {name: read_toml(Path(design) / f"{name}.toml") for name in SIZES[cell]}
        try:
            script = generator.build(sizes, out / "devices", **options)
        except TekalError as error:
            raise TekalError(f"{Path(design)}/{error}") from None
    else:
        sizes = read_toml(Path(design) / f"{SIZES[cell]}.toml")
        try:
            script = generator.build(sizes, out / "devices", **options)
        except TekalError as error:
            raise TekalError(f"{Path(design) / (SIZES[cell] + '.toml')}: {error}") from None
    text = script.finish(f"../gds/{script.cell}.gds")
    out.mkdir(parents=True, exist_ok=True)
    path = out / f"{script.cell}.tcl"
    path.write_text(text)
    print(f"wrote {path}")
    return path
