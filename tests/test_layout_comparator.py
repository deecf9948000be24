# Comparator layout writer

import re
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.layout import comparator, latch, preamp
from tekal.layout.magic import Rect

ROOT = Path(__file__).resolve().parents[1]
SIZES = {name: (ROOT / "design" / f"{name}.toml").read_text() for name in ("preamp", "latch")}


def run_layout(tmp_path, texts, kit="ihp-sg13g2"):
    design = tmp_path / "design"
    design.mkdir()
    for name, text in texts.items():
        (design / f"{name}.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "comparator", "--design", str(design), "--out", str(out), "--kit", kit])
    return status, out


def section(text, title):
    """The boxes painted on each layer under one comment of the comparator's own script."""
    body = text.split(f"# {title}\n", 1)[1].split("\n\n", 1)[0]
    shapes = {}
    for box, layer in re.findall(r"box ([-\d. ]+)\npaint (\w+)", body):
        shapes.setdefault(layer, []).append(tuple(float(value) for value in box.split()))
    return shapes


def latch_origin(text):
    """Where the transposed latch's own origin is placed."""
    found = re.search(r"box ([-\d.]+) ([-\d.]+) [-\d.]+ [-\d.]+\ngetcell latch 90v child 0 0", text)
    return float(found[1]), float(found[2])


def test_comparator_script_is_written(tmp_path):
    print("writing the comparator script from design/preamp.toml and design/latch.toml")
    status, out = run_layout(tmp_path, SIZES)
    assert status == 0
    text = (out / "comparator.tcl").read_text()
    labels = re.findall(r"label (\w+) c \w+\nport make (\d+)\n", text.split("# Place the preamp and the latch", 1)[1])
    print(f"ports: {' '.join(name for name, index in labels)}")
    assert [name for name, index in labels] == ["INP", "INN", "CLK", "D", "DB", "IBIAS", "PD", "VDD", "VSS"]
    assert [int(index) for name, index in labels] == list(range(1, 10))
    schematic = (ROOT / "cells" / "comparator.spice.j2").read_text()
    assert re.search(r"^\.subckt comparator (.*)$", schematic, re.MULTILINE)[1].split() == comparator.PORTS
    assert "getcell preamp child 0 0" in text and "getcell latch 90v child 0 0" in text
    assert "gds write ../gds/comparator.gds" in text


def test_latch_sits_beside_the_preamp(tmp_path):
    print("the latch must sit beside the preamp's output end, with the ports at the cell edges")
    sizes = {name: tomllib.loads(text) for name, text in SIZES.items()}
    script = comparator.build(sizes, tmp_path / "devices")
    lower = preamp.build(sizes["preamp"], tmp_path / "devices").bbox()
    decision = latch.build(sizes["latch"], tmp_path / "devices")
    dx, dy = latch_origin("\n".join(script.lines))
    upper = comparator.transposed(decision.bbox(), dx, dy)
    whole = lower.union(upper)
    area = whole.width * whole.height
    print(f"preamp {lower.width:.1f} x {lower.height:.1f} um, latch {upper.width:.1f} x {upper.height:.1f} um, "
          f"comparator {whole.width:.1f} x {whole.height:.1f} um = {area:.0f} um2")
    assert 0 < upper.x1 - lower.x2 < 1.0
    assert area < 1.4 * (lower.width * lower.height + upper.width * upper.height)

    # Check that the ports reach the cell edges, CLK, D and DB on the latch side
    labels = {name: rect for name, (layer, rect) in script.labels.items()}
    assert labels["CLK"].y1 == pytest.approx(whole.y1) and labels["CLK"].x1 > lower.x2
    for port in ("D", "DB"):
        assert labels[port].x2 == pytest.approx(whole.x2), port
    assert labels["PD"].y1 == pytest.approx(whole.y1)
    assert labels["VSS"].x1 == pytest.approx(whole.x1)
    assert labels["IBIAS"].x1 < whole.x1 + 2.0
    print(f"CLK and PD reach y = {whole.y1:g} um, D and DB reach x = {whole.x2:g} um")


def test_latch_links_are_mirrored(tmp_path):
    print("the LP and LN links must be mirror images of equal length about the latch's axis")
    status, out = run_layout(tmp_path, SIZES)
    assert status == 0
    text = (out / "comparator.tcl").read_text()
    dx, axis = latch_origin(text)
    shapes = section(text, "Run OUTP and OUTN into the latch inputs on Metal4")
    assert sorted(shapes) == ["metal4", "via3"]
    for layer, rects in shapes.items():
        assert len(rects) == 2, layer
        (x1, y1, x2, y2), (u1, v1, u2, v2) = rects
        assert (x1, x2) == (u1, u2), layer
        assert abs((y1 - axis) + (v2 - axis)) < 1e-6 and abs((y2 - axis) + (v1 - axis)) < 1e-6, layer
    (x1, y1, x2, y2), second = shapes["metal4"]
    print(f"axis at y = {axis:g} um, each link {x2 - x1:.2f} um of Metal4")
    assert x2 - x1 < 5.0


def test_latch_core_stays_clear(tmp_path):
    print("no comparator Metal3, Metal4 or Metal5 may pass over the latch's core channel")
    sizes = {name: tomllib.loads(text) for name, text in SIZES.items()}
    script = comparator.build(sizes, tmp_path / "devices")
    decision = latch.build(sizes["latch"], tmp_path / "devices")
    placed = {device.name: device for device in decision.devices}
    low = max(placed[name].bbox.y2 for name in ("xm3", "xm4"))
    high = min(placed[name].bbox.y1 for name in ("xm5", "xm6"))
    left = min(placed[name].bbox.x1 for name in ("xv2", "xv4"))
    right = max(placed[name].bbox.x2 for name in ("xv2", "xv4"))
    dx, dy = latch_origin("\n".join(script.lines))
    core = comparator.transposed(Rect(left, low, right, high), dx, dy)
    for layer in ("metal3", "metal4", "metal5"):
        over = [rect for rect in script.shapes.get(layer, [])
                if rect.x1 < core.x2 and rect.x2 > core.x1 and rect.y1 < core.y2 and rect.y2 > core.y1]
        assert not over, f"{layer} over the latch core: {over}"
    print(f"core channel from x = {core.x1:g} to {core.x2:g} um holds no comparator wire")


@pytest.mark.parametrize("missing", ["preamp", "latch"])
def test_missing_sizes_fail_and_write_nothing(tmp_path, capsys, missing):
    print(f"no {missing}.toml: the comparator must be refused")
    texts = {name: text for name, text in SIZES.items() if name != missing}
    status, out = run_layout(tmp_path, texts)
    assert status == 2
    assert f"{missing}.toml: no such file" in capsys.readouterr().err
    assert not (out / "comparator.tcl").exists()


def test_bad_subcell_sizes_name_their_file(tmp_path, capsys):
    print("a broken latch size must be reported against latch.toml")
    texts = dict(SIZES, latch=SIZES["latch"].replace("[device.tail]", "[device.tails]"))
    assert texts["latch"] != SIZES["latch"]
    status, out = run_layout(tmp_path, texts)
    assert status == 2
    assert "design/latch.toml: the sizes have no [tail] table" in capsys.readouterr().err
    assert not (out / "comparator.tcl").exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, capsys):
    print("kit nokit must be refused")
    status, out = run_layout(tmp_path, SIZES, kit="nokit")
    assert status == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not out.exists()
