# Comparator delay measurement on drawn waveforms

from pathlib import Path

import pytest

from tekal import bench, ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"


def replay(folder, rise_ns, fall_ns, stuck=()):
    """Figures of the bench's delay measurement on outputs drawn with known delays."""
    deck = bench.fill(CASES / "comparator_delay.sp.j2", {"rise_ns": rise_ns, "fall_ns": fall_ns, "stuck": stuck},
                      search=[BENCHES])
    return ngspice.figures(ngspice.run(deck, folder))


def test_known_delay_reads_in_both_directions(tmp_path):
    found = replay(tmp_path / "run", 1.50, 1.50)
    print(f"drawn 1.50 ns: rising decision {found['delay_rise_ns']:.4f} ns, falling {found['delay_fall_ns']:.4f} ns")
    assert found["delay_rise_ns"] == pytest.approx(1.50, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(1.50, abs=0.01)
    assert found["delay_ns"] == pytest.approx(1.50, abs=0.01)


@pytest.mark.parametrize("rise_ns, fall_ns", [(1.20, 1.90), (1.90, 1.20)])
def test_larger_direction_is_taken(tmp_path, rise_ns, fall_ns):
    found = replay(tmp_path / "run", rise_ns, fall_ns)
    print(f"drawn {rise_ns} and {fall_ns} ns: read {found['delay_rise_ns']:.4f} and {found['delay_fall_ns']:.4f} ns, "
          f"delay_ns {found['delay_ns']:.4f}")
    assert found["delay_rise_ns"] == pytest.approx(rise_ns, abs=0.01)
    assert found["delay_fall_ns"] == pytest.approx(fall_ns, abs=0.01)
    assert found["delay_ns"] == pytest.approx(max(rise_ns, fall_ns), abs=0.01)


def test_just_past_the_limit_reads_past_it(tmp_path):
    found = replay(tmp_path / "run", 2.02, 1.50)
    print(f"drawn 2.02 ns against the 2 ns limit: read {found['delay_ns']:.4f} ns")
    assert found["delay_ns"] > 2.0


@pytest.mark.parametrize("stuck", [("d",), ("db",), ("d", "db")])
def test_output_that_never_crosses_fails(tmp_path, stuck):
    print(f"outputs {', '.join(stuck)} never move: the run must fail instead of printing a delay")
    with pytest.raises(TekalError) as caught:
        replay(tmp_path / "run", 1.50, 1.50, stuck)
    print(f"  failed: {str(caught.value)[:160]}")
