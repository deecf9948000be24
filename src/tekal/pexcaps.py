# Net capacitance of extracted netlists

import argparse
import math
import re
import sys
from pathlib import Path
from typing import NamedTuple

from tekal.errors import TekalError

GOAL_PCT = 5.0
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
# Read a suffix as ngspice does, so a bare F is femto and 1e-15F is 1e-30 F
VALUE = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?f?", re.I)
COMMENT = re.compile(r"(?:^|\s)[$;].*$")
MULTIPLIERS = ("m", "scale")
IGNORED = ("ic",)


class Pair(NamedTuple):
    first_ff: float
    second_ff: float
    asymmetry_pct: float
    within: bool


def statements(path):
    """(line number, fields) of each statement, with continuation lines joined and comments dropped."""
    path = Path(path)
    if not path.is_file():
        raise TekalError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not any(line.strip() for line in lines):
        raise TekalError(f"{path}, line 1: the file is empty")

    # Join continuation lines onto the statement they continue
    found = []
    control = False
    for index, line in enumerate(lines, 1):
        text = COMMENT.sub("", line).strip()
        if not text or text.startswith("*"):
            continue

        # Skip control blocks, whose commands are no elements
        keyword = text.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
            continue
        if control:
            continue

        if text.startswith("+") and found:
            found[-1][1].extend(text[1:].split())
        else:
            found.append((index, text.split()))
    return found, len(lines)


def number(text, path, line):
    """The value in SI units of a SPICE number such as 3.8e-16, 41.2f or 0.5pF."""
    match = VALUE.fullmatch(text)
    if not match:
        raise TekalError(f"{path}, line {line}: the value {text!r} is not a number")
    value = float(match[1]) * SCALES.get((match[2] or "").lower(), 1.0)
    if not math.isfinite(value):
        raise TekalError(f"{path}, line {line}: the value {text!r} is not finite")
    return value


def capacitors(path):
    """(line number, first node, second node, fF) of every C element, and the file's last line number."""
    found, last = statements(path)
    elements = []
    for line, fields in found:
        if fields[0][0] not in "cC":
            continue
        if len(fields) < 4:
            raise TekalError(f"{path}, line {line}: the capacitor {fields[0]} has {len(fields)} fields, "
                             "fewer than name, two nodes and a value")
        value = number(fields[3], path, line)

        # Apply multipliers and refuse anything that changes the value otherwise
        for parameter in fields[4:]:
            key, equals, text = parameter.partition("=")
            if not equals or not text:
                raise TekalError(f"{path}, line {line}: {parameter!r} after the value of {fields[0]} is no parameter "
                                 "that gives a capacitance")
            if key.lower() in MULTIPLIERS:
                value *= number(text, path, line)
            elif key.lower() not in IGNORED:
                raise TekalError(f"{path}, line {line}: the parameter {key} of {fields[0]} changes its value, "
                                 "which is not read here")
        elements.append((line, fields[1].lower(), fields[2].lower(), value * 1e15))
    return elements, last


def canonical(net):
    """A net's name as the flat netlist spells it, lower case, with x1/n as x1_n."""
    name = str(net).strip().lower().replace("/", "_")
    if not name:
        raise TekalError("a net name is empty")
    return name


def belongs(node, net):
    return node == net or node.startswith(net + "__")


def total(elements, net, path, last):
    """The fF of the elements with one node on the net or one of its pieces."""
    touching = [value for line, first, second, value in elements if belongs(first, net) != belongs(second, net)]
    if not touching:
        raise TekalError(f"{path}, line {last}: no capacitor up to the end of the file touches the net {net}")
    return math.fsum(touching)


def net_capacitance(path, net):
    """The total capacitance in fF on a net of an extracted netlist.

    Every C element with the net, or one of the pieces NET__* that parasitics = "rc" splits it into, on exactly one
    terminal is summed. Device terminal capacitance is not counted, nor is a subcircuit capacitor such as a
    cap_cmim, nor a capacitor between two pieces of the same net. Names compare in any case."""
    elements, last = capacitors(path)
    return total(elements, canonical(net), path, last)


def asymmetry(first_ff, second_ff):
    """The larger capacitance in percent of the smaller, minus 100."""
    smaller, larger = sorted((first_ff, second_ff))
    if not smaller > 0:
        raise TekalError(f"the capacitances {first_ff:g} and {second_ff:g} fF are not both positive")
    return (larger - smaller) / smaller * 100


def pair(path, first, second, goal_pct=GOAL_PCT):
    """Both nets' capacitance in fF, their asymmetry in percent, and whether it is within the goal."""
    if isinstance(goal_pct, bool) or not isinstance(goal_pct, (int, float)) or not goal_pct >= 0 or math.isinf(goal_pct):
        raise TekalError(f"the goal {goal_pct!r} % is not a finite number, 0 or more")
    elements, last = capacitors(path)
    first_ff = total(elements, canonical(first), path, last)
    second_ff = total(elements, canonical(second), path, last)
    percent = asymmetry(first_ff, second_ff)
    return Pair(first_ff, second_ff, percent, percent <= goal_pct)


def split_pair(text):
    """The two nets of FIRST:SECOND."""
    names = text.split(":")
    if len(names) != 2 or not all(name.strip() for name in names):
        raise TekalError(f"the pair {text!r} is not FIRST:SECOND, such as OUTP:OUTN")
    return canonical(names[0]), canonical(names[1])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m tekal.pexcaps",
                                     description="Compare the wiring capacitance of net pairs in an extracted netlist.")
    parser.add_argument("netlist")
    parser.add_argument("pairs", nargs="+", metavar="FIRST:SECOND")
    parser.add_argument("--goal", type=float, default=GOAL_PCT, help="asymmetry goal in percent (default 5)")
    args = parser.parse_args(argv)

    # Read every pair before printing any figure
    try:
        nets = [split_pair(text) for text in args.pairs]
        results = [pair(args.netlist, first, second, args.goal) for first, second in nets]
    except TekalError as error:
        print(f"tekal: {error}", file=sys.stderr)
        return 2

    # Print the figures and the pairs beyond the goal
    printed = set()
    for (first, second), result in zip(nets, results):
        for net, value in ((first, result.first_ff), (second, result.second_ff)):
            if net not in printed:
                print(f"c_{net}_ff = {value:.6g}")
                printed.add(net)
        print(f"asymmetry_{first}_{second}_pct = {result.asymmetry_pct:.6g}")
    beyond = [f"{first}:{second}" for (first, second), result in zip(nets, results) if not result.within]
    if beyond:
        print(f"beyond the {args.goal:g} % goal: {', '.join(beyond)}")
    else:
        print(f"every pair is within the {args.goal:g} % goal")
    return 0


if __name__ == "__main__":
    sys.exit(main())
