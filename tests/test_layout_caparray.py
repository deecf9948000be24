# Capacitor array placement

import re
from collections import Counter
from itertools import combinations
from pathlib import Path

import pytest

from tekal.errors import TekalError
from tekal.layout import caparray
from tekal.layout.magic import DeviceView, Rect

ROOT = Path(__file__).resolve().parents[1]

# The 50 fF unit as the kit's generator draws it (w 5.72 l 5.72)
SIZE = 6.92
UNIT = DeviceView(
    "cap_cmim", "w 5.72 l 5.72", Rect(-3.46, -3.46, 3.46, 3.46),
    layers={
        "metal5": [Rect(-3.46, -3.46, 3.46, 3.46)],
        "mimcap": [Rect(-2.86, 2.66, 2.86, 2.86), Rect(-2.86, -2.66, -2.66, 2.66),
                   Rect(2.66, -2.66, 2.86, 2.66), Rect(-2.86, -2.86, 2.86, -2.66)],
        "mimcapcontact": [Rect(-2.66, -2.66, 2.66, 2.66)],
    },
    labels={"C1": ("mimcapcontact", 0.0, 0.0), "C2": ("metal5", 2.96, 0.0)},
)


def centre(row, column):
    x, y = caparray.origin(row, column, SIZE)
    return x + SIZE / 2, y + SIZE / 2


def test_unit_counts_per_side():
    plan = caparray.floorplan()
    for side in caparray.SIDES:
        counts = Counter(role for where, role in plan.values() if where == side)
        print(f"side {side}: {dict(counts)}")
        assert counts == {"CIN": 2, "CREF": 4, "CINT": 10}
    dummies = sum(1 for where, role in plan.values() if where is None)
    print(f"dummies: {dummies}")
    assert dummies == 28
    assert len(plan) == 60


def test_each_capacitor_is_centred_on_its_block():
    plan = caparray.floorplan()
    for side in caparray.SIDES:
        block = [centre(*place) for place, (where, role) in plan.items() if where == side]
        middle = (sum(x for x, y in block) / len(block), sum(y for x, y in block) / len(block))
        for role in caparray.COUNTS:
            points = [centre(*place) for place, (where, name) in plan.items() if where == side and name == role]
            centroid = (sum(x for x, y in points) / len(points), sum(y for x, y in points) / len(points))
            print(f"{role}{side}: centroid ({centroid[0]:.3f}, {centroid[1]:.3f}), block centre "
                  f"({middle[0]:.3f}, {middle[1]:.3f})")
            assert abs(centroid[0] - middle[0]) < 1e-6
            assert abs(centroid[1] - middle[1]) < 1e-6


def test_units_do_not_overlap():
    boxes = {}
    for row, column in caparray.floorplan():
        x, y = caparray.origin(row, column, SIZE)
        boxes[row, column] = Rect(x, y, x + SIZE, y + SIZE)
    print(f"checking {len(boxes)} unit boxes pairwise")
    for (first, a), (second, b) in combinations(boxes.items(), 2):
        assert not a.touches(b), f"units {first} and {second} touch"


def test_ports_follow_the_schematic(tmp_path, monkeypatch):
    print("writing the caparray script from a stand-in unit view")
    monkeypatch.setattr(caparray, "probe", lambda gencell, parameters, cache: UNIT)
    text = caparray.build({"unit": {"w_um": 5.72, "l_um": 5.72}}, tmp_path).finish("caparray.gds")
    (tmp_path / "caparray.tcl").write_text(text)
    labels = re.findall(r"label (\w+) c \w+\nport make (\d+)", text)
    layout = [name for name, index in labels]
    numbers = [int(index) for name, index in labels]
    template = (ROOT / "cells" / "caparray.spice.j2").read_text()
    schematic = re.search(r"^\.subckt caparray (.*)$", template, re.MULTILINE)[1].split()
    print(f"layout ports: {' '.join(layout)}")
    assert numbers == list(range(1, len(layout) + 1))
    assert layout == schematic == caparray.PORTS
    assert text.count("magic::gencell sg13g2::cap_cmim") == 60


def test_no_driven_plate_beside_another_capacitors_top_plate():
    print(f"tracks {caparray.TRACK_ORDER}, buses {caparray.BUS_ORDER}")
    assert caparray.stray_pairs(caparray.TRACK_ORDER) == []
    assert caparray.stray_pairs(caparray.BUS_ORDER) == []


@pytest.mark.parametrize("order, found", [
    (("CIN_T", "CIN_B", "CREF_T", "CREF_B"), [("CIN_B", "CREF_T")]),
    (("CREF_B", "CREF_T", "CIN_B", "CIN_T"), [("CIN_B", "CREF_T")]),
    (("CREF_B", "CIN_T", "CINT_B"), [("CREF_B", "CIN_T")]),
    (("CREF_T", "CREF_B", "CINT_T", "CINT_B", "CIN_T"), []),
    (("CIN_B", "CIN_T", "CREF_T", "CREF_B"), []),
])
def test_stray_pairs_in_either_order(order, found):
    print(f"{order}: {caparray.stray_pairs(order)}")
    assert caparray.stray_pairs(order) == found


@pytest.mark.parametrize("name", ["TRACK_ORDER", "BUS_ORDER"])
def test_the_order_of_the_first_release_is_refused(tmp_path, monkeypatch, name):
    print(f"{name} in the port order, which put C_in's bottom plate beside C_ref's top plate, must fail")
    monkeypatch.setattr(caparray, "probe", lambda gencell, parameters, cache: UNIT)
    monkeypatch.setattr(caparray, name, ("CIN_T", "CIN_B", "CREF_T", "CREF_B", "CINT_T", "CINT_B"))
    with pytest.raises(TekalError, match="CIN[PN]?_B and CREF[PN]?_T side by side"):
        caparray.build({"unit": {"w_um": 5.72, "l_um": 5.72}}, tmp_path)
