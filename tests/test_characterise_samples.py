# Characterisation of a row with mismatch samples

import os
import stat

import pytest

from tekal import characterise

# A stand-in for signoff sim that copies drawn run folders into --out, as signoff leaves them
FAKE_SIGNOFF = """#!/usr/bin/env bash
set -e
while [ $# -gt 0 ]; do
  if [ "$1" = --out ]; then out=$2; fi
  shift
done
mkdir -p "$out"
cp -r "$DRAWN_RUNS"/. "$out"/
"""


def draw(folder, corner, nominal=True, samples=(), bad=()):
    """Runs of the comparator bench at one corner: the nominal one and numbered samples."""
    runs = folder / "spec" / "comparator"
    if nominal:
        (runs / corner).mkdir(parents=True)
        (runs / corner / "run.log").write_text("offset_mv = 0.25\ndelay_ns = 1.10\n")
    for number, offset in enumerate(samples, 1):
        sample = runs / f"{corner}_sample_{number}"
        sample.mkdir(parents=True)
        text = "no figure was printed\n" if number in bad else f"offset_mv = {offset}\ndelay_ns = 1.30\n"
        (sample / "run.log").write_text(text)


@pytest.fixture
def fake_signoff(tmp_path, monkeypatch):
    """A signoff on the PATH that leaves the folders drawn in tmp_path/drawn."""
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    script = bin_folder / "signoff"
    script.write_text(FAKE_SIGNOFF)
    script.chmod(script.stat().st_mode | stat.S_IXUSR)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("DRAWN_RUNS", str(tmp_path / "drawn"))
    return tmp_path / "drawn"


def test_nominal_run_is_taken_beside_two_samples(tmp_path, fake_signoff):
    print("a nominal run and two samples that read otherwise: the nominal figures are taken")
    draw(fake_signoff, "typical", samples=(3.1, -2.7))
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert fault == ""
    assert figures == {"offset_mv": 0.25, "delay_ns": 1.10}


def test_samples_in_either_order_leave_the_nominal_figures(tmp_path, fake_signoff):
    print("the samples swapped: the nominal figures still stand")
    draw(fake_signoff, "typical", samples=(-2.7, 3.1))
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert fault == "" and figures["offset_mv"] == 0.25


def test_missing_nominal_run_fails_with_its_name(tmp_path, fake_signoff):
    print("two samples and no nominal folder must fail, naming the missing folder")
    draw(fake_signoff, "typical", nominal=False, samples=(3.1, -2.7))
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert figures == {}
    assert "no nominal run of comparator at typical" in fault
    assert str(tmp_path / "out" / "spec" / "comparator" / "typical" / "run.log") in fault


def test_sample_without_figures_fails(tmp_path, fake_signoff):
    print("a sample whose log holds no figure must fail, naming that log")
    draw(fake_signoff, "typical", samples=(3.1, -2.7), bad=(2,))
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert figures == {}
    assert "typical_sample_2/run.log holds no line 'name = number'" in fault


def test_sample_without_a_log_fails(tmp_path, fake_signoff):
    print("a sample folder without its run.log must fail, naming the folder")
    draw(fake_signoff, "typical", samples=(3.1, -2.7))
    (fake_signoff / "spec" / "comparator" / "typical_sample_1" / "run.log").unlink()
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert figures == {}
    assert "typical_sample_1 holds no run.log" in fault


def test_another_corners_samples_are_not_read(tmp_path, fake_signoff):
    print("a garbled sample of another corner is not this corner's")
    draw(fake_signoff, "typical", samples=(3.1,))
    draw(fake_signoff, "ss_2v7_125c", samples=(1.0,), bad=(1,))
    figures, _, fault = characterise.run_corner("config.toml", "comparator", "typical", tmp_path / "out")
    assert fault == "" and figures["delay_ns"] == 1.10
