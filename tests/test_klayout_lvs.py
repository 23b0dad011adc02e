import os
import shutil
import sys

import pytest

from conftest import CASES, ROOT, run, tool

sys.path.insert(0, str(ROOT / "checks"))
import klayout_lvs  # noqa: E402

PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
CHECK = str(ROOT / "checks" / "klayout_lvs.py")
QUAD_NETLIST = ROOT / "cells" / "dtmon_quad.spice"


def lvs(*arguments, env=None):
    return run([PYTHON_EXE, CHECK, *map(str, arguments)], env=env, timeout=120)


@pytest.fixture(scope="module")
def quad_gds(tmp_path_factory):
    """dtmon_quad laid out by layout/quad.tcl, about a second."""
    folder = tmp_path_factory.mktemp("quad")
    output = folder / "dtmon_quad.gds"
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    rc = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "magic", "ihp-sg13g2.magicrc")
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", rc, str(ROOT / "layout" / "quad.tcl")],
                 cwd=folder, env={"QUAD_OUT": str(output)})
    assert result.returncode == 0 and output.stat().st_size > 0, result.stdout[-2000:]
    return output


@pytest.fixture(scope="module")
def passing_run(quad_gds, tmp_path_factory):
    run_dir = tmp_path_factory.mktemp("lvs") / "dtmon_quad"
    result = lvs("run", quad_gds, QUAD_NETLIST, "dtmon_quad", run_dir)
    return result, run_dir


def test_the_quad_passes(passing_run):
    result, run_dir = passing_run
    assert result.returncode == 0, result.stderr[-3000:]
    assert "klayout-lvs dtmon_quad: PASS, 1 circuits match" in result.stdout
    assert (run_dir / "result.txt").read_text().startswith("klayout-lvs dtmon_quad: PASS")
    converted = (run_dir / "dtmon_quad.cdl").read_text()
    assert "Qxu4 C B E VSS npn13G2 Nx=1 le=900e-9 we=70.0n" in converted


@pytest.mark.parametrize("case, message", [
    ("unit_removed", "circuit dtmon_quad: NoMatch"),
    ("port_renamed", "Port mismatch 'C' vs. 'COL'"),
])
def test_a_planted_mismatch_fails(quad_gds, tmp_path, case, message):
    result = lvs("run", quad_gds, CASES / f"klayout_lvs_quad_{case}.spice", "dtmon_quad", tmp_path / "run")
    assert result.returncode == 1
    assert "FAIL: mismatch" in result.stderr and message in result.stderr, result.stderr[-3000:]
    assert "FAIL: mismatch" in (tmp_path / "run" / "result.txt").read_text()


def test_a_missing_layout_fails(tmp_path):
    result = lvs("run", tmp_path / "dtmon_quad.gds", QUAD_NETLIST, "dtmon_quad", tmp_path / "run")
    assert result.returncode == 1
    assert f"FAIL: no layout {tmp_path / 'dtmon_quad.gds'}" in result.stderr


def test_a_missing_netlist_fails(quad_gds, tmp_path):
    result = lvs("run", quad_gds, tmp_path / "dtmon_quad.spice", "dtmon_quad", tmp_path / "run")
    assert result.returncode == 1
    assert "FAIL: no netlist" in result.stderr


def test_a_missing_deck_fails(quad_gds, tmp_path):
    result = lvs("run", quad_gds, QUAD_NETLIST, "dtmon_quad", tmp_path / "run", env={"PDK_ROOT": str(tmp_path)})
    assert result.returncode == 1
    assert "FAIL: the kit's deck is not at" in result.stderr


def test_a_deck_that_stops_fails(tmp_path):
    layout = tmp_path / "dtmon_quad.gds"
    layout.write_text("not a layout\n")
    result = lvs("run", layout, QUAD_NETLIST, "dtmon_quad", tmp_path / "run", "--keep-labels")
    assert result.returncode == 1
    assert "FAIL: the deck exited with status 1" in result.stderr


def damaged_copy(passing_run, tmp_path):
    result, run_dir = passing_run
    assert result.returncode == 0, result.stderr[-3000:]
    copy = tmp_path / "deck"
    shutil.copytree(run_dir / "deck", copy)
    return copy, copy / "dtmon_quad.lvsdb"


def test_the_judge_passes_an_intact_copy(passing_run, tmp_path):
    copy, _ = damaged_copy(passing_run, tmp_path)
    result = lvs("judge", copy, "dtmon_quad")
    assert result.returncode == 0, result.stderr
    assert "PASS" in result.stdout


@pytest.mark.parametrize("damage, message", [
    ("truncated", "cannot read"),
    ("text", "is not a KLayout LVS database"),
    ("header_only", "holds no comparison"),
    ("missing", "0 lvsdb reports"),
    ("no_log", "the deck wrote no log"),
    ("exit_status", "the deck exited with status 2"),
])
def test_a_garbled_or_missing_result_fails(passing_run, tmp_path, damage, message):
    copy, report = damaged_copy(passing_run, tmp_path)
    text = report.read_text()
    returncode = 0
    if damage == "truncated":
        report.write_text(text[: len(text) // 2])
    elif damage == "text":
        report.write_text("LVS clean\n")
    elif damage == "header_only":
        report.write_text("#%lvsdb-klayout\n")
    elif damage == "missing":
        report.unlink()
    elif damage == "no_log":
        report.with_suffix(".log").unlink()
    else:
        returncode = 2
    result = lvs("judge", copy, "dtmon_quad", "--returncode", returncode)
    assert result.returncode == 1
    assert message in result.stderr, result.stderr


def test_the_judge_fails_when_the_log_disagrees(passing_run, tmp_path):
    copy, report = damaged_copy(passing_run, tmp_path)
    log = report.with_suffix(".log")
    log.write_text(log.read_text().replace(klayout_lvs.MATCH_LINE, klayout_lvs.MISMATCH_LINE))
    result = lvs("judge", copy, "dtmon_quad")
    assert result.returncode == 1
    assert "does not say" in result.stderr


def test_the_conversion_names_kit_devices_and_keeps_the_rest():
    text, counts = klayout_lvs.convert(
        "* t\n.subckt q C B E VSS\nxu1 C B E VSS npn13G2 Nx=1\n.ends q\n"
        ".subckt top A B VSS\nxm1 A B VSS VSS sg13_hv_nmos w=8u\n+ l=16u\n"
        "xr1 A B VSS rppd w=0.5u l=48u\nxp1 A B VSS VDD sg13_hv_pmos w=2u l=2u\nxq1 A B B VSS q\n.ends top\n")
    lines = text.splitlines()
    assert "Qxu1 C B E VSS npn13G2 Nx=1 le=900e-9 we=70.0n" in lines
    assert "Mxm1 A B VSS VSS sg13_hv_nmos w=8u l=16u" in lines
    assert "Rxr1 A B VSS rppd w=0.5u l=48u" in lines
    assert "Mxp1 A B VSS VDD sg13_hv_pmos w=2u l=2u" in lines
    assert "xq1 A B B VSS q" in lines
    assert counts == {"npn13G2": 1, "sg13_hv_nmos": 1, "rppd": 1, "sg13_hv_pmos": 1}


@pytest.mark.parametrize("netlist, message", [
    (".subckt top A B\nxa A B nfet w=1u\n.ends top\n", "'nfet' is neither"),
    (".subckt top A B\nxa A B sg13_hv_nmos w=1u l=1u\n.ends top\n", "sg13_hv_nmos takes 4 nets, not 2"),
    (".subckt top A B\nxa A B\n.ends top\n", "'B' is neither"),
    ("xa A B C D sg13_hv_nmos w=1u l=1u\n", "defines no subcircuit"),
])
def test_the_conversion_refuses_what_it_cannot_place(netlist, message):
    with pytest.raises(klayout_lvs.LvsError, match=message):
        klayout_lvs.convert(netlist)
