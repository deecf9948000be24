# Bench runs at a corner

import json
import math
import os
import re
import subprocess
import tempfile
from pathlib import Path

from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from tekal import bench, ngspice
from tekal.errors import TekalError
from tekal.spec import read_toml

PROCESSES = ("tt", "ss", "ff", "sf", "fs")
PASSIVES = {"ss": "wcs", "ff": "bcs"}
NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


def ranges(limits):
    """The supply and temperature ranges that the locked corners span."""
    corners = limits.get("corner", [])
    if not corners:
        raise TekalError("the locked limits have no corners, so they give no supply or temperature range")
    try:
        supplies = [float(corner["vdd"]) for corner in corners]
        temperatures = [float(corner["temp"]) for corner in corners]
    except (KeyError, TypeError, ValueError):
        raise TekalError("every locked corner needs vdd and temp as numbers") from None
    return (min(supplies), max(supplies)), (min(temperatures), max(temperatures))


def corner_name(process, vdd, temp):
    """A name in the style of the locked corners, such as ss_2v7_125c or tt_3v0_m40c."""
    volts = f"{vdd:g}" if "." in f"{vdd:g}" else f"{vdd:g}.0"
    degrees = f"{temp:g}".replace("-", "m").replace(".", "p")
    return f"{process}_{volts.replace('.', 'v')}_{degrees}c"


def parse_corner(text, limits):
    """{name, process, vdd, temp, res, cap, hbt, dio} of a locked corner name or of PROCESS:VDD:TEMP."""
    text = (text or "").strip()
    if not text:
        raise TekalError("no corner given; name a locked corner such as typical, or give PROCESS:VDD:TEMP such as ss:2.7:125")
    (vdd_low, vdd_high), (temp_low, temp_high) = ranges(limits)

    # Locked corner by name
    for entry in limits.get("corner", []):
        if entry.get("name") == text:
            process = entry.get("process")
            if process not in PROCESSES:
                raise TekalError(f"locked corner {text}: process {process!r} is not one of {', '.join(PROCESSES)}")
            return {"name": text, "process": process, "vdd": float(entry["vdd"]), "temp": float(entry["temp"]),
                    "res": entry.get("res", "typ"), "cap": entry.get("cap", "typ"), "hbt": entry.get("hbt", "typ"),
                    "dio": process if process in PASSIVES else "tt"}

    # PROCESS:VDD:TEMP
    fields = text.split(":")
    if len(fields) != 3:
        raise TekalError(f"corner {text!r} is neither a locked corner nor PROCESS:VDD:TEMP (such as ss:2.7:125)")
    process, vdd_text, temp_text = (field.strip() for field in fields)
    if process.lower() not in PROCESSES:
        raise TekalError(f"corner {text!r}: process {process!r} is not one of {', '.join(PROCESSES)}")
    process = process.lower()
    for what, value in (("VDD", vdd_text), ("TEMP", temp_text)):
        if not NUMBER.fullmatch(value):
            raise TekalError(f"corner {text!r}: {what} {value!r} is not a finite number")
    vdd, temp = float(vdd_text), float(temp_text)
    if not (math.isfinite(vdd) and math.isfinite(temp)):
        raise TekalError(f"corner {text!r}: VDD and TEMP must be finite numbers")

    # Ranges of the locked corners
    if not vdd_low <= vdd <= vdd_high:
        raise TekalError(f"corner {text!r}: VDD {vdd:g} V lies outside the specified {vdd_low:g} V to {vdd_high:g} V")
    if not temp_low <= temp <= temp_high:
        raise TekalError(f"corner {text!r}: TEMP {temp:g} C lies outside the specified {temp_low:g} C to {temp_high:g} C")

    passive = PASSIVES.get(process, "typ")
    return {"name": corner_name(process, vdd, temp), "process": process, "vdd": vdd, "temp": temp,
            "res": passive, "cap": passive, "hbt": passive, "dio": process if process in PASSIVES else "tt"}


def describe(corner):
    return (f"{corner['name']} ({corner['process']}, {corner['vdd']:g} V, {corner['temp']:g} C, res {corner['res']}, "
            f"cap {corner['cap']}, hbt {corner['hbt']}, dio {corner['dio']})")


def models(kit="ihp-sg13g2"):
    """The folder of the kit's ngspice models."""
    if kit != ngspice.KIT:
        raise TekalError(f"tekal run knows the {ngspice.KIT} kit only, not {kit}")
    return ngspice.kit_path("models")


def end_with_quit(deck):
    """The deck with quit as the last command of its last .control block."""
    # Only the last block gets it, as a quit in an earlier block would skip the later ones
    lines = deck.split("\n")
    ends = [index for index, line in enumerate(lines) if re.match(r"(?i)\s*\.endc\b", line)]
    if not ends:
        return deck
    commands = [line.strip() for line in lines[:ends[-1]] if line.strip() and not line.lstrip().startswith("*")]
    if commands and commands[-1].lower() == "quit":
        return deck
    return "\n".join(lines[:ends[-1]] + ["quit"] + lines[ends[-1]:])


def compose(deck, corner, folder, cells=(), seed=0):
    """The rendered deck with the kit's models, temperature, supply and cells after its title line.

    A seed above 0 takes the kit's mismatch sections, as signoff does for its samples at the typical corner."""
    title, _, body = deck.partition("\n")
    mismatch = "_mismatch" if seed else ""
    lines = [title,
             f".lib {folder}/cornerMOSlv.lib mos_{corner['process']}{mismatch}",
             f".lib {folder}/cornerMOShv.lib mos_{corner['process']}{mismatch}",
             f".lib {folder}/cornerRES.lib res_{corner['res']}{mismatch}",
             f".lib {folder}/cornerCAP.lib cap_{corner['cap']}{mismatch}",
             f".lib {folder}/cornerHBT.lib hbt_{corner['hbt']}{mismatch}",
             f".lib {folder}/cornerDIO.lib dio_{corner['dio']}",
             f".include {folder}/sg13g2_bondpad.lib",
             f".option seed={seed or 1}",
             f".temp {corner['temp']:g}",
             f".param vdd={corner['vdd']:g}"]
    lines += [f".include {Path(cell).resolve()}" for cell in cells]

    # spicelib always passes -r, and with a raw file ngspice runs the circuit again after the
    # .control block and appends resource lines to the log, so the block must end with quit.
    return end_with_quit("\n".join(lines) + "\n" + body)


def claim(bench_name, corner, folder=None, runs="build/runs", seed=0):
    """A fresh, empty run folder, created here."""
    if folder is not None:
        folder = Path(folder)
        if folder.exists() and (not folder.is_dir() or any(folder.iterdir())):
            raise TekalError(f"{folder} is not an empty folder; every run takes a folder of its own")
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    Path(runs).mkdir(parents=True, exist_ok=True)
    for number in range(1, 10000):
        folder = Path(runs, f"{bench_name}-{corner['name']}{f'-seed{seed}' if seed else ''}-{number}")
        # Claim by mkdir alone, so that two runs started together never share a folder
        try:
            folder.mkdir()
            return folder
        except FileExistsError:
            continue
    raise TekalError(f"{runs} holds 9999 runs of {bench_name} at {corner['name']}; clear it out")


def simulate(deck_path, minutes):
    """Run ngspice on the deck through spicelib, in the deck's folder, and return its exit code."""
    # Turn the LTspice-compatible mode off, as it reads '.lib file section' as '.inc'
    NGspiceSimulator.set_compatibility_mode("")

    # Set the start-up environment in this process, since spicelib passes it on as it is
    folder = deck_path.parent.resolve()
    wanted = {"PDK": ngspice.KIT, "SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    saved = {key: os.environ.get(key) for key in wanted}
    os.environ.update(wanted)
    try:
        return NGspiceSimulator.run(deck_path.resolve(), timeout=minutes * 60, cwd=folder, exe_log=True)
    except subprocess.TimeoutExpired:
        raise TekalError(f"ngspice had not finished within --minutes {minutes}; see {deck_path.with_suffix('.log')}") from None
    except SpiceSimulatorError as error:
        raise TekalError(f"spicelib can't start ngspice ({error})") from None
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value


def post(bench_name, corner, folder, minutes, config="signoff/modulator.toml"):
    """The figures of the bench's post script in its configuration, run as signoff runs it; none without one."""
    entries = [entry for entry in read_toml(config).get("bench", []) if entry.get("name") == bench_name]
    if not entries or "post" not in entries[0]:
        return {}
    environment = os.environ | {"SIGNOFF_DIR": str(folder.resolve()), "SIGNOFF_CORNER": corner["name"],
                                "SIGNOFF_PROCESS": corner["process"], "SIGNOFF_VDD": f"{corner['vdd']:g}",
                                "SIGNOFF_TEMP": f"{corner['temp']:g}", "OPENBLAS_NUM_THREADS": "1"}
    try:
        done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", entries[0]["post"]], capture_output=True, text=True,
                              env=environment, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise TekalError(f"the post script of {bench_name} had not finished within --minutes {minutes}") from None
    log = folder / "post.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).strip().split("\n")
        raise TekalError(f"the post script of {bench_name} exited with {done.returncode}: {lines[-1][:160]}; see {log}")
    return ngspice.figures(done.stdout, str(log))


def extracted_cells(names, folder="build/extracted"):
    """The extracted netlists of the named cells, which must all exist, as signoff extract writes them."""
    paths = []
    for name in names:
        path = Path(folder) / f"{name}.spice"
        if not path.is_file() or not re.search(rf"(?im)^\.subckt\s+{re.escape(name)}\s", path.read_text(errors="replace")):
            raise TekalError(f"{path}: no extracted netlist of {name}; run `signoff extract signoff/modulator.toml {name}`")
        paths.append(path)
    return paths


def run(bench_name, corner_text, kit="ihp-sg13g2", minutes=10, folder=None, benches="benches", cells="cells",
        design="design", limits="signoff/modulator.limits.toml", runs="build/runs", config="signoff/modulator.toml",
        seed=0, short=False, extracted=(), extracted_folder="build/extracted"):
    """Render, complete and run a bench at a corner; return (corner, run folder, figures).

    short=True runs the form that signoff runs. Each cell named in extracted takes its extracted
    netlist in place of its schematic, since ngspice keeps the first definition of a subcircuit."""
    model_folder = models(kit)
    included = extracted_cells(extracted, extracted_folder) + sorted(Path(cells).glob("*.spice"))
    if isinstance(minutes, bool) or not isinstance(minutes, int) or minutes < 1:
        raise TekalError(f"--minutes {minutes!r} must be a whole number of minutes, 1 or more")
    corner = parse_corner(corner_text, read_toml(limits))

    # Mismatch samples, at the typical corner only, as the locked rows take them
    if isinstance(seed, bool) or not isinstance(seed, int) or seed < 0:
        raise TekalError(f"--seed {seed!r} must be a whole number, 0 for no mismatch")
    if seed and (corner["process"], corner["res"], corner["cap"], corner["hbt"]) != ("tt", "typ", "typ", "typ"):
        raise TekalError(f"--seed runs at a tt corner with typical passives only, not at {corner['name']}")

    # Render the long form
    with tempfile.TemporaryDirectory() as scratch:
        rendered = bench.render(bench_name, scratch, design=design, benches=benches, long=not short).read_text()
    title, _, body = rendered.partition("\n")
    header, _, body = body.partition("\n")
    header = header.replace("`make benches`", f"`tekal run {bench_name} --corner {corner_text}`")
    deck = compose(f"{title}\n{body}", corner, model_folder, included, seed)
    deck = deck.replace("\n", f"\n{header}\n", 1)

    # Run in a folder of its own
    folder = claim(bench_name, corner, folder, runs, seed)
    (folder / ".spiceinit").write_text(ngspice.spiceinit())
    deck_path = folder / f"{bench_name}.sp"
    deck_path.write_text(deck)
    code = simulate(deck_path, minutes)

    # Check the log
    log = deck_path.with_suffix(".log")
    if not log.is_file():
        raise TekalError(f"ngspice wrote no log {log} (exit {code})")
    text = log.read_text(errors="replace")
    console = deck_path.with_suffix(".exe.log")
    errors = ngspice.run_errors(text) + ngspice.run_errors(console.read_text(errors="replace") if console.is_file() else "")
    if errors:
        raise TekalError(f"ngspice: {errors[0]}; see {log}")
    if code != 0:
        raise TekalError(f"ngspice exited with {code}; see {log}")
    temperatures = {float(value) for value in re.findall(rf"Doing analysis at TEMP = ({ngspice.NUMBER})", text)}
    if not temperatures:
        raise TekalError(f"ngspice ran no analysis; see {log}")
    if temperatures != {corner["temp"]}:
        raise TekalError(f"ngspice ran at {', '.join(f'{value:g}' for value in sorted(temperatures))} C, not at the corner's "
                         f"{corner['temp']:g} C; take the bench's own .temp out; see {log}")
    found = ngspice.figures(text, str(log))
    found |= post(bench_name, corner, folder, minutes, config)
    (folder / "figures.json").write_text(json.dumps({"bench": bench_name, "corner": corner, "seed": seed, "short": short,
                                                     "extracted": list(extracted), "figures": found},
                                                    indent=2) + "\n")
    return corner, folder, found


def main(bench_name, corner_text, **options):
    corner, folder, found = run(bench_name, corner_text, **options)
    print(f"{bench_name} at {describe(corner)} in {folder}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
