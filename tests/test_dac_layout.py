import pytest

from conftest import ROOT, bad_sizing, run, tool


def tile(tmp_path, sizing, pdk_root):
    output = tmp_path / "dac.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "dac.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output)})
    return result, output


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("dac_lacking", "lacks dac_unit_l"),
    ("dac_text", "dac_unit_w 'four'"),
    ("dac_fraction", "dac_segments '254.5' in"),
    ("dac_sum", "give 1019 units, not 1023"),
    ("dac_binary_zero", "dac_binary_bits '0' in"),
    ("dac_binary_ten", "dac_binary_bits 10 in"),
])
def test_dac_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
