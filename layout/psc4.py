import sys

from psc_x1 import SIZES, check_spacing, draw_body, plan, shifted
from rowcell import RowCell, Rules

NAME = "psc4_x1"
COUNT = 4


def via1_at(cell, x, y):
    half = cell.rules["V1.a"] / 2
    return cell.box("Via1.drawing", x - half, y - half, x + half, y + half)


def metal2_strap(cell, x_low, x_high, y):
    """a horizontal Metal2 strap over Via1 centres from x_low to x_high at y"""
    rules = cell.rules
    half = rules["M2.a"] / 2
    end = rules["V1.a"] / 2 + rules["M2.c1"]
    return cell.box("Metal2.drawing", x_low - end, y - half, x_high + end, y + half)


def joined(cell, boxes, y):
    """Via1 on each Metal1 box at y and one Metal2 strap through them, on the pin purpose; returns
    the strap and the via centres"""
    centres = [round((box[0] + box[2]) / 2, 3) for box in boxes]
    for x in centres:
        via1_at(cell, x, y)
    strap = metal2_strap(cell, min(centres), max(centres), y)
    cell.box("Metal2.pin", *strap)
    return strap, centres


def via_height(box, rules, end):
    """the Via1 centre on a Metal1 box, an endcap from its top or bottom end"""
    margin = rules["V1.c1"] + rules["V1.a"] / 2
    return round(box[3] - margin, 3) if end == "top" else round(box[1] + margin, 3)


def build(sizes=SIZES, name=NAME):
    """Four PSCs side by side in one row, A and X each joined by a Metal2 strap; n1 of the first is labelled."""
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
    for net, boxes, end in (("A", a_boxes, "top"), ("X", x_boxes, "bottom")):
        cell.straps[net], cell.vias[net] = joined(cell, boxes, via_height(boxes[0], rules, end))
    cell.n1_spot = bodies[0]["n1"]
    for box in a_boxes:
        cell.pin("A", *box)
    for box in x_boxes:
        cell.pin("X", *box)
    check_spacing(cell, sizes)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
