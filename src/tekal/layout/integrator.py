# Integrator layout

from dataclasses import dataclass

from tekal.errors import TekalError
from tekal.layout import caparray, cmfb, ota, tgate
from tekal.layout.magic import Rect, Script, column, cut, row

PORTS = ["INP", "INN", "REFPP", "REFPN", "REFNP", "VCM", "OUTP", "OUTN", "INTP", "INTN", "SUMP", "SUMN", "CMC", "VCMB",
         "IBIAS", "PD", "PARK", "PARKB", "P1", "P1B", "P2", "P2B", "P1E", "P1EB", "P2E", "P2EB", "S1", "S1B", "S2", "S2B",
         "VDD", "VSS"]
SWITCH_CELLS = ("tgate", "tgate_ref", "tgate_cm")

# P-half switch columns from the CMFB outwards, each a lower switch and the one above it:
# name, cell, A net, B net, phase. The summing-side plate switches, on the early phases, stand in
# the outer columns, so that their buses reach the links past the outer column without crossing
# the other columns' gates or any run of SUMP.
COLUMNS = (
    (("SIP1", "tgate", "INP", "AP", "P1"), ("SRP3", "tgate_ref", "REFPN", "RP", "S2")),
    (("SIP2", "tgate", "INN", "AP", "P2"), None),
    (("SRP1", "tgate_ref", "RP", "VCM", "P1"), ("SRP2", "tgate_ref", "REFPP", "RP", "S1")),
    (("SBP1", "tgate_cm", "BP", "VCM", "P1E"), ("SBP2", "tgate_cm", "BP", "SUMP", "P2E")),
    (("SSP1", "tgate_ref", "RSP", "VCM", "P1E"), ("SSP2", "tgate_ref", "RSP", "SUMP", "P2E")),
)

# Parking switches under the CMFB's buses, P half from the outside in, then the one on the axis.
# SKC is drawn with A on VCMB and B on CMC, so that CMC drops straight through it.
PARKING = (("SKSP", "SUMP", "VCM"), ("SKOP", "OUTP", "VCM"))
CENTRE = ("SKC", "VCMB", "CMC")

# N-half names of the P-half nets that differ
MIRROR = {"AP": "AN", "BP": "BN", "RP": "RN", "RSP": "RSN", "SUMP": "SUMN", "OUTP": "OUTN", "INTP": "INTN",
          "INP": "INN", "INN": "INP", "REFPP": "VSS", "REFPN": "REFNP"}

# Capacitor plates and the caparray buses that carry them
PLATES = {"BP": "CINP_T", "AP": "CINP_B", "RSP": "CREFP_T", "RP": "CREFP_B", "SUMP": "CINTP_T", "INTP": "CINTP_B",
          "BN": "CINN_T", "AN": "CINN_B", "RSN": "CREFN_T", "RN": "CREFN_B", "SUMN": "CINTN_T", "INTN": "CINTN_B"}

# Channel tracks between the upper buses and the caparray, bottom up, P-half net first
CHANNEL = (("REFPP", "VSS"), ("REFPN", "REFNP"), ("VCM",), ("INP",), ("INN",))

LOWER_BUSES = ("P1", "P1B", "P2", "P2B")
UPPER_BUSES = ("S1", "S1B", "S2", "S2B")
EARLY = ("P1E", "P1EB", "P2E", "P2EB")

# What no early phase line may cross: the summing nodes, the C_int plates and the caparray that holds them
GUARDED = ("SUMP", "SUMN", "INTP", "INTN", "caparray")
PARK_BUSES = ("PARK", "PARKB")

WIRE = 0.3
PAD = 0.4
CAP = 0.15
CLEAR = 0.4
ENCLOSURE = 0.1
TAP = 0.16
BUS_PITCH = 0.7
TRACK_PITCH = 0.6
COLUMN_GAP = 1.0
ROW_GAP = 1.0
PARK_GAP = 0.9
OTA_GAP = 1.0
CMFB_CLEAR = 0.5
CAP_CLEAR = 0.6
LINK_PITCH = 0.7
LINK_OFFSET = 0.6
STRAP = 0.6
STACK_PITCH = 0.5
STEP = 0.05
SPACE = 0.25
SHORTEST_TRACK = 2.0

# Keep the ring 1 um from the drawn parts, and the waist 18.5 um from the axis, so that
# every NMOS in the OTA lies within the 20 um of the kit's latch-up rule LU.b from the
# ring, the cell's only substrate tie.
RING = 0.6
CONTACT = 0.16
RING_CLEAR = 1.0
WAIST = 18.5


# A ring's side is a Metal1 strip taller than this
STRIP = 1.6


@dataclass(frozen=True)
class Frame:
    """Where a cell's origin lies in the integrator, and which axes it mirrors."""

    x: float
    y: float
    fx: int = 1
    fy: int = 1

    def rect(self, rect):
        xs = sorted((self.x + self.fx * rect.x1, self.x + self.fx * rect.x2))
        ys = sorted((self.y + self.fy * rect.y1, self.y + self.fy * rect.y2))
        return Rect(xs[0], ys[0], xs[1], ys[1])

    @property
    def orientation(self):
        return {(1, 1): "", (-1, 1): "h", (1, -1): "v", (-1, -1): "180"}[self.fx, self.fy]

    def mirrored(self):
        return Frame(-self.x, self.y, -self.fx, self.fy)


@dataclass
class Switch:
    """One placed switch cell and its terminal nets."""

    name: str
    cell: str
    a: str
    b: str
    phase: str
    frame: Frame
    row: str = "park"
    column: int = -1


def mirror_rect(rect):
    return Rect(-rect.x2, rect.y1, -rect.x1, rect.y2)


def n_name(name):
    return name.replace("P", "N", 1)


def n_net(net):
    return MIRROR.get(net, net)


def overlaps(first, second):
    return first.x1 < second.x2 and second.x1 < first.x2 and first.y1 < second.y2 and second.y1 < first.y2


def crossings(nets, lines=EARLY, guarded=GUARDED):
    """Every shape of an early phase line that overlaps a guarded shape, as (line, layer, net, overlap).

    nets maps each net, and the caparray's outline, to its (layer, rect) shapes; a line or guarded
    name without shapes can't be checked."""
    missing = [net for net in (*lines, *guarded) if not nets.get(net)]
    if missing:
        raise TekalError(f"no shapes of {', '.join(missing)}, so the early phase lines can't be checked")
    found = []
    for line in lines:
        for layer, rect in nets[line]:
            for net in guarded:
                for other_layer, other in nets[net]:
                    if overlaps(rect, other):
                        found.append((line, layer, net, Rect(max(rect.x1, other.x1), max(rect.y1, other.y1),
                                                             min(rect.x2, other.x2), min(rect.y2, other.y2))))
    return found


def sub_build(toml, build, *args, **options):
    """Build one part's script, naming its sizes file in any error."""
    try:
        return build(*args, **options)
    except TekalError as error:
        raise TekalError(f"{toml}.toml: {error}") from None


def table(sizes, name):
    value = sizes.get(name)
    if not isinstance(value, dict):
        raise TekalError(f"{name}.toml: the {name} sizes were not given")
    return value


class Wiring:
    """The integrator's own shapes, with the Metal4 of every part as obstacles to new runs."""

    def __init__(self, script):
        self.script = script
        self.blocks = []
        self.nets = {}

    def block(self, rect, net=None):
        self.blocks.append((rect, net))

    def note(self, layer, rect, net):
        """Record a shape of a net that a part draws."""
        self.nets.setdefault(net, []).append((layer, rect))

    def paint(self, layer, rect, net=None):
        self.script.paint(layer, rect)
        if net:
            self.note(layer, rect, net)
        if layer == "metal4":
            self.block(rect, net)

    def clear(self, x, y1, y2, net):
        run = Rect(x - WIRE / 2 - SPACE, y1, x + WIRE / 2 + SPACE, y2)
        return all(not overlaps(run, rect) for rect, other in self.blocks if other is None or other != net)

    def free_x(self, preferred, low, high, y1, y2, nets, what):
        """The x nearest the preferred one within the range where a Metal4 run clears every obstacle,
        and where its mirror image clears them too for the mirrored net."""
        start = min(max(preferred, low), high)
        for step in range(int((high - low) / STEP) + 2):
            for x in (round(start - step * STEP, 4), round(start + step * STEP, 4)):
                if low - 1e-9 <= x <= high + 1e-9 and self.clear(x, y1, y2, nets[0]) \
                        and (len(nets) < 2 or self.clear(-x, y1, y2, nets[1])):
                    return x
        raise TekalError(f"no room for the Metal4 run of {what} between x = {low:g} and {high:g} um")

    def run(self, x, ys, net, extra=()):
        """A vertical Metal4 run at x through the given heights, with a Via3 at each of them."""
        low, high = min(list(ys) + list(extra)), max(list(ys) + list(extra))
        self.paint("metal4", column(x, low - CAP, high + CAP), net)
        for y in ys:
            self.script.paint("via3", cut(x, y))


def switch_view(script):
    """The ports, PMOS ring and outline of a switch cell, in its own coordinates."""
    devices = {device.name: device for device in script.devices}
    return {
        "labels": {name: rect for name, (layer, rect) in script.labels.items()},
        "ring": devices["mp"].terminal("B", ["hvnsubdiffcont", "metal1"]),
        "outline": cmfb.outline(script),
    }


def ring_edges(corners):
    """The rectangles of a ring RING wide outside a rectilinear outline, given in either sense."""
    area = sum(x1 * y2 - x2 * y1 for (x1, y1), (x2, y2) in zip(corners, corners[1:] + corners[:1]))
    if area > 0:
        corners = corners[::-1]
    rects = []
    count = len(corners)
    for index in range(count):
        before, start, end, after = (corners[(index + offset) % count] for offset in (-1, 0, 1, 2))
        dx, dy = (end[0] - start[0], end[1] - start[1])
        length = abs(dx) + abs(dy)
        ux, uy = dx / length, dy / length
        nx, ny = -uy, ux

        # Extend the edge over a convex corner, stop it at a concave one
        def turn(first, second, third):
            ax, ay = second[0] - first[0], second[1] - first[1]
            bx, by = third[0] - second[0], third[1] - second[1]
            return ax * by - ay * bx

        head = RING if turn(before, start, end) < 0 else 0.0
        tail = RING if turn(start, end, after) < 0 else 0.0
        points = [(start[0] - ux * head, start[1] - uy * head), (end[0] + ux * tail, end[1] + uy * tail)]
        points += [(x + nx * RING, y + ny * RING) for x, y in points]
        xs, ys = [x for x, _ in points], [y for _, y in points]
        rects.append(Rect(min(xs), min(ys), max(xs), max(ys)))
    return rects


def draw_guard_ring(script, edges):
    """Paint the substrate-tap ring: p+ tap diffusion with a row of contacts under Metal1, all the way round."""
    inset = (RING - CONTACT) / 2
    for rect in edges:
        script.paint("hvpsubdiff", rect)
    for rect in edges:
        script.paint("metal1", rect)
    for rect in edges:
        script.paint("hvpsubdiffcont", rect.grown(-inset, -inset))


def build(sizes, cache):
    """Write the Tcl of the integrator cell from design/tgate.toml, ota.toml, cmfb.toml and capunit.toml."""
    tgate_sizes, ota_sizes = table(sizes, "tgate"), table(sizes, "ota")
    cmfb_sizes, unit_sizes = table(sizes, "cmfb"), table(sizes, "capunit")

    # Build the parts, every one without its own substrate tap
    switches = {cell: sub_build("tgate", tgate.build, tgate_sizes, cache, cell=cell, tap=False)
                for cell in SWITCH_CELLS}
    amplifier = sub_build("ota", ota.build, ota_sizes, cache, tap=False)
    feedback = sub_build("cmfb", cmfb.build, {"cmfb": cmfb_sizes, "tgate": tgate_sizes}, cache, tap=False)
    array = sub_build("capunit", caparray.build, unit_sizes, cache)
    views = {cell: switch_view(script) for cell, script in switches.items()}

    script = Script("integrator", "Switched-capacitor integrator with its guard ring")
    for part in (*switches.values(), feedback, amplifier, array):
        script.include(part)
    wiring = Wiring(script)

    def labels(part, frame):
        return {name: frame.rect(rect) for name, (layer, rect) in part.labels.items()}

    # Keep new Metal4 off the parts' own Metal4 and out from under their MIM capacitors
    def obstacles(part, frame):
        for rect in part.shapes.get("metal4", []):
            wiring.block(frame.rect(rect))
        for device in part.devices:
            if device.view.gencell == "cap_cmim":
                wiring.block(frame.rect(device.bbox))

    # Place the CMFB on the axis, switches facing down
    cmfb_frame = Frame(0.0, 0.0, 1, -1)
    cmfb_box = cmfb_frame.rect(feedback.bbox())
    cmfb_ports = labels(feedback, cmfb_frame)
    obstacles(feedback, cmfb_frame)
    edge = cmfb_ports["VDD"].y2 + CLEAR
    outline = {cell: view["outline"] for cell, view in views.items()}

    # Step the switch columns out from the CMFB
    right = cmfb_box.x1 - COLUMN_GAP
    column_x = []
    for lower, upper in COLUMNS:
        width = max(outline[spec[1]].width for spec in (lower, upper) if spec)
        left = right - width
        column_x.append(left)
        right = left - COLUMN_GAP
    outer = column_x[-1]

    def frame_at(cell, left, bottom, fy):
        box = outline[cell]
        return Frame(left - box.x1, bottom - box.y1 if fy > 0 else bottom + box.y2, 1, fy)

    # Place the lower switches facing down onto the CMFB's buses
    placed = []
    lower_tops = []
    for index, (lower, upper) in enumerate(COLUMNS):
        if lower is None:
            raise TekalError(f"switch column {index + 1} has no lower switch to tie its upper one to VDD")
        placed.append(Switch(*lower, frame_at(lower[1], column_x[index], edge, -1), "lower", index))
        lower_tops.append(edge + outline[lower[1]].height)

    # Run the upper switches' early phases between the rows, from their innermost column outwards
    down = [index for index, (lower, upper) in enumerate(COLUMNS) if upper and upper[4] in EARLY]
    middle = [bus for phase in EARLY[::2] if any(upper and upper[4] == phase for lower, upper in COLUMNS)
              for bus in (phase, phase + "B")]
    middle_y = {}
    if down:
        base = max(lower_tops[min(down):]) + CLEAR + WIRE / 2
        middle_y = {bus: base + index * BUS_PITCH for index, bus in enumerate(middle)}

    # Place the upper switches, those on an early phase facing down onto it
    for index, (lower, upper) in enumerate(COLUMNS):
        if upper:
            crossed = down and index >= min(down)
            bottom = max(middle_y.values()) + WIRE / 2 + CLEAR if crossed else lower_tops[index] + ROW_GAP
            fy = -1 if upper[4] in EARLY else 1
            placed.append(Switch(*upper, frame_at(upper[1], column_x[index], bottom, fy), "upper", index))
    placed += [Switch(n_name(item.name), item.cell, n_net(item.a), n_net(item.b), item.phase, item.frame.mirrored(),
                      item.row, item.column) for item in list(placed)]

    # Place the parking row under the CMFB's buses, SKC on the axis
    lower_buses = {bus: cmfb_ports[bus] for bus in LOWER_BUSES}
    park_y = {bus: lower_buses["P2B"].cy - (index + 1) * BUS_PITCH for index, bus in enumerate(PARK_BUSES)}
    park_half = outline["tgate_cm"].y2
    park_centre = min(park_y.values()) - WIRE / 2 - CLEAR - park_half
    park_width = outline["tgate_cm"].width
    parked = []
    x = -park_width / 2
    centre_frame = Frame(x, park_centre, 1, 1)
    for name, a, b in reversed(PARKING):
        x -= PARK_GAP + park_width
        frame = Frame(x, park_centre, 1, 1)
        parked.append(Switch(name, "tgate_cm", a, b, "PARK", frame))
        parked.append(Switch(n_name(name), "tgate_cm", n_net(a), n_net(b), "PARK", frame.mirrored()))
    parked.append(Switch(CENTRE[0], "tgate_cm", CENTRE[1], CENTRE[2], "PARK", centre_frame))
    park_bottom = park_centre - park_half

    # Hang the OTA below the parking row, turned so that OUTP and its inputs face up and left
    ota_box_own = amplifier.bbox()
    ota_frame = Frame(0.0, park_bottom - OTA_GAP + ota_box_own.y1, -1, -1)
    ota_box = ota_frame.rect(ota_box_own)
    ota_ports = labels(amplifier, ota_frame)
    obstacles(amplifier, ota_frame)

    # Stack the upper buses above the CMFB and the upper switches, then the channel, then the caparray
    tops = [item.frame.rect(outline[item.cell]).y2 for item in placed]
    first_bus = max(max(tops) + CLEAR, cmfb_box.y2 + CMFB_CLEAR) + WIRE / 2
    upper_y = {bus: first_bus + index * BUS_PITCH for index, bus in enumerate(UPPER_BUSES)}
    first_track = max(upper_y.values()) + BUS_PITCH
    track_y = {}
    for index, nets in enumerate(CHANNEL):
        for net in nets:
            track_y[net] = first_track + index * TRACK_PITCH
    array_box_own = array.bbox()
    floor = min(rect.y1 for layer, rect in array.labels.values() if layer == "metal3")
    array_frame = Frame(-array_box_own.width / 2 - array_box_own.x1,
                        max(track_y.values()) + WIRE / 2 + CAP_CLEAR - floor, 1, 1)
    array_box = array_frame.rect(array_box_own)
    array_ports = labels(array, array_frame)
    obstacles(array, array_frame)
    for net in ("SUMP", "SUMN", "INTP", "INTN"):
        wiring.note("metal3", array_ports[PLATES[net]], net)
    wiring.note("outline", array_box, "caparray")

    def port(item, name):
        return item.frame.rect(views[item.cell]["labels"][name])

    # Sort the gates by the stack that carries their phase
    stubs = {}
    for item in placed:
        stack = "lower" if item.row == "lower" else "middle" if item.frame.fy < 0 else "upper"
        for name, suffix in (("CLK", ""), ("CLKB", "B")):
            stubs.setdefault((stack, item.phase + suffix), []).append((item, name))
    carried = {"lower": LOWER_BUSES + EARLY, "middle": tuple(middle), "upper": UPPER_BUSES}
    for (stack, bus), gates in stubs.items():
        if bus not in carried[stack]:
            raise TekalError(f"{gates[0][0].name} takes {bus}, which the {stack} buses do not carry")

    def gate_x(stack, bus):
        if (stack, bus) not in stubs:
            raise TekalError(f"{bus} drives no gate in the {stack} row")
        return [abs(port(item, name).cx) for item, name in stubs[(stack, bus)]]

    def reach(stack, bus):
        return max(gate_x(stack, bus)) + PAD / 2

    def inner(stack, bus):
        return min(gate_x(stack, bus)) - PAD / 2

    # Give each early bus a link past the outer column, and a row above the caparray
    early = [bus for bus in EARLY if ("lower", bus) in stubs or ("middle", bus) in stubs]
    link_x = {bus: outer - LINK_OFFSET - index * LINK_PITCH for index, bus in enumerate(early)}
    top_y = {bus: array_box.y2 + CLEAR + WIRE / 2 + index * BUS_PITCH for index, bus in enumerate(early)}

    # Outline the ring: the band of switches under the caparray, and a waist around the OTA
    side = max(-min(link_x.values()) + WIRE / 2, -array_box.x1, -cmfb_box.x1) + RING_CLEAR
    top = max([array_box.y2] + [y + WIRE / 2 for y in top_y.values()]) + RING_CLEAR
    shoulder = min(lower_buses["P2B"].y1, min(item.frame.rect(outline[item.cell]).y1 for item in placed)) - CMFB_CLEAR
    waist = max(WAIST, -min(item.frame.rect(outline[item.cell]).x1 for item in parked) + RING_CLEAR)
    bottom = ota_box.y1 - RING_CLEAR
    ring = ring_edges([(-side, top), (side, top), (side, shoulder), (waist, shoulder), (waist, bottom),
                       (-waist, bottom), (-waist, shoulder), (-side, shoulder)])

    # Place every part
    script.comment("Place the CMFB, the OTA and the caparray on the axis")
    script.instance(feedback.cell, "XCMFB", cmfb_frame.x, cmfb_frame.y, cmfb_frame.orientation)
    script.instance(amplifier.cell, "XOTA", ota_frame.x, ota_frame.y, ota_frame.orientation)
    script.instance(array.cell, "XCAP", array_frame.x, array_frame.y, array_frame.orientation)
    script.comment("Place the switches, the N half mirrored about the axis")
    for item in placed + parked:
        frame = item.frame
        script.instance(switches[item.cell].cell, f"X{item.name}", frame.x, frame.y, frame.orientation)

    # Run each phase bus out to the farthest gate it drives, and PARK across the parking row
    script.comment("Run the phase buses out to their gates")
    buses = {}
    for bus, rect in lower_buses.items():
        span = max(rect.x2, -rect.x1, reach("lower", bus) if ("lower", bus) in stubs else 0.0)
        buses[bus] = Rect(-span, rect.y1, span, rect.y2)
        wiring.paint("metal3", buses[bus], bus)
    park_reach = max(abs(port(item, gate).cx) for item in parked for gate in ("CLK", "CLKB")) + PAD / 2
    for bus, y in park_y.items():
        buses[bus] = row(y, -park_reach, park_reach)
        wiring.paint("metal3", buses[bus], bus)
    for bus, y in upper_y.items():
        span = reach("upper", bus)
        buses[bus] = row(y, -span, span)
        wiring.paint("metal3", buses[bus], bus)

    # Lay each lower early bus on the row of a CMFB bus that ends short of it, each upper one between the rows
    script.comment("Run the early phase buses from their gates out to the links")
    free = list(LOWER_BUSES)
    for bus in early:
        if ("lower", bus) in stubs and ("middle", bus) in stubs:
            raise TekalError(f"{bus} drives gates in both rows, which its one link can't serve")
        if ("lower", bus) in stubs:
            start = inner("lower", bus)
            shared = next((other for other in free if buses[other].x2 + CLEAR <= start), None)
            if shared is None:
                raise TekalError(f"no row of the CMFB's buses ends short of {bus} at x = {start:g} um")
            free.remove(shared)
            y = buses[shared].cy
        else:
            start, y = inner("middle", bus), middle_y[bus]
        buses[bus] = row(y, link_x[bus] - PAD / 2, -start)
        for piece in (buses[bus], mirror_rect(buses[bus])):
            wiring.paint("metal3", piece, bus)

    # Join every gate to its bus on Metal2
    for (stack, bus), gates in stubs.items():
        for item, name in gates:
            stub, y = port(item, name), buses[bus].cy
            wiring.paint("metal2", Rect(stub.x1, min(y, stub.y1), stub.x2, max(y, stub.y2)), bus)
            wiring.paint("metal2", cut(stub.cx, y, PAD), bus)
            script.paint("via2", cut(stub.cx, y))
    for item in parked:
        for name, suffix in (("CLK", ""), ("CLKB", "B")):
            stub, y = port(item, name), buses[item.phase + suffix].cy
            script.paint("metal2", Rect(stub.x1, min(y, stub.y1), stub.x2, max(y, stub.y2)))
            script.paint("metal2", cut(stub.cx, y, PAD))
            script.paint("via2", cut(stub.cx, y))

    # Join the halves of each early bus above the caparray, so that no early line crosses a summing node
    script.comment("Join the halves of each early phase bus above the caparray")
    tops = {}
    for bus in early:
        x, y = link_x[bus], buses[bus].cy
        for here in (x, -x):
            if not wiring.clear(here, y - CAP, top_y[bus] + WIRE / 2, bus):
                raise TekalError(f"the link of {bus} past the outer column would cross another run")
            script.paint("via3", cut(here, y))
            wiring.paint("metal4", column(here, y - CAP, top_y[bus] + WIRE / 2), bus)
        tops[bus] = row(top_y[bus], x - WIRE / 2, -x + WIRE / 2)
        if any(overlaps(tops[bus].grown(0, SPACE), rect) for rect, net in wiring.blocks if net != bus):
            raise TekalError(f"the row of {bus} above the caparray would cross another run")
        wiring.paint("metal4", tops[bus], bus)

    # Tie the lower and parking rows' n-well rings to the VDD rail, and each upper switch's to the one below it
    script.comment("Tie the switches' n-well rings to VDD")
    vdd = Rect(outer, cmfb_ports["VDD"].y1, -outer, cmfb_ports["VDD"].y2)
    script.paint("metal1", vdd)
    for item in [item for item in placed if item.row == "lower"] + parked:
        well_tap = item.frame.rect(views[item.cell]["ring"])
        x = item.frame.x + item.frame.fx * (views[item.cell]["ring"].cx + PAD)
        if well_tap.y1 > vdd.y2:
            script.paint("metal1", Rect(x - PAD / 2, vdd.y2 - ENCLOSURE, x + PAD / 2, well_tap.y1 + TAP))
        else:
            script.paint("metal1", Rect(x - PAD / 2, well_tap.y2 - TAP, x + PAD / 2, vdd.y1 + ENCLOSURE))
    by_column = {}
    for item in placed:
        by_column.setdefault((item.column, item.frame.fx), []).append(item)
    for stack in by_column.values():
        rows = {item.row: item for item in stack}
        if "upper" in rows:
            below, above = port(rows["lower"], "VDD"), port(rows["upper"], "VDD")
            lower_ring = rows["lower"].frame.rect(views[rows["lower"].cell]["ring"])
            upper_ring = rows["upper"].frame.rect(views[rows["upper"].cell]["ring"])
            script.paint("metal1", Rect(max(below.x1, above.x1), lower_ring.y2 - TAP, min(below.x2, above.x2),
                                        upper_ring.y1 + TAP))

    # Drop the terminals of each column to their channel tracks or caparray buses
    script.comment("Run the switch terminals up to the channel and the caparray buses on Metal4")

    def target(net):
        if net in track_y:
            return track_y[net]
        return array_ports[PLATES[net]].cy

    points = {net: [] for net in track_y}
    reaches = {}
    for stack in sorted(by_column.values(), key=lambda stack: stack[0].frame.x):
        if stack[0].frame.fx < 0:
            continue
        terminals = {}
        for item in stack:
            for name, net in (("A", item.a), ("B", item.b)):
                terminals.setdefault(net, []).append(port(item, name))
        mirror_stack = by_column[(stack[0].column, -1)]
        mirror_terminals = {}
        for item in mirror_stack:
            for name, net in (("A", item.a), ("B", item.b)):
                mirror_terminals.setdefault(net, []).append(port(item, name))
        for net, straps in sorted(terminals.items(), key=lambda pair: min(rect.cy for rect in pair[1])):
            low = max(rect.x1 for rect in straps) + WIRE / 2
            high = min(rect.x2 for rect in straps) - WIRE / 2
            if low > high:
                raise TekalError(f"the {net} terminals of one column do not line up")
            mirrored = n_net(net)
            ys = [rect.cy for rect in straps]
            goal = (target(net), target(mirrored))
            y1, y2 = min(ys) - CAP, max(goal) + CAP
            x = wiring.free_x(high, low, high, y1, y2, (net, mirrored), f"{net} and {mirrored}")
            # Run both halves to the farther target, so that a pair on different tracks still mirrors
            for sign, name, ys_here in ((1, net, ys), (-1, mirrored, [rect.cy for rect in mirror_terminals[mirrored]])):
                here = sign * x
                wiring.run(here, ys_here + [target(name)], name, extra=goal)
                if name in points:
                    points[name].append(here)
                else:
                    reaches.setdefault(name, []).append(here)

    # Lengthen caparray buses that end short of a drop
    script.comment("Lengthen the caparray buses to the drops")
    for net, xs in sorted(reaches.items()):
        bus = array_ports[PLATES[net]]
        low, high = min(xs + [bus.x1 + PAD]) - PAD, max(xs + [bus.x2 - PAD]) + PAD
        if low < bus.x1 or high > bus.x2:
            wiring.paint("metal3", Rect(low, bus.y1, high, bus.y2), net)

    # Bring VCM from the CMFB's track up to the channel, just outside its capacitors
    script.comment("Join the CMFB's VCM track to the channel")
    vcm_track = cmfb_ports["VCM"]
    caps = [cmfb_frame.rect(device.bbox) for device in feedback.devices if device.view.gencell == "cap_cmim"]
    cap_edge = min(rect.x1 for rect in caps)
    x_vcm = wiring.free_x(cap_edge, -waist + WIRE, cap_edge, vcm_track.cy - CAP, track_y["VCM"] + CAP,
                          ("VCM", "VCM"), "VCM beside the CMFB")
    for x in (x_vcm, -x_vcm):
        end = vcm_track.x1 if x < 0 else vcm_track.x2
        script.paint("metal3", Rect(min(x - PAD / 2, end), vcm_track.y1, max(x + PAD / 2, end), vcm_track.y2))
        wiring.run(x, (vcm_track.cy, track_y["VCM"]), "VCM")
        points["VCM"].append(x)

    # Run the channel tracks
    script.comment("Run the channel tracks")
    channel = {}
    for net, xs in points.items():
        if not xs:
            continue
        low, high = min(xs) - PAD / 2, max(xs) + PAD / 2
        if high - low < SHORTEST_TRACK:
            middle = (low + high) / 2
            low, high = middle - SHORTEST_TRACK / 2, middle + SHORTEST_TRACK / 2
        if net == "VSS":
            high = side - RING_CLEAR / 2
        channel[net] = row(track_y[net], low, high)
        script.paint("metal3", channel[net])

    # Tie the VSS track to the ring on the right
    vss_end = channel["VSS"]
    x = vss_end.x2 - PAD / 2
    script.paint("via2", cut(x, vss_end.cy))
    script.paint("metal2", cut(x, vss_end.cy, PAD + 0.1))
    script.paint("via1", cut(x, vss_end.cy))
    script.paint("metal1", Rect(x - PAD / 2, vss_end.cy - PAD / 2, side + RING / 2, vss_end.cy + PAD / 2))

    # Carry the summing nodes from the caparray down the waist to the OTA inputs
    script.comment("Carry SUMP and SUMN from the caparray down the waist to the OTA inputs")
    sum_bus = array_ports[PLATES["SUMP"]]
    x_sum = wiring.free_x(-waist + RING_CLEAR, max(-waist + WIRE, sum_bus.x1 + PAD), min(x_vcm, sum_bus.x2 - PAD),
                          min(ota_ports["INN"].cy, ota_ports["INP"].cy) - CAP, sum_bus.cy + CAP, ("SUMP", "SUMN"),
                          "SUMP and SUMN")
    ends = {}
    spines = {"SUMP": x_sum, "SUMN": -x_sum}
    depths = (ota_ports["INN"].cy, ota_ports["INP"].cy)
    for net, ota_port in (("SUMP", "INN"), ("SUMN", "INP")):
        x = spines[net]
        track = ota_ports[ota_port]
        ends[net] = Rect(min(track.x1, x - PAD / 2), track.y1, max(track.x2, x + PAD / 2), track.y2)
        wiring.paint("metal3", ends[net], net)
        wiring.run(x, (array_ports[PLATES[net]].cy, track.cy), net, extra=depths)

    # Bring VDD down to the OTA's n-tap ring on both sides
    script.comment("Bring VDD down to the OTA's n-well ring")
    vdd_label = amplifier.labels["VDD"][1]
    strips = [rect for rect in amplifier.shapes.get("metal1", [])
              if abs(rect.x2 - vdd_label.x2) < 1e-6 and rect.height > STRIP]
    if not strips:
        raise TekalError("ota.toml: the OTA's n-tap ring has no side strip")
    strip = ota_frame.rect(max(strips, key=lambda rect: rect.height))
    for sign in (1, -1):
        x = sign * strip.cx
        landing = strip.cy
        if not wiring.clear(x, landing - CAP, vdd.cy + CAP, "VDD"):
            raise TekalError("the VDD run to the OTA would cross another run")
        for y in (vdd.cy, landing):
            script.paint("via1", cut(x, y))
            script.paint("metal2", cut(x, y, PAD))
            script.paint("via2", cut(x, y))
            script.paint("metal3", cut(x, y, PAD))
        wiring.run(x, (vdd.cy, landing), "VDD")

    # Carry the outputs from the OTA up to the CMFB's OUT tracks
    script.comment("Carry OUTP and OUTN from the OTA up to the CMFB")
    out_p = cmfb_ports["OUTP"]
    low = max(out_p.x1, -cmfb_ports["OUTN"].x2) + WIRE
    high = min(out_p.x2, -cmfb_ports["OUTN"].x1) - WIRE
    depth = ota_ports["OUTP"].cy
    x_out = wiring.free_x(high, low, high, depth - CAP, out_p.cy + CAP, ("OUTP", "OUTN"), "OUTP and OUTN")
    for net, x in (("OUTP", x_out), ("OUTN", -x_out)):
        track = ota_ports[net]
        ends[net] = Rect(min(track.x1, x - PAD / 2), track.y1, max(track.x2, x + PAD / 2), track.y2)
        wiring.paint("metal3", ends[net], net)
        wiring.run(x, (track.cy, cmfb_ports[net].cy), net)
        spines[net] = x

    # Join the parking switches to the runs beside them
    script.comment("Join the parking switches")

    def land(item, name, x):
        """A Via3 onto a terminal strap at x, lengthening the strap on Metal3 when it ends short of x."""
        strap = port(item, name)
        if not strap.x1 + WIRE / 2 <= x <= strap.x2 - WIRE / 2:
            wiring.paint("metal3", Rect(min(strap.x2, x - PAD / 2), strap.y1, max(strap.x1, x + PAD / 2), strap.y2),
                         item.a if name == "A" else item.b)
        script.paint("via3", cut(x, strap.cy))

    for item in parked:
        if item.name != CENTRE[0]:
            land(item, "A", spines[item.a])

    # Drop VCM from the CMFB's track to the parking switches' other terminal
    for item in parked:
        if item.frame.fx < 0 or item.name == CENTRE[0]:
            continue
        strap = port(item, "B")
        mirror = next(other for other in parked if other.name == n_name(item.name))
        x = wiring.free_x(strap.cx, max(strap.x1, vcm_track.x1) + WIRE / 2, min(strap.x2, vcm_track.x2) - WIRE / 2,
                          strap.cy - CAP, vcm_track.cy + CAP, ("VCM", "VCM"), f"VCM to {item.name}")
        for other, here in ((item, x), (mirror, -x)):
            wiring.run(here, (port(other, "B").cy, vcm_track.cy), "VCM")

    # Join VCMB between the CMFB, the OTA and SKC, and CMC straight down the axis
    script.comment("Join VCMB and CMC between the CMFB, SKC and the OTA")
    centre = next(item for item in parked if item.name == CENTRE[0])
    tracks = (cmfb_ports["VCMB"], ota_ports["VCMB"])
    low = max(max(track.x1 for track in tracks), -min(track.x2 for track in tracks)) + WIRE / 2
    high = min(min(track.x2 for track in tracks), -max(track.x1 for track in tracks), 0.0) - WIRE / 2
    strap_a = port(centre, "A")
    x_vcmb = wiring.free_x(strap_a.x1 - PAD, low, high, ota_ports["VCMB"].cy - CAP, cmfb_ports["VCMB"].cy + CAP,
                           ("VCMB", "VCMB"), "VCMB")
    for x in (x_vcmb, -x_vcmb):
        wiring.run(x, (ota_ports["VCMB"].cy, cmfb_ports["VCMB"].cy), "VCMB")
    land(centre, "A", x_vcmb)
    cmc_top = cmfb_ports["CMC"]
    if not wiring.clear(0.0, ota_ports["CMC"].cy - CAP, cmc_top.y1 - CAP, "CMC"):
        raise TekalError("the CMC run down the axis would cross another run")
    wiring.run(0.0, (ota_ports["CMC"].cy, port(centre, "B").cy), "CMC", extra=(cmc_top.cy,))

    # Refuse a layout where an early phase line crosses a summing node or a C_int plate
    found = crossings(wiring.nets)
    if found:
        line, layer, net, rect = found[0]
        raise TekalError(f"{len(found)} crossings of the early phase lines, the first {line} on {layer} "
                         f"over {net} at ({rect.cx:.3f}, {rect.cy:.3f}) um")

    # Tie the OTA's VSS ring to the waist of the guard ring
    script.comment("Tie the OTA's VSS ring and the caparray's dummies to the guard ring")
    vss_label = amplifier.labels["VSS"][1]
    sides = [rect for rect in amplifier.shapes.get("metal1", [])
             if abs(rect.x2 - vss_label.x2) < 1e-6 and rect.height > STRIP]
    if not sides:
        raise TekalError("ota.toml: the OTA's VSS ring has no side strip")
    wall = ota_frame.rect(max(sides, key=lambda rect: rect.height))
    for fraction in (0.25, 0.75):
        y = wall.y1 + fraction * wall.height
        for sign in (1, -1):
            inner = wall if sign < 0 else mirror_rect(wall)
            near = inner.x2 if sign < 0 else inner.x1
            script.paint("metal1", Rect(min(near, sign * waist), y - STRAP / 2, max(near, sign * waist), y + STRAP / 2))

    # Drop the caparray's dummy plates from Metal5 to the top of the ring
    dummies = array_ports["VSS"]
    steps = (("via4", "metal4"), ("via3", "metal3"), ("via2", "metal2"), ("via1", "metal1"))
    for sign in (1, -1):
        x, y = sign * dummies.cx, dummies.cy
        for index, (via, metal) in enumerate(steps):
            here = x + sign * (index - 1.5) * STACK_PITCH
            script.paint(via, cut(here, y))
            script.paint(metal, row(y, here - sign * STACK_PITCH / 2, here + sign * 1.5 * STACK_PITCH, STACK_PITCH))
        script.paint("metal1", Rect(here - STACK_PITCH / 2, y - STACK_PITCH / 2, here + STACK_PITCH / 2, top + RING / 2))

    # Draw the guard ring, the cell's only substrate tie
    script.comment("Draw the guard ring: p+ tap diffusion, contacts and Metal1 all the way round")
    draw_guard_ring(script, ring)

    # Label the ports on metal in schematic order
    script.comment("Label the ports on metal")
    places = {
        "OUTP": ("metal3", ends["OUTP"]), "OUTN": ("metal3", ends["OUTN"]),
        "SUMP": ("metal3", ends["SUMP"]), "SUMN": ("metal3", ends["SUMN"]),
        "INTP": ("metal3", array_ports["CINTP_B"]), "INTN": ("metal3", array_ports["CINTN_B"]),
        "VDD": ("metal1", vdd), "VSS": ("metal1", ring[0]),
    }
    for net in ("CMC", "VCMB", "IBIAS", "PD"):
        places[net] = ("metal3", ota_ports[net])
    for net, rect in channel.items():
        if net != "VSS":
            places[net] = ("metal3", rect)
    for bus, rect in buses.items():
        places[bus] = ("metal3", rect)
    for bus, rect in tops.items():
        places[bus] = ("metal4", rect)
    for name in PORTS:
        if name not in places:
            raise TekalError(f"port {name} has no wire to label")
        layer, rect = places[name]
        if name in ("INTP", "INTN", "CMC", "VCMB", "IBIAS", "PD"):
            script.paint(layer, rect)
        script.port(name, layer, rect)
    script.nets = wiring.nets
    return script
