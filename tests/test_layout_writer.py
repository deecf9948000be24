# Layout Tcl writer

import pytest

from tekal import cli
from tekal.layout import magic

GOOD = """[input]
w_n_um = 2.0
l_n_um = 0.45
w_p_um = 4.0
l_p_um = 0.4
"""


def run_layout(tmp_path, text, kit="ihp-sg13g2"):
    design = tmp_path / "design"
    design.mkdir()
    if text is not None:
        (design / "tgate.toml").write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "tgate", "--design", str(design), "--out", str(out), "--kit", kit])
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
    ("width just below the generator's minimum", GOOD.replace("w_n_um = 2.0", "w_n_um = 0.14"), "is not a number"),
    ("length just below the minimum", GOOD.replace("l_n_um = 0.45", "l_n_um = 0.44"), "is not a number"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, text, message):
    print(f"bad sizes: {case}")
    status, out = run_layout(tmp_path, text)
    assert status == 2
    assert message in capsys.readouterr().err
    assert not (out / "tgate.tcl").exists()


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
