# ngspice log parser and run helper

from pathlib import Path

import pytest

from tekal import ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def read_case(name):
    return (CASES / name).read_text()


def test_recorded_switch_log_parses():
    print("reading the recorded switch bench log at ss_2v7_125c")
    found = ngspice.figures(read_case("switch_ss_2v7_125c.out"))
    print(found)
    assert set(found) == {"ron_peak_ohm", "v_peak_v", "ron_0v0_ohm", "ron_1v25_ohm", "ron_2v5_ohm",
                          "v_hold_before_v", "v_hold_after_v", "q_inj_fc"}
    assert found["ron_peak_ohm"] == pytest.approx(4389.669)
    assert found["q_inj_fc"] == pytest.approx(-0.5052)


def test_measure_tails_parse():
    print("reading the value of measure lines with at=, from=/to= and targ=/trig= tails")
    text = "\n".join(["ron_peak_ohm = 3.74e+03",
                      "ron_max            =  3.750207e+03 at=  1.710000e+00",
                      "v_avg = 1.250000e+00 from=  0.000000e+00 to=  8.000000e-09",
                      "t_delay = 1.5e-10 targ= 2.15e-09 trig= 2.0e-09",
                      "dc1.v_peak_v = 1.71",
                      "Doing analysis at TEMP = 125.000000 and TNOM = 27.000000"])
    found = ngspice.figures(text)
    print(found)
    assert found == {"ron_peak_ohm": 3740.0, "ron_max": 3750.207, "v_avg": 1.25, "t_delay": 1.5e-10, "v_peak_v": 1.71}


def test_later_line_wins():
    print("a name printed twice keeps its later value")
    assert ngspice.figures("x = 1\nx = 2\n") == {"x": 2.0}


@pytest.mark.parametrize("case, message", [
    ("switch_failed_measure.out", "ron_2v5_ohm failed"),
    ("switch_split_number.out", "not 'name = number'"),
    ("switch_truncated.out", "not 'name = number'"),
    ("switch_unknown_subckt.out", "unknown subckt"),
    ("switch_fit_no_figures.out", "no line 'name = number'"),
])
def test_bad_recorded_logs_fail(case, message):
    print(f"the recorded log {case} must fail")
    with pytest.raises(TekalError, match=message):
        ngspice.figures(read_case(case))


@pytest.mark.parametrize("text, message", [
    ("q_inj_fc = failed\n", "failed"),
    ("ron_peak_ohm = nan\n", "not 'name = number'"),
    ("ron_peak_ohm = 3.7e+03 ohm\n", "not 'name = number'"),
    ("ron_peak_ohm = 1e999\n", "not a finite number"),
    ("", "no line 'name = number'"),
])
def test_garbled_lines_fail(text, message):
    print(f"the line {text.strip()!r} must fail")
    with pytest.raises(TekalError, match=message):
        ngspice.figures(text)


def test_run_helper_holds_one_thread(tmp_path):
    print("running a resistor divider in a run folder of its own")
    deck = "divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\nlet v_mid_v = v(b)\nprint v_mid_v\n.endc\n.end\n"
    text = ngspice.run(deck, tmp_path / "run")
    assert ngspice.figures(text)["v_mid_v"] == pytest.approx(0.75)
    assert (tmp_path / "run" / ".spiceinit").read_text().rstrip().endswith("set num_threads=1")
    assert (tmp_path / "run" / "run.log").is_file()


def test_run_helper_refuses_a_used_folder(tmp_path):
    print("a run folder that holds files must be refused")
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "old.log").write_text("x = 1\n")
    with pytest.raises(TekalError, match="not empty"):
        ngspice.run("empty\n.end\n", tmp_path / "run")


def test_run_helper_fails_on_ngspice_errors(tmp_path):
    print("a deck whose subcircuit is missing must fail")
    deck = "missing cell\nX1 a 0 nosuchcell\nV1 a 0 1\n.control\nop\n.endc\n.end\n"
    with pytest.raises(TekalError, match="unknown subckt"):
        ngspice.run(deck, tmp_path / "run")


def test_run_helper_fails_without_a_kit(tmp_path, monkeypatch):
    print("a PDK_ROOT without the kit must fail")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(TekalError, match="no such file"):
        ngspice.run("divider\nV1 a 0 1\nR1 a 0 1k\n.op\n.end\n", tmp_path / "run")
