import re

import pytest

from conftest import CASES, ROOT, SIZING, run, sized, tool

UNITS = ROOT / "benches" / "units.tcl"
DC = ROOT / "benches" / "dc.tcl"
FLAT = CASES / "flat_core.spice"


def find(netlist, cell="dtmon_test_core"):
    return run([tool("tclsh"), str(UNITS), str(netlist), cell, "xdut"])


def sides(output):
    return {side: names.split() for side, names in re.findall(r"(?m)^set (q[12])_units = \( (.*) \)$", output)}


def variant(tmp_path, old, new):
    text = FLAT.read_text()
    assert old in text
    path = tmp_path / "variant.spice"
    path.write_text(text.replace(old, new))
    return path


def test_schematic_lists_equal_the_committed_file(tmp_path):
    netlist = tmp_path / "core.spice"
    made = run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(SIZING), str(netlist)])
    assert made.returncode == 0, made.stderr
    result = find(netlist, "dtmon_pa_aging_front")
    assert result.returncode == 0, result.stderr
    committed = (ROOT / "benches" / "pa_aging_units.sp").read_text().splitlines()[1:]
    assert result.stdout.splitlines() == committed
    found = sides(result.stdout)
    assert len(found["q1"]) == len(found["q2"]) == sized("units_per_side")
    assert all(".xq1_" in name for name in found["q1"])
    assert all(".xq2_" in name for name in found["q2"])


def test_flat_netlist_skips_dummies_and_joins_wire_pieces():
    result = find(FLAT)
    assert result.returncode == 0, result.stderr
    assert sides(result.stdout) == {
        "q1": ["q.xdut.x3.qnpn13g2", "q.xdut.x7.qnpn13g2"],
        "q2": ["q.xdut.x2.qnpn13g2", "q.xdut.x4.qnpn13g2"],
    }


@pytest.mark.parametrize("old, new, message", [
    ("X4 bleed vb e2 VSS npn13g2", "X4 c1 vb e1 VSS npn13g2", "3 Q1 units and 1 Q2 units"),
    ("X3 c1 vb e1__4 VSS npn13g2", "X3 BLEED vb e2 VSS npn13g2", "1 Q1 units and 3 Q2 units"),
    ("X3 c1 vb e1__4 VSS npn13g2", "X3 c9 vb e1 VSS npn13g2", "collectors xdut.c1 xdut.c9"),
    ("X3 c1 vb e1__4 VSS npn13g2", "X3 c1 vb e1 npn13g2", "x3 in dtmon_test_core has 3 nodes"),
])
def test_inconsistent_units_are_refused(tmp_path, old, new, message):
    result = find(variant(tmp_path, old, new))
    assert result.returncode != 0
    assert message in result.stderr


def test_missing_cell_and_missing_file_are_refused(tmp_path):
    result = find(FLAT, "dtmon_other_core")
    assert result.returncode != 0 and "no subcircuit dtmon_other_core" in result.stderr
    result = find(tmp_path / "absent.spice")
    assert result.returncode != 0 and result.stdout == ""


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    result = run([tool("tclsh"), str(DC), str(ROOT / "benches" / "dc.sp"), "dtmon_pa_aging_front"],
                 env={"SIGNOFF_HEADER": "", "SIGNOFF_NETLIST": "", "SIGNOFF_DIR": ""})
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_bench_fails_on_a_netlist_without_units(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=3.3\n")
    netlist = tmp_path / "no_units.spice"
    netlist.write_text(re.sub(r"(?m)^X\d+ .*npn13g2.*\n(\+.*\n)?", "", FLAT.read_text()))
    result = run([tool("tclsh"), str(DC), str(ROOT / "benches" / "dc.sp"), "dtmon_test_core"],
                 env={"SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode != 0
    assert "0 Q1 units and 0 Q2 units" in result.stderr
