import math
import re

import numpy as np
import pytest

from conftest import ROOT, run, tcl, tool

SIZER = ROOT / "sizer"
CONFIG = ROOT / "config" / "pa_aging.tcl"


def sizer(tmp_path, body, parts=("spice", "config", "sbjt", "equations", "unit")):
    return tcl(tmp_path, body, [f"{part}.tcl" for part in parts], folder=SIZER)


def configuration(tmp_path, change, name="pa_aging"):
    text = CONFIG.read_text()
    if change is not None:
        pattern, replacement = change
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        assert count == 1, pattern
    path = tmp_path / f"{name}.tcl"
    path.write_text(text)
    return path


BAD_CONFIGURATIONS = {
    "garbled": ((r"^set cut_span (.*)$", r"set cut_span {\1"), "not a list of set commands"),
    "command": ((r"^set bits (.*)$", "set bits \\1\nexec true"), "not a list of set commands"),
    "twice": ((r"^set bits (.*)$", "set bits \\1\nset bits 10"), "sets 'bits' twice"),
    "lacking": ((r"^set noise_budget .*\n", ""), "leaves out noise_budget"),
    "unknown": ((r"^set bits (.*)$", "set bits \\1\nset gain 3"), "unknown input 'gain'"),
    "negative": ((r"^set side_current .*$", "set side_current -7e-6"), "side_current '-7e-6'"),
    "text": ((r"^set resolution .*$", "set resolution fine"), "resolution 'fine'"),
    "zero": ((r"^set degeneration .*$", "set degeneration 0"), "degeneration '0'"),
    "fractional_count": ((r"^set bits .*$", "set bits 10.5"), "bits '10.5'"),
    "tolerance_one": ((r"^set ibias_tolerance .*$", "set ibias_tolerance 1"), "ibias_tolerance '1'"),
    "nokit": ((r"^set kit .*$", "set kit nokit"), "kit 'nokit'"),
    "units": ((r"^set units_per_side .*$", "set units_per_side 50"), "units_per_side 50"),
    "resolution": ((r"^set resolution .*$", "set resolution 10"), "resolution 10"),
    "span": ((r"^set cut_span .*$", "set cut_span 20.5"), "cut_span 20.5"),
}


def test_configurations_read(tmp_path):
    for name in ("pa_aging", "lna_bias"):
        result = sizer(tmp_path, f"config::read {{{ROOT / 'config' / (name + '.tcl')}}}")
        assert result.returncode == 0, result.stderr
        values = result.stdout.split()
        assert values[values.index("config") + 1] == name


@pytest.mark.parametrize("case", sorted(BAD_CONFIGURATIONS))
def test_bad_configuration_is_refused_and_nothing_is_written(tmp_path, case):
    change, message = BAD_CONFIGURATIONS[case]
    path = configuration(tmp_path, change)
    build = tmp_path / "build"
    report = tmp_path / "report.rst"
    result = run([tool("tclsh"), str(SIZER / "size.tcl"), "-short", "-template", str(ROOT / "config" / "pa_aging.sizing.tcl"),
                  str(path), str(build), str(report)], cwd=ROOT)
    assert result.returncode != 0
    assert message in result.stderr
    assert not build.exists() and not report.exists()


def test_missing_configuration_is_refused(tmp_path):
    result = sizer(tmp_path, f"config::read {{{tmp_path / 'absent.tcl'}}}")
    assert result.returncode != 0
    assert "cannot read configuration" in result.stderr


def test_configuration_name_must_match_its_file(tmp_path):
    path = configuration(tmp_path, None, name="other")
    result = sizer(tmp_path, f"config::read {{{path}}}")
    assert result.returncode != 0
    assert "does not match the file's name" in result.stderr


@pytest.mark.parametrize("arguments, message", [
    ([], "usage"),
    (["-template"], "-template needs a value"),
    (["-fast", "a", "b", "c"], "unknown option -fast"),
    (["a", "b", "c"], "names no sizing file"),
    (["-jobs", "0", "-template", "t", "a", "b", "c"], "-jobs '0'"),
])
def test_bad_arguments_are_refused(arguments, message):
    result = run([tool("tclsh"), str(SIZER / "size.tcl"), *arguments])
    assert result.returncode != 0
    assert message in result.stderr


def solve(tmp_path, s, resolution, target):
    result = sizer(tmp_path, f"equations::solve {s} {resolution} {target}")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    return {words[i]: float(words[i + 1]) for i in range(0, len(words), 2)}


def test_equations_give_the_papers_results_with_its_figure(tmp_path):
    figures = solve(tmp_path, 40, 0.02, 20.4)
    assert figures["lsb_na_per_ua"] == pytest.approx(0.4)
    assert figures["full_scale_na_per_ua"] == pytest.approx(408)
    assert figures["codes"] == pytest.approx(1020)
    assert figures["bits"] == 10
    assert figures["full_scale_ratio"] == pytest.approx(0.408)


def test_equations_with_the_plans_npn13g2_figure(tmp_path):
    figures = solve(tmp_path, 53.1, 0.02, 20.4)
    assert figures["full_scale_ratio"] == pytest.approx(0.5416, abs=1e-4)
    assert figures["codes"] == pytest.approx(1020)


def test_equations_count_bits_just_past_a_power_of_two(tmp_path):
    assert solve(tmp_path, 40, 0.02, 20.48)["bits"] == 10
    assert solve(tmp_path, 40, 0.02, 20.5)["bits"] == 11


@pytest.mark.parametrize("arguments", ["0 0.02 20.4", "40 -0.02 20.4", "forty 0.02 20.4"])
def test_equations_refuse_bad_input(tmp_path, arguments):
    result = sizer(tmp_path, f"equations::solve {arguments}")
    assert result.returncode != 0
    assert "equations need a positive" in result.stderr


@pytest.mark.parametrize("output, message", [
    ("figure a 1\n", "did not print figure 'b'"),
    ("figure a 1\nfigure a 2\nfigure b 3\n", "printed figure 'a' twice"),
    ("figure a 1\nfigure b nan(ind)\n", "which is not a number"),
])
def test_figures_refuse_missing_repeated_and_garbled_values(tmp_path, output, message):
    (tmp_path / "output.txt").write_text(output)
    result = sizer(tmp_path, "spice::figures [spice::slurp output.txt] {a b} test")
    assert result.returncode != 0
    assert message in result.stderr


VALUES = "units_per_side 4 side_current 7e-6 degeneration 0.05 cut_span 10"


def pair_output(pairs, small=1e-7, large=0.98e-7, swap=None, drop=None):
    lines = []
    for index in range(1, pairs + 1):
        step = -small * 0.05 if index != swap else small * 0.05
        lines += [f"figure f1_{index} {step}", f"figure f2_{index} {-step}", f"figure f3_{index} 1e-9",
                  f"figure f4_{index} {1e-9 + 10 * large}", f"figure vbe_{index} 0.6", f"figure vr_{index} 0.05"]
    return "\n".join(line for line in lines if drop is None or not line.startswith(f"figure {drop} ")) + "\n"


def pair_count(tmp_path):
    result = sizer(tmp_path, f"llength [sbjt::pairs {{{VALUES}}}]")
    assert result.returncode == 0, result.stderr
    return int(result.stdout)


def test_pair_results_from_a_known_output(tmp_path):
    count = pair_count(tmp_path)
    (tmp_path / "output.txt").write_text(pair_output(count))
    result = sizer(tmp_path, f"lindex [sbjt::results [spice::slurp output.txt] {{{VALUES}}} test] 0")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    figures = dict(zip(words[::2], words[1::2]))
    # the deck draws one unit a side, so its currents scale by the 4 units
    assert float(figures["small"]) == pytest.approx(4e-7)
    assert float(figures["large"]) == pytest.approx(3.92e-7)


@pytest.mark.parametrize("change, message", [
    ({"swap": 2}, "must rise as Q1 heats"),
    ({"drop": "f4_3"}, "did not print figure 'f4_3'"),
])
def test_pair_results_refuse_a_falling_or_missing_figure(tmp_path, change, message):
    count = pair_count(tmp_path)
    (tmp_path / "output.txt").write_text(pair_output(count, **change))
    result = sizer(tmp_path, f"sbjt::results [spice::slurp output.txt] {{{VALUES}}} test")
    assert result.returncode != 0
    assert message in result.stderr


def test_rppd_length_follows_the_kits_model(tmp_path, pdk_root):
    result = sizer(tmp_path, "list [sbjt::sheet] [sbjt::length 1785.7]")
    assert result.returncode == 0, result.stderr
    sheet, length = map(float, result.stdout.split())
    text = (pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models" / "cornerRES.lib").read_text()
    section = re.search(r"(?is)\n\.lib\s+res_typ\s*\n(.*?)\.endl", text).group(1)
    assert sheet == float(re.search(r"rsh_rppd\s*=\s*(\S+)", section).group(1))
    assert length == pytest.approx(10.07, abs=0.01)


def test_hand_figure_matches_an_independent_calculation(tmp_path):
    result = sizer(tmp_path, "sbjt::hand 7e-6 0.6143 0.0498 27")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    figures = dict(zip(words[::2], map(float, words[1::2])))
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    slope = (1.056 + 2.30 * vt - 0.6143) / 300.15
    assert figures["s"] == pytest.approx(7e-6 * slope / (1.018 * vt + 0.0498), rel=1e-6)
    assert 1.5e-7 < figures["s"] < 1.6e-7


def unit_output(currents):
    return "".join(f"figure unit{index} {value}\n" for index, value in enumerate(currents, 1))


def test_unit_spread_against_numpy(tmp_path):
    currents = np.random.default_rng(3).normal(1.9e-9, 0.02e-9, 200)
    (tmp_path / "output.txt").write_text(unit_output(currents))
    result = sizer(tmp_path, "unit::spread [spice::slurp output.txt] test")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    figures = dict(zip(words[::2], map(float, words[1::2])))
    assert figures["mean"] == pytest.approx(currents.mean(), rel=1e-9)
    assert figures["sigma"] == pytest.approx(currents.std(ddof=1) / currents.mean(), rel=1e-6)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("figure unit17 ", "figure unit17x "), "did not print figure 'unit17'"),
    (lambda text: re.sub(r"(?m)^figure unit5 .*$", "figure unit5 -", text), "not a number"),
    (lambda text: re.sub(r"(?m)^(figure unit\d+) .*$", r"\1 -1e-9", text), "mean unit current"),
])
def test_unit_spread_refuses_bad_output(tmp_path, edit, message):
    (tmp_path / "output.txt").write_text(edit(unit_output([1.9e-9] * 200)))
    result = sizer(tmp_path, "unit::spread [spice::slurp output.txt] test")
    assert result.returncode != 0
    assert message in result.stderr


def report(tmp_path, body):
    return sizer(tmp_path, body, parts=("spice", "config", "sbjt", "equations", "unit", "report"))


@pytest.mark.parametrize("measured, verdict", [(1.1499, "met"), (1.1501, "missed"), (0.8501, "met"), (0.8499, "missed")])
def test_judge_just_inside_and_past_each_bound(tmp_path, measured, verdict):
    result = report(tmp_path, f"dict get [report::judge x {measured} 1.0 0.85 1.15] verdict")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == verdict


def test_sigmas_agree_within_three_standard_errors_in_both_orders(tmp_path):
    limit = math.exp(3 * math.sqrt(1 / 78 + 1 / 398))
    for first, second in ((1.0, 1.0 * limit * 0.999), (1.0 * limit * 0.999, 1.0)):
        result = report(tmp_path, f"report::agree {{sigma {first} count 40}} {{sigma {second} count 200}}")
        assert result.returncode == 0, result.stderr
        ratio, bound = map(float, result.stdout.split())
        assert bound == pytest.approx(limit, rel=1e-9)
        assert ratio == pytest.approx(first / second)


@pytest.mark.parametrize("difference, verdict", [(0.999, "met"), (1.001, "missed"), (-0.999, "met"), (-1.001, "missed")])
def test_means_agree_within_three_standard_errors(tmp_path, difference, verdict):
    limit = 3 * 0.3 * math.sqrt(1 / 40 + 1 / 200)
    result = report(tmp_path, f"dict get [report::shift x {{mean {difference * limit} count 40}} {{mean 0 sigma 0.3 count 200}}] verdict")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == verdict


@pytest.mark.parametrize("text, message", [
    ("set offset_tt_48 {0.1 0.3 200}\nset offset_hot_48 {0.1 0.3 200}\n", "not an offset of the long form"),
    ("set offset_tt_48 {0.1 -0.3 200}\n", "not a mean, a positive sigma"),
    ("set offset_tt_48 {0.1 0.3}\n", "not a mean, a positive sigma"),
    ("set offset_tt_48 {0.1 0.3 200\n", "not a list of set commands"),
    ("# nothing\n", "holds no offset"),
])
def test_long_form_table_refuses_bad_files(tmp_path, text, message):
    (tmp_path / "table.tcl").write_text(text)
    result = report(tmp_path, "report::montecarlo_read table.tcl")
    assert result.returncode != 0
    assert message in result.stderr


def test_equations_take_the_measured_figure_per_microampere(tmp_path):
    pair = "kind {} current 7e-6 resistance 0 small 1.45e-7 large 1.4476e-7 vbe 0.61 vr 0.05"
    table = f"[dict create hbt_typ_27 [list [dict create {pair.format('plain')}] [dict create {pair.format('degenerated')}]]]"
    result = report(tmp_path, f"dict get [report::equations {{side_current 7e-6 resolution 0.02 range_target 20.4}} {table}] degenerated")
    assert result.returncode == 0, result.stderr
    words = result.stdout.split()
    figures = dict(zip(words[::2], map(float, words[1::2])))
    assert figures["s"] == pytest.approx(20.68, rel=1e-4)
    assert figures["full_scale_ratio"] == pytest.approx(20.4 * 20.68 / 2 / 1000, rel=1e-4)


def test_long_form_table_is_read_back(tmp_path):
    (tmp_path / "table.tcl").write_text("# generated\nset offset_fast_cold_48 {-0.03 0.31 200}\n")
    result = report(tmp_path, "dict get [report::montecarlo_read table.tcl] fast_cold,48 sigma")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(0.31)


@pytest.mark.parametrize("edit, message", [
    (lambda text: re.sub(r"(?m)^set s_bjt_tt .*\n", "", text), "lack s_bjt_tt"),
    (lambda text: re.sub(r"(?m)^set offset_sigma_tt .*$", "set offset_sigma_tt -0.3", text), "offset_sigma_tt '-0.3'"),
    (lambda text: text + "exec true\n", "not a list of set commands"),
])
def test_signoff_figures_refuse_bad_files(tmp_path, edit, message):
    path = tmp_path / "figures.tcl"
    path.write_text(edit((ROOT / "config" / "pa_aging.signoff.tcl").read_text()))
    result = report(tmp_path, f"report::figures {{{path}}}")
    assert result.returncode != 0
    assert message in result.stderr


def test_a_small_pair_deck_against_the_hand_figure(tmp_path, pdk_root):
    values = "units_per_side 4 side_current 2e-6 degeneration 0.05 cut_span 10"
    body = (f"set spice::jobs 1\n"
            f"set output [dict get [spice::batch runs [dict create typ [sbjt::deck {{{values}}} hbt_typ res_typ 27]]] typ]\n"
            f"set pair [lindex [sbjt::results $output {{{values}}} typ] 3]\n"
            f"set result [list [dict get $pair small] [dict get $pair large] [dict get $pair vbe] [dict get $pair vr] [dict get $pair current]]")
    result = sizer(tmp_path, body)
    assert result.returncode == 0, result.stderr
    small, large, vbe, vr, current = map(float, result.stdout.split())
    assert current == 0.5e-6
    assert vr == pytest.approx(0.05, rel=0.02)
    vt = 1.380649e-23 * 300.15 / 1.602176634e-19
    hand = current * (1.056 + 2.30 * vt - vbe) / 300.15 / (1.018 * vt + vr)
    assert small == pytest.approx(hand, rel=0.15)
    assert large == pytest.approx(small, rel=0.05)


@pytest.mark.parametrize("deck, message", [
    ("broken deck\nr1 a 0 1k\n.control\nop\nlet x = v(nowhere)\necho \"sizer end\"\n.endc\n.end\n", "ngspice failed on broken"),
    ("broken deck\nr1 a 0 1k\ni1 0 a 1m\n.control\nop\necho \"figure x 1\"\n.endc\n.end\n", "ended before its end marker"),
    ("broken deck\nr1 a 0 1k\n.control\nop\necho \"Error: planted\"\necho \"sizer end\"\n.endc\n.end\n", "ngspice failed on broken"),
])
def test_batch_refuses_an_ngspice_error_and_a_missing_end(tmp_path, pdk_root, deck, message):
    (tmp_path / "deck.sp").write_text(deck)
    result = sizer(tmp_path, "spice::batch runs [dict create broken [spice::slurp deck.sp]]")
    assert result.returncode != 0
    assert message in result.stderr


# The tool's unit deck against the DAC note's unit_mismatch bench, a deck of
# its own with a 418-unit diode at 1 uA, so that both units carry 2.39 nA.
# The two draw different samples, so their sigmas agree only within their
# statistical spread, three standard errors of a 200-sample sigma each.
def test_unit_spread_against_the_unit_mismatch_bench(tmp_path, pdk_root):
    result = sizer(tmp_path, "set spice::jobs 1\n"
                             "set output [dict get [spice::batch runs [dict create unit [unit::deck 1 86 [expr {1e-6 / 418}] tt 1]]] unit]\n"
                             "set result [dict get [unit::spread $output unit] sigma]")
    assert result.returncode == 0, result.stderr
    tool_sigma = float(result.stdout)
    bench = run([tool("tclsh"), str(ROOT / "benches" / "unit_mismatch.tcl"), str(tmp_path / "bench"), "1", "86", "418", "tt", "1"],
                timeout=300)
    assert bench.returncode == 0, bench.stderr
    bench_sigma = float(re.search(r"sigma (\S+) %", bench.stdout).group(1)) / 100
    limit = math.exp(3 * math.sqrt(2 / (2 * 199)))
    assert 1 / limit < tool_sigma / bench_sigma < limit
    assert 0.005 < tool_sigma < 0.05


def test_batch_stops_a_run_that_hangs(tmp_path):
    deck = "hanging deck\nr1 a 0 1k\n.control\nlet x = 0\nwhile x ge 0\nlet x = x + 1\nend\n.endc\n.end\n"
    (tmp_path / "deck.sp").write_text(deck)
    result = sizer(tmp_path, "set spice::limit 2\nspice::batch runs [dict create hanging [spice::slurp deck.sp]]")
    assert result.returncode != 0
    assert "hanging (no end within 2 s)" in result.stderr


# The whole tool, long form and then short form, with its sample counts cut
# down so that it runs in seconds. The figures are too few to mean anything,
# so only the reports' structure and the comparisons' verdicts are checked.
def small_driver(tmp_path):
    driver = tmp_path / "driver.tcl"
    driver.write_text(
        f"source {{{SIZER / 'size.tcl'}}}\n"
        "set size::forms {long {offset_units {48} offset_samples 3 unit_seeds {1}} short {offset_units {} offset_samples 3 unit_seeds {1}}}\n"
        "set unit::shapes {{1 20}}\n"
        "if {[catch {size::main $argv} message]} {puts stderr $message; exit 1}\n")
    return [tool("tclsh"), str(driver), "-jobs", "2", "-template", str(ROOT / "config" / "pa_aging.sizing.tcl")]


def test_tool_runs_both_forms_end_to_end(tmp_path, pdk_root):
    config = configuration(tmp_path, None)
    command = small_driver(tmp_path)
    for form, report_name in (([], "long.rst"), (["-short"], "short.rst")):
        result = run([*command, *form, str(config), str(tmp_path / "build"), str(tmp_path / report_name)], timeout=300)
        assert result.returncode == 0, result.stderr
        text = (tmp_path / report_name).read_text()
        assert text.startswith(".. generated by sizer/size.tcl")
        for heading in ("Thermal transconductance", "Equations 18 to 21", "Pair offset", "DAC unit spread", "Comparisons"):
            assert f"\n{heading}\n" in text
        assert "missed" not in text
    assert (tmp_path / "pa_aging.montecarlo.tcl").read_text().count("set offset_") == 2
    assert "short form against long form" in (tmp_path / "short.rst").read_text()


def test_tool_fails_on_a_signoff_figure_twice_its_own(tmp_path, pdk_root):
    figures = tmp_path / "figures.tcl"
    text = (ROOT / "config" / "pa_aging.signoff.tcl").read_text()
    figures.write_text(re.sub(r"(?m)^set s_bjt_slow_hot (\S+)$", lambda m: f"set s_bjt_slow_hot {2 * float(m.group(1))}", text))
    result = run([*small_driver(tmp_path), "-signoff", str(figures), str(configuration(tmp_path, None)),
                  str(tmp_path / "build"), str(tmp_path / "long.rst")], timeout=300)
    assert result.returncode != 0
    assert "a comparison missed its bound" in result.stderr
    assert "slow_hot against the dc testbench's s_bjt_na_per_k: 127.2 against 252.4, ratio 0.504 within 0.900 to 1.100: missed" in result.stdout
