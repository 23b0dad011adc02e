import re

import pytest

from conftest import ROOT, SIZING, bad_sizing, run, sized, tool


def netlist(sizing, output):
    return run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(sizing), str(output)])


def written(tmp_path, sizing=SIZING):
    output = tmp_path / "core.spice"
    result = netlist(sizing, output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def core_lines(text):
    body = text.split(".subckt dtmon_pa_aging_core", 1)[1]
    return [line for line in body.splitlines() if line.startswith("x")]


def test_core_has_pins_in_order(tmp_path):
    text = written(tmp_path)
    assert ".subckt dtmon_pa_aging_core VDD VSS IBIAS BLEED OUT" in text


def test_every_unit_is_its_own_instance(tmp_path):
    text = written(tmp_path)
    quads = [line for line in core_lines(text) if line.endswith("dtmon_quad")]
    per_side = int(sized("units_per_side") // 4)
    assert [line.split()[1] for line in quads] == ["C1"] * per_side + ["BLEED"] * per_side
    quad = text.split(".subckt dtmon_quad", 1)[1].split(".ends", 1)[0]
    assert len(re.findall(r"^xu\d .* npn13G2 Nx=1$", quad, re.M)) == 4


def test_no_multiplier_on_any_instance(tmp_path):
    text = written(tmp_path)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_chains_are_separate_devices(tmp_path):
    lines = core_lines(written(tmp_path))
    offset = [line for line in lines if line.startswith("xmos")]
    assert len(offset) == 15
    assert offset[0].split()[1] == "C1" and offset[-1].split()[3] == "VSS"
    base = [line for line in lines if line.startswith("xrx")]
    assert len(base) == 6
    assert base[0].split()[1] == "VR" and base[-1].split()[2] == "VB"
    tail = [line for line in lines if line.startswith("xmtail")]
    assert len(tail) == 2


def test_sizes_follow_the_sizing_file(tmp_path):
    text = re.sub(r"(?m)^set pmos_w .*$", "set pmos_w 6.5", SIZING.read_text())
    sizing = tmp_path / "wide.sizing.tcl"
    sizing.write_text(text)
    lines = core_lines(written(tmp_path, sizing))
    m1b = next(line for line in lines if line.startswith("xm1b "))
    assert m1b.endswith(f"sg13_hv_pmos w=6.5u l={sized('pmos_l'):g}u")


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("garbled", "not a flat list of set commands"),
    ("command", "not a flat list of set commands"),
    ("lacking", "lacks res_w"),
    ("text_value", "pmos_w 'four' in"),
    ("fraction", "tail_units '2.5' in"),
    ("units_not_four", "units_per_side 6 in"),
    ("quad_of_two", "units_per_quad is 2"),
    ("nokit", "kit 'nokit'"),
])
def test_bad_sizing_is_refused(tmp_path, case, message):
    output = tmp_path / "core.spice"
    result = netlist(bad_sizing(tmp_path, case), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_units_just_past_a_multiple_of_four_are_refused(tmp_path):
    for units, accepted in [(8, True), (9, False), (12, True), (7, False)]:
        sizing = tmp_path / f"units{units}.sizing.tcl"
        sizing.write_text(re.sub(r"(?m)^set units_per_side .*$", f"set units_per_side {units}", SIZING.read_text()))
        result = netlist(sizing, tmp_path / f"units{units}.spice")
        assert (result.returncode == 0) is accepted, result.stderr
