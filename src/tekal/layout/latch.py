# Dynamic latch layout

from dataclasses import dataclass

from tekal.errors import TekalError
from tekal.layout.magic import Rect, Script, bounds, column, cut, dimension, probe, row, size_table, snap

PORTS = ["INP", "INN", "CLK", "D", "DB", "PD", "VDD", "VSS"]
KINDS = {"N": "sg13_hv_nmos", "P": "sg13_hv_pmos"}
SUPPLY = {"N": "VSS", "P": "VDD"}
LEAST_LENGTH = {"N": 0.45, "P": 0.4}
CONTACTS = {"N": "hvndiffc", "P": "hvpdiffc"}
DIFFUSIONS = {"N": "hvndiff", "P": "hvpdiff"}
TAPS = {"N": ("hvpsubdiff", "hvpsubdiffcont"), "P": ("hvnsubdiff", "hvnsubdiffcont")}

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

# The tail and enable devices split into one unit per half, which LVS merges again
UNITS = {"XT": 2, "XTE": 2}

# Units on the OP side and their mirror images on the ON side
PARTNERS = {"XM1": "XM2", "DUM.1": "DUM.2", "XT.1": "XT.2", "XTE.1": "XTE.2", "XM3": "XM4", "XV1": "XV3",
            "XM5": "XM6", "XR1": "XR2", "XH1": "XH2", "XR3": "XR4", "XV2": "XV4"}
MIRROR = {"OP": "ON", "XP": "XN", "SP": "SN", "INP": "INN"}
MIRROR.update({second: first for first, second in list(MIRROR.items())})

# The rows below are written with the OP half left of the axis and drawn mirrored when
# OP_SIDE is 1, so that INP lies on the side of the preamplifier's OUTP.
OP_SIDE = 1

# Mirrored rows: type, the side the gates face, how the row is aligned, and per unit on the
# OP side its slot counted from the axis, the terminal that faces the axis and its gate side.
# The core rows share one slot pitch, so that XM3 sits under XM5 and XV1 under XV2.
HALVES = {
    "input": ("N", "bottom", [("XM1", 0, "S", "down"), ("DUM.1", 1, "S", "down"), ("XT.1", 2, "D", "down"),
                              ("XTE.1", 3, "D", "down")]),
    "ncore": ("N", "top", [("XM3", 0, "S", "up"), ("XV1", 4, "S", "up")]),
    "pcore": ("P", "bottom", [("XM5", 0, "S", "down"), ("XR1", 1, "D", "up"), ("XH1", 2, "S", "up"),
                              ("XR3", 3, "S", "up"), ("XV2", 4, "S", "down")]),
}

# Output rows left to right: type, alignment, and per unit the terminal on its left and its gate side
LINES = {
    "pout": ("P", "top", [("XK4", "D", "up"), ("XK2", "S", "up"), ("XI2", "S", "up")]),
    "nout": ("N", "bottom", [("XS1", "S", "down"), ("XK3", "D", "down"), ("XK1", "S", "down"), ("XS2", "D", "down"),
                             ("XS3", "S", "down"), ("XI1", "S", "down")]),
}

# Track levels of each channel, bottom up; nets on one level do not overlap
CHANNELS = {
    "bottom": (("INP", "INN"), ("CLK",), ("PDB",)),
    "middle": (("TE",), ("TL",), ("XP", "XN")),
    "upper": (("CLK",), ("PDB",)),
    "output": (("PDB",), ("DB",), ("D",), ("PD",), ("SP", "SN")),
}

# Nets linked on Metal4 between channels, at the left or the right edge
LINKS = {"CLK": -1, "PDB": 1}

# Nets routed by hand in the core, never on a channel track
LOCAL = {"OP", "ON"}

# Strips drawn without their Via1, since a via on the short strip of a reset device sits
# too close to its gate contact once a riser joins it
BARE = {("pcore", "XP"), ("pcore", "XN")}

GAP = 0.3
AXIS_GAP = 0.6
CORE_PITCH = 1.45
TRACK = 0.3
PITCH = 0.6
MARGIN = 0.75
CAP = 0.15
PAD = 0.3
RAIL = 0.6
CONTACT = 0.16
VIA = 0.2
LANDING = 0.29
LINK_WIDTH = 0.16
TIE_WIDTH = 0.165
WELL_ENCLOSURE = 0.62
METAL1_SPACE = 0.185
METAL2_SPACE = 0.21
EDGE = 0.8
STUB = 0.3

# Keep the core channel tall enough for the n-well edge between the rows, 0.62 um from
# either diffusion, and for the two crossing jumpers between the gate contacts.
CORE_HEIGHT = 1.9
JUMPER_RISE = 0.675
JUMPER_STEP = 0.55


@dataclass
class Unit:
    """One drawn device: a whole schematic device, one of its units, or a dummy."""

    name: str
    device: str
    letter: str
    width: float
    length: float
    drain: str
    gate: str
    source: str
    row: str = ""
    x: float = 0.0
    left: str = ""
    right: str = ""
    side: str = "up"
    slot: int = 0

    @property
    def supply(self):
        return SUPPLY[self.letter]

    @property
    def dummy(self):
        return self.device == "DUM"

    def parameters(self):
        words = [f"w {self.width:g} l {self.length:g} nf 1 guard 0",
                 "topc 1 botc 0" if self.side == "up" else "topc 0 botc 1"]
        if self.left == self.supply or self.left in LOCAL or (self.row, self.left) in BARE:
            words.append("viadrn 0")
        if self.right == self.supply or self.right in LOCAL or (self.row, self.right) in BARE:
            words.append("viasrc 0")
        if self.gate == self.supply or self.gate in LOCAL:
            words.append("viagate 0")
        return " ".join(words)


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
            roles[role] = (letter, width, length)

    units = {}
    for device, (role, drain, gate, source) in DEVICES.items():
        letter, width, length = roles[role]
        count = UNITS.get(device, 1)
        share = snap(width / count)
        if share < 0.15 or abs(share * count - width) > 0.005 * width:
            raise TekalError(f"device.{role}: w_um = {width:g} does not split into {count} units on the grid")
        names = [device] if count == 1 else [f"{device}.{index}" for index in range(1, count + 1)]
        for name in names:
            units[name] = Unit(name, device, letter, share, length, drain, gate, source)

    # Dummies match one input unit, every terminal on VSS
    model = units["XM1"]
    for index in (1, 2):
        name = f"DUM.{index}"
        units[name] = Unit(name, "DUM", model.letter, model.width, model.length, "VSS", "VSS", "VSS")
    return units


def net_of(unit, terminal):
    return {"D": unit.drain, "S": unit.source}[terminal]


def other(terminal):
    return "S" if terminal == "D" else "D"


def arrange(units):
    """Give every unit its row, centre, strip nets and gate side."""
    for name, (letter, align, entries) in HALVES.items():
        for unit_name, slot, inner, side in entries:
            first, second = units[unit_name], units[PARTNERS[unit_name]]
            if first.letter != letter or second.letter != letter:
                raise TekalError(f"{first.device}: kind {KINDS[first.letter]} cannot sit in the {KINDS[letter]} row")
            for unit in (first, second):
                unit.row, unit.side, unit.slot = name, side, slot
            first.right, first.left = net_of(first, inner), net_of(first, other(inner))
            second.left, second.right = net_of(second, inner), net_of(second, other(inner))
    for name, (letter, align, entries) in LINES.items():
        for unit_name, left, side in entries:
            unit = units[unit_name]
            if unit.letter != letter:
                raise TekalError(f"{unit.device}: kind {KINDS[unit.letter]} cannot sit in the {KINDS[letter]} row")
            unit.row, unit.side = name, side
            unit.left, unit.right = net_of(unit, left), net_of(unit, other(left))
    if OP_SIDE > 0:
        for unit in units.values():
            unit.left, unit.right = unit.right, unit.left


def diffusion(view, letter):
    """The box of a device view's diffusion."""
    return bounds(view.rects(DIFFUSIONS[letter]))


def gate_pad(view, layers):
    cuts = view.rects("polycont")
    if len(cuts) != 1:
        raise TekalError(f"{view.gencell} {view.parameters}: expected one gate contact, found {len(cuts)}")
    return view.merged(layers, cuts[0])


@dataclass
class Riser:
    """A Metal2 run from a pin to a channel track."""

    net: str
    rect: Rect
    x: float
    channel: str
    upward: bool


def build(sizes, cache):
    """Write the Tcl of the latch cell from design/latch.toml."""
    units = units_of(sizes)
    arrange(units)
    script = Script("latch", "Dynamic latched comparator with output latch")

    # Probe each unit's device view
    views = {name: probe(KINDS[unit.letter], unit.parameters(), cache, fixed=False) for name, unit in units.items()}
    boxes = {name: diffusion(views[name], unit.letter) for name, unit in units.items()}

    # Find each row's pitch and line up its units about the axis
    rows = {}
    for name, unit in units.items():
        rows.setdefault(unit.row, []).append(unit)
    for name, (letter, align, entries) in HALVES.items():
        members = rows[name]
        if name in ("ncore", "pcore"):
            half = max(boxes[unit.name].width for unit in rows["ncore"] + rows["pcore"]) / 2
            pitch = CORE_PITCH
        else:
            half = max(boxes[unit.name].width for unit in members) / 2
            pitch = 2 * half + GAP
        for unit in members:
            distance = AXIS_GAP / 2 + half + unit.slot * pitch
            unit.x = -distance if unit.name in PARTNERS else distance
    for name, (letter, align, entries) in LINES.items():
        members = [units[unit_name] for unit_name, left, side in entries]
        widths = [boxes[unit.name].width for unit in members]
        x = -(sum(widths) + GAP * (len(widths) - 1)) / 2
        for unit, width in zip(members, widths):
            unit.x = snap(x + width / 2)
            x += width + GAP

    # Turn the OP half to its side
    if OP_SIDE > 0:
        for unit in units.values():
            unit.x = -unit.x

    # Stack the rows and channels bottom to top
    heights = {name: max(boxes[unit.name].height for unit in members) for name, members in rows.items()}
    levels = {name: len(tracks) for name, tracks in CHANNELS.items()}

    def span(count):
        return 2 * MARGIN + (count - 1) * PITCH

    channel_base = {"bottom": MARGIN - 2 * CAP}
    y = channel_base["bottom"] + (levels["bottom"] - 1) * PITCH + MARGIN
    bands = {"input": (y, y + heights["input"])}
    y += heights["input"]
    channel_base["middle"] = y + MARGIN
    rail_n1 = y + MARGIN + (levels["middle"] - 1) * PITCH + 0.65
    y = rail_n1 + RAIL / 2 + 0.6
    bands["ncore"] = (y, y + heights["ncore"])
    y += heights["ncore"]
    core_y = y
    y += CORE_HEIGHT
    bands["pcore"] = (y, y + heights["pcore"])
    y += heights["pcore"]
    channel_base["upper"] = y + MARGIN
    rail_p = y + MARGIN + (levels["upper"] - 1) * PITCH + 0.75
    y = rail_p + RAIL / 2 + 0.6
    bands["pout"] = (y, y + heights["pout"])
    y += heights["pout"]
    channel_base["output"] = y + MARGIN
    y += span(levels["output"])
    bands["nout"] = (y, y + heights["nout"])
    y += heights["nout"]
    rail_n2 = y + RAIL / 2 + 0.45
    top = rail_n2 + RAIL / 2 + STUB

    def level_y(channel, net):
        for index, nets in enumerate(CHANNELS[channel]):
            if net in nets:
                return snap(channel_base[channel] + index * PITCH)
        raise TekalError(f"no {net} track in the {channel} channel")

    # Place the devices, each row aligned on the diffusion edge that faces its gate side
    script.comment("Place the devices row by row")
    placed = {}
    alignment = {name: spec[1] for name, spec in list(HALVES.items()) + list(LINES.items())}
    for name, unit in units.items():
        view, box = views[name], boxes[name]
        bottom, upper = bands[unit.row]
        if alignment[unit.row] == "bottom":
            dy = bottom - box.y1
        else:
            dy = upper - box.y2
        dx = unit.x - box.cx
        instance = name.lower().replace(".", "_")
        placed[name] = script.place(view, instance, view.bbox.x1 + dx, view.bbox.y1 + dy)

    def strip(unit, terminal, layers):
        return placed[unit.name].terminal("D" if terminal == "left" else "S", layers)

    def pad(unit, layers):
        device = placed[unit.name]
        return gate_pad(device.view, layers).moved(device.dx, device.dy)

    def diff(unit):
        device = placed[unit.name]
        return boxes[unit.name].moved(device.dx, device.dy)

    # Find the cell's sides
    reach = max(max(abs(diff(unit).x1), abs(diff(unit).x2)) for unit in units.values())
    link_x = {-1: -(reach + EDGE), 1: reach + EDGE}
    vss_x = reach + EDGE + 0.8
    left_edge = link_x[-1] - 0.5
    right_edge = vss_x + 0.5

    # Bridge neighbouring strips of one net on Metal1
    script.comment("Bridge neighbouring strips of one net")
    bridged = {}
    for name, members in rows.items():
        ordered = sorted(members, key=lambda unit: unit.x)
        for first, second in zip(ordered, ordered[1:]):
            if first.right != second.left:
                continue
            a = strip(first, "right", [CONTACTS[first.letter], "metal1"])
            b = strip(second, "left", [CONTACTS[second.letter], "metal1"])
            low, high = max(a.y1, b.y1), min(a.y2, b.y2)
            script.paint("metal1", Rect(a.x1, low, b.x2, high))
            bridged[(first.name, "right")] = bridged[(second.name, "left")] = Rect(a.x2, min(a.y1, b.y1),
                                                                                 b.x1, max(a.y2, b.y2))

    # Tie supply strips to the rails on Metal1
    script.comment("Tie supply strips to the rails")
    rails = {"input": rail_n1, "ncore": rail_n1, "pcore": rail_p, "pout": rail_p, "nout": rail_n2}
    tied = set()
    for name, unit in units.items():
        for terminal in ("left", "right"):
            net = unit.left if terminal == "left" else unit.right
            if net != unit.supply:
                continue
            box = strip(unit, terminal, [CONTACTS[unit.letter], "metal1"])
            rail = rails[unit.row]
            upward = rail > box.cy
            key = (name, terminal)
            if key in bridged:
                source = bridged[key]
                if source in tied:
                    continue
                tied.add(source)
                x1, x2 = source.x1, source.x2
                box = source
            elif (unit.side == "up") == upward:
                # Keep the tie a Metal1 space clear of the gate contact on the same side
                gate = pad(unit, ["polycont", "metal1"])
                if box.cx > unit.x:
                    x1 = gate.x2 + METAL1_SPACE
                    x2 = x1 + TIE_WIDTH
                else:
                    x2 = gate.x1 - METAL1_SPACE
                    x1 = x2 - TIE_WIDTH
            else:
                x1, x2 = box.x1, box.x2
            if upward:
                script.paint("metal1", Rect(x1, box.y1, x2, rail))
            else:
                script.paint("metal1", Rect(x1, rail, x2, box.y2))

    # Tie the dummies' gates to their outer strip
    for name in ("DUM.1", "DUM.2"):
        unit = units[name]
        terminal = "left" if unit.x < 0 else "right"
        box = strip(unit, terminal, [CONTACTS[unit.letter], "metal1"])
        gate = pad(unit, ["polycont", "metal1"])
        script.paint("metal1", Rect(box.x1, gate.y1, box.x2, box.y1 + 0.1))
        script.paint("metal1", Rect(min(box.x1, gate.x1), gate.y1, max(box.x2, gate.x2), gate.y2))

    # Collect the channel pins: gates and signal strips run on Metal2 to their tracks
    channel_of = {
        ("input", "gate"): "bottom", ("input", "strip"): "middle",
        ("ncore", "gate"): None, ("ncore", "strip"): "middle",
        ("pcore", "gate"): "upper", ("pcore", "strip"): None,
        ("pout", "gate"): "output", ("pout", "strip"): "output",
        ("nout", "gate"): "output", ("nout", "strip"): "output",
    }
    risers = []
    for name, unit in units.items():
        if unit.dummy:
            continue
        if unit.gate not in LOCAL and unit.gate != unit.supply:
            channel = channel_of[(unit.row, "gate")]
            if channel is not None:
                if unit.side != ("down" if level_y(channel, unit.gate) < diff(unit).y1 else "up"):
                    raise TekalError(f"{unit.device}: its gate contact faces away from the {channel} channel")
                box = pad(unit, ["via1", "metal2"])
                risers.append(Riser(unit.gate, box, box.cx, channel, unit.side == "up"))
        done = set()
        for terminal in ("left", "right"):
            net = unit.left if terminal == "left" else unit.right
            if net == unit.supply or net in LOCAL or net in ("SP", "SN"):
                continue
            channel = channel_of[(unit.row, "strip")]
            if channel is None or net not in {item for nets in CHANNELS[channel] for item in nets}:
                continue
            key = (name, terminal)
            if key in bridged and bridged[key] in done:
                continue
            box = strip(unit, terminal, ["via1", "metal2"])
            upward = level_y(channel, net) > box.cy
            step = 0.0
            if (unit.side == "up") == upward:
                gate = pad(unit, ["via1", "metal2"])
                gap = box.x1 - gate.x2 if box.cx > gate.cx else gate.x1 - box.x2
                step = snap(max(0.0, METAL2_SPACE + 0.01 - gap)) * (1 if box.cx > gate.cx else -1)
            rect = box.moved(step, 0.0)
            risers.append(Riser(net, rect, rect.cx, channel, upward))
            if key in bridged:
                done.add(bridged[key])

    # Bring XP and XN up to their reset devices, and SP and SN up to the output channel
    script.comment("Bring XP, XN, SP and SN to their far devices")
    for first, net in (("XR3", "XP"), ("XR4", "XN")):
        unit = units[first]
        terminal = "left" if unit.left == net else "right"
        metal = strip(unit, terminal, [CONTACTS[unit.letter], "metal1"])
        landing = cut(metal.cx, metal.y1 - 2 * LANDING, LANDING)
        script.paint("metal1", Rect(metal.x1, landing.cy, metal.x2, metal.y2))
        script.paint("metal1", landing)
        script.paint("via1", landing)
        y_track = level_y("middle", net)
        script.paint("metal2", Rect(landing.x1, y_track - CAP, landing.x2, landing.y2))
        script.paint("via2", cut(landing.cx, y_track))
        risers.append(Riser(net, Rect(landing.x1, y_track, landing.x2, y_track), landing.cx, "middle", True))
    for first, net in (("XV2", "SP"), ("XV4", "SN")):
        unit = units[first]
        terminal = "left" if unit.left == net else "right"
        box = strip(unit, terminal, ["via1", "metal2"])
        y_track = level_y("output", net)
        script.paint("metal2", Rect(box.x1, box.y1, box.x2, y_track + CAP))
        script.paint("via2", cut(box.cx, y_track))
        risers.append(Riser(net, Rect(box.x1, y_track, box.x2, y_track), box.cx, "output", False))

    # Run the risers
    script.comment("Run gates and signal strips on Metal2 to their tracks")
    points = {}
    for riser in risers:
        y_track = level_y(riser.channel, riser.net)
        rect = riser.rect
        if rect.y1 != rect.y2:
            if riser.upward:
                script.paint("metal2", Rect(rect.x1, rect.y1, rect.x2, y_track + CAP))
            else:
                script.paint("metal2", Rect(rect.x1, y_track - CAP, rect.x2, rect.y2))
            script.paint("via2", cut(riser.x, y_track))
        points.setdefault((riser.channel, riser.net), []).append(riser.x)

    # Check that no riser passes another net's via on its way
    for first in risers:
        for second in risers:
            if first is second or first.channel != second.channel or first.net == second.net:
                continue
            if abs(first.x - second.x) < (first.rect.width + second.rect.width) / 2 + METAL2_SPACE:
                low = level_y(first.channel, first.net)
                high = level_y(second.channel, second.net)
                if first.upward and not second.upward and low >= high - 1e-6:
                    raise TekalError(f"the {first.net} and {second.net} risers cross in the {first.channel} channel")

    # Draw the Metal3 tracks, out to the links and ports
    script.comment("Draw the Metal3 tracks")
    tracks = {}
    for (channel, net), xs in sorted(points.items()):
        xs = list(xs)
        if net in LINKS:
            xs.append(link_x[LINKS[net]])
        low, high = min(xs) - PAD, max(xs) + PAD
        if net in ("INP", "INN"):
            low, high = min(low, min(xs) - 0.6), max(high, max(xs) + 0.6)
        if net == "CLK" and channel == "upper":
            low = left_edge
        if net == "PD":
            high = right_edge
        rect = row(level_y(channel, net), low, high, TRACK)
        script.paint("metal3", rect)
        tracks.setdefault(net, []).append(rect)

    # Link tracks between channels on Metal4 at the edges
    script.comment("Link CLK and PDB on Metal4 at the cell edges")
    for net, side in LINKS.items():
        x = link_x[side]
        ys = [rect.cy for rect in tracks[net]]
        for y_track in ys:
            script.paint("via3", cut(x, y_track))
        script.paint("metal4", column(x, min(ys) - CAP, max(ys) + CAP, TRACK))

    # Route OP and ON in the core
    script.comment("Route OP and ON in the core on Metal1, crossing once on Metal2")
    core = {}
    jumpers = {"OP": core_y + JUMPER_RISE, "ON": core_y + JUMPER_RISE + JUMPER_STEP}
    for net, cross, n_cross, p_cross, n_inv, p_inv, others in (
            ("OP", "ON", "XM3", "XM5", "XV1", "XV2", ("XR1", "XH1")),
            ("ON", "OP", "XM4", "XM6", "XV3", "XV4", ("XR2", "XH2"))):
        n_unit, p_unit = units[n_cross], units[p_cross]
        sign = -1 if n_unit.x < 0 else 1
        n_strip = strip(n_unit, "left" if sign < 0 else "right", [CONTACTS["N"], "metal1"])
        p_strip = strip(p_unit, "left" if sign < 0 else "right", [CONTACTS["P"], "metal1"])
        n_gate, p_gate = pad(n_unit, ["polycont", "metal1"]), pad(p_unit, ["polycont", "metal1"])
        if sign < 0:
            x2 = min(n_gate.x1, p_gate.x1) - METAL1_SPACE
            link = Rect(x2 - TIE_WIDTH, n_strip.y2 - 0.1, x2, p_strip.y1 + 0.1)
        else:
            x1 = max(n_gate.x2, p_gate.x2) + METAL1_SPACE
            link = Rect(x1, n_strip.y2 - 0.1, x1 + TIE_WIDTH, p_strip.y1 + 0.1)
        script.paint("metal1", link)

        # Join the cross-coupled gates above and below the channel
        gate_link = column(n_unit.x, n_gate.y1, p_gate.y2, LINK_WIDTH)
        script.paint("metal1", gate_link)

        # Join the inverter gates
        n_inv_unit, p_inv_unit = units[n_inv], units[p_inv]
        n_gate, p_gate = pad(n_inv_unit, ["polycont", "metal1"]), pad(p_inv_unit, ["polycont", "metal1"])
        script.paint("metal1", column(n_inv_unit.x, n_gate.y1, p_gate.y2, 0.2))

        # Run the bus out to the inverter gates, with a drop from the hold device's strip
        bus_y = jumpers["OP"]
        inner = link.x2 if sign < 0 else link.x1
        script.paint("metal1", row(bus_y, inner, n_inv_unit.x, 0.2))
        hold = units[others[1]]
        terminal = "left" if hold.left == net else "right"
        box = strip(hold, terminal, [CONTACTS["P"], "metal1"])
        script.paint("metal1", Rect(box.x1, bus_y, box.x2, box.y1 + 0.1))
        core[net] = (link, gate_link)

        # Join the inverter outputs beside the gates
        out = "SP" if net == "OP" else "SN"
        n_box = strip(n_inv_unit, "left" if n_inv_unit.left == out else "right", [CONTACTS["N"], "metal1"])
        p_box = strip(p_inv_unit, "left" if p_inv_unit.left == out else "right", [CONTACTS["P"], "metal1"])
        edge = n_box.x1 if sign < 0 else n_box.x2
        script.paint("metal1", Rect(min(edge, edge - sign * TIE_WIDTH), n_box.y2 - 0.1, max(edge, edge - sign * TIE_WIDTH),
                                    p_box.y1 + 0.1))

    # Cross each drain to the gates of the other side on Metal2
    for net, cross in (("OP", "ON"), ("ON", "OP")):
        link = core[net][0]
        gate_link = core[cross][1]
        y_jump = jumpers[net]
        x_from = link.cx
        x_to = gate_link.cx
        for x in (x_from, x_to):
            script.paint("metal1", cut(x, y_jump, LANDING))
            script.paint("via1", cut(x, y_jump, LANDING))
        script.paint("metal2", row(y_jump, x_from - LANDING / 2, x_to + LANDING / 2, LANDING) if x_from < x_to
                     else row(y_jump, x_to - LANDING / 2, x_from + LANDING / 2, LANDING))

    # Draw the rails, the VSS column on the right and the n-well
    script.comment("Draw the rails, the VSS column and the n-well")
    pmos = [diff(unit) for unit in units.values() if unit.letter == "P"]
    well = pmos[0]
    for box in pmos[1:]:
        well = well.union(box)
    well = well.grown(WELL_ENCLOSURE)
    for y_rail, letter, x2 in ((rail_n1, "N", vss_x), (rail_n2, "N", vss_x), (rail_p, "P", vss_x - 1.0)):
        metal = Rect(left_edge if y_rail != rail_n2 else link_x[-1], y_rail - RAIL / 2, x2, y_rail + RAIL / 2)
        script.paint("metal1", metal)
        tap = metal if letter == "N" else Rect(well.x1 + WELL_ENCLOSURE, metal.y1, well.x2 - WELL_ENCLOSURE, metal.y2)
        diffusion_layer, contact = TAPS[letter]
        script.paint(diffusion_layer, tap)
        script.paint(contact, tap.grown(-(RAIL - CONTACT) / 2))
    script.paint("nwell", well)
    vss = column(vss_x, rail_n1 - RAIL / 2, rail_n2 + RAIL / 2, 0.6)
    script.paint("metal1", vss)

    # Bring D and DB up to the top edge
    script.comment("Bring D and DB up to the top edge")
    stubs = {}
    for net, unit_name in (("DB", "XS1"), ("D", "XK1")):
        unit = units[unit_name]
        terminal = "left" if unit.left == net else "right"
        box = strip(unit, terminal, ["via1", "metal2"])
        stubs[net] = Rect(box.x1, box.y1, box.x2, top)
        script.paint("metal2", stubs[net])

    # Label the ports
    script.comment("Label the ports on metal")
    for port in PORTS:
        if port == "VDD":
            script.port(port, "metal1", Rect(left_edge, rail_p - RAIL / 2, vss_x - 1.0, rail_p + RAIL / 2))
        elif port == "VSS":
            script.port(port, "metal1", Rect(left_edge, rail_n1 - RAIL / 2, vss_x, rail_n1 + RAIL / 2))
        elif port in stubs:
            script.port(port, "metal2", Rect(stubs[port].x1, top - STUB, stubs[port].x2, top))
        elif port == "CLK":
            script.port(port, "metal3", [rect for rect in tracks["CLK"] if rect.x1 == left_edge][0])
        else:
            script.port(port, "metal3", tracks[port][0])
    return script
