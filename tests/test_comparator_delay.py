# Comparator delay measurement on drawn waveforms

from pathlib import Path

import pytest

from tekal import bench, ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
RAMP_NS = 0.2


def edge(cycle, at_ns, start, end):
    """A 0.2 ns ramp from start to end, centred at_ns after the clock crossing of a period."""
    return [(cycle, at_ns - RAMP_NS / 2, start), (cycle, at_ns + RAMP_NS / 2, end)]


def replay(folder, d_points, db_points):
    """Figures of the bench's delay measurement on outputs drawn through the given points."""
    deck = bench.fill(CASES / "comparator_delay.sp.j2", {"d_points": d_points, "db_points": db_points}, search=[BENCHES])
    return ngspice.figures(ngspice.run(deck, folder))


def decisions(rise_ns, fall_ns, stuck=()):
    """D rises and DB falls rise_ns into the second period, and both go back fall_ns into the third."""
    d_high = 0 if "d" in stuck else 3
    db_low = 3 if "db" in stuck else 0
    return (edge(1, rise_ns, 0, d_high) + edge(2, fall_ns, d_high, 0),
            edge(1, rise_ns, 3, db_low) + edge(2, fall_ns, db_low, 3))


def test_known_delay_reads_in_both_directions(tmp_path):
    found = replay(tmp_path / "run", *decisions(1.50, 1.50))
    print(f"drawn 1.50 ns: rising decision {found['delay_rise_ns']:.4f} ns, falling {found['delay_fall_ns']:.4f} ns")
    assert found["delay_rise_ns"] == pytest.approx(1.50, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(1.50, abs=0.01)
    assert found["delay_ns"] == pytest.approx(1.50, abs=0.01)


@pytest.mark.parametrize("rise_ns, fall_ns", [(1.20, 1.90), (1.90, 1.20)])
def test_larger_direction_is_taken(tmp_path, rise_ns, fall_ns):
    found = replay(tmp_path / "run", *decisions(rise_ns, fall_ns))
    print(f"drawn {rise_ns} and {fall_ns} ns: read {found['delay_rise_ns']:.4f} and {found['delay_fall_ns']:.4f} ns, "
          f"delay_ns {found['delay_ns']:.4f}")
    assert found["delay_rise_ns"] == pytest.approx(rise_ns, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(fall_ns, abs=0.01)
    assert found["delay_ns"] == pytest.approx(max(rise_ns, fall_ns), abs=0.01)


def test_just_past_the_limit_reads_past_it(tmp_path):
    found = replay(tmp_path / "run", *decisions(2.02, 1.50))
    print(f"drawn 2.02 ns against the 2 ns limit: read {found['delay_ns']:.4f} ns")
    assert found["delay_ns"] > 2.0


@pytest.mark.parametrize("order", ["d_first", "db_first"])
def test_outputs_that_both_dip_are_read_at_the_final_crossing(tmp_path, order):
    # Draw D up and down again and DB down and up again before each settles, the later at 1.8 ns; the first
    # crossings lie at 0.4 ns and 0.6 ns, so a first-crossing reading would give 0.6 ns
    print(f"both outputs dip, {order.replace('_', ' ')} to settle: the delay is the later final crossing, 1.8 ns")
    recovered, settled = (1.2, 1.8) if order == "d_first" else (1.8, 1.2)
    d_points = edge(1, 0.4, 0, 3) + edge(1, 0.6, 3, 0) + edge(1, recovered, 0, 3) + edge(2, 1.5, 3, 0)
    db_points = edge(1, 0.6, 3, 0) + edge(1, 0.9, 0, 3) + edge(1, settled, 3, 0) + edge(2, 1.5, 0, 3)
    found = replay(tmp_path / "run", d_points, db_points)
    print(f"  read {found['delay_rise_ns']:.4f} ns rising, {found['delay_fall_ns']:.4f} ns falling")
    assert found["delay_rise_ns"] == pytest.approx(1.8, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(1.5, abs=0.01)


def test_outputs_that_both_end_low_fail(tmp_path):
    print("in the rising period DB falls and D rises, then falls back and stays low: the run must fail")
    d_points = edge(1, 0.8, 0, 3) + edge(1, 1.4, 3, 0)
    db_points = edge(1, 0.8, 3, 0) + edge(2, 1.5, 0, 3)
    with pytest.raises(TekalError) as caught:
        replay(tmp_path / "run", d_points, db_points)
    print(f"  failed: {str(caught.value)[:160]}")


@pytest.mark.parametrize("stuck", [("d",), ("db",), ("d", "db")])
def test_output_that_never_crosses_fails(tmp_path, stuck):
    print(f"outputs {', '.join(stuck)} never move: the run must fail instead of printing a delay")
    with pytest.raises(TekalError) as caught:
        replay(tmp_path / "run", *decisions(1.50, 1.50, stuck))
    print(f"  failed: {str(caught.value)[:160]}")
