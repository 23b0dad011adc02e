import pytest

from conftest import ROOT, run, tool

CHECK = ROOT / "checks" / "long_form.py"

CONFIG = """include = "limits.toml"

[vars]
form = ""
"""

LIMITS = """[[spec]]
name = "dac_step"
figure = "dac.step_k"
max = 0.02

[[spec]]
name = "range_target"
figure = "dac.range_k"
min = 20.4

[[spec]]
name = "area"
figure = "dtmon.area_um2"
max = 60000
stretch = true
"""

END = "Not a sign-off. Extracted netlists; runs in build/signoff/pa_aging.sim.dac/spec\n"
MET = "row dac_step, met: 0.0160535 K (at most 0.02) at slow_hot; 3 values from 0.011524 to 0.016053\n"
MISSED = "row range_target, missed: 11.7411 K (at least 20.4) at fast_cold; 3 values from 11.741 to 16.076, 3 outside\n"
STRETCH = "row area, missed: 1405441 um2 (at most 60000) at the bounding box of dtmon_pa_aging\n"
UNMEASURED = "row dac_step, not measured: the bench exited 1\n"


def judge(tmp_path, log, pending="pa_aging:spec:range_target   11.741 K at fast_cold\n", config=True):
    (tmp_path / "limits.toml").write_text(LIMITS)
    if config:
        (tmp_path / "pa_aging.toml").write_text(CONFIG)
    (tmp_path / "pending").write_text(pending)
    (tmp_path / "dac.log").write_text(log)
    return run([tool("python3"), str(CHECK), "dac.log", "pa_aging.toml", "pending"], cwd=tmp_path)


def test_met_rows_pass(tmp_path):
    result = judge(tmp_path, "dac tt: ops=2094\n" + MET + END)
    assert result.returncode == 0 and result.stdout.strip() == "PASS"


def test_missed_row_on_the_pending_list_passes_and_is_named(tmp_path):
    result = judge(tmp_path, MET + MISSED + END)
    assert result.returncode == 0, result.stdout
    assert "pending: row range_target missed" in result.stdout


def test_missed_row_under_a_wildcard_passes(tmp_path):
    result = judge(tmp_path, MISSED + END, pending="pa_aging:spec:range_*   waits for the sizing tool\n")
    assert result.returncode == 0, result.stdout


def test_missed_row_off_the_pending_list_fails(tmp_path):
    result = judge(tmp_path, MET + MISSED + END, pending="pa_aging:spec:gradient_step   not built\n")
    assert result.returncode == 1
    assert "row range_target missed, and it is not on the pending list" in result.stdout


def test_missed_row_of_another_configuration_fails(tmp_path):
    result = judge(tmp_path, MISSED + END, pending="lna_bias:spec:range_target   not built\n")
    assert result.returncode == 1


def test_missed_stretch_row_passes(tmp_path):
    result = judge(tmp_path, MET + STRETCH + END, pending="")
    assert result.returncode == 0, result.stdout


def test_row_not_measured_fails_even_when_pending(tmp_path):
    result = judge(tmp_path, UNMEASURED + END, pending="pa_aging:spec:dac_step   listed\n")
    assert result.returncode == 1 and "row dac_step not measured" in result.stdout


@pytest.mark.parametrize("log, message", [
    (MET, "did not finish"),
    (END, "holds no row"),
    ("row dac_step, passed: 0.016 K\n" + END, "unread row line"),
])
def test_unfinished_empty_or_garbled_logs_fail(tmp_path, log, message):
    result = judge(tmp_path, log)
    assert result.returncode == 1 and message in result.stdout


def test_missing_log_config_or_pending_list_fails(tmp_path):
    result = judge(tmp_path, MET + END, config=False)
    assert result.returncode == 1 and "FAIL" in result.stdout
    (tmp_path / "pa_aging.toml").write_text(CONFIG)
    result = run([tool("python3"), str(CHECK), "none.log", "pa_aging.toml", "pending"], cwd=tmp_path)
    assert result.returncode == 1 and "FAIL" in result.stdout
    result = run([tool("python3"), str(CHECK), "dac.log", "pa_aging.toml", "none"], cwd=tmp_path)
    assert result.returncode == 1 and "FAIL" in result.stdout
    (tmp_path / "pa_aging.toml").write_text("include = [\n")
    result = run([tool("python3"), str(CHECK), "dac.log", "pa_aging.toml", "pending"], cwd=tmp_path)
    assert result.returncode == 1 and "FAIL" in result.stdout
