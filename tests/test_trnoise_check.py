# Stepping noise sources against .noise

import math
from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
TOLERANCE = 0.10
# sqrt(2 / 2048) = 3.1 %, a third of the tolerance on the variance
STEPS = dict(step_ns=48.828125, delay_ns=2, samples=2048)
RC = dict(resistance=10e3, capacitance=100e-15, max_step_ns=1, **STEPS)
OTA = dict(ibias_ua=10, sampling_ff=300, integrating_ff=500, load_ff=30, gain_hz=1e3, noise_stop_hz=1e10,
           max_step_ns=4, **STEPS)
CIRCUITS = {"rc": ("trnoise_rc.sp.j2", RC, ()), "ota": ("trnoise_ota.sp.j2", OTA, (ROOT / "cells" / "ota.spice",))}
FIGURES = ("noise_rms_uv", "sampled_rms_uv", "sample_count")


def typical():
    return run.parse_corner("typical", read_toml(ROOT / "signoff" / "modulator.limits.toml"))


def render(template, **values):
    return bench.fill(CASES / template, values, search=[BENCHES])


def sampled(circuit, folder, scale=1.0, edit=None):
    """Figures of a circuit's run at typical, with the source's rms times scale."""
    template, values, cells = CIRCUITS[circuit]
    text = render(template, scale=scale, **values)

    # Apply a single edit to the rendered deck
    if edit:
        old, new = edit
        assert text.count(old) == 1, f"{old!r} is not in the rendered deck once"
        text = text.replace(old, new)

    deck = run.compose(text, typical(), run.models(), cells)
    found = ngspice.figures(ngspice.run(deck, folder), f"the {circuit} run")
    if missing := [name for name in FIGURES if name not in found]:
        raise TekalError(f"the {circuit} run printed no {', '.join(missing)}")
    if found["sample_count"] != values["samples"]:
        raise TekalError(f"the {circuit} run sampled {found['sample_count']:g} steps, not {values['samples']}")
    return found


def variance_ratio(noise_rms_uv, sampled_rms_uv):
    """Variance of the samples over the variance from .noise."""
    for name, value in (("the .noise", noise_rms_uv), ("the sampled", sampled_rms_uv)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TekalError(f"{name} rms {value!r} uV is not a positive number")
    return (sampled_rms_uv / noise_rms_uv) ** 2


def agrees(noise_rms_uv, sampled_rms_uv):
    return abs(variance_ratio(noise_rms_uv, sampled_rms_uv) - 1) <= TOLERANCE


# Comparison at typical

def test_rc_samples_match_ktc(tmp_path):
    found = sampled("rc", tmp_path / "run")
    ktc_uv = 1e6 * math.sqrt(BOLTZMANN * (typical()["temp"] + 273.15) / RC["capacitance"])
    ratio = variance_ratio(found["noise_rms_uv"], found["sampled_rms_uv"])
    print(f"RC 10 kOhm, 100 fF: sampled {found['sampled_rms_uv']:.2f} uV rms vs .noise {found['noise_rms_uv']:.2f} "
          f"(kT/C {ktc_uv:.2f}), variance ratio {ratio:.4f} against 1 +- {TOLERANCE}")
    assert found["noise_rms_uv"] == pytest.approx(ktc_uv, rel=0.005)
    assert agrees(found["noise_rms_uv"], found["sampled_rms_uv"])


def test_ota_samples_match_noise(tmp_path):
    found = sampled("ota", tmp_path / "run")
    capacitor_gain = (OTA["integrating_ff"] + OTA["sampling_ff"]) / OTA["integrating_ff"]
    ratio = variance_ratio(found["noise_rms_uv"], found["sampled_rms_uv"])
    print(f"OTA loop: sampled {found['sampled_rms_uv']:.2f} uV rms vs .noise {found['noise_rms_uv']:.2f}, "
          f"variance ratio {ratio:.4f} against 1 +- {TOLERANCE} (source {found['source_rms_uv']:.2f} uV rms, "
          f"gain {found['closed_loop_gain']:.4f} vs {capacitor_gain:.4f} from the capacitors)")
    assert found["closed_loop_gain"] == pytest.approx(capacitor_gain, rel=0.02)
    assert agrees(found["noise_rms_uv"], found["sampled_rms_uv"])


@pytest.mark.parametrize("circuit", ["rc", "ota"])
def test_source_wrong_by_two_is_seen(tmp_path, circuit):
    found = sampled(circuit, tmp_path / "run", scale=math.sqrt(2))
    ratio = variance_ratio(found["noise_rms_uv"], found["sampled_rms_uv"])
    print(f"{circuit} with the source's variance doubled: sampled {found['sampled_rms_uv']:.2f} uV rms vs .noise "
          f"{found['noise_rms_uv']:.2f}, variance ratio {ratio:.4f} must be outside 1 +- {TOLERANCE}")
    assert not agrees(found["noise_rms_uv"], found["sampled_rms_uv"])


# Comparison limits

@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_variance_ratio_at_the_limit(ratio, inside):
    print(f"a variance ratio of {ratio} must {'pass' if inside else 'fail'} against 1 +- {TOLERANCE}")
    assert agrees(200.0, 200.0 * math.sqrt(ratio)) is inside


@pytest.mark.parametrize("noise_rms_uv, sampled_rms_uv", [(0.0, 200.0), (200.0, -1.0), (float("nan"), 200.0),
                                                         (200.0, float("inf")), (None, 200.0), ("200", 200.0)])
def test_garbled_figure_fails(noise_rms_uv, sampled_rms_uv):
    print(f"rms figures {noise_rms_uv!r} and {sampled_rms_uv!r} must fail")
    with pytest.raises(TekalError, match="is not a positive number"):
        agrees(noise_rms_uv, sampled_rms_uv)


# Runs that can't give both figures

def test_noise_without_ac_input_fails(tmp_path):
    print("an RC run whose .noise input source has no AC value must fail")
    with pytest.raises(TekalError, match="noise simulation\\(s\\) aborted|has no AC value"):
        sampled("rc", tmp_path / "run", edit=("Vinject inject 0 dc 0 ac 1", "Vinject inject 0 dc 0"))


def test_missing_figure_fails(tmp_path):
    print("an RC run that prints no noise_rms_uv must fail")
    with pytest.raises(TekalError, match="printed no noise_rms_uv"):
        sampled("rc", tmp_path / "run", edit=("print noise_rms_uv\n", ""))


def test_short_sample_fails(tmp_path):
    print(f"an RC run that samples {STEPS['samples'] - 1} steps must fail")
    with pytest.raises(TekalError, match=f"sampled {STEPS['samples'] - 1} steps, not {STEPS['samples']}"):
        sampled("rc", tmp_path / "run", edit=(f"v(out)[1, {STEPS['samples']}]", f"v(out)[1, {STEPS['samples'] - 1}]"))
