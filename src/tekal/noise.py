# Integrator in-band noise

import math
import sys
from pathlib import Path

import numpy as np

from tekal import ngspice
from tekal import post
from tekal.errors import TekalError

BOLTZMANN = 1.380649e-23
ANALYSIS = ("noise_state_uvrms", "noise_output_uvrms", "noise_ota_band_uvrms", "noise_c_int_ff", "noise_c_in_ff",
            "noise_c_ref_ff", "noise_temp_k", "noise_osr", "noise_transient", "noise_reference_step_v", "noise_scale")
POSITIVE = tuple(name for name in ANALYSIS if name != "noise_transient")
VECTORS = ("v(state)", "v(decision)", "v(p1)")
SKIPPED_CLOCKS = 8
MIN_SAMPLES = 100
MIN_EACH_DECISION = 10
GAIN_TOLERANCE = 0.1
MIN_SPREAD = 5
# Fractions of the supply between which a decision counts as not taken
UNDECIDED = (0.1, 0.9)


def read_analysis(path):
    """The small-signal figures and constants that the bench printed into its analysis file."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file; the noise bench writes it after its small-signal runs")
    text = path.read_text(errors="replace")
    found = ngspice.figures(text, str(path))
    missing = [name for name in ANALYSIS if name not in found]
    if missing:
        raise TekalError(f"{path}: {', '.join(missing)} missing")

    # Name the line of a value that the figures can't use
    def line_of(name):
        return next(number for number, line in enumerate(text.split("\n"), 1)
                    if line.strip().lower().startswith(f"{name} ="))

    for name in POSITIVE:
        if found[name] <= 0:
            raise TekalError(f"{path}, line {line_of(name)}: {name} = {found[name]:g} is not positive")
    if found["noise_transient"] not in (0, 1):
        raise TekalError(f"{path}, line {line_of('noise_transient')}: noise_transient = {found['noise_transient']:g} "
                         "is neither 0 nor 1")
    return found


def read_samples(path):
    """Time and the bench's vectors from its wrdata file, one time column and a header of names."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file; the noise bench's long form writes it after its transient")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if header[:1] != ["time"] or header[1:] != list(VECTORS):
        raise TekalError(f"{path}: the header {' '.join(header)!r} is not 'time {' '.join(VECTORS)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(header):
            raise TekalError(f"{path}, line {number}: {len(fields)} columns, not {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise TekalError(f"{path}, line {number}: {line.strip()[:80]!r} is not a row of numbers") from None
    if len(rows) < 2:
        raise TekalError(f"{path}: {len(rows)} rows of samples, fewer than two")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise TekalError(f"{path}: a value that is not finite")
    # Two points closer than the printed digits share a time, so only a fall is refused
    if np.any(np.diff(data[:, 0]) < 0) or data[-1, 0] <= data[0, 0]:
        raise TekalError(f"{path}: the time column does not rise")
    return {name: data[:, index] for index, name in enumerate(header)}


def sample(waveforms):
    """The state and decision at each falling edge of the sampling phase, after the skipped clocks."""
    time, clock = waveforms["time"], waveforms["v(p1)"]
    half = clock.max() / 2
    if half <= 0:
        raise TekalError("the sampling phase never rises")

    # Find each falling crossing and interpolate between its two points
    above = clock > half
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clock[falls] - half) / (clock[falls] - clock[falls + 1])
    instants = time[falls] + fraction * (time[falls + 1] - time[falls])
    instants = instants[SKIPPED_CLOCKS:]
    if len(instants) < MIN_SAMPLES:
        raise TekalError(f"{len(instants)} samples after the first {SKIPPED_CLOCKS} clocks, fewer than {MIN_SAMPLES}")
    states = np.interp(instants, time, waveforms["v(state)"])
    levels = np.interp(instants, time, waveforms["v(decision)"]) / clock.max()
    undecided = np.nonzero((levels > UNDECIDED[0]) & (levels < UNDECIDED[1]))[0]
    if len(undecided):
        raise TekalError(f"the bench comparator stood at {levels[undecided[0]]:.0%} of the supply at sample {undecided[0]}, "
                         "between its decisions")
    return states, levels > 0.5


def per_sample(states, decisions):
    """The residual variance of the state's steps and the step between the two decisions.

    Each step is fitted as a constant, a step for the decision and a leak in proportion to the state,
    so only the noise is left."""
    steps = np.diff(states)
    before, chosen = states[:-1], decisions[:-1]
    counts = int(chosen.sum()), int((~chosen).sum())
    if min(counts) < MIN_EACH_DECISION:
        raise TekalError(f"the decisions were {counts[0]} high and {counts[1]} low; each needs {MIN_EACH_DECISION} "
                         "to separate the reference steps from the noise")
    basis = np.column_stack([np.ones_like(before), chosen.astype(float), before])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, steps, rcond=None)
    if rank < basis.shape[1]:
        raise TekalError("the state's steps can't be separated into the decision, the leak and the noise")
    residual = steps - basis @ coefficients
    variance = float(residual @ residual / (len(steps) - basis.shape[1]))

    check_spread(before, chosen, variance)
    return variance, float(abs(coefficients[1]))


def check_spread(states, decisions, variance):
    """Refuse states that repeat within the noise, as a loop in a short cycle visits the same few states
    and the leak can't then be told from the reference step."""
    spread = math.sqrt(np.mean([np.var(states[decisions == side]) for side in (True, False)]))
    if spread < MIN_SPREAD * math.sqrt(variance):
        raise TekalError(f"the states spread by {1e3 * spread:.3g} mV within each decision against {1e3 * math.sqrt(variance):.3g} mV "
                         f"of noise, less than {MIN_SPREAD} times, so the loop ran a short cycle")
    return spread


def inband(unshaped_v2, shaped_v2, osr):
    """In-band noise of a first-order loop from the per-sample variances (thesis eq. 2.119 and 2.120)."""
    x = math.pi / (2 * osr)
    return unshaped_v2 / osr + 2 * shaped_v2 * (1 / osr - 2 * math.sin(x) * math.cos(x) / math.pi)


def loop_gain(c_in_ff, c_int_ff):
    """Differential state step per volt of U_in in one clock, 2 C_in / C_int."""
    return 2 * c_in_ff / c_int_ff


def sampled_variance(c_in_ff, c_ref_ff, temp_k):
    """Input-referred variance of the sampling phase's kT/C, per sample.

    Each side freezes a charge of variance kT (C_in + C_ref), which C_in refers to the input as
    kT (C_in + C_ref) / C_in^2. The two sides are independent and U_in moves each by C_in U_in, so the
    differential input sees half of that."""
    per_side = BOLTZMANN * temp_k * (c_in_ff + c_ref_ff) * 1e-15 / (c_in_ff * 1e-15) ** 2
    return per_side / 2


def flicker_gain(c_in_ff, c_ref_ff):
    """Gain from the OTA's differential input noise to U_in, (C_in + C_ref) / (2 C_in) (rule S3)."""
    return (c_in_ff + c_ref_ff) / (2 * c_in_ff)


def small_signal(analysis):
    """The noise figures from the .noise runs and the measured capacitances alone."""
    c_in, c_ref, c_int = analysis["noise_c_in_ff"], analysis["noise_c_ref_ff"], analysis["noise_c_int_ff"]
    gain = loop_gain(c_in, c_int)
    sampled = sampled_variance(c_in, c_ref, analysis["noise_temp_k"])
    integrating = (analysis["noise_state_uvrms"] * 1e-6 / gain) ** 2
    unshaped = sampled + integrating
    shaped = (analysis["noise_output_uvrms"] * 1e-6 / gain) ** 2

    # Unshaped and shaped terms by eq. 2.119 and 2.120; the OTA's in-band noise is added whole (rule S3)
    thermal = math.sqrt(inband(unshaped, shaped, analysis["noise_osr"]))
    flicker = flicker_gain(c_in, c_ref) * analysis["noise_ota_band_uvrms"] * 1e-6
    return {"noise_gain_capacitors": gain, "noise_sampled_uvrms": 1e6 * math.sqrt(sampled),
            "noise_integrating_uvrms": 1e6 * math.sqrt(integrating), "noise_sample_uvrms": 1e6 * math.sqrt(unshaped),
            "vn_thermal_uvrms": 1e6 * thermal, "vn_flicker_uvrms": 1e6 * flicker,
            "vn_inband_uvrms": 1e6 * math.hypot(thermal, flicker)}


def transient(analysis, folder):
    """The per-sample noise from the long form's transient, for comparison with the small-signal figure."""
    states, decisions = sample(read_samples(Path(folder) / "noise_samples.txt"))
    variance, decision_step = per_sample(states, decisions)

    # Refer the state to the input through the reference step, as C_ref = 2 C_in gives the input's gain
    gain = decision_step / analysis["noise_reference_step_v"]
    capacitors = loop_gain(analysis["noise_c_in_ff"], analysis["noise_c_int_ff"])
    if abs(gain / capacitors - 1) > GAIN_TOLERANCE:
        raise TekalError(f"the transient's gain from the reference step is {gain:.4g}, not the capacitors' "
                         f"{capacitors:.4g}")
    unshaped = variance / (gain * analysis["noise_scale"]) ** 2
    return {"noise_samples": len(states), "noise_gain_transient": gain,
            "noise_sample_transient_uvrms": 1e6 * math.sqrt(unshaped)}


def figures(folder):
    """The noise bench's figures from the files in its run folder; the transient's too in the long form."""
    analysis = read_analysis(Path(folder) / "noise_analysis.txt")
    found = small_signal(analysis)
    if analysis["noise_transient"] == 1:
        found |= transient(analysis, folder)
    return found


def main(argv=None):
    return post.main(figures, argv)


if __name__ == "__main__":
    sys.exit(main())
