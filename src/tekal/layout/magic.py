# Magic Tcl writer

import hashlib
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from tekal.errors import TekalError

KIT = "ihp-sg13g2"
GRID = 0.005
MAGIC_UNITS = 0.005


def magicrc():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise TekalError("PDK_ROOT is not set")
    path = Path(root) / KIT / "libs.tech" / "magic" / f"{KIT}.magicrc"
    if not path.is_file():
        raise TekalError(f"{path}: the kit's Magic rc file is missing")
    return path


def size_table(sizes, name):
    """One table of a sizes file, or a clear error."""
    table = sizes.get(name)
    if not isinstance(table, dict):
        raise TekalError(f"the sizes have no [{name}] table")
    return table


def dimension(table, key, least, most):
    """A device dimension in microns, checked against the generator's range."""
    value = table.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not least <= value <= most:
        raise TekalError(f"{key} = {value!r} is not a number from {least} to {most} um")
    return float(value)


CUT = 0.2
WIRE = 0.3


def snap(value):
    return round(round(value / GRID) * GRID, 4)


@dataclass(frozen=True)
class Rect:
    x1: float
    y1: float
    x2: float
    y2: float

    def __post_init__(self):
        if self.x2 < self.x1 or self.y2 < self.y1:
            raise ValueError(f"inverted rectangle {self}")

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    @property
    def cx(self):
        return (self.x1 + self.x2) / 2

    @property
    def cy(self):
        return (self.y1 + self.y2) / 2

    def moved(self, dx, dy):
        return Rect(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Rect(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        return Rect(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def contains(self, x, y):
        return self.x1 <= x <= self.x2 and self.y1 <= y <= self.y2

    def touches(self, other):
        return self.x1 <= other.x2 and other.x1 <= self.x2 and self.y1 <= other.y2 and other.y1 <= self.y2

    def tcl(self):
        return " ".join(f"{snap(value):g}" for value in (self.x1, self.y1, self.x2, self.y2))


def bounds(rects):
    """The smallest box that holds every rectangle."""
    rects = list(rects)
    if not rects:
        raise TekalError("no rectangles to bound")
    box = rects[0]
    for rect in rects[1:]:
        box = box.union(rect)
    return box


def cut(x, y, side=CUT):
    """A square via cut centred on (x, y)."""
    return Rect(x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def column(x, y1, y2, width=WIRE):
    """A vertical wire centred on x between y1 and y2, in either order."""
    return Rect(x - width / 2, min(y1, y2), x + width / 2, max(y1, y2))


def row(y, x1, x2, width=WIRE):
    """A horizontal wire centred on y between x1 and x2, in either order."""
    return Rect(min(x1, x2), y - width / 2, max(x1, x2), y + width / 2)


@dataclass
class DeviceView:
    """A generated device cell, in its own coordinates (microns)."""

    gencell: str
    parameters: str
    bbox: Rect
    layers: dict = field(default_factory=dict)
    labels: dict = field(default_factory=dict)

    def rects(self, layer):
        return self.layers.get(layer, [])

    def merged(self, layers, seed):
        """The union box of every rectangle on the layers that connects to the seed box."""
        pool = [rect for layer in layers for rect in self.rects(layer)]
        box, grown = seed, True
        taken = set()
        while grown:
            grown = False
            for index, rect in enumerate(pool):
                if index not in taken and rect.touches(box):
                    box, grown = box.union(rect), True
                    taken.add(index)
        return box

    def terminal(self, name, layers):
        """The box of a terminal on the given layers, grown from the contact under its label."""
        if name not in self.labels:
            raise TekalError(f"{self.gencell}: the generated device has no terminal {name}")
        layer, x, y = self.labels[name]
        seeds = [rect for candidate in layers for rect in self.rects(candidate) if rect.contains(x, y)]
        if not seeds:
            raise TekalError(f"{self.gencell}: terminal {name} has no {'/'.join(layers)} under its label")
        return self.merged(layers, seeds[0])


def parse_mag(text, fixed=True):
    """Read the rectangles, labels and fixed box of a Magic .mag file.

    The kit's generators give a device without its guard ring no FIXED_BBOX, so with
    fixed=False such a view takes the box around its geometry instead."""
    # A view without magscale is in lambda, 0.01 um on this kit
    scale = 0.01
    layers, labels, bbox = {}, {}, None
    layer = None
    for line in text.splitlines():
        if match := re.fullmatch(r"magscale (\d+) (\d+)", line):
            scale = 0.01 * int(match[1]) / int(match[2])
        elif match := re.fullmatch(r"<< (\w+) >>", line):
            layer = match[1]
        elif line.startswith("rect ") and layer not in (None, "checkpaint", "labels", "properties"):
            numbers = [int(word) for word in line.split()[1:5]]
            layers.setdefault(layer, []).append(Rect(*(number * scale for number in numbers)))
        elif line.startswith("rlabel "):
            words = line.split()
            labels[words[-1]] = (words[1], int(words[2]) * scale, int(words[3]) * scale)
        elif line.startswith("string FIXED_BBOX"):
            numbers = [int(word) for word in line.split()[2:6]]
            bbox = Rect(*(number * scale for number in numbers))
    if not layers:
        raise TekalError("the generated device view could not be read (no geometry)")
    if bbox is None and fixed:
        raise TekalError("the generated device view could not be read (no FIXED_BBOX)")
    if bbox is None:
        rects = [rect for layer, found in layers.items() if layer != "comment" for rect in found]
        bbox = rects[0]
        for rect in rects[1:]:
            bbox = bbox.union(rect)
    return layers, labels, bbox


def probe(gencell, parameters, cache, fixed=True):
    """Generate one device with the kit's generator in Magic and read back its geometry.

    TEKAL_DEVICE_CACHE, where set, names a folder that replaces cache, so that runs can share
    the generated devices; a device's folder is named by a hash of its call."""
    cache = os.environ.get("TEKAL_DEVICE_CACHE") or cache
    key = hashlib.sha1(f"{gencell} {parameters}".encode()).hexdigest()[:12]
    folder = Path(cache) / key
    found = sorted(folder.glob("*.mag")) if folder.is_dir() else []
    views = [path for path in found if path.name != "probe.mag"]
    if not views:
        if shutil.which("magic") is None:
            raise TekalError("magic is not on PATH")
        folder.mkdir(parents=True, exist_ok=True)
        script = folder / "probe.tcl"
        script.write_text("\n".join([
            "drc off",
            "load probe -silent",
            "box 0 0 0 0",
            f"magic::gencell sg13g2::{gencell} device {parameters}",
            "writeall force",
            "quit -noprompt",
            "",
        ]))
        done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "probe.tcl"],
                              cwd=folder, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
        (folder / "probe.log").write_text(done.stdout + done.stderr)
        views = [path for path in sorted(folder.glob("*.mag")) if path.name != "probe.mag"]
        if done.returncode != 0 or len(views) != 1:
            raise TekalError(f"Magic could not generate {gencell} {parameters}; see {folder / 'probe.log'}")
    layers, labels, bbox = parse_mag(views[0].read_text(), fixed and " guard 0" not in f" {parameters}")
    return DeviceView(gencell, parameters, bbox, layers, labels)


@dataclass
class Placed:
    """A device instance whose fixed box has its lower-left corner at (x, y)."""

    view: DeviceView
    name: str
    x: float
    y: float

    @property
    def dx(self):
        return self.x - self.view.bbox.x1

    @property
    def dy(self):
        return self.y - self.view.bbox.y1

    @property
    def bbox(self):
        return self.view.bbox.moved(self.dx, self.dy)

    def terminal(self, name, layers):
        return self.view.terminal(name, layers).moved(self.dx, self.dy)

    def rects(self, layer):
        return [rect.moved(self.dx, self.dy) for rect in self.view.rects(layer)]


class Script:
    """A Magic Tcl script that builds one cell and writes its GDS."""

    def __init__(self, cell, title):
        self.cell = cell
        self.lines = [f"# {title}", f"# Written by `tekal layout {cell}`; rerun it rather than editing this file.", "",
                      "drc off", f"load {cell} -silent"]
        self.ports = []
        self.devices = []
        self.shapes = {}
        self.labels = {}

    def comment(self, text):
        self.lines += ["", f"# {text}"]

    def place(self, view, name, x, y):
        x, y = snap(x), snap(y)
        self.lines += [f"box {x:g} {y:g} {x:g} {y:g}", f"magic::gencell sg13g2::{view.gencell} {name} {view.parameters}"]
        placed = Placed(view, name, x, y)
        self.devices.append(placed)
        return placed

    def paint(self, layer, rect):
        self.shapes.setdefault(layer, []).append(rect)
        self.lines += [f"box {rect.tcl()}", f"paint {layer}"]

    def port(self, name, layer, rect):
        self.ports.append(name)
        self.labels[name] = (layer, rect)
        self.lines += [f"box {rect.tcl()}", f"label {name} c {layer}", f"port make {len(self.ports)}"]

    def bbox(self):
        """The union of the placed devices' fixed boxes and the painted shapes."""
        boxes = [device.bbox for device in self.devices] + [rect for rects in self.shapes.values() for rect in rects]
        if not boxes:
            raise TekalError(f"{self.cell}: nothing is drawn")
        found = boxes[0]
        for box in boxes[1:]:
            found = found.union(box)
        return found

    def include(self, other):
        """Build another script's cell in this session, then return to this cell.

        A cell that the session holds already, from an earlier include or from inside
        another included cell, is not built again and keeps its name."""
        body = [line for line in other.lines[2:] if line != "drc off"]
        while body and not body[0]:
            body.pop(0)

        # The kit names a device cell by a 30-bit hash of its parameters, and a later
        # device whose hash collides would be drawn into the same cell. Prefix the
        # children with the cell's name, so that the next cell's devices start afresh.
        # Cells that an include built are left alone, so that later instances find them.
        body += ["", f"# Give the {other.cell} devices cell names of their own",
                 f"foreach child [cellname list children {other.cell}] {{",
                 "    if {![info exists tekal_included] || [lsearch -exact $tekal_included $child] < 0} {",
                 f"        cellname rename $child {other.cell}_$child",
                 "    }",
                 "}",
                 f"lappend tekal_included {other.cell}"]
        self.lines += ["", f"# Build the {other.cell} cell unless this session has it",
                       f"if {{[lsearch -exact [cellname list allcells] {other.cell}] < 0}} {{"]
        self.lines += [f"    {line}" if line else line for line in body]
        self.lines += ["}", "", f"load {self.cell} -silent"]

    def instance(self, cell, name, x, y, orientation=""):
        """Place a cell built in this session with its origin at (x, y).

        The orientation is Magic's: h mirrors x, v mirrors y and 180 mirrors both about the origin."""
        x, y = snap(x), snap(y)
        turn = f"{orientation} " if orientation else ""
        self.lines += [f"box {x:g} {y:g} {x:g} {y:g}", f"getcell {cell} {turn}child 0 0", f"identify {name}"]

    def finish(self, gds):
        self.lines += ["", "# Write the GDS", "select top cell", f"gds write {gds}", "quit -noprompt", ""]
        return "\n".join(self.lines)
