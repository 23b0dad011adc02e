import re
import subprocess

import pytest

from conftest import CASES, PDK_ROOT, ROOT, run, sized, tool

WEIGHTS = ROOT / "benches" / "weights.tcl"
PROBES = ROOT / "benches" / "probes.tcl"
SEGMENTS = 255


def weight_file(path, segments, bits):
    lines = [f"segment {index} {value * 1e-9:.12e}" for index, value in enumerate(segments, 1)]
    lines += [f"bit {index} {value * 1e-9:.12e}" for index, value in enumerate(bits)]
    path.write_text("\n".join(lines) + "\n")
    return path


def composed(path):
    result = run([tool("tclsh"), str(WEIGHTS), str(path)])
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    return result, {name: float(value) for name, value in figures.items()}


def ideal():
    return [4.0] * SEGMENTS, [1.0, 2.0]


def test_ideal_weights_have_no_error(tmp_path):
    result, figures = composed(weight_file(tmp_path / "w.txt", *ideal()))
    assert result.returncode == 0, result.stderr
    assert figures["lsb"] == pytest.approx(1e-9, rel=1e-9)
    for name in ("dnl_min_lsb", "inl_max_lsb", "carry_max_lsb"):
        assert abs(figures[name]) < 1e-9


@pytest.mark.parametrize("target", [-0.905, -0.895])
def test_msb_carry_either_side_of_the_limit(tmp_path, target):
    # Segment 128 switches on at code 512 in place of the 3 units of the bits,
    # so its step is 1 - cut units against an LSB of (1023 - cut) / 1023.
    cut = (1 - (1 + target)) / (1 - (1 + target) / 1023)
    segments, bits = ideal()
    segments[127] -= cut
    result, figures = composed(weight_file(tmp_path / "w.txt", segments, bits))
    assert result.returncode == 0, result.stderr
    assert figures["dnl_min_lsb"] == pytest.approx(target, abs=1e-9)
    assert figures["dnl_min_code"] == 512
    assert (figures["dnl_min_lsb"] < -0.9) == (target < -0.9)


@pytest.mark.parametrize("first, second, code", [(0.3, 0.2, 256), (0.2, 0.3, 768)])
def test_largest_positive_carry_is_picked(tmp_path, first, second, code):
    segments, bits = ideal()
    segments[63] += first
    segments[191] += second
    result, figures = composed(weight_file(tmp_path / "w.txt", segments, bits))
    assert result.returncode == 0, result.stderr
    lsb = (1023 + first + second) / 1023
    assert figures["carry_max_code"] == code
    assert figures["carry_max_lsb"] == pytest.approx((1 + max(first, second)) / lsb - 1, abs=1e-9)


def test_binary_bit_error_shows_at_its_own_codes(tmp_path):
    segments, bits = ideal()
    bits[1] = 2.5
    result, figures = composed(weight_file(tmp_path / "w.txt", segments, bits))
    assert result.returncode == 0, result.stderr
    lsb = 1023.5 / 1023
    assert figures["carry_max_code"] % 4 == 2
    assert figures["carry_max_lsb"] == pytest.approx(1.5 / lsb - 1, abs=1e-9)
    assert figures["dnl_min_code"] % 4 == 0
    assert figures["dnl_min_lsb"] == pytest.approx(0.5 / lsb - 1, abs=1e-9)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read"),
    ("empty", "holds no weights"),
    ("garbled", "line 2"),
])
def test_bad_weight_file_fails(case, message):
    result, figures = composed(CASES / f"weights_{case}.txt")
    assert result.returncode != 0
    assert message in result.stderr
    assert not figures


@pytest.mark.parametrize("change, message", [
    (lambda s, b: (s[:-1], b), "lacks segment 255"),
    (lambda s, b: (s, b[:1]), "of the 511 that 1 binary bits need"),
    (lambda s, b: (s[:9] + [-4.0] + s[10:], b), "not a positive current"),
])
def test_incomplete_weight_set_fails(tmp_path, change, message):
    result, figures = composed(weight_file(tmp_path / "w.txt", *change(*ideal())))
    assert result.returncode != 0
    assert message in result.stderr


def test_duplicate_weight_fails(tmp_path):
    path = weight_file(tmp_path / "w.txt", *ideal())
    path.write_text(path.read_text() + "segment 7 4e-09\n")
    result, _ = composed(path)
    assert result.returncode != 0
    assert "segment 7 appears twice" in result.stderr


def probed(edit):
    change = f"[string map {{{edit}}} [read $handle]]" if edit else "[read $handle]"
    script = (f"source {{{PROBES}}}\n"
              f"set handle [open {{{CASES / 'dac_switches.spice'}}}]\n"
              f"if {{[catch {{probes::insert {change} small_dac}} result]}} {{puts stderr $result; exit 1}}\n"
              "lassign $result text probes\n"
              "puts $text\nputs PROBES\nputs [join $probes \\n]\n")
    return subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)


def test_every_switch_gets_a_probe_on_its_segment_side():
    result = probed(None)
    assert result.returncode == 0, result.stderr
    text, probes = result.stdout.split("PROBES\n")
    groups = sorted(tuple(line.split()[1:]) for line in probes.split("\n") if line)
    assert groups == [("b0", "bleed"), ("b0", "dump"), ("s1", "bleed"), ("s1", "dump"), ("s2", "bleed"), ("s2", "dump")]
    assert "X1 d1__a_10_20t1_probe_dump off1 DUMP VSS sg13_hv_nmos" in text
    assert "vprobe_s1_dump d1__a_10_20t1 d1__a_10_20t1_probe_dump 0" in text
    assert "X0 BLEED__label1xt0 on1 d1__a_10_20t0_probe_bleed VSS" in text
    assert "X6 d1__a_10_20t0 gdac VSS VSS" in text


@pytest.mark.parametrize("edit, message", [
    ("{X2 BLEED on2} {X2 BLEED on1}", "its gate is on1, not on2"),
    ("{X3 DUMP__label2xt3 off2 d2} {X3 VDD off2 d2}", "s2 has a switch to bleed only"),
    ("{X5 DUMP offb0 db0} {X5 DUMP offb0 d1}", "its gate is offb0, not off1"),
])
def test_miswired_switch_fails(edit, message):
    result = probed(edit)
    assert result.returncode != 0
    assert message in result.stderr


def test_dac_bench_constants_follow_the_sizing():
    text = (ROOT / "benches" / "dac_circuit.sp").read_text()
    for name, key in (("ibias_nominal", "ibias"), ("tail_units", "tail_units")):
        given = re.findall(rf"(?m)^\.param {name}=(\S+)$", text)
        assert given and float(given[0]) == sized(key), name
    for prefix, drain in (("xbias", "ibias"), ("xrn", "pref")):
        units = re.findall(rf"(?m)^{prefix}\d+ {drain} ibias 0 0 sg13_hv_nmos w=(\S+)u l=(\S+)u$", text)
        assert len(units) == sized("bias_units"), prefix
        assert {(float(w), float(l)) for w, l in units} == {(sized("nmos_w"), sized("nmos_l"))}
    load = re.search(r"(?m)^xcollector collector collector vdd vdd sg13_hv_pmos w=(\S+)u l=(\S+)u$", text)
    assert (float(load[1]), float(load[2])) == (sized("pmos_w"), sized("pmos_l"))


@pytest.fixture(scope="module")
def dac(tmp_path_factory):
    if not (PDK_ROOT / "ihp-sg13g2" / "libs.tech").is_dir():
        pytest.fail(f"the IHP SG13G2 PDK is not under {PDK_ROOT}")
    output = tmp_path_factory.mktemp("dac") / "dtmon_pa_aging_dac.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "dac.tcl"), str(ROOT / "config" / "pa_aging.sizing.tcl"), str(output)])
    assert result.returncode == 0, result.stderr
    return output


def dac_header(folder, pdk_root):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    path = folder / "header.spice"
    path.write_text(f"* tt\n.lib {models}/cornerMOShv.lib mos_tt\n.temp 27\n.param vdd=3.3\n")
    return path


def dnl_bench(folder, netlist, pdk_root, deck="dnl.sp"):
    folder.mkdir(exist_ok=True)
    result = run([tool("tclsh"), str(ROOT / "benches" / "dnl.tcl"), str(ROOT / "benches" / deck), "dtmon_pa_aging_dac"],
                 timeout=900, env={"SIGNOFF_HEADER": str(dac_header(folder, pdk_root)),
                                   "SIGNOFF_NETLIST": str(netlist), "SIGNOFF_DIR": str(folder)})
    figures = {name: float(value) for name, value in re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout)}
    return result, figures


# The long form prints every figure of the short one, so one run serves both tests.
@pytest.fixture(scope="module")
def long_form(tmp_path_factory, dac):
    return dnl_bench(tmp_path_factory.mktemp("long"), dac, PDK_ROOT, "dnl_long.sp")


def test_dnl_bench_on_the_schematic(long_form):
    result, figures = long_form
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert -0.05 < figures["dnl_min_lsb"] <= 0
    assert 0 <= figures["carry_max_lsb"] < 0.05
    lsb = float(re.search(r"(?m)^dnl: lsb_na (\S+)$", result.stdout).group(1))
    assert lsb == pytest.approx(1e9 * sized("ilsb"), rel=0.05)


def test_dnl_bench_sees_a_segment_cut_to_half(tmp_path, dac, pdk_root):
    # Segment 128 switches on at code 512 in place of the binary bits' 3
    # units, so with 2 of its 4 units the step there is near -1 LSB.
    text = dac.read_text()
    cut = re.sub(r"(?m)^xmu128_[34] .*\n", "", text)
    assert len(cut) < len(text)
    netlist = tmp_path / "cut.spice"
    netlist.write_text(cut)
    result, figures = dnl_bench(tmp_path / "run", netlist, pdk_root)
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    assert figures["dnl_min_lsb"] == pytest.approx(-1 / (1021 / 1023) - 1, abs=0.02)
    assert re.search(r"(?m)^dnl: dnl_min at code 512$", result.stdout)


def test_dnl_bench_fails_without_its_netlist(tmp_path, pdk_root):
    result, figures = dnl_bench(tmp_path / "run", tmp_path / "absent.spice", pdk_root)
    assert result.returncode != 0
    assert not figures


def reference_noise(path):
    return run([tool("tclsh"), str(ROOT / "benches" / "reference_noise.tcl"), str(path)])


def test_reference_noise_integrates_flicker_and_white(tmp_path):
    # 1/f corner at 100 Hz on a 1 pA/rtHz floor: the power from 1 Hz to
    # 10 kHz is 1e-24 (100 ln(1e4) + 9999) A^2.
    lines = ["frequency onoise_spectrum"]
    for decade in range(0, 5):
        for step in range(10):
            frequency = 10 ** (decade + step / 10)
            if frequency > 1e4:
                break
            lines.append(f"{frequency:.6e} {1e-12 * (1 + 100 / frequency) ** 0.5:.9e}")
    path = tmp_path / "spectrum.txt"
    path.write_text("\n".join(lines) + "\n")
    result = reference_noise(path)
    assert result.returncode == 0, result.stderr
    rms = float(re.search(r"rms (\S+) pA", result.stdout).group(1))
    assert rms == pytest.approx((100 * 9.2103404 + 9999) ** 0.5, rel=0.01)


def test_reference_noise_fails_without_a_spectrum(tmp_path):
    result = reference_noise(tmp_path / "absent.txt")
    assert result.returncode != 0
    assert "no data file" in result.stderr


def test_reference_noise_deck_follows_the_sizing():
    text = (ROOT / "benches" / "reference_noise.sp").read_text()
    size = f"w={sized('dac_unit_w'):g}u l={sized('dac_unit_l'):g}u"
    assert f"xref gdac gdac 0 0 sg13_hv_nmos {size} m={sized('dac_ref_units'):g}" in text
    assert f"xunits bleed gdac 0 0 sg13_hv_nmos {size} m=1023" in text
    bias = f"w={sized('nmos_w'):g}u l={sized('nmos_l'):g}u m={sized('bias_units'):g}"
    assert f"xbias ibias ibias 0 0 sg13_hv_nmos {bias}" in text and f"xrn pref ibias 0 0 sg13_hv_nmos {bias}" in text


def test_operating_netlist_keeps_only_the_analog_wires():
    script = (f"source {{{PROBES}}}\n"
              f"set handle [open {{{CASES / 'dac_parasitics.spice'}}}]\n"
              "puts [probes::reduce [read $handle] {^(gdac|bleed|dump|d[0-9]+)$}]\n")
    result = subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    lines = [line for line in result.stdout.splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt small_dac VDD VSS BLEED",
        "X0 d1__a_1 gdac__a_2 vss vss sg13_hv_nmos w=1u l=86u",
        "R2 gdac gdac__a_2 140",
        "X1 BLEED on1 d1 vss sg13_hv_nmos w=1u l=0.5u",
        "R4 d1 d1__a_1 7",
        ".ends small_dac",
    ]


@pytest.mark.parametrize("arguments, message", [
    (["1", "86", "528", "nocorner", "1"], "no corner 'nocorner'"),
    (["1", "86", "528", "tt"], "usage"),
])
def test_unit_mismatch_refuses_bad_arguments(tmp_path, arguments, message):
    result = run([tool("tclsh"), str(ROOT / "benches" / "unit_mismatch.tcl"), str(tmp_path), *arguments])
    assert result.returncode != 0
    assert message in result.stderr


def test_long_form_carries_match_the_composed_steps(long_form):
    result, figures = long_form
    assert result.returncode == 0, (result.stdout + result.stderr)[-3000:]
    carries = re.findall(r"(?m)^dnl: carry (\d+) to \d+ composed (\S+) LSB simulated (\S+) LSB$", result.stdout)
    assert [carry for carry, _, _ in carries] == ["255", "511", "767"]
    for _, composed, simulated in carries:
        assert float(composed) == pytest.approx(float(simulated), abs=0.002)
        assert 0.9 < float(composed) < 1.1


def stripped(code, edit=None):
    change = f"[string map {{{edit}}} [read $handle]]" if edit else "[read $handle]"
    script = (f"source {{{PROBES}}}\n"
              f"set handle [open {{{CASES / 'dac_decoder.spice'}}}]\n"
              f"if {{[catch {{probes::strip {change} {code}}} result]}} {{puts stderr $result; exit 1}}\n"
              "puts $result\n")
    return subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)


def test_strip_drops_the_decoder_and_ties_the_gates_for_the_code():
    # Code 5 is two segments on and bit 0 on, with one bit.
    result = stripped(5)
    assert result.returncode == 0, result.stderr
    devices = re.findall(r"(?m)^(X\d+) ", result.stdout)
    assert devices == ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7", "X8", "X13"]
    ties = dict(re.findall(r"(?m)^vtie_(\S+) \S+ (vdd|vss) 0$", result.stdout))
    assert ties == {"on1": "vdd", "off1": "vss", "on2": "vdd", "off2": "vss", "on3": "vss", "off3": "vdd",
                    "onb0": "vdd", "offb0": "vss"}
    assert result.stdout.index("vtie_") < result.stdout.lower().index(".ends")


@pytest.mark.parametrize("code, passes", [(7, True), (8, False), (-1, False)])
def test_strip_refuses_a_code_past_the_dac(code, passes):
    result = stripped(code)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "lies outside" in result.stderr


@pytest.mark.parametrize("edit, message", [
    ("{X8 d1 gdac} {X8 d1 row1}", "keeps decoder net row1"),
    ("{BLEED on} {BLEED xn} {DUMP off} {DUMP xff}", "no segment and bit switches"),
])
def test_strip_refuses_a_decoder_net_it_cannot_explain(edit, message):
    result = stripped(5, edit)
    assert result.returncode != 0
    assert message in result.stderr


def test_strip_fails_on_a_missing_netlist(tmp_path):
    script = (f"source {{{PROBES}}}\n"
              f"if {{[catch {{probes::strip [read [open {{{tmp_path / 'none.spice'}}}]] 5}} result]}} {{puts stderr $result; exit 1}}\n")
    result = subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0


def currents(vectors):
    probes = "{vp1 s1 bleed} {vp2 s1 dump} {vp3 b0 bleed}"
    script = (f"source {{{PROBES}}}\n"
              f"if {{[catch {{probes::currents {{{vectors}}} {{{probes}}}}} result]}} {{puts stderr $result; exit 1}}\n"
              "puts $result\n")
    return subprocess.run([tool("tclsh")], input=script, capture_output=True, text=True, timeout=60)


def test_probe_currents_sum_both_switches_of_a_weight():
    result = currents("i(v.xdut.vp1) -3e-9 i(v.xdut.vp2) 1e-9 i(v.xdut.vp3) 2e-9 v(bleed) 1.2")
    assert result.returncode == 0, result.stderr
    weights, bleed = result.stdout.strip().rsplit(" ", 1)
    values = dict(zip(*[iter(weights.strip("{}").split())] * 2))
    assert float(values["s1"]) == pytest.approx(4e-9, rel=1e-12)
    assert float(values["b0"]) == pytest.approx(2e-9, rel=1e-12)
    assert float(bleed) == pytest.approx(5e-9, rel=1e-12)


@pytest.mark.parametrize("vectors", [
    "i(v.xdut.vp1) -3e-9 i(v.xdut.vp3) 2e-9",
    "i(v.xdut.vp1) -3e-9 i(v.xdut.vp2) {1e-9 2e-9} i(v.xdut.vp3) 2e-9",
    "i(v.xdut.vp1) -3e-9 i(v.xdut.vp2) 1e-9x i(v.xdut.vp3) 2e-9",
])
def test_probe_current_missing_or_garbled_fails(vectors):
    result = currents(vectors)
    assert result.returncode != 0
    assert "no current for the" in result.stderr
