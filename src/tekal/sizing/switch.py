# Transmission-gate sizing

import argparse
import dataclasses
import math
import os
import sys
import tempfile
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from tekal import ngspice, spec
from tekal.spec import number, table
from tekal.errors import TekalError
from tekal.switchbench import peak

DESIGN = Path("design/tgate.toml")
FIT_DECK = Path("benches/switch_fit.sp")
STEP_V = 0.001
SETTLING_CONSTANTS = math.log(2**16)
MODEL_KEYS = ("kp_ua_v2", "vt0_v", "gamma_sqrt_v", "phi2_v", "l_um")
FIT_W_N_UM = 2.0
FIT_FLOOR = 0.05


@dataclasses.dataclass(frozen=True)
class Device:
    """Square law in the triode region at a small drop, with body effect, in magnitudes for the PMOS."""

    kp_ua_v2: float
    vt0_v: float
    gamma_sqrt_v: float
    phi2_v: float
    l_um: float

    def threshold(self, vsb):
        return self.vt0_v + self.gamma_sqrt_v * (np.sqrt(self.phi2_v + vsb) - math.sqrt(self.phi2_v))

    def conductance(self, w_um, l_um, vgs, vsb):
        beta = self.kp_ua_v2 * 1e-6 * w_um / l_um
        return beta * np.maximum(vgs - self.threshold(vsb), 0.0)


@dataclasses.dataclass(frozen=True)
class Sized:
    role: str
    w_n_um: float
    l_n_um: float
    w_p_um: float
    l_p_um: float
    capacitor_ff: float
    series: int
    ron_peak_ohm: float
    v_peak_v: float
    tau_ns: float
    tau_allowed_ns: float


def device(data, path, name):
    where = f"{path} [switch.model.{name}]"
    values = table(data, path, "switch", "model", name)
    model = Device(number(values, "kp_ua_v2", where, low=0.0), number(values, "vt0_v", where),
                   number(values, "gamma_sqrt_v", where), number(values, "phi2_v", where, low=0.0), number(values, "l_um", where, low=0.0))
    if model.gamma_sqrt_v < 0:
        raise TekalError(f"{where}: gamma_sqrt_v = {model.gamma_sqrt_v} must not be negative")
    return model


def on_resistance(nmos, pmos, vdd, inputs, w_n_um, l_n_um, w_p_um, l_p_um):
    """On-resistance of the pair at each input voltage; infinite where both devices are off."""
    inputs = np.asarray(inputs, dtype=float)
    conductance = nmos.conductance(w_n_um, l_n_um, vdd - inputs, inputs) + pmos.conductance(w_p_um, l_p_um, inputs, vdd - inputs)
    with np.errstate(divide="ignore"):
        return 1.0 / conductance


def settling_tau_ns(limits_data):
    """The settling time constant: the locked settling time over ln(2^16) time constants (thesis eq. 2.74)."""
    settling = spec.row(limits_data, "settling")
    if settling.get("unit") != "ns" or not isinstance(settling.get("max"), (int, float)):
        raise TekalError("the locked settling row needs a max in ns")
    return settling["max"] / SETTLING_CONSTANTS


def size(spec_path, limits_data=None):
    """Every role of [switch.roles], each at the narrowest width in steps that meets the rule."""
    data = spec.read_toml(spec_path)
    limits_data = spec.limits() if limits_data is None else limits_data
    switch = table(data, spec_path, "switch")
    capacitors = table(data, spec_path, "capacitors")
    roles = table(data, spec_path, "switch", "roles")
    where = f"{spec_path} [switch]"

    # Read the rule and the model
    if not isinstance(switch.get("corner"), str):
        raise TekalError(f"{where} needs corner, the name of a locked corner")
    corner = spec.corner(limits_data, switch["corner"])
    vdd = number(corner, "vdd", f"the locked corner {corner['name']}", low=0.0)
    share = number(switch, "tau_share", where, low=0.0)
    if share > 1:
        raise TekalError(f"{where}: tau_share = {share} must be 1 or less")
    settle_ns = settling_tau_ns(limits_data)
    tau_allowed_ns = share * settle_ns
    nmos, pmos = device(data, spec_path, "nmos"), device(data, spec_path, "pmos")
    l_n_um, l_p_um = number(switch, "l_n_um", where, low=0.0), number(switch, "l_p_um", where, low=0.0)
    for name, model, length in (("nmos", nmos, l_n_um), ("pmos", pmos, l_p_um)):
        if not math.isclose(model.l_um, length, rel_tol=1e-6):
            raise TekalError(f"{spec_path}: the {name} model was fitted at L = {model.l_um} um, not {length} um; "
                             "refit it with python -m tekal.sizing.switch fit")

    # Read the width steps and the sweep
    p_to_n = number(switch, "p_to_n", where, low=0.0)
    w_min, w_step = number(switch, "w_n_min_um", where, low=0.0), number(switch, "w_step_um", where, low=0.0)
    w_max = number(switch, "w_n_max_um", where, low=0.0)
    if w_max < w_min:
        raise TekalError(f"{where}: w_n_max_um = {w_max} lies below w_n_min_um = {w_min}")
    v_low, v_high = number(switch, "sweep_min_v", where), number(switch, "sweep_max_v", where)
    if not v_low < v_high:
        raise TekalError(f"{where}: sweep_min_v must lie below sweep_max_v")
    inputs = np.linspace(v_low, v_high, round((v_high - v_low) / STEP_V) + 1)
    unit_ff = number(capacitors, "unit_ff", f"{spec_path} [capacitors]", low=0.0)
    if not roles:
        raise TekalError(f"{spec_path} [switch.roles] names no role")

    sized = []
    for role, settings in roles.items():
        role_where = f"{spec_path} [switch.roles.{role}]"
        units_key = settings.get("capacitor_units")
        if units_key not in capacitors:
            raise TekalError(f"{role_where}: capacitor_units = {units_key!r} names no key of [capacitors]")
        capacitor_ff = number(capacitors, units_key, f"{spec_path} [capacitors]", low=0, integer=True) * unit_ff
        series = number(settings, "series", role_where, low=0, integer=True)

        # Fail where both devices are off, since no width closes that gap
        dead = np.isinf(on_resistance(nmos, pmos, vdd, inputs, 1.0, l_n_um, p_to_n, l_p_um))
        if dead.any():
            raise TekalError(f"the {role} switch is off at {inputs[dead][0]:.3f} V in the model at {corner['name']}, "
                             "whatever its width")

        # Widen in steps until the rule holds
        steps = math.floor((w_max - w_min) / w_step + 1e-9)
        for step in range(steps + 1):
            w_n = round(w_min + step * w_step, 6)
            w_p = round(p_to_n * w_n, 6)
            ron_peak, v_peak = peak(inputs, on_resistance(nmos, pmos, vdd, inputs, w_n, l_n_um, w_p, l_p_um))
            tau_ns = series * ron_peak * capacitor_ff * 1e-6
            if tau_ns <= tau_allowed_ns:
                break
        else:
            raise TekalError(f"the {role} switch can't be sized: at w_n = {w_n} um its tau is {tau_ns:.4g} ns, "
                             f"above the {tau_allowed_ns:.4g} ns allowed ({series} x {ron_peak:.4g} ohm x {capacitor_ff:g} fF)")
        sized.append(Sized(role, w_n, l_n_um, w_p, l_p_um, capacitor_ff, series, ron_peak, float(v_peak), tau_ns, tau_allowed_ns))
    return sized, corner, share, settle_ns


def design_text(sized, corner, share, settle_ns, command):
    lines = [f"# Generated by `{command}`; edit the spec and size again instead.",
             f"# Sized at {corner['name']} so that series switches x peak on-resistance x capacitor stays within",
             f"# {share:g} of the settling time constant, the settling time over ln(2^16) = {settle_ns:.4g} ns.",
             "# The peak and tau are predicted by the long-channel model of the spec."]
    for one in sized:
        lines += ["", f"[{one.role}]",
                  f"w_n_um = {one.w_n_um!r}", f"l_n_um = {one.l_n_um!r}", f"w_p_um = {one.w_p_um!r}", f"l_p_um = {one.l_p_um!r}",
                  f"capacitor_ff = {float(one.capacitor_ff)!r}", f"series = {one.series}",
                  f"ron_peak_ohm = {round(one.ron_peak_ohm, 1)!r}", f"v_peak_v = {round(one.v_peak_v, 3)!r}",
                  f"tau_ns = {round(one.tau_ns, 4)!r}", f"tau_allowed_ns = {round(one.tau_allowed_ns, 4)!r}"]
    return "\n".join(lines) + "\n"


def main(spec_path, out_path=None):
    """tekal size switch: write the sizes of every switch role, or nothing when one can't be sized."""
    spec_path = Path(spec_path)
    out = Path(out_path) if out_path else DESIGN
    command = f"tekal size switch --spec {spec_path}" + (f" --out {out_path}" if out_path else "")
    sized, corner, share, settle_ns = size(spec_path)
    for one in sized:
        print(f"{one.role}: NMOS {one.w_n_um:g}/{one.l_n_um:g} um, PMOS {one.w_p_um:g}/{one.l_p_um:g} um, "
              f"peak {one.ron_peak_ohm:.0f} ohm at {one.v_peak_v:.3f} V, tau {one.tau_ns:.3f} ns of {one.tau_allowed_ns:.3f} ns")

    # Write through a temporary file, so that a failed write leaves the old sizes
    out.parent.mkdir(parents=True, exist_ok=True)
    temporary = out.with_name(f".{out.name}.{os.getpid()}")
    temporary.write_text(design_text(sized, corner, share, settle_ns, command))
    os.replace(temporary, out)
    print(f"wrote {out}")
    return sized


def fit(spec_path, folder):
    """Fit the long-channel model to the sweeps of benches/switch_fit.sp at the corner of [switch]."""
    data = spec.read_toml(spec_path)
    switch = table(data, spec_path, "switch")
    where = f"{spec_path} [switch]"
    if not isinstance(switch.get("corner"), str):
        raise TekalError(f"{where} needs corner, the name of a locked corner")
    corner = spec.corner(spec.limits(), switch["corner"])
    lengths = {"nmos": number(switch, "l_n_um", where, low=0.0), "pmos": number(switch, "l_p_um", where, low=0.0)}
    widths = {"nmos": FIT_W_N_UM, "pmos": FIT_W_N_UM * number(switch, "p_to_n", where, low=0.0)}
    if not FIT_DECK.is_file():
        raise TekalError(f"{FIT_DECK}: no such deck")

    # Run the sweeps at the corner
    sizes = {"w_n": f"{widths['nmos']}u", "l_n": f"{lengths['nmos']}u", "w_p": f"{widths['pmos']}u", "l_p": f"{lengths['pmos']}u"}
    deck = ngspice.standalone(FIT_DECK.read_text(), corner["process"], corner["vdd"], corner["temp"], params=sizes)
    ngspice.run(deck, folder, name="switch_fit")

    # Fit on the strong-inversion points that stay within the supply
    models = {}
    for name in ("nmos", "pmos"):
        path = Path(folder) / f"{name}.txt"
        try:
            columns = np.loadtxt(path, ndmin=2)
        except (OSError, ValueError) as error:
            raise TekalError(f"{path}: can't be read ({error})") from None
        drive, conductance, body = columns[:, 0], columns[:, 1], columns[:, 3]
        chosen = (conductance >= FIT_FLOOR * conductance.max()) & (drive + body <= corner["vdd"] + 1e-9)

        def error(values):
            trial = Device(*values, lengths[name])
            return trial.conductance(widths[name], lengths[name], drive[chosen], body[chosen]) / conductance[chosen] - 1

        result = least_squares(error, [100.0, 0.6, 0.5, 0.8], bounds=([1.0, 0.0, 0.0, 0.2], [1000.0, 2.0, 3.0, 3.0]))
        if not result.success:
            raise TekalError(f"the {name} fit did not converge: {result.message}")
        models[name] = dict(zip(MODEL_KEYS, [*(float(f"{value:.4g}") for value in result.x), lengths[name]]))
        models[name]["rms_error"] = float(np.sqrt(np.mean(result.fun**2)))
        models[name]["points"] = int(chosen.sum())
    return models, corner


def _fit_command(argv):
    parser = argparse.ArgumentParser(prog="python -m tekal.sizing.switch")
    parser.add_argument("command", choices=["fit"])
    parser.add_argument("--spec", default="spec/modulator.toml")
    parser.add_argument("--folder", default=None, help="run folder (default: a new one under build/switch_fit)")
    args = parser.parse_args(argv)
    if args.folder:
        folder = Path(args.folder)
    else:
        Path("build/switch_fit").mkdir(parents=True, exist_ok=True)
        folder = Path(tempfile.mkdtemp(dir="build/switch_fit", prefix="run."))
    try:
        models, corner = fit(Path(args.spec), folder)
    except TekalError as error:
        print(f"tekal: {error}", file=sys.stderr)
        return 2
    print(f"Fitted at {corner['name']} in {folder}:")
    for name, values in models.items():
        print(f"\n[switch.model.{name}]")
        for key in MODEL_KEYS:
            print(f"{key} = {values[key]!r}")
        print(f"# {values['points']} points, rms error {100 * values['rms_error']:.1f} %")
    return 0


if __name__ == "__main__":
    sys.exit(_fit_command(sys.argv[1:]))
