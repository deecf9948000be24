# Comparator bench on an ideal comparator with a known trip point

from pathlib import Path

import pytest

from tekal import bench, ngspice
from tekal.errors import TekalError

ROOT = Path(__file__).resolve().parents[1]
IDEAL = ROOT / "tests" / "cases" / "comparator_ideal.spice"
INSTANCE = "Xdut inp inn clk d db ibias pd vdd 0 comparator"


@pytest.fixture(scope="module")
def short_form(tmp_path_factory):
    """The deck that signoff runs, rendered from the bench template and the design tables."""
    folder = tmp_path_factory.mktemp("deck")
    return bench.render("comparator", folder, design=ROOT / "design", benches=ROOT / "benches",
                        spec=ROOT / "spec" / "modulator.toml").read_text()


def measure(deck, folder, **parameters):
    """Figures of the short form with the ideal comparator in place of the cells."""
    title, _, body = deck.partition("\n")
    assert body.count(INSTANCE) == 1
    given = " ".join(f"{name}={value}" for name, value in parameters.items())
    body = body.replace(INSTANCE, f"{INSTANCE} {given}")
    return ngspice.figures(ngspice.run(f"{title}\n.param vdd=3.0\n.include {IDEAL}\n{body}", folder))


@pytest.mark.parametrize("offset_mv", [3.21, -3.21, 19.3, -19.3])
def test_known_trip_point_is_found(short_form, tmp_path, offset_mv):
    found = measure(short_form, tmp_path / "run", offset=offset_mv * 1e-3)
    print(f"trip at {offset_mv:+.3f} mV: staircase {found['offset_stair_mv']:+.3f} mV, bisection "
          f"{found['offset_mv']:+.4f} mV in {found['offset_bracket_uv']:.2f} uV, DC sweep {found['offset_dc_mv']:+.4f} mV")
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=0.005)
    assert found["offset_dc_mv"] == pytest.approx(offset_mv, abs=0.005)
    assert found["offset_bracket_uv"] <= 10.0
    assert abs(found["offset_stair_mv"] - offset_mv) <= 2.5


@pytest.mark.parametrize("case, parameters", [
    ("trip above the staircase", {"offset": 21e-3}),
    ("trip below the staircase", {"offset": -21e-3}),
    ("decision of the wrong sense", {"gain": -100}),
])
def test_undecided_trip_point_fails(short_form, tmp_path, case, parameters):
    print(f"{case}: the run must fail instead of printing an offset")
    with pytest.raises(TekalError) as caught:
        measure(short_form, tmp_path / "run", **parameters)
    print(f"  failed: {str(caught.value)[:160]}")
