import math
import re

import pytest

from conftest import CASES, PDK_ROOT, ROOT, SIZING, run, tool

BENCHES = ROOT / "benches"
KIT = PDK_ROOT / "ihp-sg13g2" / "libs.tech" / "ngspice"
FIGURES = ("offset_k", "headroom_k", "low_headroom_k", "high_headroom_k", "sens_v_per_k", "idd_ua", "vce_max_v", "ctr_db", "s_bjt_na_per_k")
ERROR = re.compile(r"^\s*(error|fatal)\b|no such (device|variable|vector)|simulation\(s\) aborted|"
                   r"timestep too small|could not find|cannot compute|is not available", re.I | re.M)
DECKS = ("dc", "ac", "noise", "startup", "supply_step")


class Run:
    def __init__(self, result):
        self.output = result.stdout + result.stderr
        self.returncode = result.returncode
        self.errors = ERROR.findall(self.output)
        self.values = {}
        for name, value in re.findall(r"^(\w+) = (\S+)\s*$", self.output, re.M):
            self.values.setdefault(name, []).append(float(value))

    @property
    def failed(self):
        return self.returncode != 0 or bool(self.errors)

    def value(self, name):
        assert not self.failed, self.output[-3000:]
        assert len(self.values.get(name, [])) == 1, f"{name} printed {self.values.get(name)}"
        return self.values[name][0]

    def lines(self, start):
        return [line for line in self.output.splitlines() if line.startswith(start)]

    def balances(self):
        found = re.findall(r"^balance: code (\S+) common (\S+) K at (\S+) K after (\d+) iterations$", self.output, re.M)
        return [(float(code), float(common), float(t), int(iterations)) for code, common, t, iterations in found]


@pytest.fixture(scope="module")
def kit():
    if not (KIT / ".spiceinit").is_file():
        pytest.fail(f"the IHP SG13G2 ngspice setup is not under {KIT}")
    return KIT


@pytest.fixture(scope="module")
def core(tmp_path_factory, kit):
    output = tmp_path_factory.mktemp("core") / "dtmon_pa_aging_front.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(SIZING), str(output)])
    assert result.returncode == 0, result.stderr
    return output


# The decks include their shared circuit and control scripts by name, so each
# run gets a copy of the benches beside its deck.
def simulate(folder, kit, lines, netlist=None):
    for script in BENCHES.glob("*.sp"):
        target = folder / script.name
        if not target.exists():
            target.write_text(script.read_text())
    models = kit / "models"
    head = [f".lib {models}/cornerMOShv.lib mos_tt", f".lib {models}/cornerRES.lib res_typ",
            f".lib {models}/cornerHBT.lib hbt_typ", ".temp 27"]
    if netlist:
        head.append(f".include {netlist}")
    (folder / ".spiceinit").write_text((kit / ".spiceinit").read_text() + "\nset num_threads=1\n")
    deck = folder / "deck.sp"
    deck.write_text("\n".join(["dc bench test", *head, *lines, ".end"]) + "\n")
    return Run(run([tool("ngspice"), "-b", str(deck)], cwd=folder, timeout=120))


def bench_circuit(deck="dc.sp"):
    text = re.sub(r"(?ms)^\.control\b.*?^\.endc\b", "", (BENCHES / deck).read_text())
    return [line for line in text.splitlines()[1:] if line.strip() and line.strip().lower() != ".end"]


def control(*lines):
    return [".control", *lines, ".endc"]


def include(name):
    return f".include {BENCHES / name}"


def units():
    return [include("pa_aging_units.sp")]


SEARCH = [include("search.sp")]


def search(code, guess, common=0):
    return [f"let balance_code = {code}", f"let balance_common = {common}", f"let balance_guess = {guess}",
            include("balance.sp")]


def point(dt, code, common=0):
    return [f"let point_dt = {dt}", f"let point_code = {code}", f"let point_common = {common}", include("dc_point.sp")]


def short_form():
    return bench_circuit() + control(include("dc_measure.sp"), 'echo "ops = $&ops"')


def sizing_value(folder, name):
    script = folder / "read.tcl"
    script.write_text(f"source {ROOT / 'cells' / 'sizing.tcl'}\nputs [dict get [sizing::read {SIZING}] {name}]\n")
    result = run([tool("tclsh"), str(script)])
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


def test_bench_constants_equal_the_sizing_file(tmp_path):
    text = (BENCHES / "front_circuit.sp").read_text()
    for name, sized in (("ibias_nominal", "ibias"), ("ilsb", "ilsb"), ("zero_code", "zero_code"),
                        ("dac_ref_units", "dac_ref_units")):
        given = re.findall(rf"(?m)^\.param {name}=(\S+)$", text)
        assert len(given) == 1, f"front_circuit.sp sets {name} {len(given)} times"
        assert float(given[0]) == sizing_value(tmp_path, sized)


@pytest.mark.parametrize("deck", DECKS)
def test_short_and_long_forms_share_one_circuit(deck):
    assert bench_circuit(f"{deck}.sp") == bench_circuit(f"{deck}_long.sp")


@pytest.mark.parametrize("deck", [f"{name}{form}.sp" for name in DECKS for form in ("", "_long")])
def test_every_deck_includes_the_circuit_once_at_the_nominal_bias(tmp_path, deck):
    lines = bench_circuit(deck)
    assert lines.count(".include front_circuit.sp") == 1
    assert lines.count(".param vdd=3.3") == 1
    assert [float(value) for value in re.findall(r"(?m)^\.param ibias=(\S+)$", "\n".join(lines))] == [sizing_value(tmp_path, "ibias")]


@pytest.mark.parametrize("order", [("q1", "q2"), ("q2", "q1")])
def test_heating_one_side_moves_out_through_the_midpoint(tmp_path, kit, core, order):
    lines = [*units(), *SEARCH, *search("zero_code", 0), *point("balance_t", "zero_code"),
             "let residual = point_out - point_mid", 'echo "residual = $&residual"', "let base = balance_t"]
    for side in order:
        q1, q2 = (0.5, 0) if side == "q1" else (0, 0.5)
        lines += ["foreach unit $q1_units", f"alter $unit dtemp = base / 2 + {q1}", "end",
                  "foreach unit $q2_units", f"alter $unit dtemp = -base / 2 + {q2}", "end",
                  "alter idac dc = zero_code * ilsb", "op",
                  "let moved = v(vout) - v(vdd) / 2", f'echo "moved_{side} = $&moved"', "destroy all"]
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    assert abs(result.value("residual")) < 1e-5
    assert result.value("moved_q1") > 0.5
    assert result.value("moved_q2") < -0.5


def test_search_from_either_rail_finds_the_same_balance(tmp_path, kit, core):
    lines = [*units(), *SEARCH]
    for name, guess in (("low", -15), ("warm", -3), ("high", 8)):
        lines += [*point(guess, 0), f'echo "start_{name} = $&point_out"',
                  *search(0, guess), f'echo "balance_{name} = $&balance_t"']
    lines += [*point("balance_t", 0), "let residual = point_out - point_mid", 'echo "residual = $&residual"']
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    assert result.value("start_low") < 0.5
    assert result.value("start_high") > 3.3 - 0.5
    found = [result.value(f"balance_{name}") for name in ("low", "warm", "high")]
    assert max(found) - min(found) < 1e-4
    assert abs(result.value("residual")) < 1e-5
    assert len(result.balances()) == 3


def test_search_reports_no_crossing_when_the_bleed_is_beyond_full_scale(tmp_path, kit, core):
    lines = bench_circuit() + ["iflood bleed 0 20u"] + control(*units(), *SEARCH, *search(0, 0),
                                                             'echo "found = $&balance_found"')
    result = simulate(tmp_path, kit, lines, core)
    assert result.value("found") == 0
    assert result.lines("balance failed: no crossing for code 0 within 20 K of 0 K")
    assert not result.balances()


def test_short_form_prints_no_figure_when_nothing_balances(tmp_path, kit, core):
    lines = bench_circuit() + ["iflood bleed 0 20u"] + control(include("dc_measure.sp"), 'echo "ops = $&ops"')
    result = simulate(tmp_path, kit, lines, core)
    assert not result.failed, result.output[-3000:]
    assert not set(FIGURES) & set(result.values)
    assert len(result.lines("balance failed: no crossing")) == 3
    assert result.lines("dc: offset_k and sens_v_per_k not measured")
    assert result.lines("dc failed: headroom_k, low_headroom_k, high_headroom_k, idd_ua and vce_max_v not measured")
    assert result.lines("dc: ctr_db not measured")


@pytest.mark.parametrize("margin, found", [(-0.01, 0), (0.01, 1)])
def test_bracket_limit_just_short_of_and_just_past_the_crossing(tmp_path, kit, core, margin, found):
    lines = [*units(), *SEARCH, *search(0, -3), "let crossing = balance_t",
             f"let balance_limit = abs(crossing - 1) + {margin}", *search(0, 1),
             'echo "found = $&balance_found"']
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    assert result.value("found") == found
    assert len(result.lines("balance failed: no crossing for code 0")) == 1 - found


@pytest.mark.parametrize("guess, held", [(19.99, "19.99"), (20.01, "20")])
def test_guess_is_held_within_the_bracket_limit_of_zero(tmp_path, kit, core, guess, held):
    lines = [*units(), *SEARCH, *search(0, guess)]
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    assert not result.failed, result.output[-3000:]
    assert result.lines(f"balance failed: no crossing for code 0 within 20 K of {held} K")


def test_failed_operating_point_is_never_a_balance(tmp_path, kit, core):
    clash = ["vclash1 clash 0 1", "vclash2 clash 0 2"]
    lines = [*units(), *SEARCH, *search(0, -3), 'echo "found = $&balance_found"']
    result = simulate(tmp_path, kit, bench_circuit() + clash + control(*lines), core)
    assert result.failed
    assert result.values["found"] == [0]
    assert result.lines("balance failed: code 0 has no operating point at -3 K")
    assert not result.balances()


def test_iteration_cap_one_short_of_and_at_the_iterations_needed(tmp_path, kit, core):
    lines = [*units(), *SEARCH, *search(0, -15), "let needed = balance_iteration", 'echo "needed = $&needed"',
             "let balance_iterations = needed - 1", *search(0, -15), 'echo "short = $&balance_found"',
             "let balance_iterations = needed", *search(0, -15), 'echo "enough = $&balance_found"']
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    needed = result.value("needed")
    assert needed >= 2
    assert result.value("short") == 0
    assert result.lines(f"balance failed: code 0 not settled after {needed - 1:g} iterations")
    assert result.value("enough") == 1


def test_unit_lists_reach_every_unit_of_the_core_on_its_own_side(core):
    text = core.read_text()
    quad = text.split(".subckt dtmon_quad", 1)[1].split(".ends", 1)[0]
    drawn = [f"{instance}.{unit}" for instance in re.findall(r"(?m)^(xq[12]_\d+) ", text)
             for unit in re.findall(r"(?m)^(xu\d+) ", quad)]
    listed = (BENCHES / "pa_aging_units.sp").read_text()
    named = re.findall(r"q\.xdut\.(\S+)\.qnpn13g2", listed)
    assert sorted(named) == sorted(drawn)
    for side in ("q1", "q2"):
        lists = " ".join(re.findall(rf"(?m)^set {side}_units = \((.*)\)$", listed))
        assert all(name.startswith(f"x{side}_") for name in re.findall(r"q\.xdut\.(\S+)\.qnpn13g2", lists))


@pytest.mark.parametrize("first, second", [("high", "low"), ("low", "high")])
def test_point_takes_the_greatest_unit_vce_in_either_order(tmp_path, kit, first, second):
    lines = [(CASES / "two_units.sp").read_text()] + control(
        f"set q1_units = ( q.x{first}.qnpn13g2 )", f"set q2_units = ( q.x{second}.qnpn13g2 )",
        "let ops = 0", "let point_vce_wanted = 1", *point(0, 0), 'echo "vce = $&point_vce"')
    result = simulate(tmp_path, kit, lines)
    assert abs(result.value("vce") - 1.4) < 0.005


def test_point_of_a_mismatch_run_reads_no_vce(tmp_path, kit):
    lines = [(CASES / "two_units.sp").read_text()] + control(
        "set q1_units = ( q.xhigh.qnpn13g2 )", "set q2_units = ( q.xlow.qnpn13g2 )",
        "let ops = 0", "let point_vce_wanted = 0", *point(0, 0), 'echo "vce = $&point_vce"')
    result = simulate(tmp_path, kit, lines)
    assert result.value("vce") == 0


# ngspice in batch mode fails a deck that runs no analysis, so these control-only decks run one op first.
def plain(*lines):
    return ["r1 a 0 1k", "v1 a 0 1"] + control("op", "destroy all", *lines)


def figure_inputs(**given):
    values = dict(zero_code=188, ilsb=7.1e-10, dc_span=10, dc_common=1, dc_sens=3, dc_found_0=1, dc_found_zero=1, dc_found_1023=1,
                  dc_found_target=1, dc_found_common=1, dc_t_0=-3, dc_t_zero=0.2, dc_t_1023=15,
                  dc_idd_0=14e-6, dc_idd_1023=13e-6, dc_vce_0=0.9, dc_vce_1023=0.8, dc_t_target=10, dc_t_common=10.01)
    values.update(given)
    return plain(*(f"let {name} = {value}" for name, value in values.items()), include("dc_figures.sp"))


@pytest.mark.parametrize("given, figure, expected", [
    (dict(dc_t_0=-3, dc_t_1023=15), "headroom_k", 3),
    (dict(dc_t_0=-6, dc_t_1023=14), "headroom_k", 4),
    (dict(dc_t_0=-6, dc_t_1023=14), "low_headroom_k", 6),
    (dict(dc_t_0=-6, dc_t_1023=14), "high_headroom_k", 4),
    (dict(dc_idd_0=14e-6, dc_idd_1023=13e-6), "idd_ua", 14),
    (dict(dc_idd_0=13e-6, dc_idd_1023=14e-6), "idd_ua", 14),
    (dict(dc_vce_0=0.9, dc_vce_1023=0.8), "vce_max_v", 0.9),
    (dict(dc_vce_0=0.8, dc_vce_1023=0.9), "vce_max_v", 0.9),
    (dict(dc_t_target=10, dc_t_common=10.01), "ctr_db", 40),
    (dict(dc_t_target=10.01, dc_t_common=10), "ctr_db", 40),
    (dict(dc_t_0=-3, dc_t_zero=0.2), "s_bjt_na_per_k", 188 * 0.71 / 3.2),
])
def test_figures_take_the_worse_value_in_either_order(tmp_path, kit, given, figure, expected):
    result = simulate(tmp_path, kit, figure_inputs(**given))
    assert result.value(figure) == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("given, missing", [
    (dict(dc_found_zero=0), {"offset_k", "sens_v_per_k", "s_bjt_na_per_k"}),
    (dict(dc_found_0=0), {"headroom_k", "low_headroom_k", "high_headroom_k", "idd_ua", "vce_max_v", "s_bjt_na_per_k"}),
    (dict(dc_t_0=0.2), {"s_bjt_na_per_k"}),
    (dict(dc_found_1023=0), {"headroom_k", "low_headroom_k", "high_headroom_k", "idd_ua", "vce_max_v"}),
    (dict(dc_found_target=0), {"ctr_db"}),
    (dict(dc_found_common=0), {"ctr_db"}),
    (dict(dc_t_common=10), {"ctr_db"}),
])
def test_figures_are_left_out_when_their_balance_is_missing(tmp_path, kit, given, missing):
    result = simulate(tmp_path, kit, figure_inputs(**given))
    assert not result.failed, result.output[-3000:]
    assert set(result.values) == set(FIGURES) - missing
    assert [line for line in result.lines("dc") if "not measured" in line]


# headroom_k is the smaller side, whichever side that is, and both sides are printed beside it
@pytest.mark.parametrize("t_0, t_1023, low, high", [(-0.3, 10.8, 0.3, 0.8), (-0.8, 10.3, 0.8, 0.3)])
def test_headroom_is_the_smaller_side_in_either_order(tmp_path, kit, t_0, t_1023, low, high):
    result = simulate(tmp_path, kit, figure_inputs(dc_t_0=t_0, dc_t_1023=t_1023))
    assert result.value("low_headroom_k") == pytest.approx(low, abs=1e-9)
    assert result.value("high_headroom_k") == pytest.approx(high, abs=1e-9)
    assert result.value("headroom_k") == pytest.approx(min(low, high), abs=1e-9)


# the dc bench's runner judging what the deck printed
def runner(folder, output):
    (folder / "output.txt").write_text(output)
    script = folder / "dc.tcl"
    script.write_text(f"source {BENCHES / 'run.tcl'}\nrun::refuse_failures [run::slurp {folder / 'output.txt'}]\n")
    return run([tool("tclsh"), str(script)], cwd=folder)


# The runner ends the bench on a "dc failed:" line, so a sample whose code 0
# or code 1023 did not balance fails its run instead of leaving a row short.
@pytest.mark.parametrize("missing", ["dc_found_0", "dc_found_1023"])
def test_run_without_the_balance_of_an_end_code_fails(tmp_path, kit, missing):
    result = simulate(tmp_path, kit, figure_inputs(**{missing: 0}))
    assert not {"headroom_k", "low_headroom_k", "high_headroom_k"} & set(result.values)
    refused = runner(tmp_path, result.output)
    assert refused.returncode == 1
    assert "dc bench: the deck printed 'dc failed: headroom_k" in refused.stderr


def test_run_with_both_end_codes_balanced_passes_the_runner(tmp_path, kit):
    result = simulate(tmp_path, kit, figure_inputs())
    assert runner(tmp_path, result.output).returncode == 0


@pytest.mark.parametrize("t_zero, t_1023, code, valid", [
    (0, 8350 / 835.4, 1023, 1),
    (0, 8350 / 835.6, 1024, 0),
    (198.4, 1033.4, 0, 1),
    (198.6, 1033.6, -1, 0),
    (5, 4, 0, 0),
])
def test_target_code_just_inside_and_just_past_the_codes(tmp_path, kit, t_zero, t_1023, code, valid):
    lines = plain(
        "let zero_code = 188", "let dc_span = 10", "let dc_found_zero = 1", "let dc_found_1023 = 1",
        f"let dc_t_zero = {t_zero}", f"let dc_t_1023 = {t_1023}", include("dc_target.sp"),
        'echo "target = $&dc_target"', 'echo "valid = $&dc_target_valid"')
    result = simulate(tmp_path, kit, lines)
    assert result.value("valid") == valid
    if t_1023 > t_zero:
        assert result.value("target") == code
    assert len(result.lines("dc: no code balances 10 K")) == 1 - valid


def test_short_form_prints_each_figure_once(tmp_path, kit, core):
    result = simulate(tmp_path, kit, short_form(), core)
    for name in FIGURES:
        assert math.isfinite(result.value(name))
    ops = result.value("ops")
    assert ops == len(result.lines("Doing analysis at TEMP"))
    assert ops < 60
    codes = [code for code, _, _, _ in result.balances()]
    assert codes[:3] == [0, sizing_value(tmp_path, "zero_code"), 1023] and len(codes) == 5
    assert result.value("offset_k") == result.balances()[1][2]
    assert result.value("sens_v_per_k") > 0


def test_missing_netlist_fails(tmp_path, kit):
    result = simulate(tmp_path, kit, short_form(), tmp_path / "absent.spice")
    assert result.failed
    assert not set(FIGURES) & set(result.values)


def test_garbled_unit_name_fails(tmp_path, kit, core):
    lines = [*units(), "set q1_units = ( $q1_units q.xdut.xq1_99.xu1.qnpn13g2 )", *SEARCH, *point(0, 0)]
    result = simulate(tmp_path, kit, bench_circuit() + control(*lines), core)
    assert result.failed


def test_missing_bench_constant_fails(tmp_path, kit, core):
    circuit = (BENCHES / "front_circuit.sp").read_text()
    (tmp_path / "front_circuit.sp").write_text(re.sub(r"(?m)^\.param ilsb=.*\n", "", circuit))
    result = simulate(tmp_path, kit, short_form(), core)
    assert result.failed
    assert not set(FIGURES) & set(result.values)


def test_mismatch_sample_measures_only_the_sampled_figures(tmp_path, kit, core):
    (tmp_path / "bench_run.sp").write_text("let mismatch_sample = 1\n")
    result = simulate(tmp_path, kit, short_form(), core)
    assert result.value("offset_k") == result.balances()[1][2]
    assert result.value("headroom_k") > 0
    assert result.value("headroom_k") == min(result.value("low_headroom_k"), result.value("high_headroom_k"))
    assert not {"sens_v_per_k", "idd_ua", "vce_max_v", "ctr_db"} & set(result.values)
    assert len(result.balances()) == 3
    assert result.lines("dc: mismatch sample")
