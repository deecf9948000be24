# Preamplifier sizing

import math
import tomllib
from pathlib import Path

import pytest

from tekal import cli
from tekal.errors import TekalError
from tekal.sizing import preamp

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "spec" / "modulator.toml"
LIMITS = ROOT / "signoff" / "modulator.limits.toml"
GMID = ROOT / "design" / "gmid"
NMOS, PMOS = "sg13_hv_nmos", "sg13_hv_pmos"
# Mismatch of the kit by hand, in V um and um
VT_N, BETA_N, VT_P, BETA_P = 0.007, 0.005, 0.0045, 0.004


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
    out = tmp_path / "out" / "preamp.toml"
    design = preamp.main(spec_path, out, LIMITS)
    return design, tomllib.loads(out.read_text())


def refused(tmp_path, spec_path, words, kit="ihp-sg13g2"):
    """The sizing must fail with words in its message and leave no output folder."""
    out = tmp_path / "out" / "preamp.toml"
    with pytest.raises(TekalError) as caught:
        preamp.main(spec_path, out, LIMITS, kit=kit)
    print(f"  refused: {caught.value}")
    assert words in str(caught.value)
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


def between(first, second, key, value):
    weight = (value - first[key]) / (second[key] - first[key])
    return {name: first[name] + (second[name] - first[name]) * weight for name in first}


def at_gm_id(rows, l_um, gm_id):
    """Columns at a gm/ID on the falling side of the curve, linear between rows."""
    points = [row for row in rows if row["l_um"] == l_um]
    peak = max(range(len(points)), key=lambda index: (points[index]["gm_id_per_v"], index))
    for first, second in zip(points[peak:], points[peak + 1:]):
        if second["gm_id_per_v"] <= gm_id <= first["gm_id_per_v"]:
            return between(first, second, "gm_id_per_v", gm_id)
    raise AssertionError(f"gm/ID {gm_id} not on the curve at L = {l_um}")


def at_density(rows, l_um, density):
    """Columns at an ID/W, linear in VGS between rows as ID/W rises."""
    points = [row for row in rows if row["l_um"] == l_um]
    for first, second in zip(points, points[1:]):
        if first["id_ua_per_um"] <= density <= second["id_ua_per_um"]:
            return between(first, second, "id_ua_per_um", density)
    raise AssertionError(f"ID/W {density} not on the curve at L = {l_um}")


def pair_sigma_mv(vt, beta, gm_id, w_um, l_um):
    return math.sqrt(2) * math.sqrt(vt**2 + (beta / gm_id) ** 2) / math.sqrt(w_um * l_um) * 1e3


# Hand calculation

def test_kit_mismatch_is_the_hand_value():
    print("the kit's mismatch file must hold the values the hand calculation uses")
    path, mismatch = preamp.read_mismatch()
    print(f"  {path}: {mismatch}")
    assert mismatch[NMOS] == {"vt_v_um": VT_N, "beta_um": BETA_N}
    assert mismatch[PMOS] == {"vt_v_um": VT_P, "beta_um": BETA_P}


@pytest.mark.parametrize("corner, process, temp", [("typical", "tt", "27"), ("slow", "ss", "125")])
def test_sizes_agree_with_a_hand_calculation(tmp_path, corner, process, temp):
    print(f"hand calculation of the first stage and the chain from the {process} {temp} C tables")
    spec_data = tomllib.loads(SPEC.read_text())
    _, written = sized(tmp_path)
    devices, predicted = written["device"], written["predicted"][corner]
    side_ua = spec_data["preamp"]["tail_ua"] / 2

    # Sink current from the W/L ratio to the bias diode, sized at gm/ID 4.5 and 2 um at tt, 27 C
    bias = spec_data["preamp"]["device"]["bias"]
    bias_point = at_gm_id(csv_rows(NMOS, "tt", "27"), bias["l_um"], bias["gm_id"])
    bias_w = math.ceil(spec_data["preamp"]["ibias_ua"] / bias_point["id_ua_per_um"] / 0.01 - 1e-9) * 0.01
    sink = spec_data["preamp"]["device"]["bleed1"]
    bleed_ua = spec_data["preamp"]["ibias_ua"] * (sink["w_um"] / sink["l_um"]) / (bias_w / bias["l_um"])
    close("sink current uA", bleed_ua, predicted["bleed_ua"])
    flows = {f"in{stage}": side_ua for stage in range(1, 5)} | {f"load{stage}": side_ua for stage in range(1, 5)}
    flows["load1"] += bleed_ua

    # Input width from the chosen gm/ID at tt, 27 C, in two fingers
    choice = spec_data["preamp"]["device"]["in1"]
    point = at_gm_id(csv_rows(NMOS, "tt", "27"), choice["l_um"], choice["gm_id"])
    close("in1 width um", side_ua / point["id_ua_per_um"], devices["in1"]["w_um"])
    assert devices["in1"]["ng"] == 2

    # Stage gains, gm ratios at the drawn densities, the first load with its sink's current
    rows = {kind: csv_rows(kind, process, temp) for kind in (NMOS, PMOS)}
    here = {role: at_density(rows[devices[role]["kind"]], devices[role]["l_um"], flow / devices[role]["w_um"])
            for role, flow in flows.items()}
    gains = [here[f"in{stage}"]["gm_id_per_v"] * flows[f"in{stage}"]
             / (here[f"load{stage}"]["gm_id_per_v"] * flows[f"load{stage}"]) for stage in range(1, 5)]
    close("stage 1 gain", gains[0], predicted["stage_gains"][0])
    close("chain gain", math.prod(gains), predicted["gain"])
    with pytest.raises(AssertionError):
        close("chain gain doubled, must be caught", 2 * math.prod(gains), predicted["gain"])

    # Offset of the first pair, and of the chain with loads through 1/A, the sinks through their gm over the
    # pair's at the bias diode's gm/ID, and stages through the gain ahead
    in1, load1 = devices["in1"], devices["load1"]
    bias_here = at_density(rows[NMOS], bias["l_um"], spec_data["preamp"]["ibias_ua"] / devices["bias"]["w_um"])
    sink_mv = (pair_sigma_mv(VT_N, BETA_N, bias_here["gm_id_per_v"], sink["w_um"], sink["l_um"])
               * bias_here["gm_id_per_v"] * bleed_ua / (here["in1"]["gm_id_per_v"] * side_ua))
    pair = pair_sigma_mv(VT_N, BETA_N, here["in1"]["gm_id_per_v"], in1["w_um"], in1["l_um"])
    close("pair offset sigma mV", pair, predicted["offset_pair_mv"])
    total, ahead = 0.0, 1.0
    for stage in range(1, 5):
        pair_mv = pair_sigma_mv(VT_N, BETA_N, here[f"in{stage}"]["gm_id_per_v"], devices[f"in{stage}"]["w_um"],
                                devices[f"in{stage}"]["l_um"])
        load_mv = pair_sigma_mv(VT_P, BETA_P, here[f"load{stage}"]["gm_id_per_v"], devices[f"load{stage}"]["w_um"],
                                devices[f"load{stage}"]["l_um"]) / gains[stage - 1]
        total += (pair_mv**2 + load_mv**2 + (sink_mv**2 if stage == 1 else 0)) / ahead**2
        ahead *= gains[stage - 1]
    close("chain offset sigma mV", math.sqrt(total), predicted["offset_sigma_mv"])
    print(f"  load 1 is {load1['w_um']} / {load1['l_um']} um")

    # Stage time constants and the output common mode at the lowest supply
    wiring, latch = spec_data["preamp"]["c_wiring_ff"], spec_data["preamp"]["c_latch_ff"]
    for stage in range(1, 5):
        load = devices[f"load{stage}"]
        following = (here[f"in{stage + 1}"]["cgg_ff_per_um"] * devices[f"in{stage + 1}"]["w_um"] if stage < 4
                     else latch)
        node_ff = here[f"load{stage}"]["cgg_ff_per_um"] * load["w_um"] + following + wiring
        close(f"stage {stage} tau ns", node_ff / (here[f"load{stage}"]["gm_id_per_v"] * flows[f"load{stage}"]),
              predicted["stage_tau_ns"][stage - 1])
    close("output common mode V", 2.7 - here["load4"]["vgs_v"], predicted["out_cm_v"], 1e-3)
    close("supply uA", 50 + 2 * bleed_ua, predicted["supply_ua"], 1e-6)


def test_settled_fraction_against_closed_forms():
    print("the chain's step response must match partial fractions for distinct poles and Erlang for equal ones")
    poles = [1 / 3.0, 1 / 1.9, 1 / 1.5, 1 / 1.2]
    hand = 1.0
    for index, pole in enumerate(poles):
        weight = math.prod(other / (other - pole) for other in poles if other != pole)
        hand -= weight * math.exp(-pole * 30)
    close("distinct poles at 30 ns", hand, preamp.settled_fraction(poles, 30), 1e-9)
    x = 30 / 2.0
    erlang = 1 - math.exp(-x) * sum(x**k / math.factorial(k) for k in range(4))
    close("four equal poles at 30 ns", erlang, preamp.settled_fraction([0.5] * 4, 30), 1e-9)


# Limits just passed and just missed

def loads_at(gm_id):
    text = SPEC.read_text()
    for stage in range(1, 5):
        old = f"[preamp.device.load{stage}]\nl_um = 1.5\ngm_id = 2.6"
        assert text.count(old) == 1
        text = text.replace(old, f"[preamp.device.load{stage}]\nl_um = 1.5\ngm_id = {gm_id}")
    return text


@pytest.mark.parametrize("gm_id, passes", [(3.19, True), (3.2, False)])
def test_gain_at_the_budget(tmp_path, gm_id, passes):
    print(f"every load at gm/ID {gm_id} puts the typical gain just {'above' if passes else 'below'} the budget's 81.92")
    spec_path = tmp_path / "modulator.toml"
    spec_path.write_text(loads_at(gm_id))
    if passes:
        design, _ = sized(tmp_path, spec_path)
        print(f"  gain {design['predicted']['typical']['gain']:.2f}")
        assert 81.92 <= design["predicted"]["typical"]["gain"] < 83
    else:
        message = refused(tmp_path, spec_path, "gain 81.59 is below 81.92 at tt, 27 C")
        assert message.count(";") == 0


@pytest.mark.parametrize("width, passes", [(4.36, True), (4.34, False)])
def test_input_pair_offset_at_its_share(tmp_path, width, passes):
    print(f"an in1 of {width} um by hand puts the pair's offset just {'inside' if passes else 'over'} 0.75 x 4.5 mV")
    extra = f'\n[preamp.override.in1]\nw_um = {width}\nreason = "smaller pair for the test"\n'

    # Give the second pair a 2 um gate, so that the chain keeps inside 4.5 mV and the pair's own share binds
    spec_path = edited(tmp_path, ("[preamp.device.in2]\nl_um = 1.0", "[preamp.device.in2]\nl_um = 2.0"), extra=extra)
    if passes:
        design, written = sized(tmp_path, spec_path)
        print(f"  pair {design['predicted']['slow']['offset_pair_mv']:.4f} mV, notes {written['overrides']['notes']}")
        assert design["predicted"]["slow"]["offset_pair_mv"] <= 3.375
        assert written["overrides"]["notes"] == [f"in1: 9.74 um set to {width:g} um by hand, smaller pair for the test"]
    else:
        refused(tmp_path, spec_path, "input pair offset sigma 3.3797 mV exceeds 0.75 x 4.5 mV = 3.3750 mV at ss, 125 C")


@pytest.mark.parametrize("width, passes", [(4.92, True), (4.90, False)])
def test_chain_offset_at_the_limit(tmp_path, width, passes):
    print(f"an in1 of {width} um by hand puts the chain's offset just {'inside' if passes else 'over'} 4.5 mV")
    extra = f'\n[preamp.override.in1]\nw_um = {width}\nreason = "smaller pair for the test"\n'
    spec_path = edited(tmp_path, extra=extra)
    if passes:
        design, _ = sized(tmp_path, spec_path)
        print(f"  chain {design['predicted']['typical']['offset_sigma_mv']:.4f} mV at tt, 27 C")
        assert 4.45 < design["predicted"]["typical"]["offset_sigma_mv"] <= 4.5
    else:
        refused(tmp_path, spec_path, "offset sigma 4.5069 mV exceeds 4.5 mV at tt, 27 C")


@pytest.mark.parametrize("wiring, passes", [(18.7, True), (18.75, False)])
def test_settling_at_the_window(tmp_path, wiring, passes):
    print(f"{wiring} fF of wiring a node puts the slow settled fraction just {'above' if passes else 'below'} 0.99")
    spec_path = edited(tmp_path, ("c_wiring_ff = 11.0", f"c_wiring_ff = {wiring}"))
    if passes:
        design, _ = sized(tmp_path, spec_path)
        print(f"  settled {design['predicted']['slow']['settled']:.5f}")
        assert design["predicted"]["slow"]["settled"] >= 0.99
    else:
        refused(tmp_path, spec_path, "settled fraction 0.98991 at 30 ns is below 0.99 at ss, 125 C")


# Missing or garbled inputs

@pytest.mark.parametrize("label, swaps, extra, words", [
    ("a broken TOML line", [("[preamp]\n", "[preamp\n")], "", "not a TOML file"),
    ("no window_ns", [("window_ns = 30.0\n", "")], "", "[preamp] has no key 'window_ns'"),
    ("a text for tail_ua", [("tail_ua = 10.0", 'tail_ua = "10 uA"')], "", "tail_ua = '10 uA' is not a number"),
    ("a settle error of 1", [("settle_error = 0.01", "settle_error = 1.0")], "", "settle_error = 1.0 must be below 1"),
    ("three stages", [("stages = 4", "stages = 3")], "", "stages = 3, but cells/preamp.spice.j2 draws 4"),
    ("no load3", [("[preamp.device.load3]\nl_um = 1.5\ngm_id = 2.6\n", "")], "", "has no table [load3]"),
    ("no sink", [("[preamp.device.bleed1]\nw_um = 0.5\nl_um = 8.0\n", "")], "", "has no table [bleed1]"),
    ("a text for the sink's width", [("[preamp.device.bleed1]\nw_um = 0.5", '[preamp.device.bleed1]\nw_um = "0.5 um"')], "",
     "w_um = '0.5 um' is not a number"),
    ("no gm/ID on in2", [("[preamp.device.in2]\nl_um = 1.0\ngm_id = 8.0", "[preamp.device.in2]\nl_um = 1.0")], "",
     "[preamp.device.in2] has no key 'gm_id'"),
    ("a tail unlike the bias diode", [("[preamp.device.tail]\nl_um = 2.0\ngm_id = 4.5",
                                       "[preamp.device.tail]\nl_um = 2.0\ngm_id = 5.0")], "", "must have the same l_um"),
    ("an unknown corner", [('corner = "ss_2v7_125c"\nibias_ua', 'corner = "ss_9v_125c"\nibias_ua')], "",
     "the locked limits have no corner 'ss_9v_125c'"),
    ("an override without a reason", [], "\n[preamp.override.in1]\nw_um = 12.0\n", "needs w_um and a reason"),
    ("no comparator input", [("min_input_mv = 1.0\n", "")], "", "[comparator] has no key 'min_input_mv'"),
])
def test_bad_spec_fails_and_writes_nothing(tmp_path, label, swaps, extra, words):
    print(f"a spec with {label} must fail")
    refused(tmp_path, edited(tmp_path, *swaps, extra=extra), words)


def test_missing_spec_fails_and_writes_nothing(tmp_path):
    print("a spec that is not there must fail")
    refused(tmp_path, tmp_path / "nothing.toml", "nothing.toml: no such file")


def test_wrong_kit_fails_and_writes_nothing(tmp_path):
    print("the kit nokit must fail, from Python and from the command line")
    refused(tmp_path, SPEC, "knows the ihp-sg13g2 kit only, not nokit", kit="nokit")
    out = tmp_path / "cli" / "preamp.toml"
    assert cli.main(["size", "preamp", "--kit", "nokit", "--out", str(out)]) == 2
    assert not out.parent.exists()


def test_missing_mismatch_file_fails(tmp_path, monkeypatch):
    print("a PDK_ROOT without the kit's mismatch file must fail")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    refused(tmp_path, SPEC, "sg13g2_moshv_mismatch.lib: no such file or folder")


# Written file

def test_command_writes_the_committed_sizes(tmp_path):
    print("tekal size preamp again must give design/preamp.toml")
    fresh = tmp_path / "preamp.toml"
    assert cli.main(["size", "preamp", "--spec", "spec/modulator.toml", "--out", str(fresh)]) == 0
    first, body = fresh.read_text().split("\n", 1)
    print(f"  {first}")
    assert first == f"# Generated by `tekal size preamp --spec spec/modulator.toml --out {fresh}`; " \
                    f"edit the spec and size again instead."
    committed = (ROOT / "design" / "preamp.toml").read_text().split("\n", 1)
    assert committed[0] == "# Generated by `tekal size preamp --spec spec/modulator.toml`; edit the spec and size again instead."
    assert committed[1] == body
    for role in ("in1", "load1", "in2", "load2", "in3", "load3", "in4", "load4", "tail", "bias", "pd_n", "bleed1"):
        assert role in tomllib.loads(body)["device"], role


def test_sink_current_follows_a_bias_diode_set_by_hand(tmp_path):
    print("a bias diode twice as wide by hand must halve the sinks' estimated current")
    _, drawn = sized(tmp_path / "drawn")
    extra = '\n[preamp.override.bias]\nw_um = 4.04\nreason = "wider diode for the test"\n'
    design, wider = sized(tmp_path / "wider", edited(tmp_path, extra=extra))
    print(f"  {drawn['currents']['bleed_ua']} uA at 2.02 um, {wider['currents']['bleed_ua']} uA at 4.04 um")
    close("sink current halved", drawn["currents"]["bleed_ua"] / 2, wider["currents"]["bleed_ua"], 1e-3)
    assert wider["device"]["bias"]["w_um"] == 4.04
