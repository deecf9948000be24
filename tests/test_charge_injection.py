# Charge injection of the input switch against the hand value

import math
import re
from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
EPSILON_0 = 8.8541878128e-12
INPUT_V = 1.25
TOLERANCE = 0.35
MODEL = "sg13g2_hv_nmos_psp"
# The schematic's devices take the subcircuit's default pre_layout = 1, which drops the extracted layout's lov offset
PRE_LAYOUT = 1
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def typical():
    return run.parse_corner("typical", read_toml(ROOT / "signoff" / "modulator.limits.toml"))


def corner_factors(path, process):
    """The .param values of the kit's MOS corner section, such as sg13g2_hv_nmos_toxo = 1.0."""
    text = Path(path).read_text()
    section = re.search(rf"(?ims)^\.lib\s+mos_{process}\s*$(.*?)^\.endl\s+mos_{process}\b", text)
    if not section:
        raise TekalError(f"{path}: no section mos_{process}")
    return {name.lower(): float(value)
            for name, value in re.findall(rf"(?im)^\s*\.param\s+(\w+)\s*=\s*({NUMBER})\s*$", section[1])}


def model_parameter(path, name, factors):
    """A parameter of the hv NMOS model card, with its corner factor or its pre_layout offset applied."""
    text = Path(path).read_text()
    card = re.search(rf"(?ims)^\.model\s+{MODEL}\s.*?(?=^\.model\s|\Z)", text)
    if not card:
        raise TekalError(f"{path}: no model {MODEL}")
    found = re.search(rf"(?i)\b{name}\s*=\s*('[^']*'|\S+)", card[0])
    if not found:
        raise TekalError(f"{path}: the model {MODEL} has no parameter {name}")
    expression = found[1].strip("'").replace(" ", "")

    # Read the three forms of the card: a number, a number times a corner factor, and a pre_layout offset
    if re.fullmatch(NUMBER, expression):
        return float(expression)
    if scaled := re.fullmatch(rf"({NUMBER})\*(\w+)", expression):
        if scaled[2].lower() not in factors:
            raise TekalError(f"{path}: {name} = {found[1]} uses {scaled[2]}, which the corner does not set")
        return float(scaled[1]) * factors[scaled[2].lower()]
    if offset := re.fullmatch(rf"({NUMBER})-\(\(1-pre_layout\)\*({NUMBER})\)", expression):
        return float(offset[1]) - (1 - PRE_LAYOUT) * float(offset[2])
    raise TekalError(f"{path}: {name} = {found[1]} is not a form read here")


def kit_parameters(process="tt"):
    """Oxide, overlap length and permittivity of the hv NMOS at a process corner, from the kit's model files."""
    folder = run.models()
    factors = corner_factors(folder / "cornerMOShv.lib", process)
    card = folder / "sg13g2_moshv_parm.lib"
    return {name: model_parameter(card, name, factors) for name in ("toxo", "toxovo", "lov", "epsroxo")}


def hand_charge_fc(w_um, l_um, vgs_v, vth_v, swing_v, kit):
    """Half the channel charge W L C_ox (V_GS - V_th), plus the overlap's C_ov times the gate swing, in fC."""
    permittivity = EPSILON_0 * kit["epsroxo"]
    c_ox = permittivity / kit["toxo"]
    c_ov_per_width = permittivity * kit["lov"] / kit["toxovo"]
    channel = w_um * 1e-6 * l_um * 1e-6 * c_ox * (vgs_v - vth_v)
    feedthrough = c_ov_per_width * w_um * 1e-6 * swing_v
    return -1e15 * (channel / 2 + feedthrough), c_ox, c_ov_per_width


def agrees(simulated_fc, hand_fc):
    """Whether the simulated charge has the hand value's sign and lies within the tolerance of it."""
    for name, value in (("simulated", simulated_fc), ("hand", hand_fc)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value == 0:
            raise TekalError(f"the {name} charge {value!r} fC is not a finite number other than 0")
    return simulated_fc / hand_fc > 0 and abs(simulated_fc / hand_fc - 1) <= TOLERANCE


def switch_sizes():
    return read_toml(ROOT / "design" / "tgate.toml")["input"]


def nmos_figures(folder):
    """Figures of the NMOS alone at typical: its bias, overlap and injected charge."""
    sizes = switch_sizes()
    text = bench.fill(CASES / "charge_injection_nmos.sp.j2",
                      dict(w_n_um=sizes["w_n_um"], l_n_um=sizes["l_n_um"], input_v=INPUT_V,
                           capacitor_ff=sizes["capacitor_ff"]), search=[BENCHES])
    deck = run.compose(text, typical(), run.models())
    found = ngspice.figures(ngspice.run(deck, folder), "the NMOS run")
    if missing := [name for name in ("vth_v", "vgs_v", "cgdol_ff", "q_inj_fc") if name not in found]:
        raise TekalError(f"the NMOS run printed no {', '.join(missing)}")
    return found


def tgate_charge_fc(folder):
    """The switch bench's q_inj_fc on the tgate schematic at typical."""
    path = bench.render("switch", folder / "bench", design=ROOT / "design", benches=BENCHES)
    deck = run.compose(path.read_text(), typical(), run.models(), [ROOT / "cells" / "tgate.spice"])
    found = ngspice.figures(ngspice.run(deck, folder / "run"), "the switch bench run")
    if "q_inj_fc" not in found:
        raise TekalError("the switch bench run printed no q_inj_fc")
    return found["q_inj_fc"]


# Hand value against the NMOS alone

def test_nmos_charge_matches_the_hand_value(tmp_path):
    corner = typical()
    sizes = switch_sizes()
    print(f"NMOS {sizes['w_n_um']}/{sizes['l_n_um']} um from {INPUT_V} V onto {sizes['capacitor_ff']} fF "
          f"at {run.describe(corner)}")
    found = nmos_figures(tmp_path / "nmos")
    kit = kit_parameters(corner["process"])
    print(f"  kit hv NMOS model: toxo {kit['toxo'] * 1e9:.4f} nm, toxovo {kit['toxovo'] * 1e9:.4f} nm, "
          f"lov {kit['lov'] * 1e9:.3f} nm, epsroxo {kit['epsroxo']:g}")

    # Bias of the closed switch from the operating point
    vgs_v = corner["vdd"] - INPUT_V
    assert found["vgs_v"] == pytest.approx(vgs_v, abs=1e-6)
    print(f"  .op: V_GS {found['vgs_v']:.3f} V, V_SB {found['vsb_v']:.3f} V, V_th {found['vth_v']:.4f} V")

    hand_fc, c_ox, c_ov_per_width = hand_charge_fc(sizes["w_n_um"], sizes["l_n_um"], vgs_v, found["vth_v"],
                                                   corner["vdd"], kit)
    c_ov_ff = c_ov_per_width * sizes["w_n_um"] * 1e-6 * 1e15
    print(f"  C_ox {c_ox * 1e3:.4f} fF/um^2, C_ov {c_ov_per_width * 1e9:.4f} fF/um, so {c_ov_ff:.3f} fF "
          f"(the .op's cgdol with fringe: {found['cgdol_ff']:.3f} fF)")
    print(f"  hand {hand_fc:.3f} fC, simulated {found['q_inj_fc']:.3f} fC, "
          f"ratio {found['q_inj_fc'] / hand_fc:.3f}")
    assert found["q_inj_fc"] < 0
    assert agrees(found["q_inj_fc"], hand_fc)


def test_tgate_injects_less_than_its_nmos(tmp_path):
    print("the switch bench's tgate at typical against its NMOS alone")
    nmos_fc = nmos_figures(tmp_path / "nmos")["q_inj_fc"]
    tgate_fc = tgate_charge_fc(tmp_path / "tgate")
    print(f"  NMOS alone {nmos_fc:.3f} fC, tgate {tgate_fc:.3f} fC")
    assert abs(tgate_fc) < abs(nmos_fc)


# Comparison

@pytest.mark.parametrize("simulated, hand, expected", [
    (-3.0, -3.0, True),
    (-2.0, -3.0, True),
    (-1.5, -3.0, False),
    (-6.0, -3.0, False),
    (3.0, -3.0, False),
    (-3.0 * 1.34, -3.0, True),
    (-3.0 * 1.36, -3.0, False),
    (-3.0 * 0.66, -3.0, True),
    (-3.0 * 0.64, -3.0, False),
])
def test_comparison_catches_a_factor_of_two_and_the_sign(simulated, hand, expected):
    print(f"simulated {simulated:.3f} fC against hand {hand:.3f} fC: {'agrees' if expected else 'refused'}")
    assert agrees(simulated, hand) is expected


@pytest.mark.parametrize("simulated", [0.0, math.nan, math.inf, "-3f", None])
def test_comparison_refuses_a_missing_charge(simulated):
    print(f"simulated charge {simulated!r} must fail")
    with pytest.raises(TekalError, match="simulated charge"):
        agrees(simulated, -3.0)


# Kit reader

def test_kit_parameters_read_at_typical():
    kit = kit_parameters("tt")
    print(f"toxo {kit['toxo']:.5g} m, lov {kit['lov']:.5g} m")
    assert 5e-9 < kit["toxo"] < 10e-9
    assert 1e-9 < kit["lov"] < kit["toxo"] * 20


def test_kit_reader_refuses_a_missing_or_garbled_parameter(tmp_path):
    print("a card without toxo, and one whose lov is written in an unknown form, must fail")
    card = tmp_path / "parm.lib"
    card.write_text(f".model {MODEL} psp103va type = +1\n+ toxovo = 7e-09 lov = '6e-08*2-pre_layout'\n"
                    ".model other psp103va type = -1\n+ toxo = 7e-09\n")
    with pytest.raises(TekalError, match="no parameter toxo"):
        model_parameter(card, "toxo", {})
    with pytest.raises(TekalError, match="not a form read here"):
        model_parameter(card, "lov", {})
    with pytest.raises(TekalError, match="no section mos_xx"):
        corner_factors(run.models() / "cornerMOShv.lib", "xx")
