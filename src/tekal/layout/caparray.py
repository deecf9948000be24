# Integrator capacitor array layout

from tekal.errors import TekalError
from tekal.layout.capunit import unit_parameters
from tekal.layout.magic import cut, probe, Rect, Script

# One side's 4 x 4 block, bottom row first (R = C_ref, I = C_in, T = C_int)
PATTERN = ("RTTT", "TIRT", "TRIT", "TTTR")
ROLES = {"R": "CREF", "I": "CIN", "T": "CINT"}
COUNTS = {"CIN": 2, "CREF": 4, "CINT": 10}
SIDES = ("P", "N")
ROWS, COLUMNS = 6, 10
PORTS = [f"{role}{side}_{plate}" for side in SIDES for role in ("CIN", "CREF", "CINT") for plate in "TB"] + ["VSS"]

# Channel tracks from the far side of the channel to the unit, and buses from the array down. A driven
# (bottom) plate sits beside its own top plate or another driven plate only, never beside another
# capacitor's top plate, whose coupling would move charge between C_in and C_ref every period.
TRACK_ORDER = ("CINT_T", "CINT_B", "CREF_B", "CREF_T", "CIN_T", "CIN_B")
BUS_ORDER = ("CIN_B", "CREF_B", "CINT_B", "CIN_T", "CREF_T", "CINT_T")

# Length by which C_in's tracks run on past the higher of their two stubs: -0.5 um read C_in/C_ref over a
# period of 0.49998 (P) and 0.50005 (N) at typical on the extracted integrator, and each 0.5 um moves it
# by about 0.09 %
RATIO_TRIM_UM = -0.5

CHANNEL = 5.0
ROW_GAP = 0.38
TRACK_PITCH = 0.5
TRACK_WIDTH = 0.25
CUT = 0.2
TOP_CUT = 0.62
ENCLOSURE = 0.1
OVERLAP = 0.5
STUB = 0.6
STUB_RISE = 1.6
BUS_GAP = 1.0
BUS_PITCH = 0.8
BUS_WIDTH = 0.4
BUS_OVERHANG = 0.3

# Keep the first track 1.7 um into its channel, so that its 1.64 um TopMetal1
# landing stays the TopMetal1 space (1.64 um) away from the neighbouring top plate.
TRACK_FIRST = 1.7
TOP_WIDTH = 1.64
TOP_INSET = 0.7
BRIDGE_TOP = 2.0
BRIDGE_BOTTOM = 3.0


def floorplan():
    """Map (row, column) of the whole array to (side, role), with side None for a dummy."""
    plan = {}
    for row in range(ROWS):
        for column in range(COLUMNS):
            plan[row, column] = (None, "DUM")
    for row, line in enumerate(PATTERN):
        for index, letter in enumerate(line):
            role = ROLES[letter]
            plan[row + 1, index + 1] = ("P", role)
            plan[row + 1, 2 * len(line) - index] = ("N", role)
    return plan


def generic(net):
    """A plate's net without its side: CINP_T is CIN_T."""
    role, plate = net.split("_")
    return f"{role[:-1]}_{plate}"


def capacitor(role):
    """CIN, CREF or CINT for a role with or without its side, as CINTP or CREF."""
    return next(name for name in ("CINT", "CREF", "CIN") if role.startswith(name))


def stray_pairs(order):
    """Neighbours in an order of plate nets where the driven plate of C_in or C_ref lies beside the other's top plate.

    C_int's plates may lie beside either: charge into SUMP returns in the next phase, and INTP is the OTA's output."""
    found = []
    for first, second in zip(order, order[1:]):
        for driven, other in ((first, second), (second, first)):
            role, plate = driven.rsplit("_", 1)
            other_role, other_plate = other.rsplit("_", 1)
            switched = {capacitor(role), capacitor(other_role)} == {"CIN", "CREF"}
            if plate == "B" and other_plate == "T" and switched:
                found.append((driven, other))
    return found


def origin(row, column, size):
    """The lower-left corner of a unit's fixed box; every column but the first has a channel on its left."""
    return column * (size + CHANNEL), row * (size + ROW_GAP)



def build(sizes, cache):
    """Write the Tcl of the caparray cell: both sides' C_in, C_ref and C_int in a dummy ring."""
    view = probe("cap_cmim", unit_parameters(sizes), cache)
    size = view.bbox.width
    script = Script("caparray", "Integrator capacitor array")
    plan = floorplan()

    # Place the units
    script.comment("Place the units, dummies included")
    units = {}
    for (row, column), (side, role) in sorted(plan.items()):
        x, y = origin(row, column, size)
        name = f"d_{row}_{column}" if side is None else f"c_{role.lower()}{side.lower()}_{row}_{column}"
        units[row, column] = script.place(view, name, x, y)

    def plates(row, column):
        unit = units[row, column]
        return unit.terminal("C1", ["mimcapcontact"]), unit.terminal("C2", ["metal5"])

    # Assign tracks in each active column's channel, outside the P columns and mirrored for the N columns
    tracks = {}
    facing = {}
    for column in range(1, COLUMNS - 1):
        nets = set()
        for row in range(ROWS):
            side, role = plan[row, column]
            if side is not None:
                nets |= {f"{role}{side}_T", f"{role}{side}_B"}
                facing[column] = -1 if side == "P" else 1
        box = units[0, column].bbox
        order = sorted(nets, key=lambda net: TRACK_ORDER.index(generic(net)))
        if stray_pairs(order):
            raise TekalError(f"column {column}: the tracks put {' and '.join(stray_pairs(order)[0])} side by side")
        for index, net in enumerate(order):
            if facing[column] < 0:
                tracks[column, net] = box.x1 - CHANNEL + TRACK_FIRST + index * TRACK_PITCH
            else:
                tracks[column, net] = box.x2 + CHANNEL - TRACK_FIRST - index * TRACK_PITCH

    # Bring each active unit's plates into its channel
    script.comment("Bring the plates out on stubs and drop them to Metal4")
    reach = {}
    for (row, column), (side, role) in sorted(plan.items()):
        if side is None:
            continue
        top, plate = plates(row, column)
        top_net, bottom_net = f"{role}{side}_T", f"{role}{side}_B"
        top_x, bottom_x = tracks[column, top_net], tracks[column, bottom_net]

        # Drop the top plate through TopVia1, then Via4 just below it
        drop_y = top.y2 - TOP_INSET - TOP_WIDTH / 2
        via_y = drop_y - TOP_CUT / 2 - CUT / 2 - 0.2
        inner = top.x1 + OVERLAP if facing[column] < 0 else top.x2 - OVERLAP
        script.paint("metal6", Rect(min(top_x - TOP_WIDTH / 2, inner), drop_y - TOP_WIDTH / 2,
                                    max(top_x + TOP_WIDTH / 2, inner), drop_y + TOP_WIDTH / 2))
        script.paint("metal5", Rect(top_x - TOP_CUT / 2, via_y - CUT / 2 - ENCLOSURE, top_x + TOP_CUT / 2, drop_y + TOP_CUT / 2))
        script.paint("via5", cut(top_x, drop_y, TOP_CUT))
        script.paint("via4", cut(top_x, via_y))
        reach[column, top_net] = max(reach.get((column, top_net), via_y), via_y)

        # Drop the bottom plate through Via4
        stub_y = plate.y1 + STUB_RISE + STUB / 2
        inner = plate.x1 + OVERLAP if facing[column] < 0 else plate.x2 - OVERLAP
        script.paint("metal5", Rect(min(bottom_x - CUT / 2 - ENCLOSURE, inner), stub_y - STUB / 2,
                                    max(bottom_x + CUT / 2 + ENCLOSURE, inner), stub_y + STUB / 2))
        script.paint("via4", cut(bottom_x, stub_y))
        reach[column, bottom_net] = max(reach.get((column, bottom_net), stub_y), stub_y)

    # Run C_in's two tracks on past its upper unit, where they pass only C_int and the dummies, so that
    # their coupling brings C_in/C_ref over a period to 1/2; a negative trim stops the lower track short
    # of the higher one, but never below its own stub
    for side in SIDES:
        column = max((place for place, (where, role) in plan.items() if where == side and role == "CIN"))[1]
        nets = (f"CIN{side}_T", f"CIN{side}_B")
        top = max(reach[column, net] for net in nets) + RATIO_TRIM_UM
        for net in nets:
            reach[column, net] = max(reach[column, net], top)

    # Run the tracks down to one Metal3 bus per net, the two sides' buses on shared levels
    script.comment("Run the Metal4 tracks down to the Metal3 buses")
    floor = min(unit.bbox.y1 for unit in units.values())
    if stray_pairs(BUS_ORDER):
        raise TekalError(f"the buses put {' and '.join(stray_pairs(BUS_ORDER)[0])} side by side")
    buses = {}
    for net in PORTS[:-1]:
        centre = floor - BUS_GAP - BUS_WIDTH / 2 - BUS_ORDER.index(generic(net)) * BUS_PITCH
        xs = [x for (column, name), x in tracks.items() if name == net]
        buses[net] = Rect(min(xs) - BUS_OVERHANG, centre - BUS_WIDTH / 2, max(xs) + BUS_OVERHANG, centre + BUS_WIDTH / 2)
    for (column, net), x in sorted(tracks.items()):
        bus = buses[net]
        script.paint("metal4", Rect(x - TRACK_WIDTH / 2, bus.y1, x + TRACK_WIDTH / 2, reach[column, net] + CUT / 2 + ENCLOSURE))
        script.paint("via3", cut(x, bus.cy))
    for net, bus in buses.items():
        script.paint("metal3", bus)

    # Bridge the dummy ring on Metal5 and TopMetal1
    script.comment("Bridge the dummy ring plates on Metal5 and TopMetal1")
    pairs = [((row, column), (row, column + 1)) for row in (0, ROWS - 1) for column in range(COLUMNS - 1)]
    pairs += [((row, column), (row + 1, column)) for column in (0, COLUMNS - 1) for row in range(ROWS - 1)]
    for first, second in pairs:
        (top_a, plate_a), (top_b, plate_b) = plates(*first), plates(*second)
        if first[0] == second[0]:
            script.paint("metal5", Rect(plate_a.x2 - OVERLAP, plate_a.cy - BRIDGE_BOTTOM / 2,
                                        plate_b.x1 + OVERLAP, plate_a.cy + BRIDGE_BOTTOM / 2))
            script.paint("metal6", Rect(top_a.x2 - OVERLAP, top_a.cy - BRIDGE_TOP / 2,
                                        top_b.x1 + OVERLAP, top_a.cy + BRIDGE_TOP / 2))
        else:
            script.paint("metal5", Rect(plate_a.cx - BRIDGE_BOTTOM / 2, plate_a.y2 - OVERLAP,
                                        plate_a.cx + BRIDGE_BOTTOM / 2, plate_b.y1 + OVERLAP))
            script.paint("metal6", Rect(top_a.cx - BRIDGE_TOP / 2, top_a.y2 - OVERLAP,
                                        top_a.cx + BRIDGE_TOP / 2, top_b.y1 + OVERLAP))

    # Join the ring's two plates in the top-left gap
    script.comment("Join the ring's plates with a TopVia1")
    (top_a, plate_a), (top_b, plate_b) = plates(ROWS - 1, 0), plates(ROWS - 1, 1)
    join_x, join_y = (plate_a.x2 + plate_b.x1) / 2, plate_a.cy
    script.paint("via5", cut(join_x, join_y, TOP_CUT))
    ring = Rect(plate_a.x2, join_y + TOP_CUT, plate_b.x1, join_y + BRIDGE_BOTTOM / 2)

    # Label the ports
    script.comment("Label the ports on metal")
    for net in PORTS[:-1]:
        script.port(net, "metal3", buses[net])
    script.port("VSS", "metal5", ring)
    return script
