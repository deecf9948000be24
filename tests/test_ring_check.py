# Guard-ring check

import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "ring_check.py"
CASES = ROOT / "tests" / "cases" / "ring_cases.py"


@pytest.fixture(scope="module")
def python():
    """The interpreter with KLayout's Python module, which the project's venv lacks."""
    path = os.environ.get("PYTHON_EXE")
    if not path or not Path(path).is_file():
        pytest.fail(f"PYTHON_EXE ({path}) is not an interpreter, so the ring check can't run")
    return path


@pytest.fixture(scope="module")
def cases(python, tmp_path_factory):
    """Every case GDS, written once into a folder of the session's own."""
    folder = tmp_path_factory.mktemp("ring")
    subprocess.run([python, str(CASES), str(folder)], check=True, capture_output=True, text=True)
    return folder


def ring_check(python, gds, cell="ringtest"):
    """Exit status and the whole output of the check on one GDS."""
    command = [python, str(SCRIPT), str(gds)] + (["--cell", cell] if cell else [])
    done = subprocess.run(command, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    print(f"  {output.strip().splitlines()[-1]}")
    return done.returncode, output


def test_whole_ring_passes(python, cases):
    print("a whole ring around an NMOS in a subcell, a PMOS in its n-well and a MIM 0.01 um inside the ring")
    status, output = ring_check(python, cases / "whole.gds")
    assert status == 0
    assert "PASS" in output
    assert "ring 20.00 x 20.00 um with 40 contacts encloses 2 MOS gates and 1 MIM capacitors" in output


@pytest.mark.parametrize("case, message", [
    ("gap_diffusion", "gap in the tap diffusion at (10.00, 0.30) um, 0.17 x 0.60 um"),
    ("gap_metal", "gap in the Metal1 at (10.00, 0.30) um, 0.17 x 0.60 um"),
    ("corner_only", "joined only at corners, at (20.00, 10.00) um; (20.00, 19.40) um"),
    ("outside", "1 of 3 devices outside the ring: MOS gate at (20.95, 9.00) um"),
    ("on_ring", "1 of 3 devices outside the ring: MIM capacitor at (16.91, 4.50) um"),
    ("inside_outside", "1 of 4 devices outside the ring: MOS gate at (21.75, 9.00) um"),
    ("outside_inside", "1 of 4 devices outside the ring: MOS gate at (-1.75, 9.00) um"),
    ("metal_only", "no substrate tap (Activ with pSD outside NWell) under Metal1"),
    ("no_contacts", "has no Cont"),
    ("extra_tie", "substrate tie besides the ring at (10.50, 10.50) um"),
    ("no_devices", "no device"),
    ("truncated", "unreadable"),
])
def test_broken_ring_fails(python, cases, case, message):
    print(f"{case} must fail with: {message}")
    gds = cases / f"{case}.gds"
    status, output = ring_check(python, gds)
    assert status == 1
    assert f"FAIL {gds}: " in output
    assert message in output


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (b"", "the file is empty"),
    (b"HEADER 600\nBGNLIB\nthis is no GDS stream\n", "unreadable"),
])
def test_bad_file_fails(python, tmp_path, content, message):
    gds = tmp_path / "integrator.gds"
    if content is not None:
        gds.write_bytes(content)
    print(f"{'a missing file' if content is None else f'{len(content)} bytes of text'} must fail with: {message}")
    status, output = ring_check(python, gds, cell=None)
    assert status == 1
    assert f"FAIL {gds}: {message}" in output


@pytest.mark.parametrize("cell, message", [
    (None, "the top cells are ['ringtest'], not whole"),
    ("integrator", "the top cells are ['ringtest'], not integrator"),
])
def test_other_top_cell_fails(python, cases, cell, message):
    print(f"whole.gds checked as {cell or 'its file stem'} must fail")
    status, output = ring_check(python, cases / "whole.gds", cell=cell)
    assert status == 1
    assert message in output
