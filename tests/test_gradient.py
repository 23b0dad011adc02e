import pytest

from conftest import CASES, ROOT, run, tcl, tool

BENCHES = ROOT / "benches"
CENTRES = BENCHES / "centres.tcl"
NETLIST = CASES / "gradient_cells.spice"
LAYOUT = CASES / "gradient_flat.spice"
EXTRACTION = CASES / "gradient_extraction.txt"
PLACES = CASES / "gradient.places"

# By hand: the extraction puts X0's channel corner at (10, 10) um, so its
# 20 um channel along x centres at (20, 10.5), which is 21, 12.5 from the
# block's corner at (-1, -2). The rppd's corner (30, 5) and 48 um along y
# give (31.25, 31), and the npn13G2 units take half of le and we beside
# their corners (40, 45) and (60, 45).
CENTRED = {"x0": (21.0, 12.5), "x1": (31.25, 31.0), "x2": (61.035, 47.45), "x3": (41.035, 47.45)}


def call(tmp_path, body, sources=("gradient.tcl",)):
    return tcl(tmp_path, body, sources)


def centres(netlist=NETLIST, layout=LAYOUT, extraction=EXTRACTION, places=PLACES):
    return run([tool("tclsh"), str(CENTRES), str(netlist), str(layout), str(extraction), str(places)])


def changed(tmp_path, source, old, new):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new))
    return path


def test_centres_by_hand():
    result = centres()
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[0] == "block 100.0 50.0"
    found = {words[0]: (float(words[1]), float(words[2])) for words in map(str.split, lines[1:])}
    assert found.keys() == CENTRED.keys()
    for name, (x, y) in CENTRED.items():
        assert found[name] == pytest.approx((x, y), abs=1e-9)


def test_units_are_paired_by_collector_net_not_by_order(tmp_path):
    netlist = changed(tmp_path, NETLIST, "X2 VSS VSS VSS VSS npn13g2 nx=1\nX3 xfront_c1 xfront_vb xfront_e1 VSS npn13g2 nx=1",
                      "X2 xfront_c1 xfront_vb xfront_e1 VSS npn13g2 nx=1\nX3 VSS VSS VSS VSS npn13g2 nx=1")
    result = centres(netlist=netlist)
    assert result.returncode == 0, result.stderr
    assert "x2 41.0350 47.4500" in result.stdout and "x3 61.0350 47.4500" in result.stdout


@pytest.mark.parametrize("source, old, new, message", [
    (PLACES, "xdac.m0 21.0 12.5", "xdac.m0 21.3 12.5", "x0 (sg13_hv_nmos at 10.000 10.000 um) has no placement entry within 0.25 um"),
    (EXTRACTION, "device rsubckt rppd 6000 1000", "device rsubckt rppd -800 2050", "both lie at the placement of xdac.m0"),
    (EXTRACTION, "device msubckt npn13g2 8000 9000 8001 9001", "device msubckt npn13g2 8000 x 8001 9001", "line 5"),
    (EXTRACTION, "scale 1000 1 0.5", "scale 1000 1", "no 'scale' line"),
    (EXTRACTION, '"e2.t0"', '"e3.t0"', "x3 (npn13g2) has no device in the extraction"),
    (NETLIST, "w=1u l=20u pre_layout=0", "w=2u l=20u pre_layout=0", "differ in w"),
    (NETLIST, "VSS rppd l=48u", "VSS sg13_hv_pmos l=48u", "is a sg13_hv_pmos"),
    (NETLIST, "xfront_a__at0", "xfront_a__at1", "has the piece at1"),
    (NETLIST, "X3 xfront_c1 xfront_vb", "X3 bleed xfront_vb", "where the netlist has no npn13G2"),
    (NETLIST, "X2 VSS VSS VSS VSS npn13g2 nx=1\n", "", "npn13G2 units"),
    (PLACES, "block 100 50", "block 60 50", "the extracted device x3 lies at (61.035, 47.450) um, outside the block of 60.0 by 50.0 um"),
])
def test_centres_refuse_what_does_not_agree(tmp_path, source, old, new, message):
    paths = {"netlist": NETLIST, "layout": LAYOUT, "extraction": EXTRACTION, "places": PLACES}
    key = {NETLIST: "netlist", LAYOUT: "layout", EXTRACTION: "extraction", PLACES: "places"}[source]
    paths[key] = changed(tmp_path, source, old, new)
    result = centres(**paths)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("missing", ["netlist", "layout", "extraction", "places"])
def test_centres_fail_on_a_missing_file(tmp_path, missing):
    paths = {"netlist": NETLIST, "layout": LAYOUT, "extraction": EXTRACTION, "places": PLACES}
    paths[missing] = tmp_path / "none"
    result = centres(**paths)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


# heating the netlist

def test_heat_gives_trise_and_dtemp_by_model(tmp_path):
    result = call(tmp_path, f"gradient::heat [run::slurp {NETLIST}] {{x0 1.5 x1 2.25 x2 0.5 x3 3.0}}")
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line for line in result.stdout.splitlines() if line.startswith("X")}
    assert lines["X0"].endswith("pre_layout=0 trise=1.500000")
    assert lines["X1"].endswith("w=0.5u trise=2.250000")
    assert lines["X3"].endswith("nx=1 dtemp=3.000000")
    assert "R0 xfront_c1__c1t0 xfront_c1 10" in result.stdout


def test_heat_of_the_units_alone(tmp_path):
    result = call(tmp_path, f"gradient::heat [run::slurp {NETLIST}] {{x0 1.5 x1 2.25 x2 0.5 x3 3.0}} {{x2 x3}}")
    assert result.returncode == 0, result.stderr
    assert "trise" not in result.stdout and result.stdout.count("dtemp=") == 2


@pytest.mark.parametrize("rises, only, message", [
    ("x0 1.5 x1 2.25 x2 0.5", "", "x3 has no placed centre"),
    ("x0 1.5 x1 2.25 x2 0.5 x3 {1 2}", "", "has the rise"),
    ("x0 1.5 x1 2.25 x2 0.5 x3 3.0", "x3 x9", "2 instances are to be heated, and the netlist has 1"),
])
def test_heat_refuses_missing_rises(tmp_path, rises, only, message):
    result = call(tmp_path, f"gradient::heat [run::slurp {NETLIST}] {{{rises}}} {{{only}}}")
    assert result.returncode != 0 and message in result.stderr


def test_heat_refuses_a_model_without_temperature(tmp_path):
    result = call(tmp_path, "gradient::heat {X0 a b c cap_cmim w=1u} {x0 1.0}")
    assert result.returncode != 0 and "x0 is a cap_cmim" in result.stderr


# picking codes and fields

@pytest.mark.parametrize("balances, code", [("-0.3 -0.01 0.02 0.4", 1), ("-0.3 -0.02 0.01 0.4", 2),
                                            ("-0.3 -0.01 0.01 0.4", 1)])
def test_nearest_code_in_both_orders(tmp_path, balances, code):
    result = call(tmp_path, f"gradient::nearest {{{balances}}} 0.0")
    assert result.returncode == 0, result.stderr
    assert int(result.stdout) == code


@pytest.mark.parametrize("balances, message", [("", "no balances"), ("0.1 x", "code 1 has the balance 'x'")])
def test_nearest_refuses_bad_balances(tmp_path, balances, message):
    result = call(tmp_path, f"gradient::nearest {{{balances}}} 0.0")
    assert result.returncode != 0 and message in result.stderr


@pytest.mark.parametrize("results, least", [
    (("line", "-0.3", "end", "-0.5"), "end -0.5"),
    (("line", "-0.5", "end", "-0.3"), "line -0.5"),
    (("line", "0.4", "end", "-0.1"), "end -0.1"),
])
def test_least_field_does_not_depend_on_order(tmp_path, results, least):
    answers = []
    for order in (results, results[2:] + results[:2]):
        result = call(tmp_path, f"gradient::least {{{' '.join(order)}}}")
        assert result.returncode == 0, result.stderr
        answers.append(result.stdout.strip())
    assert answers == [least, least]


@pytest.mark.parametrize("results, message", [("line 0.1 end", "not a list"), ("line 0.1 end x", "no value"),
                                              ("line 0.1 line 0.2", "given twice")])
def test_least_refuses_a_garbled_list(tmp_path, results, message):
    result = call(tmp_path, f"gradient::least {{{results}}}")
    assert result.returncode != 0 and message in result.stderr


# one reading from five closed-loop points

# By hand: the follower's gain is (1.665 - 1.635) / 0.03 = 1, VOUT lies
# 4 mV above VDD/2 at the centre, so the clamp moves by -4 mV, where the
# output conductance of (3e-9 - 0) / 0.03 = 1e-7 S takes 0.4 nA off the
# 1 nA there. The slope is (2.2e-9 - 0.2e-9) / 0.2 = 1e-8 A/K, and the
# balance lies 0.6 nA / 1e-8 A/K = 0.06 K below the centre at 0.5 K.
def points(slope=1e-8, gain=1.0, centre=1e-9):
    rows = [(0.5, -0.02, 0.0, 1.65 - 0.015 * gain + 0.004), (0.5, 0.01, 3e-9, 1.65 + 0.015 * gain + 0.004),
            (0.4, -0.005, centre - 0.1 * slope, 1.65), (0.5, -0.005, centre, 1.654), (0.6, -0.005, centre + 0.1 * slope, 1.65)]
    return " ".join(f"{{dt {dt!r} out {out!r} current {current!r} vout {vout!r} vdd 3.3}}" for dt, out, current, vout in rows)


def test_reading_by_hand(tmp_path):
    result = call(tmp_path, f"gradient::reading [list {points()}] 0.5")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(0.44, abs=1e-9)


def test_reading_with_the_slope_of_the_other_sense(tmp_path):
    result = call(tmp_path, f"gradient::reading [list {points(slope=-1e-8, centre=-1e-9)}] 0.5")
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(0.5 - (-1e-9 - 4e-10) / -1e-8, abs=1e-9)


@pytest.mark.parametrize("gain, fails", [(0.51, False), (0.49, True), (1.49, False), (1.51, True)])
def test_reading_refuses_a_follower_gain_just_past_each_limit(tmp_path, gain, fails):
    result = call(tmp_path, f"gradient::reading [list {points(gain=gain)}] 0.5")
    assert (result.returncode != 0) == fails, result.stderr
    if fails:
        assert "which is no follower" in result.stderr


@pytest.mark.parametrize("reach, fails", [(0.0601, False), (0.0599, True)])
def test_reading_reach_just_either_side(tmp_path, reach, fails):
    result = call(tmp_path, f"gradient::reading [list {points()}] {reach}")
    assert (result.returncode != 0) == fails, result.stderr


@pytest.mark.parametrize("body, message", [
    ("lrange [list POINTS] 0 3", "4 closed-loop points"),
    ("lreplace [list POINTS] 3 3 {dt 0.5 out 0 current x vout 1.65 vdd 3.3}", "no number for current"),
    ("lreplace [list POINTS] 1 1 {dt 0.5 out -0.02 current 3e-9 vout 1.68 vdd 3.3}", "do not raise the clamp"),
])
def test_reading_refuses_garbled_points(tmp_path, body, message):
    result = call(tmp_path, f"gradient::reading [{body.replace('POINTS', points())}] 0.5")
    assert result.returncode != 0 and message in result.stderr


def test_first_sweep_is_lowered_by_the_field(tmp_path):
    result = call(tmp_path, "list [llength [dac::first $dac::curve_step]] [lmap a [dac::first $dac::curve_step] b [gradient::first 10.0] "
                            "{expr {[dict get $a dt] - [dict get $b dt]}}]")
    assert result.returncode == 0, result.stderr
    count, *shifts = result.stdout.replace("{", " ").replace("}", " ").split()
    assert len(shifts) == int(count) > 20 and {float(shift) for shift in shifts} == {10.0}


def test_bench_refuses_to_run_outside_signoff(tmp_path):
    result = run([tool("tclsh"), str(BENCHES / "gradient.tcl"), str(BENCHES / "gradient.sp"), "dtmon_pa_aging"],
                 env={"SIGNOFF_NETLIST": "", "SIGNOFF_DIR": "", "SIGNOFF_HEADER": ""})
    assert result.returncode != 0 and "signoff runs this bench" in result.stderr


def test_pattern_heats_the_units_and_the_matching_lines(tmp_path):
    result = call(tmp_path, f"gradient::heated [run::slurp {NETLIST}] {{ rppd }} {{x3 x2}}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["x1", "x2", "x3"]
    result = call(tmp_path, f"gradient::heated [run::slurp {NETLIST}] {{}} {{x3 x2}}")
    assert result.returncode == 0 and result.stdout.strip() == ""


# the end field's source

def test_end_source_from_the_block_placement(tmp_path):
    # By hand: the quad xfront.xq1_1 centres at x = 41.0 um and the leaf is
    # 2 (3.35 + 0.05 + 0.32) + 3 x 5.8 = 24.84 um wide, so its left edge
    # lies at 28.58 um. The Q1 unit x3 lies inside it.
    body = (f"lassign [centres::find {NETLIST} {LAYOUT} {EXTRACTION} {PLACES}] w h c; "
            f"gradient::end_source {PLACES} $c x3")
    result = call(tmp_path, body)
    assert result.returncode == 0, result.stderr
    assert float(result.stdout) == pytest.approx(28.58, abs=1e-9)


@pytest.mark.parametrize("q1, old, new, message", [
    ("", "", "", "the placement has no Q1 unit"),
    ("x3", "xfront.xq1_1 41.0 47.0", "xfront.xq2_1 41.0 47.0", "the placement has no Q1 quad"),
    ("x3", "xfront.xq1_1 41.0 47.0", "xfront.xq1_1 41.0 20.0", "Q1 unit x3 at (41.035, 47.450) lies in no Q1 quad"),
    ("x3 x9", "", "", "Q1 unit x9 has no placed centre"),
])
def test_end_source_refuses_a_placement_without_q1(tmp_path, q1, old, new, message):
    places = changed(tmp_path, PLACES, old, new) if old else PLACES
    body = (f"lassign [centres::find {NETLIST} {LAYOUT} {EXTRACTION} {PLACES}] w h c; "
            f"gradient::end_source {places} $c {{{q1}}}")
    result = call(tmp_path, body)
    assert result.returncode != 0
    assert message in result.stderr
    assert result.stdout == ""


def test_balances_are_numbered_from_code_zero(tmp_path):
    result = call(tmp_path, "gradient::balances {code 2 balances {-0.5 0.25 1.0}}")
    assert result.returncode == 0, result.stderr
    assert result.stdout.split() == ["0", "-0.5", "1", "0.25", "2", "1.0"]
