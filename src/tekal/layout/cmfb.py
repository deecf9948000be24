# Switched-capacitor CMFB layout

from tekal.errors import TekalError
from tekal.layout import tgate
from tekal.layout.magic import column, cut, dimension, probe, Rect, row, Script, size_table

PORTS = ["OUTP", "OUTN", "CMC", "VCM", "VCMB", "P1", "P1B", "P2", "P2B", "VDD", "VSS"]

# The kit's cap_cmim generator range
CAP_LEAST, CAP_MOST = 2.0, 30.0

# P-half switches from the axis outwards: name, A net, B net, phase
SWITCHES = [("s2", "SC", "CMC", "P1"), ("s1", "OUT", "SO", "P1"), ("s3", "SO", "VCM", "P2"), ("s4", "SC", "VCMB", "P2")]
SHARED = ("CMC", "VCM", "VCMB")
BUSES = ("P1", "P1B", "P2", "P2B")
TRACKS = ("VCMB", "VCM", "SC", "SO", "OUT", "CMC")

WIRE = 0.3
CUT = 0.2
PAD = 0.4
RAIL = 0.6
CLEAR = 0.4
BUS_PITCH = 0.7
TRACK_PITCH = 0.6
TAP = 0.16
SWITCH_GAP = 1.0
AXIS_GAP = 1.0
CAP_GAP = 1.0
DROP_CLEAR = 0.6
SEPARATION = 0.8
STEP = 0.05

# Keep the two sense capacitors 1.64 um apart, so that the CMC drop's Metal5 pad
# on the axis clears both bottom plates by the Metal5 space.
SENSE_GAP = 1.64
TOP_CUT = 0.62
TOP_WIDTH = 1.64
ENCLOSURE = 0.1
VIA_GAP = 0.2
OVERLAP = 0.5
STUB = 0.6
METAL5_SPACE = 0.21





def mirror(rect):
    return Rect(-rect.x2, rect.y1, -rect.x1, rect.y2)


def capacitor(sizes, table):
    """The w and l of one capacitor pair, checked against the kit's cap_cmim range."""
    values = size_table(sizes, table)
    try:
        w = dimension(values, "w_um", CAP_LEAST, CAP_MOST)
        l = dimension(values, "l_um", CAP_LEAST, CAP_MOST)
    except TekalError as error:
        raise TekalError(f"[{table}] {error}, the kit's cap_cmim range") from None
    return f"w {w:g} l {l:g}"


def switch_script(sizes, cache, tap):
    """The tgate_cm script, with any size error naming design/tgate.toml."""
    try:
        return tgate.build(sizes, cache, cell="tgate_cm", tap=tap)
    except TekalError as error:
        raise TekalError(f"tgate.toml: {error}") from None


def place_switch(script, cell, name, x, mirrored):
    """Place the switch cell with its origin at (x, 0), flipped left to right on the N half."""
    script.lines += [f"box {x:g} 0 {x:g} 0", f"getcell {cell} {'h ' if mirrored else ''}child 0 0", f"identify {name}"]


def outline(switch):
    """The switch cell's extent, wells included."""
    box = switch.bbox()
    for device in switch.devices:
        for layer in ("nwell", "pwell"):
            for rect in device.rects(layer):
                box = box.union(rect)
    return box


def free_x(preferred, least, most, taken):
    """The x nearest the preferred one, within the range, that clears every taken x; the higher on a tie."""
    start = min(max(preferred, least), most)
    for step in range(int((most - least) / STEP) + 2):
        for x in (round(start + step * STEP, 4), round(start - step * STEP, 4)):
            if least <= x <= most and all(abs(x - other) >= SEPARATION - 1e-9 for other in taken):
                return x
    raise TekalError("cmfb.toml: the capacitors leave no room for a drop clear of the switch connections")


def build(sizes, cache, tap=True):
    """Write the Tcl of the cmfb cell from design/cmfb.toml and design/tgate.toml."""
    cmfb = sizes.get("cmfb")
    if not isinstance(cmfb, dict):
        raise TekalError("cmfb.toml: the cmfb sizes were not given")
    try:
        sense_size, switched_size = capacitor(cmfb, "sense"), capacitor(cmfb, "switched")
    except TekalError as error:
        raise TekalError(f"cmfb.toml: {error}") from None
    tgate_sizes = sizes.get("tgate")
    if not isinstance(tgate_sizes, dict):
        raise TekalError("tgate.toml: the tgate sizes were not given")
    switch = switch_script(tgate_sizes, cache, tap)
    sense = probe("cap_cmim", sense_size, cache)
    switched = probe("cap_cmim", switched_size, cache)

    script = Script("cmfb" if tap else "cmfb_notap", "Switched-capacitor common-mode feedback")
    script.include(switch)
    shapes = []

    def paint(layer, rect, both=True):
        shapes.append((layer, rect))
        if both:
            shapes.append((layer, mirror(rect)))

    # Find the switch cell's ports and ties in its own coordinates
    extent = outline(switch)
    body = switch.bbox()
    devices = {device.name: device for device in switch.devices}
    strap_a, strap_b = switch.labels["A"][1], switch.labels["B"][1]
    ring_p = devices["mp"].terminal("B", ["hvnsubdiffcont", "metal1"])
    ring_n = devices["mn"].terminal("B", ["hvpsubdiffcont", "metal1"]) if tap else None
    via_a = (strap_a.x1 + WIRE, strap_a.cy)
    via_b = (strap_b.x2 - WIRE, strap_b.cy)

    # Step the P-half switches out from the axis
    origins = []
    right = -AXIS_GAP / 2
    for _ in SWITCHES:
        origins.append(right - extent.x2)
        right = origins[-1] + extent.x1 - SWITCH_GAP
    left_edge = origins[-1] + extent.x1

    script.comment("Place the switches, the N half mirrored about the axis")
    for (name, *_), origin in zip(SWITCHES, origins):
        place_switch(script, switch.cell, f"x{name}p", origin, False)
        place_switch(script, switch.cell, f"x{name}n", -origin, True)

    # Run VDD above the switches and the clock buses above VDD
    vdd = Rect(left_edge, body.y2 + CLEAR, -left_edge, body.y2 + CLEAR + RAIL)
    bus_y = {bus: vdd.y2 + CLEAR + WIRE / 2 + index * BUS_PITCH for index, bus in enumerate(BUSES)}
    vss = Rect(left_edge, body.y1 - CLEAR - RAIL, -left_edge, body.y1 - CLEAR)
    track_y = {net: vss.y1 - CLEAR - WIRE / 2 - index * TRACK_PITCH for index, net in enumerate(TRACKS)}

    # Tie each switch to the rails on Metal1
    for origin in origins:
        x = origin + ring_p.cx + PAD
        paint("metal1", Rect(x - PAD / 2, ring_p.y2 - TAP, x + PAD / 2, vdd.y1 + ENCLOSURE))
        if tap:
            x = origin + ring_n.cx + PAD
            paint("metal1", Rect(x - PAD / 2, vss.y2 - ENCLOSURE, x + PAD / 2, ring_n.y1 + TAP))

    # Bring each gate up to its phase bus on Metal2
    for (name, a_net, b_net, phase), origin in zip(SWITCHES, origins):
        for port, bus in (("CLK", phase), ("CLKB", f"{phase}B")):
            gate = switch.labels[port][1].moved(origin, 0)
            y = bus_y[bus]
            paint("metal2", Rect(gate.x1, gate.y1, gate.x2, y))
            paint("metal2", cut(gate.cx, y, PAD))
            paint("via2", cut(gate.cx, y))

    # Drop every switch terminal to its channel track on Metal4
    points = {net: [] for net in TRACKS}
    taken = []
    for (name, a_net, b_net, phase), origin in zip(SWITCHES, origins):
        for net, (x, y) in ((a_net, via_a), (b_net, via_b)):
            x += origin
            paint("via3", cut(x, y))
            paint("metal4", column(x, y + WIRE / 2, track_y[net] - WIRE / 2))
            paint("via3", cut(x, track_y[net]))
            points[net].append(x)
            taken.append(x)

    # Place the sense capacitors beside the axis and the switched ones outside them
    via5_rise = METAL5_SPACE + TOP_CUT / 2
    via4_rise = via5_rise + TOP_CUT / 2 + VIA_GAP + CUT / 2
    cap_top = min(track_y.values()) - WIRE / 2 - DROP_CLEAR - via4_rise - STUB / 2
    sense_x = -SENSE_GAP / 2 - sense.bbox.width
    switched_x = sense_x - CAP_GAP - switched.bbox.width
    script.comment("Place the capacitors")
    places = {}
    for side, sign in (("p", 1), ("n", -1)):
        for name, view, x in (("cc", sense, sense_x), ("cs", switched, switched_x)):
            left = x if sign > 0 else -x - view.bbox.width
            places[name + side] = script.place(view, f"x{name}{side}", left, cap_top - view.bbox.height)

    # Cover the top plates on TopMetal1
    plates = {}
    for name, placed in places.items():
        top = placed.terminal("C1", ["mimcapcontact"])
        plates[name] = (top, placed.terminal("C2", ["metal5"]))
        shapes.append(("metal6", top))

    # Find the drop heights above the capacitors
    via5_y, via4_y = cap_top + via5_rise, cap_top + via4_rise

    def bottom_drop(net, plate, preferred):
        x = free_x(preferred, plate.x1 + STUB / 2, plate.x2 - STUB / 2, taken)
        taken.append(x)
        paint("metal5", Rect(x - STUB / 2, plate.y2 - OVERLAP, x + STUB / 2, via4_y + STUB / 2))
        paint("via4", cut(x, via4_y))
        paint("metal4", column(x, via4_y - WIRE / 2, track_y[net] + WIRE / 2))
        paint("via3", cut(x, track_y[net]))
        points[net].append(x)

    def top_drop(net, top, preferred):
        reach = max(0.0, top.width / 2 - TOP_WIDTH / 2)
        x = free_x(preferred, top.cx - reach, top.cx + reach, taken)
        taken.append(x)
        paint("metal6", Rect(x - TOP_WIDTH / 2, top.y2 - OVERLAP, x + TOP_WIDTH / 2, via5_y + TOP_WIDTH / 2))
        paint("via5", cut(x, via5_y, TOP_CUT))
        paint("metal5", Rect(x - TOP_CUT / 2, via5_y - TOP_CUT / 2, x + TOP_CUT / 2, via4_y + CUT / 2 + ENCLOSURE))
        paint("via4", cut(x, via4_y))
        paint("metal4", column(x, via4_y - WIRE / 2, track_y[net] + WIRE / 2))
        paint("via3", cut(x, track_y[net]))
        points[net].append(x)

    # Drop the P-half plates to their tracks, mirrored on the N half
    script.comment("Join the capacitor plates to the channel tracks")
    top_s, plate_s = plates["csp"]
    top_c, plate_c = plates["ccp"]
    bottom_drop("OUT", plate_c, plate_c.x1 + STUB)
    bottom_drop("SO", plate_s, plate_s.x1 + STUB)
    top_drop("SC", top_s, top_s.x2 - TOP_WIDTH / 2)

    # Bridge the sense top plates across the axis and drop CMC on the axis
    bridge = Rect(top_c.x2 - OVERLAP, top_c.y2 - TOP_WIDTH, -top_c.x2 + OVERLAP, top_c.y2)
    bridge_y = bridge.cy
    bridge_via4 = bridge_y + TOP_CUT / 2 + VIA_GAP + CUT / 2
    paint("metal6", bridge, both=False)
    paint("via5", cut(0.0, bridge_y, TOP_CUT), both=False)
    paint("metal5", Rect(-TOP_CUT / 2, bridge_y - TOP_CUT / 2, TOP_CUT / 2, bridge_via4 + CUT / 2 + ENCLOSURE), both=False)
    paint("via4", cut(0.0, bridge_via4), both=False)
    paint("metal4", column(0.0, bridge_via4 - WIRE / 2, track_y["CMC"] + WIRE / 2), both=False)
    paint("via3", cut(0.0, track_y["CMC"]), both=False)
    points["CMC"].append(0.0)

    # Run the channel tracks, the shared ones across the axis
    tracks = {}
    for net in TRACKS:
        xs = points[net]
        reach = (min(xs) - PAD / 2, max(xs) + PAD / 2)
        if net in SHARED:
            tracks[net] = row(track_y[net], reach[0], -reach[0])
            paint("metal3", tracks[net], both=False)
        else:
            tracks[net] = row(track_y[net], *reach)
            paint("metal3", tracks[net])

    # Run the rails and the clock buses across the cell
    buses = {}
    for bus, y in bus_y.items():
        xs = [origin + switch.labels[port][1].cx for origin in origins for port in ("CLK", "CLKB")]
        buses[bus] = row(y, min(xs) - PAD / 2, -min(xs) + PAD / 2)
        paint("metal3", buses[bus], both=False)
    paint("metal1", vdd, both=False)
    if tap:
        paint("metal1", vss, both=False)

    # Paint the wiring, P half and its mirror image together
    script.comment("Wire the switches, rails, buses and capacitors")
    for layer, rect in shapes:
        script.paint(layer, rect)

    # Label the ports on metal in schematic order
    script.comment("Label the ports on metal")
    labels = {"OUTP": ("metal3", tracks["OUT"]), "OUTN": ("metal3", mirror(tracks["OUT"])), "VDD": ("metal1", vdd),
              "VSS": ("metal1", vss)}
    for net in SHARED:
        labels[net] = ("metal3", tracks[net])
    for bus, rect in buses.items():
        labels[bus] = ("metal3", rect)
    for port in PORTS:
        if port == "VSS" and not tap:
            continue
        script.port(port, *labels[port])
    return script
