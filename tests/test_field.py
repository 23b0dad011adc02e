import math
import re

import pytest

from conftest import CASES, ROOT, SIZING, run, tool

FIELD = ROOT / "benches" / "field.tcl"
PLACE = ROOT / "layout" / "dac_place.tcl"
DAC_PLACES = ROOT / "build" / "pa_aging" / "dtmon_pa_aging_dac.places"
FIELDS = ["line", "middle", "end"]

# Q1 along the hot edge, Q2 along the far edge, and probes between them
BLOCK = {
    "xq1_1": (60, 95), "xq1_2": (140, 95),
    "xq2_1": (60, 5), "xq2_2": (140, 5),
    "near": (100, 70), "far": (100, 30),
    "left": (20, 50), "right": (180, 50),
}


def placement(path, devices, width=200, height=100):
    lines = [f"block {width} {height}"] + [f"{name} {x} {y}" for name, (x, y) in devices.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def call(tmp_path, command, source=FIELD):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {source}\n"
                      f"if {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\n"
                      "puts $result\n")
    return run([tool("tclsh"), str(script)])


def rises(tmp_path, field, devices=BLOCK, q1=("xq1_1", "xq1_2"), q2=("xq2_1", "xq2_2")):
    path = placement(tmp_path / "block.places", devices)
    command = (f"lassign [field::read {path}] w h p; "
               f"field::{field} $p $w $h 10.0 {{{' '.join(q1)}}} {{{' '.join(q2)}}}")
    result = call(tmp_path, command)
    assert result.returncode == 0, result.stderr
    values = result.stdout.split()
    return {name: float(value) for name, value in zip(values[::2], values[1::2])}


def command_line(*arguments):
    return run([tool("tclsh"), str(FIELD), *map(str, arguments)])


@pytest.mark.parametrize("field", FIELDS)
def test_field_puts_q1_ten_kelvin_above_q2(tmp_path, field):
    rise = rises(tmp_path, field)
    q1 = (rise["xq1_1"] + rise["xq1_2"]) / 2
    q2 = (rise["xq2_1"] + rise["xq2_2"]) / 2
    assert q1 - q2 == pytest.approx(10.0, abs=1e-9)
    assert min(rise.values()) > 0


@pytest.mark.parametrize("field", FIELDS)
def test_nearer_the_hot_edge_is_warmer(tmp_path, field):
    rise = rises(tmp_path, field)
    assert rise["near"] > rise["far"]
    if field == "end":
        assert rise["left"] > rise["right"]
    else:
        assert rise["left"] == pytest.approx(rise["right"], abs=1e-12)


def test_point_field_by_hand(tmp_path):
    # The source lies at (50, 60): Q1 10 um from it, Q2 60 um, so the scale
    # is 10 K / (1/10 - 1/60) = 120 K um and the probe 50 um away gets 2.4 K.
    path = placement(tmp_path / "hand.places", {"xq1_1": (50, 50), "xq2_1": (50, 0), "probe": (80, 20)},
                     width=100, height=50)
    result = command_line(path, "middle")
    assert result.returncode == 0, result.stderr
    assert dict(line.split() for line in result.stdout.splitlines())["probe"] == "2.400000"


@pytest.mark.parametrize("x, y, accepted", [
    (0, 50, True), (200, 50, True), (100, 0, True), (100, 100, True),
    (-0.001, 50, False), (200.001, 50, False), (100, -0.001, False), (100, 100.001, False),
])
def test_placement_past_an_edge_fails(tmp_path, x, y, accepted):
    path = placement(tmp_path / "edge.places", dict(BLOCK, edge=(x, y)))
    result = command_line(path, "line")
    assert (result.returncode == 0) is accepted, result.stderr
    if not accepted:
        assert "lies outside the block of 200 by 100 um" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("garbled", "line 4"),
    ("no_header", "does not begin with 'block WIDTH HEIGHT'"),
    ("twice", "xq1_1 appears twice"),
])
def test_bad_placement_file_fails(case, message):
    result = command_line(CASES / f"places_{case}.txt", "line")
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("q1, q2, message", [
    ((), ("xq2_1",), "no Q1 units"),
    (("xq1_1",), (), "no Q2 units"),
    (("xq2_1", "xq2_2"), ("xq1_1", "xq1_2"), "does not heat Q1 more than Q2"),
])
def test_field_refuses_units_it_cannot_scale(tmp_path, q1, q2, message):
    path = placement(tmp_path / "block.places", BLOCK)
    result = call(tmp_path, f"lassign [field::read {path}] w h p; "
                            f"field::middle $p $w $h 10.0 {{{' '.join(q1)}}} {{{' '.join(q2)}}}")
    assert result.returncode != 0
    assert message in result.stderr


@pytest.mark.parametrize("results, worst", [
    (("line", "0.3", "end", "-0.5"), "end -0.5"),
    (("line", "0.5", "end", "-0.5"), "end -0.5"),
])
def test_worst_field_does_not_depend_on_order(tmp_path, results, worst):
    answers = []
    for order in (results, results[2:] + results[:2]):
        result = call(tmp_path, f"field::worst {{{' '.join(order)}}}")
        assert result.returncode == 0, result.stderr
        answers.append(result.stdout.strip())
    assert answers == [worst, worst]


def test_dac_placement_names_every_schematic_device_once(tmp_path):
    if not DAC_PLACES.exists():
        pytest.fail(f"{DAC_PLACES} is missing: run make layout")
    schematic = tmp_path / "dac.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "dac.tcl"), str(SIZING), str(schematic)])
    assert result.returncode == 0, result.stderr
    instances = re.findall(r"(?m)^(x\S+)", schematic.read_text())

    result = call(tmp_path, f"lassign [field::read {DAC_PLACES}] w h p; dict keys $p")
    assert result.returncode == 0, result.stderr
    placed = result.stdout.split()
    devices = [name for name in placed if not re.fullmatch(r"dummy\d+", name)]
    assert sorted(devices) == sorted(instances)
    assert len(set(placed)) == len(placed)


def test_dac_tiler_refuses_a_device_placed_twice_or_not_at_all(tmp_path):
    result = call(tmp_path, "place::centre xmu1_1 1 1; place::centre xmu1_1 2 2", source=PLACE)
    assert result.returncode != 0
    assert "xmu1_1 is placed twice" in result.stderr

    path = tmp_path / "dac.places"
    result = call(tmp_path, f"place::centre xmu1_1 1 1; place::write {path} {{xmu1_1 xmu1_2}} 0 0 10 10", source=PLACE)
    assert result.returncode != 0
    assert "devices of the schematic without a position: xmu1_2" in result.stderr
    assert not path.exists()


def test_origin_line_is_read(tmp_path):
    path = tmp_path / "origin.places"
    path.write_text("block 200 100\norigin -0.7 -0.32\nxq1_1 60 95\nxq2_1 60 5\n")
    result = call(tmp_path, f"lindex [field::read {path}] 3")
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == [-0.7, -0.32]
    result = call(tmp_path, f"lindex [field::read {placement(tmp_path / 'plain.places', BLOCK)}] 3")
    assert result.returncode == 0 and [float(value) for value in result.stdout.split()] == [0.0, 0.0]


@pytest.mark.parametrize("text", ["block 200 100\norigin 0 0\norigin 1 1\nxq1_1 60 95\n",
                                  "block 200 100\nxq1_1 60 95\norigin 0 0\n"])
def test_second_or_late_origin_fails(tmp_path, text):
    path = tmp_path / "late.places"
    path.write_text(text)
    result = command_line(path, "line")
    assert result.returncode != 0
    assert "gives an origin after the devices or a second one" in result.stderr


def test_line_field_by_hand(tmp_path):
    # The line lies at y = 60: Q1 10 um from it, Q2 60 um, so with r0 = 1000 um
    # the scale is 10 K / ln(6) and the probe 40 um away gets 10 K ln(25) / ln(6).
    path = placement(tmp_path / "hand.places", {"xq1_1": (50, 50), "xq2_1": (50, 0), "probe": (80, 20)},
                     width=100, height=50)
    result = command_line(path, "line")
    assert result.returncode == 0, result.stderr
    assert dict(line.split() for line in result.stdout.splitlines())["probe"] == "17.964888"


@pytest.mark.parametrize("field, source", [("end", 40.0), ("corner", 0.0)])
def test_end_and_corner_fields_by_hand(tmp_path, field, source):
    # As the point field by hand, with the source at (SOURCE, 60) and every
    # device moved along x with it.
    devices = {"xq1_1": (source, 50), "xq2_1": (source, 0), "probe": (source + 30, 20)}
    path = placement(tmp_path / "hand.places", devices, width=100, height=50)
    result = call(tmp_path, f"lassign [field::read {path}] w h p; "
                            f"dict get [field::rises {field} $p $w $h 10.0 xq1_1 xq2_1 {source}] probe")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(2.4, abs=1e-12)


def test_corner_field_is_not_run_by_the_bench(tmp_path):
    result = call(tmp_path, "set field::names")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == FIELDS


def test_end_field_needs_its_source(tmp_path):
    path = placement(tmp_path / "block.places", BLOCK)
    result = call(tmp_path, f"lassign [field::read {path}] w h p; field::shape end $p $w $h 10.0")
    assert result.returncode != 0
    assert "the end field's source has the x ''" in result.stderr


# the end field's source

QUADS = {"xq1_1": (60, 95), "xq1_2": (140, 95), "xq1_3": (100, 95)}
UNITS = {"u1": (55, 93), "u2": (145, 97), "u3": (100, 95)}


def tcl_dict(places):
    return "{" + " ".join(f"{name} {{{x} {y}}}" for name, (x, y) in places.items()) + "}"


def end_x(tmp_path, quads=QUADS, units=UNITS, size="20 10"):
    return call(tmp_path, f"field::end_x {tcl_dict(quads)} {tcl_dict(units)} {{{size}}}")


@pytest.mark.parametrize("order", [["xq1_1", "xq1_2", "xq1_3"], ["xq1_2", "xq1_3", "xq1_1"], ["xq1_3", "xq1_1", "xq1_2"]])
def test_end_source_is_level_with_the_outer_quad_in_any_order(tmp_path, order):
    result = end_x(tmp_path, quads={name: QUADS[name] for name in order},
                   units=dict(reversed(list(UNITS.items()))) if order[0] == "xq1_2" else UNITS)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(50.0, abs=1e-12)


@pytest.mark.parametrize("x, y, accepted", [
    (50, 95, True), (50 - 0.001, 95, False), (70, 95, True), (70.001, 95, False),
    (60, 100, True), (60, 100.001, False), (60, 90, True), (60, 89.999, False),
])
def test_end_source_refuses_a_unit_just_outside_the_quads(tmp_path, x, y, accepted):
    quads = {"xq1_1": (60, 95), "xq1_2": (100, 95)}
    units = {"u1": (x, y), "u2": (100, 95)}
    result = end_x(tmp_path, quads=quads, units=units)
    assert (result.returncode == 0) is accepted, result.stderr
    if not accepted:
        assert "lies in no Q1 quad" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("quads, units, size, message", [
    (QUADS, {}, "20 10", "the placement has no Q1 unit"),
    ({}, UNITS, "20 10", "the placement has no Q1 quad"),
    (dict(QUADS, xq1_4=(180, 95)), UNITS, "20 10", "Q1 quad xq1_4 holds no Q1 unit"),
    (QUADS, UNITS, "20", "is no quad width and height"),
    (QUADS, UNITS, "20 x", "is no quad width and height"),
    (QUADS, UNITS, "0 10", "is no quad width and height"),
])
def test_end_source_refuses_what_it_cannot_place(tmp_path, quads, units, size, message):
    result = end_x(tmp_path, quads=quads, units=units, size=size)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_end_source_refuses_a_garbled_place(tmp_path):
    result = call(tmp_path, "field::end_x {xq1_1 {60 95}} {u1 {a 95}} {20 10}")
    assert result.returncode != 0 and "Q1 unit u1 has the place 'a 95'" in result.stderr


def test_placement_without_q1_is_refused(tmp_path):
    devices = {name: place for name, place in BLOCK.items() if not name.startswith("xq1_")}
    result = command_line(placement(tmp_path / "no_q1.places", devices), "end")
    assert result.returncode != 0
    assert "no device matches 'xq1_*'" in result.stderr
    assert result.stdout == ""


# scaling by the reading

def secant(tmp_path, curve, start=1.0, tolerance=0.05, limit=6):
    return call(tmp_path, f"proc curve {{factor}} {{expr {{{curve}}}}}; field::secant curve {start} 10.0 {tolerance} {limit}")


def test_secant_converges_on_a_smooth_reading(tmp_path):
    # By hand: 4.0613 K at the start, then factors 2.4623, 1.9604 and 1.9987,
    # which reads 9.9917 K.
    result = secant(tmp_path, "10.0 * pow($factor / 2.0, 1.3)")
    assert result.returncode == 0, result.stderr
    factor, reading, steps = result.stdout.split()
    assert float(factor) == pytest.approx(1.998726, abs=1e-6)
    assert float(reading) == pytest.approx(9.991717, abs=1e-6)
    assert steps == "4"


@pytest.mark.parametrize("limit, converges", [(8, True), (7, False)])
def test_secant_step_count_just_either_side(tmp_path, limit, converges):
    # A triple root converges slowly: step 7 reads 9.9342 K and step 8 9.9714 K.
    result = secant(tmp_path, "10.0 + 40.0 * pow($factor - 2.0, 3)", start=1.5, limit=limit)
    assert (result.returncode == 0) is converges, result.stderr
    if converges:
        assert result.stdout.split()[2] == "8"
    else:
        assert "after 7 steps, not within 0.05 K of 10.0 K" in result.stderr
        assert result.stdout == ""


def test_secant_that_does_not_converge_fails(tmp_path):
    # The reading jumps across 10 K at factor 2, as a code flip would, so no
    # factor reads within the tolerance and the last one must not come back.
    result = secant(tmp_path, "5.0 * $factor + ($factor > 2.0 ? 0.5 : -0.5)")
    assert result.returncode != 0
    assert "after 6 steps, not within 0.05 K" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("gain, steps", [(10.0499, "1"), (10.0501, "2")])
def test_secant_tolerance_just_either_side(tmp_path, gain, steps):
    result = secant(tmp_path, f"{gain} * $factor")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split()[2] == steps


@pytest.mark.parametrize("curve, arguments, message", [
    ("\"x\"", {}, "the reading at factor 1 is 'x'"),
    ("5.0", {}, "both read 5.0000 K"),
    ("-5.0 * $factor", {}, "goes to"),
    ("$factor", {"start": "abc"}, "the secant's start is 'abc'"),
    ("$factor", {"start": 0}, "needs a positive start and tolerance"),
    ("$factor", {"tolerance": 0}, "needs a positive start and tolerance"),
    ("$factor", {"limit": 0}, "the secant's step count is '0'"),
    ("$factor", {"limit": 1.5}, "the secant's step count is '1.5'"),
])
def test_secant_refuses_garbled_input(tmp_path, curve, arguments, message):
    result = secant(tmp_path, curve, **arguments)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_end_source_counts_a_unit_for_every_quad_that_holds_it(tmp_path):
    # Entries closer than a quad's width, as patterns over a DAC's gates give
    # them, overlap, and the unit of the second lies in the first as well.
    quads = {"xq1_1": (60, 95), "xq1_2": (65, 95)}
    result = end_x(tmp_path, quads=quads, units=quads)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(50.0, abs=1e-12)


@pytest.mark.parametrize("x, accepted", [(70.5, True), (70.501, False)])
def test_end_source_takes_half_an_odd_width_exactly(tmp_path, x, accepted):
    # A quad 21 um wide reaches 10.5 um from its centre, which integer
    # division of a width given as a whole number would cut to 10 um.
    result = end_x(tmp_path, quads={"xq1_1": (60, 95)}, units={"u1": (x, 95)}, size="21 11")
    assert (result.returncode == 0) is accepted, result.stderr
    if accepted:
        assert float(result.stdout) == pytest.approx(49.5, abs=1e-12)
