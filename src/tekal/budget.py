# Noise budget and sizing targets

import dataclasses
import json
import math
import os
import tempfile
from pathlib import Path

from tekal import spec
from tekal.errors import TekalError

BOLTZMANN = 1.380649e-23
KELVIN = 273.15
THESIS_OSR = 2500
OPTIONS = ("fs", "osr", "fsr", "dr", "ucm", "uref_top", "temperature", "reservation", "share", "order")


@dataclasses.dataclass(frozen=True)
class Inputs:
    fs_hz: float
    osr: int
    u_in_min_v: float
    u_in_max_v: float
    dr_db: float
    u_cm_v: float
    u_ref_top_v: float
    temperature_k: float
    reservation: float
    share: float
    order: int
    fs_max_hz: float
    resolution_bits: int
    noise_factor: float
    c_in_ff: float
    u_dsat_n_v: float
    u_dsat_p_v: float
    u_reserve_v: float
    comparator_min_v: float
    vdd_min_v: float
    hot_k: float


@dataclasses.dataclass(frozen=True)
class Row:
    key: str
    quantity: str
    condition: str
    value: float
    unit: str
    source: str


# Reference voltages and capacitor ratios

def references(u_cm, u_top, u_min, u_max):
    """C_in/C_ref from the top reference (eq. 2.34), then the four references (eq. 2.34 to 2.37)."""
    ratio = (u_top - u_cm) / u_max
    return ratio, u_cm + u_max * ratio, u_cm + u_min * ratio, u_cm - u_min * ratio, u_cm - u_max * ratio


def output_window(vdd, u_dsat_n, u_dsat_p, u_reserve):
    """Highest and lowest OTA output that keeps the reserve from the cascodes (eq. 2.60, 2.61)."""
    return vdd - 2 * u_dsat_p - u_reserve, 2 * u_dsat_n + u_reserve


def output_step(inputs):
    """Output window at the lowest supply and the largest step a side of U_cm that fits it."""
    high, low = output_window(inputs.vdd_min_v, inputs.u_dsat_n_v, inputs.u_dsat_p_v, inputs.u_reserve_v)
    return high, low, min(high - inputs.u_cm_v, inputs.u_cm_v - low)


def integrator_ratio(u_min, u_max, step):
    """Least C_int/C_in for an output step of at most step a side (eq. 2.54, 2.62, 2.63)."""
    return (u_max - u_min) / step


# Noise budget

def signal_rms(u_min, u_max):
    """Largest input, mid-scale DC plus a full-scale sine (eq. 2.97)."""
    middle, amplitude = (u_max + u_min) / 2, (u_max - u_min) / 2
    return math.sqrt(middle**2 + amplitude**2 / 2)


def total_noise(signal, dr_db):
    """Whole noise budget for the dynamic range (eq. 2.98)."""
    return signal / 10 ** (dr_db / 20)


def peak_sqnr_db(osr, order, bits=1):
    """Peak SQNR of an ideal modulator (eq. 1.14, 2.99)."""
    n = order
    return 10 * math.log10(1.5 * math.pi * (2**bits - 1) * (2 * n + 1) * (osr / math.pi) ** (2 * n + 1))


def quantization_noise(signal, sqnr_db):
    """In-band quantization noise with a unit signal transfer (eq. 2.101)."""
    return signal / 10 ** (sqnr_db / 20)


def thermal_noise(total, share, reservation):
    """Thermal part of the budget once the quantization share is reserved (eq. 2.104 to 2.106)."""
    return total * math.sqrt(share - reservation)


def switch_coefficient(noise_factor, ref_ratio, x=0.0):
    """Input-referred sampled noise in kT/C_in, switches and OTA (eq. 2.91, 2.92)."""
    return (4 / 3 * noise_factor + 1 + 2 * x) / (1 + x) * (1 + ref_ratio)


def ota_coefficient(noise_factor, ref_ratio, int_ratio):
    """OTA noise at the output in kT/C_in, without load capacitance (eq. 2.93 to 2.96, 2.123 to 2.125)."""
    c1 = 1 + ref_ratio
    load = c1 * int_ratio / (c1 + int_ratio)
    beta = 1 / (1 + c1 / int_ratio)
    return 4 * noise_factor / (3 * beta * load)


def inband_coefficient(osr, switch_part, ota_part):
    """In-band noise in kT/C_in, the switch noise unshaped and the OTA noise shaped by 1 - z^-1 (eq. 2.119, 2.120, 2.129)."""
    shaped = 1 / osr - 2 * math.sin(math.pi / (2 * osr)) * math.cos(math.pi / (2 * osr)) / math.pi
    return switch_part / osr + 2 * ota_part * shaped


def c_in_min_f(coefficient, temperature_k, noise_v):
    """Least C_in that keeps the in-band thermal noise within noise_v (eq. 2.131, 2.132)."""
    return coefficient * BOLTZMANN * temperature_k / noise_v**2


def kt_c_noise(coefficient, temperature_k, c_f):
    """In-band thermal noise of a chosen C_in (eq. 2.129)."""
    return math.sqrt(coefficient * BOLTZMANN * temperature_k / c_f)


# Sizing targets

def a0_min(int_ratio, resolution_bits):
    """Least DC gain of the OTA for the DC resolution of the leaky integrator (eq. 2.68 to 2.71)."""
    return 1 / int_ratio / 2 * (2**resolution_bits + 1)


def settling_tau(fs_max_hz, resolution_bits):
    """Time constant that settles to 2^-bits in half a clock at the fastest clock (eq. 2.74 to 2.76)."""
    return 1 / (2 * fs_max_hz) / math.log(2**resolution_bits)


def transit_hz(tau, ref_ratio, int_ratio):
    """Transit frequency of the integrator with C_1 = C_in + C_ref and C_2 = C_int (eq. 2.77 to 2.80)."""
    c1, c2 = 1 + ref_ratio, int_ratio
    return (c1 + c2) / c2 / (2 * math.pi * tau)


def slew_rate(step, tau):
    """Slew rate that follows the steepest exponential of the largest step (eq. 2.81 to 2.83)."""
    return step / tau


def smallest_step(u_in_min, u_in_max, resolution_bits, int_ratio):
    """Differential output step one LSB inside the range edge (eq. 2.133 to 2.135)."""
    lsb = (u_in_max - u_in_min) / 2**resolution_bits
    return 2 * lsb / int_ratio


def preamp_gain(comparator_min, step):
    """Preamplifier gain that lifts the smallest step to the comparator's least input (eq. 2.136)."""
    return comparator_min / step


# Inputs from the command line, the spec and the locked limits

def _value(text, option, integer=False):
    try:
        value = int(text) if integer else float(text)
    except (TypeError, ValueError):
        raise TekalError(f"{option} {text!r} is not {'an integer' if integer else 'a number'}") from None
    if not math.isfinite(value):
        raise TekalError(f"{option} {text!r} is not a finite number")
    return value


def parse_range(text):
    """LOW:HIGH in volts."""
    parts = str(text).split(":")
    if len(parts) != 2:
        raise TekalError(f"--fsr {text!r} must be LOW:HIGH in volts, for example 0.5:2.5")
    return _value(parts[0], "--fsr low"), _value(parts[1], "--fsr high")


def corner_extremes(limits_data):
    """Lowest supply and hottest temperature over the locked corners."""
    corners = limits_data.get("corner")
    if not isinstance(corners, list) or not corners:
        raise TekalError("the locked limits have no corners")
    supplies, temperatures = [], []
    for entry in corners:
        where = f"the locked corner {entry.get('name', '?')}"
        supplies.append(spec.number(entry, "vdd", where, low=0.0))
        temperatures.append(spec.number(entry, "temp", where) + KELVIN)
    return min(supplies), max(temperatures)


def check(inputs):
    """Refuse inputs that have no meaning, with the option or key named."""
    i = inputs
    rules = [
        (i.fs_hz > 0, f"--fs {i.fs_hz:g} must be above 0 Hz"),
        (i.osr >= 1, f"--osr {i.osr} must be 1 or more"),
        (i.u_in_min_v >= 0, f"--fsr low {i.u_in_min_v:g} V must not be negative, the references add charge of one sign"),
        (i.u_in_max_v > i.u_in_min_v, f"--fsr {i.u_in_min_v:g}:{i.u_in_max_v:g} must rise from low to high"),
        (i.dr_db > 0, f"--dr {i.dr_db:g} dB must be above 0 dB"),
        (i.u_cm_v > 0, f"--ucm {i.u_cm_v:g} V must be above 0 V"),
        (i.u_ref_top_v > i.u_cm_v, f"--uref-top {i.u_ref_top_v:g} V must be above U_cm = {i.u_cm_v:g} V"),
        (i.u_ref_top_v <= i.vdd_min_v, f"--uref-top {i.u_ref_top_v:g} V must not exceed the lowest locked supply {i.vdd_min_v:g} V"),
        (2 * i.u_cm_v >= i.u_ref_top_v, f"the lowest reference 2 U_cm - U_top = {2 * i.u_cm_v - i.u_ref_top_v:g} V falls below VSS"),
        (i.temperature_k > 0, f"--temperature {i.temperature_k:g} K must be above 0 K"),
        (0 < i.share <= 1, f"--share {i.share:g} must lie above 0 and at most 1"),
        (0 <= i.reservation < i.share, f"--reservation {i.reservation:g} must lie from 0 up to the share {i.share:g}"),
        (i.order >= 1, f"--order {i.order} must be 1 or more"),
        (i.fs_max_hz >= i.fs_hz, f"fs_max_hz {i.fs_max_hz:g} must not be below the sampling rate {i.fs_hz:g}"),
        (i.resolution_bits >= 1, f"resolution_bits {i.resolution_bits} must be 1 or more"),
        (i.noise_factor > 0, f"noise_factor {i.noise_factor:g} must be above 0"),
        (i.c_in_ff > 0, f"the chosen C_in {i.c_in_ff:g} fF must be above 0"),
        (i.comparator_min_v > 0, f"the comparator's least input {i.comparator_min_v:g} V must be above 0"),
        (i.u_reserve_v >= 0, f"u_reserve_v {i.u_reserve_v:g} V must not be negative"),
    ]
    for good, message in rules:
        if not good:
            raise TekalError(message)
    high, low, step = output_step(i)
    if step <= 0:
        raise TekalError(f"U_cm = {i.u_cm_v:g} V leaves no output swing between {low:g} V and {high:g} V at {i.vdd_min_v:g} V")
    signal = signal_rms(i.u_in_min_v, i.u_in_max_v)
    share = (quantization_noise(signal, peak_sqnr_db(i.osr, i.order)) / total_noise(signal, i.dr_db)) ** 2
    if share >= i.share:
        raise TekalError(f"at OSR {i.osr} the quantization noise alone takes {100 * share:.3g} % of the budget, "
                         f"not below the share {100 * i.share:g} %; raise --osr or --order, or lower --dr")


def read_inputs(spec_path, limits_path, options):
    """Command-line options over the spec's values; the spec holds the thesis values."""
    data = spec.read_toml(spec_path)
    limits_data = spec.read_toml(limits_path)
    tables = {name: spec.table(data, spec_path, name) for name in ("converter", "budget", "swing", "capacitors", "comparator")}

    def given(name, key, integer=False, low=None):
        return spec.number(tables[name], key, f"{spec_path} [{name}]", low=low, integer=integer)

    def pick(option, name, key, integer=False):
        text = options.get(option)
        if text is not None:
            return _value(text, f"--{option.replace('_', '-')}", integer)
        return given(name, key, integer)

    if options.get("fsr") is not None:
        u_min, u_max = parse_range(options["fsr"])
    else:
        u_min, u_max = given("converter", "u_in_min_v"), given("converter", "u_in_max_v")
    vdd_min, hot = corner_extremes(limits_data)
    inputs = Inputs(
        fs_hz=pick("fs", "converter", "fs_hz"),
        osr=pick("osr", "converter", "osr", integer=True),
        u_in_min_v=u_min,
        u_in_max_v=u_max,
        dr_db=pick("dr", "budget", "dr_db"),
        u_cm_v=pick("ucm", "converter", "u_cm_v"),
        u_ref_top_v=pick("uref_top", "converter", "u_ref_top_v"),
        temperature_k=pick("temperature", "budget", "temperature_k"),
        reservation=pick("reservation", "budget", "quantization_reservation"),
        share=pick("share", "budget", "budget_share"),
        order=pick("order", "budget", "order", integer=True),
        fs_max_hz=given("converter", "fs_max_hz"),
        resolution_bits=given("converter", "resolution_bits", integer=True),
        noise_factor=given("budget", "noise_factor"),
        c_in_ff=given("capacitors", "unit_ff", low=0.0) * given("capacitors", "c_in_units", low=0, integer=True),
        u_dsat_n_v=given("swing", "u_dsat_n_v", low=0.0),
        u_dsat_p_v=given("swing", "u_dsat_p_v", low=0.0),
        u_reserve_v=given("swing", "u_reserve_v"),
        comparator_min_v=given("comparator", "min_input_mv", low=0.0) * 1e-3,
        vdd_min_v=vdd_min,
        hot_k=hot,
    )
    check(inputs)
    return inputs


# The budget

def compute(inputs):
    """Every number of the budget and the sizing targets, as table rows."""
    i = inputs
    rows = []

    def add(key, quantity, condition, value, unit, source):
        rows.append(Row(key, quantity, condition, value, unit, source))

    # Band, references and capacitors
    add("band_edge_hz", "band edge", f"fs {i.fs_hz / 1e6:g} MHz, OSR {i.osr}", i.fs_hz / (2 * i.osr), "Hz", "eq. 2.117")
    ratio, pp, pn, np_, nn = references(i.u_cm_v, i.u_ref_top_v, i.u_in_min_v, i.u_in_max_v)
    ref_ratio = 1 / ratio
    add("c_in_over_c_ref", "C_in/C_ref", f"U_top {i.u_ref_top_v:g} V, U_cm {i.u_cm_v:g} V", ratio, "", "eq. 2.34")
    add("u_ref_pp_v", "reference U_ref,pp", "", pp, "V", "eq. 2.38")
    add("u_ref_pn_v", "reference U_ref,pn", "", pn, "V", "eq. 2.39")
    add("u_ref_np_v", "reference U_ref,np", "", np_, "V", "eq. 2.40")
    add("u_ref_nn_v", "reference U_ref,nn", "", nn, "V", "eq. 2.41")
    high, low, step = output_step(i)
    add("u_out_max_v", "highest OTA output", f"VDD {i.vdd_min_v:g} V", high, "V", "eq. 2.60")
    add("u_out_min_v", "lowest OTA output", f"VDD {i.vdd_min_v:g} V", low, "V", "eq. 2.61")
    add("step_max_v", "largest output step a side", f"U_cm {i.u_cm_v:g} V", step, "V", "eq. 2.62")
    int_ratio = integrator_ratio(i.u_in_min_v, i.u_in_max_v, step)
    add("c_int_over_c_in", "C_int/C_in", "", int_ratio, "", "eq. 2.63")

    # Noise budget
    signal = signal_rms(i.u_in_min_v, i.u_in_max_v)
    total = total_noise(signal, i.dr_db)
    add("signal_rms_v", "largest input, rms", "", signal, "V", "eq. 2.97")
    add("total_noise_uv", "total noise budget", f"DR {i.dr_db:g} dB", total * 1e6, "uV", "eq. 2.98")
    quantization = {}
    for osr in dict.fromkeys((i.osr, THESIS_OSR)):
        sqnr = peak_sqnr_db(osr, i.order)
        noise_q = quantization[osr] = quantization_noise(signal, sqnr)
        add(f"sqnr_peak_db_osr{osr}", "peak SQNR", f"OSR {osr}, order {i.order}", sqnr, "dB", "eq. 2.99")
        add(f"quantization_noise_uv_osr{osr}", "quantization noise", f"OSR {osr}", noise_q * 1e6, "uV", "eq. 2.101")
        add(f"quantization_share_pct_osr{osr}", "quantization share", f"OSR {osr}", 100 * (noise_q / total) ** 2, "%", "eq. 2.102")
    thesis_share = (round(quantization[THESIS_OSR] * 1e6) / round(total * 1e6)) ** 2
    add("quantization_share_pct_rounded", "quantization share", f"OSR {THESIS_OSR}, noise in whole uV", 100 * thesis_share, "%", "eq. 2.102")
    thermal = thermal_noise(total, i.share, i.reservation)
    add("thermal_noise_uv", "thermal share", f"share {i.share:g}, reservation {i.reservation:g}", thermal * 1e6, "uV", "eq. 2.106")
    computed_share = (quantization[i.osr] / total) ** 2
    add("thermal_noise_computed_uv", "thermal share", f"share {i.share:g}, computed quantization share at OSR {i.osr}",
        thermal_noise(total, i.share, computed_share) * 1e6, "uV", "eq. 2.104")
    add("thermal_noise_rounded_uv", "thermal share", f"share {i.share:g}, quantization share in whole uV",
        thermal_noise(total, i.share, thesis_share) * 1e6, "uV", "eq. 2.104")

    # Minimum C_in and the noise of the chosen one
    switch_part = switch_coefficient(i.noise_factor, ref_ratio)
    ota_part = ota_coefficient(i.noise_factor, ref_ratio, int_ratio)
    add("switch_noise_kt_c", "sampled noise at the input", f"n_f {i.noise_factor:g}", switch_part, "kT/C_in", "eq. 2.92")
    add("ota_noise_kt_c", "OTA noise at the output", f"n_f {i.noise_factor:g}, C_L 0", ota_part, "kT/C_in", "eq. 2.94")
    coefficients = {osr: inband_coefficient(osr, switch_part, ota_part) for osr in (i.osr, THESIS_OSR)}
    for osr, coefficient in coefficients.items():
        for temperature, label in {i.hot_k: "hottest locked corner", i.temperature_k: "--temperature"}.items():
            add(f"c_in_min_ff_osr{osr}_{temperature:.2f}k".replace(".", "p"), "minimum C_in", f"OSR {osr}, {temperature:.2f} K ({label})",
                c_in_min_f(coefficient, temperature, thermal) * 1e15, "fF", "eq. 2.132")
    coefficient = coefficients[i.osr]
    add("inband_coefficient", "in-band noise", f"OSR {i.osr}", coefficient, "kT/C_in", "eq. 2.129")
    for temperature in dict.fromkeys((i.hot_k, i.temperature_k)):
        add(f"kt_c_noise_uv_{temperature:.2f}k".replace(".", "p"), "in-band kT/C noise of the chosen C_in",
            f"C_in {i.c_in_ff:g} fF, OSR {i.osr}, {temperature:.2f} K", kt_c_noise(coefficient, temperature, i.c_in_ff * 1e-15) * 1e6,
            "uV", "eq. 2.129")

    # Sizing targets
    gain = a0_min(int_ratio, i.resolution_bits)
    tau = settling_tau(i.fs_max_hz, i.resolution_bits)
    least = smallest_step(i.u_in_min_v, i.u_in_max_v, i.resolution_bits, int_ratio)
    add("a0_min", "least OTA DC gain", f"{i.resolution_bits} bits", gain, "", "eq. 2.71")
    add("a0_min_db", "least OTA DC gain", f"{i.resolution_bits} bits", 20 * math.log10(gain), "dB", "eq. 2.71")
    add("tau_ns", "settling time constant", f"fs {i.fs_max_hz / 1e6:g} MHz, {i.resolution_bits} bits", tau * 1e9, "ns", "eq. 2.76")
    add("transit_mhz", "integrator transit frequency", "", transit_hz(tau, ref_ratio, int_ratio) / 1e6, "MHz", "eq. 2.80")
    add("slew_v_per_us", "OTA slew rate", f"step {step:g} V", slew_rate(step, tau) * 1e-6, "V/us", "eq. 2.83")
    add("smallest_step_uv", "smallest integrator output step", f"LSB of {i.resolution_bits} bits", least * 1e6, "uV", "eq. 2.135")
    add("preamp_gain", "preamplifier gain", f"comparator input {i.comparator_min_v * 1e3:g} mV", preamp_gain(i.comparator_min_v, least), "", "eq. 2.136")
    add("preamp_gain_db", "preamplifier gain", "", 20 * math.log10(preamp_gain(i.comparator_min_v, least)), "dB", "eq. 2.136")
    return rows


def targets(spec_path, limits_path=spec.LIMITS, **options):
    """The sizing targets of the budget by key, for the sizing commands."""
    return {row.key: row.value for row in compute(read_inputs(spec_path, limits_path, options))}


# Output

def format_table(rows):
    lines = ["| Quantity | Condition | Value | Unit | Thesis |", "|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.quantity} | {row.condition} | {row.value:.5g} | {row.unit} | {row.source} |")
    return "\n".join(lines)


def write_json(path, inputs, rows):
    """Write the budget as JSON, whole or not at all."""
    document = {"generator": "tekal budget", "inputs": dataclasses.asdict(inputs),
                "rows": [dataclasses.asdict(row) for row in rows]}
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    with os.fdopen(handle, "w") as stream:
        json.dump(document, stream, indent=2)
        stream.write("\n")
    os.replace(temporary, path)


def main(spec_path, limits_path, options, json_path=None):
    inputs = read_inputs(spec_path, limits_path, options)
    rows = compute(inputs)
    print(format_table(rows))
    if json_path is not None:
        write_json(json_path, inputs, rows)
        print(f"wrote {json_path}")
