import sys

import klayout.db as db

import psc4
from psc_x1 import SIZES
from rowcell import DBU, nm

NAME = "psc12_array"
ROWS = 3

# the rows' rails, taps and wells reach 0.22 um below the first row and 0.39 um above the last,
# so the boundary keeps a margin round them and a block never places a cell on them
MARGIN_X = 0.48
MARGIN_Y = 0.42

# Metal4 supply stripes as (net, centre x in um from the macro's left edge) and their width
STRIPES = (("VSS", 5.76), ("VDD", 6.72), ("VSS", 17.28), ("VDD", 18.24))
STRIPE_WIDTH = 0.70


class Macro:
    """A flat macro cell on the rule table's layers, written from boxes in um."""

    def __init__(self, name, rules):
        self.rules = rules
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)

    def layer(self, name):
        return self.layout.layer(*self.rules.layers[name])

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        values = [nm(value) for value in (left, bottom, right, top)]
        if any(value % nm(self.rules.grid) for value in values):
            raise ValueError(f"{self.name}: a box on {layer} is off the {self.rules.grid} um grid")
        self.cell.shapes(self.layer(layer)).insert(db.Box(*values))
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(nm(x), nm(y))))

    def write(self, path):
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path


def rows_into(macro, row, origin_y):
    """Three copies of the psc4_x1 row, the middle one flipped about its VDD rail, merged into the macro
    without their boundaries, pins and labels, returned as the y of each row's origin and whether it is
    flipped."""
    height = row.height
    placements = []
    for index in range(ROWS):
        flipped = index % 2 == 1
        base = origin_y + height * (index + 1 if flipped else index)
        placements.append((base, flipped))
        transform = db.Trans(db.Trans.M0 if flipped else db.Trans.R0, db.Vector(nm(MARGIN_X), nm(base)))
        for name in macro.rules.layers:
            if name.endswith((".text", ".pin", ".boundary")):
                continue
            source = row.layout.layer(*macro.rules.layers[name])
            shapes = db.Region(row.cell.begin_shapes_rec(source)).transformed(transform)
            macro.cell.shapes(macro.layer(name)).insert(shapes)
    return placements


def row_y(placement, y):
    base, flipped = placement
    return round(base - y if flipped else base + y, 3)


def via_stack(macro, x, y):
    """Two Via1, Via2 and Via3 side by side on a rail at (x, y), with Metal2 and Metal3 pads between."""
    rules = macro.rules
    size, space = rules["V1.a"], rules["V1.b"]
    offset = (size + space) / 2
    pad_x = offset + size / 2 + max(rules["M2.c1"], rules["V2.c1"], rules["M3.c1"], rules["V3.c1"])
    step = nm(rules.grid)
    least = max(rules["M2.d"], rules["M3.d"]) / (2 * pad_x) / 2
    pad_y = max(size / 2 + max(rules["M2.c"], rules["V2.c"], rules["M3.c"], rules["V3.c"]),
                -(-nm(least) // step) * step * DBU)
    for via in ("Via1.drawing", "Via2.drawing", "Via3.drawing"):
        for centre in (x - offset, x + offset):
            macro.box(via, round(centre - size / 2, 3), round(y - size / 2, 3),
                      round(centre + size / 2, 3), round(y + size / 2, 3))
    for pad in ("Metal2.drawing", "Metal3.drawing"):
        macro.box(pad, round(x - pad_x, 3), round(y - pad_y, 3), round(x + pad_x, 3), round(y + pad_y, 3))


def build(name=NAME, sizes=SIZES, x_layer="Metal2"):
    row = psc4.build(sizes, x_layer=x_layer)
    rules = row.rules
    macro = Macro(name, rules)
    width = round(row.width + 2 * MARGIN_X, 3)
    height = round(ROWS * row.height + 2 * MARGIN_Y, 3)
    macro.box("prBoundary.boundary", 0, 0, width, height)
    placements = rows_into(macro, row, MARGIN_Y)

    # the straps of the rows, as psc4_x1 draws them
    a_strap = row.straps["A"]
    x_strap = row.straps["X"]

    # A and X: one vertical strap each, on the layer of the rows' own straps, at the first A and last X via
    for net, strap, x, layer in (("A", a_strap, row.vias["A"][0], "Metal2"),
                                 ("X", x_strap, row.vias["X"][-1], x_layer)):
        half = rules[psc4.STRAP_RULES[layer][0]] / 2
        low = min(row_y(placement, strap[1]) for placement in placements)
        high = max(row_y(placement, strap[3]) for placement in placements)
        centre = round(MARGIN_X + x, 3)
        box = macro.box(f"{layer}.drawing", centre - half, low, centre + half, high)
        macro.box(f"{layer}.pin", *box)
        macro.label(f"{layer}.text", net, centre, round((low + high) / 2, 3))

    # supplies: each Metal4 stripe takes a via stack on every rail of its own net
    rails = {}
    for placement in placements:
        for net, y in (("VSS", 0.0), ("VDD", row.height)):
            rails.setdefault(net, set()).add(row_y(placement, y))
    for net, x in STRIPES:
        box = macro.box("Metal4.drawing", x - STRIPE_WIDTH / 2, 0, x + STRIPE_WIDTH / 2, height)
        macro.box("Metal4.pin", *box)
        macro.label("Metal4.text", net, x, round(height / 2, 3))
        for y in sorted(rails[net]):
            via_stack(macro, x, y)

    # the Inverter 1 node of the first PSC of the first row, for a bench to reach
    macro.label("Metal1.text", "n1", round(MARGIN_X + row.n1_spot[0], 3), row_y(placements[0], row.n1_spot[1]))
    return macro


if __name__ == "__main__":
    build().write(sys.argv[1])
