# Integrator linearity

import math
import sys
from pathlib import Path

import numpy as np

from tekal import post
from tekal.errors import TekalError

STEPS_FILE = "linearity_steps.txt"
HEADER = ("inp_v", "step_v")
INPUTS = 17
GOAL = 1e-4


def read_steps(path):
    """INP and the step of the differential output at each input, from the bench's wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file; the linearity bench writes it after its last run")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if header != list(HEADER):
        raise TekalError(f"{path}, line 1: the header {' '.join(header)!r} is not '{' '.join(HEADER)}'")

    # Read each row, naming the line of one that can't be used
    inputs, steps, seen = [], [], {}
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(HEADER):
            raise TekalError(f"{path}, line {number}: {len(fields)} of the {len(HEADER)} columns")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise TekalError(f"{path}, line {number}: {line.strip()[:80]!r} is not a row of numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise TekalError(f"{path}, line {number}: a value that is not finite")
        if values[0] in seen:
            raise TekalError(f"{path}, line {number}: INP = {values[0]:g} V repeats line {seen[values[0]]}")
        seen[values[0]] = number
        inputs.append(values[0])
        steps.append(values[1])
    if len(steps) != INPUTS:
        last = max([1] + list(seen.values()))
        raise TekalError(f"{path}, line {last}: the file ends after {len(steps)} steps, where the bench writes {INPUTS}")
    return np.array(inputs), np.array(steps)


def line_error(inputs, steps):
    """(error, largest step, slope): the largest distance of a step from its least-squares line, in parts
    of the largest step, and that step and the line's slope, all as magnitudes."""
    inputs, steps = np.asarray(inputs, dtype=float), np.asarray(steps, dtype=float)
    if inputs.shape != steps.shape or inputs.ndim != 1 or len(inputs) < 3:
        raise TekalError(f"{len(inputs)} inputs and {len(steps)} steps; a line needs three pairs or more")
    largest = float(np.max(np.abs(steps)))
    if largest == 0:
        raise TekalError("every step is zero, so there is no step to refer the error to")

    # Fit about the mean input, so the columns stay well conditioned
    centred = inputs - inputs.mean()
    basis = np.column_stack([np.ones_like(centred), centred])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, steps, rcond=None)
    if rank < 2:
        raise TekalError("the inputs do not spread, so no line can be fitted")
    residual = steps - basis @ coefficients
    return float(np.max(np.abs(residual)) / largest), largest, float(abs(coefficients[1]))


def figures(folder):
    """The linearity figures from the steps in the bench's run folder."""
    inputs, steps = read_steps(Path(folder) / STEPS_FILE)
    error, largest, slope = line_error(inputs, steps)
    return {"linearity_error": error, "linearity_step_v": largest, "linearity_gain": slope}


def main(argv=None):
    return post.main(figures, argv)


if __name__ == "__main__":
    sys.exit(main())
