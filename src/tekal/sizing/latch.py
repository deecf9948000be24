# Dynamic latch sizing

import json
import math
import shutil
import tempfile
from pathlib import Path

from tekal import bench, budget, ngspice, run, spec
from tekal.errors import TekalError
from tekal.sizing.ota import NMOS, PMOS, write
from tekal.spec import number, table

LATCH_DESIGN = Path("design/latch.toml")
TEMPLATE = Path("cells/latch.spice.j2")
RUNS = Path("build/size")
# Roles of cells/latch.spice.j2 in the order of design/latch.toml
ROLES = {"pd_n": NMOS, "pd_p": PMOS, "tail": NMOS, "enable": NMOS, "input": NMOS, "cross_n": NMOS, "cross_p": PMOS,
         "reset": PMOS, "hold": PMOS, "inverter_n": NMOS, "inverter_p": PMOS, "set": NMOS, "keep_n": NMOS,
         "keep_p": PMOS}
# Simulation step limit; 20 ps moves the delay by 5 ps and takes three times as long
STEP_NS = 0.05


def _positive(table_data, key, where):
    return number(table_data, key, where, low=0.0)


def read_spec(spec_path, limits_path=spec.LIMITS, kit=ngspice.KIT, preamp_path=Path("design/preamp.toml")):
    """The latch inputs of the spec, with the budget's least comparator input and the input common mode."""
    spec_path = Path(spec_path)
    if kit != ngspice.KIT:
        raise TekalError(f"tekal size latch knows the {ngspice.KIT} kit only, not {kit}")
    data = spec.read_toml(spec_path)
    latch = table(data, spec_path, "latch")
    where = f"{spec_path} [latch]"
    inputs = {"spec": spec_path, "limits": Path(limits_path), "kit": kit}
    for key in ("delay_max_ns", "load_ff", "input_cm_v", "edge_ns"):
        inputs[key] = _positive(latch, key, where)
    if not isinstance(latch.get("corner"), str):
        raise TekalError(f"{where} needs corner, the name of a locked corner such as ss_2v7_125c")
    limits = spec.limits(limits_path)
    spec.corner(limits, latch["corner"])
    inputs["corner"] = run.parse_corner(latch["corner"], limits)

    # Devices, every width chosen by the designer
    devices = table(data, spec_path, "latch", "device")
    inputs["devices"] = {}
    for role, kind in ROLES.items():
        values = table(devices, f"{spec_path} [latch.device]", role)
        here = f"{spec_path} [latch.device.{role}]"
        entry = {"kind": kind, "w_um": _positive(values, "w_um", here), "l_um": _positive(values, "l_um", here), "ng": 1}
        if "ng" in values:
            entry["ng"] = number(values, "ng", here, low=0, integer=True)
        inputs["devices"][role] = entry

    # Least input and clock of the budget
    budget_inputs = budget.read_inputs(spec_path, limits_path, {})
    inputs["input_v"] = budget_inputs.comparator_min_v
    inputs["clock_hz"] = budget_inputs.fs_max_hz
    if 2 * inputs["edge_ns"] >= 0.5e9 / inputs["clock_hz"]:
        raise TekalError(f"{where}: edge_ns = {inputs['edge_ns']:g} leaves no flat top at {inputs['clock_hz'] / 1e6:g} MHz")

    # Input common mode from the preamplifier's slow-corner prediction, when it has been sized
    preamp_path = Path(preamp_path)
    if preamp_path.exists():
        predicted = table(spec.read_toml(preamp_path), preamp_path, "predicted", "slow")
        inputs["input_cm_v"] = _positive(predicted, "out_cm_v", f"{preamp_path} [predicted.slow]")
        inputs["input_cm_from"] = f"{preamp_path} [predicted.slow] out_cm_v"
    else:
        inputs["input_cm_from"] = f"{spec_path} [latch] input_cm_v"
    return inputs


# Simulation

def deck(inputs, input_v):
    """A transient of three decisions: a low one, then a high and a low one, which are measured."""
    corner = inputs["corner"]
    vdd = corner["vdd"]
    period_ns = 1e9 / inputs["clock_hz"]
    edge_ns = inputs["edge_ns"]
    cm_v = inputs["input_cm_v"]

    # Change the input in the middle of each reset phase
    signs = (-1, 1, -1)
    points = []
    for index, sign in enumerate(signs):
        start_ns = 0.0 if index == 0 else index * period_ns + period_ns / 4
        if index:
            points.append((start_ns - edge_ns, -sign))
        points.append((start_ns, sign))
    stop_ns = len(signs) * period_ns - period_ns / 4

    def pwl(polarity):
        return " ".join(f"{time:.6g}n {cm_v + polarity * sign * input_v / 2:.9g}" for time, sign in points)

    return "\n".join([
        f"* Latch delay with {input_v * 1e3:g} mV at {corner['name']}",
        f"VSUP vdd 0 {vdd:g}",
        "VGND vss 0 0",
        "VPD pd 0 0",
        f"VCLK clk 0 PULSE(0 {vdd:g} {period_ns / 2:.6g}n {edge_ns:g}n {edge_ns:g}n {period_ns / 2 - edge_ns:.6g}n "
        f"{period_ns:.6g}n)",
        f"VINP inp 0 PWL({pwl(1)})",
        f"VINN inn 0 PWL({pwl(-1)})",
        "XLAT inp inn clk d db pd vdd vss latch",
        f"CD d 0 {inputs['load_ff']:g}f",
        f"CDB db 0 {inputs['load_ff']:g}f",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=9",
        f"tran {STEP_NS / 4:g}n {stop_ns:.6g}n 0 {STEP_NS:g}n",
        "wrdata waves v(clk) v(d) v(db)",
        ".endc",
        ".end",
        "",
    ]), period_ns


def crossings(times, values, level, rising=None):
    """Times at which values crosses level, linear between points."""
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and rising in (None, True) or before >= 0 > after and rising in (None, False):
            found.append(times[index - 1] + (times[index] - times[index - 1]) * before / (before - after))
    return found


def read_waves(path):
    """Columns time in ns, CLK, D and DB of a wrdata file."""
    if not path.is_file():
        raise TekalError(f"{path}: no such file; ngspice wrote no waveforms")
    lines = path.read_text().strip().split("\n")
    columns = [[], [], [], []]
    for number_, line in enumerate(lines[1:], 2):
        try:
            values = [float(field) for field in line.split()]
        except ValueError:
            values = []
        if len(values) != 4 or not all(map(math.isfinite, values)):
            raise TekalError(f"{path}, line {number_}: {line.strip()[:80]!r} is not four finite numbers")
        for column, value in zip(columns, values):
            column.append(value)
    columns[0] = [time * 1e9 for time in columns[0]]
    return columns


def delays(inputs, devices, input_v, runs=RUNS):
    """Delay in ns of each measured decision, from CLK at 50 % to the later of D and DB at 50 %, by direction."""
    corner = inputs["corner"]
    folder = Path(tempfile.mkdtemp(prefix=f"latch-{corner['name']}-", dir=_runs(runs)))
    values = {"latch": {"device": devices}}
    cell = folder / "latch.spice"
    cell.write_text(bench.fill(TEMPLATE, values))
    text, period_ns = deck(inputs, input_v)
    ngspice.run(run.compose(text, corner, run.models(inputs["kit"]), [cell]), folder / "run", name="latch")
    times, clock, data, inverse = read_waves(folder / "run" / "waves")

    # Measure the second and third decisions, each against its own clock edge
    half = corner["vdd"] / 2
    edges = crossings(times, clock, half, rising=True)
    if len(edges) != 3:
        raise TekalError(f"{folder}: {len(edges)} rising clock edges, expected 3")
    found = {}
    for edge, name, high in ((edges[1], "high", True), (edges[2], "low", False)):
        ends = edge + period_ns / 2
        moved_d = [time for time in crossings(times, data, half, rising=high) if edge < time < ends]
        moved_db = [time for time in crossings(times, inverse, half, rising=not high) if edge < time < ends]
        if not moved_d or not moved_db:
            raise TekalError(f"the latch did not decide {name} with {input_v * 1e3:g} mV within the clock phase at "
                             f"{corner['name']}; see {folder}")
        found[name] = max(moved_d[0], moved_db[0]) - edge

    # Keep the folder only when the run failed
    shutil.rmtree(folder)
    return found


def _runs(runs):
    Path(runs).mkdir(parents=True, exist_ok=True)
    return Path(runs)


def check(inputs, delay_ns):
    if delay_ns > inputs["delay_max_ns"]:
        raise TekalError(f"the latch delay {delay_ns:.4f} ns with {inputs['input_v'] * 1e3:g} mV exceeds "
                         f"{inputs['delay_max_ns']:g} ns at {inputs['corner']['name']}")


# Output

def latch_text(inputs, found, command):
    corner = inputs["corner"]
    lines = [f"# Generated by `{command}`; edit the spec and size again instead.",
             "# Dynamic latched comparator after thesis section 3.3.2, widths and lengths in um, the delay from one ngspice",
             f"# transient at {corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C.", "",
             "[targets]",
             f"delay_max_ns = {inputs['delay_max_ns']:g}",
             f"input_mv = {inputs['input_v'] * 1e3:.6g}",
             f'corner = "{corner["name"]}"',
             f"load_ff = {inputs['load_ff']:g}", "",
             "[overrides]", "notes = []"]
    for role, device in inputs["devices"].items():
        lines += ["", f"[device.{role}]", f'kind = "{device["kind"]}"', f"w_um = {device['w_um']:g}",
                  f"l_um = {device['l_um']:g}", f"ng = {device['ng']}"]
    lines += ["", "[predicted]",
              f"delay_ns = {max(found.values()):.4g}",
              f"delay_high_ns = {found['high']:.4g}",
              f"delay_low_ns = {found['low']:.4g}",
              f"input_cm_v = {inputs['input_cm_v']:.4g}",
              f"input_cm_from = {json.dumps(inputs['input_cm_from'])}",
              f"clock_mhz = {inputs['clock_hz'] / 1e6:g}",
              f'corner = "{corner["name"]}"',
              f'process = "{corner["process"]}"',
              f"vdd_v = {corner['vdd']:g}",
              f"temperature_c = {corner['temp']:g}"]
    return "\n".join(lines) + "\n"


def main(spec_path, out_path=None, limits_path=spec.LIMITS, kit=ngspice.KIT, preamp_path=Path("design/preamp.toml"),
         runs=RUNS):
    """tekal size latch: write design/latch.toml, or nothing when the latch is too slow."""
    spec_path = Path(spec_path)
    inputs = read_spec(spec_path, limits_path, kit, preamp_path)
    found = delays(inputs, inputs["devices"], inputs["input_v"], runs)
    print(f"{inputs['corner']['name']}: delay {found['high']:.3f} ns deciding high, {found['low']:.3f} ns "
          f"deciding low, with {inputs['input_v'] * 1e3:g} mV at {inputs['input_cm_v']:.3f} V common mode "
          f"(at most {inputs['delay_max_ns']:g} ns)")
    check(inputs, max(found.values()))
    command = f"tekal size latch --spec {spec_path}" + (f" --out {out_path}" if out_path else "")
    path = Path(out_path) if out_path else LATCH_DESIGN
    write(path, latch_text(inputs, found, command))
    return inputs, found
