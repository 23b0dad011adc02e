import os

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
])
def test_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
