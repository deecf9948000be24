# Bench runs at a corner

import json
import re
import subprocess
from pathlib import Path

import pytest

from tekal import bench, cli, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
LIMITS = read_toml(ROOT / "signoff" / "modulator.limits.toml")

TINY = """Tekal tiny bench
V1 a 0 {vdd}
R1 a 0 1k
.control
op
let x = {{ 1.5 if long else 0 }}
let supply_v = v(a)
print x supply_v
.endc
.end
"""

BROKEN = """Tekal broken bench
V1 a 0 {vdd}
X1 a 0 nosuch
.control
op
print v(a)
.endc
.end
"""


# Corner parser

@pytest.mark.parametrize("text, vdd, temp", [("ss:2.7:125", 2.7, 125), ("tt:3.0:-40", 3.0, -40), ("ff:3.3:-40", 3.3, -40),
                                             ("fs:2.7:125", 2.7, 125)])
def test_corner_at_the_ends_passes(text, vdd, temp):
    print(f"corner {text} lies at the ends of 2.7 V to 3.3 V and -40 C to 125 C")
    corner = run.parse_corner(text, LIMITS)
    assert (corner["vdd"], corner["temp"]) == (vdd, temp)


@pytest.mark.parametrize("text, what", [("ss:2.69:125", "VDD 2.69"), ("ss:3.31:125", "VDD 3.31"), ("ss:2.7:-41", "TEMP -41"),
                                        ("ss:2.7:126", "TEMP 126")])
def test_corner_just_past_an_end_fails(text, what):
    print(f"corner {text} lies just outside the locked corners' range and must fail")
    with pytest.raises(TekalError, match=f"{what} .* lies outside"):
        run.parse_corner(text, LIMITS)


@pytest.mark.parametrize("text, message", [("xx:2.7:125", "process 'xx'"), ("ss:abc:125", "VDD 'abc'"),
                                           ("ss:2.7", "neither a locked corner"), ("ss:2.7:125:1", "neither a locked corner"),
                                           ("ss:nan:125", "VDD 'nan'"), ("ss:2.7:inf", "TEMP 'inf'"), ("", "no corner given"),
                                           ("ss_2v7_126c", "neither a locked corner")])
def test_garbled_corner_fails(text, message):
    print(f"corner {text!r} must fail with {message!r}")
    with pytest.raises(TekalError, match=re.escape(message)):
        run.parse_corner(text, LIMITS)


@pytest.mark.parametrize("process, passive, diode", [("ss", "wcs", "ss"), ("ff", "bcs", "ff"), ("tt", "typ", "tt"),
                                                      ("sf", "typ", "tt"), ("fs", "typ", "tt")])
def test_sections_follow_the_mos_corner(process, passive, diode):
    print(f"{process}:3.0:27 takes res, cap and hbt {passive} and dio {diode}")
    corner = run.parse_corner(f"{process}:3.0:27", LIMITS)
    assert corner == {"name": f"{process}_3v0_27c", "process": process, "vdd": 3.0, "temp": 27.0,
                      "res": passive, "cap": passive, "hbt": passive, "dio": diode}


@pytest.mark.parametrize("name, expected", [("typical", ("tt", 3.0, 27.0, "typ", "tt")),
                                            ("ss_2v7_125c", ("ss", 2.7, 125.0, "wcs", "ss")),
                                            ("ff_3v3_m40c", ("ff", 3.3, -40.0, "bcs", "ff")),
                                            ("sf_2v7_m40c", ("sf", 2.7, -40.0, "typ", "tt"))])
def test_locked_corner_by_name(name, expected):
    print(f"locked corner {name} reads as {expected}")
    corner = run.parse_corner(name, LIMITS)
    assert (corner["process"], corner["vdd"], corner["temp"], corner["res"], corner["dio"]) == expected
    assert corner["name"] == name and corner["cap"] == corner["hbt"] == corner["res"]


def test_locked_corner_keeps_its_own_passives():
    print("a locked ss corner with res bcs keeps res bcs, cap wcs")
    limits = {"corner": [{"name": "odd", "process": "ss", "vdd": 3.0, "temp": 27, "res": "bcs", "cap": "wcs"}]}
    corner = run.parse_corner("odd", limits)
    assert (corner["res"], corner["cap"], corner["hbt"], corner["dio"]) == ("bcs", "wcs", "typ", "ss")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_ranges_take_the_least_and_greatest(order):
    corners = [{"name": "a", "process": "tt", "vdd": 3.3, "temp": -40}, {"name": "b", "process": "tt", "vdd": 2.7, "temp": 125}]
    limits = {"corner": [corners[index] for index in order]}
    print(f"corners in order {order} span 2.7 V to 3.3 V and -40 C to 125 C")
    assert run.ranges(limits) == ((2.7, 3.3), (-40, 125))


def test_limits_without_corners_fail():
    print("limits without corners give no range and must fail")
    with pytest.raises(TekalError, match="no corners"):
        run.parse_corner("ss:2.7:125", {"corner": []})


# Deck composition

def compose(text, corner="ss:2.7:125", cells=()):
    return run.compose(text, run.parse_corner(corner, LIMITS), "/kit/models", cells)


@pytest.mark.parametrize("corner, process, passive, diode", [("ss:2.7:125", "ss", "wcs", "ss"), ("ff:3.3:-40", "ff", "bcs", "ff"),
                                                              ("sf:3.0:27", "sf", "typ", "tt")])
def test_deck_loads_the_corner(corner, process, passive, diode):
    print(f"the deck at {corner} loads mos_{process}, {passive} passives and dio_{diode}")
    lines = compose(TINY, corner, [Path("cells/tgate.spice")]).split("\n")
    vdd, temp = corner.split(":")[1:]
    assert lines[:13] == ["Tekal tiny bench",
                          f".lib /kit/models/cornerMOSlv.lib mos_{process}",
                          f".lib /kit/models/cornerMOShv.lib mos_{process}",
                          f".lib /kit/models/cornerRES.lib res_{passive}",
                          f".lib /kit/models/cornerCAP.lib cap_{passive}",
                          f".lib /kit/models/cornerHBT.lib hbt_{passive}",
                          f".lib /kit/models/cornerDIO.lib dio_{diode}",
                          ".include /kit/models/sg13g2_bondpad.lib",
                          ".option seed=1",
                          f".temp {float(temp):g}",
                          f".param vdd={float(vdd):g}",
                          f".include {Path('cells/tgate.spice').resolve()}",
                          "V1 a 0 {vdd}"]


def test_quit_is_added_once():
    print("a control block without quit gets exactly one, just before .endc")
    lines = compose(TINY).split("\n")
    assert lines.count("quit") == 1
    assert lines[lines.index("quit") + 1] == ".endc"


def test_quit_is_not_added_twice():
    print("a control block that ends with quit, then a comment, keeps its single quit")
    text = TINY.replace(".endc", "quit\n* done\n.endc")
    assert compose(text).split("\n").count("quit") == 1


def test_quit_goes_into_the_last_block():
    print("of two control blocks only the last gets quit")
    text = TINY.replace(".end\n", ".control\nprint x\n.endc\n.end\n")
    lines = compose(text).split("\n")
    assert lines.count("quit") == 1
    assert lines[-5:] == ["print x", "quit", ".endc", ".end", ""]


def test_deck_without_control_is_left_alone():
    print("a deck without a control block gets no quit")
    assert "quit" not in compose("Tekal plain bench\nV1 a 0 1\n.op\n.end\n")


def test_short_form_stays_the_default(tmp_path):
    print("bench.render without long renders the short form")
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "tiny.sp.j2").write_text(TINY)
    short = bench.render("tiny", tmp_path / "out", design=tmp_path, benches=benches).read_text()
    long = bench.render("tiny", tmp_path / "long", design=tmp_path, benches=benches, long=True).read_text()
    assert "let x = 0\n" in short and "let x = 1.5\n" in long
    header = "* Generated by `make benches` from benches/tiny.sp.j2 and no design tables; edit those instead."
    assert short.split("\n")[1] == header


# Runs

def say(capsys, text):
    with capsys.disabled():
        print(text)


def tekal(capsys, *arguments):
    """Exit code, stdout and stderr of a tekal command, shown as they come."""
    code = cli.main(list(arguments))
    out, err = capsys.readouterr()
    with capsys.disabled():
        print(out + err, end="")
    return code, out, err


def folders(tmp_path, template=TINY, name="tiny"):
    benches, cells, design = (tmp_path / part for part in ("benches", "cells", "design"))
    for folder in (benches, cells, design):
        folder.mkdir()
    (benches / f"{name}.sp.j2").write_text(template)
    return ["--benches", str(benches), "--cells-dir", str(cells), "--design", str(design),
            "--limits", str(ROOT / "signoff" / "modulator.limits.toml")]


def test_tiny_bench_prints_its_figures(tmp_path, capsys):
    say(capsys, "running the tiny bench at ss:2.7:125")
    code, out, _ = tekal(capsys, "run", "tiny", "--corner", "ss:2.7:125", "--folder", str(tmp_path / "run"), *folders(tmp_path))
    assert code == 0
    lines = out.split("\n")
    assert lines[0] == f"tiny at ss_2v7_125c (ss, 2.7 V, 125 C, res wcs, cap wcs, hbt wcs, dio ss) in {tmp_path / 'run'}"
    assert lines[1:] == ["x = 1.5", "supply_v = 2.7", ""]
    written = json.loads((tmp_path / "run" / "figures.json").read_text())
    assert written["figures"] == {"x": 1.5, "supply_v": 2.7}
    log = (tmp_path / "run" / "tiny.log").read_text()
    assert "Total DRAM available" not in log


def test_ngspice_error_fails(tmp_path, capsys):
    say(capsys, "a bench with an unknown subcircuit must exit non-zero with the error")
    code, _, error = tekal(capsys, "run", "broken", "--corner", "typical", "--folder", str(tmp_path / "run"),
                           *folders(tmp_path, BROKEN, "broken"))
    assert code == 2
    assert "unknown subckt: x1 a 0 nosuch" in error and str(tmp_path / "run" / "broken.log") in error


def test_bench_with_its_own_temperature_fails(tmp_path, capsys):
    say(capsys, "a bench that sets .temp 27 must fail at a 125 C corner")
    template = TINY.replace(".control", ".temp 27\n.control")
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "ss:2.7:125", "--folder", str(tmp_path / "run"),
                           *folders(tmp_path, template))
    assert code == 2 and "ran at 27 C, not at the corner's 125 C" in error


def test_failed_measure_fails(tmp_path, capsys):
    say(capsys, "a bench whose measure finds no crossing must fail")
    template = TINY.replace("op\n", "tran 1n 10n\nmeas tran t_cross when v(a)=5\n")
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "typical", "--folder", str(tmp_path / "run"),
                           *folders(tmp_path, template))
    assert code == 2 and "t_cross failed" in error


def test_timeout_fails(tmp_path, capsys, monkeypatch):
    say(capsys, "a run that outlasts --minutes 1 must fail")

    def late(*arguments, **options):
        raise subprocess.TimeoutExpired("ngspice", options["timeout"])

    monkeypatch.setattr(run.NGspiceSimulator, "run", late)
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "typical", "--minutes", "1", "--folder", str(tmp_path / "run"),
                           *folders(tmp_path))
    assert code == 2 and "had not finished within --minutes 1" in error


def test_missing_template_fails(tmp_path, capsys):
    say(capsys, "a bench without a template must fail")
    code, _, error = tekal(capsys, "run", "absent", "--corner", "typical", "--folder", str(tmp_path / "run"), *folders(tmp_path))
    assert code == 2 and "absent.sp.j2: no such bench template" in error
    assert not (tmp_path / "run").exists()


def test_other_kit_fails(tmp_path, capsys):
    say(capsys, "the kit nokit must fail")
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "typical", "--kit", "nokit", "--folder", str(tmp_path / "run"),
                           *folders(tmp_path))
    assert code == 2 and "not nokit" in error


def test_used_folder_is_refused(tmp_path, capsys):
    say(capsys, "a run folder that holds a file must be refused")
    used = tmp_path / "run"
    used.mkdir()
    (used / "tiny.log").write_text("an earlier run\n")
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "typical", "--folder", str(used), *folders(tmp_path))
    assert code == 2 and "not an empty folder" in error
    assert (used / "tiny.log").read_text() == "an earlier run\n"


@pytest.mark.parametrize("minutes", ["0", "-1"])
def test_minutes_below_one_fail(tmp_path, capsys, minutes):
    say(capsys, f"--minutes {minutes} must fail")
    code, _, error = tekal(capsys, "run", "tiny", "--corner", "typical", "--minutes", minutes, "--folder", str(tmp_path / "run"),
                           *folders(tmp_path))
    assert code == 2 and "--minutes" in error


def test_run_folders_are_numbered(tmp_path):
    print("run folders take the first free number and skip used and empty ones alike")
    corner = run.parse_corner("ss:2.7:125", LIMITS)
    first = run.claim("tiny", corner, runs=tmp_path)
    (first / "tiny.log").write_text("used\n")
    second = run.claim("tiny", corner, runs=tmp_path)
    third = run.claim("tiny", corner, runs=tmp_path)
    print(first.name, second.name, third.name)
    assert [first.name, second.name, third.name] == ["tiny-ss_2v7_125c-1", "tiny-ss_2v7_125c-2", "tiny-ss_2v7_125c-3"]


def test_switch_bench_agrees_with_signoff(tmp_path, capsys):
    say(capsys, "the switch bench at ss:2.7:125 against signoff sim at ss_2v7_125c")
    project = ["--benches", str(ROOT / "benches"), "--cells-dir", str(ROOT / "cells"), "--design", str(ROOT / "design"),
               "--limits", str(ROOT / "signoff" / "modulator.limits.toml")]
    code, out, _ = tekal(capsys, "run", "switch", "--corner", "ss:2.7:125", "--folder", str(tmp_path / "run"), *project)
    assert code == 0
    ours = float(re.search(r"^ron_peak_ohm = (\S+)$", out, re.M)[1])

    # Sign off the short form from a configuration of its own
    deck = bench.render("switch", tmp_path / "benches", design=ROOT / "design", benches=ROOT / "benches")
    config = tmp_path / "switch.toml"
    config.write_text(f'include = "{ROOT / "signoff" / "modulator.limits.toml"}"\n\n'
                      f'[library]\ncells = ["tgate"]\nschematic = "{ROOT / "cells"}/{{cell}}.spice"\n\n'
                      f'[[bench]]\nname = "switch"\ndeck = "{deck}"\ncell = "tgate"\n')
    done = subprocess.run(["signoff", "sim", str(config), "switch", "--corner", "ss_2v7_125c", "--schematic",
                           "--out", str(tmp_path / "signoff")], cwd=ROOT, capture_output=True, text=True, timeout=600)
    found = re.search(r"ron_peak_ohm=([-+.\deE]+)", done.stdout)
    assert done.returncode == 0 and found, done.stdout + done.stderr
    theirs = float(found[1])
    say(capsys, f"tekal run {ours:.1f} ohm, signoff sim {theirs:.1f} ohm, {abs(ours / theirs - 1) * 100:.3f} % apart")
    assert abs(ours / theirs - 1) < 0.005
