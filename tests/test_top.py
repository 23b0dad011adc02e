import os
import re
import textwrap

import pytest

from conftest import DAC_REFUSALS, ROOT, SIZING, bad_sizing, run, tool

BUILD = ROOT / "build" / "pa_aging"
CODES = [f"CODE{bit}" for bit in range(9, -1, -1)]
PORTS = ["VDD", "VSS", "IBIAS", "VOUT"] + CODES
PYTHON_EXE = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")


def netlist(script, sizing, output):
    return run([tool("tclsh"), str(ROOT / "cells" / script), str(sizing), str(output)])


def written(tmp_path):
    output = tmp_path / "top.spice"
    result = netlist("top.tcl", SIZING, output)
    assert result.returncode == 0, result.stderr
    return output.read_text()


def subcircuit(text, cell):
    match = re.search(rf"(?ms)^\.subckt {cell} .*?^\.ends {cell}$", text)
    assert match, f"no subcircuit {cell}"
    return match.group(0)


def test_top_names_its_ports_and_two_instances(tmp_path):
    body = subcircuit(written(tmp_path), "dtmon_pa_aging").splitlines()
    assert body[0].split() == [".subckt", "dtmon_pa_aging"] + PORTS
    instances = {line.split()[0]: line.split()[1:] for line in body[1:-1]}
    assert instances == {
        "xfront": ["VDD", "VSS", "IBIAS", "BLEED", "VOUT", "PREF", "DUMP", "dtmon_pa_aging_front"],
        "xdac": ["VDD", "VSS", "PREF", "BLEED", "DUMP"] + CODES + ["dtmon_pa_aging_dac"],
    }


# Currents cross between the cells on BLEED, PREF and DUMP, and the gate
# line IBIAS stays in the front end.
def test_currents_join_the_two_inside_and_ibias_reaches_the_front_end_only(tmp_path):
    body = subcircuit(written(tmp_path), "dtmon_pa_aging").splitlines()
    nets = [set(line.split()[1:-1]) for line in body[1:-1]]
    assert nets[0] & nets[1] == {"VDD", "VSS", "BLEED", "PREF", "DUMP"}
    assert not {"BLEED", "PREF", "DUMP"} & set(body[0].split())
    assert "IBIAS" in nets[0] and "IBIAS" not in nets[1]


def test_top_holds_the_cells_as_their_own_netlisters_write_them(tmp_path):
    text = written(tmp_path)
    for script, cell in [("netlist.tcl", "dtmon_pa_aging_front"), ("dac.tcl", "dtmon_pa_aging_dac")]:
        output = tmp_path / f"{cell}.spice"
        result = netlist(script, SIZING, output)
        assert result.returncode == 0, result.stderr
        own = output.read_text()
        assert subcircuit(text, cell) == subcircuit(own, cell)
        if script == "netlist.tcl":
            assert subcircuit(text, "dtmon_quad") == subcircuit(own, "dtmon_quad")
    assert len(re.findall(r"(?m)^\.subckt ", text)) == 4


@pytest.mark.parametrize("case, message", [
    ("missing", "cannot read sizing file"),
    ("garbled", "not a flat list of set commands"),
    ("top_lacking", "lacks top_cell"),
    ("top_named_as_front", "each cell needs a name of its own"),
    ("top_not_a_name", "top_cell 'Top-Cell' in"),
    ("lacking", "lacks re_w"),
] + DAC_REFUSALS[1:3])
def test_top_netlister_refuses_a_bad_sizing_file(tmp_path, case, message):
    output = tmp_path / "top.spice"
    result = netlist("top.tcl", bad_sizing(tmp_path, case), output)
    assert result.returncode != 0
    assert message in result.stderr
    assert not output.exists()


# Two small stand-in cells with every pin that the top tiler reads, written
# by KLayout: each pin a square of metal under its label, the front end's at
# heights of their own, and a placement file beside each. A shared leaf cell, a label missing from one cell
# (drop, as CELL:PIN) or a metal4 bar across the front end's pins is left to the case.
STAND_INS = textwrap.dedent("""
    import sys
    import klayout.db as db

    def cell(path, name, pins, leaf, bar):
        layout = db.Layout()
        layout.dbu = 0.001
        top = layout.create_cell(name)
        for pin, layer, x, y in pins:
            top.shapes(layout.layer(layer, 0)).insert(db.DBox(x - 0.5, y - 0.5, x + 0.5, y + 0.5))
            top.shapes(layout.layer(layer, 25)).insert(db.DText(pin, db.DTrans(db.DVector(x, y))))
        if leaf:
            child = layout.create_cell(leaf)
            child.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, 1, 1))
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(0, 40))))
        if bar:
            top.shapes(layout.layer(50, 0)).insert(db.DBox(4, 0, 5, 30))
        layout.write(path)
        return top.dbbox()

    def kept(name, pins):
        return [pin for pin in pins if (name, pin[0]) != (dropped, drop)]

    folder, drop, leaf_front, leaf_dac, bar = sys.argv[1:6]
    dropped, _, drop = drop.partition(":")
    front = [(pin, 30, 10 * index, 5 + 5 * index)
             for index, pin in enumerate(["VDD", "VSS", "IBIAS", "BLEED", "VOUT", "PREF", "DUMP"])]
    dac = [(pin, 30, 10 * index, 10) for index, pin in enumerate(["VDD", "VSS", "PREF", "BLEED", "DUMP"])]
    dac += [(f"CODE{bit}", 10, 50 + 3 * bit, 10) for bit in range(10)]
    cell(f"{folder}/front.gds", "dtmon_pa_aging_front", kept("dtmon_pa_aging_front", front), leaf_front, bar)
    box = cell(f"{folder}/dac.gds", "dtmon_pa_aging_dac", kept("dtmon_pa_aging_dac", dac), leaf_dac, "")
    with open(f"{folder}/front.placement", "w") as handle:
        handle.write("xq1_1 2.0 3.0\\n")
    with open(f"{folder}/dac.places", "w") as handle:
        handle.write(f"block {box.width():.4f} {box.height():.4f}\\nxmref1 1.0 1.5\\n")
""")


def stand_ins(tmp_path, drop="", leaf_front="", leaf_dac="", bar=""):
    script = tmp_path / "stand_ins.py"
    script.write_text(STAND_INS)
    result = run([PYTHON_EXE, str(script), str(tmp_path), drop, leaf_front, leaf_dac, bar])
    assert result.returncode == 0, result.stderr
    return tmp_path / "front.gds", tmp_path / "dac.gds"


def top_layout(tmp_path, front, dac, pdk_root, sizing=SIZING):
    output = tmp_path / "top.gds"
    rc = pdk_root / "ihp-sg13g2" / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    result = run([tool("magic"), "-dnull", "-noconsole", "-rcfile", str(rc), str(ROOT / "layout" / "top.tcl")],
                 cwd=tmp_path, env={"SIZING": str(sizing), "OUT": str(output), "FRONT_GDS": str(front),
                                    "DAC_GDS": str(dac), "PYTHON_EXE": PYTHON_EXE})
    return result, output


def test_top_layout_joins_stand_in_cells(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path)
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode == 0, result.stderr[-2000:]
    assert output.stat().st_size > 0
    assert "top: dtmon_pa_aging" in result.stdout


# By hand: the front end's entry moves by the place of the front end that
# the log prints, and both move by the block's lower-left corner. The DAC's
# entry is already from the DAC's corner, which the tiler leaves at the
# block's lower-left x and at y = 0.
def test_top_placement_moves_each_part_by_its_place(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path)
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode == 0, result.stderr[-2000:]
    lines = (tmp_path / "top.places").read_text().splitlines()
    width, height = map(float, lines[0].split()[1:])
    x1, y1 = map(float, lines[1].split()[1:])
    assert lines[0].startswith("block ") and lines[1].startswith("origin ")
    places = {words[0]: (float(words[1]), float(words[2])) for words in map(str.split, lines[2:])}
    assert sorted(places) == ["xdac.xmref1", "xfront.xq1_1"]
    fx, fy = map(float, re.search(r"front end at (\S+), (\S+);", result.stdout).groups())
    assert places["xfront.xq1_1"] == pytest.approx((2.0 + fx - x1, 3.0 + fy - y1), abs=1e-4)
    assert 0 < places["xdac.xmref1"][0] < width and 0 < places["xdac.xmref1"][1] < height
    top_width, top_height = map(float, re.search(r"top: dtmon_pa_aging (\S+) x (\S+) um", result.stdout).groups())
    assert (width, height) == pytest.approx((top_width, top_height), abs=0.06)


@pytest.mark.parametrize("damage, message", [
    ("missing", "the placement file of a subcell"),
    ("garbled", "and a placement is 'NAME X Y'"),
    ("resized", "and the DAC's GDS measures"),
])
def test_top_layout_refuses_a_bad_placement_file(tmp_path, pdk_root, damage, message):
    front, dac = stand_ins(tmp_path)
    places = tmp_path / "dac.places"
    if damage == "missing":
        places.unlink()
    elif damage == "garbled":
        places.write_text(places.read_text() + "xmref2 1.0\n")
    else:
        places.write_text("block 1.0 1.0\nxmref1 0.5 0.5\n")
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode != 0
    assert message in result.stderr
    assert not (tmp_path / "top.places").exists() and not output.exists()


def test_top_layout_fails_on_subcell_metal_in_its_way(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path, bar="bar")
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode != 0
    assert re.search(r"the metal4 wire of (VDD|VSS|IBIAS|VOUT|PREF|DUMP) at .* runs into a subcell's metal4",
                     result.stderr)
    assert not output.exists()


def test_top_layout_fails_without_a_subcell_gds(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path)
    dac.unlink()
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode != 0
    assert f"cannot read {dac}, the GDS of dtmon_pa_aging_dac" in result.stderr
    assert not output.exists()


@pytest.mark.parametrize("pin, cell", [("VOUT", "dtmon_pa_aging_front"), ("CODE3", "dtmon_pa_aging_dac"),
                                       ("BLEED", "dtmon_pa_aging_front"), ("PREF", "dtmon_pa_aging_dac"),
                                       ("DUMP", "dtmon_pa_aging_front")])
def test_top_layout_fails_on_a_missing_pin_label(tmp_path, pdk_root, pin, cell):
    front, dac = stand_ins(tmp_path, drop=f"{cell}:{pin}")
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode != 0
    assert f"cell {cell} in" in result.stderr and f"has no label {pin} on metal" in result.stderr
    assert not output.exists()


def test_top_layout_fails_on_a_cell_name_in_both_gds(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path, leaf_front="sg13_hv_nmos_2NZ7C8", leaf_dac="sg13_hv_nmos_2NZ7C8")
    result, output = top_layout(tmp_path, front, dac, pdk_root)
    assert result.returncode != 0
    assert "both hold sg13_hv_nmos_2NZ7C8; Magic would merge them into one cell" in result.stderr
    assert not output.exists()


def test_top_layout_refuses_a_bad_sizing_file(tmp_path, pdk_root):
    front, dac = stand_ins(tmp_path)
    result, output = top_layout(tmp_path, front, dac, pdk_root, bad_sizing(tmp_path, "top_lacking"))
    assert result.returncode != 0
    assert "lacks top_cell" in result.stderr
    assert not output.exists()


# The block as make layout builds it: every port labelled on metal of the top
# cell, and both subcells exactly as their own GDS holds them.
def test_built_top_keeps_its_subcells_and_labels_its_ports(tmp_path):
    gds = {name: BUILD / f"{name}.gds" for name in ["dtmon_pa_aging", "dtmon_pa_aging_front", "dtmon_pa_aging_dac"]}
    for path in gds.values():
        if not path.exists():
            pytest.fail(f"{path} is not built: run make layout first")
    script = tmp_path / "compare.py"
    script.write_text(textwrap.dedent("""
        import re
        import sys
        import klayout.db as db

        def read(path):
            layout = db.Layout()
            layout.read(path)
            return layout

        top, front, dac = (read(path) for path in sys.argv[1:4])
        cell = top.cell("dtmon_pa_aging")
        metals = {8, 10, 30, 50, 67}
        for index in top.layer_indexes():
            info = top.get_info(index)
            for shape in cell.shapes(index).each(db.Shapes.STexts):
                if info.layer in metals:
                    print("label", shape.text.string)
        def content(layout, cell):
            shapes = sorted(f"{layout.get_info(index)} {shape}" for index in layout.layer_indexes()
                            for shape in cell.shapes(index).each())
            instances = sorted(layout.cell(instance.cell_index).name + re.sub(r"cell_index=\\d+", "", str(instance))
                               for instance in cell.each_inst())
            return shapes, instances

        for own in (front, dac):
            name = own.top_cell().name
            cells = list(own.each_cell())
            same = all(top.cell(cell.name) is not None
                       and content(top, top.cell(cell.name)) == content(own, cell) for cell in cells)
            print("same" if same else "differs", name)
    """))
    result = run([PYTHON_EXE, str(script)] + [str(path) for path in gds.values()], timeout=600)
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert sorted(line.split()[1] for line in lines if line.startswith("label ")) == sorted(PORTS)
    assert "same dtmon_pa_aging_front" in lines
    assert "same dtmon_pa_aging_dac" in lines
