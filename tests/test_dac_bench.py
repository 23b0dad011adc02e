import re

import pytest

from conftest import CASES, ROOT, run, tcl, tool

BENCHES = ROOT / "benches"


def call(tmp_path, body, sources=("compose.tcl",)):
    return tcl(tmp_path, body, sources)


def numbers(text):
    return [float(word) for word in text.split()]


def balances(step=0.01, changes=None):
    values = {code: -1.0 + step * code for code in range(1024)}
    for code, extra in (changes or {}).items():
        for later in range(code + 1, 1024):
            values[later] += extra
    return " ".join(f"{code} {value!r}" for code, value in values.items())


def figures(tmp_path, changes, steps="[lsearch -all [lrepeat 1023 x] x]", carries="[compose::carries 2]"):
    result = call(tmp_path, f"compose::figures {{{balances(changes=changes)}}} {steps} {carries}")
    assert result.returncode == 0, result.stderr
    return dict(zip(result.stdout.split()[::2], result.stdout.split()[1::2]))


@pytest.mark.parametrize("first, second, code", [(0.004, 0.002, 255), (0.002, 0.004, 767)])
def test_largest_step_is_picked_in_both_orders(tmp_path, first, second, code):
    found = figures(tmp_path, {255: first, 767: second})
    assert int(found["step_code"]) == code
    assert float(found["step_k"]) == pytest.approx(0.01 + max(first, second), rel=1e-9)


@pytest.mark.parametrize("first, second, code", [(-0.004, -0.002, 255), (-0.002, -0.004, 767)])
def test_least_carry_dnl_is_picked_in_both_orders(tmp_path, first, second, code):
    found = figures(tmp_path, {255: first, 767: second})
    assert int(found["carry_dnl_code"]) == code
    mean = (10.23 + first + second) / 1023
    assert float(found["carry_dnl_min_lsb"]) == pytest.approx((0.01 + min(first, second)) / mean - 1, rel=1e-9)


def test_carry_dnl_counts_only_major_carries(tmp_path):
    found = figures(tmp_path, {256: -0.004, 511: -0.002})
    assert int(found["carry_dnl_code"]) == 511


def test_figures_refuse_a_missing_end_and_a_falling_range(tmp_path):
    result = call(tmp_path, "compose::figures {1 0.0 2 0.01} {1} {}")
    assert result.returncode != 0 and "code 0 has no balance" in result.stderr
    result = call(tmp_path, "compose::figures {0 1.0 1 0.99 1023 0.5} {0} {}")
    assert result.returncode != 0 and "not positive" in result.stderr
    result = call(tmp_path, "compose::figures {0 0.0 1023 10.0} {5} {}")
    assert result.returncode != 0 and "needs the balances of 5 and 6" in result.stderr


def test_carries_of_two_binary_bits(tmp_path):
    result = call(tmp_path, "compose::carries 2")
    carries = numbers(result.stdout)
    assert carries[:3] == [3, 7, 11] and carries[-1] == 1019 and len(carries) == 255


@pytest.mark.parametrize("first, second, code", [(0.5, 0.3, 63), (0.3, 0.5, 191)])
def test_picks_take_the_largest_current_step_in_both_orders(tmp_path, first, second, code):
    levels = [float(code) for code in range(1024)]
    for carry, extra in ((63, first), (191, second)):
        for later in range(carry + 1, 1024):
            levels[later] += extra
    level_text = " ".join(repr(value) for value in levels)
    result = call(tmp_path, f"lassign [compose::picks {{{level_text}}} {{{level_text}}} 2] picked lower extremes; "
                            "list $picked $lower [dict get $extremes current_max] [dict get $extremes step_max]")
    assert result.returncode == 0, result.stderr
    picked, lower, current, step = re.match(r"\{(.*)\} \{(.*)\} (\d+) (\d+)", result.stdout).groups()
    assert int(current) == code and int(step) == code
    assert {0, 1, 1022, 1023, code, code + 1} <= set(map(int, picked.split()))
    assert {0, 1022, code} <= set(map(int, lower.split()))


def test_picks_refuse_short_lists(tmp_path):
    result = call(tmp_path, "compose::picks {0 1 2} {0 1 2} 2")
    assert result.returncode != 0 and "need 1024" in result.stderr


@pytest.mark.parametrize("current, slope, expected", [(1.2e-9, 1.2e-7, 0.99), (-1.2e-9, 1.2e-7, 1.01),
                                                      (1.2e-9, -1.2e-7, 1.01)])
def test_balance_from_one_point_in_both_senses(tmp_path, current, slope, expected):
    result = call(tmp_path, f"compose::balance 1.0 {current} {slope} 0.05")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(expected, abs=1e-12)


@pytest.mark.parametrize("shift, fails", [(0.049, False), (0.051, True)])
def test_balance_reach_just_either_side(tmp_path, shift, fails):
    result = call(tmp_path, f"compose::balance 1.0 {shift * 1.2e-7!r} 1.2e-7 0.05")
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "beyond the 0.05 K" in result.stderr


@pytest.mark.parametrize("arguments, message", [("1.0 1e-9 0 0.05", "no slope"), ("1.0 x 1e-7 0.05", "four numbers")])
def test_balance_refuses_bad_points(tmp_path, arguments, message):
    result = call(tmp_path, f"compose::balance {arguments}")
    assert result.returncode != 0 and message in result.stderr


def test_spline_is_exact_on_a_line_and_refuses_outside(tmp_path):
    result = call(tmp_path, "set s [compose::spline {{0 1.0} {1 3.0} {2 5.0} {4 9.0}}]; "
                            "list [compose::value $s 0.5] [compose::value $s 3.25]")
    assert result.returncode == 0, result.stderr
    assert numbers(result.stdout) == pytest.approx([2.0, 7.5], abs=1e-12)
    result = call(tmp_path, "compose::value [compose::spline {{0 1.0} {1 3.0} {2 5.0}}] 2.001")
    assert result.returncode != 0 and "outside the curve" in result.stderr


@pytest.mark.parametrize("points, message", [
    ("{0 1} {1 2}", "three points"),
    ("{0 1} {2 2} {1 3}", "do not rise"),
    ("{0 1} {1 2} {2 x}", "two numbers"),
])
def test_spline_refuses_bad_curves(tmp_path, points, message):
    result = call(tmp_path, f"compose::spline {{{points}}}")
    assert result.returncode != 0 and message in result.stderr


def test_root_of_a_line_and_of_no_crossing(tmp_path):
    result = call(tmp_path, "proc line {x} {expr {2.0 * $x - 3.0}}; compose::root line -5 21")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(1.5, abs=1e-6)
    result = call(tmp_path, "proc line {x} {expr {2.0 * $x + 30.0}}; compose::root line -5 21")
    assert result.returncode != 0 and "does not rise through zero" in result.stderr


# raw files

def written_raw(tmp_path):
    deck = tmp_path / "divider.sp"
    deck.write_text("divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 3k\n.control\nset filetype = ascii\n"
                    "save v(b) v1#branch\ndc v1 0 2 1\nwrite divider.raw\n.endc\n.end\n")
    result = run([tool("ngspice"), "-b", str(deck)], cwd=tmp_path)
    assert result.returncode == 0, result.stderr
    return tmp_path / "divider.raw"


def test_raw_file_from_ngspice(tmp_path):
    path = written_raw(tmp_path)
    result = call(tmp_path, f"set v [raw::read {path}]; list [raw::vector $v v(b)] [raw::vector $v i(v1)]",
                  sources=("raw.tcl",))
    assert result.returncode == 0, result.stderr
    values = numbers(result.stdout.replace("{", " ").replace("}", " "))
    assert values[:3] == pytest.approx([0.0, 0.75, 1.5], abs=1e-12)
    assert values[3:] == pytest.approx([0.0, -0.25e-3, -0.5e-3], abs=1e-15)


@pytest.mark.parametrize("damage, message", [
    (lambda text: text[: len(text) * 3 // 4], "values"),
    (lambda text: text.replace("Flags: real", "Flags: complex"), "only real data"),
    (lambda text: text.replace("No. Points:", "No. Pints:"), "No. Points"),
    (lambda text: re.sub(r"(?m)^\t1\.5\S*", "\tnan?", text), "not a number"),
    (lambda text: text.replace("Values:", "Valves:"), "no Variables and Values sections"),
    (lambda text: re.sub(r"(?m)^Variables:", "Variables: 3", text), "no Variables and Values sections"),
    (lambda text: text.replace("Values:", "Values: 0"), "no Variables and Values sections"),
])
def test_raw_file_damaged_is_refused(tmp_path, damage, message):
    path = written_raw(tmp_path)
    path.write_text(damage(path.read_text()))
    result = call(tmp_path, f"raw::read {path}", sources=("raw.tcl",))
    assert result.returncode != 0 and message in result.stderr


def test_raw_file_missing_and_vector_missing(tmp_path):
    result = call(tmp_path, f"raw::read {tmp_path / 'none.raw'}", sources=("raw.tcl",))
    assert result.returncode != 0 and "cannot read" in result.stderr
    path = written_raw(tmp_path)
    result = call(tmp_path, f"raw::vector [raw::read {path}] v(c)", sources=("raw.tcl",))
    assert result.returncode != 0 and "no vector v(c)" in result.stderr


# the first sweep's model, on a circuit whose balance is known by hand

SYNTHETIC = r"""
set slope 1.2e-7
set center 5.0
set conductance -1.7e-8
set offset 0.0074
set follower FOLLOWER
set clamp CLAMP
set points [dac::first]
set probes {}
for {set segment 1} {$segment <= 255} {incr segment} {
    lappend probes [list vprobe_s${segment}_bleed s$segment bleed] [list vprobe_s${segment}_dump s$segment dump]
}
foreach bit {0 1} {
    lappend probes [list vprobe_b${bit}_bleed b$bit bleed] [list vprobe_b${bit}_dump b$bit dump]
}
set layout [dict create slots 48 binary 2 reach 0.05 form short sample 0 first $points probes $probes]
set vectors [dict create i(vforce) {} v(vout) {} v(vdd) {}]
foreach probe $probes {
    dict set vectors i(v.xdut.[lindex $probe 0]) {}
}
foreach point $points {
    set dt [dict get $point dt]
    set out [dict get $point out]
    dict lappend vectors i(vforce) [expr {$slope * ($dt - $center) + $conductance * $out + $clamp * [dict get $point test]}]
    dict lappend vectors v(vout) [expr {1.65 + $offset + $follower * $out}]
    dict lappend vectors v(vdd) 3.3
    foreach probe $probes {
        lassign $probe source group side
        set weight [expr {$group eq "b0" ? 1e-9 : ($group eq "b1" ? 2e-9 : 4e-9)}]
        set on [expr {[string index $group 0] eq "b" || [string range $group 1 end] <= 127}]
        dict lappend vectors i(v.xdut.$source) [expr {($side eq "bleed") == $on ? -$weight : 0.0}]
    }
}
set model [plan::first $layout $vectors]
"""


def synthetic(tmp_path, body, follower=1.0, clamp=-0.82):
    text = SYNTHETIC.replace("FOLLOWER", repr(follower)).replace("CLAMP", repr(clamp))
    return call(tmp_path, f"cd {tmp_path}\n{text}\n{body}", sources=("dac.tcl",))


def test_model_balances_match_the_hand_solution(tmp_path):
    result = synthetic(tmp_path, "list [dict get $model level] [plan::balance $model 0] "
                                 "[plan::balance $model 511] [plan::balance $model 1023]")
    assert result.returncode == 0, result.stderr
    level, zero, middle, top = numbers(result.stdout)
    assert level == pytest.approx(-0.0074, abs=1e-12)
    # clamp current at the level, plus the clamp's response to the code's change of DAC current
    reference = 127 * 4e-9 + 3e-9

    def hand(code):
        current = (code >> 2) * 4e-9 + (code & 3) * 1e-9
        return 5.0 - (-1.7e-8 * level + -0.82 * (current - reference)) / 1.2e-7

    assert zero == pytest.approx(hand(0), abs=1e-6)
    assert middle == pytest.approx(hand(511), abs=1e-6)
    assert top == pytest.approx(hand(1023), abs=1e-6)


@pytest.mark.parametrize("follower, fails", [(0.49, True), (0.51, False), (1.49, False), (1.51, True)])
def test_follower_gain_just_either_side_of_its_bounds(tmp_path, follower, fails):
    result = synthetic(tmp_path, "dict get $model level", follower=follower)
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "no follower" in result.stderr


@pytest.mark.parametrize("clamp, fails", [(-0.49, True), (-0.51, False), (-1.99, False), (-2.01, True)])
def test_clamp_gain_just_either_side_of_its_bounds(tmp_path, clamp, fails):
    result = synthetic(tmp_path, "dict get $model level", clamp=clamp)
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "mirrors give about 1" in result.stderr


def test_model_refuses_a_sweep_of_the_wrong_length(tmp_path):
    result = synthetic(tmp_path, "dict set vectors i(vforce) [lrange [dict get $vectors i(vforce)] 1 end]; "
                                 "plan::first $layout $vectors")
    assert result.returncode != 0 and "points, and its plan" in result.stderr


def test_second_sweep_puts_one_point_at_each_modelled_balance(tmp_path):
    result = synthetic(tmp_path, "set batches [plan::second $layout $model {0 1 1023} [plan::balances $model]]; "
                                 "list [llength $batches] [llength [lindex $batches 0]] "
                                 "[expr {[lindex $batches 0 2 1] - [plan::balance $model 1023]}] "
                                 "[lindex $batches 0 2 2]")
    assert result.returncode == 0, result.stderr
    count, size, error, slope = numbers(result.stdout)
    assert count == 1 and size == 3 and abs(error) < 1e-12
    # the hand circuit's clamp current rises at 1.2e-7 A/K
    assert slope == pytest.approx(1.2e-7, rel=1e-6)


# netlist and elements

def test_elements_tie_each_gate_to_its_code(tmp_path):
    gates = "{on5 on {} 5} {off5 off {} 5} {onb1 on b 1} {offb1 off b 1}"
    result = call(tmp_path, f"dac::elements {{{gates}}} {{q.xdut.x1.qnpn13g2 q.xdut.x2.qnpn13g2}} 2",
                  sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "btie_on5 xdut.on5 0 v = v(vdd) * u(v(path_segment) - 4.5)" in text
    assert "btie_off5 xdut.off5 0 v = v(vdd) * u(-(v(path_segment) - 4.5))" in text
    assert "btie_onb1 xdut.onb1 0 v = v(vdd) * u(v(path_bit1) - 0.5)" in text
    assert "ethermal_1 xdut.x1.t 0 path_dt 0 0.5" in text
    assert "ethermal_2 xdut.x2.t 0 path_dt 0 -0.5" in text
    assert text.count("vslot_dt_") == 48


def test_elements_refuse_a_unit_that_is_no_npn13g2(tmp_path):
    result = call(tmp_path, "dac::elements {} {q.xdut.x1.other {}} 2", sources=("dac.tcl",))
    assert result.returncode != 0 and "not an npn13G2" in result.stderr


def test_netlist_without_the_core_output_is_refused(tmp_path):
    text = (CASES / "dac_decoder.spice").read_text()
    result = call(tmp_path, f"dac::netlist {{{text}}} small_dac", sources=("dac.tcl",))
    assert result.returncode != 0 and "no net xfront_out" in result.stderr


def test_units_of_a_block_with_bleed_inside(tmp_path):
    result = run([tool("tclsh"), str(BENCHES / "units.tcl"), str(CASES / "flat_block.spice"), "dtmon_test_block", "xdut"])
    assert result.returncode == 0, result.stderr
    q1, q2 = result.stdout.strip().split("\n")
    assert "q.xdut.x1.qnpn13g2" in q1 and "q.xdut.x3.qnpn13g2" in q1
    assert "q.xdut.x2.qnpn13g2" in q2 and "q.xdut.x4.qnpn13g2" in q2


# supply current of the whole block at the closed-loop balances of codes 0 and 1023

@pytest.mark.parametrize("low, high", [(5.1e-5, 4.9e-5), (4.9e-5, 5.1e-5)])
def test_supply_current_is_the_worse_end_code_in_either_order(tmp_path, low, high):
    result = call(tmp_path, f"dac::idd {{0 {low} 1 4e-5 1023 {high}}}", sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(51.0, rel=1e-12)


@pytest.mark.parametrize("supplies, message", [
    ("1 5e-5 1023 5e-5", "code 0 has no closed-loop point"),
    ("0 5e-5", "code 1023 has no closed-loop point"),
    ("0 5e-5 1023 nan", "'nan' A from VDD"),
    ("0 5e-5 1023 -5e-5", "'-5e-5' A from VDD"),
])
def test_supply_current_refuses_a_missing_or_garbled_end_code(tmp_path, supplies, message):
    result = call(tmp_path, f"dac::idd {{{supplies}}}", sources=("dac.tcl",))
    assert result.returncode != 0 and message in result.stderr


# A mismatch sample merges the gate line, and a nominal run keeps its wire resistance.
@pytest.mark.parametrize("sample", [0, 1])
def test_netlist_merges_the_gate_line_in_a_sample_only(tmp_path, sample):
    text = (CASES / "flat_dac_block.spice").read_text()
    result = call(tmp_path, f"lindex [dac::netlist {{{text}}} dtmon_test_block {sample}] 0", sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert ("R0 gdac gdac__a_2 140" in lines) == (not sample)
    assert ("X0 d1__a_1 gdac vss vss sg13_hv_nmos w=1u l=86u" in lines) == bool(sample)
    assert ("X0 d1__a_1 gdac__a_2 vss vss sg13_hv_nmos w=1u l=86u" in lines) == (not sample)
    assert "R1 d1 d1__a_1 7" in lines
    assert "R2 bleed bleed__a_3 12" in lines
    assert not [line for line in lines if line.startswith("C0")]
    assert not [line for line in lines if "xdac_" in line]


# pieces of one net that the extraction joins by 1 mOhm

def test_reduce_joins_pieces_under_ten_milliohm(tmp_path):
    text = (CASES / "joined_pieces.spice").read_text()
    result = call(tmp_path, f"probes::reduce {{{text}}} {{^(?!(vdd|vss)$)}}", sources=("probes.tcl",))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "X0 d1 gdac__a_2 vss vss sg13_hv_nmos w=1u l=86u" in lines
    assert "X2 bleed on1 d1 vss sg13_hv_nmos w=1u l=0.5u" in lines
    assert "R0 gdac gdac__a_2 0.01" in lines
    assert "R4 bleed out 0.001" in lines
    assert "R5 d1 bleed 500" in lines
    assert not [line for line in lines if line.split()[:1] in (["R1"], ["R2"], ["R3"])]
    assert not [line for line in lines if "__a_1" in line or "__a_3" in line or "__a_4" in line]


# the guard on every closed-loop point, from the sweep up and the sweep down

def guard(tmp_path):
    result = call(tmp_path, "set dac::guard", sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    return float(result.stdout)


@pytest.mark.parametrize("sense", [1, -1])
@pytest.mark.parametrize("ratio, fails", [(0.95, False), (1.05, True)])
def test_two_starts_just_either_side_of_the_guard_in_both_orders(tmp_path, sense, ratio, fails):
    slope = 1.2e-7
    apart = sense * ratio * guard(tmp_path)
    result = call(tmp_path, f"dac::agree 7 1.0 0.0 1.0 {-apart * slope!r} {slope} 0.05 $dac::guard", sources=("dac.tcl",))
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "code 7 balances" in result.stderr and "beyond the guard" in result.stderr
    else:
        assert float(result.stdout) == pytest.approx(1.0 + apart / 2, abs=1e-12)


@pytest.mark.parametrize("arguments, message", [
    ("7 1.0 0.0 1.001 0.0 1.2e-7 0.05 2e-4", "at 1.0 K in the sweep up and at 1.001 K"),
    ("7 1.0 0.0 1.0 1e-8 1.2e-7 0.05 2e-4", "code 7: compose: the point at 1.0 K lies"),
    ("7 1.0 0.0 1.0 x 1.2e-7 0.05 2e-4", "code 7: compose:"),
])
def test_two_starts_refuse_other_temperatures_far_points_and_garbled_currents(tmp_path, arguments, message):
    result = call(tmp_path, f"dac::agree {arguments}", sources=("dac.tcl",))
    assert result.returncode != 0 and message in result.stderr


# closed-loop points of a recorded run, written back as raw files

def recorded():
    rows = [line.split() for line in (CASES / "dac_closed_points.txt").read_text().splitlines()
            if line.strip() and not line.startswith("#")]
    return [(int(row[0]), *map(float, row[1:])) for row in rows]


# the points of one sweep as ngspice writes an ascii raw file of the second sweep
def raw_text(points):
    lines = ["Title: dac testbench", "Plotname: DC transfer characteristic", "Flags: real",
             "No. Variables: 4", f"No. Points: {len(points)}", "Variables:",
             "\t0\tv(v-sweep)\tvoltage", "\t1\tv(path_dt)\tvoltage", "\t2\ti(vdd)\tcurrent",
             "\t3\ti(vforce)\tcurrent", "Values:"]
    for index, (slot, dt, supply, force) in enumerate(points):
        lines += [f" {index}\t{slot:.15e}", f"\t{dt:.15e}", f"\t{supply:.15e}", f"\t{force:.15e}", ""]
    return "\n".join(lines) + "\n"


# SHIFT is added to the clamp current of code 847 in the sweep down.
def closed(tmp_path, shift=0.0, down=True, short=False):
    points = recorded()
    up = [(slot, row[3], row[4], row[5]) for slot, row in enumerate(points)]
    sweep_down = [(slot, row[6], row[7], row[8] + shift * (row[0] == 847)) for slot, row in enumerate(points)][::-1]
    (tmp_path / "dac_sweep_2_0.raw").write_text(raw_text(up))
    if down:
        (tmp_path / "dac_sweep_2_0_down.raw").write_text(raw_text(sweep_down[:-1] if short else sweep_down))
    plan = " ".join(f"{{{row[0]} {row[1]!r} {row[2]!r}}}" for row in points)
    return call(tmp_path, f"lindex [dac::closed {{batches {{{{{plan}}}}}}} 0.05] 0", sources=("dac.tcl",))


def test_closed_loop_balances_are_the_mean_of_both_sweeps(tmp_path):
    result = closed(tmp_path)
    assert result.returncode == 0, result.stderr
    found = dict(zip(map(int, result.stdout.split()[::2]), map(float, result.stdout.split()[1::2])))
    for code, _, slope, dt, _, force, dt_down, _, force_down in recorded():
        assert found[code] == pytest.approx((dt - force / slope + dt_down - force_down / slope) / 2, abs=1e-9)
    assert sorted(found) == [row[0] for row in recorded()]


def test_closed_loop_point_shifted_in_one_sweep_fails(tmp_path):
    slope = recorded()[6][2]
    result = closed(tmp_path, shift=1.5 * guard(tmp_path) * slope)
    assert result.returncode != 0 and "code 847 balances" in result.stderr and "beyond the guard" in result.stderr


def test_closed_loop_without_the_sweep_down_or_with_a_short_one_fails(tmp_path):
    result = closed(tmp_path, down=False)
    assert result.returncode != 0 and "cannot read" in result.stderr
    result = closed(tmp_path, short=True)
    assert result.returncode != 0 and "has 11 points, and its plan 12" in result.stderr


# closed-loop steps against composed steps

def step_dicts(shift_code, shift, others=None):
    shifts = dict(others or {}, **{str(shift_code): shift})
    composed = {code: 0.015 * code for code in range(6)}
    closed = {code: value + 0.004 + sum(extra for after, extra in shifts.items() if code > int(after))
              for code, value in composed.items()}
    def text(values):
        return " ".join(f"{code} {value!r}" for code, value in values.items())
    return text(closed), text(composed)


@pytest.mark.parametrize("shift_code, sense", [(1, 1), (3, -1), (1, -1), (3, 1)])
@pytest.mark.parametrize("ratio, fails", [(0.95, False), (1.05, True)])
def test_steps_just_either_side_of_the_guard_at_either_code(tmp_path, shift_code, sense, ratio, fails):
    shift = sense * ratio * guard(tmp_path)
    closed, composed = step_dicts(shift_code, shift)
    result = call(tmp_path, f"dac::steps {{{closed}}} {{{composed}}} $dac::guard", sources=("dac.tcl",))
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert f"step from code {shift_code} differs" in result.stderr
    else:
        code, apart = result.stdout.split()
        assert int(code) == shift_code and float(apart) == pytest.approx(shift, abs=1e-12)


@pytest.mark.parametrize("first, second, code", [(1e-4, -1.5e-4, 3), (1.5e-4, -1e-4, 1)])
def test_steps_pick_the_larger_difference_in_both_orders(tmp_path, first, second, code):
    closed, composed = step_dicts(1, first, {"3": second})
    result = call(tmp_path, f"dac::steps {{{closed}}} {{{composed}}} 2e-4", sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    found, apart = result.stdout.split()
    assert int(found) == code and abs(float(apart)) == pytest.approx(1.5e-4, abs=1e-12)


def test_steps_refuse_a_missing_composed_code_and_lone_codes(tmp_path):
    result = call(tmp_path, "dac::steps {0 0.0 1 0.015} {0 0.0} 2e-4", sources=("dac.tcl",))
    assert result.returncode != 0 and "code 1 has no composed balance" in result.stderr
    result = call(tmp_path, "dac::steps {0 0.0 2 0.03} {0 0.0 1 0.015 2 0.03} 2e-4", sources=("dac.tcl",))
    assert result.returncode != 0 and "no two closed-loop codes" in result.stderr


# first sweep of a mismatch run

def test_first_sweep_every_two_kelvin_keeps_its_ends_and_tests(tmp_path):
    result = call(tmp_path, "lmap step {1 2} {set points [dac::first $step]; list [llength $points] "
                            "[lmap p $points {if {[dict get $p role] eq {curve}} {dict get $p dt} else continue}] "
                            "[lsort -unique -integer [lmap p $points {if {[dict get $p role] eq {test}} {dict get $p dt} else continue}]]}",
                  sources=("dac.tcl",))
    assert result.returncode == 0, result.stderr
    full, short = re.findall(r"\{(\d+) \{([^}]*)\} \{([^}]*)\}\}", result.stdout)
    assert int(full[0]) == 46 and full[1].split() == [str(t) for t in range(-5, 22)] and full[2] == "-5 8 21"
    assert int(short[0]) == 33 and short[1].split() == [str(t) for t in range(-5, 22, 2)] and short[2] == "-5 9 21"
