# Folded-cascode OTA layout

from dataclasses import dataclass, field
from itertools import groupby, product

from tekal.errors import TekalError
from tekal.layout.magic import Rect, Script, bounds, cut, dimension, probe, size_table, snap

PORTS = ["INP", "INN", "OUTP", "OUTN", "CMC", "VCMB", "IBIAS", "PD", "VDD", "VSS"]
KINDS = {"N": "sg13_hv_nmos", "P": "sg13_hv_pmos"}
SUPPLY = {"N": "VSS", "P": "VDD"}
LEAST_LENGTH = {"N": 0.45, "P": 0.4}
CONTACTS = {"N": "hvndiffc", "P": "hvpdiffc"}
TAPS = {"N": ("hvpsubdiff", "hvpsubdiffcont"), "P": ("hvnsubdiff", "hvnsubdiffcont")}

# Devices as in cells/ota.spice.j2: role, drain, gate, source
DEVICES = {
    "XM1": ("input", "FN", "INP", "TAIL"),
    "XM2": ("input", "FP", "INN", "TAIL"),
    "XM0": ("tail", "TAIL", "IBIAS", "VSS"),
    "XM3": ("source", "FN", "VBP", "VDD"),
    "XM4": ("source", "FP", "VBP", "VDD"),
    "XM5": ("pcascode", "OUTN", "VBPC", "FN"),
    "XM6": ("pcascode", "OUTP", "VBPC", "FP"),
    "XM7": ("ncascode", "OUTN", "VBNC", "NN"),
    "XM8": ("ncascode", "OUTP", "VBNC", "NP"),
    "XM9": ("sink", "NN", "CMC", "VSS"),
    "XM10": ("sink", "NP", "CMC", "VSS"),
    "XMB0": ("bias_diode", "IBIAS", "IBIAS", "VSS"),
    "XMB1": ("bias_nmirror", "VBP", "IBIAS", "VSS"),
    "XMB2": ("p_diode", "VBP", "VBP", "VDD"),
    "XMB3": ("bias_nmirror", "VBPC", "IBIAS", "VSS"),
    "XMB4": ("pc_diode", "VBPC", "VBPC", "VDD"),
    "XMB5": ("bias_pmirror", "VBNC", "VBP", "VDD"),
    "XMB6": ("nc_diode", "VBNC", "VBNC", "VSS"),
    "XMB7": ("bias_pmirror", "VCMB", "VBP", "VDD"),
    "XMB8": ("cm_diode", "VCMB", "VCMB", "VSS"),
    "XMI1": ("inverter_n", "PDB", "PD", "VSS"),
    "XMI2": ("inverter_p", "PDB", "PD", "VDD"),
    "XMD1": ("pd_n", "IBIAS", "PD", "VSS"),
    "XMD2": ("pd_n", "VBNC", "PD", "VSS"),
    "XMD3": ("pd_n", "VCMB", "PD", "VSS"),
    "XMD4": ("pd_n", "CMC", "PD", "VSS"),
    "XMD5": ("pd_p", "VBP", "PDB", "VDD"),
    "XMD6": ("pd_p", "VBPC", "PDB", "VDD"),
}

# Rows bottom to top: name, type, style and devices. A "halves" row draws its first
# device left of the axis x = 0 and its second as the mirror image; a "centroid" row
# interleaves the two about the axis. Both end in a dummy on each side.
ROWS = (
    ("bias_n", "N", "plain", ("XMB1", "XMB3", "XMB0", "XMD1", "XMI1", "XMD4", "XMD3", "XMB8", "XMB6", "XMD2")),
    ("sink", "N", "halves", ("XM9", "XM10")),
    ("ncascode", "N", "halves", ("XM7", "XM8")),
    ("tail", "N", "plain", ("XM0",)),
    ("input", "N", "centroid", ("XM1", "XM2")),
    ("pcascode", "P", "halves", ("XM5", "XM6")),
    ("source", "P", "halves", ("XM3", "XM4")),
    ("bias_p", "P", "plain", ("XMB5", "XMB7", "XMB2", "XMD5", "XMI2", "XMD6", "XMB4")),
)

# Nets on the left of the axis and their mirror images
PAIRS = (("FN", "FP"), ("OUTN", "OUTP"), ("NN", "NP"))

LEAST_UNITS = 4
GAP = 0.3
AXIS_GAP = 0.9
TRACK = 0.3
PITCH = 0.6
CAP = 0.15
PAD = 0.35
MARGIN = 0.45
LINK_PITCH = 0.6
GUARD_SLOTS = 3
TWIST_SLOTS = 2
TWIST = 0.6
RAIL = 0.4
CONTACT = 0.16
SIDE = 0.8
WELL_GAP = 1.5
WELL_ENCLOSURE = 0.62


@dataclass
class Unit:
    """One drawn device: a whole schematic device, one of its units, or a dummy."""

    name: str
    device: str
    letter: str
    width: float
    length: float
    left: str
    gate: str
    right: str
    drain: str = ""

    @property
    def supply(self):
        return SUPPLY[self.letter]

    @property
    def dummy(self):
        return self.device == "DUM"

    @property
    def diode(self):
        return not self.dummy and self.gate == self.drain

    def parameters(self):
        words = [f"w {self.width:g} l {self.length:g} nf 1 guard 0"]
        words.append("topc 1 botc 0" if self.letter == "N" else "topc 0 botc 1")
        if self.left == self.supply:
            words.append("viadrn 0")
        if self.right == self.supply:
            words.append("viasrc 0")
        if self.gate == self.supply or self.diode:
            words.append("viagate 0")
        return " ".join(words)


@dataclass
class Segment:
    """One Metal3 track piece of a net, on a track counted from the row."""

    net: str
    low: float
    high: float
    index: int = 0


@dataclass
class Region:
    """A band of Metal3 tracks beside a row, on its gate side or its drain and source side."""

    name: str
    sign: int
    pins: dict = field(default_factory=dict)
    segments: list = field(default_factory=list)
    twist: tuple = ()
    count: int = 0
    edge: float = 0.0

    def add(self, net, x):
        self.pins.setdefault(net, []).append(x)

    @property
    def height(self):
        return 2 * MARGIN + max(self.count - 1, 0) * PITCH

    def level(self, index):
        return self.edge + self.sign * (MARGIN + index * PITCH)

    def segment(self, net, x):
        for segment in self.segments:
            if segment.net == net and segment.low <= x <= segment.high:
                return segment
        raise TekalError(f"{self.name}: no {net} track reaches x = {x:g}")

    def rect(self, segment):
        y = self.level(segment.index)
        return Rect(segment.low, y - TRACK / 2, segment.high, y + TRACK / 2)


def whole(value):
    if isinstance(value, float) and value.is_integer():
        return int(value)
    return value


def role_size(sizes, role, letter):
    """Width, length and finger count of one device role, checked against the kit's limits."""
    devices = size_table(sizes, "device")
    table = devices.get(role)
    if not isinstance(table, dict):
        raise TekalError(f"the sizes have no [device.{role}] table")
    kind = table.get("kind")
    if kind != KINDS[letter]:
        raise TekalError(f"device.{role}: kind = {kind!r}, but the OTA draws it as {KINDS[letter]}")
    fingers = whole(table.get("ng"))
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= 16:
        raise TekalError(f"device.{role}: ng = {table.get('ng')!r} is not a whole number from 1 to 16")
    try:
        width = dimension(table, "w_um", 0.3, 100.0)
        length = dimension(table, "l_um", LEAST_LENGTH[letter], 10.0)
    except TekalError as error:
        raise TekalError(f"device.{role}: {error}") from None
    return width, length, fingers


def unit_width(role, width, count):
    """The width of one of count equal units, on the layout grid."""
    share = snap(width / count)
    if share < 0.3 or abs(share * count - width) > 0.002 * width:
        raise TekalError(f"device.{role}: w_um = {width:g} does not split into {count} units of 0.3 um or more "
                         "on the 5 nm grid")
    return share


def centroid_pattern(count):
    """The order of 2 x count units of A and B with a common centroid, B the mirror image of A.

    Of the orders that qualify, the one with the shortest runs and then the most changes
    between A and B is taken.
    """
    total = 2 * count
    best = None
    for choice in product((False, True), repeat=count):
        places = [total - 1 - index if far else index for index, far in enumerate(choice)]
        if 2 * sum(places) != count * (total - 1):
            continue
        letters = ["B"] * total
        for place in places:
            letters[place] = "A"
        order = "".join(letters)
        run = max(len(list(group)) for letter, group in groupby(order))
        changes = sum(first != second for first, second in zip(order, order[1:]))
        key = (run, -changes, order)
        if best is None or key < best:
            best = key
    if best is None:
        raise TekalError(f"no common-centroid order of {count} units per device")
    return best[2]


def centroid_units(fingers):
    """Units per device in the input row: even, at least four, and at least the finger count."""
    return max(LEAST_UNITS, fingers + fingers % 2)


def row_units(sizes, row, letter, style, devices):
    """The units of one row, left to right, with the nets on their left strip, gate and right strip."""
    units = []

    def unit(name, device, width, length, drain, gate, source, drain_left):
        left, right = (drain, source) if drain_left else (source, drain)
        units.append(Unit(name, device, letter, width, length, left, gate, right, drain))

    if style == "plain":
        for device in devices:
            role, drain, gate, source = DEVICES[device]
            width, length, fingers = role_size(sizes, role, letter)
            share = unit_width(role, width, fingers)
            for index in range(fingers):
                name = device.lower() if fingers == 1 else f"{device.lower()}_{index + 1}"
                unit(name, device, share, length, drain, gate, source, index % 2 == 0)
        return units

    first, second = devices
    role = DEVICES[first][0]
    width, length, fingers = role_size(sizes, role, letter)
    if style == "centroid":
        count = centroid_units(fingers)
        pattern = centroid_pattern(count)
    else:
        count = fingers
        pattern = "A" * count + "B" * count
    share = unit_width(role, width, count)
    supply = SUPPLY[letter]
    total = len(pattern)
    unit(f"dum_{row}_l", "DUM", share, length, supply, supply, supply, True)
    numbers = {"A": 0, "B": 0}
    for place, letter_ab in enumerate(pattern):
        device = first if letter_ab == "A" else second
        numbers[letter_ab] += 1
        role, drain, gate, source = DEVICES[device]

        # Face each source towards the axis on the units next to it, alternating outwards
        from_axis = total // 2 - 1 - place if place < total // 2 else place - total // 2
        source_inward = from_axis % 2 == 0
        drain_left = source_inward if place < total // 2 else not source_inward
        unit(f"{device.lower()}_{numbers[letter_ab]}", device, share, length, drain, gate, source, drain_left)
    unit(f"dum_{row}_r", "DUM", share, length, supply, supply, supply, True)
    return units


def core(view):
    """The box of a device view without its n-well."""
    return bounds(rect for layer, found in view.layers.items() if layer != "nwell" for rect in found)


def gate_pad(view, layers):
    """The gate contact of a view with the given layers merged on it."""
    cuts = view.rects("polycont")
    if not cuts:
        raise TekalError(f"{view.gencell} {view.parameters}: the generated device has no gate contact")
    return view.merged(layers, cuts[0])


def slots(wanted, twisted, reach, crossed):
    """One Metal4 link per net on a pitch grid about x = 0, each pair on mirrored slots.

    Twisted pairs take the first slots outside the twist, which keeps the slots across
    it free. The other links keep GUARD_SLOTS free slots from every pair's link, so that
    no unpaired net runs beside one side of a pair only, and each goes to the side that
    best balances the pair tracks that the links cross (crossed gives the regions that
    each net's link passes, reach the regions that hold pair tracks).
    """
    taken, links = set(), {}
    if twisted:
        taken |= set(range(-TWIST_SLOTS, TWIST_SLOTS))

    def nearest(x, blocked):
        start = round(x / LINK_PITCH - 0.5)
        for distance in range(400):
            for candidate in (start - distance, start + distance):
                if candidate not in blocked and -candidate - 1 not in blocked:
                    return candidate
        raise TekalError("no free slot for a Metal4 link")

    def outward(side, blocked):
        for distance in range(400):
            candidate = distance if side > 0 else -distance - 1
            if candidate not in blocked:
                return candidate
        raise TekalError("no free slot for a Metal4 link")

    pairs = sorted((pair for pair in PAIRS if pair[0] in wanted and pair[1] in wanted),
                   key=lambda pair: pair not in twisted)
    for left, right in pairs:
        chosen = nearest(min((wanted[left] - wanted[right]) / 2, -LINK_PITCH / 2), taken)
        taken |= {chosen, -chosen - 1}
        links[left], links[right] = (chosen + 0.5) * LINK_PITCH, (-chosen - 0.5) * LINK_PITCH
    guarded = {index + step for index in taken for step in range(-GUARD_SLOTS, GUARD_SLOTS + 1)}

    # Send each unpaired link to the side that leaves the crossings most even
    balance = {region: 0 for region in reach}
    unpaired = [net for net in wanted if net not in links]
    for net in sorted(unpaired, key=lambda net: (-len(crossed[net] & reach), net)):
        passes = crossed[net] & reach

        def imbalance(side):
            return sum(abs(balance[region] + (side if region in passes else 0)) for region in reach)

        side = min((-1, 1), key=lambda side: (imbalance(side), abs(outward(side, taken | guarded))))
        for region in passes:
            balance[region] += side
        chosen = outward(side, taken | guarded)
        taken.add(chosen)
        links[net] = (chosen + 0.5) * LINK_PITCH
    return {net: snap(x) for net, x in links.items()}


def extent(xs):
    return snap(min(xs) - PAD), snap(max(xs) + PAD)


def mirrored(low, high):
    return -high, -low


def interleaved(region, left, right):
    """Whether a pair has pins on both sides of the axis in the region."""
    return all(net in region.pins and min(region.pins[net]) < 0 < max(region.pins[net]) for net in (left, right))


def segments_of(region, links):
    """The track pieces of each net, from its pins and link, pairs widened to mirror images.

    A twisted pair runs its left net on track 0 left of the axis and on track 1 right of
    it, and its right net as the mirror image; a Metal4 twist at the axis joins the halves.
    """
    spans = {}
    for net, xs in region.pins.items():
        if net not in region.twist:
            spans[net] = extent(list(xs) + ([links[net]] if net in links else []))
    for left, right in PAIRS:
        if left in spans and right in spans:
            low = min(spans[left][0], -spans[right][1])
            high = max(spans[left][1], -spans[right][0])
            spans[left], spans[right] = (low, high), mirrored(low, high)

    segments = []
    if region.twist:
        left, right = region.twist
        outer = [x for x in region.pins[left] if x < 0] + [-x for x in region.pins[right] if x > 0]
        inner = [x for x in region.pins[left] if x > 0] + [-x for x in region.pins[right] if x < 0]
        outer = extent(outer + [links[left]])
        inner = extent(inner + [TWIST])
        segments += [Segment(left, *outer, 0), Segment(right, *mirrored(*outer), 0),
                     Segment(right, *mirrored(*inner), 1), Segment(left, *inner, 1)]
    return segments, spans


def pack(region, links):
    """Assign tracks, track 0 beside the row; a pair shares one track where its halves do not overlap.

    Where the two nets of a pair overlap, the right one is packed last, so that the other
    nets lie between them and each of the pair has a neighbour on one side.
    """
    segments, spans = segments_of(region, links)
    taken = [[] for index in range(max((segment.index + 1 for segment in segments), default=0))]
    for segment in segments:
        taken[segment.index].append((segment.low, segment.high))

    def apart(first, second):
        return first[1] + PAD <= second[0] or second[1] + PAD <= first[0]

    def first_fit(extents):
        for index, spans_on in enumerate(taken):
            if all(apart(extent, other) for extent in extents for other in spans_on):
                return index
        taken.append([])
        return len(taken) - 1

    groups, last = [], []
    for left, right in PAIRS:
        if left in spans and right in spans:
            if apart(spans[left], spans[right]):
                groups.append((left, right))
            else:
                groups.append((left,))
                last.append((right,))
    paired = {net for group in groups + last for net in group}
    groups += [(net,) for net in sorted(spans, key=lambda net: (spans[net][0], net)) if net not in paired]
    for group in groups + last:
        index = first_fit([spans[net] for net in group])
        for net in group:
            taken[index].append(spans[net])
            segments.append(Segment(net, *spans[net], index))
    region.segments = segments

    # Leave room for the twist's Metal4 run on track 2
    region.count = max(len(taken), 3 if region.twist else 0)



def tap_strip(script, letter, rect, tap):
    """A supply rail on Metal1, over a tap diffusion with a row of contacts when tap is set."""
    script.paint("metal1", rect)
    if tap:
        diffusion, contact = TAPS[letter]
        script.paint(diffusion, rect)
        script.paint(contact, rect.grown(-(RAIL - CONTACT) / 2))


def build(sizes, cache, tap=True):
    """Write the Tcl of the ota cell from design/ota.toml; tap=False leaves out the substrate taps."""

    # Read the sizes into rows of units
    rows = []
    for row, letter, style, devices in ROWS:
        rows.append((row, letter, style, row_units(sizes, row, letter, style, devices)))

    # Probe each unit's device view
    views = {}
    for row, letter, style, units in rows:
        for unit in units:
            views[unit.name] = probe(KINDS[letter], unit.parameters(), cache, fixed=False)

    # Line up each row about the axis
    columns = {}
    for row, letter, style, units in rows:
        widths = [core(views[unit.name]).width for unit in units]
        gaps = [GAP] * (len(units) - 1)

        # Widen the middle gap of a halves row, so that the two nets of a pair can share a track
        if style == "halves":
            gaps[len(gaps) // 2] = AXIS_GAP
        x = -(sum(widths) + sum(gaps)) / 2
        for unit, width, gap in zip(units, widths, gaps + [0.0]):
            columns[unit.name] = snap(x)
            x += width + gap
    if any(abs(columns[units[0].name] + columns[units[-1].name] + core(views[units[-1].name]).width) > 0.006
           for row, letter, style, units in rows if style != "plain"):
        raise TekalError("a matched row is not symmetric about its axis")

    def local_x(unit, box):
        return columns[unit.name] - core(views[unit.name]).x1 + box.cx

    # Collect the pins of each region
    regions = {}
    for row, letter, style, units in rows:
        sign = 1 if letter == "N" else -1
        gates, bodies = Region(f"{row}.gate", sign), Region(f"{row}.body", -sign)
        for unit in units:
            view = views[unit.name]
            if unit.gate != unit.supply and not unit.diode:
                gates.add(unit.gate, local_x(unit, gate_pad(view, ["via1", "metal2"])))
            for terminal, net in (("D", unit.left), ("S", unit.right)):
                if net != unit.supply:
                    bodies.add(net, local_x(unit, view.terminal(terminal, ["via1", "metal2"])))
        for region in ((bodies, gates) if letter == "N" else (gates, bodies)):
            regions[region.name] = region

    # Twist the pair that a row interleaves across the axis
    twisted = set()
    for region in regions.values():
        for pair in PAIRS:
            if interleaved(region, *pair):
                if twisted:
                    raise TekalError(f"{region.name}: only one pair can be interleaved across the axis")
                region.twist = pair
                twisted.add(pair)

    # Choose one Metal4 link per net that spans regions
    presence = {}
    for region in regions.values():
        for net, xs in region.pins.items():
            presence.setdefault(net, []).extend(xs)
    wanted = {net: sum(xs) / len(xs) for net, xs in presence.items()
              if sum(net in region.pins for region in regions.values()) > 1}
    paired = {net for pair in PAIRS for net in pair}
    reach = {index for index, region in enumerate(regions.values()) if paired & set(region.pins)}
    crossed = {}
    for net in wanted:
        found = [index for index, region in enumerate(regions.values()) if net in region.pins]
        crossed[net] = set(range(min(found), max(found) + 1))
    links = slots(wanted, twisted, reach, crossed)

    # Pack the tracks of each region
    for region in regions.values():
        pack(region, links)

    # Stack the rails, channels and rows bottom to top
    y = 0.0
    rails = {"N": [], "P": []}
    bands = {}
    previous = None
    for row, letter, style, units in rows:
        if previous != letter:
            if previous is not None:
                y += WELL_GAP
            rails[letter].append(y)
            y += RAIL
            previous = letter
        below, above = (f"{row}.body", f"{row}.gate") if letter == "N" else (f"{row}.gate", f"{row}.body")
        height = max(core(views[unit.name]).height for unit in units)
        regions[below].edge = snap(y + regions[below].height)
        bands[row] = (regions[below].edge, snap(regions[below].edge + height))
        regions[above].edge = bands[row][1]
        y = regions[above].edge + regions[above].height
        rails[letter].append(snap(y))
        y += RAIL

    # Size the two blocks' rings about the axis
    halves = {}
    for row, letter, style, units in rows:
        furthest = max(max(abs(columns[unit.name]), abs(columns[unit.name] + core(views[unit.name]).width))
                       for unit in units)
        halves[letter] = max(halves.get(letter, 0.0), furthest)
    inner = {letter: snap(half + SIDE) for letter, half in halves.items()}

    script = Script("ota" if tap else "ota_notap", "Folded-cascode OTA with its bias and power-down")

    # Place the devices
    script.comment("Place the devices row by row")
    placed = {}
    for row, letter, style, units in rows:
        bottom, top = bands[row]
        for unit in units:
            view = views[unit.name]
            box = core(view)
            y = bottom if letter == "N" else top - box.height
            x = columns[unit.name] - (box.x1 - view.bbox.x1)
            y -= box.y1 - view.bbox.y1
            placed[unit.name] = script.place(view, unit.name, x, y)

    def moved(unit, rect):
        device = placed[unit.name]
        return rect.moved(device.dx, device.dy)

    # Draw the rails and the two rings
    script.comment("Draw the VSS rails and ring" + ("" if tap else " without substrate taps"))
    for letter in ("N", "P"):
        if letter == "P":
            script.comment("Draw the VDD rails and n-tap ring in the n-well")
        low, high = rails[letter][0], rails[letter][-1] + RAIL
        half = inner[letter]
        strips = [Rect(-half - RAIL, y, half + RAIL, y + RAIL) for y in rails[letter]]
        strips += [Rect(-half - RAIL, low, -half, high), Rect(half, low, half + RAIL, high)]
        for strip in strips:
            tap_strip(script, letter, strip, tap or letter == "P")
        if letter == "P":
            script.paint("nwell", Rect(-half - RAIL, low, half + RAIL, high).grown(WELL_ENCLOSURE))
    rings = {"N": Rect(-inner["N"] - RAIL, rails["N"][0], inner["N"] + RAIL, rails["N"][0] + RAIL),
             "P": Rect(-inner["P"] - RAIL, rails["P"][-1], inner["P"] + RAIL, rails["P"][-1] + RAIL)}

    # Tie supply terminals to the rail on their body side, and gates of diodes and dummies to a strip
    script.comment("Tie the supply terminals to the rails and close the diodes and dummies")
    for row, letter, style, units in rows:
        rail_y = rails[letter]
        bottom, top = bands[row]
        for unit in units:
            view = views[unit.name]
            for terminal, net in (("D", unit.left), ("S", unit.right)):
                if net != unit.supply:
                    continue
                strip = moved(unit, view.terminal(terminal, [CONTACTS[letter], "metal1"]))
                if letter == "N":
                    rail = max(y for y in rail_y if y + RAIL <= bottom + 1e-6)
                    script.paint("metal1", Rect(strip.x1, rail + RAIL, strip.x2, strip.y1 + 0.01))
                else:
                    rail = min(y for y in rail_y if y >= top - 1e-6)
                    script.paint("metal1", Rect(strip.x1, strip.y2 - 0.01, strip.x2, rail))
            if unit.dummy or unit.diode:
                terminal = "D" if (unit.left == unit.drain or unit.dummy) else "S"
                strip = moved(unit, view.terminal(terminal, [CONTACTS[letter], "metal1", "via1"]))
                pad = moved(unit, gate_pad(view, ["polycont", "metal1"]))
                if letter == "N":
                    script.paint("metal1", Rect(strip.x1, strip.y2 - 0.01, strip.x2, pad.y2))
                else:
                    script.paint("metal1", Rect(strip.x1, pad.y1, strip.x2, strip.y1 + 0.01))
                script.paint("metal1", Rect(min(strip.x1, pad.x1), pad.y1, max(strip.x2, pad.x2), pad.y2))

    # Run gates and signal strips on Metal2 to their tracks
    script.comment("Run the gates and signal strips on Metal2 to their tracks")
    for row, letter, style, units in rows:
        gates, bodies = regions[f"{row}.gate"], regions[f"{row}.body"]
        for unit in units:
            view = views[unit.name]
            if unit.gate != unit.supply and not unit.diode:
                pad = moved(unit, gate_pad(view, ["via1", "metal2"]))
                track = gates.level(gates.segment(unit.gate, pad.cx).index)
                width = min(TRACK, pad.width)
                if gates.sign > 0:
                    riser = Rect(pad.cx - width / 2, pad.y1, pad.cx + width / 2, track + CAP)
                else:
                    riser = Rect(pad.cx - width / 2, track - CAP, pad.cx + width / 2, pad.y2)
                script.paint("metal2", riser)
                script.paint("via2", cut(pad.cx, track))
            for terminal, net in (("D", unit.left), ("S", unit.right)):
                if net == unit.supply:
                    continue
                strip = moved(unit, view.terminal(terminal, ["via1", "metal2"]))
                track = bodies.level(bodies.segment(net, strip.cx).index)
                if bodies.sign > 0:
                    riser = Rect(strip.x1, strip.y1, strip.x2, track + CAP)
                else:
                    riser = Rect(strip.x1, track - CAP, strip.x2, strip.y2)
                script.paint("metal2", riser)
                script.paint("via2", cut(strip.cx, track))

    # Draw the Metal3 tracks
    script.comment("Draw the Metal3 tracks")
    tracks = {}
    for region in regions.values():
        for segment in sorted(region.segments, key=lambda segment: (segment.net, segment.low)):
            rect = region.rect(segment)
            script.paint("metal3", rect)
            tracks.setdefault(segment.net, []).append(rect)

    # Join the halves of a twisted pair on Metal4 at the axis
    ends = {net: [] for net in links}
    for region in regions.values():
        if not region.twist:
            continue
        script.comment(f"Twist {' and '.join(region.twist)} across the axis on Metal4")
        left, right = region.twist
        for net, x, start, end in ((left, TWIST, 1, 2), (right, -TWIST, 1, 0)):
            low, high = sorted((region.level(start), region.level(end)))
            script.paint("via3", cut(x, region.level(start)))
            script.paint("metal4", Rect(x - TRACK / 2, low - CAP, x + TRACK / 2, high + CAP))
            y = region.level(end)
            script.paint("metal4", Rect(min(x, links[net]) - TRACK / 2, y - TRACK / 2,
                                        max(x, links[net]) + TRACK / 2, y + TRACK / 2))
            ends[net].append(y)

    # Link each net's tracks on Metal4
    script.comment("Link the tracks of each net on Metal4")
    for net, x in sorted(links.items()):
        ys = [rect.cy for rect in tracks[net] if rect.x1 <= x <= rect.x2]
        for y in ys:
            script.paint("via3", cut(x, y))
        ys += ends[net]
        script.paint("metal4", Rect(x - TRACK / 2, min(ys) - CAP, x + TRACK / 2, max(ys) + CAP))

    # Label the ports
    script.comment("Label the ports on metal")
    for port in PORTS:
        if port == "VDD":
            script.port(port, "metal1", rings["P"])
        elif port == "VSS":
            script.port(port, "metal1", rings["N"])
        elif port in tracks:
            script.port(port, "metal3", tracks[port][0])
        else:
            raise TekalError(f"port {port} has no track")
    return script
