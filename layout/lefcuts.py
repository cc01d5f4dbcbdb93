import argparse
import sys

import klayout.db as db

from lef import read_cell
from rowcell import Rules

import compare  # noqa: E402  (rowcell puts rules/ on the path)

CUT_LAYERS = ("Via1", "Via2", "Via3")


def layer_rects(path, statements, layer):
    """the RECTs on one layer of a PORT or OBS, refusing any statement that could draw a shape unread"""
    rects = []
    current = None
    for tokens, line in statements:
        keyword = tokens[0].upper()
        if keyword == "LAYER":
            if len(tokens) < 2:
                raise compare.CompareError(f"LEF {path} line {line}: LAYER without a name")
            current = tokens[1]
        elif keyword == "RECT":
            numbers = [token for token in tokens[1:] if token.upper() != "MASK"]
            if len(numbers) != 4:
                raise compare.CompareError(f"LEF {path} line {line}: cannot parse {' '.join(tokens)}")
            values = [compare.lef_number(path, numbers, index, line) for index in range(4)]
            if current == layer:
                rects.append(values)
        else:
            raise compare.CompareError(f"LEF {path} line {line}: {keyword} is not read here")
    return rects


def read_macro(path, cell_name):
    library = compare.read_lef(path)
    macros = [block for block in library.children("MACRO") if block.name == cell_name]
    if len(macros) != 1:
        raise compare.CompareError(f"LEF {path}: {len(macros)} macros named {cell_name}")
    return macros[0]


def lef_shapes(path, macro, layer, dbu):
    """pin and obstruction shapes of one layer of the macro, as a region in database units from its origin"""
    rects = []
    for pin in macro.children("PIN"):
        ports = pin.children("PORT")
        if not ports:
            raise compare.CompareError(f"LEF {path}: pin {pin.name} has no PORT")
        for port in ports:
            rects += layer_rects(path, port.statements, layer)
    for obstruction in macro.children("OBS"):
        rects += layer_rects(path, obstruction.statements, layer)
    region = db.Region()
    for x0, y0, x1, y1 in rects:
        region.insert(db.Box(*(round(value / dbu) for value in (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))))
    return region.merged()


def uncovered_cuts(gds_path, lef_path, cell_name, rules=None):
    """every cut of the layout that no pin or obstruction of the same layer in the LEF covers, in um"""
    rules = rules or Rules()
    macro = read_macro(lef_path, cell_name)
    layout, cell = read_cell(gds_path, cell_name)
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers["prBoundary.boundary"]))).bbox()
    if boundary.empty():
        raise ValueError(f"{cell_name}: no prBoundary")
    shift = db.Trans(-boundary.left, -boundary.bottom)
    found = []
    for via in CUT_LAYERS:
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[f"{via}.drawing"]))).transformed(shift)
        if cuts.is_empty():
            continue
        covered = lef_shapes(lef_path, macro, via, layout.dbu)
        for polygon in cuts.each():
            if not (db.Region(polygon) - covered).is_empty():
                box = polygon.bbox()
                found.append((via, tuple(round(value * layout.dbu, 4) for value in
                                         (box.left, box.bottom, box.right, box.top))))
    return sorted(found)


def count_cuts(gds_path, cell_name, rules=None):
    rules = rules or Rules()
    layout, cell = read_cell(gds_path, cell_name)
    return {via: db.Region(cell.begin_shapes_rec(layout.layer(*rules.layers[f"{via}.drawing"]))).count()
            for via in CUT_LAYERS}


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("lef")
    parser.add_argument("cell")
    options = parser.parse_args(argv)
    missing = uncovered_cuts(options.gds, options.lef, options.cell)
    counts = count_cuts(options.gds, options.cell)
    for via, box in missing:
        print(f"{options.cell}: {via} cut at {box} is under no pin or OBS of {via}")
    print(f"{options.cell}: {sum(counts.values())} cuts, {len(missing)} uncovered")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
