import os
import re

import pytest

from conftest import PDK_ROOT, ROOT, SIZING, bad_sizing, run, sized, tool


def tile(tmp_path, sizing, pdk_root):
    output = tmp_path / "core.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "tiler.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output),
                                    "PYTHON_EXE": os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")})
    return result, output


@pytest.fixture(scope="module")
def core(tmp_path_factory):
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the IHP SG13G2 PDK is not under {PDK_ROOT}")
    result, output = tile(tmp_path_factory.mktemp("core"), SIZING, PDK_ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    return result, output


@pytest.fixture(scope="module")
def placed(core):
    text = core[1].with_suffix(".placement").read_text()
    return {name: (float(x), float(y)) for name, x, y in (line.split() for line in text.splitlines())}


def test_tiler_writes_the_core(core):
    result, output = core
    assert output.stat().st_size > 0


def test_placement_lists_every_instance_of_the_schematic_once(tmp_path, placed):
    schematic = tmp_path / "front.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(SIZING), str(schematic)])
    assert result.returncode == 0, result.stderr
    body = schematic.read_text().split(".subckt dtmon_pa_aging_front", 1)[1]
    names = [line.split()[0] for line in body.splitlines() if line.startswith("x")]
    assert sorted(name for name in placed if not name.startswith("dummy_")) == sorted(names)
    for prefix, count in (("xq1_", sized("units_per_side") / 4), ("xre1_", sized("re_segments")),
                          ("xm1b_", sized("mirror_fingers")), ("xm3a_", sized("mirror_nmos_fingers"))):
        assert len([name for name in placed if name.startswith(prefix)]) == count, prefix


PAIRS = [("xm1a_", "xm1b_"), ("xm2a_", "xm2b_"), ("xm3a_", "xm3b_"), ("xre1_", "xre2_")]


def group(placed, prefix):
    return [position for name, position in placed.items() if name.startswith(prefix)]


@pytest.mark.parametrize("first, second", PAIRS)
def test_each_matched_pair_shares_its_centroid_over_two_rows(placed, first, second):
    a, b = group(placed, first), group(placed, second)
    assert len(a) == len(b) >= 2
    for axis in (0, 1):
        assert sum(p[axis] for p in a) / len(a) == pytest.approx(sum(p[axis] for p in b) / len(b), abs=1e-3)
    rows = sorted({round(p[1], 3) for p in a + b})
    assert len(rows) == 2
    for row in rows:
        assert len([p for p in a if round(p[1], 3) == row]) == len([p for p in b if round(p[1], 3) == row]) == len(a) // 2
    columns = sorted({round(p[0], 3) for p in a + b})
    assert len(columns) == len(a)
    for column in columns:
        assert len([p for p in a if round(p[0], 3) == column]) == 1


@pytest.mark.parametrize("first, second", PAIRS[:3])
def test_each_mirror_row_has_a_dummy_finger_at_both_ends(placed, first, second):
    fingers = group(placed, first) + group(placed, second)
    dummies = group(placed, f"dummy_{first[1:3]}_")
    assert len(dummies) == 4
    for row in {round(p[1], 3) for p in fingers}:
        xs = [p[0] for p in fingers if round(p[1], 3) == row]
        ends = sorted(p[0] for p in dummies if round(p[1], 3) == row)
        assert len(ends) == 2 and ends[0] < min(xs) and ends[1] > max(xs)
        between = [x for name, (x, y) in placed.items() if round(y, 3) == row and ends[0] < x < ends[1]]
        assert sorted(between) == sorted(xs)


@pytest.mark.parametrize("first, second", PAIRS)
def test_each_matched_pair_has_equal_second_moments(placed, first, second):
    a, b = group(placed, first), group(placed, second)
    if len(a) % 4:
        pytest.skip("A B B A over B A A B matches second moments only for a multiple of four")
    centre = [sum(p[axis] for p in a + b) / len(a + b) for axis in (0, 1)]

    def moments(points):
        d = [(x - centre[0], y - centre[1]) for x, y in points]
        return [sum(u * u for u, v in d), sum(v * v for u, v in d), sum(u * v for u, v in d)]

    assert moments(a) == pytest.approx(moments(b), abs=1e-3)


def test_transducer_rows_hold_the_edges_q1_at_the_top(placed):
    q1 = group(placed, "xq1_")
    q2 = group(placed, "xq2_")
    rest = [p for name, p in placed.items() if not name.startswith(("xq1_", "xq2_"))]
    assert len({round(p[1], 3) for p in q1}) == len({round(p[1], 3) for p in q2}) == 1
    assert min(p[1] for p in q1) > max(p[1] for p in rest) > min(p[1] for p in rest) > max(p[1] for p in q2)


def test_emitter_trunks_have_the_same_length_over_width(core):
    found = dict((net, (float(length), float(width))) for net, length, width in
                 re.findall(r"(E\d) (\S+) um x (\S+) um", core[0].stdout))
    assert set(found) == {"E1", "E2"}, core[0].stdout[-2000:]
    squares = [length / width for length, width in found.values()]
    assert squares[0] == pytest.approx(squares[1], rel=0.01)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("garbled", "not a flat list of set commands"),
    ("units_not_four", "units_per_side 6 in"),
    ("nokit", "kit 'nokit'"),
    ("dac_sum", "give 1019 units, not 1023"),
    ("fingers_odd", "mirror_fingers 3 in"),
    ("segments_two", "re_segments 2 in"),
])
def test_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("width, accepted", [(56, True), (56.1, False)])
def test_tiler_refuses_a_finger_that_the_kit_cannot_draw(tmp_path, pdk_root, width, accepted):
    sizing = tmp_path / "wide.sizing.tcl"
    text = re.sub(r"(?m)^set pmos_w .*$", f"set pmos_w {width}", SIZING.read_text())
    text = re.sub(r"(?m)^set mirror_fingers .*$", "set mirror_fingers 2", text)
    sizing.write_text(re.sub(r"(?m)^set pmos_l .*$", "set pmos_l 40", text))
    result, output = tile(tmp_path, sizing, pdk_root)
    assert (result.returncode == 0) is accepted, result.stderr[-2000:]
    assert output.exists() is accepted
    if not accepted:
        assert re.search(r"(xm2[ab]|dummy_m2)_\d+ is 28.05 um wide and 40 um long", result.stderr)


BIAS = ("xmbias_", "xmrn1_", "xmtail", "xmos", "xmx", "xmft", "xmdb")


def bias_devices(placed):
    devices = {}
    for name, position in placed.items():
        match = re.match(r"(xm(?:bias|rn\d+|tail\d+|os\d+|x\d+|ft\d+|db\d+))_\d+$", name)
        if match:
            devices.setdefault(match[1], []).append(position)
    return devices


def bias_centre(placed):
    points = [p for name, p in placed.items() if name.startswith(BIAS) or name.startswith("dummy_bias_")]
    return [(min(p[axis] for p in points) + max(p[axis] for p in points)) / 2 for axis in (0, 1)]


def bias_moments(points, centre):
    d = [(x - centre[0], y - centre[1]) for x, y in points]
    return [sum(u * u for u, v in d) / len(d), sum(v * v for u, v in d) / len(d), sum(u * v for u, v in d) / len(d)]


def test_every_bias_device_is_four_units_centred_on_the_group(placed):
    devices = bias_devices(placed)
    assert len(devices) == 2 + sized("tail_units") + sized("offset_stack") + sized("base_units") \
        + sized("follower_tail_units") + sized("dump_units")
    centre = bias_centre(placed)
    for device, points in devices.items():
        assert len(points) == sized("bias_units"), device
        for axis in (0, 1):
            assert sum(p[axis] for p in points) / len(points) == pytest.approx(centre[axis], abs=1e-3), device


def test_bias_diode_and_dac_reference_sink_have_the_same_moments(placed):
    devices = bias_devices(placed)
    centre = bias_centre(placed)
    diode = bias_moments(devices["xmbias"], centre)
    reference = bias_moments(devices["xmrn1"], centre)
    assert diode[:2] == pytest.approx(reference[:2], abs=1e-3)

    # The sets {a b} and {b a} cancel the cross moment only on a grid of even
    # pitch, and the bias rows pair up about their channels.
    assert diode[2] == pytest.approx(-reference[2], abs=1e-3)
    assert abs(diode[2]) <= 50


@pytest.mark.parametrize("prefix, bound", [("xmtail", 0.1), ("xmos", 0.6)])
def test_tail_and_offset_sink_moments_are_near_the_diode(placed, prefix, bound):
    devices = bias_devices(placed)
    centre = bias_centre(placed)
    diode = bias_moments(devices["xmbias"], centre)
    points = [p for device, group in devices.items() if re.fullmatch(rf"{prefix}\d+", device) for p in group]
    moments = bias_moments(points, centre)
    for axis in (0, 1):
        assert abs(moments[axis] - diode[axis]) <= bound * diode[axis], (axis, moments, diode)


def test_each_bias_row_has_a_dummy_unit_at_both_ends(placed):
    units = [p for name, p in placed.items() if name.startswith(BIAS)]
    dummies = [p for name, p in placed.items() if name.startswith("dummy_bias_")]
    rows = {round(p[1], 3) for p in units}
    assert len(rows) == 8
    for row in rows:
        xs = [p[0] for p in units + dummies if round(p[1], 3) == row]
        ends = [p[0] for p in dummies if round(p[1], 3) == row]
        assert min(xs) in ends and max(xs) in ends


def test_the_four_load_devices_share_one_centroid_with_m2_between_m1s_rows(placed):
    groups = {name: group(placed, f"{name}_") for name in ("xm1a", "xm1b", "xm2a", "xm2b")}
    points = [p for points in groups.values() for p in points]
    centre = [sum(p[axis] for p in points) / len(points) for axis in (0, 1)]
    for name, members in groups.items():
        for axis in (0, 1):
            assert sum(p[axis] for p in members) / len(members) == pytest.approx(centre[axis], abs=1e-3), name
    m1_rows = {round(p[1], 3) for p in groups["xm1a"] + groups["xm1b"]}
    m2_rows = {round(p[1], 3) for p in groups["xm2a"] + groups["xm2b"]}
    assert min(m1_rows) < min(m2_rows) and max(m2_rows) < max(m1_rows)
