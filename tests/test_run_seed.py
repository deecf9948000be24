# Mismatch seeds of tekal run

import pytest

from tekal import run
from tekal.errors import TekalError


@pytest.mark.parametrize("seed, corner, words", [
    (-1, "typical", "must be a whole number"),
    (1.5, "typical", "must be a whole number"),
    (True, "typical", "must be a whole number"),
    (3, "ss_2v7_125c", "tt corner with typical passives only"),
])
def test_bad_seed_fails_before_running(tmp_path, seed, corner, words):
    print(f"seed {seed!r} at {corner}: must fail with '{words}' and claim no run folder")
    with pytest.raises(TekalError) as caught:
        run.run("comparator", corner, seed=seed, runs=str(tmp_path / "runs"))
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
    assert not (tmp_path / "runs").exists()


def test_seed_takes_the_mismatch_sections():
    corner = {"process": "tt", "res": "typ", "cap": "typ", "hbt": "typ", "dio": "tt", "temp": 27.0, "vdd": 3.0}
    plain = run.compose("title\n.end\n", corner, "/models")
    sampled = run.compose("title\n.end\n", corner, "/models", seed=7)
    print("seed 0 keeps the plain sections and seed 1; seed 7 takes the mismatch sections and seed 7")
    assert "mos_tt\n" in plain and "_mismatch" not in plain and ".option seed=1" in plain
    assert "cornerMOShv.lib mos_tt_mismatch" in sampled and "res_typ_mismatch" in sampled and ".option seed=7" in sampled
    assert "dio_tt\n" in sampled
