# Latch output stage on the schematic

import tomllib
from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError
from tekal.sizing import latch
from tekal.spec import limits

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
PERIOD_NS = 83.3333
FIRE_NS = 30.0
# Decisions 0, 1, 1, 0, 0: the second and fourth change the outputs, the third and fifth repeat them
SIGNS = (-1, 1, 1, -1, -1)


def deck(vdd, input_v, common_v=1.229):
    """Five decisions of the latch alone, with the input changed in the middle of each reset phase."""
    points = [(0.0, SIGNS[0])]
    for index, sign in enumerate(SIGNS[1:], 1):
        change_ns = index * PERIOD_NS - PERIOD_NS / 4
        points += [(change_ns - 0.1, SIGNS[index - 1]), (change_ns, sign)]

    def pwl(polarity):
        return " ".join(f"{time:.4f}n {common_v + polarity * sign * input_v / 2:.9g}" for time, sign in points)

    lines = [f"* Latch outputs over five decisions with {input_v * 1e3:g} mV",
             "VSUP vdd 0 {vdd}", "VPD pd 0 0",
             f"VCLK clk 0 PULSE(0 {vdd:g} {FIRE_NS}n 0.2n 0.2n {PERIOD_NS / 2 - 0.2:.4f}n {PERIOD_NS}n)",
             f"VINP inp 0 PWL({pwl(1)})", f"VINN inn 0 PWL({pwl(-1)})",
             "XLAT inp inn clk d db pd vdd 0 latch", "CD d 0 10f", "CDB db 0 10f",
             f".ic v(d)=0 v(db)={vdd:g}",
             ".control", f"tran 0.02n {len(SIGNS) * PERIOD_NS:.4f}n 0 0.05n"]

    # Lowest level of each output over the 5 ns after each edge, and the last level before the next edge
    for index in range(len(SIGNS)):
        start, end = index * PERIOD_NS + FIRE_NS, index * PERIOD_NS + FIRE_NS + 5
        lines += [f"meas tran d_low_{index} min v(d) from={start:.4f}n to={end:.4f}n",
                  f"meas tran db_low_{index} min v(db) from={start:.4f}n to={end:.4f}n",
                  f"meas tran d_end_{index} find v(d) at={(index + 1) * PERIOD_NS - 1:.4f}n",
                  f"meas tran db_end_{index} find v(db) at={(index + 1) * PERIOD_NS - 1:.4f}n",
                  f"meas tran op_low_{index} min v(xlat.op) from={start:.4f}n to={end:.4f}n",
                  f"meas tran on_low_{index} min v(xlat.on) from={start:.4f}n to={end:.4f}n",
                  f"meas tran sp_high_{index} max v(xlat.sp) from={start:.4f}n to={end:.4f}n",
                  f"meas tran sn_high_{index} max v(xlat.sn) from={start:.4f}n to={end:.4f}n"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def outputs(tmp_path, corner_name, input_v=1e-3, devices=None):
    """Lowest and final levels of D and DB, and the inner nodes' extremes, in each decision at a locked corner."""
    corner = run.parse_corner(corner_name, limits(LIMITS))
    cell = tmp_path / "latch.spice"
    cell.write_text(bench.fill(ROOT / "cells" / "latch.spice.j2", {"latch": {"device": devices or latch_devices()}}))
    text = deck(corner["vdd"], input_v).replace("{vdd}", f"{corner['vdd']:g}")
    log = ngspice.run(run.compose(text, corner, run.models(), [cell]), tmp_path / corner_name)
    found = ngspice.figures(log)
    return corner, found


def latch_devices():
    return tomllib.loads((ROOT / "design" / "latch.toml").read_text())["device"]


def held_dips(found, vdd):
    """For each decision, the output that ends high and its lowest level after the edge, in volts."""
    dips = []
    for index in range(len(SIGNS)):
        d_end, db_end = found[f"d_end_{index}"], found[f"db_end_{index}"]
        if (d_end > vdd / 2) == (db_end > vdd / 2):
            raise TekalError(f"decision {index}: D ends at {d_end:.3f} V and DB at {db_end:.3f} V")
        high = "d" if d_end > vdd / 2 else "db"
        dips.append((index, high, found[f"{high}_low_{index}"]))
    return dips


@pytest.mark.parametrize("corner_name", ["ss_2v7_125c", "sf_2v7_125c", "ff_3v3_m40c"])
def test_the_output_that_ends_high_never_falls(tmp_path, corner_name):
    print(f"five decisions of the latch alone with 1 mV at {corner_name}: the output that ends high must stay high")
    corner, found = outputs(tmp_path, corner_name)
    vdd = corner["vdd"]
    for index, high, low in held_dips(found, vdd):
        expected = "d" if SIGNS[index] > 0 else "db"
        losing = "on" if high == "d" else "op"
        inverter = "sn" if high == "d" else "sp"
        print(f"  decision {index} ({'repeated' if index in (2, 4) else 'changed'}): {high} ends high, "
              f"its lowest level {low:.3f} V; the losing node {losing} dips to {found[f'{losing}_low_{index}']:.3f} V "
              f"and its inverter rises to {found[f'{inverter}_high_{index}']:.3f} V")
        assert high == expected
        if index in (2, 4):
            assert low > 0.9 * vdd


def test_held_dips_reads_a_collapsed_output():
    print("a held output that sags to 0.2 V must read so, and outputs that both end low must fail")
    found = {}
    for index in range(len(SIGNS)):
        high = SIGNS[index] > 0
        found |= {f"d_end_{index}": 2.7 if high else 0.0, f"db_end_{index}": 0.0 if high else 2.7,
                  f"d_low_{index}": 0.2 if high else 0.0, f"db_low_{index}": 0.0 if high else 2.69}
    dips = held_dips(found, 2.7)
    print(f"  {dips}")
    assert dips[2] == (2, "d", 0.2)
    assert dips[4] == (4, "db", 2.69)
    found["d_end_3"] = 0.0
    found["db_end_3"] = 0.0
    with pytest.raises(TekalError, match="decision 3"):
        held_dips(found, 2.7)


def test_missing_measure_fails():
    print("a decision without its measures must fail, not count as held")
    with pytest.raises(KeyError):
        held_dips({"d_end_0": 0.0, "db_end_0": 2.7}, 2.7)
