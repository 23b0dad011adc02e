import re
import shutil
import subprocess

import pytest

from conftest import CASES, PDK_ROOT, ROOT, SIZING, run, tool

BENCHES = ROOT / "benches"
MODELS = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
CELL = "dtmon_pa_aging_front"


@pytest.fixture(scope="module")
def front(tmp_path_factory):
    if not (MODELS / "cornerHBT.lib").is_file():
        pytest.fail(f"the IHP SG13G2 ngspice models are not under {MODELS}")
    output = tmp_path_factory.mktemp("front") / f"{CELL}.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(SIZING), str(output)])
    assert result.returncode == 0, result.stderr
    return output


def header(folder, title="* tt"):
    path = folder / "header.spice"
    path.write_text("\n".join([
        title, f".lib {MODELS}/cornerMOShv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
        f".lib {MODELS}/cornerCAP.lib cap_typ", f".lib {MODELS}/cornerHBT.lib hbt_typ",
        ".temp 27", ".param vdd=3.3", ""]))
    return path


def bench(folder, netlist, script, deck):
    folder.mkdir(exist_ok=True)
    result = run([tool("tclsh"), str(BENCHES / f"{script}.tcl"), str(deck), CELL], timeout=600,
                 env={"SIGNOFF_HEADER": str(header(folder)), "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)})
    figures = {}
    for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout):
        figures.setdefault(name, []).append(float(value))
    return result, figures


def once(result, figures, name):
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert len(figures.get(name, [])) == 1, f"{name} printed {figures.get(name)}"
    return figures[name][0]


def variant(folder, deck, old, new):
    text = (BENCHES / deck).read_text()
    assert old in text
    path = folder / f"variant_{deck}"
    path.write_text(text.replace(old, new))
    return path


def test_ac_short_form_prints_the_bandwidth_once(tmp_path, front):
    result, figures = bench(tmp_path / "run", front, "ac", BENCHES / "ac.sp")
    assert 10 < once(result, figures, "bw_khz") < 10e3


def test_ac_step_response_agrees_with_the_small_signal_corner(tmp_path, front):
    result, figures = bench(tmp_path / "run", front, "ac", BENCHES / "ac_long.sp")
    once(result, figures, "bw_khz")
    steps = dict(re.findall(r"(?m)^ac: code (\d+) rise_us \S+ bw_khz (\S+)$", result.stdout))
    corners = dict(re.findall(r"(?m)^ac: code (\d+) small_signal_khz (\S+)$", result.stdout))
    assert len(steps) == 3 and steps.keys() == corners.keys()
    for code in steps:
        assert float(steps[code]) == pytest.approx(float(corners[code]), rel=0.2)


@pytest.fixture(scope="module")
def noise(tmp_path_factory, front):
    return bench(tmp_path_factory.mktemp("noise"), front, "noise", BENCHES / "noise.sp")


def test_noise_short_form_takes_the_worse_of_codes_0_and_1023(noise):
    result, figures = noise
    worst = once(result, figures, "noise_mk")
    codes = dict(re.findall(r"(?m)^noise: code (\d+) output_uv \S+ noise_mk (\S+)$", result.stdout))
    assert sorted(codes) == ["0", "1023"]
    assert worst == pytest.approx(max(float(value) for value in codes.values()), rel=1e-4)
    assert 0.1 < worst < 100


def test_noise_integral_agrees_with_the_total_that_ngspice_integrates(noise):
    result, figures = noise
    once(result, figures, "noise_mk")
    ours = dict(re.findall(r"(?m)^noise: code (\d+) output_uv (\S+) ", result.stdout))
    theirs = dict(re.findall(r"(?m)^noise: code (\d+) ngspice_total (\S+) ", result.stdout))
    assert ours.keys() == theirs.keys() and ours
    for code in ours:
        assert float(ours[code]) * 1e-6 == pytest.approx(float(theirs[code]), rel=0.01)


def test_dac_noise_estimate_is_absent_at_code_0_and_present_at_code_1023(noise):
    result, figures = noise
    once(result, figures, "noise_mk")
    densities = dict(re.findall(r"(?m)^noise: code (\d+) .* dac_density (\S+)$", result.stdout))
    ilsb = float(re.search(r"(?m)^set ilsb (\S+)$", SIZING.read_text()).group(1))
    full = 1023 * ilsb
    assert float(densities["0"]) == 0
    assert float(densities["1023"]) == pytest.approx(2 * 1.602e-19 * full * 3, rel=1e-3)


@pytest.mark.parametrize("script", ["startup", "supply_step"])
def test_transient_short_forms_print_settling_and_vce_once(tmp_path, front, script):
    result, figures = bench(tmp_path / "run", front, script, BENCHES / f"{script}.sp")
    assert 0 <= once(result, figures, "settle_us") < 1000
    assert 0.5 < once(result, figures, "vce_max_v") < 1.5


def test_startup_holds_vce_at_code_0_where_no_bleed_holds_the_q2_collector(tmp_path, front):
    deck = variant(tmp_path, "startup.sp", "set bench_codes = ( $&zero_code )", "set bench_codes = ( 0 )")
    result, figures = bench(tmp_path / "run", front, "startup", deck)
    assert once(result, figures, "vce_max_v") < 1.5


@pytest.mark.parametrize("script", ["ac", "noise", "startup", "supply_step"])
def test_a_code_that_does_not_balance_fails_the_bench(tmp_path, front, script):
    deck = variant(tmp_path, f"{script}.sp", ".include front_circuit.sp", ".include front_circuit.sp\niflood bleed 0 20u")
    result, figures = bench(tmp_path / "run", front, script, deck)
    assert result.returncode != 0
    assert "did not balance" in result.stderr
    assert not {"bw_khz", "noise_mk", "settle_us", "vce_max_v"} & set(figures)


def test_an_ngspice_error_fails_the_bench(tmp_path, front):
    deck = variant(tmp_path, "ac.sp", "set bench_codes = ( $&zero_code )",
                   "set bench_codes = ( $&zero_code )\nlet broken = nosuchvector + 1")
    result, figures = bench(tmp_path / "run", front, "ac", deck)
    assert result.returncode != 0
    assert "ngspice reported" in result.stderr
    assert "bw_khz" not in figures


MARKER = "point: operating point solved again at code 96, dt 0.4 K, common 0 K\n"
ABORTED = "op simulation(s) aborted\n"


@pytest.fixture
def failed_once(tmp_path):
    shutil.copy(CASES / "op_solved_again.sp", tmp_path)
    (tmp_path / ".spiceinit").write_text("optran 1 1 1 0 0 0\n")
    result = run([tool("ngspice"), "-b", "op_solved_again.sp"], cwd=tmp_path, timeout=60)
    assert result.returncode == 0, result.stderr
    assert result.stdout.count(MARKER) == 1 and result.stderr.count(ABORTED) == 1
    return result.stdout, result.stderr


# Prints 1 when the messages that run::solved_again keeps still hold an error.
def solved_again(folder, output, messages):
    (folder / "output.txt").write_text(output)
    (folder / "messages.txt").write_text(messages)
    script = (f"source {{{BENCHES / 'run.tcl'}}}\n"
              "set kept [run::solved_again [run::slurp output.txt] [run::slurp messages.txt]]\n"
              "puts [regexp $run::errors $kept]\n")
    return subprocess.run([tool("tclsh")], input=script, cwd=folder, capture_output=True, text=True, timeout=60)


def test_a_point_solved_again_leaves_no_error_of_its_failure(tmp_path, failed_once):
    output, messages = failed_once
    result = solved_again(tmp_path, output, messages)
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "0"
    assert re.search(r"(?m)^Error: The operating point could not be simulated", messages)


@pytest.mark.parametrize("change, counts", [
    (lambda output, messages: (output.replace(MARKER, ""), messages), "aborted 1 operating points and the deck solved 0"),
    (lambda output, messages: (output.replace(MARKER, MARKER.replace("solved", "solve")), messages), "aborted 1 operating points and the deck solved 0"),
    (lambda output, messages: (output, messages.replace(ABORTED, ABORTED * 2)), "aborted 2 operating points and the deck solved 1"),
    (lambda output, messages: (output, messages.replace(ABORTED, "")), "aborted 0 operating points and the deck solved 1"),
    (lambda output, messages: (output.replace(MARKER, MARKER * 2), messages), "aborted 1 operating points and the deck solved 2"),
])
def test_failed_points_and_second_solutions_must_pair(tmp_path, failed_once, change, counts):
    result = solved_again(tmp_path, *change(*failed_once))
    assert result.returncode != 0
    assert counts in result.stderr


@pytest.mark.parametrize("line", ["Error: Transient op failed, timestep too small", "tran simulation(s) aborted",
                                  "Error: incomplete or empty netlist"])
def test_other_failures_stay_beside_a_point_solved_again(tmp_path, failed_once, line):
    output, messages = failed_once
    result = solved_again(tmp_path, output, messages.replace(ABORTED, f"{ABORTED}{line}\n"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "1"


def test_dc_bench_solves_a_failed_point_again(tmp_path, front):
    benches = tmp_path / "benches"
    shutil.copytree(BENCHES, benches)
    point = benches / "dc_point.sp"
    text = point.read_text()

    # deliberate test bug: the planted loop has no solution at the first point, and the second solution breaks it
    first = "alter idac dc = point_code * ilsb\nop\n"
    second = "option gminfactor=3 itl2=100\nop\n"
    assert first in text and second in text
    text = text.replace(first, "alter idac dc = point_code * ilsb\nif ops eq 0\nalter rplant 1e9\nend\nop\n")
    point.write_text(text.replace(second, "option gminfactor=3 itl2=100\nalter rplant 1e-9\nop\n"))
    deck = variant(tmp_path, "dc.sp", ".include front_circuit.sp",
                   ".include front_circuit.sp\nbplant xplant 0 v = v(yplant) < 0.5 ? 1 : 0\n"
                   "rplant1 xplant yplant 1\nrplant yplant 0 1e-9")

    folder = tmp_path / "run"
    folder.mkdir()
    result = run([tool("tclsh"), str(benches / "dc.tcl"), str(deck), CELL], timeout=600,
                 env={"SIGNOFF_HEADER": str(header(folder)), "SIGNOFF_NETLIST": str(front), "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert result.stdout.count("point: operating point solved again at code 0,") == 1
    assert result.stdout.count(ABORTED) == 1
    assert re.search(r"(?m)^headroom_k = ", result.stdout)


def pair_deck(folder):
    deck = (BENCHES / "noise_pair.sp").read_text().splitlines()
    head = [deck[0], f".lib {MODELS}/cornerMOShv.lib mos_tt", f".lib {MODELS}/cornerRES.lib res_typ",
            f".lib {MODELS}/cornerHBT.lib hbt_typ", ".temp 27", f".include {ROOT / 'cells' / 'dtmon_quad.spice'}"]
    path = folder / "pair.sp"
    path.write_text("\n".join(head + deck[1:]) + "\n")
    (folder / ".spiceinit").write_text((MODELS.parent / ".spiceinit").read_text() + "\nset num_threads=1\n")
    return path


def test_pair_deck_constants_equal_the_sizing_file():
    text = (BENCHES / "noise_pair.sp").read_text()
    sizing = dict(re.findall(r"(?m)^set (\w+) (\S+)$", SIZING.read_text()))
    params = dict(re.findall(r"(?m)^\.param (\w+)=(\S+)$", text))
    assert int(params["units_per_side"]) == int(sizing["units_per_side"])
    assert int(params["tail_units"]) == int(sizing["tail_units"])
    assert float(params["ibias"]) == float(sizing["ibias"])
    assert params["re_w"] == f"{sizing['re_w']}u" and params["re_l"] == f"{sizing['re_l']}u"
    assert int(params["re_segments"]) == int(sizing["re_segments"])
    for side in ("1", "2"):
        assert len(re.findall(rf"(?m)^xre{side}_\d+ .* rppd w={{re_w}} l={{re_l}}$", text)) == int(sizing["re_segments"])
    for side in ("q1", "q2"):
        assert len(re.findall(rf"(?m)^x{side}_\d+ .* dtmon_quad$", text)) * 4 == int(sizing["units_per_side"])
    assert len(re.findall(r"q\.xq1_\d+\.xu\d\.qnpn13g2", text)) == 2 * int(sizing["units_per_side"])


def test_pair_noise_matches_the_hand_estimate(tmp_path):
    deck = pair_deck(tmp_path)
    result = run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path, timeout=120)
    printed = dict(re.findall(r"(?m)^pair: (\w+) (\S+)\s*$", result.stdout))
    assert set(printed) == {"collector_current_a", "degeneration_v", "s_bjt_a_per_k", "noise_mk"}, result.stdout[-2000:]
    current, drop = float(printed["collector_current_a"]), float(printed["degeneration_v"])
    slope = abs(float(printed["s_bjt_a_per_k"]))
    boltzmann, charge, kelvin = 1.380649e-23, 1.602177e-19, 300.15
    thermal = boltzmann * kelvin / charge
    side = (thermal ** 2 * 2 * charge / current) + 4 * boltzmann * kelvin * drop / current
    dvbe = slope * (thermal + drop) / current
    hand = 1e3 * (2 * side * 9999) ** 0.5 / dvbe
    assert float(printed["noise_mk"]) == pytest.approx(hand, rel=0.1)


def test_live_netlist_drops_only_devices_shorted_to_one_net(tmp_path):
    netlist = "\n".join([
        ".subckt cell VDD VSS C",
        "X0 VSS__label1xt0 VSS VSS__label1xt3 VSS npn13g2 le=0.9u we=0.07u",
        "X1 C VSS VSS VSS npn13g2 le=0.9u we=0.07u",
        "X2 VSS VSS",
        "+ VSS VSS sg13_hv_nmos w=1u l=56u",
        "X3 VSS VSS VSS VDD sg13_hv_pmos w=1u l=1u",
        "C0 VSS VSS__label1xt0 1f",
        ".ends cell",
    ])
    script = (f"source {{{BENCHES / 'run.tcl'}}}\n"
              f"puts [run::live {{{netlist}}}]\n")
    result = subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    kept = [line.split()[0] for line in result.stdout.splitlines() if line.strip()]
    assert kept == [".subckt", "X1", "X3", "C0", ".ends"]


@pytest.mark.parametrize("title, sample", [("* tt", 0), ("* tt sample 3", 1), ("* fast_cold sample 40", 1),
                                           ("* tt ibias=2.2u", 0), ("* slow_hot ibias=2.2u sample 14", 1)])
def test_runner_tells_a_mismatch_sample_from_the_header(tmp_path, front, title, sample):
    folder = tmp_path / "run"
    folder.mkdir()
    header(folder, title)
    result = run([tool("tclsh"), str(BENCHES / "dc.tcl"), str(BENCHES / "dc.sp"), CELL], timeout=600,
                 env={"SIGNOFF_HEADER": str(folder / "header.spice"), "SIGNOFF_NETLIST": str(front), "SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert f"let mismatch_sample = {sample}" in (folder / "bench_run.sp").read_text()
    assert ("vce_max_v = " in result.stdout) == (sample == 0)
