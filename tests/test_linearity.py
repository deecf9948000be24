# Integrator linearity: the line fit on drawn steps and the bench with and without the early phases

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np
import pytest

from tekal import bench, linearity, ngspice, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
INPUTS = np.round(1.10 + 0.025 * np.arange(17), 4)
# The integrator's ideal step, 2 C_in / C_int U_in less the reference's 2 C_ref / C_int x 0.25 V
GAIN = 0.4
STRAIGHT = GAIN * INPUTS - 0.2
RECORDED_ERROR = 1.47897e-5
# How far reltol and the step limit, each tightened by ten, moved a step's distance from the line in the
# deck without early phases at typical, in parts of the largest step (doc/datasheet.md)
SCATTER = 2.6e-6


def write_steps(folder, inputs, steps):
    """A run folder with the steps as the bench's wrdata writes them."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    rows = "".join(f" {level:.12e}  {step:.12e} \n" for level, step in zip(inputs, steps))
    (folder / linearity.STEPS_FILE).write_text(" inp_v               step_v             \n" + rows)
    return folder


def edited(folder, number, change):
    """The steps file with its line number (from 1) changed, or removed when change gives None."""
    path = Path(folder) / linearity.STEPS_FILE
    lines = path.read_text().split("\n")
    line = change(lines[number - 1])
    lines[number - 1:number] = [] if line is None else [line]
    path.write_text("\n".join(lines))
    return path


# Drawn lines

def test_straight_line_reads_zero(tmp_path):
    found = linearity.figures(write_steps(tmp_path / "run", INPUTS, STRAIGHT))
    print(f"a straight line of 17 steps reads linearity_error = {found['linearity_error']:.3e}, "
          f"linearity_step_v = {found['linearity_step_v']:.6f}, linearity_gain = {found['linearity_gain']:.6f}")
    assert found["linearity_error"] < 1e-12
    assert found["linearity_step_v"] == pytest.approx(0.4, rel=1e-12)
    assert found["linearity_gain"] == pytest.approx(GAIN, rel=1e-12)


# One point off the line by d, at the middle input (1.30 V), leaves it a residual of d (1 - h), where
# h = 1/17 + (x - mean)^2 / sum (x - mean)^2 = 1/17 there, so the fit absorbs 1/17 of d and reads 16/17 d.
# The other points move by d/17 each. The largest step stays the one at 1.50 V, 0.4 V.
@pytest.mark.parametrize("offset, past", [(1.1e-4, True), (0.9e-4, False)])
def test_one_point_off_the_line(tmp_path, offset, past):
    steps = STRAIGHT.copy()
    steps[8] += offset * 0.4
    hand = offset * 16 / 17
    found = linearity.figures(write_steps(tmp_path / "run", INPUTS, steps))
    print(f"the step at 1.30 V {offset:.1e} of the largest step off the line reads {found['linearity_error']:.6e} "
          f"against the hand value {hand:.6e}, which must be {'past' if past else 'within'} the {linearity.GOAL:g} goal")
    assert found["linearity_error"] == pytest.approx(hand, rel=1e-6)
    assert (found["linearity_error"] > linearity.GOAL) is past


# A parabola c (k^2 - 24) about the line, k = -8 ... 8 the input's index from the middle, sums to zero and has no
# slope, so the line stays and the ends are furthest from it by 40 c; the step at 1.50 V grows to 0.4 + 40 c.
def test_parabola_reads_its_hand_value(tmp_path):
    bend = 2.5e-6
    index = np.arange(17) - 8
    steps = STRAIGHT + bend * (index ** 2 - 24)
    hand = 40 * bend / (0.4 + 40 * bend)
    found = linearity.figures(write_steps(tmp_path / "run", INPUTS, steps))
    print(f"a parabola of {bend:g} V a step squared reads {found['linearity_error']:.6e} against the hand value {hand:.6e}")
    assert found["linearity_error"] == pytest.approx(hand, rel=1e-9)


BENT = STRAIGHT + 3e-3 * (INPUTS - 1.1) ** 3 - 1e-5 * np.sin(40 * INPUTS)


@pytest.mark.parametrize("order", ["rising", "falling", "shuffled"])
def test_bent_line_in_any_order(tmp_path, order):
    written = write_steps(tmp_path / "rising", INPUTS, BENT) / linearity.STEPS_FILE
    rising = linearity.line_error(*linearity.read_steps(written))
    arrangement = {"rising": np.arange(17), "falling": np.arange(17)[::-1],
                   "shuffled": np.random.default_rng(5).permutation(17)}[order]
    found = linearity.figures(write_steps(tmp_path / "run", INPUTS[arrangement], BENT[arrangement]))
    print(f"a bent line with its inputs {order} reads {found['linearity_error']:.9e} and "
          f"{found['linearity_step_v']:.9f} V against {rising[0]:.9e} and {rising[1]:.9f} V rising")
    assert rising[0] > 1e-5
    assert found["linearity_error"] == pytest.approx(rising[0], rel=1e-9)
    assert found["linearity_step_v"] == pytest.approx(rising[1], rel=1e-12)


def test_falling_steps_read_as_rising(tmp_path):
    rising = linearity.figures(write_steps(tmp_path / "rising", INPUTS, BENT))
    falling = linearity.figures(write_steps(tmp_path / "falling", INPUTS, -BENT))
    print(f"the bent line negated reads {falling['linearity_error']:.9e}, {falling['linearity_step_v']:.6f} V and "
          f"gain {falling['linearity_gain']:.6f} against {rising['linearity_error']:.9e}, "
          f"{rising['linearity_step_v']:.6f} V and {rising['linearity_gain']:.6f}")
    for name in ("linearity_error", "linearity_step_v", "linearity_gain"):
        assert falling[name] == pytest.approx(rising[name], rel=1e-12)


def test_recorded_steps_read_as_the_bench():
    error, largest, _ = linearity.line_error(*linearity.read_steps(CASES / "linearity_typical.txt"))
    print(f"the bench's own steps at typical read {error:.6e} and {largest:.6f} V against {RECORDED_ERROR:.6e}")
    assert error == pytest.approx(RECORDED_ERROR, rel=1e-5)


# Missing and garbled steps

DAMAGE = {
    "no steps file": (lambda folder: (folder / linearity.STEPS_FILE).unlink(), "linearity_steps.txt: no such file"),
    "empty file": (lambda folder: (folder / linearity.STEPS_FILE).write_text(""),
                   "linearity_steps.txt, line 1: the header '' is not"),
    "wrong header": (lambda folder: edited(folder, 1, lambda line: "step_v inp_v"),
                     "linearity_steps.txt, line 1: the header 'step_v inp_v' is not 'inp_v step_v'"),
    "missing step": (lambda folder: edited(folder, 9, lambda line: line.split()[0]),
                     "linearity_steps.txt, line 9: 1 of the 2 columns"),
    "garbled step": (lambda folder: edited(folder, 9, lambda line: line.replace("e-01", "e-0l")),
                     "linearity_steps.txt, line 9: .* is not a row of numbers"),
    "second decimal point": (lambda folder: edited(folder, 12, lambda line: line.replace(".", "..", 1)),
                             "linearity_steps.txt, line 12: .* is not a row of numbers"),
    "step not finite": (lambda folder: edited(folder, 5, lambda line: line.split()[0] + " nan"),
                        "linearity_steps.txt, line 5: a value that is not finite"),
    "sixteen steps": (lambda folder: edited(folder, 18, lambda line: None),
                      "linearity_steps.txt, line 17: the file ends after 16 steps, where the bench writes 17"),
    "a step left out of the middle": (lambda folder: edited(folder, 7, lambda line: None),
                                      "linearity_steps.txt, line 17: the file ends after 16 steps"),
    "eighteen steps": (lambda folder: edited(folder, 18, lambda line: line + "\n 1.525e+00  4.1e-01"),
                       "linearity_steps.txt, line 19: the file ends after 18 steps"),
    "input repeated": (lambda folder: edited(folder, 4, lambda line: " 1.1e+00 " + line.split()[1]),
                       "linearity_steps.txt, line 4: INP = 1.1 V repeats line 2"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_steps_fail(tmp_path, damage):
    folder = write_steps(tmp_path / "run", INPUTS, STRAIGHT)
    change, message = DAMAGE[damage]
    change(folder)
    print(f"a steps file with {damage} must fail naming '{message}'")
    with pytest.raises(TekalError, match=message) as caught:
        linearity.figures(folder)
    print(f"failed as expected: {str(caught.value)[-110:]}")


@pytest.mark.parametrize("inputs, steps, message", [
    (INPUTS, np.zeros(17), "every step is zero"),
    (np.full(17, 1.3), STRAIGHT, "the inputs do not spread"),
    (INPUTS[:2], STRAIGHT[:2], "a line needs three pairs or more"),
    (INPUTS, STRAIGHT[:16], "17 inputs and 16 steps"),
])
def test_fit_without_a_line_fails(inputs, steps, message):
    print(f"a fit of {len(inputs)} inputs and {len(steps)} steps must fail with '{message}'")
    with pytest.raises(TekalError, match=message):
        linearity.line_error(inputs, steps)


# Command line

def test_main_prints_figures(tmp_path, capsys):
    folder = write_steps(tmp_path / "run", INPUTS, BENT)
    code = linearity.main([str(folder)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"tekal.linearity on a good folder returned {code} and printed {printed.split()}")
    assert code == 0
    for name in ("linearity_error", "linearity_step_v", "linearity_gain"):
        assert re.search(rf"^{name} = \S+$", printed, re.M)


def test_main_reads_signoff_dir(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(write_steps(tmp_path / "run", INPUTS, BENT)))
    code = linearity.main([])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"tekal.linearity with SIGNOFF_DIR set returned {code}")
    assert code == 0 and "linearity_error = " in printed


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = linearity.main([])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"tekal.linearity without a folder or SIGNOFF_DIR returned {code}: {printed.strip()!r}")
    assert code != 0 and printed.startswith("Error: ") and "give the run folder" in printed


@pytest.mark.parametrize("good", [True, False])
def test_module_as_a_command(tmp_path, good):
    folder = write_steps(tmp_path / "run", INPUTS, BENT)
    if not good:
        edited(folder, 9, lambda line: line.split()[0])
    done = subprocess.run([sys.executable, "-m", "tekal.linearity", str(folder)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}, timeout=120)
    lines = done.stdout.strip().split("\n")
    print(f"python -m tekal.linearity on a {'good' if good else 'garbled'} folder: exit {done.returncode}, {lines[-1]!r}")
    if good:
        assert done.returncode == 0 and any(line.startswith("linearity_error = ") for line in lines)
    else:
        assert done.returncode != 0 and lines[-1].startswith("Error: ") and "line 9" in lines[-1]


# The bench at typical on the schematics

def late_phases(deck):
    """The deck with each early phase's sources replaced by copies of P1 and P2."""
    lines = deck.split("\n")
    found = []
    for index, line in enumerate(lines):
        match = re.match(r"(?i)^V(p[12])e(b?)\s", line)
        if match:
            phase, complement = match[1].lower(), match[2].lower()
            lines[index] = f"Vlate_{phase}e{complement} {phase}e{complement} {phase}{complement} 0"
            found.append(f"{phase}e{complement}")
    if sorted(found) != ["p1e", "p1eb", "p2e", "p2eb"]:
        raise TekalError(f"the deck drives {', '.join(found) or 'no early phase'}, not P1E, P1EB, P2E and P2EB once each")
    return "\n".join(lines)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """The bench at typical by tekal run, and its deck with the early phases on P1 and P2."""
    limits = ROOT / "signoff" / "modulator.limits.toml"
    folder = tmp_path_factory.mktemp("linearity")

    # The post script's command is relative to the project's root
    here = os.getcwd()
    os.chdir(ROOT)
    try:
        corner, _, early = run.run("linearity", "typical", folder=folder / "early", benches=ROOT / "benches",
                                   cells=ROOT / "cells", design=ROOT / "design", limits=limits,
                                   config=ROOT / "signoff" / "modulator.toml")
    finally:
        os.chdir(here)
    print(f"with the early phases: {early}")

    # Render the deck again and run the copy with the kit's models, as tekal run composes them
    with tempfile.TemporaryDirectory() as scratch:
        deck = bench.render("linearity", scratch, design=ROOT / "design", benches=ROOT / "benches",
                            spec=ROOT / "spec" / "modulator.toml").read_text()
    cells = sorted((ROOT / "cells").glob("*.spice"))
    composed = run.compose(late_phases(deck), corner, run.models(), cells)
    ngspice.run(composed, folder / "late", "linearity", minutes=10)
    late = linearity.figures(folder / "late")
    print(f"with the early phases on P1 and P2: {late}")
    return early, late


def test_late_phases_edit_exactly_four_sources():
    with tempfile.TemporaryDirectory() as scratch:
        deck = bench.render("linearity", scratch, design=ROOT / "design", benches=ROOT / "benches",
                            spec=ROOT / "spec" / "modulator.toml").read_text()
    changed = [line for line in late_phases(deck).split("\n") if line.startswith("Vlate_")]
    print(f"the copy drives the early phases by {changed}")
    assert changed == ["Vlate_p1e p1e p1 0", "Vlate_p1eb p1eb p1b 0", "Vlate_p2e p2e p2 0", "Vlate_p2eb p2eb p2b 0"]
    with pytest.raises(TekalError, match="not P1E, P1EB, P2E and P2EB once each"):
        late_phases(deck.replace("Vp2eb", "* Vp2eb"))


def test_early_phases_keep_the_line(runs):
    early, late = runs
    rise = late["linearity_error"] - early["linearity_error"]
    print(f"linearity_error at typical: {early['linearity_error']:.4e} with the early phases, "
          f"{late['linearity_error']:.4e} without them, a rise of {rise:.4e} against the scatter of {SCATTER:.1e}")
    assert rise > SCATTER


def test_gain_is_the_capacitors(runs):
    units = read_toml(ROOT / "spec" / "modulator.toml")["capacitors"]
    gain = 2 * units["c_in_units"] / units["c_int_units"]
    largest = gain * INPUTS[-1] - 2 * units["c_ref_units"] / units["c_int_units"] * 0.25
    for found in runs:
        print(f"the fitted gain reads {found['linearity_gain']:.5f} against 2 C_in / C_int = {gain:g}, "
              f"the largest step {found['linearity_step_v']:.5f} V against {largest:g} V")
        assert found["linearity_gain"] == pytest.approx(gain, rel=0.01)
        assert found["linearity_step_v"] == pytest.approx(largest, rel=0.01)
