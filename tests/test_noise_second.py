# Noise figure: the small-signal sum against the transient with stepping sources

import math
import os
from pathlib import Path

import pytest

from tekal import noise, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
CLOCKS = 256
# 256 clocks leave 248 samples and 247 steps, and the fit takes 3 parameters, so the variance of the
# transient's samples has a relative standard error of sqrt(2 / 244) = 9.05 %
STEPS = CLOCKS - noise.SKIPPED_CLOCKS - 1
TOLERANCE = math.sqrt(2 / (STEPS - 3))
CAPACITOR_TOLERANCE = 0.005


def variance_ratio(small_signal_uvrms, transient_uvrms):
    """Variance of the transient's samples over the small-signal sum's."""
    for name, value in (("the small-signal", small_signal_uvrms), ("the transient's", transient_uvrms)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TekalError(f"{name} per-sample rms {value!r} uV is not a positive number")
    return (transient_uvrms / small_signal_uvrms) ** 2


def agrees(small_signal_uvrms, transient_uvrms):
    return abs(variance_ratio(small_signal_uvrms, transient_uvrms) - 1) <= TOLERANCE


@pytest.fixture(scope="module")
def typical(tmp_path_factory):
    """The long form of the noise bench at typical on the schematics, with its post script."""
    folder = tmp_path_factory.mktemp("noise") / "run"
    # The post script's command is relative to the project's root
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        corner, folder, found = run.run("noise", "typical", folder=folder, benches=ROOT / "benches",
                                        cells=ROOT / "cells", design=ROOT / "design",
                                        limits=ROOT / "signoff" / "modulator.limits.toml",
                                        config=ROOT / "signoff" / "modulator.toml")
    finally:
        os.chdir(here)
    return found


# Comparison at typical

def test_transient_matches_small_signal(typical):
    ratio = variance_ratio(typical["noise_sample_uvrms"], typical["noise_sample_transient_uvrms"])
    print(f"per-sample input noise at typical: small-signal {typical['noise_sample_uvrms']:.2f} uV rms "
          f"(sampled {typical['noise_sampled_uvrms']:.2f}, integrating {typical['noise_integrating_uvrms']:.2f}), "
          f"transient {typical['noise_sample_transient_uvrms']:.2f} from {typical['noise_samples']:g} samples; "
          f"variance ratio {ratio:.4f} against 1 +- {TOLERANCE:.4f}")
    assert typical["noise_samples"] == CLOCKS - noise.SKIPPED_CLOCKS
    assert agrees(typical["noise_sample_uvrms"], typical["noise_sample_transient_uvrms"])


@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_twice_the_variance_falls_outside(typical, factor):
    # The residual variance is the sources' variance times the loop's gain squared, so a source of
    # twice the variance doubles it
    scaled = typical["noise_sample_transient_uvrms"] * math.sqrt(factor)
    ratio = variance_ratio(typical["noise_sample_uvrms"], scaled)
    print(f"a transient source of {factor:g} times the variance gives {scaled:.2f} uV rms, variance ratio {ratio:.3f}, "
          f"which must lie outside 1 +- {TOLERANCE:.4f}")
    assert not agrees(typical["noise_sample_uvrms"], scaled)


def test_measured_capacitors_are_the_drawn_units(typical):
    unit = read_toml(ROOT / "design" / "capunit.toml")["unit"]["target_ff"]
    units = read_toml(ROOT / "spec" / "modulator.toml")["capacitors"]
    for name in ("c_in", "c_ref", "c_int"):
        drawn = unit * units[f"{name}_units"]
        measured = typical[f"noise_{name}_ff"]
        print(f"{name}: measured {measured:.3f} fF against {units[f'{name}_units']} units of {unit} fF = {drawn:g} fF "
              f"+- {CAPACITOR_TOLERANCE:.1%}")
        assert measured == pytest.approx(drawn, rel=CAPACITOR_TOLERANCE)


def test_loop_gain_is_the_capacitors(typical):
    print(f"noise_gain_transient = {typical['noise_gain_transient']:.5f} from the reference step against "
          f"noise_gain_capacitors = {typical['noise_gain_capacitors']:.5f} +- {noise.GAIN_TOLERANCE:.0%}")
    assert typical["noise_gain_transient"] == pytest.approx(typical["noise_gain_capacitors"], rel=noise.GAIN_TOLERANCE)


# Comparison limits

@pytest.mark.parametrize("ratio, inside", [(1 + TOLERANCE - 1e-4, True), (1 + TOLERANCE + 1e-4, False),
                                           (1 - TOLERANCE + 1e-4, True), (1 - TOLERANCE - 1e-4, False)])
def test_ratio_at_the_limit(ratio, inside):
    print(f"a variance ratio of {ratio:.5f} must {'pass' if inside else 'fail'} against 1 +- {TOLERANCE:.5f}")
    assert agrees(500.0, 500.0 * math.sqrt(ratio)) is inside


@pytest.mark.parametrize("small_signal, transient", [(0.0, 480.0), (480.0, -1.0), (float("nan"), 480.0),
                                                     (480.0, float("inf")), (None, 480.0), ("480", 480.0),
                                                     (True, 480.0)])
def test_garbled_figure_fails(small_signal, transient):
    print(f"per-sample figures {small_signal!r} and {transient!r} must fail")
    with pytest.raises(TekalError, match="is not a positive number"):
        agrees(small_signal, transient)
