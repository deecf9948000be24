# Folded-cascode OTA and SC common-mode feedback sizing

import dataclasses
import json
import math
import os
from pathlib import Path

from tekal import budget, gmid, spec
from tekal.errors import TekalError
from tekal.spec import number, table

OTA_DESIGN = Path("design/ota.toml")
CMFB_DESIGN = Path("design/cmfb.toml")
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
BOLTZMANN = 1.380649e-23
GRID_UM = 0.01
SETTLING_CONSTANTS = math.log(2**16)
# Thermal noise factor of a saturated long-channel device
GAMMA = 2.0 / 3.0
# Roles sized from their own gm/ID, and what each carries
SIGNAL = {"input": NMOS, "tail": NMOS, "source": PMOS, "pcascode": PMOS, "ncascode": NMOS, "sink": NMOS}
FIXED = {"pd_n": NMOS, "pd_p": PMOS, "inverter_n": NMOS, "inverter_p": PMOS}
MIRRORS = ("bias_diode", "bias_nmirror", "p_diode", "bias_pmirror", "cm_diode")
ROLES = (*SIGNAL, *MIRRORS, "nc_diode", "pc_diode", *FIXED)


@dataclasses.dataclass
class Device:
    role: str
    kind: str
    w_um: float
    l_um: float
    ng: int
    current_ua: float

    @property
    def density(self):
        return self.current_ua / self.w_um


def _positive(table_data, key, where):
    return number(table_data, key, where, low=0.0)


def read_spec(spec_path, limits_path=spec.LIMITS):
    """The OTA and CMFB inputs of the spec, with the budget targets and the locked loop-gain limit."""
    spec_path = Path(spec_path)
    data = spec.read_toml(spec_path)
    ota = table(data, spec_path, "ota")
    where = f"{spec_path} [ota]"
    inputs = {"spec": spec_path, "limits": Path(limits_path)}
    for key in ("ibias_ua", "branch_ua", "c_sum_par_ff", "c_out_wiring_ff", "c_preamp_ff", "vds_margin_v", "finger_max_um"):
        inputs[key] = _positive(ota, key, where)
    for key in ("process", "slow_process"):
        if ota.get(key) not in gmid.PROCESSES:
            raise TekalError(f"{where}: {key} = {ota.get(key)!r} is not one of {', '.join(gmid.PROCESSES)}")
        inputs[key] = ota[key]
    for key in ("temperature_c", "slow_temperature_c"):
        inputs[key] = number(ota, key, where)

    # Devices: L and gm/ID for the signal path, fixed sizes for the switches
    devices = table(data, spec_path, "ota", "device")
    inputs["devices"] = {}
    for role in (*SIGNAL, "nc_diode", "pc_diode", *FIXED):
        values = table(devices, f"{spec_path} [ota.device]", role)
        here = f"{spec_path} [ota.device.{role}]"
        entry = {"l_um": _positive(values, "l_um", here)}
        if role in SIGNAL:
            entry["gm_id"] = _positive(values, "gm_id", here)
        if role in FIXED:
            entry["w_um"] = _positive(values, "w_um", here)
        inputs["devices"][role] = entry
    inputs["overrides"] = read_overrides(ota.get("override", {}), spec_path)

    # Capacitors, switch share and body effect from the rest of the spec
    capacitors = table(data, spec_path, "capacitors")
    unit = _positive(capacitors, "unit_ff", f"{spec_path} [capacitors]")
    for name in ("c_in", "c_ref", "c_int"):
        inputs[f"{name}_ff"] = unit * number(capacitors, f"{name}_units", f"{spec_path} [capacitors]", low=0, integer=True)
    switch = table(data, spec_path, "switch")
    share = _positive(switch, "tau_share", f"{spec_path} [switch]")
    if share >= 1:
        raise TekalError(f"{spec_path} [switch]: tau_share = {share} leaves the OTA no settling time")
    inputs["ota_share"] = 1.0 - share
    for name in ("nmos", "pmos"):
        model = table(data, spec_path, "switch", "model", name)
        here = f"{spec_path} [switch.model.{name}]"
        inputs[f"body_{name}"] = (number(model, "gamma_sqrt_v", here), _positive(model, "phi2_v", here))
    converter = table(data, spec_path, "converter")
    inputs["u_cm_v"] = _positive(converter, "u_cm_v", f"{spec_path} [converter]")
    # Largest output step a side, from the whole input range (thesis eq. 2.54 and 2.62)
    span = number(converter, "u_in_max_v", f"{spec_path} [converter]") - number(converter, "u_in_min_v", f"{spec_path} [converter]")
    inputs["step_v"] = span * inputs["c_in_ff"] / inputs["c_int_ff"]

    # CMFB capacitors, with the refresh rule C_S >= C_C / 4
    cmfb = table(data, spec_path, "cmfb")
    inputs["c_c_ff"] = _positive(cmfb, "c_c_ff", f"{spec_path} [cmfb]")
    inputs["c_s_ff"] = _positive(cmfb, "c_s_ff", f"{spec_path} [cmfb]")
    if inputs["c_s_ff"] < inputs["c_c_ff"] / 4:
        raise TekalError(f"{spec_path} [cmfb]: C_S = {inputs['c_s_ff']:g} fF is below C_C/4 = {inputs['c_c_ff'] / 4:g} fF, "
                         f"so a common-mode error left by power-down decays by less than 1.25 per clock")

    # Targets of the budget and the locked limits
    targets = budget.targets(spec_path, limits_path)
    inputs["tau_ns"] = targets["tau_ns"]
    inputs["slew_v_per_us"] = targets["slew_v_per_us"]
    inputs["a0_min"] = targets["a0_min"]
    limits = spec.limits(limits_path)
    inputs["loop_gain_min_db"] = number(spec.row(limits, "loop_gain"), "min", f"{limits_path} loop_gain row")
    inputs["vdd_min_v"] = min(number(corner, "vdd", f"{limits_path} corner") for corner in limits.get("corner", []))
    return inputs


def read_overrides(overrides, spec_path, cell="ota", roles=None):
    """Hand overrides by role of a cell's [<cell>.override] table: a width with the reason for it."""
    roles = ROLES if roles is None else roles
    found = {}
    if not isinstance(overrides, dict):
        raise TekalError(f"{spec_path} [{cell}.override] is not a table")
    for role, values in overrides.items():
        here = f"{spec_path} [{cell}.override.{role}]"
        if role not in roles:
            raise TekalError(f"{here}: no such device role")
        if not isinstance(values, dict) or not isinstance(values.get("reason"), str) or not values["reason"].strip():
            raise TekalError(f"{here} needs w_um and a reason")
        found[role] = {"w_um": _positive(values, "w_um", here), "reason": values["reason"].strip()}
    return found


# Device data

def tables(process, temp_c):
    return {kind: gmid.table(kind, process, temp_c) for kind in (NMOS, PMOS)}


def by_density(data, l_um, density):
    """The table's columns where ID/W equals density, found by bisection on VGS."""
    low, high = gmid.VGS_V[0], gmid.VGS_V[-1]
    if not data.at_vgs(l_um, low)["id_ua_per_um"] <= density <= data.at_vgs(l_um, high)["id_ua_per_um"]:
        raise TekalError(f"ID/W = {density:.4g} uA/um lies outside the sweep of {data.device} at L = {l_um:g} um")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if data.at_vgs(l_um, middle)["id_ua_per_um"] < density:
            low = middle
        else:
            high = middle
    return data.at_vgs(l_um, 0.5 * (low + high))


def body_shift(body, vsb):
    """Threshold rise of the square-law body effect at a source-to-bulk voltage."""
    gamma, phi2 = body
    return gamma * (math.sqrt(phi2 + vsb) - math.sqrt(phi2))


def on_grid(w_um, finger_max_um):
    """A width on the 10 nm grid of every finger, and the finger count that keeps fingers within the limit."""
    finger_max_um = math.floor(finger_max_um / GRID_UM + 1e-9) * GRID_UM
    fingers = max(1, math.ceil(w_um / finger_max_um - 1e-9))
    finger = math.ceil(w_um / fingers / GRID_UM - 1e-9) * GRID_UM
    return round(finger * fingers, 2), fingers


# Sizing

def currents(inputs, c_o_ff, gm_needed_us, typical, slow):
    """Tail, folding and cascode currents: the slew current of thesis eq. 3.3 and 3.4, and the gm at the slow corner."""
    slew_ua = inputs["slew_v_per_us"] * c_o_ff * 1e-3
    # The input pair keeps the density chosen at the sizing corner, so read its gm/ID there at the slow corner
    role = inputs["devices"]["input"]
    density = typical[NMOS].at(role["l_um"], role["gm_id"])["id_ua_per_um"]
    input_gm_id = by_density(slow[NMOS], role["l_um"], density)["gm_id_per_v"]
    tail_ua = max(2 * slew_ua, 2 * gm_needed_us / input_gm_id)
    # Round the tail up to whole IBIAS units, so every mirror ratio is an integer
    tail_ua = math.ceil(tail_ua / inputs["ibias_ua"] - 1e-9) * inputs["ibias_ua"]
    return {"tail": tail_ua, "input": tail_ua / 2, "source": tail_ua, "pcascode": tail_ua / 2,
            "ncascode": tail_ua / 2, "sink": tail_ua / 2}


def load(inputs, c_gate_ff):
    """Feedback factor and load capacitance in the integrating phase (thesis eq. 2.124, with the CMFB and wiring)."""
    c_sum = inputs["c_in_ff"] + inputs["c_ref_ff"] + inputs["c_sum_par_ff"] + c_gate_ff
    beta = inputs["c_int_ff"] / (inputs["c_int_ff"] + c_sum)
    series = c_sum * inputs["c_int_ff"] / (c_sum + inputs["c_int_ff"])
    c_o = series + inputs["c_c_ff"] + inputs["c_preamp_ff"] + inputs["c_out_wiring_ff"]
    return beta, c_o, c_sum


def size(inputs):
    """Every device of the OTA, the bias voltages and the predictions."""
    typical = tables(inputs["process"], inputs["temperature_c"])
    slow = tables(inputs["slow_process"], inputs["slow_temperature_c"])
    roles = inputs["devices"]
    tau_ota_ns = inputs["ota_share"] * inputs["tau_ns"]

    # Iterate, since the input pair's gate capacitance loads the summing node
    c_gate_ff, notes = 0.0, []
    for _ in range(20):
        beta, c_o_ff, _ = load(inputs, c_gate_ff)
        gm_needed_us = c_o_ff / (beta * tau_ota_ns)
        flows = currents(inputs, c_o_ff, gm_needed_us, typical, slow)
        devices = {}
        for role, kind in SIGNAL.items():
            point = typical[kind].at(roles[role]["l_um"], roles[role]["gm_id"])
            w_um, fingers = on_grid(flows[role] / point["id_ua_per_um"], inputs["finger_max_um"])
            devices[role] = Device(role, kind, w_um, roles[role]["l_um"], fingers, flows[role])
        gate = typical[NMOS].at(roles["input"]["l_um"], roles["input"]["gm_id"])["cgg_ff_per_um"] * devices["input"].w_um
        if gate <= c_gate_ff + 0.01:
            break
        # Only ever grow the estimate, so the rounding of the tail current can't make it cycle
        c_gate_ff = gate
    else:
        raise TekalError("the input pair's gate capacitance and the load did not converge")

    # Mirrors at the density of the device they copy
    branch, ibias = inputs["branch_ua"], inputs["ibias_ua"]
    tail, source, sink = devices["tail"], devices["source"], devices["sink"]
    copies = {"bias_diode": (tail, ibias), "bias_nmirror": (tail, branch), "p_diode": (source, branch),
              "bias_pmirror": (source, branch), "cm_diode": (sink, branch)}
    for role, (model, current) in copies.items():
        w_um, fingers = on_grid(current / model.density, inputs["finger_max_um"])
        devices[role] = Device(role, model.kind, w_um, model.l_um, fingers, current)

    # Cascode gate voltages that leave each current source its saturation voltage plus a margin
    margin = inputs["vds_margin_v"]
    sink_point = by_density(typical[NMOS], sink.l_um, sink.density)
    source_point = by_density(typical[PMOS], source.l_um, source.density)
    v_sink_v = sink_point["vdsat_v"] + margin
    v_source_v = source_point["vdsat_v"] + margin
    ncascode_point = by_density(typical[NMOS], devices["ncascode"].l_um, devices["ncascode"].density)
    pcascode_point = by_density(typical[PMOS], devices["pcascode"].l_um, devices["pcascode"].density)
    vbnc_v = v_sink_v + ncascode_point["vgs_v"] + body_shift(inputs["body_nmos"], v_sink_v)
    vsg_pc_v = v_source_v + pcascode_point["vgs_v"] + body_shift(inputs["body_pmos"], v_source_v)
    for role, kind, gate_v in (("nc_diode", NMOS, vbnc_v), ("pc_diode", PMOS, vsg_pc_v)):
        density = typical[kind].at_vgs(roles[role]["l_um"], gate_v)["id_ua_per_um"]
        w_um, fingers = on_grid(branch / density, inputs["finger_max_um"])
        devices[role] = Device(role, kind, w_um, roles[role]["l_um"], fingers, branch)
    for role, kind in FIXED.items():
        devices[role] = Device(role, kind, roles[role]["w_um"], roles[role]["l_um"], 1, 0.0)

    # Hand overrides last, each with its reason
    for role, override in inputs["overrides"].items():
        w_um, fingers = on_grid(override["w_um"], inputs["finger_max_um"])
        notes.append(f"{role}: {devices[role].w_um:g} um set to {w_um:g} um by hand, {override['reason']}")
        devices[role] = dataclasses.replace(devices[role], w_um=w_um, ng=fingers)

    # Output swing at the lowest supply (thesis eq. 2.60 and 2.61)
    out_max_v = inputs["vdd_min_v"] - v_source_v - pcascode_point["vdsat_v"]
    out_min_v = v_sink_v + ncascode_point["vdsat_v"]
    window = inputs["u_cm_v"] - inputs["step_v"], inputs["u_cm_v"] + inputs["step_v"]
    if out_min_v > window[0] or out_max_v < window[1]:
        raise TekalError(f"the output swing {out_min_v:.3f} V to {out_max_v:.3f} V at {inputs['vdd_min_v']:g} V "
                         f"does not cover {window[0]:.2f} V to {window[1]:.2f} V")
    bias = {"vbnc_v": vbnc_v, "vsg_pc_v": vsg_pc_v, "v_sink_v": v_sink_v, "v_source_v": v_source_v,
            "out_min_v": out_min_v, "out_max_v": out_max_v}
    design = {"devices": devices, "bias": bias, "notes": notes, "tau_ota_ns": tau_ota_ns, "gm_needed_us": gm_needed_us}
    design["predicted"] = {
        "typical": predict(inputs, devices, typical, inputs["temperature_c"]),
        "slow": predict(inputs, devices, slow, inputs["slow_temperature_c"]),
    }
    check(inputs, design)
    return design


def predict(inputs, devices, data, temp_c):
    """Gain, bandwidth, slew, settling and noise from the tables at one corner, with the currents as sized."""
    points = {role: by_density(data[devices[role].kind], devices[role].l_um, devices[role].density) for role in SIGNAL}
    gm = {role: points[role]["gm_id_per_v"] * devices[role].current_ua * 1e-6 for role in SIGNAL}
    ro = {role: points[role]["gm_gds"] / gm[role] for role in SIGNAL}

    # Cascoded output resistance, each side (thesis eq. 3.6)
    r_down = gm["ncascode"] * ro["ncascode"] * ro["sink"]
    r_up = gm["pcascode"] * ro["pcascode"] * (ro["source"] * ro["input"] / (ro["source"] + ro["input"]))
    r_out = r_down * r_up / (r_down + r_up)
    a0 = gm["input"] * r_out

    # Feedback loop in the integrating phase
    gate_ff = points["input"]["cgg_ff_per_um"] * devices["input"].w_um
    beta, c_o_ff, _ = load(inputs, gate_ff)
    gbw_hz = gm["input"] / (2 * math.pi * c_o_ff * 1e-15)
    tau_ns = c_o_ff * 1e-15 / (beta * gm["input"]) * 1e9
    slew = devices["input"].current_ua * 1e-6 / (c_o_ff * 1e-15) * 1e-6

    # White noise at the differential input, both halves, and at the output over the loop's noise bandwidth
    kelvin = temp_c + 273.15
    density = 2 * 4 * BOLTZMANN * kelvin * GAMMA / gm["input"] * (1 + gm["source"] / gm["input"] + gm["sink"] / gm["input"])
    bandwidth_hz = math.pi / 2 * beta * gbw_hz
    return {
        "gm_input_us": gm["input"] * 1e6,
        "a0": a0,
        "a0_db": 20 * math.log10(a0),
        "beta": beta,
        "loop_gain_db": 20 * math.log10(a0 * beta),
        "c_o_ff": c_o_ff,
        "gbw_mhz": gbw_hz * 1e-6,
        "loop_unity_mhz": beta * gbw_hz * 1e-6,
        "tau_ns": tau_ns,
        "r_closed_ohm": 1 / (beta * gm["input"]),
        "settle_ns": tau_ns * SETTLING_CONSTANTS,
        "slew_v_per_us": slew,
        "noise_nv_per_rthz": math.sqrt(density) * 1e9,
        "noise_out_uvrms": math.sqrt(density * bandwidth_hz) / beta * 1e6,
    }


def check(inputs, design):
    """Refuse a design that misses its targets at the slow corner."""
    slow = design["predicted"]["slow"]
    problems = []
    if slow["tau_ns"] > design["tau_ota_ns"]:
        problems.append(f"tau {slow['tau_ns']:.3f} ns exceeds the OTA's {design['tau_ota_ns']:.3f} ns")
    if slow["loop_gain_db"] < inputs["loop_gain_min_db"]:
        problems.append(f"loop gain {slow['loop_gain_db']:.1f} dB is below {inputs['loop_gain_min_db']:g} dB")
    if slow["slew_v_per_us"] < inputs["slew_v_per_us"]:
        problems.append(f"slew rate {slow['slew_v_per_us']:.1f} V/us is below {inputs['slew_v_per_us']:.1f} V/us")
    if problems:
        raise TekalError(f"the OTA misses its targets at {inputs['slow_process']}, {inputs['slow_temperature_c']:g} C: "
                         + "; ".join(problems))


def cmfb(inputs):
    """Square MIM sizes of the sense and switched capacitors, and the decay of a common-mode error per clock."""
    unit = spec.read_toml("design/capunit.toml").get("unit", {})
    area = _positive(unit, "area_ff_per_um2", "design/capunit.toml [unit]")
    fringe = number(unit, "fringe_ff_per_um", "design/capunit.toml [unit]", low=0.0)

    def side(target, rounding):
        exact = (-4 * fringe + math.sqrt(16 * fringe**2 + 4 * area * target)) / (2 * area)
        return round(rounding(exact / GRID_UM - 1e-9) * GRID_UM, 2)

    def drawn(side_um):
        return side_um * side_um * area + 4 * side_um * fringe

    # Round C_S up where the nearest grid step would take the drawn pair below C_S = C_C / 4
    sense = side(inputs["c_c_ff"], round)
    switched = side(inputs["c_s_ff"], round)
    if drawn(switched) < drawn(sense) / 4:
        switched = side(drawn(sense) / 4, math.ceil)
    sides = {name: {"w_um": value, "l_um": value, "target_ff": target, "predicted_ff": drawn(value)}
             for name, value, target in (("sense", sense, inputs["c_c_ff"]), ("switched", switched, inputs["c_s_ff"]))}
    decay = (sides["switched"]["predicted_ff"] + sides["sense"]["predicted_ff"]) / sides["sense"]["predicted_ff"]
    return sides, decay


# Output

def ota_text(inputs, design, command):
    devices, bias = design["devices"], design["bias"]
    lines = [f"# Generated by `{command}`; edit the spec and size again instead.",
             f"# Folded-cascode OTA after thesis section 3.2, sized from the gm/ID tables at {inputs['process']}, "
             f"{inputs['temperature_c']:g} C,",
             f"# predicted there and at {inputs['slow_process']}, {inputs['slow_temperature_c']:g} C. "
             f"Currents in uA, widths and lengths in um.", "",
             "[targets]",
             f"tau_ns = {design['tau_ota_ns']:.4g}",
             f"gm_us = {design['gm_needed_us']:.4g}",
             f"slew_v_per_us = {inputs['slew_v_per_us']:.4g}",
             f"loop_gain_min_db = {inputs['loop_gain_min_db']:g}",
             f"a0_thesis = {inputs['a0_min']:.5g}", "",
             "# Estimates until extraction, of which the benches add the preamplifier input to each output",
             "[load]",
             f"c_preamp_ff = {inputs['c_preamp_ff']:g}",
             f"c_out_wiring_ff = {inputs['c_out_wiring_ff']:g}",
             f"c_sum_par_ff = {inputs['c_sum_par_ff']:g}", "",
             "[currents]",
             f"ibias_ua = {inputs['ibias_ua']:g}",
             f"tail_ua = {devices['tail'].current_ua:g}",
             f"source_ua = {devices['source'].current_ua:g}",
             f"cascode_ua = {devices['ncascode'].current_ua:g}",
             f"branch_ua = {inputs['branch_ua']:g}",
             f"supply_ua = {devices['source'].current_ua * 2 + inputs['branch_ua'] * 4:g}", "",
             "[bias]"]
    lines += [f"{key} = {value:.4g}" for key, value in bias.items()]
    lines += ["", "[overrides]", f"notes = {json.dumps(design['notes'])}"]
    for role, device in devices.items():
        lines += ["", f"[device.{role}]", f'kind = "{device.kind}"', f"w_um = {device.w_um:g}", f"l_um = {device.l_um:g}",
                  f"ng = {device.ng}"]
        if device.current_ua:
            lines.append(f"current_ua = {device.current_ua:g}")
    for corner, values in design["predicted"].items():
        process, temp = ((inputs["process"], inputs["temperature_c"]) if corner == "typical"
                         else (inputs["slow_process"], inputs["slow_temperature_c"]))
        lines += ["", f"[predicted.{corner}]", f'process = "{process}"', f"temperature_c = {temp:g}"]
        lines += [f"{key} = {value:.4g}" for key, value in values.items()]
    return "\n".join(lines) + "\n"


def cmfb_text(inputs, sides, decay, command):
    lines = [f"# Generated by `{command}`; edit the spec and size again instead.",
             "# Switched-capacitor common-mode feedback after thesis Fig. 3.7, square MIM capacitors in fF and um.", ""]
    for name, values in sides.items():
        lines += [f"[{name}]"] + [f"{key} = {value:.4g}" for key, value in values.items()] + [""]
    lines += ["[refresh]", f"c_s_over_c_c = {sides['switched']['predicted_ff'] / sides['sense']['predicted_ff']:.4g}",
              f"decay_per_clock = {decay:.4g}", ""]
    return "\n".join(lines)


def write(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(f".{path.name}.{os.getpid()}")
    temporary.write_text(text)
    os.replace(temporary, path)
    print(f"wrote {path}")


def main(spec_path, out_path=None, limits_path=spec.LIMITS):
    """tekal size ota: write design/ota.toml and design/cmfb.toml, or nothing when the spec can't be met."""
    spec_path = Path(spec_path)
    inputs = read_spec(spec_path, limits_path)
    design = size(inputs)
    sides, decay = cmfb(inputs)
    command = f"tekal size ota --spec {spec_path}" + (f" --out {out_path}" if out_path else "")
    for corner, values in design["predicted"].items():
        print(f"{corner}: A0 {values['a0_db']:.1f} dB, loop gain {values['loop_gain_db']:.1f} dB, "
              f"GBW {values['gbw_mhz']:.0f} MHz, tau {values['tau_ns']:.2f} ns, SR {values['slew_v_per_us']:.0f} V/us")
    ota_path = Path(out_path) if out_path else OTA_DESIGN
    write(ota_path, ota_text(inputs, design, command))
    write(ota_path.with_name(CMFB_DESIGN.name), cmfb_text(inputs, sides, decay, command))
    return design
