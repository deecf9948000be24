# Switch on-resistance curves

import math
from pathlib import Path

from spicelib import RawRead

from tekal.errors import TekalError


def peak(voltages, resistances):
    """(greatest on-resistance, input voltage where it lies); the first of equal greatest values wins."""
    try:
        voltages = [float(value) for value in voltages]
        resistances = [float(value) for value in resistances]
    except (TypeError, ValueError) as error:
        raise TekalError(f"an on-resistance curve holds something that is not a number ({error})") from None
    if not voltages or not resistances:
        raise TekalError("the on-resistance curve is empty")
    if len(voltages) != len(resistances):
        raise TekalError(f"the on-resistance curve has {len(voltages)} voltages but {len(resistances)} resistances")
    if not all(map(math.isfinite, voltages + resistances)):
        raise TekalError("the on-resistance curve holds a value that is not finite (a switch that is off?)")
    if min(resistances) <= 0:
        raise TekalError("the on-resistance curve holds a resistance of 0 or less")
    index = max(range(len(resistances)), key=resistances.__getitem__)
    return resistances[index], voltages[index]


def read_curve(path):
    """(voltages, resistances) from the raw file that the switch bench writes with 'write ron.raw ron'."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file")
    try:
        raw = RawRead(str(path), verbose=False)
        voltages = list(raw.get_trace("v(v-sweep)").get_wave())
        resistances = list(raw.get_trace("ron").get_wave())
    except Exception as error:
        raise TekalError(f"{path}: not an ngspice raw file with the sweep and ron ({error})") from None
    return voltages, resistances
