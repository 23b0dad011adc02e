import numpy as np
import pytest

from conftest import ROOT, SIZING, run, tool

VALUES = "units_per_side 48 side_current 7e-6 degeneration 0.05"


# Runs BODY in tclsh with the tool's parts sourced and returns what it printed.
def offset_tcl(tmp_path, body):
    script = tmp_path / "call.tcl"
    script.write_text(
        "".join(f"source {{{ROOT / 'sizer' / name}}}\n" for name in ("spice.tcl", "sbjt.tcl", "offset.tcl"))
        + f"source {{{ROOT / 'cells' / 'netlist.tcl'}}}\n"
        f"if {{[catch {{{body}}} result]}} {{puts stderr $result; exit 1}}\n"
        "puts $result\n")
    return run([tool("tclsh"), str(script)], cwd=tmp_path, timeout=120)


def read_figures(tmp_path, output, samples):
    (tmp_path / "output.txt").write_text(output)
    return offset_tcl(tmp_path, f"offset::figures [spice::slurp {tmp_path / 'output.txt'}] {samples} test")


GOOD = "figure offset_1 0.25\nfigure slope_1 1.4e-07\nfigure offset_2 -0.5\nsizer end\n"


def test_figures_read(tmp_path):
    result = read_figures(tmp_path, GOOD, 2)
    assert result.returncode == 0, result.stderr
    assert [float(value) for value in result.stdout.split()] == [0.25, -0.5]


@pytest.mark.parametrize("output, message", [
    (GOOD.replace("figure offset_2 -0.5\n", ""), "did not print figure 'offset_2'"),
    (GOOD.replace("-0.5", "-0.5.1"), "not a number"),
    (GOOD + "offset failed: copy 2 off balance, VOUT 0.3 V\n", "copy 2 off balance"),
])
def test_figures_refuse(tmp_path, output, message):
    result = read_figures(tmp_path, output, 2)
    assert result.returncode == 1
    assert message in result.stderr


def test_statistics(tmp_path):
    offsets = [0.31, -0.42, 0.05, 0.77, -0.18, 0.02]
    result = offset_tcl(tmp_path, f"offset::statistics {{{' '.join(map(str, offsets))}}}")
    assert result.returncode == 0, result.stderr
    figures = dict(zip(result.stdout.split()[::2], map(float, result.stdout.split()[1::2])))
    assert figures["count"] == len(offsets)
    assert figures["mean"] == pytest.approx(np.mean(offsets), rel=1e-12)
    assert figures["sigma"] == pytest.approx(np.std(offsets, ddof=1), rel=1e-12)


@pytest.mark.parametrize("offsets", ["0.3", "0.3 x"])
def test_statistics_refuse(tmp_path, offsets):
    assert offset_tcl(tmp_path, f"offset::statistics {{{offsets}}}").returncode == 1


def test_front_of_pa_aging(tmp_path, pdk_root):
    result = offset_tcl(tmp_path, f"set front [offset::front {{{VALUES}}} {SIZING}]\n"
                                  "set result \"[dict get $front tail_units] [dict get $front re_l]\"")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["7", "10.07"]


def test_front_refuses_fractional_tail(tmp_path, pdk_root):
    values = VALUES.replace("7e-6", "7.5e-6")
    result = offset_tcl(tmp_path, f"offset::front {{{values}}} {SIZING}")
    assert result.returncode == 1
    assert "not a whole number" in result.stderr


# The search deck draws the same mismatch as the servo deck's first copy, so
# the two balances of that copy must agree.
def test_servo_matches_search(tmp_path, pdk_root):
    values = VALUES.replace("48", "12")
    result = offset_tcl(tmp_path, f"""
        set front [offset::front {{{values}}} {SIZING}]
        set outputs [spice::batch {tmp_path / 'runs'} [dict create \\
            servo [offset::deck $front tt 2 3] search [offset::search_deck $front tt 3]]]
        set offsets [offset::figures [dict get $outputs servo] 2 servo]
        set result "$offsets [offset::search_figure [dict get $outputs search]]"
    """)
    assert result.returncode == 0, result.stderr
    first, second, searched = map(float, result.stdout.split())
    assert first != second
    assert abs(first - searched) < max(0.01 * abs(searched), 2e-3)
