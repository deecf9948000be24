# OTA in-band noise: the noise bench against the OTA alone

import math
import re
from pathlib import Path

import pytest

from tekal import bench, ngspice, run
from tekal.errors import TekalError
from tekal.spec import read_toml

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases"
TOLERANCE = 0.10
WHITE_HZ = 1_000_000
CUT = "* Capacitances of the held integrating phase"
DECADES = ("density_1hz_nv", "density_10hz_nv", "density_100hz_nv", "density_1khz_nv")
OTA_FIGURES = ("op_out_cm_v", "open_loop_gain", "noise_ota_input_uvrms", "white_density_nv", *DECADES)
BENCH_FIGURES = ("op_out_cm_v", "noise_ota_band_uvrms", "white_density_nv", *DECADES)

# The bench's three .noise runs fill the plots noise1 to noise6, so its in-band spectrum is noise5.
# A single-frequency run makes no integrated plot, so the one added here is noise7 alone.
BENCH_DENSITIES = f"""
* Spectrum at each decade of the band, and the density at {WHITE_HZ} Hz
setplot noise5
let density_1hz_nv = 1e9 * onoise_spectrum[0]
let density_10hz_nv = 1e9 * onoise_spectrum[20]
let density_100hz_nv = 1e9 * onoise_spectrum[40]
let density_1khz_nv = 1e9 * onoise_spectrum[60]
print density_1hz_nv density_10hz_nv density_100hz_nv density_1khz_nv
noise v(sump, sumn) vinp lin 1 {WHITE_HZ} {WHITE_HZ}
setplot noise7
let white_density_nv = 1e9 * onoise_spectrum
print white_density_nv
.endc
.end
"""


def typical():
    return run.parse_corner("typical", read_toml(ROOT / "signoff" / "modulator.limits.toml"))


def band_hz():
    converter = read_toml(ROOT / "spec" / "modulator.toml")["converter"]
    return converter["fs_hz"] / 2 / converter["osr"]


def checked(log, names, source):
    found = ngspice.figures(log, source)
    if missing := [name for name in names if name not in found]:
        raise TekalError(f"{source} printed no {', '.join(missing)}")
    return found


def ota_figures(folder, edit=None):
    """Figures of the OTA alone at typical, open loop at AC."""
    ibias_ua = read_toml(ROOT / "design" / "ota.toml")["currents"]["ibias_ua"]
    text = bench.fill(CASES / "ota_input_noise.sp.j2", dict(ibias_ua=ibias_ua, band_hz=band_hz(), white_hz=WHITE_HZ),
                      search=[BENCHES])

    # Apply a single edit to the rendered deck
    if edit:
        old, new = edit
        assert text.count(old) == 1, f"{old!r} is not in the rendered deck once"
        text = text.replace(old, new)

    deck = run.compose(text, typical(), run.models(), [ROOT / "cells" / "ota.spice"])
    return checked(ngspice.run(deck, folder), OTA_FIGURES, "the OTA run")


def noise_part(text):
    """The noise bench's deck up to its capacitance runs, with the densities added."""
    cuts = [match.start() for match in re.finditer(rf"(?m)^{re.escape(CUT)}", text)]
    if len(cuts) != 1:
        raise TekalError(f"the noise bench holds {len(cuts)} lines starting {CUT!r}, not one")
    head = text[:cuts[0]]
    runs = len(re.findall(r"(?m)^noise\s", head))
    if runs != 3:
        raise TekalError(f"the noise bench runs .noise {runs} times before its capacitance runs, not 3")
    return head + BENCH_DENSITIES


def bench_figures(folder):
    """Figures of the noise bench's .noise part at typical."""
    path = bench.render("noise", folder / "bench", design=ROOT / "design", benches=BENCHES,
                        spec=ROOT / "spec" / "modulator.toml")
    deck = run.compose(noise_part(path.read_text()), typical(), run.models(), sorted((ROOT / "cells").glob("*.spice")))
    return checked(ngspice.run(deck, folder / "run"), BENCH_FIGURES, "the noise bench run")


def band_ratio(ota_uvrms, bench_uvrms):
    """The OTA's own in-band noise over the noise bench's."""
    for name, value in (("the OTA's", ota_uvrms), ("the bench's", bench_uvrms)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TekalError(f"{name} in-band noise {value!r} uV rms is not a positive number")
    return ota_uvrms / bench_uvrms


def agrees(ota_uvrms, bench_uvrms):
    return abs(band_ratio(ota_uvrms, bench_uvrms) - 1) <= TOLERANCE


# Comparison at typical

def test_ota_alone_matches_noise_bench(tmp_path):
    print("the OTA alone, open loop at AC, against the noise bench's .noise part at typical")
    ota = ota_figures(tmp_path / "ota")
    noise = bench_figures(tmp_path / "noise")
    predicted = read_toml(ROOT / "design" / "ota.toml")["predicted"]["typical"]["noise_nv_per_rthz"]
    ratio = band_ratio(ota["noise_ota_input_uvrms"], noise["noise_ota_band_uvrms"])
    print(f"in-band OTA noise, 1 Hz to {band_hz():g} Hz: OTA alone {ota['noise_ota_input_uvrms']:.2f} uV rms "
          f"vs noise bench {noise['noise_ota_band_uvrms']:.2f}, ratio {ratio:.4f} against 1 +- {TOLERANCE}")
    print(f"outputs at {ota['op_out_cm_v']:.3f} V and {noise['op_out_cm_v']:.3f} V, "
          f"open-loop gain {ota['open_loop_gain']:.0f} at {band_hz():g} Hz")
    print("density in nV/sqrt(Hz) at 1, 10, 100 and 1000 Hz: OTA alone "
          f"{', '.join(f'{ota[name]:.0f}' for name in DECADES)}, noise bench "
          f"{', '.join(f'{noise[name]:.0f}' for name in DECADES)}")
    print(f"density at {WHITE_HZ:g} Hz: OTA alone {ota['white_density_nv']:.2f} nV/sqrt(Hz), noise bench "
          f"{noise['white_density_nv']:.2f}, design/ota.toml predicts {predicted} for the white noise")
    assert agrees(ota["noise_ota_input_uvrms"], noise["noise_ota_band_uvrms"])


# Comparison limits

@pytest.mark.parametrize("ratio, inside", [(1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False)])
def test_ratio_at_the_limit(ratio, inside):
    print(f"an in-band ratio of {ratio} must {'pass' if inside else 'fail'} against 1 +- {TOLERANCE}")
    assert agrees(26.0 * ratio, 26.0) is inside


@pytest.mark.parametrize("ota_uvrms, bench_uvrms", [(0.0, 26.0), (26.0, -1.0), (float("nan"), 26.0),
                                                   (26.0, float("inf")), (None, 26.0), ("26", 26.0), (True, 26.0)])
def test_garbled_figure_fails(ota_uvrms, bench_uvrms):
    print(f"in-band figures {ota_uvrms!r} and {bench_uvrms!r} must fail")
    with pytest.raises(TekalError, match="is not a positive number"):
        agrees(ota_uvrms, bench_uvrms)


# Decks and runs that can't give both figures

@pytest.mark.parametrize("marks", [0, 2])
def test_bench_cut_needs_one_mark(marks):
    print(f"a noise bench with {marks} lines starting {CUT!r} must fail")
    noise = "noise v(a) v1 dec 1 1 10\n" * 3
    text = f"title\n.control\n{noise}" + f"{CUT} here\nac lin 1 1k 1k\n" * marks + ".endc\n"
    with pytest.raises(TekalError, match=f"holds {marks} lines"):
        noise_part(text)


@pytest.mark.parametrize("runs", [2, 4])
def test_bench_cut_needs_three_noise_runs(runs):
    print(f"a noise bench with {runs} .noise runs before its capacitance runs must fail, as the plot names assume 3")
    text = "title\n.control\n" + "noise v(a) v1 dec 1 1 10\n" * runs + f"{CUT} here\nac lin 1 1k 1k\n.endc\n"
    with pytest.raises(TekalError, match=f"runs .noise {runs} times"):
        noise_part(text)


def test_missing_figure_fails(tmp_path):
    print("an OTA run that prints no noise_ota_input_uvrms must fail")
    with pytest.raises(TekalError, match="printed no noise_ota_input_uvrms"):
        ota_figures(tmp_path / "run", edit=("print noise_ota_input_uvrms\n", ""))


def test_ota_without_common_mode_path_fails(tmp_path):
    print("an OTA run whose control node has no DC path must fail its operating-point check")
    with pytest.raises(TekalError, match="more than 50 mV from VCM"):
        ota_figures(tmp_path / "run", edit=("Lcmc cmc cmc_dc 1e18\n", ""))
