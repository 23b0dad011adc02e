import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def run(command, cwd=ROOT, env=None, timeout=300):
    full_env = dict(os.environ, PDK_ROOT=str(PDK_ROOT), PDK="ihp-sg13g2")
    full_env.update(env or {})
    return subprocess.run(command, cwd=cwd, env=full_env, capture_output=True,
                          text=True, timeout=timeout)


# Runs BODY in tclsh after sourcing SOURCES from FOLDER and prints its
# result; an error goes to stderr with exit status 1.
def tcl(tmp_path, body, sources, folder=ROOT / "benches"):
    script = tmp_path / "call.tcl"
    lines = [f"source {{{folder / name}}}" for name in sources]
    lines.append(f"if {{[catch {{{body}}} result]}} {{puts stderr $result; exit 1}}")
    lines.append("puts $result")
    script.write_text("\n".join(lines) + "\n")
    return run([tool("tclsh"), str(script)], cwd=tmp_path)


@pytest.fixture
def pdk_root():
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the IHP SG13G2 PDK is not under {PDK_ROOT}")
    return PDK_ROOT


SIZING = ROOT / "config" / "pa_aging.sizing.tcl"


def sized(name):
    return float(re.search(rf"(?m)^set {name} (\S+)$", SIZING.read_text()).group(1))

# Each bad sizing file is the committed one with a single line changed, so
# that it stays valid in every other respect as the sizing moves on.
BAD_SIZINGS = {
    "missing": None,
    "garbled": (r"^set nmos_l (.*)$", r"set nmos_l {\1"),
    "command": (r"^set nmos_l (.*)$", "set nmos_l \\1\nexec true"),
    "lacking": (r"^set re_w .*\n", ""),
    "text_value": (r"^set pmos_w .*$", "set pmos_w four"),
    "fraction": (r"^set tail_units .*$", "set tail_units 2.5"),
    "units_not_four": (r"^set units_per_side .*$", "set units_per_side 6"),
    "quad_of_two": (r"^set units_per_quad .*$", "set units_per_quad 2"),
    "nokit": (r"^set kit .*$", "set kit nokit"),
    "fingers_odd": (r"^set mirror_fingers .*$", "set mirror_fingers 3"),
    "fingers_off_grid": (r"^set mirror_nmos_fingers .*$", "set mirror_nmos_fingers 6"),
    "segments_two": (r"^set re_segments .*$", "set re_segments 2"),
    "dac_lacking": (r"^set dac_unit_l .*\n", ""),
    "dac_text": (r"^set dac_unit_w .*$", "set dac_unit_w four"),
    "dac_fraction": (r"^set dac_segments .*$", "set dac_segments 254.5"),
    "dac_sum": (r"^set dac_segments .*$", "set dac_segments 254"),
    "dac_binary_zero": (r"^set dac_binary_bits .*$", "set dac_binary_bits 0"),
    "dac_binary_ten": (r"^set dac_binary_bits .*$", "set dac_binary_bits 10"),
    "dac_segment_size": (r"^set dac_segment_units .*$", "set dac_segment_units 8"),
    "dac_reference_odd": (r"^set dac_ref_units .*$", "set dac_ref_units 562"),
    "dac_lsb": (r"^set ilsb .*$", "set ilsb 2e-09"),
    "dac_zero_code": (r"^set zero_code (\d+)$", "set zero_code 1\\1"),
    "top_lacking": (r"^set top_cell .*\n", ""),
    "top_named_as_front": (r"^set top_cell .*$", "set top_cell dtmon_pa_aging_front"),
    "top_not_a_name": (r"^set top_cell .*$", "set top_cell Top-Cell"),
}


# DAC values that every reader of the sizing file refuses, with the words
# that its error must hold
DAC_REFUSALS = [
    ("missing", "cannot read sizing file"),
    ("dac_lacking", "lacks dac_unit_l"),
    ("dac_text", "dac_unit_w 'four'"),
    ("dac_fraction", "dac_segments '254.5' in"),
    ("dac_sum", "give 1019 units, not 1023"),
    ("dac_binary_zero", "dac_binary_bits '0' in"),
    ("dac_binary_ten", "dac_binary_bits 10 in"),
]


def bad_sizing(folder, name):
    path = folder / f"{name}.sizing.tcl"
    change = BAD_SIZINGS[name]
    if change is not None:
        text, count = re.subn(change[0], change[1], SIZING.read_text(), flags=re.M)
        assert count == 1, f"the {name} case no longer applies to {SIZING}"
        path.write_text(text)
    return path
