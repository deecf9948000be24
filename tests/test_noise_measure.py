# Noise bench measurement

import math
import re
import subprocess
import sys
import time
from pathlib import Path

import jinja2
import numpy as np
import pytest

from tekal import bench, ngspice, noise, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
BOLTZMANN = 1.380649e-23
TOLERANCE = 0.10
GAIN_TOLERANCE = 0.02
# 4096 clocks leave 4088 samples, so sqrt(2 / 4088) = 2.2 % on the variance and 1.1 % on the rms
IDEAL = dict(c_in_ff=100, c_ref_ff=200, c_int_ff=500, source_c_in_ff=100, source_c_ref_ff=200, sigma2_uv=250,
             clocks=4096, max_step_ns=2, amplifier_gain=1e4)
ANALYSIS = dict(noise_state_uvrms=100.0, noise_output_uvrms=20.0, noise_ota_band_uvrms=3.0, noise_c_int_ff=500.0,
                noise_c_in_ff=100.0, noise_c_ref_ff=200.0, noise_temp_k=300.15, noise_osr=2560, noise_transient=1,
                noise_reference_step_v=2.0, noise_scale=16)
CAPACITOR_GAIN = 0.4
PERIOD_S = 97.65625e-9
HEADER = "time v(state) v(decision) v(p1)"


def typical():
    return run.parse_corner("typical", read_toml(ROOT / "signoff" / "modulator.limits.toml"))


def bench_text():
    return (BENCHES / "noise.sp.j2").read_text()


def bench_scale():
    """The scale factor that the bench sets on its noise sources."""
    found = re.findall(r"\{%-?\s*set scale = (\d+(?:\.\d*)?)\s*-?%\}", bench_text())
    if len(found) != 1:
        raise TekalError(f"benches/noise.sp.j2 sets the scale {len(found)} times, not once")
    return float(found[0])


def bench_sigma():
    """The bench's own expression for the rms of its noise sources, which read Vsigma1 and Vsigma2."""
    found = re.findall(r"\{%-?\s*set sigma = .*?%\}", bench_text(), re.S)
    if len(found) != 1:
        raise TekalError(f"benches/noise.sp.j2 sets sigma {len(found)} times, not once")
    environment = jinja2.Environment(undefined=jinja2.StrictUndefined)
    return environment.from_string(found[0] + "{{ sigma }}").render(scale=bench_scale())


def hand_uvrms(source_c_in_ff, source_c_ref_ff, sigma2_uv, temp):
    """Input-referred per-sample rms of the pins' sources, (sigma1^2 + sigma2^2) / 2."""
    sigma1_v2 = BOLTZMANN * (temp + 273.15) * (source_c_in_ff + source_c_ref_ff) * 1e-15 / (source_c_in_ff * 1e-15) ** 2
    return 1e6 * math.sqrt((sigma1_v2 + (sigma2_uv * 1e-6) ** 2) / 2)


def agrees(figure, hand):
    return abs(figure / hand - 1) <= TOLERANCE


# Ideal integrator runs, each made once

RUNS = {}


@pytest.fixture(scope="module")
def ideal(tmp_path_factory):
    def made(name, **values):
        if name not in RUNS:
            corner = typical()
            spec = read_toml(ROOT / "spec" / "modulator.toml")["converter"]
            settings = IDEAL | dict(fs_hz=spec["fs_hz"], osr=spec["osr"], scale=bench_scale(), temp=corner["temp"],
                                    vdd=corner["vdd"]) | values
            deck = bench.fill(CASES / "noise_ideal.sp.j2", settings, search=[BENCHES])
            folder = tmp_path_factory.mktemp(name) / "run"
            start = time.monotonic()
            log = ngspice.run(deck, folder)
            seconds = time.monotonic() - start
            temperatures = set(re.findall(rf"Doing analysis at TEMP = ({ngspice.NUMBER})", log))
            assert {float(value) for value in temperatures} == {corner["temp"]}
            hand = hand_uvrms(settings["source_c_in_ff"], settings["source_c_ref_ff"], settings["sigma2_uv"],
                              corner["temp"])
            RUNS[name] = (noise.figures(folder), hand, seconds, folder)
        return RUNS[name][:3]
    return made


# Hand check on the ideal integrator

def test_ideal_matches_hand_value(ideal):
    found, hand, seconds = ideal("nominal")
    print(f"ideal integrator, {IDEAL['clocks']} clocks in {seconds:.1f} s: noise_sample_transient_uvrms = "
          f"{found['noise_sample_transient_uvrms']:.2f} against the hand value {hand:.2f} (ratio "
          f"{found['noise_sample_transient_uvrms'] / hand:.4f}, 1 +- {TOLERANCE}) from {found['noise_samples']} samples")
    assert found["noise_samples"] == IDEAL["clocks"] - noise.SKIPPED_CLOCKS
    assert agrees(found["noise_sample_transient_uvrms"], hand)


def test_ideal_small_signal_figure_is_the_hand_value(ideal):
    # The ideal deck reports its own capacitors and state noise, so the small-signal sum must be the hand value
    found, hand, _ = ideal("nominal")
    print(f"small-signal noise_sample_uvrms = {found['noise_sample_uvrms']:.3f} against the hand value {hand:.3f}")
    assert found["noise_sample_uvrms"] == pytest.approx(hand, rel=1e-6)


def test_ideal_gain_is_the_capacitors(ideal):
    found, _, _ = ideal("nominal")
    capacitors = 2 * IDEAL["c_in_ff"] / IDEAL["c_int_ff"]
    print(f"noise_gain_transient = {found['noise_gain_transient']:.5f} against 2 C_in / C_int = {capacitors} "
          f"+- {GAIN_TOLERANCE:.0%}")
    assert found["noise_gain_transient"] == pytest.approx(capacitors, rel=GAIN_TOLERANCE)


@pytest.mark.parametrize("variance_factor", [2.0, 0.5])
def test_hand_value_wrong_by_two_is_seen(ideal, variance_factor):
    found, hand, _ = ideal("nominal")
    wrong = hand * math.sqrt(variance_factor)
    print(f"a hand value with {variance_factor:g} times the variance, {wrong:.2f} uV, must miss "
          f"noise_sample_transient_uvrms = {found['noise_sample_transient_uvrms']:.2f} by more than {TOLERANCE:.0%}")
    assert not agrees(found["noise_sample_transient_uvrms"], wrong)


def test_halved_input_capacitor_moves_by_hand_ratio(ideal):
    nominal, nominal_hand, _ = ideal("nominal")
    halved, halved_hand, seconds = ideal("halved", source_c_in_ff=IDEAL["source_c_in_ff"] / 2)
    measured = halved["noise_sample_transient_uvrms"] / nominal["noise_sample_transient_uvrms"]
    expected = halved_hand / nominal_hand
    print(f"C_in halved in the sources only ({seconds:.1f} s): {halved['noise_sample_transient_uvrms']:.2f} against the hand "
          f"value {halved_hand:.2f}; ratio to the nominal run {measured:.4f} against the hand ratio {expected:.4f}")
    assert agrees(halved["noise_sample_transient_uvrms"], halved_hand)
    assert agrees(measured, expected)


def test_bench_sources_match_hand_value(ideal):
    found, hand, seconds = ideal("bench", sigma=bench_sigma())
    print(f"the bench's own source expression on the ideal integrator ({seconds:.1f} s): noise_sample_transient_uvrms = "
          f"{found['noise_sample_transient_uvrms']:.2f} against the hand value {hand:.2f} (ratio "
          f"{found['noise_sample_transient_uvrms'] / hand:.4f}, 1 +- {TOLERANCE})")
    assert agrees(found["noise_sample_transient_uvrms"], hand)


def test_tekal_run_fixes_the_seed():
    # signoff puts .option seed=1 in the header of every run; tekal run must do the same
    deck = run.compose("Title\nV1 a 0 1\n.end\n", {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt",
                                                   "temp": 27.0, "vdd": 3.0}, Path("/models"))
    options = [line for line in deck.split("\n") if re.match(r"(?i)\s*\.options?\b", line)]
    print(f"tekal run's option lines {options} must set a seed")
    assert any(re.search(r"(?i)\bseed\s*=\s*1\b", line) for line in options)


def test_ideal_deck_writes_the_bench_scale(ideal):
    ideal("nominal")
    written = noise.read_analysis(RUNS["nominal"][3] / "noise_analysis.txt")["noise_scale"]
    print(f"the ideal deck wrote noise_scale = {written:g}, the bench's scale {bench_scale():g}")
    assert written == bench_scale()


# In-band noise

def test_inband_reproduces_the_thesis():
    # Concept and design of a high-voltage delta-sigma ADC in a 0.35 um BCD process for automotive applications,
    # section 2.4.1, eq. 2.129 to 2.131
    total = noise.inband(19.0, 4.55, 2500)
    print(f"u_nii^2 = 19 kT/C and u_nio^2 = 4.55 kT/C at OSR 2500 give {total:.5g} kT/C against 7.6e-3 +- 1 %")
    assert total == pytest.approx(7.6e-3, rel=0.01)


@pytest.mark.parametrize("osr", [4, 64])
def test_inband_shaped_part_is_the_first_order_integral(osr):
    frequencies = np.linspace(0, math.pi / osr, 200001)
    shaped = 4 * np.sin(frequencies / 2) ** 2 / math.pi
    integral = float(np.sum((shaped[1:] + shaped[:-1]) / 2 * np.diff(frequencies)))
    found = noise.inband(0.0, 1.0, osr)
    print(f"shaped unit variance at OSR {osr}: {found:.6g} against the integral of |1 - z^-1|^2 over the band "
          f"{integral:.6g}")
    assert found == pytest.approx(integral, rel=1e-6)
    assert noise.inband(1.0, 0.0, osr) == pytest.approx(1 / osr)


# Synthetic bench files

def loop(clocks, sigma, leak=0.0, step=0.8, level=0.5, decisions=None, seed=1):
    """States and decisions of a first-order loop with a known noise, leak and reference step.

    The input is level times the step, and with decisions given the loop is open and follows them."""
    generator = np.random.default_rng(seed)
    states, chosen = np.zeros(clocks), np.zeros(clocks, bool)
    for index in range(clocks):
        chosen[index] = states[index] > 0 if decisions is None else decisions[index]
        if index + 1 < clocks:
            states[index + 1] = ((1 + leak) * states[index] + level * step - step * chosen[index]
                                 + sigma * generator.standard_normal())
    return states, chosen


def write_bench(folder, states, chosen, analysis=None, header=HEADER, vdd=3.0):
    """noise_samples.txt with four points a clock around each fall of P1, and noise_analysis.txt."""
    folder.mkdir(parents=True, exist_ok=True)
    lines = [header]
    for index, (state, decision) in enumerate(zip(states, chosen)):
        for fraction, clock in ((0.1, 0.0), (0.5, vdd), (0.9, vdd), (0.95, 0.0)):
            lines.append(f"{(index + fraction) * PERIOD_S:.9e} {state:.9e} {vdd * decision:.9e} {clock:.9e}")
    (folder / "noise_samples.txt").write_text("\n".join(lines) + "\n")
    values = ANALYSIS if analysis is None else analysis
    (folder / "noise_analysis.txt").write_text("".join(f"{name} = {value:e}\n" for name, value in values.items()))
    return folder


def edited(path, line_number, change):
    lines = path.read_text().split("\n")
    lines[line_number] = change(lines[line_number])
    path.write_text("\n".join(lines))


@pytest.mark.parametrize("leak", [0.02, -0.02])
def test_fit_returns_the_residual_noise(leak):
    # Use an input off mid-scale, where the decisions alone can't stand in for the leak
    clocks, sigma = 4096, 2e-3
    states, chosen = loop(clocks, sigma, leak=leak, level=0.37)
    variance, step = noise.per_sample(states, chosen)
    error = math.sqrt(2 / (clocks - 1))
    steps = np.diff(states)
    basis = np.column_stack([np.ones(clocks - 1), chosen[:-1]])
    coefficients = np.linalg.lstsq(basis, steps, rcond=None)[0]
    without_leak = float(np.var(steps - basis @ coefficients))
    print(f"leak {leak:+}: fitted variance {variance:.4e} V^2 against {sigma ** 2:.4e} +- {3 * error:.1%} "
          f"(a fit without the leak gives {without_leak:.4e}), step {step:.5f} V against 0.8")
    assert variance == pytest.approx(sigma ** 2, rel=3 * error)
    assert without_leak > sigma ** 2 * (1 + 3 * error)
    assert step == pytest.approx(0.8, rel=1e-3)


def test_figures_refer_the_noise_to_the_input(tmp_path):
    sigma = 3e-3
    folder = write_bench(tmp_path / "run", *loop(2048, sigma, leak=-0.01))
    found = noise.figures(folder)
    gain, scale, osr = CAPACITOR_GAIN, ANALYSIS["noise_scale"], ANALYSIS["noise_osr"]

    # Small-signal figures by hand: kT (C_in + C_ref) / (2 C_in^2) and the state noise over the loop's gain
    sampled = BOLTZMANN * ANALYSIS["noise_temp_k"] * 300e-15 / (100e-15) ** 2 / 2
    integrating = (ANALYSIS["noise_state_uvrms"] * 1e-6 / gain) ** 2
    shaped = (ANALYSIS["noise_output_uvrms"] * 1e-6 / gain) ** 2
    thermal = math.sqrt((sampled + integrating) / osr + 2 * shaped * (1 / osr - math.sin(math.pi / osr) / math.pi))
    flicker = 1.5 * ANALYSIS["noise_ota_band_uvrms"] * 1e-6
    transient = sigma / (gain * scale)
    error = math.sqrt(1 / (2 * 2039))
    print(f"noise_sample_uvrms = {found['noise_sample_uvrms']:.3f} against {1e6 * math.sqrt(sampled + integrating):.3f}, "
          f"vn_thermal_uvrms = {found['vn_thermal_uvrms']:.4f} against {1e6 * thermal:.4f}, "
          f"vn_flicker_uvrms = {found['vn_flicker_uvrms']:.3f} against {1e6 * flicker:.3f}, "
          f"vn_inband_uvrms = {found['vn_inband_uvrms']:.4f}; noise_sample_transient_uvrms = "
          f"{found['noise_sample_transient_uvrms']:.3f} against {1e6 * transient:.3f}")
    assert found["noise_gain_capacitors"] == pytest.approx(gain, rel=1e-12)
    assert found["noise_sampled_uvrms"] == pytest.approx(1e6 * math.sqrt(sampled), rel=1e-9)
    assert found["noise_sample_uvrms"] == pytest.approx(1e6 * math.sqrt(sampled + integrating), rel=1e-9)
    assert found["vn_thermal_uvrms"] == pytest.approx(1e6 * thermal, rel=1e-9)
    assert found["vn_flicker_uvrms"] == pytest.approx(1e6 * flicker, rel=1e-9)
    assert found["vn_inband_uvrms"] == pytest.approx(math.hypot(found["vn_thermal_uvrms"], found["vn_flicker_uvrms"]))
    assert found["noise_samples"] == 2048 - noise.SKIPPED_CLOCKS
    assert found["noise_sample_transient_uvrms"] == pytest.approx(1e6 * transient, rel=3 * error)


def test_short_form_needs_no_samples(tmp_path):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3), analysis=ANALYSIS | {"noise_transient": 0})
    (folder / "noise_samples.txt").unlink()
    found = noise.figures(folder)
    print(f"the short form without a samples file gives {sorted(found)}")
    assert "vn_inband_uvrms" in found and "noise_sample_transient_uvrms" not in found


# Sampled term against a hand calculation

# kT (C_in + C_ref) / C_in^2 with C_in = 100 fF, C_ref = 200 fF and 398.15 K:
# 1.380649e-23 * 398.15 * 300e-15 / (100e-15)^2 = 1.649115e-7 V^2 on each side. The differential input
# sees half, 8.245575e-8 V^2 (287.15 uV rms), and OSR 2560 leaves 3.220928e-11 V^2 (5.675 uV rms) in the band.
HAND_SIDE_V2 = 1.649115e-7
HAND_INBAND_V2 = 3.220928e-11


def test_sampled_term_matches_hand_value():
    per_sample = noise.sampled_variance(100.0, 200.0, 398.15)
    inband = noise.inband(per_sample, 0.0, 2560)
    print(f"sampled term {per_sample:.6e} V^2 per sample against {HAND_SIDE_V2 / 2:.6e}, "
          f"{inband:.6e} V^2 in the band against {HAND_INBAND_V2:.6e} ({1e6 * math.sqrt(inband):.3f} uV rms)")
    assert per_sample == pytest.approx(HAND_SIDE_V2 / 2, rel=1e-5)
    assert inband == pytest.approx(HAND_INBAND_V2, rel=1e-5)


@pytest.mark.parametrize("c_in_ff, c_ref_ff", [(200.0, 200.0), (50.0, 200.0), (100.0, 400.0), (100.0, 100.0)])
def test_sampled_term_shows_a_factor_of_two(c_in_ff, c_ref_ff):
    inband = noise.inband(noise.sampled_variance(c_in_ff, c_ref_ff, 398.15), 0.0, 2560)
    print(f"C_in {c_in_ff:g} fF, C_ref {c_ref_ff:g} fF give {inband:.4e} V^2 against the hand value "
          f"{HAND_INBAND_V2:.4e} for 100 and 200 fF, ratio {inband / HAND_INBAND_V2:.3f}")
    assert abs(inband / HAND_INBAND_V2 - 1) > 0.25


def test_sampled_term_reaches_the_figures(tmp_path):
    analysis = ANALYSIS | {"noise_temp_k": 398.15, "noise_state_uvrms": 1e-6, "noise_output_uvrms": 1e-6,
                           "noise_ota_band_uvrms": 1e-6, "noise_transient": 0}
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3), analysis=analysis)
    found = noise.figures(folder)
    print(f"with the amplifier's noise at 1 pV, vn_thermal_uvrms = {found['vn_thermal_uvrms']:.4f} against "
          f"{1e6 * math.sqrt(HAND_INBAND_V2):.4f} for the sampled term alone at OSR 2560")
    assert found["vn_thermal_uvrms"] == pytest.approx(1e6 * math.sqrt(HAND_INBAND_V2), rel=1e-5)


# Gain limit

@pytest.mark.parametrize("ratio, inside", [(1.099, True), (1.101, False), (0.901, True), (0.899, False)])
def test_gain_at_the_limit(tmp_path, ratio, inside):
    step = CAPACITOR_GAIN * ANALYSIS["noise_reference_step_v"] * ratio
    folder = write_bench(tmp_path / "run", *loop(512, 1e-4, step=step))
    print(f"a reference step of {step:.5f} V, {ratio} times the capacitors' gain, must "
          f"{'pass' if inside else 'fail'} against +- {noise.GAIN_TOLERANCE:.0%}")
    if inside:
        found = noise.figures(folder)
        print(f"noise_gain_transient = {found['noise_gain_transient']:.5f}")
        assert found["noise_gain_transient"] == pytest.approx(CAPACITOR_GAIN * ratio, rel=1e-4)
    else:
        with pytest.raises(TekalError, match="gain from the reference step is .*, not the capacitors' 0.4"):
            noise.figures(folder)


# Decisions of one kind

@pytest.mark.parametrize("high, fewest, passes", [(True, 9, False), (False, 9, False), (True, 10, True),
                                                  (False, 10, True)])
def test_decisions_of_one_kind(tmp_path, high, fewest, passes):
    clocks = 300
    decisions = np.full(clocks, high)
    decisions[noise.SKIPPED_CLOCKS + 5:noise.SKIPPED_CLOCKS + 5 + 20 * fewest:20] = not high
    folder = write_bench(tmp_path / "run", *loop(clocks, 1e-3, decisions=decisions))
    most = clocks - noise.SKIPPED_CLOCKS - 1 - fewest
    counts = (most, fewest) if high else (fewest, most)
    print(f"{counts[0]} high and {counts[1]} low decisions must {'pass' if passes else 'fail'}")
    if passes:
        assert noise.figures(folder)["noise_samples"] == clocks - noise.SKIPPED_CLOCKS
    else:
        with pytest.raises(TekalError, match=f"decisions were {counts[0]} high and {counts[1]} low"):
            noise.figures(folder)


# Sample count

@pytest.mark.parametrize("samples, passes", [(noise.MIN_SAMPLES - 1, False), (noise.MIN_SAMPLES, True)])
def test_sample_count_at_the_limit(tmp_path, samples, passes):
    folder = write_bench(tmp_path / "run", *loop(noise.SKIPPED_CLOCKS + samples, 1e-3))
    print(f"{samples} samples after {noise.SKIPPED_CLOCKS} skipped clocks must {'pass' if passes else 'fail'}")
    if passes:
        assert noise.figures(folder)["noise_samples"] == samples
    else:
        with pytest.raises(TekalError, match=f"{samples} samples after the first {noise.SKIPPED_CLOCKS} clocks"):
            noise.figures(folder)


# Missing and garbled files

def garble_samples(folder, line_number, change):
    edited(folder / "noise_samples.txt", line_number, change)


def garble_analysis(folder, name, change):
    path = folder / "noise_analysis.txt"
    lines = path.read_text().split("\n")
    index = next(number for number, line in enumerate(lines) if line.startswith(f"{name} ="))
    edited(path, index, change)


DAMAGE = {
    "no samples file": (lambda folder: (folder / "noise_samples.txt").unlink(), "noise_samples.txt: no such file"),
    "no analysis file": (lambda folder: (folder / "noise_analysis.txt").unlink(), "noise_analysis.txt: no such file"),
    "empty samples file": (lambda folder: (folder / "noise_samples.txt").write_text(""), "the header '' is not"),
    "wrong header": (lambda folder: garble_samples(folder, 0, lambda line: "time v(state) v(p1) v(decision)"),
                     "the header 'time v\\(state\\) v\\(p1\\) v\\(decision\\)' is not"),
    "short row": (lambda folder: garble_samples(folder, 40, lambda line: line.rsplit(" ", 1)[0]),
                  "line 41: 3 columns, not 4"),
    "letter in a sample": (lambda folder: garble_samples(folder, 40, lambda line: line.replace("e", "x", 1)),
                           "line 41: .* is not a row of numbers"),
    "sample not finite": (lambda folder: garble_samples(folder, 40, lambda line: "nan " + line.split(" ", 1)[1]),
                          "a value that is not finite"),
    "time falls": (lambda folder: garble_samples(folder, 40, lambda line: "0.0 " + line.split(" ", 1)[1]),
                   "the time column does not rise"),
    "sampling phase flat": (lambda folder: (folder / "noise_samples.txt").write_text(
        HEADER + "\n" + "".join(f"{index * 1e-9:e} 0.1 3.0 0.0\n" for index in range(200))), "never rises"),
    "garbled analysis number": (lambda folder: garble_analysis(folder, "noise_c_in_ff", lambda line: line + ".5"),
                                "line 5: 'noise_c_in_ff = .* is not 'name = number'"),
    "analysis number overflows": (lambda folder: garble_analysis(folder, "noise_c_ref_ff",
                                                                 lambda line: "noise_c_ref_ff = 1e999"),
                                  "line 6: noise_c_ref_ff is not a finite number"),
    "analysis number nan": (lambda folder: garble_analysis(folder, "noise_state_uvrms",
                                                           lambda line: "noise_state_uvrms = nan"),
                            "line 1: 'noise_state_uvrms = nan' is not 'name = number'"),
    "transient flag not 0 or 1": (lambda folder: garble_analysis(folder, "noise_transient",
                                                                 lambda line: "noise_transient = 2"),
                                  "line 9: noise_transient = 2 is neither 0 nor 1"),
    "analysis number not finite": (lambda folder: garble_analysis(folder, "noise_osr", lambda line: "noise_osr = inf"),
                                   "noise_osr = inf' is not 'name = number'|noise_osr is not a finite number"),
}


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_files_fail(tmp_path, damage):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3))
    change, message = DAMAGE[damage]
    change(folder)
    print(f"a run folder with {damage} must fail naming '{message}'")
    with pytest.raises(TekalError, match=message) as caught:
        noise.figures(folder)
    print(f"failed as expected: {str(caught.value)[:100]}")


@pytest.mark.parametrize("name", noise.POSITIVE)
@pytest.mark.parametrize("value", [0.0, -1.0])
def test_analysis_value_not_positive_fails(tmp_path, name, value):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3), analysis=ANALYSIS | {name: value})
    line = list(ANALYSIS).index(name) + 1
    print(f"an analysis file with {name} = {value:g} must fail naming line {line}")
    with pytest.raises(TekalError, match=f"noise_analysis.txt, line {line}: {name} = {value:g} is not positive"):
        noise.figures(folder)


@pytest.mark.parametrize("name", list(ANALYSIS))
def test_missing_analysis_name_fails(tmp_path, name):
    analysis = {key: value for key, value in ANALYSIS.items() if key != name}
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3), analysis=analysis)
    print(f"an analysis file without {name} must fail")
    with pytest.raises(TekalError, match=f"{name} missing"):
        noise.figures(folder)


# Command line

def test_main_prints_figures(tmp_path, capsys):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3))
    code = noise.main([str(folder)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"tekal.noise on a good folder returned {code} and printed {len(printed.splitlines())} lines")
    assert code == 0
    assert re.search(r"^vn_inband_uvrms = \S+$", printed, re.M)


def test_main_prints_an_error_line(tmp_path, capsys):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3))
    (folder / "noise_samples.txt").unlink()
    code = noise.main([str(folder)])
    printed = capsys.readouterr().out
    with capsys.disabled():
        print(f"tekal.noise on a folder without samples returned {code} and printed {printed.strip()[:80]!r}")
    assert code != 0
    assert printed.startswith("Error: ")


def test_main_without_a_folder_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code = noise.main([])
    printed = capsys.readouterr()
    with capsys.disabled():
        print(f"tekal.noise without a folder or SIGNOFF_DIR returned {code}: {printed.out.strip()!r}")
    assert code != 0
    assert printed.out.startswith("Error: ") and "give the run folder" in printed.out


@pytest.mark.parametrize("good", [True, False])
def test_module_as_a_command(tmp_path, good):
    folder = write_bench(tmp_path / "run", *loop(300, 1e-3))
    if not good:
        garble_samples(folder, 0, lambda line: "time v(state)")
    done = subprocess.run([sys.executable, "-m", "tekal.noise", str(folder)], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT / "src"), "PATH": "/usr/bin:/bin"}, timeout=120)
    lines = done.stdout.strip().split("\n")
    print(f"python -m tekal.noise on a {'good' if good else 'garbled'} folder: exit {done.returncode}, {lines[-1]!r}")
    if good:
        assert done.returncode == 0 and any(line.startswith("vn_inband_uvrms = ") for line in lines)
    else:
        assert done.returncode != 0 and lines[-1].startswith("Error: ")


# Short cycles

@pytest.mark.parametrize("ratio, passes", [(5.01, True), (4.99, False)])
def test_spread_just_either_side_of_the_limit(ratio, passes):
    decisions = np.array([True, False] * 50)
    # Each class holds +-1 mV about its own level, so the spread within a class is exactly 1 mV
    states = np.where(decisions, 0.03, -0.37) + np.tile([1e-3, 1e-3, -1e-3, -1e-3], 25)
    variance = (1e-3 / ratio) ** 2
    print(f"a spread of {ratio} times the noise must {'pass' if passes else 'fail'} against {noise.MIN_SPREAD}")
    if passes:
        assert noise.check_spread(states, decisions, variance) == pytest.approx(1e-3)
    else:
        with pytest.raises(TekalError, match="short cycle"):
            noise.check_spread(states, decisions, variance)


def test_loop_in_a_fixed_cycle_fails():
    print("a loop that alternates between two states with only noise on them must fail the fit")
    generator = np.random.default_rng(3)
    decisions = np.array([True, False] * 150)
    states = np.where(decisions, 0.03, -0.37) + 1e-3 * generator.standard_normal(300)
    with pytest.raises(TekalError, match="short cycle"):
        noise.per_sample(states, decisions)


@pytest.mark.parametrize("level, passes", [(0.099, True), (0.101, False), (0.899, False), (0.901, True)])
def test_undecided_comparator_fails(tmp_path, level, passes):
    states, chosen = loop(300, 1e-3)
    folder = write_bench(tmp_path / "run", states, chosen)
    samples = folder / "noise_samples.txt"
    lines = samples.read_text().split("\n")
    # Put one decision between the rails around the fall of P1 in clock 40
    for row in range(1 + 4 * 40, 1 + 4 * 40 + 4):
        fields = lines[row].split()
        fields[2] = f"{3.0 * level:.9e}"
        lines[row] = " ".join(fields)
    samples.write_text("\n".join(lines))
    print(f"a decision at {level:.1%} of the supply must {'pass' if passes else 'fail'}")
    if passes:
        noise.sample(noise.read_samples(samples))
    else:
        with pytest.raises(TekalError, match="between its decisions"):
            noise.sample(noise.read_samples(samples))
