# Capacitor ratio against one half

import math

from tekal.errors import TekalError

TARGET = 0.5
TOLERANCE_PCT = 0.1
NAMES = ("ratio_p", "ratio_n", "ratio")


def positive(name, value):
    """The value, which must be a finite number above zero."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise TekalError(f"{name} = {value!r} is not a positive number")
    return value


def worst_error_pct(figures):
    """(name, percent) of the ratio farthest from 1/2 among each side's and both sides' together."""
    errors = [(name, 100 * abs(positive(name, figures.get(name)) / TARGET - 1)) for name in NAMES]
    return max(errors, key=lambda pair: pair[1])


def within(figures):
    """True where every ratio lies within TOLERANCE_PCT of 1/2."""
    return worst_error_pct(figures)[1] <= TOLERANCE_PCT


def converted_range_v(ratio):
    """The U_in that the loop converts with this C_in/C_ref, from the 1.0 V to 2.5 V references about VCM."""
    positive("ratio", ratio)
    return 0.25 / ratio, 1.25 / ratio
