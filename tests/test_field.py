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
