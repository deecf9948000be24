# Preamplifier sinks against the sizing's estimate

import tomllib
from pathlib import Path

import pytest

from tekal import ngspice

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "design" / "preamp.toml"
CELL = ROOT / "cells" / "preamp.spice"

DECK = """Tekal preamp sink current at balance
Vvdd vdd 0 {vdd}
Ibias vdd ibias 10u
Vinp inp 0 1.25
Vinn inn 0 1.25
Vpd pd 0 0
Xpre inp inn outp outn ibias pd vdd 0 preamp
.control
op
print @n.xpre.xs1a.nsg13_hv_nmos[ids] @n.xpre.xs1b.nsg13_hv_nmos[ids]
.endc
"""


def sink_currents_ua(folder, process, vdd, temp):
    text = ngspice.run(ngspice.standalone(DECK, process, vdd, temp, [CELL]), folder, name="sink")
    found = ngspice.figures(text.replace("@n.xpre.xs1a.nsg13_hv_nmos[ids]", "sink_a")
                            .replace("@n.xpre.xs1b.nsg13_hv_nmos[ids]", "sink_b"), str(folder))
    return found["sink_a"] * 1e6, found["sink_b"] * 1e6


@pytest.mark.parametrize("process, vdd, temp", [("tt", 3.0, 27), ("ss", 2.7, 125), ("ff", 3.3, -40)])
def test_sink_current_near_its_estimate(tmp_path, process, vdd, temp):
    print(f"both sinks at balance, {process}, {vdd} V, {temp} C, against the W/L estimate of design/preamp.toml")
    design = tomllib.loads(DESIGN.read_text())
    estimate = design["currents"]["bleed_ua"]
    sink_a, sink_b = sink_currents_ua(tmp_path / "run", process, vdd, temp)
    print(f"  XS1A {sink_a:.4f} uA, XS1B {sink_b:.4f} uA, estimate {estimate:.4f} uA")

    # The mirror copies the bias diode at a longer gate and a higher drain voltage, so allow 20 %
    for value in (sink_a, sink_b):
        assert abs(value / estimate - 1) <= 0.2
    assert sink_a == pytest.approx(sink_b, rel=1e-6)
    assert not abs(2 * sink_a / estimate - 1) <= 0.2, "an estimate off by a factor of 2 must be seen"
