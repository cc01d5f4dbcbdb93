import math
import sys

from dly import covers_track
from rowcell import RowCell, column_gap

# a stage is two inverters of the chain length; widths in um (NMOS, PMOS)
VARIANTS = {
    "setflt_s_x1": {"long": 0.19, "stages": 2, "chain": (0.15, 0.36)},
    "setflt_m_x1": {"long": 0.42, "stages": 2, "chain": (0.15, 0.36)},
}
NAND = (0.64, 0.42)
OUTPUT = (0.55, 0.50)

N_BOTTOM = 0.50
P_TOP = 3.30

# horizontal tracks of the gap between the N and P rows: the lower and upper joins of each
# drain to the next gate, and the A wire between them
Y_LOW = 1.70
Y_A = 2.14
Y_HIGH = 2.58


def inverter_columns(rules, supply, length, narrow):
    gap = column_gap(rules, narrow)
    gate = (supply + gap, supply + gap + length)
    return gate, round(gate[1] + gap, 3)


def place(rules, variant, first, spread=0.0):
    """Columns and gates from left to right, for a first supply column at x = first."""
    pad = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    step = pad + rules["Act.b"]
    narrow = variant["chain"][0] < pad or variant["chain"][1] < pad
    chain = []
    supply = first
    for _ in range(2 * variant["stages"]):
        gate, drain = inverter_columns(rules, supply, variant["long"], narrow)
        chain.append({"supply": supply, "gate": gate, "drain": drain})
        supply = round(drain + step, 3)

    # nand: VSS, D gate, series node, A gate, output on the N row; VDD, output, VDD on the P row
    normal = column_gap(rules, False)
    n0 = supply
    gate_d = (n0 + normal, n0 + normal + 0.13)
    n1 = gate_d[1] + normal
    gate_a = (n1 + normal, n1 + normal + 0.13)
    n2 = gate_a[1] + normal
    nand = {"columns": [round(x, 3) for x in (n0, n1, n2)], "gates": [gate_d, gate_a]}

    out_supply = round(n2 + step + spread, 3)
    gate, drain = inverter_columns(rules, out_supply, 0.13, False)
    output = {"supply": out_supply, "gate": gate, "drain": drain}
    return chain, nand, output


def a_pad(first):
    return (first - 0.17, Y_A - 0.45, first + 0.17, Y_A + 0.45)


def x_pad(drain):
    return (drain - 0.08, drain + 0.22)


def build(name="setflt_m_x1"):
    variant = VARIANTS[name]
    probe = RowCell(name, 1)
    rules = probe.rules
    pitch = rules.row["metal2_pitch"]

    # pins A and X must each cover a Metal2 track; A moves with the first column and X
    # with the gap before the output inverter
    placement = None
    for step in range(0, 100):
        first = round(0.40 + 0.005 * step, 3)
        pad = a_pad(first)
        if not covers_track(pad[0], pad[2], pitch, rules):
            continue
        for extra in range(0, 100):
            chain, nand, output = place(rules, variant, first, round(0.005 * extra, 3))
            if covers_track(*x_pad(output["drain"]), pitch, rules):
                placement = chain, nand, output
                break
        if placement:
            break
    if placement is None:
        raise ValueError(f"{name}: no placement puts A and X on Metal2 tracks")
    chain, nand, output = placement

    half_pad = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    right = output["drain"] + half_pad
    sites = math.ceil((right + 0.26) / rules.row["site_width"] - 1e-9)
    cell = RowCell(name, sites, rules)
    wire = rules["M1.a"]
    cap = rules["M1.c1"]
    half_wire = wire / 2
    poly_low = N_BOTTOM - rules["Gat.c"]
    poly_high = P_TOP + rules["Gat.c"]

    def supplies(x, n_span, p_span):
        cell.vertical(x, 0, n_span[1] + cap)
        cell.vertical(x, p_span[0] - cap, cell.height)

    # long-L chain, one Activ piece per inverter
    wn, wp = variant["chain"]
    for index, stage in enumerate(chain):
        columns = [stage["supply"], stage["drain"]]
        gates = [stage["gate"]]
        n_spans = cell.diffusion(columns, gates, [wn], N_BOTTOM, "bottom")
        p_spans = cell.diffusion(columns, gates, [wp], P_TOP, "top")
        cell.box("GatPoly.drawing", stage["gate"][0], poly_low, stage["gate"][1], poly_high)
        supplies(stage["supply"], n_spans[0], p_spans[0])

        # drain rows meet only through the next gate, so the A wire can pass between them
        drain = stage["drain"]
        cell.vertical(drain, n_spans[1][0] - cap, Y_LOW + half_wire)
        cell.vertical(drain, Y_HIGH - half_wire, p_spans[1][1] + cap)
        target = chain[index + 1]["supply"] if index + 1 < len(chain) else nand["columns"][0]
        cell.strap(drain, target, Y_LOW)
        cell.strap(drain, target, Y_HIGH)
        if index > 0:
            cell.landing(stage["supply"], Y_LOW, stage["gate"])
            cell.landing(stage["supply"], Y_HIGH, stage["gate"])

    # nand of A and the delayed A
    n0, n1, n2 = nand["columns"]
    gate_d, gate_a = nand["gates"]
    wn_nand, wp_nand = NAND
    contact_low = N_BOTTOM + rules["Cnt.c"]
    n_top = N_BOTTOM + wn_nand
    cell.box("Activ.drawing", n0 - half_pad, N_BOTTOM, n2 + half_pad, n_top)
    n_contacts = {x: cell.contact_stack(x, contact_low, n_top - rules["Cnt.c"]) for x in (n0, n2)}
    p_bottom = P_TOP - wp_nand
    p_spans = cell.fingers(n0 - half_pad, p_bottom, wp_nand, 0.13, 2, poly_low=poly_low)["contacts"]
    for gate in nand["gates"]:
        cell.box("GatPoly.drawing", gate[0], poly_low, gate[1], poly_high)
    cell.vertical(n0, 0, n_contacts[n0][1] + cap)
    cell.vertical(n0, p_spans[0][0] - cap, cell.height)
    cell.vertical(n2, p_spans[2][0] - cap, cell.height)
    cell.landing(n0, Y_LOW, gate_d)
    cell.landing(n0, Y_HIGH, gate_d)
    a_x = (gate_a[0] + gate_a[1]) / 2
    cell.poly_contact(a_x, Y_A)

    # nand output: N row at n2, P row at n1, joined through the output gate
    out_supply = output["supply"]
    cell.vertical(n2, n_contacts[n2][0] - cap, Y_LOW + half_wire)
    cell.strap(n2, out_supply, Y_LOW)
    cell.vertical(n1, Y_HIGH - half_wire, p_spans[1][1] + cap)
    cell.strap(n1, out_supply, Y_HIGH)

    # output inverter
    wn_out, wp_out = OUTPUT
    columns = [out_supply, output["drain"]]
    n_spans = cell.diffusion(columns, [output["gate"]], [wn_out], N_BOTTOM, "bottom")
    p_spans = cell.diffusion(columns, [output["gate"]], [wp_out], P_TOP, "top")
    cell.box("GatPoly.drawing", output["gate"][0], poly_low, output["gate"][1], poly_high)
    supplies(out_supply, n_spans[0], p_spans[0])
    cell.landing(out_supply, Y_LOW, output["gate"])
    cell.landing(out_supply, Y_HIGH, output["gate"])
    drain = output["drain"]
    x_left, x_right = x_pad(drain)
    x_pin = (x_left, n_spans[1][0] - cap, x_right, p_spans[1][1] + cap)
    cell.metal(*x_pin)
    cell.pin("X", *x_pin)

    # input A: pad over the first supply column, wire to the nand
    first_stage = chain[0]
    cell.landing(first_stage["supply"], Y_A, first_stage["gate"])
    pad = a_pad(first_stage["supply"])
    cell.metal(*pad)
    cell.pin("A", *pad)
    cell.strap(first_stage["supply"], a_x, Y_A)
    return cell


if __name__ == "__main__":
    build(sys.argv[2] if len(sys.argv) > 2 else "setflt_m_x1").write(sys.argv[1])
