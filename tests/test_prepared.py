import shutil
import subprocess

import pytest

from conftest import ROOT, run, tcl, tool

BENCHES = ROOT / "benches"


def call(tmp_path, body):
    return tcl(tmp_path, body, ("prepared.tcl",))


def key(tmp_path, netlist="a netlist\n", bench="dnl", form="short", options="gdac merged", scripts="probes.tcl",
        benches=None):
    path = tmp_path / "cells.spice"
    path.write_text(netlist)
    moved = f"set prepared::benches {benches}; " if benches else ""
    result = call(tmp_path, f"{moved}prepared::key {path} {bench} {form} {{{options}}} {{{scripts}}}")
    assert result.returncode == 0, result.stderr
    assert len(result.stdout.strip()) == 64
    return result.stdout.strip()


def test_key_changes_with_every_input(tmp_path):
    base = key(tmp_path)
    assert key(tmp_path) == base
    assert key(tmp_path, options="gdac merged", scripts="probes.tcl probes.tcl") == base
    changed = [key(tmp_path, netlist="a netlist \n"), key(tmp_path, bench="dac"), key(tmp_path, form="long"),
               key(tmp_path, options="gdac kept"), key(tmp_path, options="gdac merged decoder kept"),
               key(tmp_path, scripts="probes.tcl units.tcl")]
    assert base not in changed and len(set(changed)) == len(changed)


def test_key_changes_with_the_text_of_a_script(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    shutil.copy(BENCHES / "probes.tcl", benches / "probes.tcl")
    before = key(tmp_path, benches=benches)
    (benches / "probes.tcl").write_text((benches / "probes.tcl").read_text() + "\n")
    assert key(tmp_path, benches=benches) != before


def test_key_fails_on_a_missing_netlist_or_script(tmp_path):
    result = call(tmp_path, f"prepared::key {tmp_path / 'none.spice'} dnl short {{}} {{}}")
    assert result.returncode != 0 and "sha256sum failed" in result.stderr
    (tmp_path / "cells.spice").write_text("x\n")
    result = call(tmp_path, f"prepared::key {tmp_path / 'cells.spice'} dnl short {{}} {{none.tcl}}")
    assert result.returncode != 0 and "sha256sum failed" in result.stderr


# The body leaves a mark each time it runs, so a test sees whether the
# value was made or read.
def get(tmp_path, value="the prepared text"):
    folder = tmp_path / "prepared"
    body = (f"prepared::get {folder} {'0' * 64} {{"
            f"close [open {tmp_path / 'made'}-[clock microseconds] w]; set value {{{value}}}}}")
    result = call(tmp_path, body)
    assert result.returncode == 0, result.stderr
    return result.stdout.rstrip("\n"), len(list(tmp_path.glob("made-*"))), folder / f"{'0' * 64}.prepared"


def test_value_is_made_once_and_read_after(tmp_path):
    value, made, path = get(tmp_path)
    assert value == "the prepared text" and made == 1 and path.is_file()
    value, made, _ = get(tmp_path)
    assert value == "the prepared text" and made == 1
    assert not list(path.parent.glob("*.part"))


@pytest.mark.parametrize("damage", ["truncated", "garbled", "other key", "no header"])
def test_damaged_file_is_refused_and_made_again(tmp_path, damage):
    _, _, path = get(tmp_path)
    header, body = path.read_bytes().split(b"\n", 1)
    if damage == "truncated":
        path.write_bytes(header + b"\n" + body[:-3])
    elif damage == "garbled":
        path.write_bytes(header + b"\n" + body.replace(b"prepared", b"prepaRed"))
    elif damage == "other key":
        path.write_bytes(header.replace(b"0" * 64, b"1" * 64) + b"\n" + body)
    else:
        path.write_bytes(body)
    result = call(tmp_path, f"prepared::fetch {path.parent} {'0' * 64}")
    assert result.returncode == 0 and result.stdout.strip() == ""
    assert "is not whole, so it is built again" in result.stderr and not path.exists()
    path.write_bytes(header + b"\n" + body[:-3])
    value, made, _ = get(tmp_path)
    assert value == "the prepared text" and made == 2
    assert get(tmp_path)[1] == 2


def test_two_runs_started_together_both_get_the_whole_value(tmp_path):
    folder = tmp_path / "prepared"
    script = tmp_path / "run.tcl"
    script.write_text(f"source {BENCHES / 'prepared.tcl'}\n"
                      f"set value [prepared::get {folder} {'2' * 64} {{after 300; string repeat abcdefgh 500000}}]\n"
                      "puts [string length $value]\n")
    runs = [subprocess.Popen([tool("tclsh"), str(script)], stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for _ in range(2)]
    outputs = [process.communicate(timeout=120) for process in runs]
    assert [process.returncode for process in runs] == [0, 0], outputs
    assert [output[0].strip() for output in outputs] == ["4000000", "4000000"]
    result = call(tmp_path, f"string length [prepared::fetch {folder} {'2' * 64}]")
    assert result.returncode == 0 and result.stdout.strip() == "4000000"
    assert not list(folder.glob("*.part"))


@pytest.mark.parametrize("run, folder", [
    ("/work/build/signoff/pa_aging/spec/dac/tt", "/work/build/signoff/pa_aging/prepared"),
    ("/work/build/signoff/pa_aging/faults/m1b_wide/run/spec/dc/tt_sample_1",
     "/work/build/signoff/pa_aging/faults/m1b_wide/run/prepared"),
    ("/tmp/bench", "/tmp/bench/prepared"),
])
def test_prepared_folder_lies_beside_spec(tmp_path, run, folder):
    result = call(tmp_path, f"prepared::folder {run}")
    assert result.stdout.strip() == folder


def test_missing_sha256sum_fails(tmp_path):
    script = tmp_path / "run.tcl"
    script.write_text(f"source {BENCHES / 'prepared.tcl'}\nputs [prepared::digest {{}} text]\n")
    result = run([tool("tclsh"), str(script)], env={"PATH": str(tmp_path)})
    assert result.returncode != 0 and "sha256sum failed" in result.stderr
