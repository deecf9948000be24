# Preamplifier layout

from dataclasses import dataclass, field

from tekal.errors import TekalError
from tekal.layout.magic import Placed, Rect, Script, dimension, probe, size_table

PORTS = ["INP", "INN", "OUTP", "OUTN", "IBIAS", "PD", "VDD", "VSS"]
STAGES = 4
INPUTS = [("INP", "INN"), ("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N")]
OUTPUTS = [("A1P", "A1N"), ("A2P", "A2N"), ("A3P", "A3N"), ("OUTP", "OUTN")]
KINDS = {"sg13_hv_nmos": ("hvndiffc", "hvpsubdiffcont"), "sg13_hv_pmos": ("hvpdiffc", "hvnsubdiffcont")}

CUT = 0.2
TRACK = 0.3
PITCH = 0.7
TRACK_GAP = 0.5
TRACK_END = 0.3
STUB = 0.3
LINK = 0.3
LINK_OFFSET = 0.4
MARGIN = 0.9
CLEAR = 0.7
RING_GAP = 0.6
STEP = 0.05
RAIL = 0.6


@dataclass
class Pin:
    net: str
    x: float
    kind: str
    device: object = None
    terminal: str = ""


@dataclass
class Channel:
    """Horizontal Metal3 tracks between two device rows, with the pins that land on them."""

    name: str
    downward: bool = False
    pins: list = field(default_factory=list)
    tracks: dict = field(default_factory=dict)
    count: int = 0

    def add(self, net, kind, device=None, terminal="", x=None):
        if x is None:
            x = device.strip(terminal).cx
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

    def height(self):
        return 2 * MARGIN + (self.count - 1) * PITCH

    def centre(self, net, edge):
        """The y of a net's track, counted from the channel's device-side edge."""
        offset = MARGIN + self.tracks[net] * PITCH
        return edge - offset if self.downward else edge + offset

    def rect(self, net, edge):
        low, high = self.span(net)
        y = self.centre(net, edge)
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


def parameters(width, length, gate_top):
    top, bottom = (1, 0) if gate_top else (0, 1)
    return f"w {width:g} l {length:g} nf 1 guard 1 topc {top} botc {bottom}"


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

    def strip(self, name):
        return self.placed.terminal(name, ["via1", "metal2"])

    def contact(self, name):
        layer = "polycont" if name == "G" else self.diffusion
        return self.placed.terminal(name, [layer])

    def ring(self, side):
        rects = self.placed.rects(self.tap)
        pick = {"left": lambda rect: rect.cx, "right": lambda rect: -rect.cx,
                "bottom": lambda rect: rect.cy, "top": lambda rect: -rect.cy}[side]
        return min(rects, key=pick)


def strap(script, device, name):
    """Tie a diffusion terminal to the ring on its own side, on Metal1."""
    contact = device.contact(name)
    side = "left" if contact.cx < device.bbox.cx else "right"
    ring = device.ring(side)
    if side == "left":
        script.paint("metal1", Rect(ring.x1, contact.y1, contact.x2, contact.y2))
    else:
        script.paint("metal1", Rect(contact.x1, contact.y1, ring.x2, contact.y2))


def strap_gate(script, device):
    """Tie the gate contact to the ring strip beside it, on Metal1."""
    gate = device.contact("G")
    if gate.cy > device.bbox.cy:
        ring = device.ring("top")
        script.paint("metal1", Rect(gate.x1, gate.y1, gate.x2, ring.y2))
    else:
        ring = device.ring("bottom")
        script.paint("metal1", Rect(gate.x1, ring.y1, gate.x2, gate.y2))


def diode(script, device):
    """Join the drain to the gate on Metal1."""
    drain, gate = device.contact("D"), device.contact("G")
    edge = 0.07
    if gate.cy > drain.cy:
        script.paint("metal1", Rect(drain.x1 - edge, drain.y1, drain.x2 + edge, gate.y2))
    else:
        script.paint("metal1", Rect(drain.x1 - edge, gate.y1, drain.x2 + edge, drain.y2))
    script.paint("metal1", Rect(drain.x1 - edge, gate.y1, gate.x2, gate.y2))


def single(role, fingers):
    if fingers != 1:
        raise TekalError(f"device.{role}: ng = {fingers} cannot be drawn; the preamp draws it as one finger")


def cut(x, y):
    return Rect(x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def clear_of(xs, others, distance=CLEAR):
    return all(abs(x - other) >= distance for x in xs for other in others)


def build(sizes, cache):
    """Write the Tcl of the preamp cell from design/preamp.toml."""

    # Read and check every size
    pairs, loads, singles = [], [], {}
    for stage in range(1, STAGES + 1):
        kind, width, length, fingers = device_size(sizes, f"in{stage}")
        expect(f"in{stage}", kind, "sg13_hv_nmos")
        units = max(2, fingers + fingers % 2)
        pairs.append((kind, width / units, length, units))
        kind, width, length, fingers = device_size(sizes, f"load{stage}")
        expect(f"load{stage}", kind, "sg13_hv_pmos")
        single(f"load{stage}", fingers)
        loads.append((kind, width, length))
    for role in ("tail", "bias", "pd_n"):
        kind, width, length, fingers = device_size(sizes, role)
        expect(role, kind, "sg13_hv_nmos")
        single(role, fingers)
        singles[role] = (kind, width, length)

    # Generate the device views, gates towards the channels
    def view(kind, width, length, gate_top):
        return kind, probe(kind, parameters(width, length, gate_top), cache)

    unit_views = [view(kind, width, length, True) for kind, width, length, units in pairs]
    load_views = [view(*size, True) for size in loads]
    single_views = {role: view(*size, False) for role, size in singles.items()}

    # Lay out the input row, A B B A with a dummy at each end
    columns = []
    x = 0.0
    for stage, ((kind, unit), (_, _, _, units)) in enumerate(zip(unit_views, pairs), start=1):
        pattern = "".join("AB" if index % 2 == 0 else "BA" for index in range(units))
        members = []
        for index, letter in enumerate("D" + pattern + "D"):
            name = f"m{stage}{'d' if letter == 'D' else letter.lower()}{index}"
            members.append((letter, Device(Placed(unit, name, x, 0.0), kind)))
            x += unit.bbox.width
        columns.append(members)

    # Collect the input row's pins
    lower, upper, bottom = Channel("tail"), Channel("load"), Channel("bias", downward=True)
    links = {}
    for stage, members in enumerate(columns, start=1):
        plus, minus = INPUTS[stage - 1]
        out_p, out_n = OUTPUTS[stage - 1]
        for letter, device in members:
            if letter != "D":
                lower.add(out_n if letter == "A" else out_p, "up", device, "D")
                lower.add(f"T{stage}", "up", device, "S")
                upper.add(plus if letter == "A" else minus, "down", device, "G")
        dummy = members[-1][1].bbox
        links[out_n] = dummy.cx - LINK_OFFSET
        links[out_p] = dummy.cx + LINK_OFFSET
    for net, link in links.items():
        lower.add(net, "link", x=link)
        upper.add(net, "link", x=link)
    strips = [pin.x for pin in lower.pins if pin.kind == "up"]
    gates = [pin.x for pin in upper.pins if pin.kind == "down"]

    # Lay out the bias mirror and the tails, each tail's drain clear of the input row's strips
    tails = []
    taken = 0.0
    roles = [("bias", "mb"), ("pd_n", "md")] + [("tail", f"t{stage}") for stage in range(1, STAGES + 1)]
    for role, name in roles:
        kind, unit = single_views[role]
        start = taken
        if role == "tail":
            members = columns[len(tails) - 2]
            middle = (members[0][1].bbox.x1 + members[-1][1].bbox.x2) / 2
            start = max(middle - unit.bbox.width / 2, taken + RING_GAP)
            drain = unit.terminal("D", ["via1", "metal2"]).cx - unit.bbox.x1
            while not clear_of([start + drain], strips):
                start += STEP
        tails.append((role, Device(Placed(unit, name, start, -unit.bbox.height), kind)))
        taken = start + unit.bbox.width

    # Collect the tail row's pins
    bias, power_down = tails[0][1], tails[1][1]
    bottom.add("IBIAS", "up", bias, "G")
    bottom.add("IBIAS", "metal3", power_down, "D")
    bottom.add("PD", "up", power_down, "G")
    for stage, (role, device) in enumerate(tails[2:], start=1):
        lower.add(f"T{stage}", "down", device, "D")
        bottom.add("IBIAS", "up", device, "G")

    # Lay out the loads, each pair over the stage its outputs drive, drains clear of the gate strips
    load_devices = []
    taken = None
    for stage, (kind, unit) in enumerate(load_views, start=1):
        out_p, out_n = OUTPUTS[stage - 1]
        if stage < STAGES:
            members = columns[stage]
            start = (members[0][1].bbox.x1 + members[-1][1].bbox.x2) / 2 - unit.bbox.width
        else:
            start = columns[-1][-1][1].bbox.x2 - unit.bbox.width
        if taken is not None:
            start = max(start, taken + RING_GAP)
        drain = unit.terminal("D", ["via1", "metal2"]).cx - unit.bbox.x1
        while not clear_of([start + drain, start + unit.bbox.width + drain], gates):
            start += STEP
        for letter, net in (("a", out_n), ("b", out_p)):
            device = Device(Placed(unit, f"l{stage}{letter}", start, 0.0), kind)
            load_devices.append((net, device))
            upper.add(net, "up", device, "D")
            start += unit.bbox.width
        taken = start

    # Assign the tracks
    lower.assign([f"T{stage}" for stage in range(1, STAGES + 1)] + [net for pair in OUTPUTS for net in pair])
    upper.assign([net for pair in INPUTS + OUTPUTS[-1:] for net in pair])
    bottom.assign(["IBIAS", "PD"])

    # Stack the rows around the channels
    lower_edge = 0.0
    row_n = lower_edge + lower.height()
    for members in columns:
        for letter, device in members:
            device.placed.y = row_n
    upper_edge = max(device.bbox.y2 for members in columns for letter, device in members)
    ceiling = upper_edge + upper.height() + max(device.bbox.height for net, device in load_devices)
    for net, device in load_devices:
        device.placed.y = ceiling - device.bbox.height
    bottom_edge = min(device.bbox.y1 for role, device in tails)
    edges = {"tail": lower_edge, "load": upper_edge, "bias": bottom_edge}

    script = Script("preamp", "Four-stage diode-loaded preamplifier")

    # Place every device
    script.comment("Place the input pairs with their dummies")
    for members in columns:
        for letter, device in members:
            device.place(script)
    script.comment("Place the bias mirror and the tails")
    for role, device in tails:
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
    script.comment("Tie the sources to the rings and close the diodes")
    for role, device in tails:
        strap(script, device, "S")
        if role == "bias":
            diode(script, device)
    for net, device in load_devices:
        strap(script, device, "S")
        diode(script, device)

    # Draw the channels
    tracks = {}
    for channel in (lower, upper, bottom):
        script.comment(f"Route the {channel.name} channel")
        edge = edges[channel.name]
        for net in channel.tracks:
            tracks[channel.name, net] = channel.rect(net, edge)
            script.paint("metal3", tracks[channel.name, net])
        for pin in channel.pins:
            track = tracks[channel.name, pin.net]
            if pin.kind == "link":
                continue
            strip = pin.device.strip(pin.terminal)
            if pin.kind == "metal3":
                script.paint("via2", cut(strip.cx, strip.cy))
                script.paint("metal3", Rect(strip.x1, track.y1, strip.x2, strip.cy + CUT / 2 + 0.05))
                continue
            width = min(STUB, strip.width)
            if track.cy > strip.cy:
                stub = Rect(pin.x - width / 2, strip.cy, pin.x + width / 2, track.y2)
            else:
                stub = Rect(pin.x - width / 2, track.y1, pin.x + width / 2, strip.cy)
            script.paint("metal2", stub)
            script.paint("via2", cut(pin.x, track.cy))

    # Carry each stage's outputs up to the next stage on Metal4
    script.comment("Carry the stage outputs up on Metal4")
    for net, link in links.items():
        low, high = tracks["tail", net], tracks["load", net]
        script.paint("via3", cut(link, low.cy))
        script.paint("via3", cut(link, high.cy))
        script.paint("metal4", Rect(link - LINK / 2, low.y1, link + LINK / 2, high.y2))

    # Join the substrate rings across the tail channel and the n-well rings above the loads
    script.comment("Join the VSS rings across the tail channel")
    above = [device for members in columns for letter, device in members]
    below = [device for role, device in tails]
    plate = Rect(min(device.ring("left").x1 for device in above + below),
                 max(device.ring("top").y1 for device in below),
                 max(device.ring("right").x2 for device in above + below),
                 min(device.ring("bottom").y2 for device in above))
    script.paint("metal1", plate)
    script.comment("Join the VDD rings above the loads")
    ringed = [device for net, device in load_devices]
    rail = Rect(min(device.ring("left").x1 for device in ringed), max(device.ring("top").y1 for device in ringed),
                max(device.ring("right").x2 for device in ringed), max(device.ring("top").y2 for device in ringed) + RAIL)
    script.paint("metal1", rail)

    # Label the ports
    script.comment("Label the ports on metal")
    script.port("INP", "metal3", tracks["load", "INP"])
    script.port("INN", "metal3", tracks["load", "INN"])
    script.port("OUTP", "metal3", tracks["load", "OUTP"])
    script.port("OUTN", "metal3", tracks["load", "OUTN"])
    script.port("IBIAS", "metal3", tracks["bias", "IBIAS"])
    script.port("PD", "metal3", tracks["bias", "PD"])
    script.port("VDD", "metal1", rail)
    script.port("VSS", "metal1", plate)
    return script
