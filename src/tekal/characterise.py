# Bench characterisation across corners

import argparse
import concurrent.futures
import csv
import shutil
import subprocess
import sys
import time
from pathlib import Path

from tekal import ngspice
from tekal.errors import TekalError
from tekal.spec import read_toml

OUT = Path("build/characterise")
MINUTES = 30


def corners(config):
    """The corners of a signoff configuration and of the files that it includes, in order."""
    found, seen = [], set()

    def visit(path):
        path = Path(path)
        if path.resolve() in seen:
            return
        seen.add(path.resolve())
        data = read_toml(path)
        included = data.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            visit(other)
        found.extend(data.get("corner", []))

    visit(config)
    names = [corner.get("name") for corner in found]
    if not names:
        raise TekalError(f"{config} and the files that it includes name no corner")
    if len(set(names)) != len(names) or not all(isinstance(name, str) and name for name in names):
        raise TekalError(f"{config}: the corner names are not unique names")
    return found


def run_corner(config, bench, corner, folder, schematic=False):
    """(figures, seconds, fault) of one signoff sim run; fault is empty when the run printed its figures."""
    command = ["signoff", "sim", str(config), bench, "--corner", corner, "--out", str(folder)] + ["--schematic"] * schematic
    started = time.monotonic()
    try:
        done = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL, timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        return {}, time.monotonic() - started, f"signoff had not finished after {MINUTES} minutes"
    seconds = time.monotonic() - started
    output = (done.stdout + done.stderr).strip().split("\n")

    # Read the figures from the nominal run's log, which signoff keeps in a folder named by the corner
    # A row with samples leaves their runs beside it, in folders named <corner>_sample_<n>, each with figures
    runs = Path(folder, "spec", bench)
    log = runs / corner / "run.log"
    figures, fault = {}, ""
    try:
        if not log.is_file():
            raise TekalError(f"signoff left no nominal run of {bench} at {corner}: {log} is missing")
        figures = ngspice.figures(log.read_text(errors="replace"), str(log))
        # Add what the bench's post script printed, which signoff keeps beside the run's log
        post = log.with_name("post.log")
        if post.is_file():
            figures |= ngspice.figures(post.read_text(errors="replace"), str(post))
        for sample in sorted(runs.glob(f"{corner}_sample_*")):
            sample_log = sample / "run.log"
            if not sample_log.is_file():
                raise TekalError(f"the sample run {sample} holds no run.log")
            ngspice.figures(sample_log.read_text(errors="replace"), str(sample_log))
    except TekalError as error:
        figures, fault = {}, str(error)
    if done.returncode != 0:
        said = next((line for line in output if line.startswith((f"{bench} {corner}:", "SIGNOFF ERROR"))), output[-1])
        fault = f"signoff sim exited with {done.returncode}: {said.strip()[:200]}"
    return figures, seconds, fault


def run_extracted(config, bench, corner, folder, extracted, long=False):
    """(figures, seconds, fault) of one tekal run with the named cells extracted, of the short form unless long."""
    from tekal import run

    started = time.monotonic()
    try:
        found = run.run(bench, corner, minutes=MINUTES, folder=folder, config=str(config), short=not long,
                        extracted=extracted)[2]
        return found, time.monotonic() - started, ""
    except TekalError as error:
        return {}, time.monotonic() - started, str(error)


def write_tables(out, bench, rows):
    """Write <bench>.csv and <bench>.md with one row for each corner run so far."""
    names = list(dict.fromkeys(name for row in rows for name in row["figures"]))
    out.mkdir(parents=True, exist_ok=True)
    csv_path, md_path = out / f"{bench}.csv", out / f"{bench}.md"
    with open(csv_path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["corner", "process", "vdd_v", "temp_c", *names, "seconds", "status"])
        for row in rows:
            corner = row["corner"]
            writer.writerow([corner["name"], corner.get("process", ""), corner.get("vdd", ""), corner.get("temp", ""),
                             *(row["figures"].get(name, "") for name in names), f"{row['seconds']:.2f}", row["fault"] or "ok"])

    lines = [f"# Bench {bench} across corners", "", "| Corner | " + " | ".join(names) + " | Seconds | Status |",
             "|---" * (len(names) + 3) + "|"]
    for row in rows:
        values = [f"{row['figures'][name]:.5g}" if name in row["figures"] else "" for name in names]
        status = "failed" if row["fault"] else "ok"
        lines.append(f"| {row['corner']['name']} | " + " | ".join(values) + f" | {row['seconds']:.1f} | {status} |")
    failed = [row for row in rows if row["fault"]]
    if failed:
        lines += ["", "Failed runs:", ""] + [f"- {row['corner']['name']}: {row['fault'].replace('|', '/')}" for row in failed]
    md_path.write_text("\n".join(lines) + "\n")
    return csv_path, md_path


def characterise(config, bench, out=OUT, schematic=False, extracted=(), jobs=1, long=False):
    """Run the bench at every corner and return the rows in corner order; a failed corner has a fault.

    With extracted, tekal run takes those cells' extracted netlists inside the schematic of the
    bench's cell, which signoff sim can't do, and runs the long form if long is set. jobs runs
    that many corners at once."""
    if long and not extracted:
        raise TekalError("the long form runs with tekal run, so it needs the cells to take extracted")
    if not shutil.which("signoff"):
        raise TekalError("signoff is not on the PATH")
    config, out = Path(config), Path(out)
    every = corners(config)
    print(f"characterise {bench}: {len(every)} corners from {config}"
          + (f", with {', '.join(extracted)} extracted" if extracted else "") + (", the long form" if long else ""))

    # Claim each corner's folder afresh, as every run takes an empty one
    folders = [out / bench / corner["name"] for corner in every]
    for folder in folders:
        if folder.exists():
            shutil.rmtree(folder)

    def one(index):
        corner = every[index]
        if extracted:
            return run_extracted(config, bench, corner["name"], folders[index], list(extracted), long)
        return run_corner(config, bench, corner["name"], folders[index], schematic)

    rows = [None] * len(every)
    with concurrent.futures.ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        futures = {pool.submit(one, index): index for index in range(len(every))}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            index = futures[future]
            figures, seconds, fault = future.result()
            if not figures and not fault:
                fault = "the run printed no figure"
            rows[index] = {"corner": every[index], "figures": figures, "seconds": seconds, "fault": fault}
            shown = ", ".join(f"{name}={value:.5g}" for name, value in figures.items())
            print(f"[{done}/{len(every)}] {every[index]['name']}: {seconds:.1f} s, " + (f"FAILED: {fault}" if fault else shown), flush=True)
            write_tables(out, bench, [row for row in rows if row])
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tekal.characterise", description="Run a bench at every corner of a signoff configuration.")
    parser.add_argument("config")
    parser.add_argument("bench")
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--schematic", action="store_true", help="simulate the schematics even where a layout exists")
    parser.add_argument("--extracted", metavar="CELL,CELL", default="",
                        help="run the short form with tekal run, these cells extracted inside the bench cell's schematic")
    parser.add_argument("--long", action="store_true", help="with --extracted, run the long form that tekal run renders")
    parser.add_argument("--jobs", type=int, default=1, help="corners run at once")
    args = parser.parse_args(argv)
    extracted = [name for name in args.extracted.split(",") if name]
    if extracted and args.schematic:
        parser.error("--extracted and --schematic exclude each other")
    if args.long and not extracted:
        parser.error("--long needs --extracted, as signoff sim runs the short form only")
    try:
        rows = characterise(args.config, args.bench, Path(args.out), args.schematic, extracted, args.jobs, args.long)
    except TekalError as error:
        print(f"tekal: {error}", file=sys.stderr)
        return 2
    failed = [row["corner"]["name"] for row in rows if row["fault"]]
    print(f"wrote {Path(args.out) / args.bench}.csv and .md")
    if failed:
        print(f"{len(failed)} of {len(rows)} corners failed: {', '.join(failed)}")
        return 1
    print(f"all {len(rows)} corners ran")
    return 0


if __name__ == "__main__":
    sys.exit(main())
