import pytest

from conftest import DAC_REFUSALS, ROOT, bad_sizing, run, tool


def tile(tmp_path, sizing, pdk_root):
    output = tmp_path / "dac.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "dac.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output)})
    return result, output


@pytest.mark.parametrize("case, message", DAC_REFUSALS)
def test_dac_tiler_refuses_a_bad_sizing_file(tmp_path, pdk_root, case, message):
    result, output = tile(tmp_path, bad_sizing(tmp_path, case), pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()
