import os
import re

import pytest

from conftest import DAC_REFUSALS, PDK_ROOT, ROOT, SIZING, bad_sizing, run, sized, tool

CELL = "dtmon_pa_aging_dac"
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def tile(tmp_path, sizing, pdk_root):
    output = tmp_path / "dac.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "dac.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output)})
    return result, output


@pytest.fixture(scope="module")
def dac(tmp_path_factory):
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the IHP SG13G2 PDK is not under {PDK_ROOT}")
    result, output = tile(tmp_path_factory.mktemp("dac"), SIZING, PDK_ROOT)
    assert result.returncode == 0, result.stderr[-2000:]
    return output


@pytest.fixture(scope="module")
def places(dac):
    lines = dac.with_suffix(".places").read_text().splitlines()
    assert lines[0].startswith("block ")
    return {name: (float(x), float(y)) for name, x, y in map(str.split, lines[1:])}


def pins(gds, names):
    return run([PYTHON_EXE, str(ROOT / "layout" / "pins.py"), str(gds), CELL, *names])


@pytest.mark.parametrize("case, message", DAC_REFUSALS)
def test_dac_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# The pins that the top tiler reads: the front end's currents come in on
# PREF and DUMP, and the DAC has no IBIAS.
def test_dac_labels_pref_and_dump_and_no_ibias(dac):
    result = pins(dac, ["VDD", "VSS", "PREF", "BLEED", "DUMP"])
    assert result.returncode == 0, result.stderr
    found = [line.split()[1] for line in result.stdout.splitlines() if line.startswith("pin ")]
    assert found == ["VDD", "VSS", "PREF", "BLEED", "DUMP"]
    result = pins(dac, ["IBIAS"])
    assert result.returncode != 0
    assert f"cell {CELL} in {dac} has no label IBIAS on metal" in result.stderr


# PREF comes out on the drain column between the reference diode's two
# devices, which rises into their gate line along the top of the strip.
def test_pref_pin_lies_on_the_reference_diode(dac, places):
    result = pins(dac, ["PREF"])
    assert result.returncode == 0, result.stderr
    fields = {words[0]: words[1:] for words in map(str.split, result.stdout.splitlines())}
    left, bottom = map(float, fields["bbox"][:2])
    x, y = float(fields["pin"][2]) - left, float(fields["pin"][3]) - bottom
    (x1, y1), (x2, y2) = places["xmrp1"], places["xmrp2"]
    assert y1 == y2
    assert x1 < x < x2
    assert 0 < y - y1 < sized("dac_mirror_w")


def test_dac_places_every_device_of_its_schematic_and_no_ibias_sink(dac, places, tmp_path):
    output = tmp_path / "dac.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "dac.tcl"), str(SIZING), str(output)])
    assert result.returncode == 0, result.stderr
    devices = {line.split()[0] for line in output.read_text().splitlines() if line.startswith("x")}
    placed = {name for name in places if not re.fullmatch(r"dummy\d+", name)}
    assert placed == devices
    assert {"xmrp1", "xmrp2", "xmrpout", "xmdump"} <= placed
    assert not [name for name in places if re.match(r"xm(rn|db)\d", name)]
