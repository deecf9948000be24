# Integrator layout writer

import re
from collections import Counter
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.layout import integrator
from tekal.layout.magic import Rect
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
PARTS = ("tgate", "ota", "cmfb", "capunit")
SIZES = {name: (ROOT / "design" / f"{name}.toml").read_text() for name in PARTS}
TOP = "load integrator -silent"


def run_layout(tmp_path, texts=SIZES):
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    for name, text in texts.items():
        if text is not None:
            (design / f"{name}.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "integrator", "--design", str(design), "--out", str(out)])
    return status, out


@pytest.fixture(scope="module")
def script(tmp_path_factory):
    print("writing the integrator script from design/")
    status, out = run_layout(tmp_path_factory.mktemp("integrator"))
    assert status == 0
    return (out / "integrator.tcl").read_text()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """The integrator's script object, whose nets record the shapes of every run it draws."""
    print("building the integrator from design/ for its recorded nets")
    sizes = {name: read_toml(ROOT / "design" / f"{name}.toml") for name in PARTS}
    return integrator.build(sizes, tmp_path_factory.mktemp("devices"))


def own(text):
    """The lines that draw the integrator itself, after the included parts."""
    return text[text.rindex(TOP):]


def schematic():
    """The integrator's ports and its instances by cell, from the rendered schematic."""
    lines = (ROOT / "cells" / "integrator.spice").read_text().replace("\n+", " ").splitlines()
    header = next(line for line in lines if line.startswith(".subckt integrator "))
    instances = {}
    for line in lines:
        if line.startswith("X"):
            words = line.split()
            instances[words[0]] = words[-1]
    return header.split()[2:], instances


def painted(text, layer):
    return [Rect(*(float(value) for value in box))
            for *box, found in re.findall(r"box (\S+) (\S+) (\S+) (\S+)\npaint (\w+)", text) if found == layer]


def unlabelled(text, names):
    """The names that have no port label on metal lying on a shape painted on that metal."""
    labels = {name: (layer, Rect(*(float(value) for value in box)))
              for *box, name, layer in re.findall(r"box (\S+) (\S+) (\S+) (\S+)\nlabel (\w+) c (\w+)\nport make \d+", text)}
    missing = []
    for name in names:
        layer, rect = labels.get(name, ("", None))
        if not layer.startswith("metal") or not any(
                shape.x1 <= rect.x1 and rect.x2 <= shape.x2 and shape.y1 <= rect.y1 and rect.y2 <= shape.y2
                for shape in painted(text, layer)):
            missing.append(name)
    return missing


def test_parts_are_the_tapless_ones(script):
    cells = re.findall(r"^\s*load (\S+) -silent", script, re.MULTILINE)
    print(f"cells built: {' '.join(dict.fromkeys(cells))}")
    for cell in ("tgate_notap", "tgate_ref_notap", "tgate_cm_notap", "ota_notap", "cmfb_notap", "caparray"):
        assert cell in cells
    assert not {"tgate", "tgate_ref", "tgate_cm", "ota", "cmfb"} & set(cells)
    guards = re.findall(r"sg13g2::sg13_hv_nmos \w+ .*guard (\d)", script)
    print(f"{len(guards)} generated NMOS, guard rings: {set(guards)}")
    assert guards and set(guards) == {"0"}


def test_instances_match_the_schematic(script):
    placed = {name: cell for cell, name in re.findall(r"getcell (\S+) (?:\S+ )?child 0 0\nidentify (\S+)", own(script))}
    ports, instances = schematic()
    expected = {name: f"{cell}_notap" if cell in ("tgate", "tgate_ref", "tgate_cm", "ota", "cmfb") else cell
                for name, cell in instances.items()}
    print(f"switch cells placed: {dict(Counter(cell for cell in placed.values() if cell.startswith('tgate')))}")
    assert placed == expected
    assert Counter(placed.values())["tgate_notap"] == 4
    assert Counter(placed.values())["tgate_ref_notap"] == 10
    assert Counter(placed.values())["tgate_cm_notap"] == 9


def test_ports_are_labelled_in_schematic_order(script):
    labels = re.findall(r"label (\w+) c (\w+)\nport make (\d+)", own(script))
    print(f"ports: {' '.join(name for name, layer, index in labels)}")
    ports, instances = schematic()
    assert [name for name, layer, index in labels] == ports == integrator.PORTS
    assert [int(index) for name, layer, index in labels] == list(range(1, len(ports) + 1))
    assert all(layer.startswith("metal") for name, layer, index in labels)
    assert "gds write ../gds/integrator.gds" in script


def test_early_phases_are_labelled_on_their_wires(script):
    print(f"ports {' '.join(integrator.EARLY)} labelled on the metal they are painted on")
    text = own(script)
    assert unlabelled(text, integrator.PORTS) == []
    ports, instances = schematic()
    assert set(integrator.EARLY) <= set(ports)


@pytest.mark.parametrize("case", ["label removed", "label on a via layer", "label off its wire"])
def test_a_port_without_a_label_on_its_wire_is_found(script, case):
    print(f"P1E with its {case} must be found")
    text = own(script)
    label = re.search(r"box (\S+) (\S+) (\S+) (\S+)\nlabel P1E c (\w+)\nport make (\d+)\n", text)
    assert label
    if case == "label removed":
        changed = text.replace(label[0], "")
    elif case == "label on a via layer":
        changed = text.replace(label[0], label[0].replace(f"c {label[5]}", "c via3"))
    else:
        moved = Rect(*(float(value) for value in label.groups()[:4])).moved(0.0, 0.4)
        changed = text.replace(label[0], label[0].replace(f"box {' '.join(label.groups()[:4])}", f"box {moved.tcl()}"))
    assert changed != text
    assert unlabelled(changed, integrator.PORTS) == ["P1E"]


def test_early_lines_cross_no_summing_node_or_c_int_plate(drawn):
    counts = {net: len(drawn.nets[net]) for net in (*integrator.EARLY, *integrator.GUARDED)}
    print(f"recorded shapes: {counts}")
    assert all(counts.values())
    assert integrator.crossings(drawn.nets) == []


def spine(nets, net):
    """The tallest Metal4 run of a net."""
    return max((rect for layer, rect in nets[net] if layer == "metal4"), key=lambda rect: rect.height)


@pytest.mark.parametrize("line, layer, net, shift, crossed", [
    ("P1E", "metal3", "SUMP", 0.0, ()),
    ("P1E", "metal3", "SUMP", 0.005, ("SUMP",)),
    ("P2EB", "metal4", "SUMN", 0.005, ("SUMN",)),
    ("P2E", "metal2", "SUMP", 0.005, ("SUMP",)),
    ("P1EB", "metal4", "INTN", 0.0, ("caparray",)),
    ("P1EB", "metal4", "INTN", 0.005, ("INTN", "caparray")),
    ("P2E", "metal3", "caparray", 0.005, ("caparray",)),
])
def test_a_drawn_crossing_is_found(drawn, line, layer, net, shift, crossed):
    print(f"{line} on {layer} reaching {shift:g} um over the left edge of a {net} shape must cross {crossed or 'nothing'}")
    if net in ("SUMP", "SUMN"):
        target = spine(drawn.nets, net)
    else:
        target = next(rect for kind, rect in drawn.nets[net] if kind in ("metal3", "outline"))
    stub = Rect(target.x1 - 1.0, target.cy - 0.15, target.x1 + shift, target.cy + 0.15)
    nets = {name: list(shapes) for name, shapes in drawn.nets.items()}
    nets[line].append((layer, stub))
    found = integrator.crossings(nets)
    print(f"  {len(found)} found")
    assert sorted((item[0], item[1], item[2]) for item in found) == [(line, layer, other) for other in crossed]


@pytest.mark.parametrize("name", ["SUMN", "P1EB", "caparray"])
def test_crossings_without_shapes_to_check_fail(drawn, name):
    print(f"nets without {name} can't be checked")
    nets = {other: shapes for other, shapes in drawn.nets.items() if other != name}
    with pytest.raises(TekalError, match=f"no shapes of {name}"):
        integrator.crossings(nets)


def test_guard_ring_is_one_step(script):
    print("the substrate taps are painted in the guard ring step and nowhere else in the integrator")
    text = own(script)
    step = re.search(r"# Draw the guard ring[^\n]*\n(.*?)\n\n# ", text, re.DOTALL)
    assert step
    outside = text.replace(step[0], "")
    assert "hvpsubdiff" in step[1] and "hvpsubdiffcont" in step[1]
    assert "hvpsubdiff" not in outside and "psubdiff" not in outside
    ring = painted(step[1], "hvpsubdiff")
    metal = painted(step[1], "metal1")
    print(f"{len(ring)} ring edges")
    assert ring == metal
    for index, edge in enumerate(ring):
        after = ring[(index + 1) % len(ring)]
        assert edge.touches(after), f"ring edge {index} does not reach the next one"


def test_ring_encloses_every_part(script):
    text = own(script)
    ring = painted(re.search(r"# Draw the guard ring.*?\n\n# ", text, re.DOTALL)[0], "hvpsubdiff")
    box = ring[0]
    for edge in ring[1:]:
        box = box.union(edge)
    shapes = [rect for layer in ("metal1", "metal2", "metal3", "metal4", "metal5")
              for rect in painted(text, layer) if rect not in ring]
    print(f"ring box {box.tcl()}, {len(shapes)} shapes checked")
    assert all(box.x1 < rect.x1 and rect.x2 < box.x2 and box.y1 < rect.y1 and rect.y2 < box.y2 for rect in shapes)


def test_metal4_runs_are_mirrored(script):
    print("every Metal4 run of the integrator has its mirror image about the axis")
    runs = Counter((rect.x1, rect.y1, rect.x2, rect.y2) for rect in painted(own(script), "metal4"))
    mirrored = Counter((round(-x2, 4), y1, round(-x1, 4), y2) for x1, y1, x2, y2 in runs.elements())
    print(f"{sum(runs.values())} Metal4 runs")
    assert runs == mirrored


def test_halves_are_placed_as_mirror_images(script):
    places = re.findall(r"box (\S+) (\S+) \S+ \S+\ngetcell (tgate\S*) (\S+ )?child 0 0\nidentify X(S\w+)", own(script))
    by_name = {name: (float(x), float(y), (flip or "").strip()) for x, y, cell, flip, name in places}
    flips = {"": "h", "v": "180", "h": "", "180": "v"}
    pairs = 0
    for name, (x, y, flip) in by_name.items():
        if name == "SKC" or "N" in name[2:]:
            continue
        other = by_name[integrator.n_name(name)]
        assert other == (-x, y, flips[flip]), name
        pairs += 1
    print(f"{pairs} switch pairs mirrored")
    assert pairs == 11


@pytest.mark.parametrize("case, texts, message", [
    ("input switch NMOS width 0.29 um", dict(SIZES, tgate=SIZES["tgate"].replace("[input]\nw_n_um = 1.7", "[input]\nw_n_um = 0.29")),
     "design/tgate.toml: w_n_um = 0.29 is not a number from 0.3 to 50.0 um"),
    ("reference switch PMOS width 0.29 um",
     dict(SIZES, tgate=SIZES["tgate"].replace("[reference]\nw_n_um = 3.3\nl_n_um = 0.45\nw_p_um = 6.6",
                                              "[reference]\nw_n_um = 3.3\nl_n_um = 0.45\nw_p_um = 0.29")),
     "design/tgate.toml: w_p_um = 0.29 is not a number from 0.3"),
    ("no OTA input pair", dict(SIZES, ota=SIZES["ota"].replace("[device.input]", "[device.inputs]")),
     "design/ota.toml: the sizes have no [device.input] table"),
    ("unit capacitor below the kit's minimum", dict(SIZES, capunit=SIZES["capunit"].replace("w_um = 5.72", "w_um = 1.99")),
     "design/capunit.toml: w_um = 1.99 is not a number from 2.0"),
    ("tgate sizes missing", dict(SIZES, tgate=None), "tgate.toml: no such file"),
    ("ota sizes missing", dict(SIZES, ota=None), "ota.toml: no such file"),
    ("cmfb sizes missing", dict(SIZES, cmfb=None), "cmfb.toml: no such file"),
    ("capunit sizes missing", dict(SIZES, capunit=None), "capunit.toml: no such file"),
    ("cmfb sizes not TOML", dict(SIZES, cmfb="[sense\nw_um = = 7"), "not a TOML file"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, texts, message):
    print(f"bad sizes: {case}")
    assert texts != SIZES
    status, out = run_layout(tmp_path, texts)
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert status == 2
    assert message in error
    assert not out.exists() or not any(out.glob("*.tcl"))


def test_width_at_the_kit_minimum_is_drawn(tmp_path):
    print("input switch NMOS at 0.30 um, the kit's minimum, is still drawn")
    status, out = run_layout(tmp_path, dict(SIZES, tgate=SIZES["tgate"].replace("[input]\nw_n_um = 1.7", "[input]\nw_n_um = 0.3")))
    assert status == 0
    assert "sg13_hv_nmos mn w 0.3 l 0.45 nf 1 guard 0" in (out / "integrator.tcl").read_text()


T_SHAPE = [(-6, 2), (6, 2), (6, 0), (2, 0), (2, -5), (-2, -5), (-2, 0), (-6, 0)]


@pytest.mark.parametrize("corners, convex", [
    ([(0, 0), (4, 0), (4, -2), (0, -2)], 4),
    ([(0, -2), (4, -2), (4, 0), (0, 0)], 4),
    (T_SHAPE, 6),
    (T_SHAPE[::-1], 6),
])
def test_ring_edges_close_the_loop(corners, convex):
    print(f"ring around {len(corners)} corners, {convex} of them convex")
    edges = integrator.ring_edges(corners)
    assert len(edges) == len(corners)
    for index, edge in enumerate(edges):
        assert edge.touches(edges[(index + 1) % len(edges)])
        assert min(edge.width, edge.height) == pytest.approx(integrator.RING)
    lengths = sum(max(edge.width, edge.height) for edge in edges)
    perimeter = sum(abs(b[0] - a[0]) + abs(b[1] - a[1]) for a, b in zip(corners, corners[1:] + corners[:1]))
    assert lengths == pytest.approx(perimeter + 2 * integrator.RING * convex)


def test_ring_lies_outside_the_outline_in_either_sense():
    print("a ring given clockwise and counter-clockwise is the same ring, outside the outline")
    forward, backward = integrator.ring_edges(T_SHAPE), integrator.ring_edges(T_SHAPE[::-1])
    assert sorted(forward, key=lambda rect: (rect.x1, rect.y1)) == sorted(backward, key=lambda rect: (rect.x1, rect.y1))
    inside = Rect(-6, 0, 6, 2)
    assert not any(edge.x1 < inside.x2 and inside.x1 < edge.x2 and edge.y1 < inside.y2 and inside.y1 < edge.y2 for edge in forward)
