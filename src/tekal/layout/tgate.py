# Transmission-gate layout

from tekal.errors import TekalError
from tekal.layout.magic import Rect, Script, dimension, probe, size_table

GAP = 2.0
STRAP = 0.3
CLEAR = 0.6
VIA2 = 0.4
SHORT_DRAIN_DROP = 0.91
ROLES = {"tgate": "input", "tgate_ref": "reference", "tgate_cm": "common"}
TITLES = {"tgate": "Transmission-gate switch at the input switch's size",
          "tgate_ref": "Transmission-gate switch at the reference switch's size",
          "tgate_cm": "Transmission-gate switch for the nodes near the common mode"}


def mos_parameters(width, length, guard=True):
    return f"w {width:g} l {length:g} nf 1 guard {int(guard)}"


def cell_name(cell, tap=True):
    """The drawn cell's name; the variant without a substrate tap gets its own."""
    return cell if tap else f"{cell}_notap"


def build(sizes, cache, cell="tgate", tap=True):
    """Write the Tcl of one switch cell; tap=False leaves out the NMOS's substrate tap ring."""
    if cell not in ROLES:
        raise TekalError(f"no switch cell '{cell}'; the switch cells are {', '.join(ROLES)}")
    role = size_table(sizes, ROLES[cell])
    w_n, l_n = dimension(role, "w_n_um", 0.3, 50.0), dimension(role, "l_n_um", 0.45, 10.0)
    w_p, l_p = dimension(role, "w_p_um", 0.3, 50.0), dimension(role, "l_p_um", 0.4, 10.0)
    nmos = probe("sg13_hv_nmos", mos_parameters(w_n, l_n, guard=tap), cache)
    pmos = probe("sg13_hv_pmos", mos_parameters(w_p, l_p), cache)
    script = Script(cell_name(cell, tap), TITLES[cell])

    # Place both devices, centres level
    script.comment("Place the NMOS and the PMOS")
    mn = script.place(nmos, "mn", 0.0, -nmos.bbox.height / 2)
    mp = script.place(pmos, "mp", mn.bbox.x2 + GAP, -pmos.bbox.height / 2)

    metal2 = ["via1", "metal2"]
    ring_p = mp.terminal("B", ["hvnsubdiffcont", "metal1"])
    ring_n = mn.terminal("B", ["hvpsubdiffcont", "metal1"]) if tap else mn.bbox
    bottom = min(ring_n.y1, ring_p.y1) - CLEAR
    top = max(ring_n.y2, ring_p.y2) + CLEAR

    # Join the drains on Metal3 below the devices (port A)
    script.comment("Join the drains on Metal3 below the devices")
    drain_n, drain_p = mn.terminal("D", metal2), mp.terminal("D", metal2)
    for drain in (drain_n, drain_p):
        # A drain shorter than the via, as at the kit's minimum width, is taken down on
        # Metal2 first, since a via at its foot reaches the source side and shorts A to B
        low = drain.y1
        if drain.height < VIA2 + 0.05:
            low = -SHORT_DRAIN_DROP
            script.paint("metal2", Rect(drain.x1, low, drain.x2, drain.y2))
        script.paint("via2", Rect(drain.x1, low, drain.x2, low + VIA2))
        script.paint("metal3", Rect(drain.x1 - 0.05, bottom, drain.x2 + 0.05, low + VIA2 + 0.05))
    strap_a = Rect(drain_n.x1 - 0.05, bottom - STRAP, drain_p.x2 + 0.05, bottom)
    script.paint("metal3", strap_a)

    # Join the sources on Metal3 (port B)
    script.comment("Join the sources on Metal3")
    source_n, source_p = mn.terminal("S", metal2), mp.terminal("S", metal2)
    middle = 0.0
    for source in (source_n, source_p):
        script.paint("via2", Rect(source.x1, middle - 0.2, source.x2, middle + 0.2))
    strap_b = Rect(source_n.x1 - 0.05, middle - 0.25, source_p.x2 + 0.05, middle + 0.25)
    script.paint("metal3", strap_b)

    # Bring the gates up above the rings (ports CLK and CLKB)
    script.comment("Bring the gates up above the rings")
    gates = {}
    for device, port in ((mn, "CLK"), (mp, "CLKB")):
        upper = device.terminal("G", metal2)
        lower = min((rect for rect in device.rects("via1") if rect.x1 <= upper.cx <= rect.x2), key=lambda rect: rect.cy)
        gates[port] = Rect(upper.x1, upper.y1, upper.x2, top + STRAP)
        script.paint("metal2", gates[port])

        # Grow the lower gate contact past the Metal2 minimum area
        script.paint("metal2", Rect(upper.x1, lower.y1 - 0.45, upper.x2, lower.y2))

    # Label the ports, the supplies on Metal1 over the ring contacts
    script.comment("Label the ports on metal")
    tap_p = mp.terminal("B", ["hvnsubdiffcont"])
    script.paint("metal1", tap_p)
    script.port("A", "metal3", strap_a)
    script.port("B", "metal3", strap_b)
    for port, gate in gates.items():
        script.port(port, "metal2", Rect(gate.x1, top, gate.x2, top + STRAP))
    script.port("VDD", "metal1", tap_p)

    # Without its tap the NMOS body is the substrate, which the ring of the cell above ties to VSS
    if tap:
        tap_n = mn.terminal("B", ["hvpsubdiffcont"])
        script.paint("metal1", tap_n)
        script.port("VSS", "metal1", tap_n)
    return script
