# Preamplifier sizing

import dataclasses
import json
import math
import re
from pathlib import Path

import numpy
from scipy.linalg import expm

from tekal import budget, ngspice, spec
from tekal.errors import TekalError
from tekal.sizing.ota import NMOS, PMOS, GRID_UM, Device, by_density, read_overrides, tables, write
from tekal.spec import number, table

PREAMP_DESIGN = Path("design/preamp.toml")
MISMATCH = "models/sg13g2_moshv_mismatch.lib"
# The schematic cells/preamp.spice.j2 draws exactly this many stages
STAGES = 4
INPUTS = tuple(f"in{stage}" for stage in range(1, STAGES + 1))
LOADS = tuple(f"load{stage}" for stage in range(1, STAGES + 1))
SIGNAL = {**{role: kind for pair in zip(INPUTS, LOADS) for role, kind in zip(pair, (NMOS, PMOS))},
          "tail": NMOS, "bias": NMOS}
FIXED = {"pd_n": NMOS}
# Sinks on the first stage's outputs, mirrors of the bias diode drawn at a fixed size
BLEED = {"bleed1": NMOS}
ROLES = (*SIGNAL, *FIXED, *BLEED)


def _positive(table_data, key, where):
    return number(table_data, key, where, low=0.0)


def _fraction(table_data, key, where):
    value = _positive(table_data, key, where)
    if value >= 1:
        raise TekalError(f"{where}: {key} = {value!r} must be below 1")
    return value


def check_kit(kit, command):
    if kit != ngspice.KIT:
        raise TekalError(f"tekal size {command} knows the {ngspice.KIT} kit only, not {kit}")


def read_mismatch(kit=ngspice.KIT):
    """Threshold and current-factor mismatch of both devices, read from the kit's mismatch parameters."""
    check_kit(kit, "preamp")
    path = ngspice.kit_path(MISMATCH)
    found = {}
    for line in path.read_text(errors="replace").split("\n"):
        match = re.match(rf"\s*\.param\s+(\w+)\s*=\s*({ngspice.NUMBER})\s*$", line)
        if match:
            found[match[1]] = float(match[2])
    mismatch = {}
    for kind, name in ((NMOS, "sg13g2_hv_nmos"), (PMOS, "sg13g2_hv_pmos")):
        values = []
        for suffix in ("delvto_mm", "factuo_mm"):
            key = f"{name}_{suffix}"
            if key not in found or not math.isfinite(found[key]) or found[key] <= 0:
                raise TekalError(f"{path}: no positive .param {key}")
            values.append(found[key])
        mismatch[kind] = {"vt_v_um": values[0], "beta_um": values[1]}
    return path, mismatch


def read_spec(spec_path, limits_path=spec.LIMITS, kit=ngspice.KIT):
    """The preamplifier inputs of the spec, with the budget's gain, the locked offset limit and the kit's mismatch."""
    spec_path = Path(spec_path)
    check_kit(kit, "preamp")
    data = spec.read_toml(spec_path)
    preamp = table(data, spec_path, "preamp")
    where = f"{spec_path} [preamp]"
    inputs = {"spec": spec_path, "limits": Path(limits_path)}
    stages = number(preamp, "stages", where, low=0, integer=True)
    if stages != STAGES:
        raise TekalError(f"{where}: stages = {stages}, but cells/preamp.spice.j2 draws {STAGES}")
    for key in ("ibias_ua", "tail_ua", "input_cm_v", "window_ns", "step_uv", "c_wiring_ff", "c_latch_ff", "finger_max_um"):
        inputs[key] = _positive(preamp, key, where)
    for key in ("settle_error", "offset_share"):
        inputs[key] = _fraction(preamp, key, where)
    if preamp.get("process") not in ("tt", "ss", "ff"):
        raise TekalError(f"{where}: process = {preamp.get('process')!r} is not one of tt, ss, ff")
    inputs["process"] = preamp["process"]
    inputs["temperature_c"] = number(preamp, "temperature_c", where)

    # Check corner, a locked one
    limits = spec.limits(limits_path)
    if not isinstance(preamp.get("corner"), str):
        raise TekalError(f"{where} needs corner, the name of a locked corner such as ss_2v7_125c")
    corner = spec.corner(limits, preamp["corner"])
    inputs["corner"] = preamp["corner"]
    inputs["slow_process"] = corner.get("process")
    inputs["slow_temperature_c"] = number(corner, "temp", f"{limits_path} corner {preamp['corner']}")
    inputs["slow_vdd_v"] = number(corner, "vdd", f"{limits_path} corner {preamp['corner']}", low=0.0)
    inputs["vdd_min_v"] = min(number(entry, "vdd", f"{limits_path} corner", low=0.0) for entry in limits.get("corner", []))

    # Devices: L and gm/ID for the signal path and the mirror, fixed sizes for power-down
    devices = table(data, spec_path, "preamp", "device")
    inputs["devices"] = {}
    for role in ROLES:
        values = table(devices, f"{spec_path} [preamp.device]", role)
        here = f"{spec_path} [preamp.device.{role}]"
        entry = {"l_um": _positive(values, "l_um", here), "ng": 1}
        if "ng" in values:
            entry["ng"] = number(values, "ng", here, low=0, integer=True)
        if role in SIGNAL:
            entry["gm_id"] = _positive(values, "gm_id", here)
        else:
            entry["w_um"] = _positive(values, "w_um", here)
        inputs["devices"][role] = entry
    tail, bias = inputs["devices"]["tail"], inputs["devices"]["bias"]
    if (tail["l_um"], tail["gm_id"]) != (bias["l_um"], bias["gm_id"]):
        raise TekalError(f"{spec_path} [preamp.device.tail] and [preamp.device.bias] must have the same l_um and gm_id, "
                         f"so the tails copy IBIAS by their width ratio")
    inputs["overrides"] = read_overrides(preamp.get("override", {}), spec_path, "preamp", ROLES)

    # Gain of the budget, the locked offset limit and the kit's mismatch
    inputs["gain_min"] = budget.targets(spec_path, limits_path)["preamp_gain"]
    offset = spec.row(limits, "offset")
    if offset.get("unit") != "mV" or offset.get("statistic") != "sigma":
        raise TekalError(f"{limits_path} offset row: expected a sigma in mV, found {offset.get('statistic')!r} "
                         f"in {offset.get('unit')!r}")
    inputs["offset_limit_mv"] = number(offset, "max", f"{limits_path} offset row", low=0.0)
    inputs["mismatch_file"], inputs["mismatch"] = read_mismatch(kit)
    return inputs


def fingers_on_grid(w_um, finger_max_um, least):
    """A width on the 10 nm grid of every finger, in at least least fingers and none above the finger limit."""
    finger_max_um = math.floor(finger_max_um / GRID_UM + 1e-9) * GRID_UM
    fingers = max(least, math.ceil(w_um / finger_max_um - 1e-9))
    finger = math.ceil(w_um / fingers / GRID_UM - 1e-9) * GRID_UM
    return round(finger * fingers, 2), fingers


# Sizing

def size(inputs):
    """Every device of the preamplifier and the predictions at both corners."""
    typical = tables(inputs["process"], inputs["temperature_c"])
    slow = tables(inputs["slow_process"], inputs["slow_temperature_c"])
    roles = inputs["devices"]
    side_ua = inputs["tail_ua"] / 2
    flows = {**{role: side_ua for role in (*INPUTS, *LOADS)}, "tail": inputs["tail_ua"], "bias": inputs["ibias_ua"]}

    def table_width(role):
        """Width and fingers from the ID/W of the role's chosen gm/ID."""
        point = typical[SIGNAL[role]].at(roles[role]["l_um"], roles[role]["gm_id"])
        return fingers_on_grid(flows[role] / point["id_ua_per_um"], inputs["finger_max_um"], roles[role]["ng"])

    # Sinks copy the drawn bias diode by their W/L, a long-channel estimate
    sink, bias = roles["bleed1"], roles["bias"]
    override = inputs["overrides"].get("bias")
    bias_w_um = (fingers_on_grid(override["w_um"], inputs["finger_max_um"], bias["ng"]) if override
                 else table_width("bias"))[0]
    bleed_ua = flows["bias"] * (sink["w_um"] / sink["l_um"]) / (bias_w_um / bias["l_um"])
    flows["load1"] += bleed_ua

    # Widths from the ID/W of each chosen gm/ID
    devices, notes = {}, []
    for role, kind in SIGNAL.items():
        w_um, fingers = table_width(role)
        devices[role] = Device(role, kind, w_um, roles[role]["l_um"], fingers, flows[role])
    for role, kind in FIXED.items():
        devices[role] = Device(role, kind, roles[role]["w_um"], roles[role]["l_um"], roles[role]["ng"], 0.0)
    devices["bleed1"] = Device("bleed1", NMOS, sink["w_um"], sink["l_um"], sink["ng"], bleed_ua)

    # Hand overrides last, each with its reason
    for role, override in inputs["overrides"].items():
        w_um, fingers = fingers_on_grid(override["w_um"], inputs["finger_max_um"], roles[role]["ng"])
        notes.append(f"{role}: {devices[role].w_um:g} um set to {w_um:g} um by hand, {override['reason']}")
        devices[role] = dataclasses.replace(devices[role], w_um=w_um, ng=fingers)

    design = {"devices": devices, "notes": notes}
    design["predicted"] = {
        "typical": predict(inputs, devices, typical),
        "slow": predict(inputs, devices, slow),
    }
    check(inputs, design)
    return design


def settled_fraction(poles_per_ns, time_ns):
    """Step response of a chain of first-order stages at time_ns, as a fraction of its final value."""
    # The matrix exponential of the chain is exact for equal poles too, where partial fractions divide by zero
    count = len(poles_per_ns)
    matrix = numpy.zeros((count + 1, count + 1))
    for index, pole in enumerate(poles_per_ns, 1):
        matrix[index, index - 1] = pole
        matrix[index, index] = -pole
    state = expm(matrix * time_ns) @ numpy.eye(count + 1)[0]
    return float(state[-1])


def device_sigma_v(mismatch, device, gm_id):
    """Threshold and current-factor mismatch of one device, as a gate voltage."""
    area = device.w_um * device.l_um
    return math.hypot(mismatch["vt_v_um"], mismatch["beta_um"] / gm_id) / math.sqrt(area)


def predict(inputs, devices, data):
    """Gain, settling, offset, output common mode and current from the tables at one corner, with the sizes as drawn."""
    points = {role: by_density(data[devices[role].kind], devices[role].l_um, devices[role].density) for role in SIGNAL}
    gm_id = {role: points[role]["gm_id_per_v"] for role in SIGNAL}

    # Gain of each diode-loaded pair, gm_in / gm_load, where the first load also carries its sink's current
    gains = [gm_id[pair] * devices[pair].current_ua / (gm_id[load] * devices[load].current_ua)
             for pair, load in zip(INPUTS, LOADS)]

    # Node capacitance and pole of each stage, loaded by the next pair or by the latch
    taus_ns = []
    for stage, load in enumerate(LOADS):
        own_ff = points[load]["cgg_ff_per_um"] * devices[load].w_um
        if stage + 1 < STAGES:
            following = INPUTS[stage + 1]
            next_ff = points[following]["cgg_ff_per_um"] * devices[following].w_um
        else:
            next_ff = inputs["c_latch_ff"]
        gm_load_us = gm_id[load] * devices[load].current_ua
        taus_ns.append((own_ff + next_ff + inputs["c_wiring_ff"]) / gm_load_us)
    settled = settled_fraction([1 / tau for tau in taus_ns], inputs["window_ns"])

    # Offset of each stage at its own input, the loads through 1/A, referred by the gain before it. A sink
    # at the bias diode's VGS has its overdrive, so its gm/ID is taken as the bias diode's.
    mismatch = inputs["mismatch"]
    sink = devices["bleed1"]
    sink_gm_id = gm_id["bias"]
    sink_v = (device_sigma_v(mismatch[NMOS], sink, sink_gm_id) * sink_gm_id * sink.current_ua
              / (gm_id[INPUTS[0]] * devices[INPUTS[0]].current_ua))
    referred_v, ahead = [], 1.0
    for stage, (pair, load) in enumerate(zip(INPUTS, LOADS)):
        pair_v = device_sigma_v(mismatch[NMOS], devices[pair], gm_id[pair])
        load_v = device_sigma_v(mismatch[PMOS], devices[load], gm_id[load]) / gains[stage]
        own_v = math.hypot(pair_v, load_v, sink_v if stage == 0 else 0.0)
        referred_v.append(math.sqrt(2) * own_v / ahead)
        ahead *= gains[stage]
    offset_pair_v = math.sqrt(2) * device_sigma_v(mismatch[NMOS], devices[INPUTS[0]], gm_id[INPUTS[0]])

    gain = math.prod(gains)
    return {
        "vdd_v": inputs["vdd_min_v"],
        "gain": gain,
        "gain_db": 20 * math.log10(gain),
        "stage_gains": gains,
        "stage_tau_ns": taus_ns,
        "settled": settled,
        "step_out_mv": inputs["step_uv"] * 1e-3 * gain,
        "offset_pair_mv": offset_pair_v * 1e3,
        "offset_stages_mv": [value * 1e3 for value in referred_v],
        "offset_sigma_mv": math.sqrt(sum(value**2 for value in referred_v)) * 1e3,
        "out_cm_v": inputs["vdd_min_v"] - points[LOADS[-1]]["vgs_v"],
        "bleed_ua": sink.current_ua,
        "supply_ua": supply_ua(inputs, devices),
    }


def supply_ua(inputs, devices):
    """IBIAS, every tail and both sinks."""
    return inputs["ibias_ua"] + STAGES * inputs["tail_ua"] + 2 * devices["bleed1"].current_ua


def check(inputs, design):
    """Refuse a design that misses the gain, settling or offset at either corner."""
    problems = []
    share_mv = inputs["offset_share"] * inputs["offset_limit_mv"]
    for corner, values in design["predicted"].items():
        label = (f"{inputs['process']}, {inputs['temperature_c']:g} C" if corner == "typical"
                 else f"{inputs['slow_process']}, {inputs['slow_temperature_c']:g} C")
        if values["gain"] < inputs["gain_min"]:
            problems.append(f"gain {values['gain']:.2f} is below {inputs['gain_min']:.2f} at {label}")
        if values["settled"] < 1 - inputs["settle_error"]:
            problems.append(f"settled fraction {values['settled']:.5f} at {inputs['window_ns']:g} ns is below "
                            f"{1 - inputs['settle_error']:g} at {label}")
        if values["offset_pair_mv"] > share_mv:
            problems.append(f"input pair offset sigma {values['offset_pair_mv']:.4f} mV exceeds "
                            f"{inputs['offset_share']:g} x {inputs['offset_limit_mv']:g} mV = {share_mv:.4f} mV at {label}")
        if values["offset_sigma_mv"] > inputs["offset_limit_mv"]:
            problems.append(f"offset sigma {values['offset_sigma_mv']:.4f} mV exceeds {inputs['offset_limit_mv']:g} mV "
                            f"at {label}")
    if problems:
        raise TekalError("the preamplifier misses its targets: " + "; ".join(problems))


# Output

def _value(value):
    if isinstance(value, list):
        return "[" + ", ".join(f"{item:.4g}" for item in value) + "]"
    return f"{value:.6g}" if isinstance(value, float) else f"{value:g}"


def preamp_text(inputs, design, command):
    devices = design["devices"]
    lines = [f"# Generated by `{command}`; edit the spec and size again instead.",
             f"# Four diode-loaded differential pairs after thesis section 3.3.1, sized from the gm/ID tables at "
             f"{inputs['process']}, {inputs['temperature_c']:g} C,",
             f"# predicted there and at {inputs['slow_process']}, {inputs['slow_temperature_c']:g} C. "
             f"Currents in uA, widths and lengths in um.", "",
             "[targets]",
             f"gain_min = {inputs['gain_min']:.4g}",
             f"window_ns = {inputs['window_ns']:g}",
             f"step_uv = {inputs['step_uv']:g}",
             f"settle_error = {inputs['settle_error']:g}",
             f"offset_limit_mv = {inputs['offset_limit_mv']:g}",
             f"offset_share = {inputs['offset_share']:g}", "",
             "# Wiring on every stage output and the latch input on the last",
             "[load]",
             f"c_wiring_ff = {inputs['c_wiring_ff']:g}",
             f"c_latch_ff = {inputs['c_latch_ff']:g}", "",
             "[currents]",
             f"ibias_ua = {inputs['ibias_ua']:g}",
             f"tail_ua = {inputs['tail_ua']:g}",
             f"bleed_ua = {design['devices']['bleed1'].current_ua:.4g}",
             f"supply_ua = {supply_ua(inputs, design['devices']):.4g}", "",
             "[overrides]", f"notes = {json.dumps(design['notes'])}"]
    for role, device in devices.items():
        lines += ["", f"[device.{role}]", f'kind = "{device.kind}"', f"w_um = {device.w_um:g}", f"l_um = {device.l_um:g}",
                  f"ng = {device.ng}"]
    for corner, values in design["predicted"].items():
        process, temp = ((inputs["process"], inputs["temperature_c"]) if corner == "typical"
                         else (inputs["slow_process"], inputs["slow_temperature_c"]))
        lines += ["", f"[predicted.{corner}]", f'process = "{process}"', f"temperature_c = {temp:g}"]
        lines += [f"{key} = {_value(value)}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def main(spec_path, out_path=None, limits_path=spec.LIMITS, kit=ngspice.KIT):
    """tekal size preamp: write design/preamp.toml, or nothing when the spec can't be met."""
    spec_path = Path(spec_path)
    inputs = read_spec(spec_path, limits_path, kit)
    design = size(inputs)
    command = f"tekal size preamp --spec {spec_path}" + (f" --out {out_path}" if out_path else "")
    for corner, values in design["predicted"].items():
        print(f"{corner}: gain {values['gain']:.1f} ({values['gain_db']:.1f} dB, at least {inputs['gain_min']:.1f}), "
              f"stages {' x '.join(f'{gain:.3f}' for gain in values['stage_gains'])}, "
              f"settled {values['settled']:.5f} at {inputs['window_ns']:g} ns, "
              f"offset sigma {values['offset_sigma_mv']:.3f} mV (pair {values['offset_pair_mv']:.3f} mV), "
              f"output common mode {values['out_cm_v']:.3f} V at {values['vdd_v']:g} V, {values['supply_ua']:g} uA")
    path = Path(out_path) if out_path else PREAMP_DESIGN
    write(path, preamp_text(inputs, design, command))
    return design
