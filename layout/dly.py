import math
import sys

from rowcell import RowCell, Rules, column_gap

# four inverters: in, narrow long-L, wide long-L, out; (N, P) widths and lengths in um
# the wide stage has a short NMOS, because a long NMOS leaks several times more than a short one
# at slow (2.9 against 0.18 nA/um at L 0.44 and 0.13 um) and only its PMOS gate loads the narrow stage
VARIANTS = {
    "dly1_x1": {"stages": [(0.20, 0.30), (0.15, 0.50), (0.30, 1.00), (0.74, 1.12)],
                "lengths": [(0.13, 0.13), (0.20, 0.16), (0.13, 0.16), (0.13, 0.13)]},
    "dly2_x1": {"stages": [(0.20, 0.30), (0.15, 0.50), (0.30, 1.20), (0.74, 1.12)],
                "lengths": [(0.13, 0.13), (0.50, 0.44), (0.13, 0.44), (0.13, 0.13)]},
    "dly4_x1": {"stages": [(0.20, 0.30), (0.15, 0.56), (0.30, 1.20), (0.74, 1.12)],
                "lengths": [(0.13, 0.13), (1.05, 0.85), (0.13, 0.85), (0.13, 0.13)]},
}

N_BOTTOM = 0.50
P_TOP = 3.30


def place(rules, stage_lengths, first_drain, spread=0.0):
    """contact columns and the (N, P) gate spans; a column is as long as its longer gate, and the
    shorter one sits at its left edge"""
    narrow = column_gap(rules, True)
    normal = column_gap(rules, False)
    columns, gates = [first_drain], []

    def gate(gap, pair):
        left = columns[-1] + gap
        gates.append(tuple((round(left, 3), round(left + length, 3)) for length in pair))
        columns.append(left + max(pair) + gap)

    gate(narrow, stage_lengths[0])
    gate(narrow, stage_lengths[1])
    pad_half = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    columns.append(columns[-1] + 2 * pad_half + rules["Act.b"] + spread)
    gate(normal, stage_lengths[2])
    gate(normal, stage_lengths[3])
    return [round(x, 3) for x in columns], gates


def covers_track(low, high, pitch, rules=None):
    """whether a Via1 on some Metal2 track of the pitch fits, with its Metal1 side enclosure, in [low, high]"""
    rules = rules or Rules()
    half_via = rules["V1.a"] / 2 + rules["V1.c"]
    track = math.ceil((low + half_via) / pitch - 1e-9) * pitch
    return track + half_via <= high + 1e-9


def build(name="dly2_x1"):
    variant = VARIANTS[name]
    probe = RowCell(name, 1)
    rules = probe.rules
    pitch = rules.row["metal2_pitch"]

    # pins A and X must each cover a Metal2 track; where no first column within a track pitch
    # gives both, the break between the two inverter pairs widens
    placement = None
    for spread_step in range(math.ceil(pitch / 0.005)):
        for step in range(math.ceil(pitch / 0.005) + 1):
            first = round(0.40 + 0.005 * step, 3)
            columns, gates = place(rules, variant["lengths"], first, round(0.005 * spread_step, 3))
            a_pin = (columns[0] + 0.26, columns[0] + 0.60)
            x_pin = (columns[5] - 0.08, columns[5] + 0.22)
            if covers_track(*a_pin, pitch, rules) and covers_track(*x_pin, pitch, rules):
                placement = columns, gates
                break
        if placement:
            break
    else:
        raise ValueError(f"{name}: no placement puts A and X on Metal2 tracks")
    columns, gates = placement

    right = columns[5] + rules["Cnt.a"] / 2 + rules["Cnt.c"]
    sites = math.ceil((right + 0.26) / rules.row["site_width"] - 1e-9)
    cell = RowCell(name, sites, rules)
    wire = rules["M1.a"]
    cap = rules["M1.c1"]
    half_contact = rules["Cnt.a"] / 2
    stages = variant["stages"]

    # diffusion, first pair shares VSS and VDD at column 1, second pair at column 4
    n_gates = [pair[0] for pair in gates]
    p_gates = [pair[1] for pair in gates]
    n_spans = cell.diffusion(columns[0:3], n_gates[0:2], [stages[0][0], stages[1][0]], N_BOTTOM, "bottom")
    n_spans += cell.diffusion(columns[3:6], n_gates[2:4], [stages[2][0], stages[3][0]], N_BOTTOM, "bottom")
    p_spans = cell.diffusion(columns[0:3], p_gates[0:2], [stages[0][1], stages[1][1]], P_TOP, "top")
    p_spans += cell.diffusion(columns[3:6], p_gates[2:4], [stages[2][1], stages[3][1]], P_TOP, "top")

    # the second gate is contacted over the middle of its P part
    g1_y = 1.14
    g1_x = sum(gates[1][1]) / 2
    landing_top = g1_y + half_contact + rules["Cnt.d"]

    # a gate shorter over N than over P widens Gat.c above the N Activ, contact pads included;
    # one longer over N keeps its width up to the top of its contact landing, so that the
    # landing leaves no notch against it
    poly_low = N_BOTTOM - rules["Gat.c"]
    poly_high = P_TOP + rules["Gat.c"]
    pad_width = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    for index, ((n_gate, p_gate), (n_width, _)) in enumerate(zip(gates, stages)):
        if n_gate == p_gate:
            cell.box("GatPoly.drawing", n_gate[0], poly_low, n_gate[1], poly_high)
            continue
        split = N_BOTTOM + max(n_width, pad_width) + rules["Gat.c"]
        if index == 1 and n_gate[1] > p_gate[1]:
            split = max(split, landing_top)
        cell.box("GatPoly.drawing", n_gate[0], poly_low, n_gate[1], split)
        cell.box("GatPoly.drawing", p_gate[0], split, p_gate[1], poly_high)

    # supplies
    for index in (1, 4):
        x = columns[index]
        cell.metal(x - wire / 2, 0, x + wire / 2, n_spans[index][1] + cap)
        cell.metal(x - wire / 2, p_spans[index][0] - cap, x + wire / 2, cell.height)

    # drains join N to P
    for index in (0, 2, 3, 5):
        x = columns[index]
        cell.metal(x - wire / 2, n_spans[index][0] - cap, x + wire / 2, p_spans[index][1] + cap)

    # input A on the first gate, contact pushed off the drain wire
    a_x = columns[0] + 0.34
    a_y = 1.80
    cell.poly_contact(a_x, a_y)
    a_pin = (columns[0] + 0.26, 1.50, columns[0] + 0.60, 2.40)
    cell.metal(*a_pin)
    cell.pin("A", *a_pin)

    # first drain to the second gate, under pin A
    cell.poly_contact(g1_x, g1_y)
    cell.metal(columns[0] - wire / 2, g1_y - 0.10, g1_x + half_contact, g1_y + 0.10)

    # second drain to the third gate, GatPoly runs under the third drain wire
    jog_y = 1.70
    c2_x = columns[2] + 0.11
    cell.poly_contact(c2_x, jog_y)
    cell.box("GatPoly.drawing", c2_x, jog_y - 0.08, p_gates[2][0] + 0.01, jog_y + 0.08)
    cell.metal(columns[2], jog_y - 0.10, c2_x + half_contact, jog_y + 0.10)

    # third drain to the output gate
    g3_x = columns[5] - 0.34
    cell.poly_contact(g3_x, jog_y)
    cell.box("GatPoly.drawing", g3_x, jog_y - 0.15, p_gates[3][1], jog_y + 0.15)
    cell.metal(columns[3] - wire / 2, jog_y - 0.10, g3_x + half_contact, jog_y + 0.10)

    # output X on the last drain
    x_pin = (columns[5] - 0.08, n_spans[5][0] - cap, columns[5] + 0.22, p_spans[5][1] + cap)
    cell.metal(*x_pin)
    cell.pin("X", *x_pin)
    return cell


if __name__ == "__main__":
    build(sys.argv[2] if len(sys.argv) > 2 else "dly2_x1").write(sys.argv[1])
