# Loopgain bench: operating-point check and DC paths

import shutil
from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"


def check_deck(cm_mv, sump_mv, sumn_mv):
    return bench.fill(CASES / "opcheck.sp.j2", dict(cm_mv=cm_mv, sump_mv=sump_mv, sumn_mv=sumn_mv), search=[BENCHES])


# Operating-point check on ideal sources

@pytest.mark.parametrize("cm_mv, sump_mv, sumn_mv", [
    (0.0, 0.0, 0.0), (49.9, 0.0, 0.0), (-49.9, 0.0, 0.0), (0.0, 9.9, -9.9), (0.0, -9.9, 9.9), (30.0, 9.9, 9.9),
])
def test_operating_point_inside_passes(tmp_path, cm_mv, sump_mv, sumn_mv):
    print(f"common mode {cm_mv} mV from VCM, SUMP {sump_mv} mV and SUMN {sumn_mv} mV from it must pass")
    found = ngspice.figures(ngspice.run(check_deck(cm_mv, sump_mv, sumn_mv), tmp_path / "run"))
    print(f"printed {found}")
    assert found["op_cm_error_mv"] == pytest.approx(cm_mv, abs=1e-3)
    assert found["op_sump_error_mv"] == pytest.approx(sump_mv, abs=1e-3)
    assert found["op_sumn_error_mv"] == pytest.approx(sumn_mv, abs=1e-3)


@pytest.mark.parametrize("cm_mv, sump_mv, sumn_mv, message", [
    (50.1, 0.0, 0.0, "common mode"), (-50.1, 0.0, 0.0, "common mode"),
    (0.0, 10.1, 0.0, "SUMP"), (0.0, -10.1, 0.0, "SUMP"),
    (0.0, 0.0, 10.1, "SUMN"), (0.0, 0.0, -10.1, "SUMN"),
])
def test_operating_point_just_past_fails(tmp_path, cm_mv, sump_mv, sumn_mv, message):
    print(f"common mode {cm_mv} mV, SUMP {sump_mv} mV, SUMN {sumn_mv} mV must fail naming {message}")
    with pytest.raises(TekalError, match=message):
        ngspice.run(check_deck(cm_mv, sump_mv, sumn_mv), tmp_path / "run")


# The bench on the integrator schematic

def bench_copy(tmp_path, drop=()):
    """A copy of the bench templates with the named lines of the DC paths taken out."""
    folder = tmp_path / "benches"
    shutil.copytree(BENCHES, folder)
    paths = folder / "integrator_dc.j2"
    lines = paths.read_text().split("\n")
    kept = [line for line in lines if not any(line.startswith(name) for name in drop)]
    assert len(lines) - len(kept) == len(drop), f"not every line of {drop} was found"
    paths.write_text("\n".join(kept))
    return folder


def test_bench_passes_at_typical(tmp_path, monkeypatch):
    print("the loopgain bench with its DC paths passes its operating-point check at typical")
    monkeypatch.chdir(ROOT)
    corner, folder, found = run.run("loopgain", "typical", benches=bench_copy(tmp_path), runs=tmp_path / "runs")
    print(f"op_cm_error_mv = {found['op_cm_error_mv']:.3f}, dc_loop_gain_db = {found['dc_loop_gain_db']:.2f}, "
          f"unity_gain_mhz = {found['unity_gain_mhz']:.1f}, phase_margin_deg = {found['phase_margin_deg']:.1f}")
    assert abs(found["op_cm_error_mv"]) <= 50
    for name in ("dc_loop_gain_db", "dc_loop_phase_deg", "unity_gain_mhz", "phase_margin_deg"):
        assert name in found


def test_bench_without_dc_paths_fails(tmp_path, monkeypatch):
    drop = ("Lsump", "Rsumppath", "Lsumn", "Rsumnpath", "Lcmc", "Rcmcpath", "Bcmc")
    print(f"the loopgain bench without {', '.join(drop)} must fail its operating-point check (R1)")
    monkeypatch.chdir(ROOT)
    with pytest.raises(TekalError, match="more than .* mV from") as caught:
        run.run("loopgain", "typical", benches=bench_copy(tmp_path, drop), runs=tmp_path / "runs")
    print(f"failed as expected: {str(caught.value)[:100]}")
