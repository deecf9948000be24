# Layout Tcl writer

from pathlib import Path

import pytest

from tekal import cli
from tekal.layout import magic

ROOT = Path(__file__).resolve().parents[1]

GOOD = """[input]
w_n_um = 2.0
l_n_um = 0.45
w_p_um = 4.0
l_p_um = 0.4

[reference]
w_n_um = 3.3
l_n_um = 0.45
w_p_um = 6.6
l_p_um = 0.4

[common]
w_n_um = 1.6
l_n_um = 0.45
w_p_um = 3.2
l_p_um = 0.4
"""
SWITCHES = [("tgate", "w 2 ", "w 4 "), ("tgate_ref", "w 3.3 ", "w 6.6 "), ("tgate_cm", "w 1.6 ", "w 3.2 ")]


def run_layout(tmp_path, text, kit="ihp-sg13g2", cell="tgate", options=()):
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    if text is not None:
        (design / "tgate.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", cell, "--design", str(design), "--out", str(out), "--kit", kit, *options])
    return status, out


def test_tgate_script_is_written(tmp_path, capsys):
    print("writing the tgate script from good sizes")
    status, out = run_layout(tmp_path, GOOD)
    assert status == 0
    text = (out / "tgate.tcl").read_text()
    assert "magic::gencell sg13g2::sg13_hv_nmos mn w 2 l 0.45" in text
    assert "magic::gencell sg13g2::sg13_hv_pmos mp w 4 l 0.4" in text
    for index, port in enumerate(["A", "B", "CLK", "CLKB", "VDD", "VSS"], start=1):
        assert f"label {port} c metal" in text
        assert f"port make {index}" in text
    assert "gds write ../gds/tgate.gds" in text


@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("not TOML", "[input\nw_n_um = = 2", "not a TOML file"),
    ("key missing", "[input]\nw_n_um = 2.0\n", "l_n_um = None"),
    ("text width", GOOD.replace("w_n_um = 2.0", 'w_n_um = "wide"'), "is not a number"),
    ("width just below the kit's minimum", GOOD.replace("w_n_um = 2.0", "w_n_um = 0.29"), "is not a number from 0.3"),
    ("PMOS width just below the kit's minimum", GOOD.replace("w_p_um = 4.0", "w_p_um = 0.29"), "is not a number from 0.3"),
    ("length just below the minimum", GOOD.replace("l_n_um = 0.45", "l_n_um = 0.44"), "is not a number"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, text, message):
    print(f"bad sizes: {case}")
    status, out = run_layout(tmp_path, text)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (out / "tgate.tcl").exists()


@pytest.mark.parametrize("cell, nmos, pmos", SWITCHES)
def test_each_switch_cell_takes_its_own_size(tmp_path, cell, nmos, pmos):
    print(f"{cell}: NMOS {nmos.strip()}, PMOS {pmos.strip()}, both tapped")
    status, out = run_layout(tmp_path, GOOD, cell=cell)
    assert status == 0
    text = (out / f"{cell}.tcl").read_text()
    assert f"sg13_hv_nmos mn {nmos}l 0.45 nf 1 guard 1" in text
    assert f"sg13_hv_pmos mp {pmos}l 0.4 nf 1 guard 1" in text
    assert "label VSS c metal1" in text
    assert f"gds write ../gds/{cell}.gds" in text


@pytest.mark.parametrize("cell, nmos, pmos", SWITCHES)
def test_tapless_variant_leaves_out_the_substrate_tap_only(tmp_path, cell, nmos, pmos):
    print(f"{cell} --no-tap: NMOS without its ring, PMOS keeps its n-well tie")
    status, out = run_layout(tmp_path, GOOD, cell=cell, options=["--no-tap"])
    assert status == 0
    assert not (out / f"{cell}.tcl").exists()
    text = (out / f"{cell}_notap.tcl").read_text()
    assert f"sg13_hv_nmos mn {nmos}l 0.45 nf 1 guard 0" in text
    assert f"sg13_hv_pmos mp {pmos}l 0.4 nf 1 guard 1" in text
    assert "label VDD c metal1" in text
    assert "label VSS" not in text
    assert f"load {cell}_notap -silent" in text
    assert f"gds write ../gds/{cell}_notap.gds" in text


def test_minimum_width_is_drawn(tmp_path):
    print("the kit's minimum, 0.30/0.30 um, is drawn, as the input switch fault sets it")
    text = GOOD.replace("w_n_um = 2.0", "w_n_um = 0.3").replace("w_p_um = 4.0", "w_p_um = 0.3")
    status, out = run_layout(tmp_path, text)
    assert status == 0
    text = (out / "tgate.tcl").read_text()
    assert "sg13_hv_nmos mn w 0.3 l 0.45" in text
    print("its drains, shorter than a via, are taken down on Metal2 before the via to Metal3")
    feet = [line.split()[2] for line, paint in zip(text.split("\n"), text.split("\n")[1:]) if paint == "paint via2"]
    assert feet.count("-0.91") == 2
    (tmp_path / "normal").mkdir()
    status, out = run_layout(tmp_path / "normal", GOOD)
    normal = (out / "tgate.tcl").read_text()
    assert [line.split()[2] for line, paint in zip(normal.split("\n"), normal.split("\n")[1:]) if paint == "paint via2"].count("-0.91") == 0


@pytest.mark.parametrize("cell", ["tgate_ref", "tgate_cm"])
def test_switch_cell_without_its_table_fails(tmp_path, capsys, cell):
    print(f"{cell} needs its own table")
    role = {"tgate_ref": "reference", "tgate_cm": "common"}[cell]
    text = GOOD.split(f"[{role}]")[0]
    status, out = run_layout(tmp_path, text, cell=cell)
    assert status == 2
    assert f"no [{role}] table" in capsys.readouterr().err
    assert not out.exists() or not any(out.glob("*.tcl"))


def test_tap_option_is_refused_where_no_variant_exists(tmp_path, capsys):
    print("caparray has no tap-less variant")
    design = tmp_path / "design"
    design.mkdir()
    (design / "capunit.toml").write_text((ROOT / "design" / "capunit.toml").read_text())
    out = tmp_path / "layout"
    status = cli.main(["layout", "caparray", "--design", str(design), "--out", str(out), "--no-tap"])
    assert status == 2
    assert "no variant without its substrate tap" in capsys.readouterr().err
    assert not out.exists()


def test_wrong_kit_fails_and_writes_nothing(tmp_path, capsys):
    print("kit nokit must be refused")
    status, out = run_layout(tmp_path, GOOD, kit="nokit")
    assert status == 2
    assert "kit 'nokit' is not supported" in capsys.readouterr().err
    assert not out.exists()


def test_mag_reader_fails_on_garbled_view():
    print("a device view without FIXED_BBOX must not parse")
    with pytest.raises(magic.TekalError):
        magic.parse_mag("magic\ntech ihp-sg13g2\n<< metal1 >>\nrect 0 0 10 10\n")
    with pytest.raises(ValueError):
        magic.parse_mag("magic\n<< metal1 >>\nrect 0 0 ten 10\nstring FIXED_BBOX 0 0 10 10\n")


def test_mag_reader_takes_the_geometry_box_only_when_asked():
    print("a guard-less device has no FIXED_BBOX; only fixed=False takes the box around its geometry")
    text = "magscale 1 2\n<< metal1 >>\nrect -10 -20 30 40\n<< poly >>\nrect -40 0 0 10\n"
    with pytest.raises(magic.TekalError):
        magic.parse_mag(text)
    layers, labels, bbox = magic.parse_mag(text, fixed=False)
    assert (bbox.x1, bbox.y1, bbox.x2, bbox.y2) == pytest.approx((-0.2, -0.1, 0.15, 0.2))
    with pytest.raises(magic.TekalError):
        magic.parse_mag("magscale 1 2\n<< labels >>\n", fixed=False)


def test_mag_reader_scales():
    print("magscale 1 2 gives 5 nm units, no magscale gives 10 nm")
    text = "<< metal5 >>\nrect -100 -100 100 100\n<< labels >>\nrlabel metal5 0 0 0 0 0 C2\nstring FIXED_BBOX -100 -100 100 100\n"
    layers, labels, bbox = magic.parse_mag(text)
    assert bbox.width == pytest.approx(2.0)
    layers, labels, bbox = magic.parse_mag("magscale 1 2\n" + text)
    assert bbox.width == pytest.approx(1.0)
    assert labels["C2"] == ("metal5", 0.0, 0.0)


@pytest.mark.parametrize("cell", ["capunit", "caparray"])
@pytest.mark.parametrize("case, text, message", [
    ("missing", None, "no such file"),
    ("no unit table", "[units]\nw_um = 5.72\nl_um = 5.72\n", "no [unit] table"),
    ("side just below the generator's minimum", "[unit]\nw_um = 1.99\nl_um = 5.72\n", "w_um = 1.99"),
    ("side just above the generator's maximum", "[unit]\nw_um = 5.72\nl_um = 30.01\n", "l_um = 30.01"),
])
def test_bad_unit_fails_and_writes_nothing(tmp_path, capsys, cell, case, text, message):
    print(f"{cell}: bad unit sizes: {case}")
    design = tmp_path / "design"
    design.mkdir()
    if text is not None:
        (design / "capunit.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", cell, "--design", str(design), "--out", str(out)])
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (out / f"{cell}.tcl").exists()


def test_devices_are_generated_into_the_shared_cache(tmp_path, device_cache):
    print("with TEKAL_DEVICE_CACHE set, the generated devices go there and not beside the script")
    status, out = run_layout(tmp_path, GOOD)
    assert status == 0
    assert not (out / "devices").exists()
    assert any(device_cache.glob("*/probe.tcl"))


@pytest.mark.parametrize("first, second", [(magic.Rect(0, 0, 1, 1), magic.Rect(2, -1, 3, 0.5)),
                                           (magic.Rect(2, -1, 3, 0.5), magic.Rect(0, 0, 1, 1))])
def test_bounds_holds_every_rectangle_in_either_order(first, second):
    box = magic.bounds([first, second])
    print(f"bounds of {first} and {second}: {box}")
    assert box == magic.Rect(0, -1, 3, 1)


def test_bounds_of_nothing_fails():
    print("the bounds of no rectangles must fail")
    with pytest.raises(magic.TekalError, match="no rectangles"):
        magic.bounds([])
