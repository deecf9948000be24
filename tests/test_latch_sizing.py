# Latch sizing

import math
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.sizing import latch, ota

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "modulator.toml"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
PREAMP = ROOT / "design" / "preamp.toml"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def edited(tmp_path, *swaps):
    text = SPEC.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "modulator.toml"
    path.write_text(text)
    return path


def refused(tmp_path, spec_path, words, kit="ihp-sg13g2"):
    """The sizing must fail with words in its message and leave no output folder."""
    out = tmp_path / "out" / "latch.toml"
    with pytest.raises(TekalError) as caught:
        latch.main(spec_path, out, LIMITS, kit=kit, preamp_path=PREAMP, runs=tmp_path / "runs")
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
    assert not out.parent.exists()


# Regeneration time constant

def hand_tau_ns(devices, vdd):
    """C_node / (gm_n + gm_p) of the cross-coupled pair at its trip point, from the ss 125 C tables."""
    data = ota.tables("ss", 125)
    cross_n, cross_p = devices["cross_n"], devices["cross_p"]

    # Trip point, where both inverters carry the same current
    low, high = 0.5, vdd - 0.5
    for _ in range(60):
        middle = 0.5 * (low + high)
        pull_down = cross_n["w_um"] * data[NMOS].at_vgs(cross_n["l_um"], middle)["id_ua_per_um"]
        pull_up = cross_p["w_um"] * data[PMOS].at_vgs(cross_p["l_um"], vdd - middle)["id_ua_per_um"]
        low, high = (low, middle) if pull_down > pull_up else (middle, high)
    n_point = data[NMOS].at_vgs(cross_n["l_um"], middle)
    p_point = data[PMOS].at_vgs(cross_p["l_um"], vdd - middle)
    current_ua = cross_n["w_um"] * n_point["id_ua_per_um"]
    gm_n, gm_p = n_point["gm_id_per_v"] * current_ua, p_point["gm_id_per_v"] * current_ua

    # Gates on each output node: the other side's pair and the inverter
    node_ff = (cross_n["w_um"] * n_point["cgg_ff_per_um"] + cross_p["w_um"] * p_point["cgg_ff_per_um"]
               + devices["inverter_n"]["w_um"] * n_point["cgg_ff_per_um"]
               + devices["inverter_p"]["w_um"] * p_point["cgg_ff_per_um"])

    # The NMOS sources sit on the input pair's drains, so only the current through their capacitance,
    # taken as the NMOS gate capacitance, reaches the outputs; iterate, as it depends on tau itself
    source_ff = cross_n["w_um"] * n_point["cgg_ff_per_um"]
    tau_ns = node_ff / (gm_n + gm_p)
    for _ in range(100):
        admittance_us = source_ff / tau_ns
        tau_ns = node_ff / (gm_p + gm_n * admittance_us / (admittance_us + gm_n))
    print(f"  trip point {middle:.3f} V, {current_ua:.1f} uA, gm_n {gm_n:.1f} uS, gm_p {gm_p:.1f} uS, "
          f"C_node {node_ff:.2f} fF, hand tau {tau_ns * 1e3:.1f} ps")
    return tau_ns


def simulated_tau_ns(inputs, devices, runs):
    """The delay difference between 1 mV and 10 mV over ln(10), the larger direction."""
    small = latch.delays(inputs, devices, 1e-3, runs)
    large = latch.delays(inputs, devices, 10e-3, runs)
    tau_ns = max((small[name] - large[name]) / math.log(10) for name in small)
    print(f"  delays {small} at 1 mV, {large} at 10 mV, simulated tau {tau_ns * 1e3:.1f} ps")
    return tau_ns


@pytest.mark.xfail(strict=True, reason="with the latch resized for its output stage, halving the cross-coupled pairs moves "
                   "the simulated tau by 1.08 times against the hand model's 1.55 times (tests/misses.md)")
def test_regeneration_tau_agrees_with_a_hand_value(tmp_path):
    print("the latch at 1 mV and 10 mV at ss, 2.7 V, 125 C, drawn and with its cross-coupled widths halved")
    inputs = latch.read_spec(SPEC, LIMITS, preamp_path=PREAMP)
    drawn = inputs["devices"]
    halved = {**drawn, **{role: {**drawn[role], "w_um": drawn[role]["w_um"] / 2} for role in ("cross_n", "cross_p")}}
    taus = {}
    for label, devices in (("drawn", drawn), ("halved", halved)):
        print(f" {label}")
        simulated = simulated_tau_ns(inputs, devices, tmp_path / "runs")
        hand = hand_tau_ns(devices, inputs["corner"]["vdd"])
        print(f"  simulated over hand {simulated / hand:.3f}")
        assert 0.6 <= simulated / hand <= 1.6, label
        taus[label] = simulated
    assert taus["halved"] > 1.1 * taus["drawn"]


# Delay limit

@pytest.mark.parametrize("width, passes", [(0.94, True), (0.92, False)])
def test_delay_at_the_limit(tmp_path, width, passes):
    print(f"a {width} um clocked tail puts the delay just {'inside' if passes else 'over'} 1.5 ns")
    spec_path = edited(tmp_path, ("[latch.device.tail]\nw_um = 8.0", f"[latch.device.tail]\nw_um = {width}"))
    if passes:
        out = tmp_path / "out" / "latch.toml"
        _, found = latch.main(spec_path, out, LIMITS, preamp_path=PREAMP, runs=tmp_path / "runs")
        written = tomllib.loads(out.read_text())
        print(f"  {written['predicted']}")
        assert 1.45 < written["predicted"]["delay_ns"] <= 1.5
    else:
        refused(tmp_path, spec_path, "ns with 1 mV exceeds 1.5 ns at ss_2v7_125c")


# Missing or garbled inputs

@pytest.mark.parametrize("label, swaps, words", [
    ("a broken TOML line", [("[latch]\n", "[latch\n")], "not a TOML file"),
    ("no delay_max_ns", [("delay_max_ns = 1.5\n", "")], "[latch] has no key 'delay_max_ns'"),
    ("a text for load_ff", [("load_ff = 10.0", 'load_ff = "10 fF"')], "load_ff = '10 fF' is not a number"),
    ("no cross_p", [("[latch.device.cross_p]\nw_um = 2.0\nl_um = 0.4\n", "")], "has no table [cross_p]"),
    ("an unknown corner", [('corner = "ss_2v7_125c"\ndelay_max_ns', 'corner = "ss_9v_125c"\ndelay_max_ns')],
     "the locked limits have no corner 'ss_9v_125c'"),
])
def test_bad_spec_fails_and_writes_nothing(tmp_path, label, swaps, words):
    print(f"a spec with {label} must fail")
    refused(tmp_path, edited(tmp_path, *swaps), words)


def test_missing_spec_fails_and_writes_nothing(tmp_path):
    print("a spec that is not there must fail")
    refused(tmp_path, tmp_path / "nothing.toml", "nothing.toml: no such file")


def test_garbled_preamp_design_fails(tmp_path):
    print("a design/preamp.toml without its slow prediction must fail, not fall back to the spec")
    garbled = tmp_path / "preamp.toml"
    garbled.write_text("[predicted.typical]\nout_cm_v = 1.3\n")
    with pytest.raises(TekalError, match=r"has no table \[predicted.slow\]") as caught:
        latch.read_spec(SPEC, LIMITS, preamp_path=garbled)
    print(f"  refused: {caught.value}")


def test_wrong_kit_fails_and_writes_nothing(tmp_path):
    print("the kit nokit must fail, from Python and from the command line")
    refused(tmp_path, SPEC, "knows the ihp-sg13g2 kit only, not nokit", kit="nokit")
    out = tmp_path / "cli" / "latch.toml"
    assert cli.main(["size", "latch", "--kit", "nokit", "--out", str(out)]) == 2
    assert not out.parent.exists()


# Written file

def test_command_writes_the_committed_sizes(tmp_path):
    print("tekal size latch again must give design/latch.toml")
    fresh = tmp_path / "latch.toml"
    assert cli.main(["size", "latch", "--spec", "spec/modulator.toml", "--out", str(fresh)]) == 0
    first, body = fresh.read_text().split("\n", 1)
    print(f"  {first}")
    assert first == f"# Generated by `tekal size latch --spec spec/modulator.toml --out {fresh}`; " \
                    f"edit the spec and size again instead."
    committed = (ROOT / "design" / "latch.toml").read_text().split("\n", 1)
    assert committed[0] == "# Generated by `tekal size latch --spec spec/modulator.toml`; edit the spec and size again instead."
    assert committed[1] == body
    written = tomllib.loads(body)
    assert written["predicted"]["input_cm_v"] == pytest.approx(tomllib.loads(PREAMP.read_text())["predicted"]["slow"]["out_cm_v"], abs=1e-3)
    assert written["predicted"]["delay_ns"] <= 1.5
