# Comparator bench: offset against the DC sweep, and kickback against charge sharing

import math
import os
from pathlib import Path

import pytest

from tekal import run
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
SEEDS = range(1, 11)
AGREEMENT_MV = 0.45
EPSILON_OX = 3.9 * 8.8541878e-12

# sg13_hv_nmos model card at pre_layout = 1: oxide and overlap oxide 7.4256 nm, overlap length 63.866 nm
TOX_M = 7.4256e-9
TOXOV_M = 7.4256e-9
LOV_M = 63.866e-9


@pytest.fixture(scope="module")
def seeds(tmp_path_factory):
    """Figures of the comparator bench at typical for ten mismatch seeds, one run at a time."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    folder = tmp_path_factory.mktemp("comparator")
    # The run's default benches, cells and design folders are relative to the project's root
    here = os.getcwd()
    os.chdir(ROOT)

    def one(seed):
        return run.run("comparator", "typical", seed=seed, folder=folder / f"seed{seed}", runs=str(folder))[2]

    print(f"running the comparator bench at typical for seeds {SEEDS.start} to {SEEDS.stop - 1}")
    try:
        return {seed: one(seed) for seed in SEEDS}
    finally:
        os.chdir(here)


def test_offset_agrees_with_the_dc_sweep(seeds):
    worst = 0.0
    for seed, found in seeds.items():
        difference = found["offset_mv"] - found["offset_dc_mv"]
        worst = max(worst, abs(difference))
        print(f"seed {seed}: bisection {found['offset_mv']:+.4f} mV, DC sweep {found['offset_dc_mv']:+.4f} mV, "
              f"difference {difference:+.4f} mV")
        assert abs(difference) <= AGREEMENT_MV
        assert found["offset_bracket_uv"] <= 10.0
    print(f"largest difference {worst:.4f} mV against {AGREEMENT_MV} mV")


def test_offsets_differ_between_seeds(seeds):
    offsets = sorted(found["offset_mv"] for found in seeds.values())
    print(f"offsets from {offsets[0]:+.3f} to {offsets[-1]:+.3f} mV over {len(offsets)} seeds")
    assert offsets[-1] - offsets[0] > 1.0


def test_kickback_against_charge_sharing(seeds):
    found = seeds[SEEDS.start]
    device = read_toml(ROOT / "design" / "preamp.toml")["device"]["in1"]
    ota = read_toml(ROOT / "design" / "ota.toml")
    width, length = device["w_um"] * 1e-6, device["l_um"] * 1e-6
    c_load = (ota["predicted"]["slow"]["c_o_ff"] - ota["load"]["c_preamp_ff"]) * 1e-15
    r_closed = ota["predicted"]["slow"]["r_closed_ohm"]

    # Gate-drain overlap, and the saturated gate-source channel with its overlap
    c_overlap = EPSILON_OX * LOV_M / TOXOV_M * width
    c_gate_source = 2 / 3 * EPSILON_OX / TOX_M * width * (length - 2 * LOV_M) + c_overlap

    # Charge from the drain and the tail node into the pin, less what the source resistance drains meanwhile
    total = c_load + c_overlap + c_gate_source
    charge = c_overlap * found["kick_drain_uv"] + c_gate_source * found["kick_tail_uv"]
    tau = r_closed * total
    seconds = found["kick_time_ns"] * 1e-9
    kept = tau / seconds * (1 - math.exp(-seconds / tau))
    hand = charge / total * kept
    drain_only = c_overlap * found["kick_drain_uv"] / total
    ratio = found["kick_inp_uv"] / hand
    print(f"C_gd {c_overlap * 1e15:.2f} fF, C_gs {c_gate_source * 1e15:.1f} fF, load {c_load * 1e15:.1f} fF, "
          f"R {r_closed:.0f} ohm")
    print(f"INP moved {found['kick_inp_uv']:+.2f} uV {found['kick_time_ns']:.3f} ns after the edge, with the first stage's "
          f"drain {found['kick_drain_uv']:+.1f} uV and tail {found['kick_tail_uv']:+.1f} uV")
    print(f"hand {hand:+.2f} uV (gate-drain path alone {drain_only:+.2f} uV), simulation over hand {ratio:.3f}")
    assert 0.7 <= ratio <= 1.4
    assert found["kickback_mv"] * 1e3 >= abs(found["kick_inp_uv"]) - 1e-9
