# Two-stage on-resistance sweep of the settle deck

from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
INPUT_MV = 5.0
RESISTANCE_PERCENT = 0.5
# Broad hump of 3 kOhm at 1.0 V on 2 kOhm, the coarse sweep's peak
HUMP = "2000 + 1000 * exp(-((v(a) - 1.0) / 0.3) * ((v(a) - 1.0) / 0.3))"


def spike(at_v, height_ohm=1500, width_v=0.002):
    """A peak far narrower than the coarse step, which only a 5 mV point can see."""
    return f"{height_ohm} * exp(-((v(a) - {at_v}) / {width_v}) * ((v(a) - {at_v}) / {width_v}))"


def sweeps(folder, resistance=None, corner="typical"):
    """Figures of the full and the two-stage sweep of the drawn tgate, or of an ideal element where resistance is given."""
    deck = bench.fill(CASES / "ron_sweeps.sp.j2", {"resistance": resistance}, search=[BENCHES])
    parsed = run.parse_corner(corner, read_toml(LIMITS))
    cells = [] if resistance else [ROOT / "cells" / "tgate.spice"]
    return ngspice.figures(ngspice.run(run.compose(deck, parsed, run.models(), cells), folder))


def agree(found):
    """The two sweeps' peak inputs within 5 mV and peak resistances within 0.5 %."""
    input_mv = 1000 * abs(found["refined_at_v"] - found["full_at_v"])
    resistance_percent = 100 * abs(found["refined_peak_ohm"] / found["full_peak_ohm"] - 1)
    print(f"  full sweep {found['full_peak_ohm']:.1f} ohm at {found['full_at_v']:.4f} V, two-stage "
          f"{found['refined_peak_ohm']:.1f} ohm at {found['refined_at_v']:.4f} V: {input_mv:.2f} mV and "
          f"{resistance_percent:.3f} % apart")
    return input_mv <= INPUT_MV and resistance_percent <= RESISTANCE_PERCENT


# The drawn switch

@pytest.mark.parametrize("corner", ["ss_2v7_125c", "typical", "ff_3v3_m40c"])
def test_tgate_peak_found_by_both_sweeps(tmp_path, corner):
    print(f"the drawn tgate schematic at {corner}: both sweeps find the same peak")
    found = sweeps(tmp_path / "run", corner=corner)
    assert agree(found)


# Ideal elements

@pytest.mark.parametrize("at_v", [0.955, 1.045])
def test_narrow_peak_inside_the_window_is_found(tmp_path, at_v):
    print(f"a 2 mV wide peak at {at_v} V, within 50 mV of the coarse peak at 1.0 V, is found")
    found = sweeps(tmp_path / "run", f"{HUMP} + {spike(at_v)}")
    assert agree(found)
    assert found["refined_at_v"] == pytest.approx(at_v, abs=1e-4)


@pytest.mark.parametrize("at_v", [0.945, 1.055])
def test_narrow_peak_just_past_the_window_is_missed(tmp_path, at_v):
    print(f"a 2 mV wide peak at {at_v} V, 55 mV from the coarse peak, is missed, so the sweeps disagree")
    found = sweeps(tmp_path / "run", f"{HUMP} + {spike(at_v)}")
    assert not agree(found)
    assert found["full_at_v"] == pytest.approx(at_v, abs=1e-4)
    assert found["refined_at_v"] == pytest.approx(1.0, abs=1e-4)


def test_narrow_peak_between_coarse_points_is_missed(tmp_path):
    print("a 2 mV wide peak at 1.725 V, between two coarse points far from the hump, is missed")
    found = sweeps(tmp_path / "run", f"{HUMP} + {spike(1.725)}")
    assert not agree(found)
    assert found["refined_at_v"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("first_v, second_v", [(0.96, 1.04), (1.04, 0.96)])
def test_higher_of_two_peaks_in_the_window_wins(tmp_path, first_v, second_v):
    print(f"peaks of 1500 ohm at {first_v} V and 1200 ohm at {second_v} V: the higher wins")
    found = sweeps(tmp_path / "run", f"{HUMP} + {spike(first_v)} + {spike(second_v, 1200)}")
    assert agree(found)
    assert found["refined_at_v"] == pytest.approx(first_v, abs=1e-4)


@pytest.mark.parametrize("resistance, at_v", [("1000 + 1000 * v(a)", 2.5), ("3500 - 1000 * v(a)", 0.0)])
def test_window_kept_inside_the_signal_range(tmp_path, resistance, at_v):
    print(f"{resistance} ohm peaks at {at_v} V, where the fine window is cut at the end of the range")
    found = sweeps(tmp_path / "run", resistance)
    assert agree(found)
    assert found["refined_at_v"] == pytest.approx(at_v, abs=1e-4)


# Broken decks

def test_missing_drop_source_fails(tmp_path):
    print("a sweep that reads the current of a source the deck lacks must fail")
    deck = bench.fill(CASES / "ron_sweeps.sp.j2", {"resistance": "1000"}, search=[BENCHES]).replace("Vdrop a b", "Vother a b")
    parsed = run.parse_corner("typical", read_toml(LIMITS))
    with pytest.raises(TekalError) as caught:
        ngspice.figures(ngspice.run(run.compose(deck, parsed, run.models()), tmp_path / "run"))
    print(f"  refused: {str(caught.value)[:100]}")
