# Net capacitance reader of extracted netlists

import os
import subprocess
import sys
from pathlib import Path

import pytest

from tekal import pexcaps
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
GOAL = CASES / "pexcaps_goal.spice"
RC = CASES / "pexcaps_rc.spice"


# Goal

def test_pair_just_inside_the_goal():
    found = pexcaps.pair(GOAL, "AP", "AN")
    print(f"100 and 104.99 fF: {found.first_ff:g} and {found.second_ff:g} fF, {found.asymmetry_pct:.4f} %")
    assert found.first_ff == pytest.approx(100.0)
    assert found.second_ff == pytest.approx(104.99)
    assert found.asymmetry_pct == pytest.approx(4.99)
    assert found.within


def test_pair_just_past_the_goal():
    found = pexcaps.pair(GOAL, "BP", "BN")
    print(f"100 and 105.01 fF: {found.first_ff:g} and {found.second_ff:g} fF, {found.asymmetry_pct:.4f} %")
    assert found.first_ff == pytest.approx(100.0)
    assert found.second_ff == pytest.approx(105.01)
    assert found.asymmetry_pct == pytest.approx(5.01)
    assert not found.within


@pytest.mark.parametrize("first, second", [("AN", "AP"), ("AP", "AN"), ("BN", "BP"), ("BP", "BN")])
def test_either_order_gives_the_same_percent(first, second):
    found = pexcaps.pair(GOAL, first, second)
    larger = "first" if found.first_ff > found.second_ff else "second"
    print(f"{first}:{second}: the {larger} is larger, {found.asymmetry_pct:.4f} %")
    assert found.asymmetry_pct == pytest.approx(pexcaps.pair(GOAL, second, first).asymmetry_pct)
    assert found.asymmetry_pct > 0


def test_goal_of_the_caller_is_used():
    print("the 100 and 105.01 fF pair against a 6 % goal, and a goal that is no number")
    assert pexcaps.pair(GOAL, "BP", "BN", goal_pct=6.0).within
    with pytest.raises(TekalError, match="goal"):
        pexcaps.pair(GOAL, "BP", "BN", goal_pct=float("nan"))
    with pytest.raises(TekalError, match="goal"):
        pexcaps.pair(GOAL, "BP", "BN", goal_pct=-1.0)


# Pieces, coupling and formats

def test_wire_pieces_are_summed_with_their_net():
    print("OUTP with OUTP__1 and OUTP__label2xt0, a capacitor between its pieces left out")
    # 10 fF, 0.02 pF, 5e-15 F and 3 fF to OUTN; OUTPB is another net
    assert pexcaps.net_capacitance(RC, "OUTP") == pytest.approx(38.0)


def test_coupling_between_the_pair_counts_on_both():
    print("OUTN: 3 fF to OUTP, 16.5 fF twice on a continued line, and 1.5F read as femto")
    found = pexcaps.pair(RC, "OUTP", "OUTN")
    print(f"  {found.first_ff:g} and {found.second_ff:g} fF, {found.asymmetry_pct:.4f} %")
    assert found.second_ff == pytest.approx(37.5)
    assert found.asymmetry_pct == pytest.approx(100 * 0.5 / 37.5)


def test_names_compare_in_any_case():
    print("outp, Outp and OUTP are one net")
    assert pexcaps.net_capacitance(RC, "outp") == pytest.approx(pexcaps.net_capacitance(RC, "Outp"))


def test_hierarchical_name_reads_as_flat(tmp_path):
    print("xlat/op is the flat netlist's xlat_op")
    path = tmp_path / "flat.spice"
    path.write_text("* flat\n.subckt flat D\nCw0 xlat_op D 2.5f\nCw1 xlat_on D 2.4f\n.ends flat\n")
    assert pexcaps.net_capacitance(path, "xlat/op") == pytest.approx(2.5)


def test_capacitor_between_pieces_alone_is_a_missing_net(tmp_path):
    print("a net whose only capacitor joins two of its own pieces must fail, not read 0 fF")
    path = tmp_path / "pieces.spice"
    path.write_text("* pieces\n.subckt pieces A\nCw0 A A__1 2f\nCw1 B VSS 1f\n.ends pieces\n")
    with pytest.raises(TekalError, match=r"pieces\.spice, line 5: .* net a\b"):
        pexcaps.net_capacitance(path, "A")


# Failures

def test_missing_net_fails_with_file_and_line():
    print("a net that no capacitor touches")
    with pytest.raises(TekalError, match=r"pexcaps_goal\.spice, line 8: .*touches the net cn") as caught:
        pexcaps.pair(GOAL, "AP", "CN")
    print(f"  failed: {caught.value}")


def test_missing_file_fails(tmp_path):
    print("a netlist that is not there")
    with pytest.raises(TekalError, match=r"absent\.spice: no such file"):
        pexcaps.net_capacitance(tmp_path / "absent.spice", "OUTP")


def test_empty_file_fails_with_file_and_line():
    print("an empty netlist")
    with pytest.raises(TekalError, match=r"pexcaps_empty\.spice, line 1: the file is empty"):
        pexcaps.net_capacitance(CASES / "pexcaps_empty.spice", "OUTP")


@pytest.mark.parametrize("case, message", [
    ("pexcaps_garbled.spice", r"line 4: the value '40\.9\.1f' is not a number"),
    ("pexcaps_short.spice", r"line 4: the capacitor Cw1 has 3 fields"),
])
def test_unreadable_capacitor_fails_with_file_and_line(case, message):
    print(f"{case}: a capacitor line that can't be read fails, whichever net is asked for")
    for net in ("OUTP", "OUTN"):
        with pytest.raises(TekalError, match=rf"{case.replace('.', '[.]')}, {message}") as caught:
            pexcaps.net_capacitance(CASES / case, net)
    print(f"  failed: {caught.value}")


@pytest.mark.parametrize("line, message", [
    ("Cw1 OUTN VSS 2f tc1=1e-3", "parameter tc1"),
    ("Cw1 OUTN VSS cmodel l=2u", "'cmodel' is not a number"),
    ("Cw1 OUTN VSS {cval}", "is not a number"),
    ("Cw1 OUTN VSS 2f m=two", "'two' is not a number"),
])
def test_values_that_are_not_read_fail(tmp_path, line, message):
    print(f"{line!r} must fail")
    path = tmp_path / "values.spice"
    path.write_text(f"* values\nCw0 OUTP VSS 2f\n{line}\n")
    with pytest.raises(TekalError, match=rf"values\.spice, line 3: .*{message}"):
        pexcaps.net_capacitance(path, "OUTP")


# Command

def test_command_prints_figures_and_pairs_beyond(capsys):
    assert pexcaps.main([str(GOAL), "AP:AN", "BP:BN"]) == 0
    out = capsys.readouterr().out
    print(f"two pairs, one beyond the goal:\n{out}")
    lines = out.strip().split("\n")
    assert lines[:3] == ["c_ap_ff = 100", "c_an_ff = 104.99", "asymmetry_ap_an_pct = 4.99"]
    assert lines[5] == "asymmetry_bp_bn_pct = 5.01"
    assert lines[-1] == "beyond the 5 % goal: bp:bn"


def test_command_reads_a_pair_within(capsys):
    assert pexcaps.main([str(RC), "OUTP:OUTN"]) == 0
    out = capsys.readouterr().out
    print(f"one pair within the goal:\n{out}")
    assert out.strip().split("\n")[-1] == "every pair is within the 5 % goal"


@pytest.mark.parametrize("arguments, message", [
    (["pexcaps_goal.spice", "AP:CN"], "no capacitor"),
    (["pexcaps_goal.spice", "AP-AN"], "not FIRST:SECOND"),
    (["pexcaps_empty.spice", "AP:AN"], "the file is empty"),
    (["pexcaps_garbled.spice", "OUTP:OUTN"], "not a number"),
])
def test_command_fails_on_a_read_error(capsys, arguments, message):
    assert pexcaps.main([str(CASES / arguments[0]), *arguments[1:]]) == 2
    captured = capsys.readouterr()
    print(f"{' '.join(arguments)} exits 2 and prints no figure: {captured.err.strip()}")
    assert message in captured.err
    assert captured.out == ""


def test_module_runs_as_a_command():
    print("python -m tekal.pexcaps on the goal cases")
    done = subprocess.run([sys.executable, "-m", "tekal.pexcaps", str(GOAL), "BP:BN"], capture_output=True, text=True,
                          env=os.environ | {"PYTHONPATH": str(ROOT / "src")}, timeout=60)
    print(done.stdout)
    assert done.returncode == 0
    assert "c_bn_ff = 105.01" in done.stdout
