# Preamplifier layout writer

import re
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.layout import preamp

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "design" / "preamp.toml").read_text()


def run_layout(tmp_path, text, kit="ihp-sg13g2"):
    design = tmp_path / "design"
    design.mkdir()
    if text is not None:
        (design / "preamp.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "preamp", "--design", str(design), "--out", str(out), "--kit", kit])
    return status, out


def expected_devices(sizes):
    """Count the gencell calls that each size should give: units and dummies, loads, tails, bias mirror,
    power-down device and sinks."""
    devices = sizes["device"]
    counts = {}
    for stage in range(1, 5):
        table = devices[f"in{stage}"]
        units = max(2, table["ng"] + table["ng"] % 2) if stage == 1 else table["ng"]
        call = f"{table['kind']} w {table['w_um'] / units:g} l {table['l_um']:g}"
        counts[call] = counts.get(call, 0) + 2 * units + 2
        table = devices[f"load{stage}"]
        call = f"{table['kind']} w {table['w_um']:g} l {table['l_um']:g}"
        counts[call] = counts.get(call, 0) + 2
    for role, number in (("tail", 4), ("bias", 1), ("pd_n", 1), ("bleed1", 2)):
        table = devices[role]
        call = f"{table['kind']} w {table['w_um']:g} l {table['l_um']:g}"
        counts[call] = counts.get(call, 0) + number
    return counts


def drawn_devices(text):
    counts = {}
    for kind, width, length in re.findall(r"magic::gencell sg13g2::(\w+) \w+ w (\S+) l (\S+)", text):
        call = f"{kind} w {width} l {length}"
        counts[call] = counts.get(call, 0) + 1
    return counts


def test_preamp_script_is_written(tmp_path):
    print("writing the preamp script from design/preamp.toml")
    status, out = run_layout(tmp_path, GOOD)
    assert status == 0
    text = (out / "preamp.tcl").read_text()
    labels = re.findall(r"label (\w+) c \w+\nport make (\d+)", text)
    print(f"ports: {' '.join(name for name, index in labels)}")
    assert [name for name, index in labels] == ["INP", "INN", "OUTP", "OUTN", "IBIAS", "PD", "VDD", "VSS"]
    assert [int(index) for name, index in labels] == list(range(1, 9))
    template = (ROOT / "cells" / "preamp.spice.j2").read_text()
    assert re.search(r"^\.subckt preamp (.*)$", template, re.MULTILINE)[1].split() == preamp.PORTS
    expected = expected_devices(tomllib.loads(GOOD))
    print(f"devices: {expected}")
    assert drawn_devices(text) == expected
    assert "gds write ../gds/preamp.gds" in text


def test_size_change_redraws(tmp_path):
    print("a wider third stage must give wider units")
    text = re.sub(r"(\[device\.in3\]\nkind = \"sg13_hv_nmos\"\nw_um = )[0-9.]+\n", r"\g<1>6\n", GOOD)
    assert text != GOOD
    status, out = run_layout(tmp_path, text)
    assert status == 0
    drawn = drawn_devices((out / "preamp.tcl").read_text())
    assert drawn == expected_devices(tomllib.loads(text))
    assert drawn["sg13_hv_nmos w 6 l 1"] == 4


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("not TOML", "[device.in1\nw_um = = 10", "not a TOML file"),
    ("no tail table", GOOD.replace("[device.tail]", "[device.tails]"), "no [device.tail] table"),
    ("text width", re.sub(r"w_um = [0-9.]+", 'w_um = "wide"', GOOD, count=1), "is not a number"),
    ("length below the minimum", GOOD.replace("l_um = 0.45", "l_um = 0.44"), "l_um = 0.44"),
    ("load drawn as NMOS", GOOD.replace('kind = "sg13_hv_pmos"', 'kind = "sg13_hv_nmos"', 1), "draws it as sg13_hv_pmos"),
    ("fingers not whole", GOOD.replace("ng = 2", "ng = 1.5"), "ng = 1.5"),
    ("no sink table", GOOD.replace("[device.bleed1]", "[device.bleeds]"), "no [device.bleed1] table"),
    ("sink drawn as PMOS", GOOD.replace('[device.bleed1]\nkind = "sg13_hv_nmos"', '[device.bleed1]\nkind = "sg13_hv_pmos"'),
     "device.bleed1: kind = 'sg13_hv_pmos', but the preamp draws it as sg13_hv_nmos"),
    ("sink in two fingers", GOOD.replace("l_um = 8\nng = 1", "l_um = 8\nng = 2"), "device.bleed1: ng = 2 cannot be drawn"),
    ("sink beyond the longest gate", GOOD.replace("l_um = 8\n", "l_um = 12\n"), "l_um = 12"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, text, message):
    print(f"bad sizes: {case}")
    if text is not None:
        assert text != GOOD
    status, out = run_layout(tmp_path, text)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (out / "preamp.tcl").exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, capsys):
    print("kit nokit must be refused")
    status, out = run_layout(tmp_path, GOOD, kit="nokit")
    assert status == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not out.exists()


def test_pairs_keep_their_order_and_spacing(tmp_path):
    print("building the preamp from design/preamp.toml")
    script = preamp.build(tomllib.loads(GOOD), tmp_path / "devices")
    names = [device.name for device in script.devices if device.name.startswith("m1")]
    print(f"first pair: {' '.join(names)}")
    assert [name[2] for name in names] == list("dabbad")

    # Check that each pair's tracks keep a full signal pitch apart
    for plus, minus in (("INP", "INN"), ("OUTP", "OUTN")):
        first, second = script.labels[plus][1], script.labels[minus][1]
        print(f"{plus} track at y = {first.cy:.2f} um, {minus} at {second.cy:.2f} um")
        assert abs(first.cy - second.cy) >= preamp.SIGNAL_PITCH - 1e-6

    # Check the Metal5 landings that the comparator extends to the latch
    for port in ("OUTP", "OUTN"):
        track = script.labels[port][1]
        landings = [rect for rect in script.shapes["metal5"]
                    if track.x1 <= rect.cx <= track.x2 and abs(rect.y2 - track.y2) < 1e-6]
        print(f"{port}: {len(landings)} Metal5 landing")
        assert len(landings) == 1


def test_sinks_stack_between_the_first_tails(tmp_path):
    print("the first stage's sinks must stack between the first two tails, A1N's above A1P's")
    script = preamp.build(tomllib.loads(GOOD), tmp_path / "devices")
    placed = {device.name: device for device in script.devices}
    upper, lower, first, second = (placed[name] for name in ("s1a", "s1b", "t1", "t2"))
    print(f"sinks at x = {upper.bbox.x1:.2f} to {upper.bbox.x2:.2f} um, tails end at {first.bbox.x2:.2f} "
          f"and start at {second.bbox.x1:.2f} um")
    assert upper.bbox.x1 == pytest.approx(lower.bbox.x1)
    assert upper.bbox.y1 == pytest.approx(lower.bbox.y2)
    assert upper.bbox.y2 == pytest.approx(first.bbox.y2)
    assert first.bbox.x2 < upper.bbox.x1 and upper.bbox.x2 < second.bbox.x1

    # Check that each drain stub rises clear of the other to a Via3, the lower one under the A1P link
    stack = upper.bbox.union(lower.bbox)
    risers = sorted((rect for rect in script.shapes["metal3"]
                     if rect.height > rect.width and stack.x1 < rect.cx < stack.x2 and stack.y1 < rect.y1 < stack.y2),
                    key=lambda rect: rect.y1, reverse=True)
    assert len(risers) == 2
    for riser, name in zip(risers, ("s1a", "s1b")):
        drain = placed[name].terminal("D", ["via1", "metal2"])
        assert riser.y1 < drain.cy < riser.y1 + preamp.STUB
    tops = [[rect for rect in script.shapes["via3"] if rect.cx == pytest.approx(riser.cx) and riser.y1 < rect.cy < riser.y2]
            for riser in risers]
    print(f"A1N stub at x = {risers[0].cx:.2f} um, A1P stub at x = {risers[1].cx:.2f} um")
    assert [len(found) for found in tops] == [1, 1]
    assert tops[0][0].cy < tops[1][0].cy
    assert risers[1].cx - risers[0].cx >= preamp.CLEAR - 1e-6
    links = [rect for rect in script.shapes["via4"] if rect.cx == pytest.approx(risers[1].cx)
             and rect.cy == pytest.approx(tops[1][0].cy)]
    assert len(links) == 1
