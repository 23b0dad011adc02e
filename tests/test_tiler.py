import os
import re

import pytest

from conftest import ROOT, SIZING, bad_sizing, run, tool


def tile(tmp_path, sizing, pdk_root):
    output = tmp_path / "core.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "tiler.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output),
                                    "PYTHON_EXE": os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")})
    return result, output


def test_tiler_writes_the_core(tmp_path, pdk_root):
    result, output = tile(tmp_path, SIZING, pdk_root)
    assert result.returncode == 0, result.stderr[-2000:]
    assert output.stat().st_size > 0


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("garbled", "not a flat list of set commands"),
    ("units_not_four", "units_per_side 6 in"),
    ("nokit", "kit 'nokit'"),
    ("dac_sum", "give 1019 units, not 1023"),
])
def test_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("width, accepted", [(28, True), (28.05, False)])
def test_tiler_refuses_a_finger_that_the_kit_cannot_draw(tmp_path, pdk_root, width, accepted):
    sizing = tmp_path / "wide.sizing.tcl"
    text = re.sub(r"(?m)^set pmos_w .*$", f"set pmos_w {width}", SIZING.read_text())
    sizing.write_text(re.sub(r"(?m)^set pmos_l .*$", "set pmos_l 40", text))
    result, output = tile(tmp_path, sizing, pdk_root)
    assert (result.returncode == 0) is accepted, result.stderr[-2000:]
    assert output.exists() is accepted
    if not accepted:
        assert "xm2a is 28.05 um wide and 40 um long" in result.stderr
