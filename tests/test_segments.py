# Comparator delay segments on drawn waveforms

import pytest

from tekal import segments
from tekal.errors import TekalError

VDD = 2.7
STEP_NS = 0.01


def ramp(time, at_ns, start, end, width_ns=0.2):
    """A level that moves from start to end linearly over width_ns, centred at at_ns."""
    fraction = min(max((time - at_ns) / width_ns + 0.5, 0.0), 1.0)
    return start + (end - start) * fraction


def drawn(one, fall_ns=1.0, inverter_ns=1.1, output_ns=1.5, loser_v=0.2):
    """A decision at 10 ns: the falling node drops from VDD to 0 V centred at 10 + fall_ns with a 1 ns ramp,
    its inverter rises at 10 + inverter_ns, the outputs settle at 10 + output_ns, and the other inverter lifts
    to loser_v."""
    waves = {name: [] for name in ("time", *segments.COLUMNS)}
    for step in range(int(20 / STEP_NS)):
        time = step * STEP_NS
        falling = ramp(time, 10 + fall_ns, VDD, 0.0, 1.0)
        waves["time"].append(time)
        waves["clk"].append(ramp(time, 10, 0.0, VDD))
        waves["op" if one else "on"].append(falling)
        waves["on" if one else "op"].append(VDD)
        waves["sp" if one else "sn"].append(ramp(time, 10 + inverter_ns, 0.0, VDD))
        waves["sn" if one else "sp"].append(ramp(time, 10.5, 0.0, loser_v, 1.0))
        waves["d"].append(ramp(time, 10 + output_ns, 0.0, VDD) if one else ramp(time, 10 + output_ns, VDD, 0.0))
        waves["db"].append(ramp(time, 10 + output_ns, VDD, 0.0) if one else ramp(time, 10 + output_ns, 0.0, VDD))
    return waves


@pytest.mark.parametrize("one", [True, False])
def test_milestones_in_both_directions(one):
    found = segments.split(drawn(one), 10.0, VDD)
    print(f"decision {found['decision']}: " + ", ".join(f"{name} {found[name]:.3f} ns" for name in segments.MILESTONES))
    assert found["decision"] == (1 if one else 0)

    # The falling node leaves VDD 0.5 ns before its centre and drops VDD per ns
    assert found["tenth"] == pytest.approx(0.6, abs=0.02)
    assert found["half"] == pytest.approx(1.0, abs=0.02)
    assert found["inverter"] == pytest.approx(1.1, abs=0.02)
    assert found["output"] == pytest.approx(1.5, abs=0.02)
    assert found["loser_inverter_v"] == pytest.approx(0.2, abs=1e-6)


@pytest.mark.parametrize("first, second", [(1.3, 1.7), (1.7, 1.3)])
def test_the_later_output_is_taken(first, second):
    waves = drawn(True)
    waves["d"] = [ramp(time, 10 + first, 0.0, VDD) for time in waves["time"]]
    waves["db"] = [ramp(time, 10 + second, VDD, 0.0) for time in waves["time"]]
    found = segments.split(waves, 10.0, VDD)
    print(f"D at {first} ns and DB at {second} ns: output {found['output']:.3f} ns")
    assert found["output"] == pytest.approx(max(first, second), abs=0.02)


def test_outputs_that_never_settle_fail():
    print("D that stays low in a decision of 1 must fail")
    waves = drawn(True)
    waves["d"] = [0.0] * len(waves["time"])
    with pytest.raises(TekalError, match="do not settle"):
        segments.split(waves, 10.0, VDD)


def test_nodes_that_never_part_fail():
    print("OP and ON that stay together must fail")
    waves = drawn(True)
    waves["op"] = list(waves["on"])
    with pytest.raises(TekalError, match="do not part"):
        segments.split(waves, 10.0, VDD)


@pytest.mark.parametrize("text, words", [
    ("", "no waveform lines"),
    ("1e-9 0 1e-9 1\n", "is not 14 finite numbers"),
    ("1e-9 " + "0 nan " * 7 + "\n", "is not 14 finite numbers"),
])
def test_garbled_waveforms_fail(tmp_path, text, words):
    path = tmp_path / "segments.txt"
    path.write_text(text)
    print(f"waveform file {text[:30]!r} must fail")
    with pytest.raises(TekalError, match=words):
        segments.read_waves(path)
    with pytest.raises(TekalError, match="no such file"):
        segments.read_waves(tmp_path / "missing.txt")


def test_deck_without_a_delay_run_fails():
    print("a deck that never sets beyond has no delay run to probe")
    with pytest.raises(TekalError, match="no delay run"):
        segments.probe_deck("title\n.control\ntran 1n 10n\n.endc\n.end\n", segments.NETS["schematic"])


def test_probe_deck_cuts_after_the_delay_run():
    text = "title\n.control\ntran 1n 10n\nalterparam beyond = 12.2u\nreset\ntran 1n 20n\nmeas tran x find v(d) at=1n\n.endc\n.end\n"
    deck = segments.probe_deck(text, segments.NETS["extracted"])
    print(deck)
    assert "tran 1n 20n\nwrdata segments.txt v(clk) v(xdut.xlat_op) v(xdut.xlat_on)" in deck
    assert "meas tran x" not in deck
    assert deck.rstrip().endswith("quit\n.endc\n.end")
