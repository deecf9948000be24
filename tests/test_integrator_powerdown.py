# Integrator power-down and parking

from pathlib import Path

import pytest

from tekal import ngspice, run
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
CELLS = [ROOT / "cells" / f"{cell}.spice" for cell in ("tgate", "tgate_ref", "tgate_cm", "caparray", "ota", "cmfb", "integrator")]
DECK = """Integrator power-down, with the C_int plates joined to the OTA outputs as in the modulator
Vvdd vdd 0 {{vdd}}
Vvcm vcm 0 1.25
Vrefpp refpp 0 2.5
Vrefpn refpn 0 1.5
Vrefnp refnp 0 1.0
Vinp inp 0 2.5
Vinn inn 0 0
* IBIAS from a supply of its own, so VDD carries the cell's own current alone
Vvib vib 0 {{vdd}}
Ibias vib ibias 10u
Vpd pd 0 {pd}
Vpark park 0 {{vdd}}
Vparkb parkb 0 0
Vp1 p1 0 {{vdd}}
Vp1b p1b 0 0
Vp2 p2 0 0
Vp2b p2b 0 {{vdd}}
Vp1e p1e 0 {{vdd}}
Vp1eb p1eb 0 0
Vp2e p2e 0 0
Vp2eb p2eb 0 {{vdd}}
Vs1 s1 0 0
Vs1b s1b 0 {{vdd}}
Vs2 s2 0 0
Vs2b s2b 0 {{vdd}}
Xdut inp inn refpp refpn refnp vcm outp outn outp outn sump sumn cmc vcmb ibias pd park parkb
+ p1 p1b p2 p2b p1e p1eb p2e p2eb s1 s1b s2 s2b vdd 0 integrator
.control
op
let supply_ua = -1e6 * i(vvdd)
let outp_v = v(outp)
let outn_v = v(outn)
let sump_v = v(sump)
let cmc_v = v(cmc)
let vcmb_v = v(vcmb)
let tail_ua = 1e6 * @n.xdut.xota.xm0.nsg13_hv_nmos[ids]
print supply_ua outp_v outn_v sump_v cmc_v vcmb_v tail_ua
.endc
.end
"""


def parked(tmp_path, pd, corner="typical"):
    limits = read_toml(ROOT / "signoff" / "modulator.limits.toml")
    chosen = run.parse_corner(corner, limits)
    deck = run.compose(DECK.format(pd=pd), chosen, run.models(), CELLS)
    return ngspice.figures(ngspice.run(deck, tmp_path / f"pd{pd}"))


@pytest.mark.parametrize("corner", ["typical", "ss_2v7_125c", "ff_3v3_m40c"])
def test_power_down_turns_every_bias_off(tmp_path, corner):
    print(f"PD high at {corner}: the supply current and the tail current must be below 0.1 uA, the outputs at VCM")
    found = parked(tmp_path, "{vdd}", corner)
    print(f"supply {found['supply_ua']:.4g} uA, tail {found['tail_ua']:.4g} uA, OUTP {found['outp_v']:.4f} V")
    assert abs(found["supply_ua"]) < 0.1
    assert abs(found["tail_ua"]) < 0.1
    assert found["outp_v"] == pytest.approx(1.25, abs=1e-3)
    assert found["outn_v"] == pytest.approx(1.25, abs=1e-3)
    assert found["sump_v"] == pytest.approx(1.25, abs=1e-3)


@pytest.mark.parametrize("corner", ["typical", "ss_2v7_125c", "ff_3v3_m40c"])
def test_first_release_step_charges_the_sense_capacitors(tmp_path, corner):
    print(f"PD low with PARK still high at {corner}: the bias runs, the outputs stay at VCM and the control node at VCMB")
    found = parked(tmp_path, 0, corner)
    design = read_toml(ROOT / "design" / "ota.toml")
    print(f"supply {found['supply_ua']:.1f} uA against {design['currents']['supply_ua']} uA sized, "
          f"CMC {found['cmc_v']:.4f} V, VCMB {found['vcmb_v']:.4f} V, OUTP {found['outp_v']:.4f} V")
    assert found["supply_ua"] == pytest.approx(design["currents"]["supply_ua"], rel=0.15)
    # The parking switches carry the OTA's own current imbalance, a few mV across their on-resistance
    assert found["outp_v"] == pytest.approx(1.25, abs=0.01)
    assert found["outn_v"] == pytest.approx(1.25, abs=0.01)
    assert found["cmc_v"] == pytest.approx(found["vcmb_v"], abs=1e-3)
