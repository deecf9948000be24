# CMFB layout writer

import re
import subprocess
import tomllib
from collections import Counter
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.layout import cmfb, tgate
from tekal.layout.magic import Script, magicrc, probe
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
CMFB = (ROOT / "design" / "cmfb.toml").read_text()
TGATE = (ROOT / "design" / "tgate.toml").read_text()


def run_layout(tmp_path, cmfb_text=CMFB, tgate_text=TGATE, options=()):
    design = tmp_path / "design"
    design.mkdir(exist_ok=True)
    for name, text in (("cmfb.toml", cmfb_text), ("tgate.toml", tgate_text)):
        if text is not None:
            (design / name).write_text(text)
    out = tmp_path / "layout"
    status = cli.main(["layout", "cmfb", "--design", str(design), "--out", str(out), *options])
    return status, out


def own_lines(text, cell):
    """The lines that draw the top cell itself, after the included switch cell."""
    return text[text.rindex(f"load {cell} -silent"):]


def painted(text):
    return Counter(re.findall(r"box (\S+) (\S+) (\S+) (\S+)\npaint (\w+)", text))


def test_cmfb_script_is_written_from_design(tmp_path):
    print("writing the cmfb script from design/cmfb.toml and design/tgate.toml")
    out = tmp_path / "layout"
    status = cli.main(["layout", "cmfb", "--design", str(ROOT / "design"), "--out", str(out)])
    assert status == 0
    text = (out / "cmfb.tcl").read_text()
    sizes = tomllib.loads(CMFB)

    # Four MIM capacitors at the sizes
    caps = Counter(re.findall(r"magic::gencell sg13g2::cap_cmim \w+ (w \S+ l \S+)", text))
    expected = Counter()
    for table in ("sense", "switched"):
        expected[f"w {sizes[table]['w_um']:g} l {sizes[table]['l_um']:g}"] += 2
    print(f"capacitors: {dict(caps)}")
    assert caps == expected

    # Eight tapped switches, half of them mirrored
    switches = re.findall(r"getcell (\S+) (h )?child 0 0", text)
    print(f"switch instances: {len(switches)}")
    assert len(switches) == 8 and {cell for cell, _ in switches} == {"tgate_cm"}
    assert sum(1 for _, flip in switches if flip) == 4
    assert "sg13_hv_nmos mn w 1.7 l 0.45 nf 1 guard 1" in text
    assert "label VSS c metal1" in own_lines(text, "cmfb")

    # Ports in the schematic's order
    labels = re.findall(r"label (\w+) c \w+\nport make (\d+)", own_lines(text, "cmfb"))
    print(f"ports: {' '.join(name for name, _ in labels)}")
    template = (ROOT / "cells" / "cmfb.spice.j2").read_text()
    order = re.search(r"^\.subckt cmfb (.*)$", template, re.MULTILINE)[1].split()
    assert [name for name, _ in labels] == order == cmfb.PORTS
    assert [int(index) for _, index in labels] == list(range(1, 12))
    assert "gds write ../gds/cmfb.gds" in text


def test_halves_mirror_about_the_axis(tmp_path):
    print("every shape and switch of the P half has its mirror image on the N half")
    status, out = run_layout(tmp_path)
    assert status == 0
    text = own_lines((out / "cmfb.tcl").read_text(), "cmfb")
    shapes = painted(text)
    mirrored = Counter({(f"{-float(x2):g}", y1, f"{-float(x1):g}", y2, layer): count
                        for (x1, y1, x2, y2, layer), count in shapes.items()})
    print(f"{sum(shapes.values())} painted boxes")
    assert shapes == mirrored
    places = re.findall(r"box (\S+) 0 \S+ 0\ngetcell tgate_cm (h )?child", text)
    assert sorted((float(x), bool(flip)) for x, flip in places) == sorted((-float(x), not flip) for x, flip in places)
    caps = re.findall(r"box (\S+) (\S+) \S+ \S+\nmagic::gencell sg13g2::cap_cmim \w+ (w \S+ l \S+)", text)
    widths = {size: probe("cap_cmim", size, out / "devices").bbox.width for _, _, size in caps}
    lefts = sorted((float(x), y, size) for x, y, size in caps)
    rights = sorted((round(-float(x) - widths[size], 4), y, size) for x, y, size in caps)
    assert lefts == rights


def test_size_change_redraws(tmp_path):
    print("a 10 um sense capacitor must be drawn at 10 um")
    text = CMFB.replace("[sense]\nw_um = 7.25\nl_um = 7.25", "[sense]\nw_um = 10\nl_um = 10")
    assert text != CMFB
    status, out = run_layout(tmp_path, cmfb_text=text)
    assert status == 0
    caps = re.findall(r"sg13g2::cap_cmim \w+ (w \S+ l \S+)", (out / "cmfb.tcl").read_text())
    assert Counter(caps) == Counter({"w 10 l 10": 2, "w 5.11 l 5.11": 2})


def test_tapless_variant_places_tapless_switches(tmp_path):
    print("--no-tap writes cmfb_notap.tcl with tgate_cm_notap and no VSS tap")
    status, out = run_layout(tmp_path, options=["--no-tap"])
    assert status == 0
    assert not (out / "cmfb.tcl").exists()
    text = (out / "cmfb_notap.tcl").read_text()
    assert "load cmfb_notap -silent" in text
    assert "sg13_hv_nmos mn w 1.7 l 0.45 nf 1 guard 0" in text
    assert "sg13_hv_pmos mp w 3.4 l 0.4 nf 1 guard 1" in text
    assert re.findall(r"sg13_hv_nmos \w+ .* guard (\d)", text) == ["0"]
    assert re.findall(r"getcell (\S+) ", text) == ["tgate_cm_notap"] * 8
    assert "label VSS" not in text
    labels = re.findall(r"label (\w+) c \w+\nport make", own_lines(text, "cmfb_notap"))
    print(f"ports: {' '.join(labels)}")
    assert labels == [port for port in cmfb.PORTS if port != "VSS"]
    assert "gds write ../gds/cmfb_notap.gds" in text


@pytest.mark.parametrize("case, cmfb_text, tgate_text, message", [
    ("sense side just below the kit's minimum", CMFB.replace("w_um = 7.25", "w_um = 1.99"), TGATE,
     "cmfb.toml: [sense] w_um = 1.99 is not a number from 2.0 to 30.0 um, the kit's cap_cmim range"),
    ("switched side just below the kit's minimum", CMFB.replace("l_um = 5.11", "l_um = 1.99"), TGATE,
     "cmfb.toml: [switched] l_um = 1.99 is not a number from 2.0"),
    ("sense side just above the kit's maximum", CMFB.replace("l_um = 7.25", "l_um = 30.01"), TGATE,
     "[sense] l_um = 30.01 is not a number"),
    ("switch NMOS width 0.29 um", CMFB, TGATE.replace("[common]\nw_n_um = 1.7", "[common]\nw_n_um = 0.29"),
     "tgate.toml: w_n_um = 0.29 is not a number from 0.3"),
    ("switch PMOS width 0.29 um", CMFB, TGATE.replace("[common]\nw_n_um = 1.7\nl_n_um = 0.45\nw_p_um = 3.4",
                                                      "[common]\nw_n_um = 1.7\nl_n_um = 0.45\nw_p_um = 0.29"),
     "tgate.toml: w_p_um = 0.29 is not a number from 0.3"),
    ("text side", CMFB.replace("w_um = 5.11", 'w_um = "wide"'), TGATE, "[switched] w_um = 'wide' is not a number"),
    ("no sense table", CMFB.replace("[sense]", "[senses]"), TGATE, "no [sense] table"),
    ("no common switch table", CMFB, TGATE.replace("[common]", "[commons]"), "tgate.toml: the sizes have no [common] table"),
    ("cmfb sizes missing", None, TGATE, "cmfb.toml: no such file"),
    ("tgate sizes missing", CMFB, None, "tgate.toml: no such file"),
    ("cmfb sizes not TOML", "[sense\nw_um = = 7", TGATE, "not a TOML file"),
])
def test_bad_sizes_fail_and_write_nothing(tmp_path, capsys, case, cmfb_text, tgate_text, message):
    print(f"bad sizes: {case}")
    if cmfb_text is not None and tgate_text is not None:
        assert (cmfb_text, tgate_text) != (CMFB, TGATE)
    status, out = run_layout(tmp_path, cmfb_text, tgate_text)
    error = capsys.readouterr().err
    print(f"  {error.strip()}")
    assert status == 2
    assert message in error
    assert not out.exists() or not any(out.glob("*.tcl"))


@pytest.mark.parametrize("order", ["switch first", "cmfb first"])
def test_shared_session_builds_the_switch_once(tmp_path, order):
    print(f"a session that includes tgate_cm_notap and cmfb_notap, {order}, holds one tgate_cm_notap")
    sizes = {name: read_toml(ROOT / "design" / f"{name}.toml") for name in ("cmfb", "tgate")}
    cache = tmp_path / "devices"
    parts = [tgate.build(sizes["tgate"], cache, cell="tgate_cm", tap=False), cmfb.build(sizes, cache, tap=False)]
    if order == "cmfb first":
        parts.reverse()
    top = Script("trial", "Two cells that share a switch")
    for part in parts:
        top.include(part)
    top.instance("tgate_cm_notap", "xswitch", -50, 0)
    top.instance("cmfb_notap", "xcmfb", 0, 0)
    script = top.finish("trial.gds").replace("quit -noprompt", "puts \"cells: [cellname list allcells]\"\nquit -noprompt")
    (tmp_path / "trial.tcl").write_text(script)
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc()), "trial.tcl"], cwd=tmp_path,
                          stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=120)
    cells = re.search(r"^cells: (.*)$", done.stdout, re.MULTILINE)[1].split()
    print(f"  {' '.join(sorted(cells))}")
    assert done.returncode == 0 and (tmp_path / "trial.gds").is_file()
    assert cells.count("tgate_cm_notap") == 1
    assert sum("sg13_hv_nmos" in cell for cell in cells) == 1
    assert sum("cap_cmim" in cell for cell in cells) == 2


@pytest.mark.parametrize("taken, expected", [
    ([], 1.0),
    ([1.0], 1.8),
    ([1.0, 1.8], 0.2),
    ([1.8, 1.0], 0.2),
    ([0.5], 1.3),
])
def test_drop_takes_the_nearest_clear_place(taken, expected):
    print(f"preferred 1.0 in 0..2 with {taken} taken gives {expected}")
    assert cmfb.free_x(1.0, 0.0, 2.0, taken) == pytest.approx(expected)


def test_drop_without_a_clear_place_fails():
    print("a range whose every place is within 0.8 um of a taken one is refused")
    with pytest.raises(TekalError, match="no room for a drop"):
        cmfb.free_x(1.0, 0.25, 1.75, [0.2, 1.0, 1.79])
