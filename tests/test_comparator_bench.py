# Comparator bench on an ideal comparator with a known trip point

import math
import tomllib
from pathlib import Path

import pytest

from tekal import bench, ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "comparator_ideal.spice"
INSTANCE = "Xdut inp inn clk d db ibias pd vdd 0 comparator"
SPEC = tomllib.loads((ROOT / "spec" / "modulator.toml").read_text())


@pytest.fixture(scope="module")
def short_form(tmp_path_factory):
    """The deck that signoff runs, rendered from the bench template and the design tables."""
    folder = tmp_path_factory.mktemp("deck")
    return bench.render("comparator", folder, design=ROOT / "design", benches=ROOT / "benches",
                        spec=ROOT / "spec" / "modulator.toml").read_text()


def measure(deck, folder, **parameters):
    """Figures of the short form with the ideal comparator in place of the cells."""
    title, _, body = deck.partition("\n")
    assert body.count(INSTANCE) == 1
    given = " ".join(f"{name}={value}" for name, value in parameters.items())
    body = body.replace(INSTANCE, f"{INSTANCE} {given}")
    return ngspice.figures(ngspice.run(f"{title}\n.param vdd=3.0\n.include {IDEAL}\n{body}", folder))


def moved(trial_mv, stair_mv):
    """An ideal comparator whose trip point lies at trial_mv for the bisection and the delay run, and moves to
    stair_mv after 300 ns, where the staircase takes its decisions near it, so that the bracket misplaces it."""
    return {"offset": f"{trial_mv * 1e-3:.9g}", "shift": f"{(stair_mv - trial_mv) * 1e-3:.9g}"}


@pytest.mark.parametrize("offset_mv", [3.21, -3.21, 19.3, -19.3])
def test_known_trip_point_is_found(short_form, tmp_path, offset_mv):
    found = measure(short_form, tmp_path / "run", offset=offset_mv * 1e-3)
    print(f"trip at {offset_mv:+.3f} mV: staircase {found['offset_stair_mv']:+.3f} mV, bisection "
          f"{found['offset_mv']:+.5f} mV in {found['offset_bracket_uv']:.3f} uV, DC sweep {found['offset_dc_mv']:+.4f} mV")
    assert abs(found["offset_mv"] - offset_mv) * 1e3 <= 1.22
    assert found["offset_dc_mv"] == pytest.approx(offset_mv, abs=0.005)
    assert found["offset_bracket_uv"] <= 1.22
    assert abs(found["offset_stair_mv"] - offset_mv) <= 2.5


@pytest.mark.parametrize("edge", ["lower", "upper"])
def test_trip_point_near_a_bracket_edge_is_found(short_form, tmp_path, edge):
    # The staircase flips between 2.5 mV and 5 mV, so the bisection's bracket runs from 2.0 mV to 5.5 mV
    trial_mv = 2.0006 if edge == "lower" else 5.4994
    print(f"the trials see the trip point at {trial_mv} mV, 0.6 uV inside the bracket's {edge} end")
    found = measure(short_form, tmp_path / "run", **moved(trial_mv, 3.0 if edge == "lower" else 4.0))
    error_uv = (found["offset_mv"] - trial_mv) * 1e3
    print(f"  staircase {found['offset_stair_mv']:+.3f} mV, bisection {found['offset_mv']:+.5f} mV "
          f"in {found['offset_bracket_uv']:.3f} uV, {error_uv:+.3f} uV from the true trip point")
    assert found["offset_stair_mv"] == pytest.approx(3.75)
    assert abs(error_uv) <= 1.22


@pytest.mark.parametrize("edge, trial_mv, stair_mv", [("lower", 1.9994, 3.0), ("upper", 5.5006, 4.0)])
def test_bracket_that_does_not_close_fails(short_form, tmp_path, edge, trial_mv, stair_mv):
    print(f"the trials see the trip point at {trial_mv} mV, 0.6 uV past the bracket's {edge} end: the run must fail")
    with pytest.raises(TekalError, match="every bisection trial decided") as caught:
        measure(short_form, tmp_path / "run", **moved(trial_mv, stair_mv))
    print(f"  failed: {str(caught.value)[:160]}")


def test_settled_fraction_against_a_single_pole(short_form, tmp_path):
    tau_ns = 8.0
    bench_values = tomllib.loads((ROOT / "design" / "ota.toml").read_text())
    slow = bench_values["predicted"]["slow"]
    source_ns = slow["r_closed_ohm"] * (slow["c_o_ff"] - bench_values["load"]["c_preamp_ff"]) * 1e-6
    window_ns = SPEC["preamp"]["window_ns"]

    # Step response of the amplifier's pole behind the source's own
    hand = 1 - (tau_ns * math.exp(-window_ns / tau_ns) - source_ns * math.exp(-window_ns / source_ns)) / (tau_ns - source_ns)
    found = measure(short_form, tmp_path / "run", offset=1e-3, tau=f"{tau_ns}n")
    print(f"one pole of {tau_ns} ns behind the source's {source_ns:.3f} ns: settled {found['preamp_settled']:.5f} "
          f"after {window_ns} ns, hand {hand:.5f}")
    assert found["preamp_settled"] == pytest.approx(hand, abs=0.002)
    assert found["preamp_settled"] < 0.99


@pytest.mark.parametrize("hysteresis_uv", [20.0, -20.0])
def test_trip_point_after_a_one_is_found(short_form, tmp_path, hysteresis_uv):
    print(f"an ideal comparator whose trip point lies {hysteresis_uv:+g} uV lower after a 1 than after a 0")
    found = measure(short_form, tmp_path / "run", offset=1e-3, hysteresis=f"{hysteresis_uv * 1e-6:.6g}")
    print(f"  history {found['history_uv']:+.3f} uV in {found['history_bracket_uv']:.3f} uV, delay "
          f"{found['delay_rise_ns']:.3f} ns rising and {found['delay_fall_ns']:.3f} ns falling")
    assert found["history_uv"] == pytest.approx(-hysteresis_uv, abs=1.22)
    assert found["history_bracket_uv"] <= 1.22
    assert found["offset_mv"] == pytest.approx(1.0, abs=1.22e-3)


@pytest.mark.parametrize("hysteresis_uv", [50.6, -50.6])
def test_history_past_its_bracket_fails(short_form, tmp_path, hysteresis_uv):
    print(f"a trip point {hysteresis_uv:+g} uV lower after a 1, past the 50 uV bracket: the run must fail")
    with pytest.raises(TekalError, match="trip point after a 1 lies more than 50 uV") as caught:
        measure(short_form, tmp_path / "run", offset=1e-3, hysteresis=f"{hysteresis_uv * 1e-6:.6g}")
    print(f"  failed: {str(caught.value)[:160]}")


@pytest.mark.parametrize("case, parameters", [
    ("trip above the staircase", {"offset": 21e-3}),
    ("trip below the staircase", {"offset": -21e-3}),
    ("decision of the wrong sense", {"gain": -100}),
])
def test_undecided_trip_point_fails(short_form, tmp_path, case, parameters):
    print(f"{case}: the run must fail instead of printing an offset")
    with pytest.raises(TekalError) as caught:
        measure(short_form, tmp_path / "run", **parameters)
    print(f"  failed: {str(caught.value)[:160]}")
