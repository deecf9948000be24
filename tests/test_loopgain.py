# Tian loop-gain probe

import math
import re
import shutil
from pathlib import Path

import pytest

from tekal import bench, ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
SINGLE_POLE = dict(gm=170e-6, r_o=20e6, c_f_p=500e-15, c_f_n=500e-15, c_s=300e-15, c_l=200e-15,
                   feedback="negative", f_stop=10e9, f_dc=10)
TWO_POLE = dict(gm=170e-6, r_o=20e6, c_f=500e-15, c_s=300e-15, c_l=200e-15,
                stage_gm=1e-3, stage_r=1e3, stage_c=3.6e-12)


def deck(template, **values):
    return bench.fill(CASES / template, values, search=[BENCHES])


def measure(text, folder):
    return ngspice.figures(ngspice.run(text, folder))


def feedback_factor(c_f, c_s):
    return c_f / (c_f + c_s)


def output_capacitance(c_f, c_s, c_l):
    return c_l + c_f * c_s / (c_f + c_s)


def pole_hz(resistance, capacitance):
    return 1 / (2 * math.pi * resistance * capacitance)


def crossing(t0, poles):
    """Unity-gain frequency in Hz and phase margin in degrees of T0 / prod(1 + jf/p)."""
    def magnitude(f):
        return t0 / math.prod(abs(1 + 1j * f / p) for p in poles)

    # Bisect on a log scale from DC
    low, high = 1e-3, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if magnitude(middle) > 1 else (low, middle)
    return middle, 180 - sum(math.degrees(math.atan(middle / p)) for p in poles)


def wrapped(degrees):
    return (degrees + 180) % 360 - 180


# Hand-computed amplifiers

def test_single_pole_matches_hand(tmp_path):
    gm, r_o = SINGLE_POLE["gm"], SINGLE_POLE["r_o"]
    k = feedback_factor(SINGLE_POLE["c_f_p"], SINGLE_POLE["c_s"])
    c_o = output_capacitance(SINGLE_POLE["c_f_p"], SINGLE_POLE["c_s"], SINGLE_POLE["c_l"])
    gain_db = 20 * math.log10(gm * r_o * k)
    unity_mhz = gm * k / (2 * math.pi * c_o) / 1e6
    found = measure(deck("loopgain_single_pole.sp.j2", **SINGLE_POLE), tmp_path / "run")
    print(f"single pole: {found['dc_loop_gain_db']:.3f} dB vs {gain_db:.3f}, {found['dc_loop_phase_deg']:.3f} deg vs 0, "
          f"{found['unity_gain_mhz']:.3f} MHz vs {unity_mhz:.3f}, {found['phase_margin_deg']:.2f} deg vs 90")
    assert found["dc_loop_gain_db"] == pytest.approx(gain_db, abs=0.1)
    assert found["dc_loop_phase_deg"] == pytest.approx(0, abs=1)
    assert found["unity_gain_mhz"] == pytest.approx(unity_mhz, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(90, abs=1)


def test_two_pole_matches_hand(tmp_path):
    values = TWO_POLE
    k = feedback_factor(values["c_f"], values["c_s"])
    t0 = values["stage_gm"] * values["stage_r"] * values["gm"] * values["r_o"] * k
    c_o = output_capacitance(values["c_f"], values["c_s"], values["c_l"])
    poles = (pole_hz(values["r_o"], c_o), pole_hz(values["stage_r"], values["stage_c"]))
    unity_hz, margin = crossing(t0, poles)
    found = measure(deck("loopgain_two_pole.sp.j2", **values), tmp_path / "run")
    print(f"two poles at {poles[0] / 1e3:.1f} kHz and {poles[1] / 1e6:.1f} MHz: "
          f"{found['dc_loop_gain_db']:.3f} dB vs {20 * math.log10(t0):.3f}, "
          f"{found['unity_gain_mhz']:.3f} MHz vs {unity_hz / 1e6:.3f}, {found['phase_margin_deg']:.2f} deg vs {margin:.2f}")
    assert found["dc_loop_gain_db"] == pytest.approx(20 * math.log10(t0), abs=0.1)
    assert found["dc_loop_phase_deg"] == pytest.approx(0, abs=1)
    assert found["unity_gain_mhz"] == pytest.approx(unity_hz / 1e6, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=1)


@pytest.mark.parametrize("c_f_p, c_f_n", [(505e-15, 500e-15), (500e-15, 505e-15)])
def test_unequal_sides_read_the_mean(tmp_path, c_f_p, c_f_n):
    k = feedback_factor(SINGLE_POLE["c_f_p"], SINGLE_POLE["c_s"])
    c_o = output_capacitance(SINGLE_POLE["c_f_p"], SINGLE_POLE["c_s"], SINGLE_POLE["c_l"])
    gain_db = 20 * math.log10(SINGLE_POLE["gm"] * SINGLE_POLE["r_o"] * k)
    unity_mhz = SINGLE_POLE["gm"] * k / (2 * math.pi * c_o) / 1e6
    values = SINGLE_POLE | dict(c_f_p=c_f_p, c_f_n=c_f_n)
    found = measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")
    print(f"C_f {c_f_p * 1e15:.0f}/{c_f_n * 1e15:.0f} fF: {found['dc_loop_gain_db']:.3f} dB vs {gain_db:.3f}, "
          f"{found['unity_gain_mhz']:.3f} MHz vs {unity_mhz:.3f}, {found['phase_margin_deg']:.2f} deg vs 90")
    assert found["dc_loop_gain_db"] == pytest.approx(gain_db, abs=0.2)
    assert found["unity_gain_mhz"] == pytest.approx(unity_mhz, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(90, abs=1)


# Loop polarity and injection mode

def test_positive_feedback_reads_180_degrees(tmp_path):
    values = SINGLE_POLE | dict(feedback="positive")
    found = measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")
    print(f"positive feedback: {found['dc_loop_phase_deg']:.3f} deg at 10 Hz vs 180")
    assert abs(wrapped(found["dc_loop_phase_deg"] - 180)) < 1


@pytest.mark.parametrize("feedback", ["positive", "negative"])
def test_loop_that_must_be_negative(tmp_path, feedback):
    print(f"with the loop required to be negative, {feedback} feedback must {'fail' if feedback == 'positive' else 'pass'}")
    text = deck("loopgain_single_pole.sp.j2", **(SINGLE_POLE | dict(feedback=feedback, negative=True)))
    if feedback == "positive":
        with pytest.raises(TekalError, match="loop is positive"):
            measure(text, tmp_path / "run")
    else:
        assert abs(measure(text, tmp_path / "run")["dc_loop_phase_deg"]) < 1


def test_common_mode_injection_reads_no_loop(tmp_path):
    text = deck("loopgain_single_pole.sp.j2", **SINGLE_POLE)

    # Give the n side the sign of the p side
    for source in ("vtiann", "itiann"):
        line = f"alter {source} acmag = -1"
        assert text.count(line) == 1, f"{line!r} is not in the rendered deck once"
        text = text.replace(line, f"alter {source} acmag = 1")

    with pytest.raises(TekalError, match="below 1 at 10 Hz"):
        ngspice.run(text, tmp_path / "run")
    logged = re.search(r"^dc_loop_gain_db = (\S+)", (tmp_path / "run" / "run.log").read_text(), re.M)
    assert logged, "the refused run logged no dc_loop_gain_db"
    print(f"common-mode injection: the differential reading is {float(logged[1]):.1f} dB, refused")
    assert float(logged[1]) < -100


# Limits

def test_gain_just_above_one_crosses(tmp_path):
    values = SINGLE_POLE | dict(r_o=9800)
    t0 = values["gm"] * values["r_o"] * feedback_factor(values["c_f_p"], values["c_s"])
    c_o = output_capacitance(values["c_f_p"], values["c_s"], values["c_l"])
    unity_hz, margin = crossing(t0, [pole_hz(values["r_o"], c_o)])
    found = measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")
    print(f"T0 = {t0:.3f}: {found['dc_loop_gain_db']:.3f} dB vs {20 * math.log10(t0):.3f}, "
          f"{found['unity_gain_mhz']:.3f} MHz vs {unity_hz / 1e6:.3f}, {found['phase_margin_deg']:.2f} deg vs {margin:.2f}")
    assert found["dc_loop_gain_db"] == pytest.approx(20 * math.log10(t0), abs=0.1)
    assert found["unity_gain_mhz"] == pytest.approx(unity_hz / 1e6, rel=0.02)
    assert found["phase_margin_deg"] == pytest.approx(margin, abs=1)


def test_gain_just_below_one_fails(tmp_path):
    values = SINGLE_POLE | dict(r_o=9200)
    t0 = values["gm"] * values["r_o"] * feedback_factor(values["c_f_p"], values["c_s"])
    print(f"T0 = {t0:.3f} at 10 Hz must fail")
    with pytest.raises(TekalError, match="below 1 at 10 Hz"):
        measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")


def test_no_crossing_in_sweep_fails(tmp_path):
    print("a sweep to 1 MHz, which ends before the 43.6 MHz crossing, must fail")
    values = SINGLE_POLE | dict(f_stop=1e6)
    with pytest.raises(TekalError, match="stays above 1 up to 1e\\+06 Hz"):
        measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")


@pytest.mark.parametrize("f_dc", [0.5, 2e10])
def test_reading_point_outside_sweep_fails(tmp_path, f_dc):
    print(f"reading the loop at {f_dc:g} Hz, outside the sweep from 1 Hz to 10 GHz, must fail")
    values = SINGLE_POLE | dict(f_dc=f_dc)
    with pytest.raises(TekalError, match="but swept from 1 to 1e\\+10 Hz"):
        measure(deck("loopgain_single_pole.sp.j2", **values), tmp_path / "run")


# Missing inputs

def test_deck_without_probe_fails(tmp_path):
    print("a deck whose probe lines are missing must fail")
    lines = deck("loopgain_single_pole.sp.j2", **SINGLE_POLE).split("\n")
    text = "\n".join(line for line in lines if not re.match(r"[VI]tian", line))
    assert len(text.split("\n")) == len(lines) - 6
    with pytest.raises(TekalError, match="no such device or model name vtianp"):
        measure(text, tmp_path / "run")


def test_probe_missing_nodes_fails(tmp_path):
    print("a probe given only its p-side nodes must fail to render")
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(BENCHES / "tian.j2", benches)
    (benches / "halfprobe.sp.j2").write_text('Half probe\n{% import "tian.j2" as tian %}\n{{ tian.probe("op", "fp") }}\n')
    with pytest.raises(TekalError, match="driver_n"):
        bench.render("halfprobe", tmp_path / "out", design=tmp_path / "design", benches=benches)
