# Guard-ring check cases

import argparse
import sys
from pathlib import Path

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
MIM = (36, 0)

# Ring from 0 to 20 um on both axes, 0.6 um wide, with pSD 0.2 um past the Activ on each side
RING_UM = 20.0
WIDTH_UM = 0.6
PSD_OVERLAP_UM = 0.2
GAP_UM = 0.17


def box(cell, layout, layer, left, bottom, right, top):
    """Draw one rectangle in microns."""
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def ring(cell, layout, layer, gap=False, grow=0.0):
    """Draw the ring's four sides on a layer, the bottom side cut by GAP_UM at x = 10 um when gap is set."""
    low, high = -grow, RING_UM + grow
    inner, outer = WIDTH_UM + grow, RING_UM - WIDTH_UM - grow
    if gap:
        box(cell, layout, layer, low, low, 10 - GAP_UM / 2, inner)
        box(cell, layout, layer, 10 + GAP_UM / 2, low, high, inner)
    else:
        box(cell, layout, layer, low, low, high, inner)
    box(cell, layout, layer, low, outer, high, high)
    box(cell, layout, layer, low, low, inner, high)
    box(cell, layout, layer, outer, low, high, high)


def contacts(cell, layout):
    """Draw a row of contacts along the top and bottom sides."""
    for step in range(20):
        x = 1.0 + 0.9 * step
        box(cell, layout, CONT, x, 0.22, x + 0.16, 0.38)
        box(cell, layout, CONT, x, RING_UM - 0.38, x + 0.16, RING_UM - 0.22)


def whole_ring(cell, layout, diffusion_gap=False, metal_gap=False):
    """Draw the tap ring with its diffusion, implant, contacts and Metal1."""
    ring(cell, layout, ACTIV, gap=diffusion_gap)
    ring(cell, layout, PSD, grow=PSD_OVERLAP_UM)
    ring(cell, layout, METAL1, gap=metal_gap)
    contacts(cell, layout)


def corner_ring(cell, layout):
    """Draw a tap ring whose right side steps out by its width at y = 10 um, so it closes only at two corners."""
    for layer in (ACTIV, PSD, METAL1):
        box(cell, layout, layer, 0, 0, RING_UM, WIDTH_UM)
        box(cell, layout, layer, 0, RING_UM - WIDTH_UM, RING_UM, RING_UM)
        box(cell, layout, layer, 0, 0, WIDTH_UM, RING_UM)
        box(cell, layout, layer, RING_UM - WIDTH_UM, 0, RING_UM, 10)
        box(cell, layout, layer, RING_UM, 10, RING_UM + WIDTH_UM, RING_UM - WIDTH_UM)
    contacts(cell, layout)


def nmos(layout):
    """A child cell with an NMOS-like device, GatPoly across n+ Activ, 2 um wide and 0.45 um long."""
    cell = layout.create_cell("nmos")
    box(cell, layout, ACTIV, 0, 0, 1.5, 2)
    box(cell, layout, GATPOLY, 0.525, -0.2, 0.975, 2.2)
    return cell


def place(top, child, x, y):
    """Place a child cell with its origin at (x, y) um."""
    top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))


def pmos(cell, layout):
    """Draw a PMOS-like device in its own NWell, which must not count as a tap."""
    box(cell, layout, NWELL, 2, 12, 7, 17)
    box(cell, layout, ACTIV, 3, 13, 5, 15)
    box(cell, layout, PSD, 2.8, 12.8, 5.2, 15.2)
    box(cell, layout, GATPOLY, 3.8, 12.8, 4.2, 15.2)
    box(cell, layout, CONT, 3.2, 13.5, 3.36, 13.66)
    box(cell, layout, METAL1, 3.1, 13.4, 3.46, 13.76)


def mim(cell, layout, x, y):
    """Draw a 5 um square MIM capacitor with its lower left corner at (x, y) um."""
    box(cell, layout, MIM, x, y, x + 5, y + 5)


def draw(name):
    """The layout of one case, with top cell 'ringtest'."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ringtest")

    # Draw the ring as each case wants it
    if name == "gap_diffusion":
        whole_ring(top, layout, diffusion_gap=True)
    elif name == "gap_metal":
        whole_ring(top, layout, metal_gap=True)
    elif name == "metal_only":
        ring(top, layout, METAL1)
    elif name == "no_contacts":
        ring(top, layout, ACTIV)
        ring(top, layout, PSD, grow=PSD_OVERLAP_UM)
        ring(top, layout, METAL1)
    elif name == "corner_only":
        corner_ring(top, layout)
    else:
        whole_ring(top, layout)

    # Place the devices
    if name == "no_devices":
        return layout
    device = nmos(layout)
    if name == "outside":
        place(top, device, 20.2, 8)
    elif name == "inside_outside":
        place(top, device, 8, 8)
        place(top, device, 21, 8)
    elif name == "outside_inside":
        place(top, device, -2.5, 8)
        place(top, device, 8, 8)
    else:
        place(top, device, 8, 8)
    if name == "on_ring":
        mim(top, layout, 19.41 - 5, 2)
    else:
        mim(top, layout, 19.39 - 5, 2)
    pmos(top, layout)

    # Add a second substrate tie inside the ring
    if name == "extra_tie":
        box(top, layout, ACTIV, 10, 10, 11, 11)
        box(top, layout, PSD, 9.8, 9.8, 11.2, 11.2)
        box(top, layout, CONT, 10.42, 10.42, 10.58, 10.58)
        box(top, layout, METAL1, 10.3, 10.3, 10.7, 10.7)
    return layout


CASES = ["whole", "gap_diffusion", "gap_metal", "outside", "on_ring", "inside_outside", "outside_inside",
         "metal_only", "no_contacts", "corner_only", "extra_tie", "no_devices"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the guard-ring check's case GDS files into a folder.")
    parser.add_argument("folder")
    args = parser.parse_args(argv)
    folder = Path(args.folder)
    folder.mkdir(parents=True, exist_ok=True)

    for name in CASES:
        draw(name).write(str(folder / f"{name}.gds"))
        print(f"ring_cases: wrote {name}.gds")

    # Write a GDS cut in half, as an unreadable case
    whole = (folder / "whole.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(whole[: len(whole) // 2])
    print("ring_cases: wrote truncated.gds")
    return 0


if __name__ == "__main__":
    sys.exit(main())
