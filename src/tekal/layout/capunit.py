# Unit capacitor layout

from tekal.layout.magic import Rect, Script, dimension, probe, size_table

TOP_PLATE = ["mimcapcontact"]


def unit_parameters(sizes):
    unit = size_table(sizes, "unit")
    return f"w {dimension(unit, 'w_um', 2.0, 30.0):g} l {dimension(unit, 'l_um', 2.0, 30.0):g}"


def build(sizes, cache):
    """Write the Tcl of the capunit cell, one MIM unit from design/capunit.toml."""
    view = probe("cap_cmim", unit_parameters(sizes), cache)
    script = Script("capunit", "Unit MIM capacitor")

    # Place the unit at the origin
    script.comment("Place the unit")
    unit = script.place(view, "c1", 0.0, 0.0)

    # Cover the top plate on TopMetal1 and a bottom-plate edge on Metal5
    script.comment("Label the plates on metal")
    top = unit.terminal("C1", TOP_PLATE)
    plate = unit.rects("metal5")[0]
    mim = unit.view.merged(["mimcap", "mimcapcontact"], top.moved(-unit.dx, -unit.dy)).moved(unit.dx, unit.dy)
    bottom = Rect(mim.x2, plate.y1, plate.x2, plate.y2)
    script.paint("metal6", top)
    script.paint("metal5", bottom)
    script.port("TOP", "metal6", top)
    script.port("BOT", "metal5", bottom)
    return script
