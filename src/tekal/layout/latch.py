# Dynamic latch layout

from dataclasses import dataclass

from tekal.errors import TekalError
from tekal.layout.magic import DeviceView, Rect, Script, dimension, probe, size_table, snap

PORTS = ["INP", "INN", "CLK", "D", "DB", "PD", "VDD", "VSS"]
KINDS = {"N": "sg13_hv_nmos", "P": "sg13_hv_pmos"}
SUPPLY = {"N": "VSS", "P": "VDD"}
LEAST_LENGTH = {"N": 0.45, "P": 0.4}

# Devices as in cells/latch.spice.j2: role, drain, gate, source
DEVICES = {
    "XI1": ("pd_n", "PDB", "PD", "VSS"),
    "XI2": ("pd_p", "PDB", "PD", "VDD"),
    "XT": ("tail", "TL", "CLK", "TE"),
    "XTE": ("enable", "TE", "PDB", "VSS"),
    "XM1": ("input", "XP", "INP", "TL"),
    "XM2": ("input", "XN", "INN", "TL"),
    "XM3": ("cross_n", "OP", "ON", "XP"),
    "XM4": ("cross_n", "ON", "OP", "XN"),
    "XM5": ("cross_p", "OP", "ON", "VDD"),
    "XM6": ("cross_p", "ON", "OP", "VDD"),
    "XR1": ("reset", "OP", "CLK", "VDD"),
    "XR2": ("reset", "ON", "CLK", "VDD"),
    "XR3": ("reset", "XP", "CLK", "VDD"),
    "XR4": ("reset", "XN", "CLK", "VDD"),
    "XH1": ("hold", "OP", "PDB", "VDD"),
    "XH2": ("hold", "ON", "PDB", "VDD"),
    "XV1": ("inverter_n", "SP", "OP", "VSS"),
    "XV2": ("inverter_p", "SP", "OP", "VDD"),
    "XV3": ("inverter_n", "SN", "ON", "VSS"),
    "XV4": ("inverter_p", "SN", "ON", "VDD"),
    "XS1": ("set", "DB", "SP", "VSS"),
    "XS2": ("set", "D", "SN", "VSS"),
    "XS3": ("set", "D", "PD", "VSS"),
    "XK1": ("keep_n", "D", "DB", "VSS"),
    "XK2": ("keep_p", "D", "DB", "VDD"),
    "XK3": ("keep_n", "DB", "D", "VSS"),
    "XK4": ("keep_p", "DB", "D", "VDD"),
}

# Wide devices split into equal parallel units, which LVS merges again
UNITS = {"XM1": 2, "XM2": 2, "XT": 2, "XTE": 4}

# Rows bottom to top: name, type, gate side, units left to right (DUM is an input-sized dummy).
# The core row is mirror-symmetric about x = 0 with the OP side on the left.
ROWS = (
    ("N0", "N", "down", ["XK1", "XS3", "XTE.1", "XTE.2", "XT.1", "XT.2", "XTE.3", "XTE.4", "XI1", "XK3"]),
    ("N1", "N", "up", ["XS1", "XV1", "XM3", "DUM.1", "XM1.1", "XM2.1", "XM2.2", "XM1.2", "DUM.2", "XM4", "XV3",
                       "XS2"]),
    ("P", "P", "down", ["XK2", "XV2", "XH1", "XR1", "XR3", "XM5", "XM6", "XR4", "XR2", "XH2", "XV4", "XK4", "XI2"]),
)

# Nets on the OP side and their mirror images on the ON side
PAIRS = (("INP", "INN"), ("XP", "XN"), ("OP", "ON"), ("SP", "SN"))

# Units whose shared ring edge sits on the axis x = 0
CENTRE = {"N0": "XT.2", "N1": "XM2.2", "P": "XM6"}

PITCH = 0.5
TRACK = 0.24
VIA = 0.2
CAP = 0.15
PAD = 0.35
MARGIN = 0.3
LINK_PITCH = 0.6
WELL_GAP = 1.6
METAL1_AREA = 0.095
METAL1_SPACE = 0.18
METAL2_AREA = 0.144
METAL2_SPACE = 0.22
VIA_END = 0.05
TAPS = {"N": "hvpsubdiffcont", "P": "hvnsubdiffcont"}
CONTACTS = {"N": "hvndiffc", "P": "hvpdiffc"}


@dataclass
class Unit:
    """One drawn device: a whole schematic device, one of its units, or a dummy."""

    name: str
    device: str
    kind: str
    width: float
    length: float
    drain: str
    gate: str
    source: str


def units_of(sizes):
    """Every unit to draw, by instance name, with sizes from the design file."""
    roles = {}
    for device, (role, drain, gate, source) in DEVICES.items():
        if role not in roles:
            table = size_table(size_table(sizes, "device"), role)
            kind = table.get("kind")
            if kind not in KINDS.values():
                raise TekalError(f"device.{role}: kind = {kind!r} is not one of {', '.join(KINDS.values())}")
            if table.get("ng") != 1:
                raise TekalError(f"device.{role}: ng = {table.get('ng')!r}, but only ng = 1 is drawn")
            letter = "N" if kind == KINDS["N"] else "P"
            width = dimension(table, "w_um", 0.15, 50.0)
            length = dimension(table, "l_um", LEAST_LENGTH[letter], 10.0)
            roles[role] = (kind, width, length)

    units = {}
    for device, (role, drain, gate, source) in DEVICES.items():
        kind, width, length = roles[role]
        count = UNITS.get(device, 1)
        share = snap(width / count)
        if share < 0.15 or abs(share * count - width) > 0.005 * width:
            raise TekalError(f"device.{role}: w_um = {width:g} does not split into {count} units on the grid")
        names = [device] if count == 1 else [f"{device}.{index}" for index in range(1, count + 1)]
        for name in names:
            units[name] = Unit(name, device, kind, share, length, drain, gate, source)

    # Dummies match one input unit, every terminal on VSS
    model = units["XM1.1"]
    for index in (1, 2):
        name = f"DUM.{index}"
        units[name] = Unit(name, "DUM", model.kind, model.width, model.length, "VSS", "VSS", "VSS")
    return units


def parameters(unit, letter, last, mirrored, bare=()):
    supply = SUPPLY[letter]
    words = [f"w {unit.width:g} l {unit.length:g} nf 1 guard 1"]
    if not last:
        words.append("glc 0" if mirrored else "grc 0")
    if unit.source == supply or "S" in bare:
        words.append("viasrc 0")
    if unit.drain == supply or "D" in bare:
        words.append("viadrn 0")
    if unit.gate == supply:
        words.append("viagate 0")
    return " ".join(words)


def mirror(view):
    """The view flipped left to right about its centre, as Magic's sideways leaves it."""
    twice = view.bbox.x1 + view.bbox.x2

    def flip(rect):
        return Rect(twice - rect.x2, rect.y1, twice - rect.x1, rect.y2)

    layers = {layer: [flip(rect) for rect in rects] for layer, rects in view.layers.items()}
    labels = {name: (layer, twice - x, y) for name, (layer, x, y) in view.labels.items()}
    return DeviceView(view.gencell, view.parameters, flip(view.bbox), layers, labels)


def view_pads(view, layers):
    """The gate contact boxes of a device view, bottom first."""
    return sorted((view.merged(layers, rect) for rect in view.rects("polycont")), key=lambda pad: pad.y1)


def gate_pads(device, layers):
    return [pad.moved(device.dx, device.dy) for pad in view_pads(device.view, layers)]


def distance(first, second):
    dx = max(first.x1 - second.x2, second.x1 - first.x2, 0.0)
    dy = max(first.y1 - second.y2, second.y1 - first.y2, 0.0)
    return (dx * dx + dy * dy) ** 0.5


def crowded(view, unit, letter):
    """Terminals whose generated Via1 strip sits closer to a gate contact than the Metal2 space."""
    pads = view_pads(view, ["via1", "metal2"])
    found = set()
    for terminal, net in (("D", unit.drain), ("S", unit.source)):
        if net != SUPPLY[letter]:
            strip = view.terminal(terminal, ["via1", "metal2"])
            if min(distance(strip, pad) for pad in pads) < METAL2_SPACE:
                found.add(terminal)
    return found


def landing(view, terminal, letter):
    """The Metal1 strip of a bare terminal and the Via1 drawn for it, out of reach of the gate contacts."""
    strip = view.terminal(terminal, [CONTACTS[letter], "metal1"])
    pads = view_pads(view, ["via1", "metal2"])
    if strip.cx > view.bbox.cx:
        x1 = max(pad.x2 for pad in pads) + METAL2_SPACE
        via = Rect(x1, strip.cy - VIA / 2, x1 + VIA, strip.cy + VIA / 2)
    else:
        x2 = min(pad.x1 for pad in pads) - METAL2_SPACE
        via = Rect(x2 - VIA, strip.cy - VIA / 2, x2, strip.cy + VIA / 2)
    return strip, via


def ring_column(device, layer, x):
    """The ring column, on contacts or Metal1, that runs along the device's edge at x."""
    found = [rect for name in (layer, "metal1") for rect in device.rects(name)
             if rect.x1 <= x <= rect.x2 and rect.height > 3 * rect.width]
    if not found:
        raise TekalError(f"{device.name}: no ring column at x = {x:g}")
    return max(found, key=lambda rect: rect.height)


@dataclass
class Region:
    """A band of Metal3 tracks, either a row's gate channel or its drain and source body."""

    name: str
    points: dict
    tracks: dict = None
    count: int = 0
    y1: float = 0.0

    def track_y(self, net):
        return self.y1 + MARGIN + PITCH / 2 + self.tracks[net] * PITCH

    @property
    def height(self):
        return 2 * MARGIN + max(self.count, 1) * PITCH


def spans(points, links):
    """The x extent of each net's track, its points and its link widened by the pad.

    The two nets of a mirrored pair get the union of their extents and its mirror image,
    so that their tracks are equally long."""
    result = {}
    for net, xs in points.items():
        xs = list(xs) + ([links[net]] if net in links else [])
        result[net] = (min(xs) - PAD, max(xs) + PAD)
    for first, second in PAIRS:
        if first in result and second in result:
            (a1, a2), (b1, b2) = result[first], result[second]
            result[first] = (min(a1, -b2), max(a2, -b1))
            result[second] = (-result[first][1], -result[first][0])
    return result


def slots(wanted):
    """Place one Metal4 link per net on a pitch grid about x = 0, the pairs on mirrored slots."""
    taken, links = set(), {}

    def index(x):
        return round(x / LINK_PITCH - 0.5)

    def nearest(x, both):
        start = index(x)
        for distance in range(200):
            for candidate in (start - distance, start + distance):
                if candidate not in taken and (not both or -candidate - 1 not in taken):
                    return candidate
        raise TekalError("no free slot for a Metal4 link")

    for first, second in PAIRS:
        if first in wanted and second in wanted:
            chosen = nearest((wanted[first] - wanted[second]) / 2, True)
            taken |= {chosen, -chosen - 1}
            links[first], links[second] = (chosen + 0.5) * LINK_PITCH, (-chosen - 0.5) * LINK_PITCH
    for net, x in sorted(wanted.items(), key=lambda item: (abs(item[1]), item[0])):
        if net not in links:
            chosen = nearest(x, False)
            taken.add(chosen)
            links[net] = (chosen + 0.5) * LINK_PITCH
    return {net: snap(x) for net, x in links.items()}


def pack(extents):
    """Assign tracks by the left-edge rule, so nets that do not overlap share one."""
    ends, tracks = [], {}
    for net, (left, right) in sorted(extents.items(), key=lambda item: (item[1][0], item[0])):
        for index, end in enumerate(ends):
            if left >= end + PAD:
                ends[index], tracks[net] = right, index
                break
        else:
            tracks[net] = len(ends)
            ends.append(right)
    return tracks, len(ends)


def build(sizes, cache):
    """Write the Tcl of the latch cell from design/latch.toml."""
    units = units_of(sizes)
    script = Script("latch", "Dynamic latched comparator with output latch")

    # Probe each unit's device view, and again without the Via1 strips that crowd a gate contact
    views, bare, flipped = {}, {}, {}
    for row, letter, side, names in ROWS:
        for name in names:
            unit = units[name]
            if unit.kind != KINDS[letter]:
                raise TekalError(f"{unit.device}: kind {unit.kind} cannot sit in the {KINDS[letter]} row")
            last = name == names[-1]
            flipped[name] = names.index(name) >= names.index(CENTRE[row])
            view = probe(unit.kind, parameters(unit, letter, last, flipped[name]), cache)
            bare[name] = crowded(view, unit, letter)
            if bare[name]:
                view = probe(unit.kind, parameters(unit, letter, last, flipped[name], bare[name]), cache)
            views[name] = mirror(view) if flipped[name] else view

    # Abut the rings along each row, the centre unit's left edge on x = 0
    columns = {}
    for row, letter, side, names in ROWS:
        x = 0.0
        for name in names:
            columns[name] = x
            x += views[name].bbox.width
        shift = columns[CENTRE[row]]
        for name in names:
            columns[name] -= shift

    def centre_x(name, box):
        return columns[name] - views[name].bbox.x1 + box.cx

    # Collect the connection points of each region
    regions = {}
    for row, letter, side, names in ROWS:
        gates, bodies = {}, {}
        for name in names:
            unit, view = units[name], views[name]
            supply = SUPPLY[letter]
            if unit.gate != supply:
                box = view.terminal("G", ["via1", "metal2"])
                gates.setdefault(unit.gate, []).append(centre_x(name, box))
            for terminal, net in (("D", unit.drain), ("S", unit.source)):
                if net == supply:
                    continue
                if terminal in bare[name]:
                    box = landing(view, terminal, letter)[1]
                else:
                    box = view.terminal(terminal, ["via1", "metal2"])
                bodies.setdefault(net, []).append(centre_x(name, box))
        regions[f"G{row}"] = Region(f"G{row}", gates)
        regions[f"B{row}"] = Region(f"B{row}", bodies)

    # Choose one Metal4 link per net that spans regions, spaced along x
    presence = {}
    for region in regions.values():
        for net, xs in region.points.items():
            presence.setdefault(net, []).extend(xs)
    wanted = {net: sum(xs) / len(xs) for net, xs in presence.items()
              if sum(net in region.points for region in regions.values()) > 1}
    links = slots(wanted)

    # Pack the tracks of each region
    for region in regions.values():
        region.tracks, region.count = pack(spans(region.points, {net: x for net, x in links.items()
                                                                 if net in region.points}))

    # Stack the rows and their regions bottom to top, keeping the n-well clear of the NMOS ring
    order = []
    for row, letter, side, names in ROWS:
        gate, body = regions[f"G{row}"], regions[f"B{row}"]
        if letter == "P":
            order.append(max(0.0, WELL_GAP - order[-1].height - gate.height))
        order += [gate, row, body] if side == "down" else [body, row, gate]
    y, bands = 0.0, {}
    for item in order:
        if isinstance(item, Region):
            item.y1 = snap(y)
            y += item.height
        elif isinstance(item, float):
            y += item
        else:
            height = max(views[name].bbox.height for row, letter, side, names in ROWS if row == item
                         for name in names)
            bands[item] = (snap(y), snap(y + height))
            y += height

    # Place the devices
    script.comment("Place the devices row by row")
    placed = {}
    for row, letter, side, names in ROWS:
        bottom, top = bands[row]
        for name in names:
            view = views[name]
            y = bottom if side == "down" else top - view.bbox.height
            instance = name.lower().replace(".", "_")
            placed[name] = script.place(view, instance, columns[name], y)
            if flipped[name]:
                script.lines += [f"select cell {instance}", "sideways"]

    # Tie supply terminals to the rings on Metal1
    script.comment("Tie supply terminals to the rings")
    for row, letter, side, names in ROWS:
        supply = SUPPLY[letter]
        tap, contact = TAPS[letter], CONTACTS[letter]
        for name in names:
            unit, device = units[name], placed[name]
            box = device.bbox
            rows = [rect for rect in device.rects(tap) if rect.width > rect.height]
            for terminal, net in (("D", unit.drain), ("S", unit.source)):
                if net != supply:
                    continue
                strip = device.terminal(terminal, [contact, "metal1"])
                if strip.cx > box.cx:
                    script.paint("metal1", Rect(strip.x2, strip.y1, ring_column(device, tap, box.x2).x1, strip.y2))
                else:
                    script.paint("metal1", Rect(ring_column(device, tap, box.x1).x2, strip.y1, strip.x1, strip.y2))
            if unit.gate == supply:
                lower, upper = gate_pads(device, ["polycont", "metal1"])
                ring = min((rect for rect in rows if rect.y1 > upper.y2), key=lambda rect: rect.y1)
                script.paint("metal1", Rect(upper.x1, upper.y2, upper.x2, ring.y1))
                ring = max((rect for rect in rows if rect.y2 < lower.y1), key=lambda rect: rect.y2)
                script.paint("metal1", Rect(lower.x1, ring.y2, lower.x2, lower.y1))

    # Widen small drain and source contacts outward past the Metal1 area rule
    script.comment("Widen small drain and source strips past the Metal1 minimum area")
    for row, letter, side, names in ROWS:
        supply = SUPPLY[letter]
        tap, contact = TAPS[letter], CONTACTS[letter]
        for name in names:
            unit, device = units[name], placed[name]
            box = device.bbox
            for terminal, net in (("D", unit.drain), ("S", unit.source)):
                if net == supply:
                    continue
                if terminal in bare[name]:
                    strip, via = (rect.moved(device.dx, device.dy) for rect in landing(device.view, terminal, letter))
                    cover = strip.union(via.grown(VIA_END, 0.0))
                    need = snap(METAL1_AREA / cover.height - cover.width + 0.01)
                    if need > 0:
                        cover = (Rect(cover.x1, cover.y1, cover.x2 + need, cover.y2) if strip.cx > box.cx
                                 else Rect(cover.x1 - need, cover.y1, cover.x2, cover.y2))
                    left, right = ring_column(device, tap, box.x1), ring_column(device, tap, box.x2)
                    if cover.x1 < left.x2 + METAL1_SPACE or cover.x2 > right.x1 - METAL1_SPACE:
                        raise TekalError(f"{unit.device}: no room for the Via1 of its {terminal} contact")
                    script.paint("metal1", cover)
                    script.paint("via1", via)
                    continue
                strip = device.terminal(terminal, [contact, "via1", "metal1"])
                if strip.width * strip.height >= METAL1_AREA:
                    continue
                grow = snap(METAL1_AREA / strip.height - strip.width + 0.01)
                if strip.cx > box.cx:
                    room = ring_column(device, tap, box.x2).x1 - strip.x2 - METAL1_SPACE
                    rect = Rect(strip.x2, strip.y1, strip.x2 + grow, strip.y2)
                else:
                    room = strip.x1 - ring_column(device, tap, box.x1).x2 - METAL1_SPACE
                    rect = Rect(strip.x1 - grow, strip.y1, strip.x1, strip.y2)
                if grow > room:
                    raise TekalError(f"{unit.device}: no room to widen its {terminal} contact")
                script.paint("metal1", rect)

    # Run drain, source and gate strips on Metal2 to their tracks
    script.comment("Run the terminals on Metal2 to their tracks")
    for row, letter, side, names in ROWS:
        supply = SUPPLY[letter]
        gate_region, body_region = regions[f"G{row}"], regions[f"B{row}"]
        for name in names:
            unit, device = units[name], placed[name]
            upward = side == "up"
            if unit.gate != supply:
                lower, upper = gate_pads(device, ["via1", "metal2"])
                used, spare = (upper, lower) if upward else (lower, upper)
                track = gate_region.track_y(unit.gate)
                riser = (Rect(used.x1, used.y1, used.x2, track + CAP) if upward
                         else Rect(used.x1, track - CAP, used.x2, used.y2))
                script.paint("metal2", riser)
                script.paint("via2", Rect(used.cx - VIA / 2, track - VIA / 2, used.cx + VIA / 2, track + VIA / 2))

                # Give the unrouted gate contact the Metal2 minimum area
                reach = snap(METAL2_AREA / spare.width - spare.height + 0.02)
                stub = (Rect(spare.x1, spare.y1 - reach, spare.x2, spare.y2) if upward
                        else Rect(spare.x1, spare.y1, spare.x2, spare.y2 + reach))
                script.paint("metal2", stub)

            # Step the drain and source strips clear of the gate contacts below the diffusion
            pads = gate_pads(device, ["via1", "metal2", "polycont", "metal1"])
            for terminal, net in (("D", unit.drain), ("S", unit.source)):
                if net == supply:
                    continue
                if terminal in bare[name]:
                    strip = landing(device.view, terminal, letter)[1].moved(device.dx, device.dy)
                    step = 0.0
                else:
                    strip = device.terminal(terminal, ["via1", "metal2"])
                    outward = 1 if strip.cx > device.bbox.cx else -1
                    gap = min(abs(strip.x1 - pad.x2) if outward > 0 else abs(pad.x1 - strip.x2) for pad in pads)
                    step = snap(max(0.0, METAL2_SPACE - gap)) * outward
                track = body_region.track_y(net)
                if upward:
                    script.paint("metal2", Rect(strip.x1 + step, track - CAP, strip.x2 + step, strip.y2 + VIA_END))
                else:
                    script.paint("metal2", Rect(strip.x1 + step, strip.y1 - VIA_END, strip.x2 + step, track + CAP))
                x = strip.cx + step
                script.paint("via2", Rect(x - VIA / 2, track - VIA / 2, x + VIA / 2, track + VIA / 2))

    # Draw the Metal3 tracks
    script.comment("Draw the Metal3 tracks")
    tracks = {}
    for region in regions.values():
        extents = spans(region.points, {net: x for net, x in links.items() if net in region.points})
        for net, (left, right) in sorted(extents.items()):
            y = region.track_y(net)
            rect = Rect(left, y - TRACK / 2, right, y + TRACK / 2)
            script.paint("metal3", rect)
            tracks.setdefault(net, []).append(rect)

    # Link each net's tracks on Metal4
    script.comment("Link the tracks of each net on Metal4")
    for net, x in sorted(links.items()):
        ys = [rect.cy for rect in tracks[net]]
        for y in ys:
            script.paint("via3", Rect(x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2))
        script.paint("metal4", Rect(x - TRACK / 2, min(ys) - CAP, x + TRACK / 2, max(ys) + CAP))

    # Bridge the two NMOS rows' rings on Metal1 where both have a ring edge
    script.comment("Bridge the NMOS rings on Metal1")
    lower, upper = ROWS[0][3], ROWS[1][3]
    edges = {}
    for names in (lower, upper):
        for name in names:
            box = placed[name].bbox
            for x in (box.x1, box.x2):
                edges.setdefault(snap(x), []).append(name)
    bridges = 0
    for x, found in sorted(edges.items()):
        below = [name for name in found if name in lower]
        above = [name for name in found if name in upper]
        if not below or not above:
            continue
        start = max(placed[name].bbox.y2 for name in below)
        end = min(placed[name].bbox.y1 for name in above)
        script.paint("metal1", Rect(x - CAP, start - CAP, x + CAP, end + CAP))
        bridges += 1
    if not bridges:
        raise TekalError("the NMOS rows share no ring edge to bridge")

    # Label the ports
    script.comment("Label the ports on metal")
    for port in PORTS:
        if port in ("VDD", "VSS"):
            names = ROWS[2][3] if port == "VDD" else ROWS[1][3]
            tap = "hvnsubdiffcont" if port == "VDD" else "hvpsubdiffcont"
            device = placed[names[0]]
            ring = min((rect for rect in device.rects(tap) if rect.height > rect.width), key=lambda rect: rect.x1)
            script.port(port, "metal1", ring)
        else:
            if port not in tracks:
                raise TekalError(f"port {port} has no track")
            script.port(port, "metal3", tracks[port][0])
    return script
