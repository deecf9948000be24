# Extracted cells inside a schematic in tekal run

import json
from pathlib import Path

import pytest

from tekal import characterise, run
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = str(ROOT / "signoff" / "modulator.limits.toml")

BENCH = """Tekal divider bench
V1 a 0 {vdd}
X1 a b divider
Rload b 0 1k
.control
op
let form = {{ 1 if long else 0 }}
let current_ua = -1e6 * i(v1)
print form current_ua
.endc
.end
"""
SCHEMATIC = ".subckt divider A B\nR1 A B 1k\n.ends divider\n"
EXTRACTED = "* divider, extracted\n.subckt divider A B\nR1 A B 2k\nCw0 A B 1f\n.ends divider\n"


def project(tmp_path, extracted=EXTRACTED):
    for folder in ("benches", "cells", "design", "extracted"):
        (tmp_path / folder).mkdir()
    (tmp_path / "benches" / "divider.sp.j2").write_text(BENCH)
    (tmp_path / "cells" / "divider.spice").write_text(SCHEMATIC)
    if extracted is not None:
        (tmp_path / "extracted" / "divider.spice").write_text(extracted)
    return {"benches": str(tmp_path / "benches"), "cells": str(tmp_path / "cells"), "design": str(tmp_path / "design"),
            "limits": LIMITS, "runs": str(tmp_path / "runs"), "extracted_folder": str(tmp_path / "extracted")}


def test_schematic_alone(tmp_path):
    print("without --extracted the 1k schematic divider sets the current: 3 V over 2 kOhm")
    corner, folder, found = run.run("divider", "typical", **project(tmp_path), short=True)
    assert found["current_ua"] == pytest.approx(1500, rel=1e-3)
    assert found["form"] == 0


def test_extracted_cell_replaces_its_schematic(tmp_path):
    print("with --extracted divider the 2k extracted divider comes first and wins: 3 V over 3 kOhm")
    corner, folder, found = run.run("divider", "typical", **project(tmp_path), short=True, extracted=["divider"])
    assert found["current_ua"] == pytest.approx(1000, rel=1e-3)
    deck = (folder / "divider.sp").read_text()
    assert deck.index("extracted/divider.spice") < deck.index("cells/divider.spice")
    assert json.loads((folder / "figures.json").read_text())["extracted"] == ["divider"]


def test_long_form_stays_the_default(tmp_path):
    print("tekal run renders the long form unless --short is given")
    corner, folder, found = run.run("divider", "typical", **project(tmp_path))
    assert found["form"] == 1


@pytest.mark.parametrize("case, text", [("missing", None), ("no such subcircuit", "* empty\n.subckt other A B\n.ends other\n"),
                                        ("empty", "")])
def test_unusable_extraction_fails_before_running(tmp_path, case, text):
    print(f"extracted netlist {case}: must fail and claim no run folder")
    with pytest.raises(TekalError) as caught:
        run.run("divider", "typical", **project(tmp_path, text), short=True, extracted=["divider"])
    print(f"  refused: {caught.value}")
    assert "no extracted netlist of divider" in str(caught.value)
    assert not (tmp_path / "runs").exists()


def test_characterise_keeps_corner_order_and_reports_a_failed_corner(tmp_path, monkeypatch):
    print("two corners at once: rows come back in corner order, and a corner that fails keeps its fault")
    corners = [{"name": "typical"}, {"name": "ss_2v7_125c"}, {"name": "ff_3v3_m40c"}]
    monkeypatch.setattr(characterise, "corners", lambda config: corners)

    def fake(config, bench, corner, folder, extracted, long=False):
        if corner == "ss_2v7_125c":
            return {}, 0.1, "ngspice: timestep too small"
        return {"x": 1.0 if corner == "typical" else 2.0}, 0.1, ""

    monkeypatch.setattr(characterise, "run_extracted", fake)
    rows = characterise.characterise("config.toml", "divider", tmp_path / "out", extracted=["divider"], jobs=2)
    assert [row["corner"]["name"] for row in rows] == ["typical", "ss_2v7_125c", "ff_3v3_m40c"]
    assert [row["figures"].get("x") for row in rows] == [1.0, None, 2.0]
    assert rows[1]["fault"] == "ngspice: timestep too small"
    assert "ss_2v7_125c: ngspice: timestep too small" in (tmp_path / "out" / "divider.md").read_text()


def test_characterise_refuses_both_modes(capsys):
    print("--extracted and --schematic together are refused")
    with pytest.raises(SystemExit):
        characterise.main(["config.toml", "settle", "--schematic", "--extracted", "ota"])


@pytest.mark.parametrize("long, form", [(False, 0), (True, 1)])
def test_characterise_runs_the_form_asked_for(tmp_path, monkeypatch, long, form):
    print(f"characterise with the divider extracted and long={long} runs the {'long' if long else 'short'} form")
    paths = project(tmp_path)
    monkeypatch.setattr(characterise, "corners", lambda config: [{"name": "typical"}])
    monkeypatch.setattr(characterise.shutil, "which", lambda name: "/usr/bin/" + name)
    original = run.run

    def in_project(bench, corner, **options):
        return original(bench, corner, **(options | {key: value for key, value in paths.items() if key != "runs"}))

    monkeypatch.setattr(run, "run", in_project)
    config = tmp_path / "config.toml"
    config.write_text('[[bench]]\nname = "divider"\ndeck = "build/benches/divider.sp"\n')
    rows = characterise.characterise(config, "divider", tmp_path / "out", extracted=["divider"], long=long)
    print(f"  form {rows[0]['figures'].get('form')}, current {rows[0]['figures'].get('current_ua')} uA")
    assert rows[0]["fault"] == ""
    assert rows[0]["figures"]["form"] == form
    assert rows[0]["figures"]["current_ua"] == pytest.approx(1000, rel=1e-3)


def test_characterise_refuses_the_long_form_without_extracted(tmp_path):
    print("--long without --extracted is refused, as signoff sim runs the short form only")
    with pytest.raises(SystemExit):
        characterise.main(["config.toml", "settle", "--long"])
    with pytest.raises(TekalError, match="needs the cells to take extracted"):
        characterise.characterise("config.toml", "settle", tmp_path / "out", long=True)
