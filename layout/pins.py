import itertools
import sys

import klayout.db as db

# GDS layers of the metals that the cells label their pins on
METALS = {8: "metal1", 10: "metal2", 30: "metal3", 50: "metal4", 67: "metal5"}
WINDOW_UM = 3.0  # how far from its label a pin's rectangle may reach
CUT_UM = 0.19  # Via1 to Via4
SPACE_UM = 0.22
ENCLOSURE_UM = 0.05


def cuts(length):
    """Via cuts that fit along one side of a rectangle of metal."""
    room = length - 2 * ENCLOSURE_UM - CUT_UM
    return 0 if room < -1e-9 else int(room / (CUT_UM + SPACE_UM) + 1e-9) + 1


def rectangle(region, point, dbu):
    """The rectangle of region's metal within the window about point that
    holds the point and the most via cuts, then the most area."""
    px, py = point
    reach = round(WINDOW_UM / dbu)
    window = db.Box(px - reach, py - reach, px + reach, py + reach)
    local = (region & db.Region(window)).merged()
    dot = db.Region(db.Box(px - 1, py - 1, px + 1, py + 1))
    held = local.interacting(dot)
    if held.is_empty():
        return None
    polygon = next(iter(held.each()))
    xs = sorted({p.x for p in polygon.each_point_hull()} | {window.left, window.right})
    ys = sorted({p.y for p in polygon.each_point_hull()} | {window.bottom, window.top})
    inside = db.Region(polygon)
    best = None
    for x1, x2 in itertools.product([x for x in xs if x <= px], [x for x in xs if x >= px]):
        for y1, y2 in itertools.product([y for y in ys if y <= py], [y for y in ys if y >= py]):
            if x2 - x1 <= 0 or y2 - y1 <= 0:
                continue
            box = db.Box(x1, y1, x2, y2)
            score = (cuts((x2 - x1) * dbu) * cuts((y2 - y1) * dbu), box.area())
            if best is not None and score <= best[0]:
                continue
            if (db.Region(box) - inside).is_empty():
                best = (score, box)
    return best[1] if best else db.Box(px, py, px, py)


def read(path, cell_name, names):
    layout = db.Layout()
    layout.read(path)
    cells = sorted(cell.name for cell in layout.each_cell())
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} holds no cell {cell_name}")
    found = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        if info.layer not in METALS:
            continue
        for shape in cell.shapes(index).each(db.Shapes.STexts):
            name = shape.text.string
            if name in names and name not in found:
                found[name] = (info.layer, shape.text.x, shape.text.y)
    bbox = cell.dbbox()
    pins = [f"bbox {bbox.left:.3f} {bbox.bottom:.3f} {bbox.right:.3f} {bbox.top:.3f}"]
    for name in names:
        if name not in found:
            raise ValueError(f"cell {cell_name} in {path} has no label {name} on metal")
        layer, x, y = found[name]
        region = db.Region(cell.begin_shapes_rec(layout.layer(layer, 0)))
        box = rectangle(region, (x, y), layout.dbu)
        if box is None:
            raise ValueError(f"label {name} of {cell_name} in {path} lies on no {METALS[layer]}")
        box = box.to_dtype(layout.dbu)
        pins.append(f"pin {name} {METALS[layer]} {x * layout.dbu:.3f} {y * layout.dbu:.3f} "
                    f"{box.left:.3f} {box.bottom:.3f} {box.right:.3f} {box.top:.3f}")
    return cells, pins


# Prints every cell that a GDS file holds, one cell's extent, and each of its
# pins as its label's metal and point and the rectangle of that metal about
# the point, for layout/top.tcl, which reads the subcells' pins from their
# labels.
def main(argv):
    if len(argv) < 3:
        print("usage: pins.py GDS CELL PIN...", file=sys.stderr)
        return 2
    try:
        cells, pins = read(argv[1], argv[2], argv[3:])
    except (ValueError, RuntimeError) as error:
        print(f"pins: {error}", file=sys.stderr)
        return 1
    for name in cells:
        print(f"cell {name}")
    print("\n".join(pins))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
