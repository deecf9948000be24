# ngspice runs and logs

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from tekal.errors import TekalError

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# A measure may follow its value with where it was taken, e.g. "at= 1.2e+00" or "from= 0 to= 1e-08".
TAIL = rf"(?:\s+(?:at|from|to|targ|trig|with)\s*=\s*{NUMBER})*"
CANDIDATE = re.compile(r"^\s*(?:[a-z]+\d+\.)?([A-Za-z_]\w*)\s*=(.*)$")
FIGURE = re.compile(rf"\s*({NUMBER}){TAIL}\s*")
FAILED_MEASURE = re.compile(r"^\s*(?:error:\s*measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
RUN_ERROR = re.compile(r"^\s*(?:(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
                       r"Timestep too small|no such command|is not a valid .* line, ignored|^\s*Undefined parameter|"
                       r"Unable to open input file|could not find a valid modelname|^Too (?:few|many) parameters for subcircuit|"
                       r"singular matrix|iteration limit reached")
KIT = "ihp-sg13g2"


def figures(text, source="the ngspice log"):
    """{name: value} of the lines 'name = number' that meas, print and echo write; a later line wins."""
    found = {}
    for number, line in enumerate(text.split("\n"), 1):
        failed = FAILED_MEASURE.match(line)
        if failed:
            raise TekalError(f"{source}, line {number}: the measure {failed[1] or failed[2]} failed ({line.strip()[:80]})")
        if re.match(r"^\s*(?:Error|ERROR|Fatal|FATAL)\b(?!\s*=)", line):
            raise TekalError(f"{source}, line {number}: {line.strip()[:120]}")
        candidate = CANDIDATE.match(line)
        if not candidate:
            continue
        name, rest = candidate[1], candidate[2]
        if rest.strip().lower() == "failed":
            raise TekalError(f"{source}, line {number}: the measure {name} failed")
        value = FIGURE.fullmatch(rest)
        if not value:
            raise TekalError(f"{source}, line {number}: {line.strip()[:80]!r} is not 'name = number'")
        if not math.isfinite(float(value[1])):
            raise TekalError(f"{source}, line {number}: {name} is not a finite number")
        found[name.lower()] = float(value[1])
    if not found:
        raise TekalError(f"{source} holds no line 'name = number'")
    return found


def run_errors(text):
    """The lines of a log that show that ngspice did not simulate the deck as written."""
    return [line.strip()[:160] for line in text.split("\n") if RUN_ERROR.search(line) and not FAILED_MEASURE.match(line)]


def kit_path(relative):
    """A path inside the kit's ngspice folder, which must exist."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TekalError("PDK_ROOT is not set, so ngspice can't find the kit")
    path = Path(root, KIT, "libs.tech/ngspice", relative)
    if not path.exists():
        raise TekalError(f"{path}: no such file or folder; is the {KIT} kit installed under PDK_ROOT?")
    return path


def spiceinit():
    """The kit's start-up file with ngspice held to one thread."""
    return kit_path(".spiceinit").read_text().rstrip("\n") + "\nset num_threads=1\n"


def standalone(deck, process, vdd, temp, cells=(), params=None):
    """The deck with the models, temperature, supply and cells that signoff would add, for a run by hand."""
    title, _, body = deck.partition("\n")
    body = re.sub(r"(?im)^\.end\s*\Z", "", body.rstrip() + "\n")
    lines = [title, f".lib cornerMOShv.lib mos_{process}", f".temp {temp}"]
    lines += [f'.include "{Path(cell).resolve()}"' for cell in cells]
    lines += [body.rstrip("\n"), f".param vdd={vdd}", *(f".param {name}={value}" for name, value in (params or {}).items())]
    lines += [".end", ""]
    return "\n".join(lines)


def run(deck, folder, name="run", minutes=5):
    """Run a deck in batch mode in a fresh folder of its own and return the log's text."""
    if not shutil.which("ngspice"):
        raise TekalError("ngspice is not on the PATH")
    folder = Path(folder)
    if folder.exists() and any(folder.iterdir()):
        raise TekalError(f"{folder} is not empty; every run takes a folder of its own")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)
    log = folder / f"{name}.log"

    # Keep the user's own start-up file out, and the kit's sourcepath in.
    environment = os.environ | {"PDK": KIT, "SPICE_USERINIT_DIR": str(folder.resolve()), "OMP_NUM_THREADS": "1"}
    with open(log, "wb") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=environment, stdin=subprocess.DEVNULL,
                                  stdout=stream, stderr=subprocess.STDOUT, timeout=minutes * 60)
        except subprocess.TimeoutExpired:
            raise TekalError(f"ngspice had not finished after {minutes} minutes; see {log}") from None
    text = log.read_text(errors="replace")

    if errors := run_errors(text):
        raise TekalError(f"ngspice: {errors[0]}; see {log}")
    if done.returncode != 0:
        raise TekalError(f"ngspice exited with {done.returncode}; see {log}")
    if "Doing analysis at TEMP" not in text:
        raise TekalError(f"ngspice ran no analysis; see {log}")
    return text
