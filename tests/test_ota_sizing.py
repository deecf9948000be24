# OTA sizing

import math
import shutil
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.sizing import ota

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "modulator.toml"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
GMID = ROOT / "design" / "gmid"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
KINDS = {"input": NMOS, "tail": NMOS, "source": PMOS, "pcascode": PMOS, "ncascode": NMOS, "sink": NMOS}


@pytest.fixture(autouse=True)
def at_root(monkeypatch):
    monkeypatch.chdir(ROOT)


def edited(tmp_path, *swaps, extra=""):
    """A copy of the spec with each old text replaced once, and extra tables appended."""
    text = SPEC.read_text()
    for old, new in swaps:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "modulator.toml"
    path.write_text(text + extra)
    return path


def sized(tmp_path, spec_path=SPEC):
    """Run the sizing into tmp_path/out and read back both files."""
    out = tmp_path / "out" / "ota.toml"
    design = ota.main(spec_path, out, LIMITS)
    return design, tomllib.loads(out.read_text()), tomllib.loads(out.with_name("cmfb.toml").read_text())


def refused(tmp_path, spec_path, words):
    """The sizing must fail with words in its message and leave no output folder."""
    out = tmp_path / "out" / "ota.toml"
    with pytest.raises(TekalError) as caught:
        ota.main(spec_path, out, LIMITS)
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
    assert not out.exists() and not out.with_name("cmfb.toml").exists()
    assert not out.parent.exists()
    return str(caught.value)


def close(label, hand, tool, rel=0.01):
    error = tool / hand - 1
    print(f"  {label}: hand {hand:.5g}, tool {tool:.5g} ({100 * error:+.3f} %)")
    assert abs(error) <= rel, label


# Table reading by hand

def csv_rows(kind, process, temp):
    lines = (GMID / f"{kind}_{process}_{temp}.csv").read_text().splitlines()
    header = lines[2].split(",")
    return [dict(zip(header, map(float, line.split(",")))) for line in lines[3:]]


def curve(rows, l_um):
    return [row for row in rows if row["l_um"] == l_um]


def between(first, second, key, value):
    weight = (value - first[key]) / (second[key] - first[key])
    return {name: first[name] + (second[name] - first[name]) * weight for name in first}


def at_gm_id(rows, l_um, gm_id):
    """Columns at a gm/ID on the falling side of the curve, linear between rows."""
    points = curve(rows, l_um)
    peak = max(range(len(points)), key=lambda index: (points[index]["gm_id_per_v"], index))
    for first, second in zip(points[peak:], points[peak + 1:]):
        if second["gm_id_per_v"] <= gm_id <= first["gm_id_per_v"]:
            return between(first, second, "gm_id_per_v", gm_id)
    raise AssertionError(f"gm/ID {gm_id} not on the curve at L = {l_um}")


def at_density(rows, l_um, density):
    """Columns at an ID/W, linear in VGS between rows as ID/W rises."""
    points = curve(rows, l_um)
    for first, second in zip(points, points[1:]):
        if first["id_ua_per_um"] <= density <= second["id_ua_per_um"]:
            return between(first, second, "id_ua_per_um", density)
    raise AssertionError(f"ID/W {density} not on the curve at L = {l_um}")


def hand_targets(spec_data, limits_data):
    """Slew rate and the OTA's share of tau from eq. 2.60 to 2.62, 2.76 and 2.83."""
    converter, swing = spec_data["converter"], spec_data["swing"]
    vdd = min(corner["vdd"] for corner in limits_data["corner"])
    high = vdd - 2 * swing["u_dsat_p_v"] - swing["u_reserve_v"]
    low = 2 * swing["u_dsat_n_v"] + swing["u_reserve_v"]
    step = min(high - converter["u_cm_v"], converter["u_cm_v"] - low)
    tau_ns = 1e9 / (2 * converter["fs_max_hz"]) / (converter["resolution_bits"] * math.log(2))
    return step / tau_ns * 1e3, (1 - spec_data["switch"]["tau_share"]) * tau_ns


def hand_load(spec_data, gate_ff):
    """Feedback factor and load in the integrating phase, eq. 2.124 with the CMFB, preamplifier and wiring."""
    unit = spec_data["capacitors"]["unit_ff"]
    c_in, c_ref, c_int = (unit * spec_data["capacitors"][f"{name}_units"] for name in ("c_in", "c_ref", "c_int"))
    c_sum = c_in + c_ref + spec_data["ota"]["c_sum_par_ff"] + gate_ff
    beta = c_int / (c_int + c_sum)
    c_o = (c_sum * c_int / (c_sum + c_int) + spec_data["cmfb"]["c_c_ff"] + spec_data["ota"]["c_preamp_ff"]
           + spec_data["ota"]["c_out_wiring_ff"])
    return beta, c_o


# Hand calculation

@pytest.mark.parametrize("corner, process, temp", [("typical", "tt", "27"), ("slow", "ss", "125")])
def test_sizes_agree_with_a_hand_calculation(tmp_path, corner, process, temp):
    print(f"hand calculation of the OTA from the spec and the {process} {temp} C tables")
    spec_data = tomllib.loads(SPEC.read_text())
    limits_data = tomllib.loads(LIMITS.read_text())
    design, written, cmfb = sized(tmp_path)
    devices = written["device"]
    predicted = written["predicted"][corner]
    slew, tau_ota = hand_targets(spec_data, limits_data)
    close("slew target V/us", slew, written["targets"]["slew_v_per_us"], 1e-3)
    close("OTA tau share ns", tau_ota, design["tau_ota_ns"], 1e-6)

    # Input width and gate capacitance at L = 1 um, gm/ID = 10
    typical = {kind: csv_rows(kind, "tt", "27") for kind in (NMOS, PMOS)}
    input_spec = spec_data["ota"]["device"]["input"]
    point = at_gm_id(typical[NMOS], input_spec["l_um"], input_spec["gm_id"])
    print(f"  table at gm/ID {input_spec['gm_id']:g}: ID/W {point['id_ua_per_um']:.4g} uA/um, "
          f"Cgg/W {point['cgg_ff_per_um']:.4g} fF/um")
    close("input width um", devices["input"]["current_ua"] / point["id_ua_per_um"], devices["input"]["w_um"])
    gate_ff = point["cgg_ff_per_um"] * devices["input"]["w_um"]

    # Load, feedback factor, slew current and tail, eq. 3.3 and 3.4
    beta, c_o = hand_load(spec_data, gate_ff)
    ibias = spec_data["ota"]["ibias_ua"]
    tail = math.ceil(2 * slew * c_o * 1e-3 / ibias) * ibias
    print(f"  C_O {c_o:.2f} fF, beta {beta:.4f}, slew current {slew * c_o * 1e-3:.2f} uA, tail {tail:g} uA")
    close("tail uA", tail, devices["tail"]["current_ua"], 0)
    assert devices["input"]["current_ua"] == tail / 2
    assert devices["source"]["current_ua"] == tail
    for role in ("pcascode", "ncascode", "sink"):
        assert devices[role]["current_ua"] == tail / 2, role
    assert 2 * c_o / (beta * tau_ota) / input_spec["gm_id"] < tail

    # Gain from each device's gm/ID and gm/gds at its own density (eq. 3.6)
    rows = {kind: csv_rows(kind, process, temp) for kind in (NMOS, PMOS)}
    gm, ro = {}, {}
    for role, kind in KINDS.items():
        device = devices[role]
        here = at_density(rows[kind], device["l_um"], device["current_ua"] / device["w_um"])
        gm[role] = here["gm_id_per_v"] * device["current_ua"] * 1e-6
        ro[role] = here["gm_gds"] / gm[role]
        if role == "input":
            gate_here = here["cgg_ff_per_um"] * device["w_um"]
    r_down = gm["ncascode"] * ro["ncascode"] * ro["sink"]
    parallel = ro["source"] * ro["input"] / (ro["source"] + ro["input"])
    r_up = gm["pcascode"] * ro["pcascode"] * parallel
    a0 = gm["input"] * r_down * r_up / (r_down + r_up)
    beta_here, c_o_here = hand_load(spec_data, gate_here)
    close("C_O fF", c_o_here, predicted["c_o_ff"])
    close("beta", beta_here, predicted["beta"])
    close("gm1 uS", gm["input"] * 1e6, predicted["gm_input_us"])
    close("A0", a0, predicted["a0"])
    close("loop gain dB", 20 * math.log10(a0 * beta_here), predicted["loop_gain_db"])
    close("tau ns", c_o_here * 1e-15 / (beta_here * gm["input"]) * 1e9, predicted["tau_ns"])
    close("slew V/us", devices["input"]["current_ua"] / c_o_here * 1e3, predicted["slew_v_per_us"])
    if corner == "typical":
        close("sizing C_O against the typical prediction", c_o, predicted["c_o_ff"])

    # CMFB refresh decay from the drawn squares
    unit = tomllib.loads((ROOT / "design" / "capunit.toml").read_text())["unit"]
    def square(side):
        return side**2 * unit["area_ff_per_um2"] + 4 * side * unit["fringe_ff_per_um"]

    drawn = {}
    for name, target in (("sense", spec_data["cmfb"]["c_c_ff"]), ("switched", spec_data["cmfb"]["c_s_ff"])):
        side = cmfb[name]["w_um"]
        assert cmfb[name]["l_um"] == side and round(side * 100) == pytest.approx(side * 100, abs=1e-6)
        drawn[name] = square(side)
        assert abs(drawn[name] - target) <= square(side + 0.01) - square(side), name
        close(f"{name} capacitor fF", drawn[name], cmfb[name]["predicted_ff"])
    close("decay per clock", (drawn["switched"] + drawn["sense"]) / drawn["sense"], cmfb["refresh"]["decay_per_clock"])


# Refresh rule

def test_switched_capacitor_at_a_quarter_passes(tmp_path):
    print("C_S = 20 fF with C_C = 80 fF sits exactly on C_S >= C_C/4 and must pass")
    spec_path = edited(tmp_path, ("c_s_ff = 40.0", "c_s_ff = 20.0"))
    _, _, cmfb = sized(tmp_path, spec_path)
    print(f"  drawn ratio {cmfb['refresh']['c_s_over_c_c']}, decay {cmfb['refresh']['decay_per_clock']}")
    assert cmfb["switched"]["target_ff"] == 20.0
    assert cmfb["refresh"]["decay_per_clock"] >= 1.25


def test_switched_capacitor_below_a_quarter_fails(tmp_path):
    print("C_S = 19.99 fF with C_C = 80 fF misses C_S >= C_C/4 and must be refused")
    spec_path = edited(tmp_path, ("c_s_ff = 40.0", "c_s_ff = 19.99"))
    message = refused(tmp_path, spec_path, "is below C_C/4 = 20 fF")
    assert "C_S = 19.99 fF" in message


def test_drawn_capacitors_keep_the_refresh_rule(tmp_path):
    print("C_S = 16 fF with C_C = 64 fF passes the rule, so the drawn pair must decay by 1.25 or more")
    spec_path = edited(tmp_path, ("c_c_ff = 80.0", "c_c_ff = 64.0"), ("c_s_ff = 40.0", "c_s_ff = 16.0"))
    _, _, cmfb = sized(tmp_path, spec_path)
    print(f"  drawn {cmfb['switched']['predicted_ff']} fF over {cmfb['sense']['predicted_ff']} fF, "
          f"decay {cmfb['refresh']['decay_per_clock']}")
    assert cmfb["refresh"]["decay_per_clock"] >= 1.25


# Slow-corner check

TAU_OTA = 2.818
INPUTS = {"loop_gain_min_db": 60.0, "slew_v_per_us": 106.5, "slow_process": "ss", "slow_temperature_c": 125}
INSIDE = {"tau_ns": TAU_OTA, "loop_gain_db": 60.0, "slew_v_per_us": 106.5}


def run_check(**slow):
    design = {"tau_ota_ns": TAU_OTA, "predicted": {"slow": {**INSIDE, **slow}}}
    ota.check(INPUTS, design)


@pytest.mark.parametrize("key, value, words", [
    ("tau_ns", TAU_OTA * (1 + 1e-6), "tau 2.818 ns exceeds the OTA's 2.818 ns"),
    ("loop_gain_db", 59.999, "loop gain 60.0 dB is below 60 dB"),
    ("slew_v_per_us", 106.499, "slew rate 106.5 V/us is below 106.5 V/us"),
])
def test_check_refuses_each_target_just_missed(key, value, words):
    print(f"slow-corner {key} = {value!r} against its target must fail alone")
    with pytest.raises(TekalError) as caught:
        run_check(**{key: value})
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
    assert str(caught.value).count(";") == 0


@pytest.mark.parametrize("slow", [
    INSIDE,
    {"tau_ns": TAU_OTA * (1 - 1e-6), "loop_gain_db": 60.001, "slew_v_per_us": 106.501},
])
def test_check_passes_just_inside(slow):
    print(f"slow-corner predictions {slow} at or just inside every target must pass")
    run_check(**slow)


def test_check_names_every_target_missed():
    print("all three targets missed at once must all be named")
    with pytest.raises(TekalError) as caught:
        run_check(tau_ns=3.0, loop_gain_db=55.0, slew_v_per_us=100.0)
    print(f"  refused: {caught.value}")
    assert str(caught.value).count(";") == 2
    assert "at ss, 125 C" in str(caught.value)


# Missing or garbled inputs

def without_ota_table():
    text = SPEC.read_text()
    return text[text.index("[ota]\n"):text.index("# Switched-capacitor CMFB")]


@pytest.mark.parametrize("label, swaps, extra, words", [
    ("no [ota] table", [(without_ota_table(), "")], "", "has no table [ota]"),
    ("no ibias_ua", [("ibias_ua = 10.0\n# Current of each bias branch", "# Current of each bias branch")], "", "has no key 'ibias_ua'"),
    ("a text for c_preamp_ff", [("c_preamp_ff = 30.0", 'c_preamp_ff = "30 fF"')], "", "is not a number"),
    ("a negative input length", [("[ota.device.input]\nl_um = 1.0", "[ota.device.input]\nl_um = -1.0")], "",
     "[ota.device.input]: l_um = -1.0 must be above 0"),
    ("no tail device", [("[ota.device.tail]\nl_um = 2.0\ngm_id = 7.0\n", "")], "", "has no table [tail]"),
    ("process nokit", [('[ota]\nprocess = "tt"', '[ota]\nprocess = "nokit"')], "", "process = 'nokit' is not one of tt, ss, ff"),
    ("slow process nokit", [('slow_process = "ss"', 'slow_process = "nokit"')], "", "slow_process = 'nokit' is not one of"),
    ("a temperature without tables", [("temperature_c = 27\nslow_process", "temperature_c = 85\nslow_process")], "", "85 C has no gm/ID tables"),
    ("an input gm/ID beyond the table", [("[ota.device.input]\nl_um = 1.0\ngm_id = 10.0",
                                          "[ota.device.input]\nl_um = 1.0\ngm_id = 40.0")], "", "gm/ID = 40.0 /V is outside"),
    ("an override without a reason", [], "\n[ota.override.input]\nw_um = 30.0\n", "needs w_um and a reason"),
    ("an override with a blank reason", [], '\n[ota.override.input]\nw_um = 30.0\nreason = "  "\n', "needs w_um and a reason"),
    ("an override without a width", [], '\n[ota.override.input]\nreason = "match the layout"\n', "has no key 'w_um'"),
    ("an override of an unknown role", [], '\n[ota.override.mirror]\nw_um = 3.0\nreason = "wider"\n', "no such device role"),
    ("a broken TOML line", [("[cmfb]", "[cmfb")], "", "not a TOML file"),
    ("no C_C", [("c_c_ff = 80.0\n", "")], "", "has no key 'c_c_ff'"),
    ("a tau share of 1", [("tau_share = 0.25", "tau_share = 1.0")], "", "leaves the OTA no settling time"),
])
def test_bad_spec_fails_and_writes_nothing(tmp_path, label, swaps, extra, words):
    print(f"a spec with {label} must fail")
    refused(tmp_path, edited(tmp_path, *swaps, extra=extra), words)


def test_override_with_a_reason_is_applied(tmp_path):
    print("a tail width set by hand with a reason lands on the grid and in the notes")
    spec_path = edited(tmp_path, extra='\n[ota.override.tail]\nw_um = 50.004\nreason = "match the layout"\n')
    _, written, _ = sized(tmp_path, spec_path)
    print(f"  {written['overrides']['notes']}")
    assert (written["device"]["tail"]["w_um"], written["device"]["tail"]["ng"]) == (50.04, 6)
    assert written["overrides"]["notes"] == ["tail: 46.95 um set to 50.04 um by hand, match the layout"]


def test_wider_input_override_is_checked_again(tmp_path):
    print("a 30 um input by hand adds gate capacitance, so the slow-corner slew must be refused")
    spec_path = edited(tmp_path, extra='\n[ota.override.input]\nw_um = 30.004\nreason = "match the layout"\n')
    refused(tmp_path, spec_path, "slew rate 106.4 V/us is below 106.5 V/us")


def test_missing_gmid_tables_fail_and_write_nothing(tmp_path, monkeypatch):
    print("a working folder without design/gmid must fail on the first table")
    work = tmp_path / "work"
    (work / "design").mkdir(parents=True)
    shutil.copy(ROOT / "design" / "capunit.toml", work / "design")
    monkeypatch.chdir(work)
    refused(tmp_path, SPEC, "no such file; run make gmid")


# Output swing

@pytest.mark.parametrize("margin, passes", [(0.39, True), (0.40, False)])
def test_output_swing_window(tmp_path, margin, passes):
    print(f"vds_margin_v = {margin} must {'keep' if passes else 'lose'} the 0.85 V to 1.65 V output swing")
    spec_path = edited(tmp_path, ("vds_margin_v = 0.15", f"vds_margin_v = {margin}"))
    if passes:
        _, written, _ = sized(tmp_path, spec_path)
        bias = written["bias"]
        print(f"  swing {bias['out_min_v']} V to {bias['out_max_v']} V")
        assert bias["out_min_v"] <= 0.85 and bias["out_max_v"] >= 1.65
    else:
        refused(tmp_path, spec_path, "does not cover 0.85 V to 1.65 V")


def test_output_swing_follows_the_budget_window(tmp_path):
    print("u_reserve_v = 0.05 V with C_in/C_int = 3/10 swings 0.65 V to 1.85 V, which 0.70 V at the bottom misses")
    spec_path = edited(tmp_path, ("u_reserve_v = 0.25", "u_reserve_v = 0.05"), ("c_in_units = 2", "c_in_units = 3"),
                       ("vds_margin_v = 0.15", "vds_margin_v = 0.25"))
    refused(tmp_path, spec_path, "output swing")


# Slow-corner sizing

def test_tail_is_sized_for_the_slow_corner(tmp_path):
    print("tau_share = 0.45 leaves the OTA 2.07 ns, which a 90 uA tail meets at ss, 125 C")
    spec_path = edited(tmp_path, ("tau_share = 0.25", "tau_share = 0.45"))
    design, _, _ = sized(tmp_path, spec_path)
    print(f"  tail {design['devices']['tail'].current_ua:g} uA, slow tau {design['predicted']['slow']['tau_ns']:.3f} ns")
    assert design["predicted"]["slow"]["tau_ns"] <= design["tau_ota_ns"]


# Written files

def test_command_writes_the_committed_sizes(tmp_path):
    print("tekal size ota again must give design/ota.toml and design/cmfb.toml")
    fresh = tmp_path / "ota.toml"
    assert cli.main(["size", "ota", "--spec", "spec/modulator.toml", "--out", str(fresh)]) == 0
    for name in ("ota.toml", "cmfb.toml"):
        first, body = (tmp_path / name).read_text().split("\n", 1)
        print(f"  {name}: {first}")
        assert first == f"# Generated by `tekal size ota --spec spec/modulator.toml --out {fresh}`; " \
                        f"edit the spec and size again instead."
        committed = (ROOT / "design" / name).read_text().split("\n", 1)
        assert committed[0].startswith("# Generated by `tekal size ota --spec ")
        assert committed[1] == body, name


# Lookup and grid

@pytest.mark.parametrize("kind, l_um", [(NMOS, 2.0), (PMOS, 1.0)])
def test_density_lookup_range(kind, l_um):
    data = ota.tables("tt", 27)[kind]
    low, high = (data.at_vgs(l_um, vgs)["id_ua_per_um"] for vgs in (0.3, 2.0))
    print(f"{kind} L = {l_um} um: ID/W {low:.4g} to {high:.4g} uA/um, inside passes, just outside fails")
    for density in (low, high, math.sqrt(low * high)):
        found = ota.by_density(data, l_um, density)
        assert found["id_ua_per_um"] == pytest.approx(density, rel=1e-6)
    middle = math.sqrt(low * high)
    hand = at_density(csv_rows(kind, "tt", "27"), l_um, middle)
    close("VGS at the middle density", hand["vgs_v"], ota.by_density(data, l_um, middle)["vgs_v"], 1e-6)
    for density in (low * (1 - 1e-6), high * (1 + 1e-6)):
        with pytest.raises(TekalError, match="lies outside the sweep"):
            ota.by_density(data, l_um, density)


@pytest.mark.parametrize("width, limit, expected", [
    (10.0, 10.0, (10.0, 1)),
    (10.01, 10.0, (10.02, 2)),
    (9.999, 10.0, (10.0, 1)),
    (26.37, 10.0, (26.37, 3)),
    (30.004, 10.0, (30.04, 4)),
    (0.001, 10.0, (0.01, 1)),
])
def test_on_grid(width, limit, expected):
    print(f"on_grid({width}, {limit}) must give {expected}")
    w_um, fingers = ota.on_grid(width, limit)
    assert (w_um, fingers) == expected
    finger = w_um / fingers
    assert finger <= limit + 1e-9
    assert finger * 100 == pytest.approx(round(finger * 100), abs=1e-6)
    assert w_um >= width


def test_on_grid_with_an_off_grid_limit():
    print("on_grid(9.994, 9.995) must keep its finger at most 9.995 um")
    w_um, fingers = ota.on_grid(9.994, 9.995)
    print(f"  {w_um} um in {fingers} fingers")
    assert w_um / fingers <= 9.995
