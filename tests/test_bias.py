import pytest

from conftest import ROOT, run, tool

BIAS = ROOT / "layout" / "bias.tcl"


def call(tmp_path, command):
    script = tmp_path / "call.tcl"
    script.write_text(f"source {{{BIAS}}}\n"
                      f"if {{[catch {{{command}}} result]}} {{puts stderr $result; exit 1}}\n"
                      "puts $result\n")
    return run([tool("tclsh"), str(script)])


def offsets(columns, rows, column_pitch=10.0, row_pitch=15.0):
    xs = " ".join(str((i + 0.5) * column_pitch) for i in range(columns // 2))
    ys = " ".join(str((j + 0.5) * row_pitch) for j in range(rows // 2))
    return f"{{{{{xs}}} {{{ys}}}}}"


def plan(tmp_path, columns, rows, matched, others, grid=None):
    grid = grid or offsets(columns, rows)
    command = f"bias::plan {columns} {rows} diode reference {{{matched}}} {{{others}}} {grid}"
    result = call(tmp_path, command)
    if result.returncode:
        return None, result.stderr
    words = result.stdout.split()
    placed = {}
    for index in range(0, len(words), 3):
        column, row, device = words[index].lstrip("{"), words[index + 1].rstrip("}"), words[index + 2]
        placed[(int(column), int(row))] = device
    return placed, result.stderr


def positions(placed, device, columns, rows, column_pitch=10.0, row_pitch=15.0):
    return [((c - (columns - 1) / 2) * column_pitch, (r - (rows - 1) / 2) * row_pitch)
            for (c, r), name in placed.items() if name == device]


def moments(points):
    n = len(points)
    return [sum(x for x, y in points) / n, sum(y for x, y in points) / n,
            sum(x * x for x, y in points) / n, sum(y * y for x, y in points) / n, sum(x * y for x, y in points) / n]


def test_every_device_is_four_slots_about_the_centre(tmp_path):
    placed, message = plan(tmp_path, 8, 8, "{t1 t2 t3} {s1 s2 s3 s4}", "x1 f1")
    assert placed is not None, message
    devices = {}
    for slot, device in placed.items():
        devices.setdefault(device, []).append(slot)
    assert sorted(devices) == sorted(["diode", "reference", "t1", "t2", "t3", "s1", "s2", "s3", "s4", "x1", "f1"])
    for device in devices:
        points = positions(placed, device, 8, 8)
        assert len(points) == 4
        assert moments(points)[:2] == pytest.approx([0, 0], abs=1e-9)


def test_diode_and_reference_share_every_moment(tmp_path):
    placed, message = plan(tmp_path, 8, 8, "{t1 t2 t3} {s1 s2 s3 s4}", "x1 f1")
    assert placed is not None, message
    diode = moments(positions(placed, "diode", 8, 8))
    reference = moments(positions(placed, "reference", 8, 8))
    assert diode == pytest.approx(reference, abs=1e-9)


def test_pick_takes_the_set_nearest_the_target_in_either_order(tmp_path):
    grid = "{{1 3} {1 3}}"
    for order in ("{0 0} {1 1}", "{1 1} {0 0}"):
        result = call(tmp_path, f"lindex [bias::pick {{{order}}} 1 {{9 9}} {grid}] 0 0")
        assert result.returncode == 0, result.stderr
        assert result.stdout.split() == ["1", "1"]
        result = call(tmp_path, f"lindex [bias::pick {{{order}}} 1 {{1 1}} {grid}] 0 0")
        assert result.stdout.split() == ["0", "0"]


def test_a_tie_goes_to_the_set_listed_first(tmp_path):
    grid = "{{1 3} {1 3}}"
    result = call(tmp_path, f"lindex [bias::pick {{{{0 1}} {{1 0}}}} 1 {{5 5}} {grid}] 0 0")
    assert result.stdout.split() == ["0", "1"]
    result = call(tmp_path, f"lindex [bias::pick {{{{1 0}} {{0 1}}}} 1 {{5 5}} {grid}] 0 0")
    assert result.stdout.split() == ["1", "0"]


@pytest.mark.parametrize("columns, rows, matched, others, message", [
    (7, 8, "{t1}", "", "not even"),
    (8, 2, "{t1}", "", "not even"),
    (4, 4, "{t1 t2 t3}", "", "needs 5 sets"),
    (4, 4, "{t1 t2}", "", None),
])
def test_plan_refuses_a_grid_that_cannot_hold_the_group(tmp_path, columns, rows, matched, others, message):
    grid = offsets(columns - columns % 2, max(rows - rows % 2, 2))
    placed, stderr = plan(tmp_path, columns, rows, matched, others, grid)
    if message is None:
        assert placed is not None, stderr
    else:
        assert placed is None and message in stderr


def test_plan_refuses_offsets_that_do_not_fit_the_grid(tmp_path):
    placed, stderr = plan(tmp_path, 8, 8, "{t1}", "", "{{5 15 25 35} {7.5 22.5}}")
    assert placed is None and "the offsets give 4 columns and 2 rows" in stderr
    placed, stderr = plan(tmp_path, 8, 8, "{t1}", "", "{garbled")
    assert placed is None
