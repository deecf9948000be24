# Capacitor unit sizing

import pytest

from tekal import cli
from tekal.sizing import capunit


def size(tmp_path, unit_ff):
    spec = tmp_path / "modulator.toml"
    spec.write_text(f"[capacitors]\nunit_ff = {unit_ff}\n")
    out = tmp_path / "capunit.toml"
    return cli.main(["size", "capunit", "--spec", str(spec), "--out", str(out)]), out


def test_kit_constants():
    area, fringe = capunit.kit_cmim()
    print(f"cap_cmim: {area} fF/um2, {fringe} fF/um")
    assert area == pytest.approx(1.5)
    assert fringe == pytest.approx(0.04)


def test_fifty_femtofarad_unit_by_hand(tmp_path):
    # 5.72 um square: 5.72^2 x 1.5 fF/um2 + 4 x 5.72 um x 0.04 fF/um
    hand = 5.72 * 5.72 * 1.5 + 4 * 5.72 * 0.04
    print(f"hand calculation: {hand:.4f} fF")
    status, out = size(tmp_path, 50)
    assert status == 0
    text = out.read_text()
    assert "w_um = 5.72" in text and "l_um = 5.72" in text
    assert f"predicted_ff = {hand:.3f}" in text
    assert abs(hand - 50) < 0.05


@pytest.mark.parametrize("unit_ff", [0.99, 5000.1, '"fifty"'])
def test_unit_outside_range_fails(tmp_path, capsys, unit_ff):
    print(f"unit_ff = {unit_ff} must be refused")
    status, out = size(tmp_path, unit_ff)
    assert status == 2
    assert not out.exists()


def test_missing_spec_fails(tmp_path, capsys):
    status = cli.main(["size", "capunit", "--spec", str(tmp_path / "none.toml"), "--out", str(tmp_path / "o.toml")])
    assert status == 2
    assert "no such file" in capsys.readouterr().err
