import math
import sys

from dly import covers_track
from rowcell import RowCell, column_gap

# widths in um, named as in cells/srcap_x1.cdl
WIDTHS = {
    "MNF": 0.42, "MPF": 0.84,
    "MNB": 0.42, "MPB": 0.42,
    "MNS": 1.00, "MPS": 0.42,
    "MNR": 1.00, "MPR": 0.64,
    "MNO": 0.55, "MPO": 0.84,
}
LENGTH = 0.13

# MNS and MNR are drawn as two fingers each, because a 1 um NMOS gate does not fit between
# the substrate pSD (pSD.j) and the NWell edge (NW.d) of the row
FINGERS = 2

# 20 nm above dly and setflt, so that the qn contact at the top of MNR clears the mid strap under it
N_BOTTOM = 0.52
P_TOP = 3.30

# horizontal tracks between the rows: fb from the N drain, qn, fb from the P drain
Y_LOW = 1.70
Y_MID = 2.14
Y_HIGH = 2.58

# Activ to the cell sides; the kit's cells come to 0.11 um
EDGE = 0.20
PAD_HALF = 0.17


def place(rules, first):
    """Contact columns c0 to c8 and gates g0 to g6 from left to right, for c0 at x = first.

    Columns and gates alternate, each named by its net.
    N row: fb|qn|VSS|fb|mid|S|VSS|S|mid|RESET_B|qn|RESET_B|mid, a break, VSS|qn|Q.
    P row: fb|qn|VDD|fb|pb|S|qn|RESET_B|VDD under g0, g1, g3 and g4, a break, VDD|qn|Q.
    """
    gap = column_gap(rules, False)
    pitch = 2 * gap + LENGTH
    step = rules["Cnt.a"] + 2 * rules["Cnt.c"] + rules["Act.b"]
    columns = [first + index * pitch for index in range(7)]
    columns += [columns[6] + step, columns[6] + step + pitch]
    gates = [(x + gap, x + gap + LENGTH) for index, x in enumerate(columns[:-1]) if index != 6]
    return [round(x, 3) for x in columns], [(round(a, 3), round(b, 3)) for a, b in gates]


def pad_x(column):
    return column - PAD_HALF, column + PAD_HALF


def q_pad_x(drain):
    return drain - 0.22, drain + 0.08


def build(name="srcap_x1"):
    probe = RowCell(name, 1)
    rules = probe.rules
    pitch = rules.row["metal2_pitch"]
    half_pad = rules["Cnt.a"] / 2 + rules["Cnt.c"]

    # pins S, RESET_B and Q must each cover a Metal2 track
    for step in range(0, 100):
        first = round(EDGE + half_pad + 0.005 * step, 3)
        columns, gates = place(rules, first)
        pads = [pad_x(columns[3]), pad_x(columns[6]), q_pad_x(columns[8])]
        if all(covers_track(*pad, pitch, rules) for pad in pads):
            break
    else:
        raise ValueError(f"{name}: no placement puts S, RESET_B and Q on Metal2 tracks")

    sites = math.ceil((columns[8] + half_pad + EDGE) / rules.row["site_width"] - 1e-9)
    cell = RowCell(name, sites, rules)
    c, g = columns, gates
    wire = rules["M1.a"]
    cap = rules["M1.c1"]
    half_wire = wire / 2
    half_contact = rules["Cnt.a"] / 2
    clear = half_wire + rules["M1.b"]
    stub = half_contact + rules["Cnt.d"]
    poly_low = N_BOTTOM - rules["Gat.c"]
    poly_high = P_TOP + rules["Gat.c"]

    # N row; the two MNR fingers form one run, so that their qn contact can be drawn apart
    n_finger = WIDTHS["MNS"] / FINGERS
    r_fingers = (g[4][0], g[5][1])
    n_spans = dict(zip((0, 1, 2, 3, 4, 6), cell.diffusion(
        [c[0], c[1], c[2], c[3], c[4], c[6]], [g[0], g[1], g[2], g[3], r_fingers],
        [WIDTHS["MNF"], WIDTHS["MNB"], n_finger, n_finger, WIDTHS["MNR"] / FINGERS], N_BOTTOM, "bottom")))
    n_out = cell.diffusion([c[7], c[8]], [g[6]], [WIDTHS["MNO"]], N_BOTTOM, "bottom")

    # P row; MPB and MPS are equally wide and share an uncontacted pb, and g2 and g5 have no P partner
    p_stack = (g[1][0], g[3][1])
    p_spans = dict(zip((0, 1, 4, 5), cell.diffusion(
        [c[0], c[1], c[4], c[5]], [g[0], p_stack, g[4]],
        [WIDTHS["MPF"], WIDTHS["MPB"], WIDTHS["MPR"]], P_TOP, "top")))
    p_out = cell.diffusion([c[7], c[8]], [g[6]], [WIDTHS["MPO"]], P_TOP, "top")

    # gates
    for index in (0, 1, 3, 4, 6):
        cell.box("GatPoly.drawing", g[index][0], poly_low, g[index][1], poly_high)
    cell.box("GatPoly.drawing", g[2][0], poly_low, g[2][1], Y_HIGH + stub)
    cell.box("GatPoly.drawing", g[5][0], poly_low, g[5][1], Y_LOW + stub)

    # supplies
    for index in (1, 3):
        cell.vertical(c[index], 0, n_spans[index][1] + cap)
    for index in (1, 5):
        cell.vertical(c[index], p_spans[index][0] - cap, cell.height)
    cell.vertical(c[7], 0, n_out[0][1] + cap)
    cell.vertical(c[7], p_out[0][0] - cap, cell.height)

    # fb: drain rows meet only through g1, so that qn can pass between them
    # the landings sit right of the g1 centre, Cnt.e clear of the MPF diffusion that runs Act.c past g0
    fb_x = max((g[1][0] + g[1][1]) / 2, g[0][1] + rules["Act.c"] + rules["Cnt.e"] + half_contact)
    cell.vertical(c[0], n_spans[0][0] - cap, Y_LOW + half_wire)
    cell.vertical(c[0], Y_HIGH - half_wire, p_spans[0][1] + cap)
    for y in (Y_LOW, Y_HIGH):
        cell.poly_contact(fb_x, y)
        cell.strap(c[0], fb_x, y)

    # qn from the MPS/MPR drain at c4 and the MNR drain at c5 to the gates of both inverters
    cell.landing(c[0], Y_MID, g[0])
    cell.landing(c[7], Y_MID, g[6])
    cell.strap(c[0], c[7], Y_MID)
    cell.vertical(c[4], Y_MID - half_wire, p_spans[4][1] + cap)
    qn_y = N_BOTTOM + WIDTHS["MNR"] / FINGERS - rules["Cnt.c"] - half_contact
    cell.contact(c[5], qn_y)
    cell.metal(c[5] - half_contact - cap, qn_y - half_contact, c[5] + half_contact + cap, qn_y + half_contact)
    cell.vertical(c[5], qn_y - half_contact, Y_MID + half_wire)

    # mid: over the VSS contact at c3, and under the qn contact at c5
    # the lower strap runs more than 1 um beside the VSS rail and keeps M1.e from it
    mid_high = n_spans[3][1] + cap + clear
    mid_low = rules.row["rail_width"] / 2 + rules["M1.e"] + half_wire
    cell.strap(c[2], c[4], mid_high)
    cell.strap(c[4], c[6], mid_low)
    cell.vertical(c[2], n_spans[2][0] - cap, mid_high)
    cell.vertical(c[4], mid_low, mid_high)
    cell.vertical(c[6], mid_low, n_spans[6][1] + cap)

    # input S: bar over c3 joins both MNS fingers, pad above the qn track
    cell.landing(c[3], Y_HIGH, (g[2][0], g[3][1]))
    s_left, s_right = pad_x(c[3])
    s_pad = (s_left, Y_MID + clear, s_right, P_TOP)
    cell.metal(*s_pad)
    cell.pin("S", *s_pad)

    # input RESET_B: bar from g4 to a landing over c6, pad below the qn track
    cell.landing(c[6], Y_LOW, (g[4][0], g[5][1]))
    r_left, r_right = pad_x(c[6])
    r_pad = (r_left, n_spans[6][1] + cap + rules["M1.b"], r_right, Y_MID - clear)
    cell.metal(*r_pad)
    cell.pin("RESET_B", *r_pad)

    # output Q, widened toward g6, where its track lies
    q_left, q_right = q_pad_x(c[8])
    q_pin = (q_left, n_out[1][0] - cap, q_right, p_out[1][1] + cap)
    cell.metal(*q_pin)
    cell.pin("Q", *q_pin)
    return cell


if __name__ == "__main__":
    build(sys.argv[2] if len(sys.argv) > 2 else "srcap_x1").write(sys.argv[1])
