"""Run the kit's KLayout LVS deck (run_lvs.py) on a built GDS and judge it.

    klayout_lvs.py convert NETLIST OUT
    klayout_lvs.py run GDS NETLIST CELL RUN_DIR [--mode flat|deep] [--keep-labels]
    klayout_lvs.py judge RUN_DIR CELL [--returncode N]

run converts the netlist into RUN_DIR/CELL.cdl and the layout into
RUN_DIR/CELL.gds, runs the deck with RUN_DIR/deck as its run directory, and
prints one line, PASS or FAIL with the reason. It exits 0 only on PASS. judge
decides on a run directory of the deck alone.

The netlist conversion. Our netlists call the kit's devices as subcircuits
(X... sg13_hv_nmos, X... rppd, X... npn13G2), as ngspice needs them. The kit's
deck reads the schematic with RBA::NetlistSpiceReader and its CustomReader
delegate (rule_decks/custom_reader.lvs), which makes devices only from element
letters M, R, Q, C, D, L; an X line to a subcircuit that the file does not
define becomes an empty circuit, which the deck's simplify (purge) then
removes with every circuit left empty, so the schematic holds no device at
all (run unconverted, dtmon_quad's lvsdb has an empty schematic section). The conversion therefore
writes each X call of a kit device with the element letter of the kit's own
LVS netlist format (lvs_format of the kit's xschem symbols): M for the MOS,
R for the poly resistors, Q for npn13G2. Nets, their order, w, l and every
other parameter stay as written; npn13G2 gets the fixed emitter size that the
kit's symbol writes for LVS (le=900e-9 we=70.0n), since the device has no
other. X calls of subcircuits that the file defines (dtmon_quad) stay.

The layout conversion. The built GDS carries the pin labels of its leaf cells:
D, G, S in Magic's MOS cells, R1, R2 in its rppd cells, C, B, E, VSS in
dtmon_quad.
In flat mode the deck names each net with every label on it, so the top cell's
ports read 'S,VSS' or 'BLEED,C,D,G,R1', which flag_missing_ports (sg13g2.lvs,
success = compare && flag_missing_ports) reports as 'Port mismatch', and the
simplify step's make_top_level_pins turns every labelled net of the layout
into a pin, which keeps the series rppd chains apart in the layout while the
schematic's chains combine. The copy keeps all shapes and the top cell's
labels and drops the labels of the cells below it; labels only name nets, the
deck joins no nets by name (no --implicit_nets), so connectivity is unchanged.
--keep-labels runs on the GDS as built.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

# model name (lower case) -> element letter, number of nets, parameters that
# the kit's LVS netlist format adds when absent
KIT_DEVICES = {
    "sg13_hv_nmos": ("M", 4, {}),
    "sg13_hv_pmos": ("M", 4, {}),
    "sg13_lv_nmos": ("M", 4, {}),
    "sg13_lv_pmos": ("M", 4, {}),
    "rppd": ("R", 3, {}),
    "rsil": ("R", 3, {}),
    "rhigh": ("R", 3, {}),
    "npn13g2": ("Q", 4, {"le": "900e-9", "we": "70.0n"}),
}

MATCH_LINE = "Congratulations! Netlists match."
MISMATCH_LINE = "ERROR : Netlists don't match"


class LvsError(Exception):
    pass


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def deck_script():
    return pdk_root() / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "lvs" / "run_lvs.py"


def logical_lines(text):
    """SPICE lines with + continuations joined, as (first line number, text)."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if raw.startswith("+") and lines:
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + raw[1:].strip())
        else:
            lines.append((number, raw.rstrip()))
    return lines


def convert(text, source="netlist"):
    """Returns the netlist with kit-device X calls written as kit elements,
    and the number of calls converted per model."""
    lines = logical_lines(text)
    defined = set()
    for _, line in lines:
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt":
            defined.add(words[1].lower())
    if not defined:
        raise LvsError(f"{source} defines no subcircuit")
    out = []
    counts = {}
    for number, line in lines:
        words = line.split()
        if not words or not words[0][0] in "xX":
            out.append(line)
            continue
        plain = [w for w in words[1:] if "=" not in w]
        params = [w for w in words[1:] if "=" in w]
        if not plain or words.index(plain[-1]) != len(words) - len(params) - 1:
            raise LvsError(f"{source}:{number}: cannot read the call '{line}'")
        model, nets = plain[-1], plain[:-1]
        key = model.lower()
        if key in defined:
            out.append(line)
            continue
        if key not in KIT_DEVICES:
            raise LvsError(f"{source}:{number}: '{model}' is neither a subcircuit of the file "
                           f"nor a kit device the conversion knows")
        letter, count, added = KIT_DEVICES[key]
        if len(nets) != count:
            raise LvsError(f"{source}:{number}: {model} takes {count} nets, not {len(nets)}")
        given = {p.split("=", 1)[0].lower() for p in params}
        params += [f"{k}={v}" for k, v in added.items() if k not in given]
        out.append(" ".join([letter + words[0]] + nets + [model] + params))
        counts[model] = counts.get(model, 0) + 1
    return "\n".join(out) + "\n", counts


def strip_labels(source, target, cell):
    """Copies the layout with the labels of every cell below CELL removed;
    returns how many labels went."""
    import klayout.db as db

    layout = db.Layout()
    layout.read(str(source))
    top = layout.cell(cell)
    if top is None:
        raise LvsError(f"{source} has no cell {cell}")
    removed = 0
    for index in top.called_cells():
        child = layout.cell(index)
        for layer in layout.layer_indexes():
            shapes = child.shapes(layer)
            texts = list(shapes.each(db.Shapes.STexts))
            for text in texts:
                shapes.erase(text)
            removed += len(texts)
    options = db.SaveLayoutOptions()
    options.gds2_write_timestamps = False
    options.clear_cells()
    options.add_cell(top.cell_index())
    layout.write(str(target), options)
    return removed


ERROR_ENTRY = re.compile(r"\bM\(E\s+B\('((?:[^'\\]|\\.)*)'\)|\bmessage\(error\s+description\('((?:[^'\\]|\\.)*)'\)")


def judge(run_dir, cell, returncode):
    """Returns a one-line summary of a passing run; raises LvsError otherwise."""
    import klayout.db as db

    if returncode != 0:
        raise LvsError(f"the deck exited with status {returncode}")
    run_dir = Path(run_dir)
    reports = sorted(run_dir.glob("*.lvsdb"))
    if len(reports) != 1:
        raise LvsError(f"{len(reports)} lvsdb reports in {run_dir}, not one")
    report = reports[0]
    log = report.with_suffix(".log")
    if not log.is_file():
        raise LvsError(f"the deck wrote no log {log}")
    log_text = log.read_text(errors="replace")
    report_text = report.read_text(errors="replace")
    if not report_text.startswith("#%lvsdb-klayout"):
        raise LvsError(f"{report} is not a KLayout LVS database")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(report))
    except Exception as error:
        raise LvsError(f"cannot read {report}: {str(error).splitlines()[0]}")
    xref = lvs.xref()
    layout, schematic = lvs.netlist(), lvs.reference
    if xref is None or layout is None or schematic is None:
        raise LvsError(f"{report} holds no comparison")
    pairs = list(xref.each_circuit_pair())
    if not pairs:
        raise LvsError(f"{report} compares no circuit")
    good = (db.NetlistCrossReference.Match, db.NetlistCrossReference.MatchWithWarning)
    problems, details = [], []
    warnings = 0
    top = None
    for pair in pairs:
        a, b = pair.first(), pair.second()
        name = (a or b).name
        if a is not None and b is not None and a.name.lower() == b.name.lower() == cell.lower():
            top = pair
        if a is not None and b is not None:
            warnings += sum(1 for each in (xref.each_net_pair, xref.each_device_pair, xref.each_pin_pair,
                                           xref.each_subcircuit_pair)
                            for item in each(pair) if item.status() == db.NetlistCrossReference.MatchWithWarning)
        if pair.status() not in good:
            problems.append(f"circuit {name}: {pair.status()}"
                            + ("" if a else " (not in the layout)") + ("" if b else " (not in the schematic)"))
            for kind, each in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                               ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
                for item in each(pair):
                    if item.status() not in good:
                        side = item.first() or item.second()
                        label = side.expanded_name() if hasattr(side, "expanded_name") else side.name
                        details.append(f"{kind} {label}: {item.status()}"
                                        + ("" if item.first() else " (schematic only)")
                                        + ("" if item.second() else " (layout only)"))
    for entry in ERROR_ENTRY.finditer(report_text):
        problems.append("error: " + (entry.group(1) or entry.group(2)).replace("\\'", "'"))
    problems += details
    if problems:
        shown = "; ".join(problems[:12]) + (f"; ... {len(problems) - 12} more" if len(problems) > 12 else "")
        raise LvsError(f"mismatch: {shown}")
    if top is None:
        raise LvsError(f"{report} holds no matched pair for the top cell {cell}")
    devices = sum(1 for c in schematic.each_circuit() for _ in c.each_device())
    if devices == 0:
        raise LvsError("the schematic holds no device, so nothing was compared")
    if MATCH_LINE not in log_text or MISMATCH_LINE in log_text:
        raise LvsError(f"the report matches but {log.name} does not say '{MATCH_LINE}'")
    layout_devices = sum(1 for c in layout.each_circuit() for _ in c.each_device())
    return (f"{len(pairs)} circuits match, {layout_devices} layout and {devices} schematic devices "
            f"after the deck's simplify, {warnings} matched with a warning")


def run(gds, netlist, cell, run_dir, mode="flat", keep_labels=False):
    gds, netlist, run_dir = Path(gds), Path(netlist), Path(run_dir)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise LvsError(f"no layout {gds}")
    if not netlist.is_file() or netlist.stat().st_size == 0:
        raise LvsError(f"no netlist {netlist}")
    if not deck_script().is_file():
        raise LvsError(f"the kit's deck is not at {deck_script()}")
    if shutil.which("klayout") is None:
        raise LvsError("klayout is not on PATH")
    text, counts = convert(netlist.read_text(), str(netlist))
    if re.search(rf"(?im)^\.subckt\s+{re.escape(cell)}\s", text) is None:
        raise LvsError(f"{netlist} does not define {cell}")
    run_dir.mkdir(parents=True, exist_ok=True)
    converted = run_dir / f"{cell}.cdl"
    converted.write_text(text)
    notes = "".join(f"netlist: X -> {KIT_DEVICES[m.lower()][0]} {m}: {n}\n" for m, n in sorted(counts.items()))
    layout = run_dir / f"{cell}.gds"
    if keep_labels:
        shutil.copyfile(gds, layout)
        notes += "layout: as built\n"
    else:
        try:
            removed = strip_labels(gds, layout, cell)
        except RuntimeError as error:
            raise LvsError(f"cannot read {gds}: {str(error).splitlines()[0]}")
        notes += f"layout: {removed} labels below {cell} removed\n"
    (run_dir / "conversion.txt").write_text(notes)
    deck_dir = run_dir / "deck"
    if deck_dir.exists():
        shutil.rmtree(deck_dir)
    python = os.environ.get("PYTHON_EXE") or sys.executable
    command = [python, str(deck_script()), f"--layout={layout.resolve()}", f"--netlist={converted.resolve()}",
               f"--run_dir={deck_dir.resolve()}", f"--topcell={cell}", f"--run_mode={mode}"]
    start = time.monotonic()
    with open(run_dir / "deck.out", "w") as out:
        try:
            process = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, cwd=run_dir)
        except OSError as error:
            raise LvsError(f"the deck did not start: {error}")
    seconds = time.monotonic() - start
    try:
        summary = judge(deck_dir, cell, process.returncode)
    except LvsError as error:
        raise LvsError(f"{error} (deck run {seconds:.1f} s, output in {run_dir})")
    return f"{summary}, {mode} mode, deck run {seconds:.1f} s"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    commands = parser.add_subparsers(dest="command", required=True)
    c = commands.add_parser("convert")
    c.add_argument("netlist")
    c.add_argument("out")
    r = commands.add_parser("run")
    r.add_argument("gds")
    r.add_argument("netlist")
    r.add_argument("cell")
    r.add_argument("run_dir")
    r.add_argument("--mode", choices=["flat", "deep"], default="flat")
    r.add_argument("--keep-labels", action="store_true")
    j = commands.add_parser("judge")
    j.add_argument("run_dir")
    j.add_argument("cell")
    j.add_argument("--returncode", type=int, default=0)
    args = parser.parse_args(argv)
    cell = getattr(args, "cell", "")
    try:
        if args.command == "convert":
            text, counts = convert(Path(args.netlist).read_text(), args.netlist)
            Path(args.out).write_text(text)
            print(f"klayout-lvs convert: {sum(counts.values())} kit devices in {args.out}")
            return 0
        cell = args.cell
        if args.command == "run":
            line = "PASS, " + run(args.gds, args.netlist, cell, args.run_dir, args.mode, args.keep_labels)
        else:
            line = "PASS, " + judge(args.run_dir, cell, args.returncode)
        passed = True
    except (LvsError, OSError, RuntimeError) as error:
        line, passed = f"FAIL: {error}", False
    line = f"klayout-lvs {cell}: {line}"
    print(line, file=sys.stdout if passed else sys.stderr)
    if args.command == "run" and Path(args.run_dir).is_dir():
        (Path(args.run_dir) / "result.txt").write_text(line + "\n")
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
