# OTA layout writer

import re
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.layout import ota

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "design" / "ota.toml").read_text()
TEMPLATE = (ROOT / "cells" / "ota.spice.j2").read_text()


def run_layout(tmp_path, text):
    design = tmp_path / "design"
    design.mkdir()
    if text is not None:
        (design / "ota.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "ota", "--design", str(design), "--out", str(out)])
    return status, out


def edit(text, role, key, value):
    """The sizes text with one key of one [device.ROLE] table set to value."""
    pattern = rf"(\[device\.{role}\]\n(?:[^\[]*\n)*?{key} = )[^\n]+"
    changed = re.sub(pattern, rf"\g<1>{value}", text, count=1)
    assert changed != text, f"{role}.{key} not found"
    return changed


def expected_devices(sizes):
    """Count the gencell calls that the sizes should give, units and dummies included."""
    devices = sizes["device"]
    counts = {}

    def add(role, units, number):
        table = devices[role]
        call = f"{table['kind']} w {round(table['w_um'] / units, 3):g} l {table['l_um']:g}"
        counts[call] = counts.get(call, 0) + number

    # Input pair: an even number of units, four at least, and a dummy at each end
    fingers = devices["input"]["ng"]
    units = max(4, fingers + fingers % 2)
    add("input", units, 2 * units + 2)

    # Matched rows: each device's fingers as units, and a dummy at each end
    for role in ("sink", "ncascode", "pcascode", "source"):
        fingers = devices[role]["ng"]
        add(role, fingers, 2 * fingers + 2)

    # Every other device once per finger
    roles = re.findall(r'mos\("(\w+)", "\w+", "\w+", "\w+", "\w+", "\w+", "(\w+)"\)', TEMPLATE)
    for name, role in roles:
        if role not in ("input", "sink", "ncascode", "pcascode", "source"):
            fingers = devices[role]["ng"]
            add(role, fingers, fingers)
    return counts


def drawn_devices(text):
    counts = {}
    for kind, width, length in re.findall(r"magic::gencell sg13g2::(\w+) \w+ w (\S+) l (\S+)", text):
        call = f"{kind} w {width} l {length}"
        counts[call] = counts.get(call, 0) + 1
    return counts


@pytest.fixture(scope="module")
def cache(tmp_path_factory):
    return tmp_path_factory.mktemp("devices")


def test_ota_script_is_written(tmp_path):
    print("writing the ota script from design/ota.toml")
    status, out = run_layout(tmp_path, GOOD)
    assert status == 0
    text = (out / "ota.tcl").read_text()

    ports = re.search(r"^\.subckt ota (.*)$", TEMPLATE, re.MULTILINE)[1].split()
    labels = re.findall(r"label (\w+) c metal\d\nport make (\d+)", text)
    print(f"ports: {' '.join(name for name, index in labels)}")
    assert ota.PORTS == ports
    assert [name for name, index in labels] == ports
    assert [int(index) for name, index in labels] == list(range(1, len(ports) + 1))

    expected = expected_devices(tomllib.loads(GOOD))
    print(f"devices: {expected}")
    assert drawn_devices(text) == expected
    assert text.count("magic::gencell sg13g2::sg13_hv_nmos dum_") == 6
    assert text.count("magic::gencell sg13g2::sg13_hv_pmos dum_") == 4
    assert "guard 1" not in text
    assert "gds write ../gds/ota.gds" in text


def test_every_schematic_device_is_drawn():
    print("the layout's device table must follow cells/ota.spice.j2")
    roles = re.findall(r'mos\("(\w+)", "(\w+)", "(\w+)", "(\w+)", "\w+", "\w+", "(\w+)"\)', TEMPLATE)
    assert {name: (role, drain, gate, source) for name, drain, gate, source, role in roles} == ota.DEVICES


def test_tap_ring_only_when_asked(cache):
    sizes = tomllib.loads(GOOD)
    for tap in (True, False):
        print(f"tap={tap}")
        text = ota.build(sizes, cache, tap=tap).finish("ota.gds")
        assert ("paint hvpsubdiffcont" in text) == tap
        assert ("paint hvpsubdiff\n" in text) == tap
        assert "paint hvnsubdiffcont" in text
        assert "paint nwell" in text
        assert "guard 1" not in text


@pytest.mark.parametrize("case, role, key, value, message", [
    ("width just under 0.30 um", "nc_diode", "w_um", "0.29", "device.nc_diode: w_um = 0.29"),
    ("NMOS length just under 0.45 um", "pd_n", "l_um", "0.44", "device.pd_n: l_um = 0.44"),
    ("PMOS length just under 0.40 um", "pd_p", "l_um", "0.39", "device.pd_p: l_um = 0.39"),
    ("fingers not whole", "source", "ng", "1.5", "device.source: ng = 1.5"),
    ("no fingers", "sink", "ng", "0", "device.sink: ng = 0"),
    ("fingers as text", "tail", "ng", '"5"', "device.tail: ng = '5'"),
    ("text width", "input", "w_um", '"wide"', "device.input: w_um = 'wide'"),
    ("units under 0.30 um", "input", "w_um", "1.19", "does not split into 4 units"),
    ("input drawn as PMOS", "input", "kind", '"sg13_hv_pmos"', "the OTA draws it as sg13_hv_nmos"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, role, key, value, message):
    print(f"bad sizes: {case}")
    status, out = run_layout(tmp_path, edit(GOOD, role, key, value))
    assert status == 2
    error = capsys.readouterr().err
    print(error.strip())
    assert message in error
    assert "ota.toml" in error
    assert not (out / "ota.tcl").exists()


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("not TOML", "[device.input\nw_um = = 10", "not a TOML file"),
    ("no tail table", GOOD.replace("[device.tail]", "[device.tails]"), "no [device.tail] table"),
])
def test_missing_or_garbled_sizes_fail(tmp_path, capsys, case, text, message):
    print(f"sizes file: {case}")
    status, out = run_layout(tmp_path, text)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (out / "ota.tcl").exists()


def test_limits_are_inclusive():
    print("the kit's least sizes themselves are accepted")
    sizes = {"device": {"n": {"kind": "sg13_hv_nmos", "w_um": 0.3, "l_um": 0.45, "ng": 1},
                        "p": {"kind": "sg13_hv_pmos", "w_um": 0.3, "l_um": 0.4, "ng": 3.0}}}
    assert ota.role_size(sizes, "n", "N") == (0.3, 0.45, 1)
    assert ota.role_size(sizes, "p", "P") == (0.3, 0.4, 3)
    assert ota.unit_width("input", 1.2, 4) == pytest.approx(0.3)
    with pytest.raises(TekalError, match="does not split"):
        ota.unit_width("input", 1.19, 4)


@pytest.mark.parametrize("count", [4, 6, 8])
def test_centroid_pattern(count):
    pattern = ota.centroid_pattern(count)
    print(f"{count} units each: {pattern}")
    places = {letter: [index for index, found in enumerate(pattern) if found == letter] for letter in "AB"}
    assert len(places["A"]) == len(places["B"]) == count
    assert sum(places["A"]) == sum(places["B"])
    assert pattern[::-1] == pattern.translate(str.maketrans("AB", "BA"))
    changes = sum(first != second for first, second in zip(pattern, pattern[1:]))
    assert changes >= count + 1
    assert "AAAA" not in pattern and "BBBB" not in pattern
    if count % 4 == 0:
        assert "AAA" not in pattern and "BBB" not in pattern


@pytest.mark.parametrize("count", [2, 3, 5])
def test_centroid_pattern_refuses_counts_without_one(count):
    print(f"{count} units each have no mirrored common centroid")
    with pytest.raises(TekalError):
        ota.centroid_pattern(count)


def test_pairs_share_a_track_or_straddle_another_net():
    print("a pair apart shares one track; an overlapping pair takes the outer tracks around TAIL")
    region = ota.Region("apart", -1, pins={"NN": [-4.0, -2.0], "NP": [2.0, 4.0]})
    ota.pack(region, {})
    tracks = {segment.net: (segment.low, segment.high, segment.index) for segment in region.segments}
    assert tracks["NN"][2] == tracks["NP"][2] == 0
    assert (tracks["NN"][0], tracks["NN"][1]) == (-tracks["NP"][1], -tracks["NP"][0])

    region = ota.Region("overlap", -1, pins={"OUTN": [-4.0, 1.0], "OUTP": [-1.0, 4.0], "TAIL": [-3.0, 3.0]})
    ota.pack(region, {})
    tracks = {segment.net: segment.index for segment in region.segments}
    assert tracks == {"OUTN": 0, "TAIL": 1, "OUTP": 2}


def test_twisted_pair_halves_are_mirror_images():
    print("an interleaved pair runs each half on the other track from its mirror image")
    region = ota.Region("input.body", -1, pins={"FN": [-4.0, -1.0, 2.0, 3.0], "FP": [-3.0, -2.0, 1.0, 4.0],
                                               "TAIL": [-3.5, 3.5]})
    assert ota.interleaved(region, "FN", "FP")
    region.twist = ("FN", "FP")
    ota.pack(region, {"FN": -1.5, "FP": 1.5, "TAIL": 2.7})
    pieces = {(segment.net, segment.index): (segment.low, segment.high) for segment in region.segments}
    for index in (0, 1):
        low, high = pieces["FN", index]
        assert pieces["FP", index] == (-high, -low)
    assert pieces["FN", 0][1] < 0 < pieces["FN", 1][0]
    assert region.count == 3
