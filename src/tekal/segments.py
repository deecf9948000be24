# Comparator delay segments

import argparse
import math
import re
import sys
from pathlib import Path

from tekal import ngspice
from tekal.errors import TekalError

COLUMNS = ("clk", "op", "on", "sp", "sn", "d", "db")
MILESTONES = ("tenth", "half", "inverter", "output")
# Inner nets of the latch in the schematic and in signoff's flat extraction
NETS = {"schematic": {"op": "xdut.xlat.op", "on": "xdut.xlat.on", "sp": "xdut.xlat.sp", "sn": "xdut.xlat.sn"},
        "extracted": {"op": "xdut.xlat_op", "on": "xdut.xlat_on", "sp": "xdut.xlat_sp", "sn": "xdut.xlat_sn"}}
# The delay run is the first to move the level beyond the trip point
DELAY_RUN = re.compile(r"\s*alterparam\s+beyond\s*=")


def crossing(times, values, level, rising, start, end, last=False):
    """The first or last time in [start, end] at which values crosses level in the given direction, or None."""
    found = None
    for index in range(1, len(times)):
        if times[index] < start or times[index - 1] > end:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before >= 0 > after):
            time = times[index - 1] + (times[index] - times[index - 1]) * before / (before - after)
            if start <= time <= end:
                found = time
                if not last:
                    break
    return found


def split(waves, clock_ns, vdd, window_ns=5.0):
    """Times in ns from the clock edge near clock_ns of one decision: |OP - ON| at a tenth and at half of VDD,
    the winning inverter's output at half of VDD, and the later of D and DB at its last crossing."""
    times = waves["time"]
    if len(times) < 2:
        raise TekalError("the waveforms hold fewer than two points")
    half = vdd / 2
    start = crossing(times, waves["clk"], half, True, clock_ns - 1, clock_ns + 1)
    if start is None:
        raise TekalError(f"the clock does not rise through {half:g} V near {clock_ns:g} ns")
    end = start + window_ns
    difference = [p - n for p, n in zip(waves["op"], waves["on"])]
    spread = [abs(value) for value in difference]
    tenth = crossing(times, spread, vdd / 10, True, start, end)
    middle = crossing(times, spread, half, True, start, end)
    if tenth is None or middle is None:
        raise TekalError(f"OP and ON do not part by half of VDD within {window_ns:g} ns of the edge at {start:.3f} ns")

    # OP falling sets SP and a 1; ON falling sets SN and a 0
    index = next(i for i, time in enumerate(times) if time >= middle)
    one = difference[index] < 0
    winner = "sp" if one else "sn"
    inverter = crossing(times, waves[winner], half, True, start, end)
    d_edge = crossing(times, waves["d"], half, one, start, end, last=True)
    db_edge = crossing(times, waves["db"], half, not one, start, end, last=True)
    if inverter is None or d_edge is None or db_edge is None:
        raise TekalError(f"the inverter or the outputs do not settle within {window_ns:g} ns of the edge at {start:.3f} ns")
    output = max(d_edge, db_edge)
    loser = "sn" if one else "sp"
    loser_peak = max(value for time, value in zip(times, waves[loser]) if start <= time <= end)
    return {"decision": 1 if one else 0, "tenth": tenth - start, "half": middle - start,
            "inverter": inverter - start, "output": output - start, "loser_inverter_v": loser_peak}


def read_waves(path):
    """Columns of a wrdata file of the seven nets in COLUMNS, times and voltages as written."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file; ngspice wrote no waveforms")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    waves = {name: [] for name in ("time", *COLUMNS)}
    for number, line in enumerate(lines, 1):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            values = []
        if len(values) != 2 * len(COLUMNS) or not all(map(math.isfinite, values)):
            raise TekalError(f"{path}, line {number}: {line.strip()[:80]!r} is not {2 * len(COLUMNS)} finite numbers")
        waves["time"].append(values[0] * 1e9)
        for column, name in enumerate(COLUMNS):
            waves[name].append(values[2 * column + 1])
    if not waves["time"]:
        raise TekalError(f"{path}: no waveform lines")
    return waves


def probe_deck(text, nets):
    """The bench deck cut after its delay run, with the latch's inner nets written out."""
    lines = text.split("\n")
    marks = [index for index, line in enumerate(lines) if DELAY_RUN.match(line)]
    if not marks:
        raise TekalError("the deck never sets beyond, so it has no delay run")
    runs = [index for index in range(marks[0], len(lines)) if re.match(r"\s*tran\b", lines[index])]
    if not runs:
        raise TekalError("the deck has no transient after it sets beyond")
    ends = [index for index in range(runs[0], len(lines)) if lines[index].strip().lower() == ".endc"]
    if not ends:
        raise TekalError("the deck's control block has no .endc")
    probes = " ".join(f"v({name})" for name in ("clk", nets["op"], nets["on"], nets["sp"], nets["sn"], "d", "db"))
    return "\n".join(lines[:runs[0] + 1] + [f"wrdata segments.txt {probes}", "quit"] + lines[ends[0]:]) + "\n"


def run_folder(folder, out, view):
    """Run the delay part of a signoff run folder's comparator deck again with the inner nets written out."""
    folder, out = Path(folder), Path(out)
    deck = folder / "run.sp"
    cells = folder / "cells.spice"
    if not deck.is_file() or not cells.is_file():
        raise TekalError(f"{folder}: no run.sp and cells.spice; give a run folder of the comparator bench")
    text = probe_deck(deck.read_text(), NETS[view])
    text, count = re.subn(r"(?m)^\.include\s+cells\.spice\s*$", f".include {cells.resolve()}", text)
    if count != 1:
        raise TekalError(f"{deck}: {count} lines include cells.spice, not one")
    ngspice.run(text, out, name="segments")
    return read_waves(out / "segments.txt")


def vdd_of(text):
    found = re.search(r"^\.param vdd=([\d.]+)", text, re.M)
    if not found:
        raise TekalError("the deck sets no .param vdd")
    return float(found[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tekal.segments",
                                     description="Time the comparator's regeneration and output stage within its delay.")
    parser.add_argument("folder", help="a run folder of the comparator bench, with run.sp and cells.spice")
    parser.add_argument("--out", required=True, help="a new folder for the rerun")
    parser.add_argument("--view", choices=sorted(NETS), default="extracted")
    parser.add_argument("--first-ns", type=float, default=5.0)
    parser.add_argument("--period-ns", type=float, default=1e3 / 12)
    options = parser.parse_args(argv)
    try:
        vdd = vdd_of((Path(options.folder) / "run.sp").read_text())
        waves = run_folder(options.folder, options.out, options.view)
        for cycle in (1, 2):
            found = split(waves, options.first_ns + cycle * options.period_ns, vdd)
            print(f"decision {found['decision']}: " + ", ".join(f"{name} {found[name]:.3f} ns" for name in MILESTONES)
                  + f", losing inverter up to {found['loser_inverter_v']:.3f} V")
    except (TekalError, OSError) as error:
        print(f"tekal: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
