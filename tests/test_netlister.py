import re

import pytest

from conftest import DAC_REFUSALS, ROOT, SIZING, bad_sizing, run, sized, tool


def netlist(sizing, output):
    return run([tool("tclsh"), str(ROOT / "cells" / "netlist.tcl"), str(sizing), str(output)])


def written(tmp_path, sizing=SIZING):
    output = tmp_path / "core.spice"
    result = netlist(sizing, output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def core_lines(text):
    body = text.split(".subckt dtmon_pa_aging_front", 1)[1]
    return [line for line in body.splitlines() if line.startswith("x")]


def named(lines, name):
    return next(line.split() for line in lines if line.startswith(f"{name} "))


def test_front_end_has_pins_in_order(tmp_path):
    text = written(tmp_path)
    assert re.search(r"(?m)^\.subckt dtmon_pa_aging_front VDD VSS IBIAS BLEED VOUT PREF DUMP$", text)


def test_every_unit_is_its_own_instance(tmp_path):
    text = written(tmp_path)
    quads = [line for line in core_lines(text) if line.endswith("dtmon_quad")]
    per_side = int(sized("units_per_side") // 4)
    assert [line.split()[1] for line in quads] == ["C1"] * per_side + ["BLEED"] * per_side
    quad = text.split(".subckt dtmon_quad", 1)[1].split(".ends", 1)[0]
    assert len(re.findall(r"^xu\d .* npn13G2 Nx=1$", quad, re.M)) == 4


def test_no_multiplier_on_any_instance(tmp_path):
    text = written(tmp_path)
    assert not re.search(r"\bm\s*=", text, re.I)


def test_chains_are_separate_devices(tmp_path):
    lines = core_lines(written(tmp_path))
    units = int(sized("bias_units"))
    offset = [line.split() for line in lines if line.startswith("xmos")]
    assert len(offset) == sized("offset_stack") * units
    positions = {}
    for words in offset:
        positions.setdefault(int(re.match(r"xmos(\d+)_\d+$", words[0])[1]), set()).add((words[1], words[3]))
    node = "C1"
    for position in range(1, int(sized("offset_stack")) + 1):
        assert len(positions[position]) == 1
        drain, source = positions[position].pop()
        assert drain == node
        node = source
    assert node == "VSS"
    for side, collector in (("a", "C1"), ("b", "BLEED")):
        base = [line for line in lines if line.startswith(f"xrx{side}")]
        assert len(base) == sized("rx_segments")
        assert base[0].split()[1] == collector and base[-1].split()[2] == "VB"
    tail = [line for line in lines if line.startswith("xmtail")]
    assert len(tail) == sized("tail_units") * units


BIAS_GROUP = [
    ("xmbias", "IBIAS", 1), ("xmtail", "TAIL", "tail_units"), ("xmx", "VB", "base_units"),
    ("xmft", "FT", "follower_tail_units"), ("xmrn", "PREF", 1), ("xmdb", "DUMP", "dump_units"),
]


@pytest.mark.parametrize("prefix, drain, count", BIAS_GROUP)
def test_bias_group_devices_are_equal_units_on_the_ibias_gate(tmp_path, prefix, drain, count):
    lines = [line.split() for line in core_lines(written(tmp_path)) if re.match(rf"{prefix}\d*_\d+ ", line)]
    devices = count if isinstance(count, int) else int(sized(count))
    assert len(lines) == devices * sized("bias_units")
    assert all(words[1:6] == [drain, "IBIAS", "VSS", "VSS", "sg13_hv_nmos"] for words in lines)
    assert all(words[6:] == [f"w={sized('nmos_w'):g}u", f"l={sized('nmos_l'):g}u"] for words in lines)


def test_every_ibias_gate_is_in_the_bias_group(tmp_path):
    lines = [line.split() for line in core_lines(written(tmp_path))]
    gated = {words[0] for words in lines if len(words) > 2 and words[2] == "IBIAS"}
    group = {words[0] for words in lines if re.match(r"xm(bias|tail|os|x|ft|rn|db)\d*_\d+$", words[0])}
    assert gated == group


def test_base_sink_is_the_only_current_out_of_the_base_node(tmp_path):
    lines = core_lines(written(tmp_path))
    sinks = [line.split() for line in lines if line.startswith("xmx")]
    assert len(sinks) == sized("base_units") * sized("bias_units")
    assert all(words[1:5] == ["VB", "IBIAS", "VSS", "VSS"] for words in sinks)
    assert not [line for line in lines if line.startswith("xmrep")]


def test_follower_is_a_five_transistor_ota_closed_to_unity_gain(tmp_path):
    lines = core_lines(written(tmp_path))
    assert named(lines, "xmf1")[1:6] == ["FD", "OUT", "FT", "VSS", "sg13_hv_nmos"]
    assert named(lines, "xmf2")[1:6] == ["VOUT", "VOUT", "FT", "VSS", "sg13_hv_nmos"]
    assert named(lines, "xmf3")[1:6] == ["FD", "FD", "VDD", "VDD", "sg13_hv_pmos"]
    assert named(lines, "xmf4")[1:6] == ["VOUT", "FD", "VDD", "VDD", "sg13_hv_pmos"]
    tail = [line.split() for line in lines if line.startswith("xmft")]
    assert len(tail) == sized("follower_tail_units") * sized("bias_units")
    assert all(words[1:6] == ["FT", "IBIAS", "VSS", "VSS", "sg13_hv_nmos"] for words in tail)
    assert named(lines, "xmf1")[6:] == [f"w={sized('follower_input_w'):g}u", f"l={sized('follower_input_l'):g}u"]
    assert named(lines, "xmf3")[6:] == [f"w={sized('follower_load_w'):g}u", f"l={sized('follower_load_l'):g}u"]


def test_every_device_is_a_kit_hv_device_or_a_quad(tmp_path):
    models = {line.split()[-3] if "=" in line else line.split()[-1] for line in core_lines(written(tmp_path))}
    assert models == {"sg13_hv_nmos", "sg13_hv_pmos", "rppd", "dtmon_quad"}


def test_sizes_follow_the_sizing_file(tmp_path):
    text = re.sub(r"(?m)^set pmos_w .*$", "set pmos_w 6.5", SIZING.read_text())
    sizing = tmp_path / "wide.sizing.tcl"
    sizing.write_text(text)
    lines = core_lines(written(tmp_path, sizing))
    m1b = [line for line in lines if line.startswith("xm1b_")]
    assert len(m1b) == sized("mirror_fingers")
    finger = 6.5 / sized("mirror_fingers")
    assert all(line.endswith(f"sg13_hv_pmos w={finger:g}u l={sized('pmos_l'):g}u") for line in m1b)


MIRRORS = [
    ("xm1a", ["C1", "C1", "VDD", "VDD", "sg13_hv_pmos"], "mirror_fingers", "pmos"),
    ("xm1b", ["OUT", "C1", "VDD", "VDD", "sg13_hv_pmos"], "mirror_fingers", "pmos"),
    ("xm2a", ["BLEED", "BLEED", "VDD", "VDD", "sg13_hv_pmos"], "mirror_fingers", "pmos"),
    ("xm2b", ["N3", "BLEED", "VDD", "VDD", "sg13_hv_pmos"], "mirror_fingers", "pmos"),
    ("xm3a", ["N3", "N3", "VSS", "VSS", "sg13_hv_nmos"], "mirror_nmos_fingers", "mirror_nmos"),
    ("xm3b", ["OUT", "N3", "VSS", "VSS", "sg13_hv_nmos"], "mirror_nmos_fingers", "mirror_nmos"),
]


@pytest.mark.parametrize("name, nets, count, size", MIRRORS)
def test_each_mirror_device_is_equal_fingers_that_add_up_to_its_size(tmp_path, name, nets, count, size):
    lines = [line.split() for line in core_lines(written(tmp_path)) if line.startswith(f"{name}_")]
    assert [words[0] for words in lines] == [f"{name}_{index}" for index in range(1, int(sized(count)) + 1)]
    assert all(words[1:6] == nets for words in lines)
    widths = [float(words[6].removeprefix("w=").removesuffix("u")) for words in lines]
    assert len(set(widths)) == 1
    assert sum(widths) == pytest.approx(sized(f"{size}_w"), rel=1e-9)
    assert all(words[7] == f"l={sized(f'{size}_l'):g}u" for words in lines)


def test_degeneration_is_two_equal_chains_of_segments_from_the_emitters_to_the_tail(tmp_path):
    lines = core_lines(written(tmp_path))
    count = int(sized("re_segments"))
    for side in (1, 2):
        chain = [line.split() for line in lines if line.startswith(f"xre{side}_")]
        assert [words[0] for words in chain] == [f"xre{side}_{index}" for index in range(1, count + 1)]
        nodes = [f"E{side}"] + [f"RE{side}_{index}" for index in range(1, count)] + ["TAIL"]
        assert [words[1:3] for words in chain] == [[a, b] for a, b in zip(nodes, nodes[1:])]
        assert all(words[3:] == ["VSS", "rppd", f"w={sized('re_w'):g}u", f"l={sized('re_l'):g}u"] for words in chain)


# The segments replaced one rppd of 1.5 um x 41.1 um, whose value the front
# end was sized with; the kit's rppd has end resistance, so the segment length
# is not 41.1 um over the count.
def test_degeneration_segments_add_up_to_the_single_resistor_they_replaced(tmp_path, pdk_root):
    models = pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice"
    count = int(sized("re_segments"))
    nodes = ["b"] + [f"b{index}" for index in range(1, count)] + ["0"]
    deck = ["* R_E segments against the single resistor",
            f".lib {models / 'models' / 'cornerRES.lib'} res_typ", ".temp 27",
            "ia 0 a 3.5u", "xa a 0 0 rppd w=1.5u l=41.1u", "ib 0 b 3.5u"]
    deck += [f"xb{index} {a} {b} 0 rppd w={sized('re_w'):g}u l={sized('re_l'):g}u"
             for index, (a, b) in enumerate(zip(nodes, nodes[1:]), 1)]
    deck += [".control", "op", "print v(a) v(b)", ".endc", ".end"]
    (tmp_path / "segments.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text((models / ".spiceinit").read_text())
    result = run([tool("ngspice"), "-b", "segments.sp"], cwd=tmp_path, timeout=60)
    values = dict(re.findall(r"(?m)^v\((\w)\) = (\S+)$", result.stdout))
    assert set(values) == {"a", "b"}, result.stdout[-2000:] + result.stderr[-2000:]
    assert float(values["b"]) == pytest.approx(float(values["a"]), rel=0.005)


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("garbled", "not a flat list of set commands"),
    ("command", "not a flat list of set commands"),
    ("lacking", "lacks re_w"),
    ("text_value", "pmos_w 'four' in"),
    ("fraction", "tail_units '2.5' in"),
    ("units_not_four", "units_per_side 6 in"),
    ("quad_of_two", "units_per_quad is 2"),
    ("nokit", "kit 'nokit'"),
    ("fingers_odd", "mirror_fingers 3 in"),
    ("fingers_off_grid", "fingers of 3.33333 um, which is off the kit's 5 nm grid"),
    ("segments_two", "re_segments 2 in"),
])
def test_bad_sizing_is_refused(tmp_path, case, message):
    output = tmp_path / "core.spice"
    result = netlist(bad_sizing(tmp_path, case), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_units_just_past_a_multiple_of_four_are_refused(tmp_path):
    for units, accepted in [(8, True), (9, False), (12, True), (7, False)]:
        sizing = tmp_path / f"units{units}.sizing.tcl"
        sizing.write_text(re.sub(r"(?m)^set units_per_side .*$", f"set units_per_side {units}", SIZING.read_text()))
        result = netlist(sizing, tmp_path / f"units{units}.spice")
        assert (result.returncode == 0) is accepted, result.stderr


def dac_netlist(sizing, output):
    return run([tool("tclsh"), str(ROOT / "cells" / "dac.tcl"), str(sizing), str(output)])


@pytest.mark.parametrize("case, message", DAC_REFUSALS + [
    ("dac_segment_size", "dac_segment_units is 8"),
    ("dac_reference_odd", "dac_ref_units 562"),
    ("dac_lsb", "ilsb 2e-09"),
    ("dac_zero_code", "is not ios / ilsb rounded"),
])
def test_dac_netlister_refuses_a_bad_sizing_file(tmp_path, case, message):
    output = tmp_path / "dac.spice"
    result = dac_netlist(bad_sizing(tmp_path, case), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


def test_dac_units_are_separate_instances_that_add_up(tmp_path):
    output = tmp_path / "dac.spice"
    result = dac_netlist(SIZING, output)
    assert result.returncode == 0, result.stderr
    text = output.read_text()
    assert not re.search(r"\bm\s*=", text, re.I)
    units = re.findall(r"(?m)^xm(u\d+_\d+|b\d_\d+) (D\d+|DB\d) GDAC VSS VSS sg13_hv_nmos", text)
    assert len(units) == 1023
    reference = re.findall(r"(?m)^xmref\d+ GDAC GDAC VSS VSS sg13_hv_nmos", text)
    assert len(reference) == sized("dac_ref_units")
    assert len(re.findall(r"(?m)^xmsl\d+ BLEED ON(\d+) D\1 VSS", text)) == sized("dac_segments")
    assert len(re.findall(r"(?m)^xmsd\d+ DUMP OFF(\d+) D\1 VSS", text)) == sized("dac_segments")


def ibias_gates(text, cell="dtmon_pa_aging_dac"):
    match = re.search(rf"(?ms)^\.subckt {cell} (.*?)$(.*?)^\.ends {cell}$", text)
    if match is None:
        raise ValueError(f"no subcircuit {cell}")
    ports = match[1].split()
    gated = [line.split()[0] for line in match[2].splitlines()
             if line.startswith("x") and len(line.split()) > 4 and line.split()[2] == "IBIAS"]
    return gated + (["port IBIAS"] if "IBIAS" in ports else [])


def test_no_dac_device_has_its_gate_on_ibias(tmp_path):
    output = tmp_path / "dac.spice"
    result = run([tool("tclsh"), str(ROOT / "cells" / "dac.tcl"), str(SIZING), str(output)])
    assert result.returncode == 0, result.stderr
    assert ibias_gates(output.read_text()) == []


def test_a_dac_device_on_ibias_is_found():
    text = (ROOT / "tests" / "cases" / "dac_ibias_gate.spice").read_text()
    assert ibias_gates(text) == ["xmrn"]
    assert ibias_gates(text.replace("VSS PREF BLEED", "VSS IBIAS BLEED")) == ["xmrn", "port IBIAS"]


def test_a_netlist_without_the_dac_is_refused():
    with pytest.raises(ValueError, match="no subcircuit"):
        ibias_gates("* nothing here\n")
