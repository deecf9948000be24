# Comparator layout writer

import re
from pathlib import Path

import pytest

from tekal import cli
from tekal.layout import comparator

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


def metal5(text):
    """The Metal5 rectangles painted in the comparator's own section of the script."""
    own = text.split("# Place the preamp and the latch", 1)[1]
    return [tuple(float(value) for value in box.split())
            for box in re.findall(r"box ([-\d. ]+)\npaint metal5", own)]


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
    assert "getcell preamp child 0 0" in text and "getcell latch child 0 0" in text
    assert "gds write ../gds/comparator.gds" in text


def test_output_wires_are_mirrored(tmp_path):
    print("OUTP and OUTN must run as mirror images of equal length")
    status, out = run_layout(tmp_path, SIZES)
    assert status == 0
    text = (out / "comparator.tcl").read_text()
    axis = float(re.search(r"box ([-\d.]+) [-\d.]+ [-\d.]+ [-\d.]+\ngetcell latch", text)[1])
    shapes = metal5(text)
    assert len(shapes) == 6
    first, second = shapes[:3], shapes[3:]
    for (x1, y1, x2, y2), (u1, v1, u2, v2) in zip(first, second):
        assert (y1, y2) == (v1, v2)
        assert abs((x1 - axis) + (u2 - axis)) < 1e-6 and abs((x2 - axis) + (u1 - axis)) < 1e-6
    print(f"axis at x = {axis:g} um, {len(shapes)} Metal5 pieces mirrored")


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
