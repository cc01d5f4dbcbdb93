import math
import sys

from psc_x1 import SIZES, check_spacing, draw_body, plan, shifted
from rowcell import RowCell, Rules

NAME = "psc4_x1"
COUNT = 4

# strap layer: its width rule, the via it lands on and that via's endcap rule
STRAP_RULES = {"Metal2": ("M2.a", "V1.a", "M2.c1"), "Metal3": ("M3.a", "V2.a", "M3.c1")}


def via_at(cell, via, size, x, y):
    """a square cut of the rule size on layer via, centred at (x, y)"""
    half = cell.rules[size] / 2
    return cell.box(f"{via}.drawing", x - half, y - half, x + half, y + half)


def metal2_pad(cell, x, y):
    """a Metal2 landing pad between a Via1 and the Via2 above it, endcaps along x, grown along y to the
    minimum area"""
    rules = cell.rules
    half_x = rules["V1.a"] / 2 + max(rules["M2.c1"], rules["V2.c1"])
    least = round(math.ceil(rules["M2.d"] / (4 * half_x) / rules.grid - 1e-9) * rules.grid, 3)
    half_y = max(rules["V1.a"] / 2 + max(rules["M2.c"], rules["V2.c"]), least)
    return cell.box("Metal2.drawing", x - half_x, y - half_y, x + half_x, y + half_y)


def metal_strap(cell, layer, x_low, x_high, y):
    """a horizontal strap on Metal2 or Metal3 over via centres from x_low to x_high at y"""
    width, via, endcap = STRAP_RULES[layer]
    rules = cell.rules
    half = rules[width] / 2
    end = rules[via] / 2 + rules[endcap]
    return cell.box(f"{layer}.drawing", x_low - end, y - half, x_high + end, y + half)


def joined(cell, boxes, y, layer="Metal2"):
    """Via1 on each Metal1 box at y and one strap through them, on the pin purpose; a Metal3 strap
    lands on a Via2 over a Metal2 pad at each Via1. Returns the strap and the via centres."""
    centres = [round((box[0] + box[2]) / 2, 3) for box in boxes]
    for x in centres:
        via_at(cell, "Via1", "V1.a", x, y)
        if layer == "Metal3":
            metal2_pad(cell, x, y)
            via_at(cell, "Via2", "V2.a", x, y)
    strap = metal_strap(cell, layer, min(centres), max(centres), y)
    cell.box(f"{layer}.pin", *strap)
    return strap, centres


def via_height(box, rules, end):
    """the Via1 centre on a Metal1 box, an endcap from its top or bottom end"""
    margin = rules["V1.c1"] + rules["V1.a"] / 2
    return round(box[3] - margin, 3) if end == "top" else round(box[1] + margin, 3)


def build(sizes=SIZES, name=NAME, x_layer="Metal2"):
    """Four PSCs side by side in one row, A joined by a Metal2 strap and X by one on x_layer (Metal2 or
    Metal3); n1 of the first is labelled."""
    if x_layer not in STRAP_RULES:
        raise ValueError(f"{name}: the X strap goes on Metal2 or Metal3, not {x_layer!r}")
    rules = Rules()
    layout = plan(sizes, rules)
    width = round(layout["sites"] * rules.row["site_width"], 3)
    cell = RowCell(name, COUNT * layout["sites"], rules)
    bodies = [draw_body(cell, sizes, shifted(layout, round(index * width, 3)), n1_label=index == 0)
              for index in range(COUNT)]

    # A under the strap near the top of its stub, X at the bottom of its pin, clear of the cell's other Metal2
    a_boxes = [body["A"] for body in bodies]
    x_boxes = [body["X"] for body in bodies]
    cell.straps, cell.vias = {}, {}
    for net, boxes, end, layer in (("A", a_boxes, "top", "Metal2"), ("X", x_boxes, "bottom", x_layer)):
        cell.straps[net], cell.vias[net] = joined(cell, boxes, via_height(boxes[0], rules, end), layer)
    cell.n1_spot = bodies[0]["n1"]
    for box in a_boxes:
        cell.pin("A", *box)
    for box in x_boxes:
        cell.pin("X", *box)
    check_spacing(cell, sizes)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
