# Latch layout writer

import re
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.layout import latch

ROOT = Path(__file__).resolve().parents[1]
GOOD = (ROOT / "design" / "latch.toml").read_text()


def run_layout(tmp_path, text, kit="ihp-sg13g2"):
    design = tmp_path / "design"
    design.mkdir()
    if text is not None:
        (design / "latch.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "latch", "--design", str(design), "--out", str(out), "--kit", kit])
    return status, out


def drawn_widths(text):
    """Total drawn width per schematic device, dummies apart, from the gencell lines."""
    widths, kinds = {}, {}
    for kind, name, width, length in re.findall(r"magic::gencell sg13g2::(\w+) (\w+) w ([\d.]+) l ([\d.]+)", text):
        device = name.split("_")[0].upper()
        widths[device] = widths.get(device, 0.0) + float(width)
        kinds[device] = (kind, float(length))
    return widths, kinds


def test_latch_script_has_every_port_and_device(tmp_path, capsys):
    print("writing the latch script from design/latch.toml")
    status, out = run_layout(tmp_path, GOOD)
    assert status == 0
    text = (out / "latch.tcl").read_text()

    labels = re.findall(r"label (\w+) c metal\d\nport make (\d+)", text)
    template = (ROOT / "cells" / "latch.spice.j2").read_text()
    ports = re.search(r"^\.subckt latch (.*)$", template, re.MULTILINE)[1].split()
    print(f"layout ports: {' '.join(name for name, index in labels)}")
    assert [name for name, index in labels] == ports
    assert [int(index) for name, index in labels] == list(range(1, len(ports) + 1))

    sizes = tomllib.loads(GOOD)["device"]
    roles = dict(re.findall(r'mos\("(\w+)", "\w+", "\w+", "\w+", "\w+", "(\w+)"\)', template))
    widths, kinds = drawn_widths(text)
    print(f"devices drawn: {' '.join(sorted(widths))}")
    assert set(widths) == set(roles) | {"DUM"}
    for device, role in roles.items():
        table = sizes[role]
        assert kinds[device] == (table["kind"], table["l_um"]), device
        assert widths[device] == pytest.approx(table["w_um"]), device
    assert text.count("magic::gencell sg13g2::sg13_hv_nmos dum_") == 2
    assert "gds write ../gds/latch.gds" in text


def test_latch_redraws_a_changed_size(tmp_path, capsys):
    print("an input pair of 6 um must be drawn as one 6 um unit per side, with dummies to match")
    status, out = run_layout(tmp_path, GOOD.replace("[device.input]\nkind = \"sg13_hv_nmos\"\nw_um = 4",
                                                    "[device.input]\nkind = \"sg13_hv_nmos\"\nw_um = 6"))
    assert status == 0
    text = (out / "latch.tcl").read_text()
    widths, kinds = drawn_widths(text)
    assert widths["XM1"] == pytest.approx(6.0)
    assert widths["XM2"] == pytest.approx(6.0)
    assert "magic::gencell sg13g2::sg13_hv_nmos xm1 w 6 l 0.45" in text
    assert "magic::gencell sg13g2::sg13_hv_nmos dum_1 w 6 l 0.45" in text


def test_latch_halves_are_mirror_images(tmp_path):
    print("every device on the OP side must have its ON-side partner at the mirrored place")
    script = latch.build(tomllib.loads(GOOD), tmp_path / "devices")
    placed = {device.name: device for device in script.devices}
    for first, second in latch.PARTNERS.items():
        a, b = placed[first.lower().replace(".", "_")], placed[second.lower().replace(".", "_")]
        # The mirror image carries the via options of the other strip
        words = b.view.parameters.split()
        swapped = [{"viadrn": "viasrc", "viasrc": "viadrn"}.get(word, word) for word in words]
        assert sorted(zip(a.view.parameters.split()[::2], a.view.parameters.split()[1::2])) == \
            sorted(zip(swapped[::2], swapped[1::2])), first
        assert a.bbox.x1 == pytest.approx(-b.bbox.x2, abs=0.006), first
        assert a.bbox.y1 == pytest.approx(b.bbox.y1, abs=0.006), first
    print(f"{len(latch.PARTNERS)} pairs mirrored about x = 0")


def test_core_channel_has_no_upper_metal(tmp_path):
    print("no Metal3 or Metal4 may run between the regenerating NMOS and PMOS rows")
    script = latch.build(tomllib.loads(GOOD), tmp_path / "devices")
    placed = {device.name: device for device in script.devices}
    low = max(placed[name].bbox.y2 for name in ("xm3", "xm4"))
    high = min(placed[name].bbox.y1 for name in ("xm5", "xm6"))
    left = min(placed[name].bbox.x1 for name in ("xv2", "xv4"))
    right = max(placed[name].bbox.x2 for name in ("xv2", "xv4"))
    assert high > low
    for layer in ("metal3", "metal4"):
        crossing = [rect for rect in script.shapes.get(layer, [])
                    if rect.y1 < high and rect.y2 > low and rect.x1 < right and rect.x2 > left]
        assert not crossing, f"{layer} in the core channel: {crossing}"
    print(f"core channel from y = {low:g} to {high:g} um holds Metal1 and Metal2 only")


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("not TOML", "[device.input\nw_um = = 3", "not a TOML file"),
    ("no device tables", "[targets]\ndelay_max_ns = 1.5\n", "no [device] table"),
    ("role missing", GOOD.replace("[device.hold]", "[device.held]"), "no [hold] table"),
    ("text width", GOOD.replace("w_um = 0.4", 'w_um = "narrow"'), "is not a number"),
    ("width just below the generator's minimum", GOOD.replace("w_um = 0.4", "w_um = 0.14"), "w_um = 0.14"),
    ("length just below the minimum", GOOD.replace("l_um = 0.45", "l_um = 0.44", 1), "l_um = 0.44"),
    ("unknown kind", GOOD.replace('kind = "sg13_hv_pmos"', 'kind = "sg13_lv_pmos"', 1), "kind = 'sg13_lv_pmos'"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, text, message):
    print(f"bad latch sizes: {case}")
    status, out = run_layout(tmp_path, text)
    assert status == 2
    error = capsys.readouterr().err
    assert message in error
    assert "latch.toml" in error
    assert not (out / "latch.tcl").exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, capsys):
    print("kit nokit must be refused")
    status, out = run_layout(tmp_path, GOOD, kit="nokit")
    assert status == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not out.exists()
