import sys

from rowcell import RowCell

NAME = "psc_x1"
SITES = 25

# sizes of the pulse-stretching paper (Table 1), NMOS1 folded into eight 0.75 um fingers
NMOS1 = {"width": 0.75, "length": 0.13, "fingers": 8}
PMOS1 = {"width": 0.15, "length": 1.0}
PMOS2 = {"width": 1.2, "length": 0.13, "fingers": 5}
NMOS2 = {"width": 0.15, "length": 6.0}


def build(nmos1=NMOS1, pmos1=PMOS1, pmos2=PMOS2, nmos2=NMOS2, sites=SITES, name=NAME):
    cell = RowCell(name, sites)
    rules = cell.rules
    half_contact = rules["Cnt.a"] / 2
    cap = rules["M1.c1"]
    wire = rules["M1.a"]
    track = rules.row["metal2_pitch"]
    edge = 0.26

    # inverter 1 pull-down, sources on odd columns to VSS
    n1_bottom = 0.50
    n1_top = n1_bottom + nmos1["width"]
    bar_bottom = n1_top + rules["Gat.c"]
    bar_top = bar_bottom + 0.16
    nmos_1 = cell.fingers(edge, n1_bottom, nmos1["width"], nmos1["length"], nmos1["fingers"], poly_high=bar_top)
    first_gate, last_gate = nmos_1["gates"][0], nmos_1["gates"][-1]
    cell.box("GatPoly.drawing", edge, bar_bottom, last_gate[1], bar_top)

    strap_bottom, strap_top = 1.74, 1.94
    for index, (x, (low, high)) in enumerate(zip(nmos_1["columns"], nmos_1["contacts"])):
        if index % 2 == 0:
            cell.metal(x - wire / 2, 0, x + wire / 2, high + cap)
        else:
            cell.metal(x - wire / 2, low - cap, x + wire / 2, strap_top)

    # input contact and pin A
    a_x = nmos_1["columns"][0]
    a_y = (bar_bottom + bar_top) / 2
    cell.poly_contact(a_x, a_y)
    a_pin = (a_x - 0.08 - 0.02, a_y - half_contact - cap, a_x + 0.08 + 0.10, 2.30)
    if not (a_pin[0] <= track - 0.105 and a_pin[2] >= track + 0.105):
        raise ValueError("pin A misses its Metal2 track")
    cell.metal(*a_pin)
    cell.pin("A", *a_pin)

    # inverter 1 pull-up, drawn along x
    p1_y = 2.90
    pmos_1 = cell.strip(edge, p1_y, pmos1["width"], pmos1["length"])
    link_left = pmos_1["poly"][0]
    cell.box("GatPoly.drawing", link_left, bar_bottom, link_left + 0.16, pmos_1["poly"][1])
    landing = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    cell.box("GatPoly.drawing", edge, a_y - landing, link_left + 0.16, a_y + landing)
    cell.metal(pmos_1["left"] - half_contact, p1_y - half_contact - cap, pmos_1["left"] + half_contact, cell.height)

    # inverter 2 pull-down, drawn along x, drain pad under the X pin
    x_track = track * 24
    pad = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    n2_length = pad + 2 * rules["Gat.d"] + nmos2["length"] + pad
    n2_left = x_track + pad / 2 - n2_length
    if n2_left < nmos_1["activ"][2] + rules["Act.b"]:
        raise ValueError("NMOS2 runs into NMOS1")
    n2_y = 0.80
    nmos_2 = cell.strip(n2_left, n2_y, nmos2["width"], nmos2["length"])
    cell.metal(nmos_2["left"] - half_contact, 0, nmos_2["left"] + half_contact, n2_y + half_contact + cap)

    # inverter 2 pull-up, last drain column on the X track
    between = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    p2_span = 2 * (rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]) + pmos2["fingers"] * pmos2["length"] + (pmos2["fingers"] - 1) * between
    p2_left = x_track + half_contact + rules["Cnt.c"] - p2_span
    p2_bottom = 2.10
    p2_top = p2_bottom + pmos2["width"]
    p2_bar_top = p2_bottom - rules["Gat.c"]
    p2_bar_bottom = p2_bar_top - 0.16
    pmos_2 = cell.fingers(p2_left, p2_bottom, pmos2["width"], pmos2["length"], pmos2["fingers"], poly_low=p2_bar_bottom)
    if abs(pmos_2["columns"][-1] - x_track) > 1e-6:
        raise ValueError("PMOS2 drain off the X track")

    x_strap_bottom, x_strap_top = 1.40, 1.60
    for index, (x, (low, high)) in enumerate(zip(pmos_2["columns"], pmos_2["contacts"])):
        if index % 2 == 0:
            cell.metal(x - wire / 2, low - cap, x + wire / 2, cell.height)
        else:
            cell.metal(x - wire / 2, x_strap_bottom, x + wire / 2, high + cap)
    cell.metal(pmos_2["columns"][1] - wire / 2, x_strap_bottom, x_track + wire / 2, x_strap_top)

    # pin X joins both drains
    x_pin = (x_track - 0.12, n2_y - half_contact - cap, x_track + 0.12, pmos_2["contacts"][-1][1] + cap)
    cell.metal(*x_pin)
    cell.pin("X", *x_pin)

    # node n1: gate bar of inverter 2 and its contact
    n1_x = p2_left - 0.42
    n1_y = (p2_bar_bottom + p2_bar_top) / 2
    cell.box("GatPoly.drawing", n1_x - half_contact - rules["Cnt.d"], p2_bar_bottom, pmos_2["gates"][-1][1], p2_bar_top)
    cell.box("GatPoly.drawing", n1_x - 0.08, nmos_2["poly"][3] - 0.01, n1_x + 0.08, p2_bar_bottom)
    cell.poly_contact(n1_x, n1_y)

    cell.metal(nmos_1["columns"][1] - wire / 2, strap_bottom, n1_x + half_contact + cap, strap_top)
    cell.metal(pmos_1["right"] - half_contact, strap_bottom, pmos_1["right"] + half_contact, p1_y + half_contact + cap)
    cell.label("Metal1.text", "n1", (nmos_1["columns"][1] + n1_x) / 2, (strap_bottom + strap_top) / 2)
    return cell


if __name__ == "__main__":
    build().write(sys.argv[1])
