# gm/ID tables and their lookup

import math
from pathlib import Path

import pytest

from tekal import gmid, ngspice
from tekal.errors import TekalError

CORNERS = [(device, process, temp_c) for device in gmid.LENGTHS_UM for process in gmid.PROCESSES
           for temp_c in gmid.TEMPERATURES_C]
COLUMNS = ["vgs_v", "id_ua_per_um", "gm_id_per_v", "gm_gds", "cgg_ff_per_um", "vdsat_v"]


@pytest.fixture(scope="module")
def nmos():
    return gmid.table("sg13_hv_nmos", "tt", 27)


def nearest(curve, gm_id):
    return min(curve, key=lambda row: abs(row["gm_id_per_v"] - gm_id))


def copy(tmp_path, device="sg13_hv_nmos", process="tt", temp_c=27):
    """A copy of a committed table in tmp_path, as a list of lines."""
    name = gmid.file_name(device, process, temp_c)
    lines = (Path(gmid.FOLDER) / name).read_text().split("\n")
    return tmp_path / name, lines


# Tables against a direct operating point

@pytest.mark.parametrize("device,process,temp_c", CORNERS, ids=[gmid.file_name(*corner)[:-4] for corner in CORNERS])
def test_operating_point(tmp_path, device, process, temp_c):
    row = nearest(gmid.table(device, process, temp_c).branches[1.0], 10)
    sign = 1 if device.endswith("nmos") else -1
    deck = "\n".join([
        f"* operating point of {device}",
        f".lib cornerMOShv.lib mos_{process}",
        f".temp {temp_c}",
        f"vd d 0 {sign * 0.6}",
        f"vg g 0 {sign * row['vgs_v']}",
        f"xm1 d g 0 0 {device} w=10u l=1u ng=1",
        ".control",
        "op",
        "let id = abs(i(vd))",
        f"let gm = abs(@n.xm1.n{device}[gm])",
        "print id gm",
        ".endc",
        ".end",
        "",
    ])
    found = ngspice.figures(ngspice.run(deck, tmp_path / "op"))
    id_per_um = found["id"] * 1e6 / 10
    gm_id = found["gm"] / found["id"]
    print(f"{device} {process} {temp_c} C, L = 1 um, |VGS| = {row['vgs_v']:g} V: ID/W table {row['id_ua_per_um']:.5g}, "
          f"op {id_per_um:.5g} uA/um; gm/ID table {row['gm_id_per_v']:.5g}, op {gm_id:.5g} /V")
    assert row["id_ua_per_um"] == pytest.approx(id_per_um, rel=0.01)
    assert row["gm_id_per_v"] == pytest.approx(gm_id, rel=0.01)


def test_regenerated_table_matches(tmp_path):
    fresh = gmid.generate("sg13_hv_pmos", "ss", 125, tmp_path / "tables", tmp_path / "runs")
    committed = Path(gmid.FOLDER) / fresh.path.name
    print(f"regenerated {fresh.path.name}: {len(fresh.rows)} rows, same text as {committed}")
    assert fresh.path.read_text() == committed.read_text()


# Hand check of the columns

def test_gm_against_slope(nmos):
    curve = nmos.curves[1.0]
    index = curve.index(nearest(nmos.branches[1.0], 10))
    row, below, above = curve[index], curve[index - 1], curve[index + 1]
    gm_per_um = row["gm_id_per_v"] * row["id_ua_per_um"]
    slope = (above["id_ua_per_um"] - below["id_ua_per_um"]) / (above["vgs_v"] - below["vgs_v"])
    print(f"sg13_hv_nmos tt 27 C, L = 1 um, VGS = {row['vgs_v']:g} V: gm/ID * ID/W {gm_per_um:.5g} uS/um, "
          f"dID/dVGS over {below['vgs_v']:g} to {above['vgs_v']:g} V {slope:.5g} uS/um")
    assert gm_per_um == pytest.approx(slope, rel=0.03)


# Lookup

def test_listed_points_exact(nmos):
    for length in (nmos.lengths[0], 1.0, nmos.lengths[-1]):
        for row in (nmos.branches[length][0], nearest(nmos.branches[length], 10), nmos.branches[length][-1]):
            by_gm_id = nmos.at(length, row["gm_id_per_v"])
            by_vgs = nmos.at_vgs(length, row["vgs_v"])
            print(f"L = {length:g} um, gm/ID = {row['gm_id_per_v']:g} /V: VGS {by_gm_id['vgs_v']:g} V, "
                  f"ID/W {by_gm_id['id_ua_per_um']:g} uA/um, row {row['vgs_v']:g} V, {row['id_ua_per_um']:g} uA/um")
            assert by_gm_id == {name: row[name] for name in COLUMNS}
            assert by_vgs == {name: row[name] for name in COLUMNS}


def test_between_points(nmos):
    branch = nmos.branches[1.0]
    index = branch.index(nearest(branch, 10))
    first, second = branch[index], branch[index + 1]
    gm_id = 0.75 * first["gm_id_per_v"] + 0.25 * second["gm_id_per_v"]
    found = nmos.at(1.0, gm_id)
    for name in COLUMNS:
        expected = 0.75 * first[name] + 0.25 * second[name]
        print(f"gm/ID = {gm_id:.5g} /V at L = 1 um: {name} {found[name]:.6g}, by hand {expected:.6g}")
        assert found[name] == pytest.approx(expected, rel=1e-12)

    vgs = 0.4 * first["vgs_v"] + 0.6 * second["vgs_v"]
    found = nmos.at_vgs(1.0, vgs)
    for name in COLUMNS:
        expected = 0.4 * first[name] + 0.6 * second[name]
        print(f"VGS = {vgs:.5g} V at L = 1 um: {name} {found[name]:.6g}, by hand {expected:.6g}")
        assert found[name] == pytest.approx(expected, rel=1e-12)


def test_between_lengths(nmos):
    for lower, upper, weight in ((1.0, 1.5, 0.5), (0.45, 0.6, 0.2), (3.0, 4.0, 0.9)):
        length = lower + (upper - lower) * weight
        for lookup, value in ((nmos.at, 10.0), (nmos.at_vgs, 0.8)):
            found = lookup(length, value)
            low, high = lookup(lower, value), lookup(upper, value)
            expected = low["id_ua_per_um"] + (high["id_ua_per_um"] - low["id_ua_per_um"]) * weight
            print(f"{lookup.__name__}({length:g} um, {value:g}): ID/W {found['id_ua_per_um']:.6g}, "
                  f"between {low['id_ua_per_um']:.6g} and {high['id_ua_per_um']:.6g} {expected:.6g} uA/um")
            for name in COLUMNS:
                assert found[name] == pytest.approx(low[name] + (high[name] - low[name]) * weight, rel=1e-12)


def test_gm_id_range(nmos):
    for length in (nmos.lengths[0], 1.0, nmos.lengths[-1]):
        least, most = nmos.gm_id_range(length)
        print(f"L = {length:g} um: gm/ID {least:g} to {most:g} /V, each end passes and just past it fails")
        nmos.at(length, least)
        nmos.at(length, most)
        for outside in (most * (1 + 1e-6), least * (1 - 1e-6)):
            with pytest.raises(TekalError, match=rf"outside {least:g} to {most:g} /V"):
                nmos.at(length, outside)


def test_gm_id_range_between_lengths(nmos):
    # Take pairs of neighbouring lengths whose ends differ in both orders
    pairs = list(zip(nmos.lengths, nmos.lengths[1:]))
    for end in (0, 1):
        orders = {}
        for lower, upper in pairs:
            below, above = nmos.gm_id_range(lower)[end], nmos.gm_id_range(upper)[end]
            orders.setdefault(below < above, (lower, upper))
        assert set(orders) == {True, False}, "the table has no neighbouring lengths with both orders of this end"
        for lower, upper in orders.values():
            ends = nmos.gm_id_range(lower)[end], nmos.gm_id_range(upper)[end]
            limit = min(ends) if end else max(ends)
            length = (lower + upper) / 2
            past = limit * (1 + 1e-6) if end else limit * (1 - 1e-6)
            print(f"L = {length:g} um between {lower:g} and {upper:g} um: {'highest' if end else 'lowest'} gm/ID "
                  f"{ends[0]:g} and {ends[1]:g} /V, limit {limit:g} /V passes, {past:.7g} fails")
            nmos.at(length, limit)
            with pytest.raises(TekalError, match="outside"):
                nmos.at(length, past)


def test_flat_top_takes_last():
    table = gmid.table("sg13_hv_pmos", "ss", -40)
    curve = table.curves[3.0]
    highest = max(row["gm_id_per_v"] for row in curve)
    tied = [row["vgs_v"] for row in curve if row["gm_id_per_v"] == highest]
    found = table.at(3.0, highest)
    print(f"sg13_hv_pmos ss -40 C, L = 3 um: highest gm/ID {highest:g} /V at VGS {tied} V, lookup gives {found['vgs_v']:g} V")
    assert len(tied) == 2 and found["vgs_v"] == tied[-1]


def test_length_range(nmos):
    least, most = nmos.lengths[0], nmos.lengths[-1]
    print(f"sg13_hv_nmos lengths {nmos.lengths} um; {least:g} and {most:g} pass, just past each end fails")
    assert nmos.lengths == sorted(gmid.LENGTHS_UM["sg13_hv_nmos"])
    nmos.at(least, 10)
    nmos.at(most, 10)
    for outside in (least * (1 - 1e-6), most * (1 + 1e-6)):
        for lookup, value in ((nmos.at, 10), (nmos.at_vgs, 1.0)):
            with pytest.raises(TekalError, match=rf"outside {least:g} to {most:g} um"):
                lookup(outside, value)


def test_vgs_range(nmos):
    print("VGS 0.3 V and 2 V pass, just past each fails")
    nmos.at_vgs(1.0, 0.3)
    nmos.at_vgs(1.0, 2.0)
    for outside in (0.3 * (1 - 1e-6), 2.0 * (1 + 1e-6), math.nan):
        with pytest.raises(TekalError, match="outside 0.3 to 2 V"):
            nmos.at_vgs(1.0, outside)


# Bad names and files

@pytest.mark.parametrize("device,process,temp_c,message", [
    ("nokit_hv_nmos", "tt", 27, "names no device of the ihp-sg13g2 kit"),
    ("sg13_lv_nmos", "tt", 27, "has no gm/ID tables; the devices are sg13_hv_nmos, sg13_hv_pmos"),
    ("sg13_hv_nmos", "fs", 27, "process 'fs' has no gm/ID tables"),
    ("sg13_hv_nmos", "tt", 25, "25 C has no gm/ID tables"),
])
def test_bad_names(device, process, temp_c, message):
    print(f"table({device}, {process}, {temp_c}) fails with: {message}")
    with pytest.raises(TekalError, match=message):
        gmid.table(device, process, temp_c)


def test_missing_file(tmp_path):
    print(f"no table in {tmp_path} fails")
    with pytest.raises(TekalError, match=r"sg13_hv_nmos_tt_27.csv: no such file"):
        gmid.table("sg13_hv_nmos", "tt", 27, tmp_path)


def edit_cases():
    def garble(lines):
        lines[40] = lines[40].replace(",", ",x", 1)

    def infinite(lines):
        fields = lines[40].split(",")
        lines[40] = ",".join(fields[:4] + ["inf"] + fields[5:])

    def negative(lines):
        lines[40] = lines[40].replace(",", ",-", 2)

    def drop_column(lines):
        for index in range(2, len(lines) - 1):
            fields = lines[index].split(",")
            lines[index] = ",".join(fields[:4] + fields[5:])

    def short_row(lines):
        lines[40] = lines[40].rsplit(",", 1)[0]

    def cut_line(lines):
        lines[300:] = [lines[300][:6]]

    def cut_rows(lines):
        lines[300:] = [""]

    def extra_row(lines):
        lines.insert(-1, lines[-2])

    def swap_rows(lines):
        lines[40], lines[41] = lines[41], lines[40]

    def wrong_header(lines):
        lines[2] = lines[2].replace("gm_gds", "gm_over_gds")

    def wrong_title(lines):
        lines[0] = "# Written by hand"

    def wrong_corner(lines):
        lines[1] = lines[1].replace("process tt", "process ss")

    def rise(lines):
        index = 3 + 69 * 3 + 40
        fields = lines[index].split(",")
        higher = float(lines[index - 1].split(",")[3]) * 1.01
        lines[index] = ",".join(fields[:3] + [f"{higher:.5g}"] + fields[4:])

    return [
        (garble, r"line 41: .* is not 7 numbers"),
        (infinite, r"line 41: .* not a finite number"),
        (negative, r"line 41: .* 0 or less"),
        (drop_column, r"line 3: the header is"),
        (short_row, r"line 41: .* is not 7 numbers"),
        (cut_line, r"line 301: .* is not 7 numbers"),
        (cut_rows, r"line 301: the file ends after 297 of 552 rows"),
        (extra_row, r"line 556: more rows than the 552"),
        (swap_rows, r"line 41: L = 0.45 um, VGS = 1.25 V, expected L = 0.45 um, VGS = 1.225 V"),
        (wrong_header, r"line 3: the header is"),
        (wrong_title, r"line 1: expected '# Generated by `make gmid`"),
        (wrong_corner, r"line 2: expected '# sg13_hv_nmos, process tt, 27 C"),
        (rise, r"at L = 1 um gm/ID does not fall between VGS = 1.275 V and 1.3 V"),
    ]


@pytest.mark.parametrize("edit,message", edit_cases(), ids=[case[0].__name__ for case in edit_cases()])
def test_bad_file(tmp_path, edit, message):
    path, lines = copy(tmp_path)
    edit(lines)
    path.write_text("\n".join(lines))
    with pytest.raises(TekalError) as caught:
        gmid.table("sg13_hv_nmos", "tt", 27, tmp_path)
    print(f"{edit.__name__}: {caught.value}")
    assert str(path) in str(caught.value)
    assert caught.match(message)


def test_without_vdsat(tmp_path, nmos):
    path, lines = copy(tmp_path)
    path.write_text("\n".join(line.rsplit(",", 1)[0] if index >= 2 and line else line
                              for index, line in enumerate(lines)))
    table = gmid.table("sg13_hv_nmos", "tt", 27, tmp_path)
    found, full = table.at(1.0, 10), nmos.at(1.0, 10)
    print(f"without vdsat_v: columns {sorted(found)}, VGS {found['vgs_v']:.5g} V as with it {full['vgs_v']:.5g} V")
    assert "vdsat_v" not in found and found == {name: full[name] for name in found}


@pytest.mark.parametrize("fault,message", [
    ("missing", r"line 5: .* is not 6 finite numbers"),
    ("garbled", r"line 5: .* is not 6 finite numbers"),
    ("nan", r"line 5: .* is not 6 finite numbers"),
    ("short", r"68 points, expected 69"),
])
def test_bad_sweep(tmp_path, fault, message):
    device = "sg13_hv_nmos"
    names = " ".join(f"@n.xm1.n{device}[{name}]" for name in gmid.PARAMETERS)
    rows = [f"{vgs:.7e} 1e-06 1e-05 1e-07 2e-14 0.2" for vgs in gmid.VGS_V]
    if fault == "missing":
        rows[3] = rows[3].rsplit(" ", 1)[0]
    elif fault == "garbled":
        rows[3] = rows[3].replace("1e-05", "1e-0x5")
    elif fault == "nan":
        rows[3] = rows[3].replace("1e-05", "nan")
    else:
        rows.pop()
    path = tmp_path / "sweep_1"
    path.write_text("\n".join([f" v-sweep {names}", *rows]) + "\n")
    with pytest.raises(TekalError, match=message) as caught:
        gmid.read_sweep(path, device, 1.0)
    print(f"sweep with a {fault} value: {caught.value}")
