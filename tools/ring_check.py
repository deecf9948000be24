# Substrate-tap ring check

import argparse
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db

# Layers of the kit's KLayout layer properties, the same numbers as the layer definitions of its KLayout LVS deck
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

# Gaps up to twice this reach are closed to find where the ring is broken
GAP_REACH_UM = 2.5


class RingError(Exception):
    pass


def flat(layout, cell, layer):
    """The cell's shapes on one layer, flattened over the hierarchy and merged."""
    index = layout.find_layer(*layer)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
    region.min_coherence = True
    return region.merged()


def where(box, dbu):
    """A box as its centre and size in microns."""
    box = box.to_dtype(dbu)
    return f"({box.center().x:.2f}, {box.center().y:.2f}) um, {box.width():.2f} x {box.height():.2f} um"


def read(gds, name):
    """The layout and its one top cell, which must be called name."""
    path = Path(gds)
    if not path.is_file():
        raise RingError("no such file")
    if path.stat().st_size == 0:
        raise RingError("the file is empty")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RingError(f"unreadable: {error}") from None
    tops = [cell.name for cell in layout.top_cells()]
    if tops != [name]:
        raise RingError(f"the top cells are {tops or 'none'}, not {name}")
    return layout, layout.cell(name)


def gap_report(taps, diffusion, metal, dbu):
    """Where closing small gaps in the taps would make a ring, and which layer breaks there."""
    reach = round(GAP_REACH_UM / dbu)
    grown = taps.sized(reach).merged()
    if not any(polygon.holes() for polygon in grown.each()):
        return f"no loop of taps, nor one with a gap of under {2 * GAP_REACH_UM:g} um"
    closed = grown.sized(-reach)

    # Name the corners where two tap shapes only touch
    if (closed - taps).is_empty():
        counts = Counter(point for polygon in taps.each() for point in set(polygon.each_point_hull()))
        points = [f"({point.x * dbu:.2f}, {point.y * dbu:.2f}) um" for point, count in counts.items() if count > 1]
        return "the loop is joined only at corners, at " + "; ".join(points)

    # Name each gap and the layer broken there
    lines = []
    for gap in (closed - taps).each():
        piece = db.Region(gap)
        if (piece - diffusion).is_empty():
            layer = "Metal1"
        elif (piece - metal).is_empty():
            layer = "tap diffusion"
        else:
            layer = "tap diffusion and Metal1"
        lines.append(f"gap in the {layer} at {where(gap.bbox(), dbu)}")
    return "; ".join(lines)


def check(gds, name):
    """Summary of the ring around every device of the cell, or RingError saying why there is none."""
    layout, cell = read(gds, name)
    dbu = layout.dbu
    activ, metal, cont = flat(layout, cell, ACTIV), flat(layout, cell, METAL1), flat(layout, cell, CONT)

    # Find the substrate taps under Metal1
    diffusion = (activ & flat(layout, cell, PSD)) - flat(layout, cell, NWELL)
    taps = diffusion & metal
    if taps.is_empty():
        raise RingError("no substrate tap (Activ with pSD outside NWell) under Metal1")

    # Collect the devices
    gates = flat(layout, cell, GATPOLY) & activ
    capacitors = flat(layout, cell, MIM)
    devices = [("MOS gate", polygon) for polygon in gates.each()]
    devices += [("MIM capacitor", polygon) for polygon in capacitors.each()]
    if not devices:
        raise RingError("no device (GatPoly over Activ, or MIM) in the cell")

    # Take the outermost closed loop as the ring
    loops = [polygon for polygon in taps.each() if polygon.holes()]
    if not loops:
        raise RingError("the substrate taps form no closed ring: " + gap_report(taps, diffusion, metal, dbu))
    ring = max(loops, key=lambda polygon: polygon.bbox().area())
    inside = db.Region(ring).holes()

    # Place every device inside the ring
    outside = [f"{kind} at {where(polygon.bbox(), dbu)}" for kind, polygon in devices
               if db.Region(polygon).not_inside(inside).count()]
    if outside:
        more = f"; and {len(outside) - 10} more" if len(outside) > 10 else ""
        raise RingError(f"{len(outside)} of {len(devices)} devices outside the ring: " + "; ".join(outside[:10]) + more)

    # Require contacts in the ring
    contacts = cont.overlapping(db.Region(ring)).count()
    if contacts == 0:
        raise RingError(f"the ring at {where(ring.bbox(), dbu)} has no Cont")

    # Refuse any other substrate tie
    ties = diffusion.not_interacting(db.Region(ring)).interacting(cont)
    if ties.count():
        spots = "; ".join(where(polygon.bbox(), dbu) for polygon in ties.each())
        raise RingError(f"substrate tie besides the ring at {spots}")

    box = ring.bbox().to_dtype(dbu)
    return (f"ring {box.width():.2f} x {box.height():.2f} um with {contacts} contacts encloses "
            f"{gates.count()} MOS gates and {capacitors.count()} MIM capacitors")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Check that one closed substrate-tap ring on Metal1 encloses every device of a GDS cell.")
    parser.add_argument("gds")
    parser.add_argument("--cell", help="the expected top cell (default: the GDS file's stem)")
    args = parser.parse_args(argv)
    name = args.cell or Path(args.gds).stem

    print(f"ring_check: {args.gds}, cell {name}")
    try:
        summary = check(args.gds, name)
    except RingError as error:
        print(f"ring_check: FAIL {args.gds}: {error}", file=sys.stderr)
        return 1
    print(f"ring_check: PASS {args.gds}: {summary}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
