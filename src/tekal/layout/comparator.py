# Comparator layout

from tekal.errors import TekalError
from tekal.layout import latch, preamp
from tekal.layout.magic import column, cut, Rect, row, Script

PORTS = ["INP", "INN", "CLK", "D", "DB", "IBIAS", "PD", "VDD", "VSS"]

WIRE = 0.3
PAD = 0.4
RAIL = 0.6
GAP = 2.0
STEP = 0.05
METAL4_SPACE = 0.21
METAL3_SPACE = 0.21
CLEAR = 0.3
SIDE = 1.0
BUS_DROP = 0.75
FEED = 1.1
LEFT = 2.0





def gap_x(first, second):
    return max(first.x1 - second.x2, second.x1 - first.x2)


def overlaps_y(first, second):
    return first.y1 < second.y2 and second.y1 < first.y2


def sub_build(name, module, sizes, cache):
    """Build one subcell's script, naming the sizes file in any error."""
    table = sizes.get(name)
    if not isinstance(table, dict):
        raise TekalError(f"{name}.toml: the {name} sizes were not given")
    try:
        return module.build(table, cache)
    except TekalError as error:
        raise TekalError(f"{name}.toml: {error}") from None


def output_link(script, port):
    """The preamp's Metal5 link that ends on an output track, and that track."""
    layer, track = script.labels[port]
    links = [rect for rect in script.shapes.get("metal5", [])
             if track.x1 <= rect.cx <= track.x2 and abs(rect.y2 - track.y2) < 1e-6]
    if len(links) != 1:
        raise TekalError(f"preamp.toml: the {port} track has {len(links)} Metal5 links, not one")
    return links[0], track


def landing(blocks, tracks, start, reach):
    """The least offset from the latch's axis at which both input pads clear the latch's Metal4."""
    offset = start
    while offset <= reach:
        pads = [cut(sign * offset, track.cy, PAD) for sign, track in zip((1, -1), tracks)]
        if all(gap_x(pad, block) >= METAL4_SPACE for pad in pads for block in blocks
               if block.y1 < pad.y2 + METAL4_SPACE and pad.y1 - METAL4_SPACE < block.y2):
            return offset
        offset = round(offset + STEP, 4)
    raise TekalError(f"latch.toml: no Metal4 landing for the latch inputs within {reach:g} um of the axis")


def build(sizes, cache):
    """Write the Tcl of the comparator cell from design/preamp.toml and design/latch.toml."""
    amplifier = sub_build("preamp", preamp, sizes, cache)
    decision = sub_build("latch", latch, sizes, cache)
    script = Script("comparator", "Preamplifier and dynamic latch")
    script.include(amplifier)
    script.include(decision)

    # Centre the latch over the preamp's output links
    link_p, track_p = output_link(amplifier, "OUTP")
    link_n, track_n = output_link(amplifier, "OUTN")
    axis = (link_p.cx + link_n.cx) / 2
    spread = abs(link_p.cx - axis)
    side = 1 if link_p.cx > axis else -1
    lower = amplifier.bbox()
    upper_own = decision.bbox()
    shift_y = lower.y2 + GAP - upper_own.y1
    upper = upper_own.moved(axis, shift_y)

    script.comment("Place the preamp and the latch")
    script.instance("preamp", "xpre", 0.0, 0.0)
    script.instance("latch", "xlat", axis, shift_y)

    def moved(rect):
        return rect.moved(axis, shift_y)

    # Find mirrored landings on the latch inputs, clear of its Metal4 links
    in_p = decision.labels["INP"][1]
    in_n = decision.labels["INN"][1]
    blocks = decision.shapes.get("metal4", [])
    reach = (upper_own.width) / 2
    offset = landing(blocks, (in_p, in_n) if side > 0 else (in_n, in_p), spread, reach)

    # Lengthen the input tracks outwards where the landing lies past their ends
    script.comment("Lengthen the latch input tracks to the landings")
    others = [rect for rect in decision.shapes.get("metal3", []) if rect not in (in_p, in_n)]
    for track, sign in ((in_p, side), (in_n, -side)):
        end = sign * (offset + PAD / 2 + STEP)
        grown = track.union(Rect(min(end, track.x1), track.y1, max(end, track.x2), track.y2))
        if any(overlaps_y(grown.grown(0, METAL3_SPACE), rect) and gap_x(grown, rect) < METAL3_SPACE for rect in others):
            raise TekalError("latch.toml: an input track cannot be lengthened to its landing")
        if grown != track:
            script.paint("metal3", moved(grown))

    # Run the outputs up on Metal5 as mirror images about the axis
    script.comment("Run OUTP and OUTN up to the latch inputs on Metal5")
    start = min(track_p.y1, track_n.y1)
    jog = lower.y2 + GAP / 2
    top = shift_y + max(in_p.cy, in_n.cy) + PAD / 2
    for link, track, sign in ((link_p, in_p, side), (link_n, in_n, -side)):
        x = axis + sign * offset
        y = shift_y + track.cy
        script.paint("metal5", column(link.cx, start, jog + WIRE / 2))
        script.paint("metal5", row(jog, link.cx - sign * WIRE / 2, x + sign * WIRE / 2))
        script.paint("metal5", column(x, jog - WIRE / 2, top))
        script.paint("via4", cut(x, y))
        script.paint("metal4", cut(x, y, PAD))
        script.paint("via3", cut(x, y))

    # Bring PD from the preamp's bias channel to the latch's PD track
    script.comment("Join PD under the preamp and up the right side on Metal4")
    pd_low = amplifier.labels["PD"][1]
    pd_high = moved(decision.labels["PD"][1])
    bus_y = lower.y1 - BUS_DROP
    riser = pd_high.x2 - PAD / 2 - STEP
    if riser - WIRE / 2 < lower.x2 + CLEAR:
        raise TekalError("latch.toml: the latch's PD track does not reach past the preamp's right side")
    for block in blocks:
        rect = moved(block)
        if rect.y1 < pd_high.cy + PAD and gap_x(rect, column(riser, bus_y, pd_high.cy, PAD)) < METAL4_SPACE:
            raise TekalError("latch.toml: the PD riser would cross a latch Metal4 link")
    script.paint("metal3", column(pd_low.cx, bus_y - WIRE / 2, pd_low.y2))
    bus = row(bus_y, pd_low.cx - WIRE / 2, riser + PAD / 2)
    script.paint("metal3", bus)
    script.paint("via3", cut(riser, bus_y))
    script.paint("metal4", column(riser, bus_y - PAD / 2, pd_high.cy + PAD / 2))
    script.paint("via3", cut(riser, pd_high.cy))

    # Join VDD from the preamp's rail to the latch's PMOS ring on the left
    script.comment("Join VDD up the left side of the latch")
    rail = amplifier.labels["VDD"][1]
    ring_p = moved(decision.labels["VDD"][1])
    vdd_x = upper.x1 - LEFT
    if not rail.x1 + RAIL / 2 <= vdd_x <= rail.x2 - RAIL / 2:
        raise TekalError("the preamp's VDD rail does not reach under the latch's left side")
    vdd = column(vdd_x, rail.y1, ring_p.cy + RAIL / 2, RAIL)
    script.paint("metal1", vdd)
    script.paint("metal1", row(ring_p.cy, vdd_x - RAIL / 2, ring_p.cx, RAIL))

    # Join VSS from the preamp's plate around its right side to the latch's NMOS ring
    script.comment("Join VSS around the preamp's right side")
    plate = amplifier.labels["VSS"][1]
    ring_n = moved(decision.labels["VSS"][1])
    vss_x = lower.x2 + SIDE
    feed_x = vdd_x + FEED
    gap_y = lower.y2 + GAP / 2 - WIRE
    script.paint("metal1", row(plate.cy, plate.x2 - RAIL, vss_x + RAIL / 2, RAIL))
    vss = column(vss_x, plate.cy - RAIL / 2, gap_y + RAIL / 2, RAIL)
    script.paint("metal1", vss)
    script.paint("metal1", row(gap_y, feed_x - RAIL / 2, vss_x + RAIL / 2, RAIL))
    script.paint("metal1", column(feed_x, gap_y - RAIL / 2, ring_n.cy + RAIL / 2, RAIL))
    script.paint("metal1", row(ring_n.cy, feed_x - RAIL / 2, ring_n.cx, RAIL))

    # Label the ports on metal in this cell, over copies of the subcells' port tracks
    script.comment("Label the ports on metal")
    for port in PORTS:
        if port in ("INP", "INN", "IBIAS"):
            layer, rect = amplifier.labels[port]
            script.paint(layer, rect)
        elif port in ("CLK", "D", "DB"):
            layer, rect = decision.labels[port]
            rect = moved(rect)
            script.paint(layer, rect)
        elif port == "PD":
            layer, rect = "metal3", bus
        elif port == "VDD":
            layer, rect = "metal1", vdd
        else:
            layer, rect = "metal1", vss
        script.port(port, layer, rect)
    return script
