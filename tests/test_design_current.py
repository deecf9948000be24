# Committed sizes against a fresh sizing run

from pathlib import Path

import pytest

from tekal import cli

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("cell, out", [("switch", "tgate"), ("capunit", "capunit")])
def test_committed_sizes_are_current(tmp_path, monkeypatch, cell, out):
    print(f"tekal size {cell} again must give design/{out}.toml")
    monkeypatch.chdir(ROOT)
    fresh = tmp_path / f"{out}.toml"
    assert cli.main(["size", cell, "--out", str(fresh)]) == 0

    # Skip the header line, which names the output path
    body = fresh.read_text().split("\n", 1)[1]
    assert (ROOT / "design" / f"{out}.toml").read_text().split("\n", 1)[1] == body
