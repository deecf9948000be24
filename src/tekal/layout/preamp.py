# Preamplifier layout

from dataclasses import dataclass, field

from tekal.errors import TekalError
from tekal.layout.magic import cut, dimension, Placed, probe, Rect, Script, size_table

PORTS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "PD", "VDD", "VSS"]
STAGES = 4
INPUTS = [("INP", "INN"), ("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N")]
OUTPUTS = [("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N"), ("OUTP", "OUTN")]
KINDS = {"sg13_hv_nmos": ("hvndiffc", "hvpsubdiffcont"), "sg13_hv_pmos": ("hvpdiffc", "hvnsubdiffcont")}

CUT = 0.2
TRACK = 0.3
PITCH = 0.6
SIGNAL_PITCH = 2.0
TRACK_GAP = 0.5
TRACK_END = 0.3
STUB = 0.3
LINK = 0.3
PAD = 0.4
PATCH_AREA = 0.16
LINK_OFFSET = 0.8
MARGIN = 0.6
CLEAR = 0.7
RING_GAP = 0.6
STEP = 0.05
RAIL = 0.6
PLATE_GAP = 0.3
NECK = 0.28
LANDING = 0.6


@dataclass
class Pin:
    net: str
    x: float
    kind: str
    device: object = None
    terminal: str = ""


@dataclass
class Channel:
    """Horizontal tracks between two device rows, with the pins that land on them."""

    name: str
    layer: str
    downward: bool = False
    pitch: float = PITCH
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    count: int = 0

    def add(self, net, kind, device=None, terminal="", x=None):
        if x is None:
            x = device.terminal(terminal).cx
        self.pins.append(Pin(net, x, kind, device, terminal))

    def span(self, net):
        xs = [pin.x for pin in self.pins if pin.net == net]
        return min(xs) - TRACK_END, max(xs) + TRACK_END

    def assign(self, order):
        """Share tracks first-fit among nets whose spans do not overlap, in the given order."""
        taken = []
        for net in order:
            low, high = self.span(net)
            for index, spans in enumerate(taken):
                if all(high + TRACK_GAP <= other_low or other_high + TRACK_GAP <= low for other_low, other_high in spans):
                    break
            else:
                index = len(taken)
                taken.append([])
            taken[index].append((low, high))
            self.tracks[net] = index
        self.count = len(taken)

    def stack(self, levels):
        """Give each level of nets a track of its own, in order, and check that no two nets on one track meet."""
        for index, nets in enumerate(levels):
            spans = sorted(self.span(net) for net in nets)
            for (low, high), (other_low, other_high) in zip(spans, spans[1:]):
                if other_low < high + TRACK_GAP:
                    raise TekalError(f"the {self.name} channel cannot hold {' and '.join(nets)} on one track")
            for net in nets:
                self.tracks[net] = index
        self.count = len(levels)

    def height(self):
        return 2 * MARGIN + (self.count - 1) * self.pitch

    def rect(self, net, edge):
        """A net's track, counted from the channel's device-side edge."""
        low, high = self.span(net)
        offset = MARGIN + self.tracks[net] * self.pitch
        y = edge - offset if self.downward else edge + offset
        return Rect(low, y - TRACK / 2, high, y + TRACK / 2)


def device_size(sizes, role):
    """Kind, width, length and finger count of one device role."""
    devices = size_table(sizes, "device")
    table = devices.get(role)
    if not isinstance(table, dict):
        raise TekalError(f"the sizes have no [device.{role}] table")
    kind = table.get("kind")
    if kind not in KINDS:
        raise TekalError(f"device.{role}: kind = {kind!r} is not one of {', '.join(KINDS)}")
    fingers = table.get("ng")
    if isinstance(fingers, bool) or not isinstance(fingers, int) or not 1 <= fingers <= 16:
        raise TekalError(f"device.{role}: ng = {fingers!r} is not a whole number from 1 to 16")
    width = dimension(table, "w_um", 0.3, 100.0)
    least = 0.45 if kind == "sg13_hv_nmos" else 0.4
    length = dimension(table, "l_um", least, 10.0)
    return kind, width, length, fingers


def expect(role, kind, wanted):
    if kind != wanted:
        raise TekalError(f"device.{role}: kind = {kind!r}, but the preamp draws it as {wanted}")


def single(role, fingers):
    if fingers != 1:
        raise TekalError(f"device.{role}: ng = {fingers} cannot be drawn; the preamp draws it as one finger")


def units(stage, fingers):
    """Units a side: the first pair interdigitated A B B A, the later pairs one unit a finger."""
    return max(2, fingers + fingers % 2) if stage == 1 else fingers


def order(stage):
    """The first pair of letters in a stage's row.

    The later stages alternate, so that each stage output's drains and the next
    stage's gates sit at matching distances from the link between them and both
    nets of a pair get the same length of track."""
    return "AB" if stage % 2 == 1 else "BA"


def parameters(width, length):
    return f"w {width:g} l {length:g} nf 1 guard 1"


class Device:
    """A placed single-finger device with its terminals in cell coordinates."""

    def __init__(self, placed, kind):
        self.placed = placed
        self.diffusion, self.tap = KINDS[kind]

    @property
    def bbox(self):
        return self.placed.bbox

    def place(self, script):
        self.placed = script.place(self.placed.view, self.placed.name, self.placed.x, self.placed.y)

    def local(self, layers, seed):
        view, placed = self.placed.view, self.placed
        return view.merged(layers, seed.moved(-placed.dx, -placed.dy)).moved(placed.dx, placed.dy)

    def terminal(self, name):
        """The Metal2 strip of a drain or source, or the Metal2 patch of a gate contact (G top, GB bottom)."""
        if name in ("G", "GB"):
            middle = self.bbox.cx
            cuts = [rect for rect in self.placed.rects("via1") if rect.x1 < middle < rect.x2]
            pick = max if name == "G" else min
            return self.local(["via1", "metal2"], pick(cuts, key=lambda rect: rect.cy))
        return self.placed.terminal(name, ["via1", "metal2"])

    def contact(self, name):
        """The Metal1 over a diffusion contact, or over a gate contact (G top, GB bottom)."""
        if name in ("G", "GB"):
            middle = self.bbox.cx
            cuts = [rect for rect in self.placed.rects("polycont") if rect.x1 < middle < rect.x2]
            pick = max if name == "G" else min
            seed = pick(cuts, key=lambda rect: rect.cy)
            return self.local(["metal1", "polycont"], seed)
        return self.local(["metal1", self.diffusion], self.placed.terminal(name, [self.diffusion]))

    def ring(self, side):
        rects = self.placed.rects(self.tap)
        pick = {"left": lambda rect: rect.cx, "right": lambda rect: -rect.cx,
                "bottom": lambda rect: rect.cy, "top": lambda rect: -rect.cy}[side]
        return min(rects, key=pick)


def strap(script, device, name):
    """Tie a diffusion terminal to the ring on its own side, on Metal1."""
    metal = device.contact(name)
    if metal.cx < device.bbox.cx:
        script.paint("metal1", Rect(device.ring("left").x1, metal.y1, metal.x2, metal.y2))
    else:
        script.paint("metal1", Rect(metal.x1, metal.y1, device.ring("right").x2, metal.y2))


def strap_gate(script, device):
    """Tie the top gate contact to the top ring strip, on Metal1."""
    metal = device.contact("G")
    script.paint("metal1", Rect(metal.x1, metal.y1, metal.x2, device.ring("top").y2))


def bridge(script, upper, lower):
    """Join the upper device's bottom gate patch to the lower device's top one, on Metal2."""
    top, bottom = upper.terminal("GB"), lower.terminal("G")
    middle = (top.cx + bottom.cx) / 2
    script.paint("metal2", Rect(middle - STUB / 2, bottom.cy, middle + STUB / 2, top.cy))


def diode(script, device, gate):
    """Join the drain to one gate contact on Metal1."""
    drain, metal = device.contact("D"), device.contact(gate)
    script.paint("metal1", Rect(drain.x1, min(drain.y1, metal.y1), drain.x2, max(drain.y2, metal.y2)))
    script.paint("metal1", Rect(min(drain.x1, metal.x1), metal.y1, max(drain.x2, metal.x2), metal.y2))


def grow_patch(script, device, name):
    """Lengthen an unused gate patch outwards to the Metal2 minimum area."""
    patch = device.terminal(name)
    if patch.width * patch.height >= PATCH_AREA:
        return
    extra = PATCH_AREA / patch.width - patch.height
    if name == "G":
        script.paint("metal2", Rect(patch.x1, patch.y1, patch.x2, patch.y2 + extra))
    else:
        script.paint("metal2", Rect(patch.x1, patch.y1 - extra, patch.x2, patch.y2))


def grow_strip(script, device, name):
    """Widen a short diffusion strip outwards, over the ring, to the Metal2 minimum area."""
    strip = device.terminal(name)
    if strip.width * strip.height >= PATCH_AREA:
        return
    extra = PATCH_AREA / strip.height - strip.width
    if strip.cx < device.bbox.cx:
        script.paint("metal2", Rect(strip.x1 - extra, strip.y1, strip.x2, strip.y2))
    else:
        script.paint("metal2", Rect(strip.x1, strip.y1, strip.x2 + extra, strip.y2))


def neck(script, ring, plate):
    """Join a ring strip to a supply plate with a Metal1 neck.

    The neck stays under 0.3 um wide, so that the plate's wide Metal1 keeps the
    0.22 um M1.e space from the gate contacts that run beside the ring strip.
    """
    low, high = min(ring.y1, plate.y1), max(ring.y2, plate.y2)
    script.paint("metal1", Rect(ring.cx - NECK / 2, low, ring.cx + NECK / 2, high))



def clear_of(xs, others, distance=CLEAR):
    return all(abs(x - other) >= distance for x in xs for other in others)


def middle_of(members):
    return (members[0][1].bbox.x1 + members[-1][1].bbox.x2) / 2


def offset(unit, kind, name):
    """A terminal's x measured from the left edge of the device's fixed box."""
    return Device(Placed(unit, "probe", 0.0, 0.0), kind).terminal(name).cx


def stack_sinks(unit, kind, name, x):
    """The first stage's two sinks, one above the other with a shared ring, A1N's on top."""
    plus, minus = OUTPUTS[0]
    return [(net, Device(Placed(unit, f"{name}{letter}", x, -level * unit.bbox.height), kind))
            for level, (letter, net) in enumerate((("a", minus), ("b", plus)), start=1)]


def sink_stubs(sinks, strips, channel):
    """The x of each sink's drain stub, the upper one over its drain and the lower one moved along
    past it into its own track's span, clear of the input row's stubs.

    Keeping the lower stub inside the span leaves that track's length alone, which holds A1P's
    wiring capacitance near A1N's."""
    upper = sinks[0][1].terminal("D").cx
    x = max(upper + CLEAR, channel.span(sinks[1][0])[0] + TRACK_END)
    while not clear_of([x], strips):
        x += STEP
    return [upper, x]


def route(script, channel, edge, tracks):
    """Draw a channel's tracks and bring every pin onto its track."""
    for net in channel.tracks:
        tracks[channel.name, net] = channel.rect(net, edge)
        script.paint(channel.layer, tracks[channel.name, net])
    for pin in channel.pins:
        if pin.kind == "link":
            continue
        track = tracks[channel.name, pin.net]
        strip = pin.device.terminal(pin.terminal)
        reach = (strip.cy, track.y2) if track.cy > strip.cy else (track.y1, strip.cy)
        if pin.kind in ("metal2", "gate"):
            width = min(STUB, strip.width)
            script.paint("metal2", Rect(pin.x - width / 2, reach[0], pin.x + width / 2, reach[1]))
            script.paint("via2", cut(pin.x, track.cy))
            if pin.kind == "gate":
                script.paint("metal3", cut(pin.x, track.cy, PAD))
                script.paint("via3", cut(pin.x, track.cy))
            continue

        # Leave the strip through Via2, move along to the pin and run down or up on Metal3
        script.paint("via2", cut(strip.cx, strip.cy))
        if abs(pin.x - strip.cx) > 1e-9:
            script.paint("metal3", Rect(min(pin.x, strip.cx) - STUB / 2, strip.cy - STUB / 2,
                                        max(pin.x, strip.cx) + STUB / 2, strip.cy + STUB / 2))
        low, high = reach
        if track.cy > strip.cy:
            low -= CUT / 2 + 0.05
        else:
            high += CUT / 2 + 0.05
        script.paint("metal3", Rect(pin.x - STUB / 2, low, pin.x + STUB / 2, high))
        if channel.layer == "metal4":
            script.paint("via3", cut(pin.x, track.cy))


def build(sizes, cache):
    """Write the Tcl of the preamp cell from design/preamp.toml."""

    # Read and check every size
    pairs, loads, singles = [], [], {}
    for stage in range(1, STAGES + 1):
        kind, width, length, fingers = device_size(sizes, f"in{stage}")
        expect(f"in{stage}", kind, "sg13_hv_nmos")
        pairs.append((kind, width / units(stage, fingers), length, units(stage, fingers)))
        kind, width, length, fingers = device_size(sizes, f"load{stage}")
        expect(f"load{stage}", kind, "sg13_hv_pmos")
        single(f"load{stage}", fingers)
        loads.append((kind, width, length))
    for role in ("tail", "bias", "pd_n", "bleed1"):
        kind, width, length, fingers = device_size(sizes, role)
        expect(role, kind, "sg13_hv_nmos")
        single(role, fingers)
        singles[role] = (kind, width, length)

    # Generate the device views
    def view(kind, width, length):
        return kind, probe(kind, parameters(width, length), cache)

    unit_views = [view(kind, width, length) for kind, width, length, count in pairs]
    load_views = [view(*size) for size in loads]
    single_views = {role: view(*size) for role, size in singles.items()}

    # Lay out the input row with a dummy at each end of every stage
    columns = []
    x = 0.0
    for stage, ((kind, unit), (_, _, _, count)) in enumerate(zip(unit_views, pairs), start=1):
        pattern = "".join(order(stage) if index % 2 == 0 else order(stage)[::-1] for index in range(count))
        members = []
        for index, letter in enumerate("D" + pattern + "D"):
            name = f"m{stage}{'d' if letter == 'D' else letter.lower()}{index}"
            members.append((letter, Device(Placed(unit, name, x, 0.0), kind)))
            x += unit.bbox.width
        columns.append(members)
        x += RING_GAP

    # Collect the input row's pins: drains up to the output tracks, gates and sources down
    lower = Channel("tail", "metal4", pitch=SIGNAL_PITCH)
    upper = Channel("load", "metal4", pitch=SIGNAL_PITCH)
    bottom = Channel("bias", "metal3", downward=True)
    links = {}
    for stage, members in enumerate(columns, start=1):
        plus, minus = INPUTS[stage - 1]
        out_p, out_n = OUTPUTS[stage - 1]
        for letter, device in members:
            if letter != "D":
                upper.add(out_n if letter == "A" else out_p, "metal3", device, "D")
                lower.add(f"T{stage}", "metal3", device, "S")
                lower.add(plus if letter == "A" else minus, "gate", device, "GB", x=device.bbox.cx)
        dummy = members[-1][1].bbox
        links[out_n] = dummy.cx - LINK_OFFSET
        links[out_p] = dummy.cx + LINK_OFFSET
    for net, link in links.items():
        upper.add(net, "link", x=link)
        if net not in OUTPUTS[-1]:
            lower.add(net, "link", x=link)
    strips = [pin.x for pin in lower.pins if pin.kind != "link"]
    drains = [pin.x for pin in upper.pins if pin.kind != "link"]

    # Lay out the bias mirror, the tails and the first stage's sinks, each drain clear of the input row's stubs
    tails, sinks = [], []
    start = 0.0
    roles = [("bias", "mb"), ("pd_n", "md"), ("tail", "t1"), ("bleed1", "s1")]
    roles += [("tail", f"t{stage}") for stage in range(2, STAGES + 1)]
    for role, name in roles:
        kind, unit = single_views[role]
        if role == "tail":
            start = max(start, middle_of(columns[len(tails) - 2]) - unit.bbox.width / 2)
        if role in ("tail", "bleed1"):
            drain = offset(unit, kind, "D")
            while not clear_of([start + drain], strips):
                start += STEP
        if role == "bleed1":
            sinks = stack_sinks(unit, kind, name, start)
            stubs = sink_stubs(sinks, strips, lower)
            strips += stubs
        else:
            tails.append((role, Device(Placed(unit, name, start, -unit.bbox.height), kind)))
        start += unit.bbox.width + RING_GAP

    # Collect the tail row's pins
    bias, power_down = tails[0][1], tails[1][1]
    bottom.add("IBIAS", "metal2", bias, "GB")
    bottom.add("IBIAS", "metal3", power_down, "D")
    bottom.add("PD", "metal2", power_down, "GB")
    for stage, (role, device) in enumerate(tails[2:], start=1):
        lower.add(f"T{stage}", "metal3", device, "D")
        bottom.add("IBIAS", "metal2", device, "GB")
    (upper_net, upper_sink), (lower_net, lower_sink) = sinks
    lower.add(upper_net, "metal3", upper_sink, "D")
    lower.add(lower_net, "metal3", lower_sink, "D", x=stubs[1])
    bottom.add("IBIAS", "metal2", lower_sink, "GB")

    # Lay out the loads, each pair over its own stage's drains, gates clear of the drain stubs
    load_devices = []
    start = None
    for stage, (kind, unit) in enumerate(load_views, start=1):
        out_p, out_n = OUTPUTS[stage - 1]
        anchor = middle_of(columns[stage - 1]) - unit.bbox.width
        start = anchor if start is None else max(anchor, start + RING_GAP)
        gate = offset(unit, kind, "GB")
        while not clear_of([start + gate, start + unit.bbox.width + gate], drains):
            start += STEP
        for letter, net in (("a", out_n), ("b", out_p)):
            device = Device(Placed(unit, f"l{stage}{letter}", start, 0.0), kind)
            load_devices.append((net, device))
            upper.add(net, "gate", device, "GB")
            start += unit.bbox.width

    # Assign the tracks, each pair's partners a full pitch apart
    lower.stack([[f"T{stage}" for stage in range(1, STAGES + 1)], [pair[1] for pair in INPUTS],
                 [pair[0] for pair in INPUTS]])
    upper.stack([[pair[1] for pair in OUTPUTS], [pair[0] for pair in OUTPUTS]])
    # Keep IBIAS on the track nearest the tail row, because the power-down drain
    # reaches it on Metal3 and would short any Metal3 track it crossed
    bottom.assign(["IBIAS", "PD"])

    # Stack the rows around the channels
    lower_edge = 0.0
    for members in columns:
        for letter, device in members:
            device.placed.y = lower_edge + lower.height()
    upper_edge = max(device.bbox.y2 for members in columns for letter, device in members)
    ceiling = upper_edge + upper.height() + max(device.bbox.height for net, device in load_devices)
    for net, device in load_devices:
        device.placed.y = ceiling - device.bbox.height
    bottom_edge = min(device.bbox.y1 for role, device in tails + sinks)

    script = Script("preamp", "Four-stage diode-loaded preamplifier")

    # Place every device
    script.comment("Place the input pairs with their dummies")
    for members in columns:
        for letter, device in members:
            device.place(script)
    script.comment("Place the bias mirror, the tails and the sinks")
    for role, device in tails + sinks:
        device.place(script)
    script.comment("Place the diode loads")
    for net, device in load_devices:
        device.place(script)

    # Tie the dummies, sources and diodes on Metal1
    script.comment("Tie the dummies to VSS")
    for members in columns:
        for letter, device in members:
            if letter == "D":
                strap(script, device, "D")
                strap(script, device, "S")
                strap_gate(script, device)
            grow_patch(script, device, "GB")
    script.comment("Tie the sources to the rings and close the diodes")
    for role, device in tails:
        strap(script, device, "S")
        grow_patch(script, device, "G")
        if role == "bias":
            diode(script, device, "GB")
    for net, device in sinks:
        strap(script, device, "S")
        grow_strip(script, device, "D")
        grow_strip(script, device, "S")
    grow_patch(script, upper_sink, "G")
    bridge(script, upper_sink, lower_sink)
    for net, device in load_devices:
        strap(script, device, "S")
        grow_patch(script, device, "G")
        diode(script, device, "GB")

    # Draw the channels
    tracks = {}
    for channel, edge in ((lower, lower_edge), (upper, upper_edge), (bottom, bottom_edge)):
        script.comment(f"Route the {channel.name} channel")
        route(script, channel, edge, tracks)

    # Carry each stage's outputs down to the next stage's gates on Metal5
    script.comment("Carry the stage outputs down on Metal5")
    for net, link in links.items():
        high = tracks["load", net]
        script.paint("via4", cut(link, high.cy))
        if net in OUTPUTS[-1]:
            script.paint("metal5", Rect(link - LINK / 2, high.y2 - LANDING, link + LINK / 2, high.y2))
            continue
        low = tracks["tail", net]
        script.paint("via4", cut(link, low.cy))
        script.paint("metal5", Rect(link - LINK / 2, low.y1, link + LINK / 2, high.y2))

    # Join the substrate rings across the tail channel and the n-well rings above the loads
    script.comment("Join the VSS rings across the tail channel")
    above = [device for members in columns for letter, device in members]
    below = [device for role, device in tails] + [upper_sink]
    # Keep the plate to a rail along the tail row, so that the input tracks and gate stubs see no Metal1 under them
    base = max(device.ring("top").y2 for device in below) + PLATE_GAP
    plate = Rect(min(device.ring("left").x1 for device in above + below), base,
                 max(device.ring("right").x2 for device in above + below), base + RAIL)
    script.paint("metal1", plate)
    for members in columns:
        for letter, device in members:
            if letter == "D":
                neck(script, device.ring("bottom"), plate)
    for device in below:
        neck(script, device.ring("top"), plate)
    script.comment("Join the VDD rings above the loads")
    ringed = [device for net, device in load_devices]
    base = max(device.ring("top").y2 for device in ringed) + PLATE_GAP
    rail = Rect(min(device.ring("left").x1 for device in ringed), base,
                max(device.ring("right").x2 for device in ringed), base + RAIL)
    script.paint("metal1", rail)
    for device in ringed:
        neck(script, device.ring("top"), rail)

    # Label the ports
    script.comment("Label the ports on metal")
    for port in PORTS[:2]:
        script.port(port, "metal4", tracks["tail", port])
    for port in PORTS[2:4]:
        script.port(port, "metal4", tracks["load", port])
    script.port("IBIAS", "metal3", tracks["bias", "IBIAS"])
    script.port("PD", "metal3", tracks["bias", "PD"])
    script.port("VDD", "metal1", rail)
    script.port("VSS", "metal1", plate)
    return script
