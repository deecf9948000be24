# Comparator layout

from tekal.errors import TekalError
from tekal.layout import latch, preamp
from tekal.layout.magic import column, cut, Rect, row, Script, snap

PORTS = ["INP", "INN", "CLK", "D", "DB", "IBIAS", "PD", "VDD", "VSS"]

# Magic's orientation that swaps x and y, so that the latch's bottom edge faces the
# preamp's output end and INP, right of the latch's axis, lies above INN
TRANSPOSE = "90v"

WIRE = 0.3
RAIL = 0.6
CUT = 0.2
ENCLOSURE = 0.05
CLEAR = 0.3
METAL1_SPACE = 0.25
METAL3_SPACE = 0.21


def sub_build(name, module, sizes, cache):
    """Build one subcell's script, naming the sizes file in any error."""
    table = sizes.get(name)
    if not isinstance(table, dict):
        raise TekalError(f"{name}.toml: the {name} sizes were not given")
    try:
        return module.build(table, cache)
    except TekalError as error:
        raise TekalError(f"{name}.toml: {error}") from None


def drawn(script, layer):
    """Every rectangle of a layer in a cell, painted or inside its devices."""
    return list(script.shapes.get(layer, [])) + [rect for device in script.devices for rect in device.rects(layer)]


def transposed(rect, dx, dy):
    """A latch rectangle in comparator coordinates."""
    return Rect(rect.y1 + dx, rect.x1 + dy, rect.y2 + dx, rect.x2 + dy)


def crowded(rect, others, space):
    """Whether any other rectangle comes nearer than the space."""
    near = rect.grown(space)
    return any(near.x1 < other.x2 and other.x1 < near.x2 and near.y1 < other.y2 and other.y1 < near.y2
               for other in others)


def build(sizes, cache):
    """Write the Tcl of the comparator cell from design/preamp.toml and design/latch.toml."""
    amplifier = sub_build("preamp", preamp, sizes, cache)
    decision = sub_build("latch", latch, sizes, cache)
    script = Script("comparator", "Preamplifier and dynamic latch")
    script.include(amplifier)
    script.include(decision)
    lower = amplifier.bbox()
    own = decision.bbox()

    # Line up the latch's axis with the preamp's output tracks
    track_p = amplifier.labels["OUTP"][1]
    track_n = amplifier.labels["OUTN"][1]
    in_p = decision.labels["INP"][1]
    in_n = decision.labels["INN"][1]
    if (in_p.cx > in_n.cx) != (track_p.cy > track_n.cy):
        raise TekalError("latch.toml: INP does not lie on the side of the preamp's OUTP")
    shift_y = snap((track_p.cy + track_n.cy) / 2)

    # Leave room for the VDD riser in the latch's margin without Metal1
    riser_x = lower.x2 + METAL1_SPACE + RAIL / 2
    first_metal1 = min(rect.y1 for rect in drawn(decision, "metal1"))
    shift_x = snap(max(lower.x2 + CLEAR - own.y1, riser_x + RAIL / 2 + METAL1_SPACE - first_metal1))
    upper = transposed(own, shift_x, shift_y)
    if upper.y1 < lower.y1:
        raise TekalError("latch.toml: the latch reaches below the preamp")

    def moved(rect):
        return transposed(rect, shift_x, shift_y)

    script.comment("Place the preamp and the latch")
    script.instance("preamp", "xpre", 0.0, 0.0)
    script.instance("latch", "xlat", shift_x, shift_y, TRANSPOSE)

    # Run OUTP and OUTN straight into the latch inputs, from one start so that both are equally long
    script.comment("Run OUTP and OUTN into the latch inputs on Metal4")
    start = min(track_p.x2, track_n.x2)
    for track, pin in ((track_p, in_p), (track_n, in_n)):
        pin = moved(pin)
        if not (pin.y1 + ENCLOSURE <= track.cy - CUT / 2 and track.cy + CUT / 2 <= pin.y2 - ENCLOSURE):
            raise TekalError("latch.toml: an input track does not reach the preamp's output track")
        script.paint("metal4", row(track.cy, start, pin.cx + CUT / 2 + ENCLOSURE))
        script.paint("via3", cut(pin.cx, track.cy))

    # Join VSS from the preamp's plate to the foot of the latch's first NMOS rail
    script.comment("Join VSS under the latch on Metal1")
    plate = amplifier.labels["VSS"][1]
    ring_n = moved(decision.labels["VSS"][1])
    vss = Rect(plate.x1, plate.y1, ring_n.x2, plate.y2)
    script.paint("metal1", vss)
    script.paint("metal1", Rect(ring_n.x1, plate.y1, ring_n.x2, ring_n.y1 + RAIL))

    # Join VDD down the gap and under the latch, crossing the VSS column on Metal2
    script.comment("Join VDD down the gap and under the latch")
    rail = amplifier.labels["VDD"][1]
    ring_p = moved(decision.labels["VDD"][1])
    if not ring_n.x2 + METAL1_SPACE < ring_p.x1:
        raise TekalError("latch.toml: the latch's VDD rail does not lie beyond its VSS rail")
    run_y = plate.y2 + METAL1_SPACE + RAIL / 2
    if run_y + RAIL / 2 + METAL1_SPACE > upper.y1:
        raise TekalError("latch.toml: the latch leaves no room for VDD between it and the preamp's VSS plate")
    vdd = Rect(rail.x1, rail.y1, riser_x + RAIL / 2, rail.y2)
    script.paint("metal1", vdd)
    script.paint("metal1", column(riser_x, run_y - RAIL / 2, rail.y2, RAIL))
    script.paint("metal2", row(run_y, riser_x - RAIL / 2, ring_p.x2, RAIL))
    script.paint("metal1", Rect(ring_p.x1, run_y - RAIL / 2, ring_p.x2, ring_p.y1 + RAIL))
    for x in (riser_x, ring_p.cx):
        script.paint("via1", cut(x, run_y, RAIL - 2 * ENCLOSURE))

    # Carry PD along the preamp's PD track level and up the latch's PD track
    script.comment("Join PD along the bottom on Metal3")
    pd_low = amplifier.labels["PD"][1]
    pd_high = moved(decision.labels["PD"][1])
    bus = Rect(pd_low.x1, pd_low.y1, pd_high.x2, pd_low.y2)
    riser = Rect(pd_high.x1, pd_low.y1, pd_high.x2, pd_high.y1 + WIRE)
    others = [rect for rect in drawn(amplifier, "metal3") if not rect.touches(pd_low)]
    others += [moved(rect) for rect in drawn(decision, "metal3") if rect != decision.labels["PD"][1]]
    if crowded(bus, others, METAL3_SPACE) or crowded(riser, others, METAL3_SPACE):
        raise TekalError("the PD wire would pass too near another Metal3 track")
    script.paint("metal3", bus)
    script.paint("metal3", riser)

    # Bring CLK down to the bottom edge from the foot of the latch's CLK link
    script.comment("Bring CLK down to the bottom edge on Metal4")
    clock = moved(decision.labels["CLK"][1])
    links = [moved(rect) for rect in decision.shapes.get("metal4", []) if rect.touches(decision.labels["CLK"][1])]
    if len(links) != 1:
        raise TekalError(f"latch.toml: the CLK track has {len(links)} Metal4 links, not one")
    clk = column(clock.cx, lower.y1, links[0].y2)
    script.paint("metal4", clk)

    # Label the ports on metal in this cell, over copies of the subcells' port tracks
    script.comment("Label the ports on metal")
    for port in PORTS:
        if port in ("INP", "INN", "IBIAS"):
            layer, rect = amplifier.labels[port]
            script.paint(layer, rect)
        elif port in ("D", "DB"):
            layer, rect = decision.labels[port]
            rect = moved(rect)
            script.paint(layer, rect)
        elif port == "CLK":
            layer, rect = "metal4", clk
        elif port == "PD":
            layer, rect = "metal3", bus
        elif port == "VDD":
            layer, rect = "metal1", vdd
        else:
            layer, rect = "metal1", vss
        script.port(port, layer, rect)
    return script
