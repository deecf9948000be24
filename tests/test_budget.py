# Noise budget against the thesis

import json
import math

import pytest

from tekal import budget, cli

K = 1.380649e-23
THESIS = ["--fs", "10.24e6", "--osr", "2560", "--fsr", "0.5:2.5", "--dr", "80"]


def run(capsys, tmp_path, *args):
    out = tmp_path / "budget.json"
    status = cli.main(["budget", *args, "--json", str(out)])
    captured = capsys.readouterr()
    return status, captured, out


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    out = tmp_path_factory.mktemp("budget") / "budget.json"
    assert cli.main(["budget", *THESIS, "--json", str(out)]) == 0
    return {row["key"]: row["value"] for row in json.loads(out.read_text())["rows"]}


def compare(table, key, hand, thesis, rel, label):
    value = table[key]
    print(f"{label}: hand {hand:.6g}, tekal {value:.6g}, thesis {thesis:g}")
    assert value == pytest.approx(hand, rel=1e-9)
    assert hand == pytest.approx(thesis, rel=rel)


# Thesis numbers, each recomputed by hand

def test_references(table):
    ratio = (2.5 - 1.25) / 2.5
    compare(table, "c_in_over_c_ref", ratio, 0.5, 1e-9, "eq. 2.34 C_in/C_ref")
    compare(table, "u_ref_pp_v", 1.25 + 2.5 * ratio, 2.5, 1e-9, "eq. 2.38 U_ref,pp")
    compare(table, "u_ref_pn_v", 1.25 + 0.5 * ratio, 1.5, 1e-9, "eq. 2.39 U_ref,pn")
    compare(table, "u_ref_np_v", 1.25 - 0.5 * ratio, 1.0, 1e-9, "eq. 2.40 U_ref,np")
    compare(table, "u_ref_nn_v", 1.25 - 2.5 * ratio, 0.0, 1e-9, "eq. 2.41 U_ref,nn")


def test_integrator_capacitor(table):
    high = 2.7 - 2 * 0.4 - 0.25
    low = 2 * 0.3 + 0.25
    compare(table, "u_out_max_v", high, 1.65, 1e-9, "eq. 2.60 highest output")
    compare(table, "u_out_min_v", low, 0.85, 1e-9, "eq. 2.61 lowest output")
    compare(table, "c_int_over_c_in", (2.5 - 0.5) / (high - 1.25), 5, 1e-9, "eq. 2.63 C_int/C_in")


def test_total_budget(table):
    signal = math.sqrt(1.5**2 + (1 / math.sqrt(2)) ** 2)
    compare(table, "signal_rms_v", signal, 1.66, 0.005, "eq. 2.97 largest input")
    compare(table, "total_noise_uv", signal / 1e4 * 1e6, 166, 0.005, "eq. 2.98 total budget")


def test_peak_sqnr(table):
    compare(table, "sqnr_peak_db_osr2500", 10 * math.log10(9 * 2500**3 / (2 * math.pi**2)), 98.5, 0.001, "eq. 2.99 OSR 2500")
    compare(table, "sqnr_peak_db_osr2560", 10 * math.log10(9 * 2560**3 / (2 * math.pi**2)), 98.8, 0.001, "eq. 2.99 OSR 2560")


def test_quantization_noise_and_share(table):
    signal = math.sqrt(2.75)
    noise = signal / math.sqrt(9 * 2500**3 / (2 * math.pi**2))
    compare(table, "quantization_noise_uv_osr2500", noise * 1e6, 20, 0.03, "eq. 2.101 quantization noise")
    compare(table, "quantization_share_pct_rounded", 100 * (20 / 166) ** 2, 1.45, 0.005, "eq. 2.102 share in whole uV")
    compare(table, "quantization_share_pct_osr2500", 100 * (noise / (signal / 1e4)) ** 2, 1.40, 0.005, "eq. 2.102 share at OSR 2500")
    noise_2560 = signal / math.sqrt(9 * 2560**3 / (2 * math.pi**2))
    compare(table, "quantization_share_pct_osr2560", 100 * (noise_2560 / (signal / 1e4)) ** 2, 1.31, 0.005, "eq. 2.102 share at OSR 2560")


def test_thermal_share(table):
    total = math.sqrt(2.75) / 1e4
    compare(table, "thermal_noise_uv", math.sqrt(0.80 - 0.14) * total * 1e6, 135, 0.005, "eq. 2.106 thermal share")
    share = (math.sqrt(2.75) / math.sqrt(9 * 2560**3 / (2 * math.pi**2)) / total) ** 2
    compare(table, "thermal_noise_computed_uv", math.sqrt(0.80 - share) * total * 1e6, 147, 0.005, "eq. 2.104 with the computed share")


def minimum_c_in(osr, kelvin):
    switch = (4 / 3 * 4 + 1) * 3
    ota = 4 * 4 / (3 * (5 / 8) * (15 / 8))
    coefficient = switch / osr + 2 * ota * (1 / osr - math.sin(math.pi / osr) / math.pi)
    thermal = math.sqrt(0.66 * 2.75) / 1e4
    return coefficient * K * kelvin / thermal**2


def test_noise_coefficients(table):
    compare(table, "switch_noise_kt_c", (4 / 3 * 4 + 1) * 3, 19, 0.001, "eq. 2.126 sampled noise")
    compare(table, "ota_noise_kt_c", 16 / (3 * 5 / 8 * 15 / 8), 4.55, 0.001, "eq. 2.127 OTA noise")
    compare(table, "inband_coefficient", 19 / 2560 + 2 * 4.551 * (1 / 2560 - math.sin(math.pi / 2560) / math.pi), 19 / 2560, 1e-6,
            "eq. 2.129 in-band coefficient")


def test_minimum_c_in(table):
    compare(table, "c_in_min_ff_osr2500_448p15k", minimum_c_in(2500, 448.15) * 1e15, 2.6, 0.01, "eq. 2.132 at 448.15 K")
    compare(table, "c_in_min_ff_osr2500_398p15k", minimum_c_in(2500, 398.15) * 1e15, 2.3, 0.01, "eq. 2.132 at 125 C")
    compare(table, "c_in_min_ff_osr2560_398p15k", minimum_c_in(2560, 398.15) * 1e15, 2.25, 0.01, "eq. 2.132 at 125 C, OSR 2560")


def test_chosen_c_in_noise(table):
    coefficient = 19 / 2560 + 2 * 4.5511 * math.pi**2 / (6 * 2560**3)
    hand = math.sqrt(coefficient * K * 398.15 / 100e-15)
    compare(table, "kt_c_noise_uv_398p15k", hand * 1e6, 20.2, 0.005, "eq. 2.129 with C_in = 100 fF at 125 C")


def test_sizing_targets(table):
    compare(table, "a0_min", 0.2 / 2 * (2**16 + 1), 6554, 0.001, "eq. 2.71 A0 min")
    compare(table, "a0_min_db", 20 * math.log10(6553.7), 76.3, 0.001, "eq. 2.71 A0 min in dB")
    tau = 1 / (2 * 12e6) / (16 * math.log(2))
    compare(table, "tau_ns", tau * 1e9, 3.75, 0.005, "eq. 2.76 tau")
    compare(table, "transit_mhz", 800 / 500 / (2 * math.pi * tau) / 1e6, 67, 0.015, "eq. 2.80 transit frequency")
    compare(table, "slew_v_per_us", 0.4 / tau / 1e6, 106.5, 0.005, "eq. 2.83 slew rate")
    lsb = 2 / 2**16
    step = abs(2 * ((2.5 - lsb) * 100e-15 - 1.25 * 200e-15) / 500e-15)
    compare(table, "smallest_step_uv", step * 1e6, 12.2, 0.005, "eq. 2.135 smallest step")
    compare(table, "preamp_gain", 1e-3 / step, 82, 0.005, "eq. 2.136 preamplifier gain")
    compare(table, "preamp_gain_db", 20 * math.log10(1e-3 / step), 38.3, 0.005, "eq. 2.136 in dB")


def test_stdout_matches_json(capsys, tmp_path):
    status, captured, out = run(capsys, tmp_path, *THESIS)
    assert status == 0
    rows = json.loads(out.read_text())["rows"]
    for row in rows:
        assert f"| {row['value']:.5g} |" in captured.out
    print(f"{len(rows)} rows printed and written")


def test_targets_library_call():
    values = budget.targets("spec/modulator.toml")
    print(f"targets: tau {values['tau_ns']:.4g} ns, A0 {values['a0_min']:.5g}, gain {values['preamp_gain']:.4g}")
    assert values["tau_ns"] == pytest.approx(1e9 / 24e6 / math.log(2**16))


# Options around each thesis value

def test_second_order_sqnr(capsys, tmp_path):
    status, _, out = run(capsys, tmp_path, *THESIS, "--order", "2")
    assert status == 0
    rows = {row["key"]: row["value"] for row in json.loads(out.read_text())["rows"]}
    hand = 10 * math.log10(1.5 * math.pi * 5 * (2560 / math.pi) ** 5)
    print(f"eq. 1.14 second order at OSR 2560: hand {hand:.5g} dB, tekal {rows['sqnr_peak_db_osr2560']:.5g} dB")
    assert rows["sqnr_peak_db_osr2560"] == pytest.approx(hand, rel=1e-9)


@pytest.mark.parametrize("ucm, top, side", [("1.3", "2.5", "upper"), ("1.2", "2.4", "lower")])
def test_swing_takes_the_smaller_side(capsys, tmp_path, ucm, top, side):
    status, _, out = run(capsys, tmp_path, *THESIS, "--ucm", ucm, "--uref-top", top)
    assert status == 0
    rows = {row["key"]: row["value"] for row in json.loads(out.read_text())["rows"]}
    print(f"U_cm {ucm} V: {side} side limits the step to {rows['step_max_v']:.4g} V")
    assert rows["step_max_v"] == pytest.approx(0.35)
    assert rows["c_int_over_c_in"] == pytest.approx(2 / 0.35)


PAST_LIMITS = [
    (["--osr", "0"], "--osr"),
    (["--osr", "2560.5"], "--osr"),
    (["--osr", "abc"], "--osr"),
    (["--fs", "0"], "--fs"),
    (["--fsr", "2.5:0.5"], "--fsr"),
    (["--fsr", "0.5:0.5"], "--fsr"),
    (["--fsr", "0.5-2.5"], "--fsr"),
    (["--fsr=-0.001:2.5"], "--fsr"),
    (["--fsr", "0.5:2.5:3"], "--fsr"),
    (["--dr", "-1"], "--dr"),
    (["--dr", "0"], "--dr"),
    (["--ucm", "1.249"], "VSS"),
    (["--uref-top", "1.25"], "--uref-top"),
    (["--uref-top", "2.71", "--ucm", "1.36"], "--uref-top"),
    (["--ucm", "1.651", "--uref-top", "2.7"], "swing"),
    (["--osr", "649"], "quantization noise alone"),
    (["--temperature", "0"], "--temperature"),
    (["--share", "1.01"], "--share"),
    (["--share", "0"], "--share"),
    (["--reservation", "0.8"], "--reservation"),
    (["--reservation", "-0.01"], "--reservation"),
    (["--order", "0"], "--order"),
]

INSIDE_LIMITS = [
    ["--osr", "650"],
    ["--fsr", "0.5:0.5001"],
    ["--fsr", "0:2.5"],
    ["--dr", "0.001"],
    ["--uref-top", "2.7", "--ucm", "1.35"],
    ["--ucm", "1.649", "--uref-top", "2.7"],
    ["--share", "1"],
    ["--reservation", "0.79"],
    ["--reservation", "0"],
    ["--order", "1"],
]


@pytest.mark.parametrize("extra, word", PAST_LIMITS)
def test_just_past_a_limit_fails(capsys, tmp_path, extra, word):
    status, captured, out = run(capsys, tmp_path, *THESIS, *extra)
    print(f"{' '.join(extra)}: exit {status}, {captured.err.strip()}")
    assert status == 2
    assert word in captured.err
    assert captured.out == ""
    assert not out.exists()


@pytest.mark.parametrize("extra", INSIDE_LIMITS)
def test_just_inside_a_limit_passes(capsys, tmp_path, extra):
    status, captured, out = run(capsys, tmp_path, *THESIS, *extra)
    print(f"{' '.join(extra)}: exit {status}")
    assert status == 0, captured.err
    assert out.exists()


def test_missing_spec_fails(capsys, tmp_path):
    status, captured, out = run(capsys, tmp_path, "--spec", str(tmp_path / "none.toml"))
    print(captured.err.strip())
    assert status == 2 and "no such file" in captured.err
    assert not out.exists()


def test_spec_that_is_not_toml_fails(capsys, tmp_path):
    spec = tmp_path / "modulator.toml"
    spec.write_text("[converter\nfs_hz = 10.24e6\n")
    status, captured, out = run(capsys, tmp_path, "--spec", str(spec))
    print(captured.err.strip())
    assert status == 2 and "not a TOML file" in captured.err
    assert not out.exists()


def test_spec_without_swing_fails(capsys, tmp_path):
    text = open("spec/modulator.toml").read()
    spec = tmp_path / "modulator.toml"
    spec.write_text(text.replace("[swing]", "[swing_removed]"))
    status, captured, out = run(capsys, tmp_path, "--spec", str(spec))
    print(captured.err.strip())
    assert status == 2 and "[swing]" in captured.err
    assert not out.exists()


def test_missing_limits_fails(capsys, tmp_path):
    status, captured, out = run(capsys, tmp_path, "--limits", str(tmp_path / "none.limits.toml"))
    print(captured.err.strip())
    assert status == 2 and "no such file" in captured.err
    assert not out.exists()


# Corner extremes, in both orders

@pytest.mark.parametrize("corners", [
    [{"name": "a", "vdd": 2.7, "temp": 27}, {"name": "b", "vdd": 3.3, "temp": 125}],
    [{"name": "b", "vdd": 3.3, "temp": 125}, {"name": "a", "vdd": 2.7, "temp": 27}],
])
def test_corner_extremes(corners):
    vdd, hot = budget.corner_extremes({"corner": corners})
    print(f"corners {[c['name'] for c in corners]}: lowest supply {vdd} V, hottest {hot} K")
    assert vdd == 2.7 and hot == pytest.approx(398.15)


@pytest.mark.parametrize("limits", [{}, {"corner": []}, {"corner": [{"name": "a", "vdd": "2.7", "temp": 27}]},
                                    {"corner": [{"name": "a", "vdd": 2.7}]}])
def test_garbled_corners_fail(limits):
    with pytest.raises(budget.TekalError) as error:
        budget.corner_extremes(limits)
    print(error.value)
