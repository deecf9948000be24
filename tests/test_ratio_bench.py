# Ratio bench: C_in/C_ref over whole periods, on an ideal integrator with known capacitors

import os
from pathlib import Path

import pytest

from tekal import bench, ratio, run
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "ratio_ideal.spice.j2"
C_IN_FF, C_REF_FF, C_INT_FF = 100.0, 200.0, 500.0


def bench_on(tmp_path, c_ref_p_ff=C_REF_FF, c_ref_n_ff=C_REF_FF, swapped=False):
    """The ratio bench's short form at typical on the ideal integrator with the given capacitors."""
    if not os.environ.get("PDK_ROOT"):
        pytest.fail("PDK_ROOT is not set, so the kit's models can't be found")
    cells = tmp_path / "ideal"
    cells.mkdir()
    text = bench.fill(CASE, {"c_in_ff": C_IN_FF, "c_ref_p_ff": c_ref_p_ff, "c_ref_n_ff": c_ref_n_ff,
                             "c_int_ff": C_INT_FF, "swapped": swapped})
    (cells / "integrator.spice").write_text(text)
    return run.run("ratio", "typical", folder=tmp_path / "run", short=True, benches=ROOT / "benches",
                   cells=ROOT / "cells", design=ROOT / "design", limits=ROOT / "signoff" / "modulator.limits.toml",
                   config=ROOT / "signoff" / "modulator.toml", extracted=["integrator"],
                   extracted_folder=cells)[2]


def test_known_capacitors_read_one_half(tmp_path):
    found = bench_on(tmp_path)
    print(f"C_in {C_IN_FF} fF, C_ref {C_REF_FF} fF: ratio_p {found['ratio_p']:.6f}, ratio_n {found['ratio_n']:.6f}, "
          f"ratio {found['ratio']:.6f} against {C_IN_FF / C_REF_FF} by hand; range {found['ratio_u_low_v']:.4f} V "
          f"to {found['ratio_u_high_v']:.4f} V")
    for name in ratio.NAMES:
        assert found[name] == pytest.approx(C_IN_FF / C_REF_FF, rel=1e-4)
    assert found["ratio_held"] == pytest.approx(C_IN_FF / C_REF_FF, rel=1e-4)
    assert (found["ratio_u_low_v"], found["ratio_u_high_v"]) == pytest.approx((0.5, 2.5), rel=1e-4)
    assert ratio.within(found)


@pytest.mark.parametrize("scale, inside", [(1 / 1.0012, False), (1 / 0.9988, False), (1 / 1.0008, True), (1 / 0.9992, True)])
def test_ratio_just_past_and_inside_the_tolerance(tmp_path, scale, inside):
    found = bench_on(tmp_path, C_REF_FF * scale, C_REF_FF * scale)
    hand = C_IN_FF / (C_REF_FF * scale)
    print(f"C_ref {C_REF_FF * scale:.4f} fF: ratio {found['ratio']:.6f} against {hand:.6f} by hand, "
          f"{found['ratio_error_pct']:.4f} % from 1/2")
    assert found["ratio"] == pytest.approx(hand, rel=1e-4)
    assert found["ratio_error_pct"] == pytest.approx(ratio.worst_error_pct(found)[1], rel=1e-3)
    assert ratio.within(found) is inside


@pytest.mark.parametrize("side", ["p", "n"])
def test_one_side_off_is_the_worst(tmp_path, side):
    off = C_REF_FF / 1.0015
    found = bench_on(tmp_path, off if side == "p" else C_REF_FF, off if side == "n" else C_REF_FF)
    other = "n" if side == "p" else "p"
    print(f"C_ref {off:.3f} fF on the {side.upper()} side only: ratio_{side} {found[f'ratio_{side}']:.6f}, "
          f"ratio_{other} {found[f'ratio_{other}']:.6f}, worst {found['ratio_error_pct']:.4f} %")
    assert found[f"ratio_{side}"] == pytest.approx(C_IN_FF / off, rel=1e-4)
    assert found[f"ratio_{other}"] == pytest.approx(C_IN_FF / C_REF_FF, rel=1e-4)
    assert ratio.worst_error_pct(found)[0] == f"ratio_{side}"
    assert not ratio.within(found)


def test_references_of_the_input_sign_fail(tmp_path):
    print("references swapped between the sides add charge of the input's sign, and the bench must fail")
    with pytest.raises(TekalError, match="the reference adds charge of the same sign as the input"):
        bench_on(tmp_path, swapped=True)


@pytest.mark.parametrize("figures, message", [
    ({"ratio_p": 0.5, "ratio_n": 0.5}, "ratio = None"),
    ({"ratio_p": 0.5, "ratio_n": float("nan"), "ratio": 0.5}, "ratio_n = nan"),
    ({"ratio_p": -0.5, "ratio_n": 0.5, "ratio": 0.5}, "ratio_p = -0.5"),
    ({"ratio_p": "0.5", "ratio_n": 0.5, "ratio": 0.5}, "ratio_p = '0.5'"),
])
def test_missing_or_garbled_ratio_fails(figures, message):
    print(f"{figures} must fail")
    with pytest.raises(TekalError, match=message):
        ratio.within(figures)


@pytest.mark.parametrize("first, second", [(0.4993, 0.5004), (0.5004, 0.4993)])
def test_worst_side_in_both_orders(first, second):
    figures = {"ratio_p": first, "ratio_n": second, "ratio": (first + second) / 2}
    name, pct = ratio.worst_error_pct(figures)
    print(f"ratio_p {first}, ratio_n {second}: worst {name} at {pct:.3f} %")
    assert name == ("ratio_p" if first < second else "ratio_n")
    assert pct == pytest.approx(0.14)


def test_converted_range_by_hand():
    print("r = 0.535 converts 0.467 V to 2.336 V; r = 0 fails")
    assert ratio.converted_range_v(0.535) == pytest.approx((0.46729, 2.33645), rel=1e-4)
    with pytest.raises(TekalError):
        ratio.converted_range_v(0)
