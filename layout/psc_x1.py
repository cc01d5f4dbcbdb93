import math
import sys

import klayout.db as db

from dly import covers_track
from rowcell import DBU, RowCell, Rules, column_gap, nm, series_gates

NAME = "psc_x1"

# um; total width and fingers of the sensitive devices, width, length and series count of the restoring stacks
SIZES = {"nmos1": {"width": 0.75, "fingers": 1},
         "pmos1": {"width": 0.15, "length": 2.0, "stack": 2},
         "pmos2": {"width": 1.0, "fingers": 2},
         "nmos2": {"width": 0.15, "length": 4.5, "stack": 1}}

# gate length of NMOS1 and PMOS2
LENGTH = 0.13
MAX_SITES = 25
DEVICES = {"nmos1": ("width", "fingers"), "pmos1": ("width", "length", "stack"),
           "pmos2": ("width", "fingers"), "nmos2": ("width", "length", "stack")}


def describe(sizes):
    n1, p1, p2, n2 = (sizes[device] for device in DEVICES)
    return (f"NMOS1 {n1['width']}/{n1['fingers']}, PMOS1 {p1['width']} x {p1['length']} x{p1['stack']}, "
            f"PMOS2 {p2['width']}/{p2['fingers']}, NMOS2 {n2['width']} x {n2['length']} x{n2['stack']}")


def side_margin(rules):
    """Activ to the cell side: half of Act.b, so that the cell abuts itself, and pSD.c inside the row's pSD."""
    step = nm(rules.grid)
    half_space = math.ceil(nm(rules["Act.b"]) / 2 / step) * step * DBU
    return round(max(half_space, rules["pSD.c"] - rules.row["psd_overhang"]), 3)


def levels(rules):
    """Heights that every size shares: the edges of both runs, the gate bars and the two straps between them."""
    row = rules.row
    wire, space, cap = rules["M1.a"], rules["M1.b"], rules["M1.c1"]

    # the P run grows up from its lowest edge, the N run hangs from its top edge
    p_edge = max(row["nwell_bottom"] + rules["NW.c"], row["pmos_psd_bottom"] + rules["pSD.i"])

    # X strap under the lowest P contact cover, n1 strap under it, VSS wires end under that
    x_top = round(p_edge + rules["Cnt.c"] - cap - space, 3)
    n1_top = round(x_top - wire - space, 3)
    n_edge = round(n1_top - wire - space - cap + rules["Cnt.c"], 3)
    bar = rules["Gat.c"] + rules["Gat.a"]
    level = {
        "p_edge": p_edge,
        "p_room": round(row["pmos_psd_top"] - rules["pSD.i"] - p_edge, 3),
        "n_edge": n_edge,
        "n_room": round(n_edge - row["substrate_psd_half_height"] - rules["pSD.j"], 3),
        "x_strap": (round(x_top - wire, 3), x_top),
        "n1_strap": (round(n1_top - wire, 3), n1_top),
        "n_bar": (round(n_edge + rules["Gat.c"], 3), round(n_edge + bar, 3)),
        "p_bar": (round(p_edge - bar, 3), round(p_edge - rules["Gat.c"], 3)),
    }
    if n_edge > row["nwell_bottom"] - rules["NW.d"] or level["n1_strap"][0] - n_edge < rules["Cnt.e"] or \
            level["p_bar"][0] - level["n_bar"][1] < rules["Gat.b"]:
        raise ValueError(f"{NAME}: the rule table leaves no room for the straps between the rows")
    return level


def on_grid(value, rules):
    return abs(value / rules.grid - round(value / rules.grid)) < 1e-6


def channel_widths(sizes, rules, level):
    """Finger and channel width of each device in um, or ValueError for a size that cannot be drawn."""
    for device, keys in DEVICES.items():
        if device not in sizes or any(key not in sizes[device] for key in keys):
            raise ValueError(f"{NAME}: {device} needs {', '.join(keys)}")
        for key in keys:
            value = sizes[device][key]
            if key in ("fingers", "stack"):
                if isinstance(value, bool) or not isinstance(value, int) or value < 1:
                    raise ValueError(f"{NAME}: {device} {key} must be a whole number from 1, not {value!r}")
            elif isinstance(value, bool) or not isinstance(value, (int, float)) or value <= 0:
                raise ValueError(f"{NAME}: {device} {key} must be a positive length in um, not {value!r}")
            elif not on_grid(value, rules):
                raise ValueError(f"{NAME}: {device} {key} {value} um is off the {rules.grid} um grid")

    widths = {}
    for device, room in (("nmos1", level["n_room"]), ("pmos2", level["p_room"])):
        width, count = sizes[device]["width"], sizes[device]["fingers"]
        if nm(width) % (count * nm(rules.grid)):
            raise ValueError(f"{NAME}: {device} {width} um does not split into {count} fingers on the "
                             f"{rules.grid} um grid")
        finger = round(nm(width) / count * DBU, 3)
        if finger > room:
            raise ValueError(f"{NAME}: {device} finger {finger} um is wider than the {room} um its row has room for")
        if finger < rules["Act.a"]:
            raise ValueError(f"{NAME}: {device} finger {finger} um is under Act.a")
        widths[device] = finger

    pad = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    landing = rules["Cnt.a"] + 2 * rules["Cnt.d"]
    for device in ("pmos1", "nmos2"):
        width, length = sizes[device]["width"], sizes[device]["length"]
        if not rules["Act.a"] <= width < pad:
            raise ValueError(f"{NAME}: {device} width {width} um must be from Act.a up to under the {pad} um "
                             f"contact pad")
        # the A and n1 contact landings sit on a gate of these stacks
        if length < landing:
            raise ValueError(f"{NAME}: {device} length {length} um is under the {landing} um contact landing")
        widths[device] = width
    return widths


def place(sizes, rules, slack):
    """Contact columns and gates of both runs from left to right; slack lengthens the N run before NMOS2."""
    half_pad = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    normal, narrow = column_gap(rules, False), column_gap(rules, True)
    first = round(side_margin(rules) + half_pad, 3)

    def fingers(column, count):
        columns, gates = [column], []
        for _ in range(count):
            left = round(columns[-1] + normal, 3)
            gates.append((left, round(left + LENGTH, 3)))
            columns.append(round(left + LENGTH + normal, 3))
        return columns, gates

    # N run: NMOS1 ends on a VSS column, the source of the NMOS2 stack, and the X drain closes it
    nmos1, nmos2 = sizes["nmos1"], sizes["nmos2"]
    n_columns, n_gates = fingers(first, nmos1["fingers"])
    n2_gates = series_gates(rules, round(n_columns[-1] + narrow + slack, 3), nmos2["length"], nmos2["stack"])
    n_columns.append(round(n2_gates[-1][1] + narrow, 3))

    # P run: n1 pad, the PMOS1 stack, a VDD column that is also the first source of PMOS2
    pmos1, pmos2 = sizes["pmos1"], sizes["pmos2"]
    p1_gates = series_gates(rules, round(first + narrow, 3), pmos1["length"], pmos1["stack"])
    p_columns, p2_gates = fingers(round(p1_gates[-1][1] + narrow, 3), pmos2["fingers"])
    return {"n_columns": n_columns, "nmos1": n_gates, "nmos2": n2_gates,
            "p_columns": [first] + p_columns, "pmos1": p1_gates, "pmos2": p2_gates}


def x_pin(rules, drain, width):
    """Pin X over the X drain wire and the nearest Metal2 track that fits, as (left, right)."""
    pitch = rules.row["metal2_pitch"]
    cover = rules["Cnt.a"] / 2 + rules["M1.c1"]
    half = rules["M1.a"] / 2
    below = math.floor(nm(drain) / nm(pitch)) * pitch
    for track in sorted((below, below + pitch), key=lambda track: abs(track - drain)):
        pin = (round(min(track - cover, drain - half), 3), round(max(track + cover, drain + half), 3))
        if pin[0] >= rules["M1.b"] / 2 and pin[1] <= width - rules["M1.b"] / 2 and covers_track(*pin, pitch, rules):
            return pin
    return None


def n1_spots(rules, placement, limit):
    """Centre of the n1 contact on an NMOS2 gate, at most limit, and the left edge of its link to the
    PMOS2 bar, or None where the contact reaches the bar itself as one tower."""
    landing = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    gap = rules["Gat.b"]
    step = nm(rules.grid)
    pmos1_end = placement["pmos1"][-1][1]
    pmos2_start = placement["pmos2"][0][0]

    # a tower pulls the PMOS2 bar left, so it keeps Gat.b from the lower ends of the PMOS1 gates;
    # a contact under PMOS1 keeps Gat.b from the PMOS2 bar, and the link goes up at the first PMOS2 gate
    for left, right in placement["nmos2"]:
        high = min(right - landing, limit)
        for spot in (left + landing, max(left + landing, pmos1_end + gap + landing)):
            spot = round(math.ceil(nm(spot) / step) * step * DBU, 3)
            if nm(spot) > nm(high):
                continue
            if nm(spot + landing + gap) <= nm(pmos2_start):
                return spot, pmos2_start
            if nm(spot - landing) >= nm(pmos1_end + gap):
                return spot, None
    return None


def plan(sizes, rules):
    level = levels(rules)
    widths = channel_widths(sizes, rules, level)
    site = rules.row["site_width"]
    half_pad = rules["Cnt.a"] / 2 + rules["Cnt.c"]
    margin = side_margin(rules)
    space = rules["M1.b"]
    cover = rules["Cnt.a"] / 2 + rules["M1.c1"]

    base = place(sizes, rules, 0)
    need = max(base["n_columns"][-1], base["p_columns"][-1]) + half_pad + margin
    for sites in range(math.ceil(need / site - 1e-9), MAX_SITES + 1):
        width = round(sites * site, 3)
        for step in range(nm(width) // nm(rules.grid)):
            placement = place(sizes, rules, round(step * rules.grid, 3))
            drain, source = placement["n_columns"][-1], placement["n_columns"][-2]
            if drain + half_pad + margin > width + 1e-9:
                break
            pin = x_pin(rules, drain, width)
            if pin is None or pin[0] - (source + rules["M1.a"] / 2) < space:
                continue
            spots = n1_spots(rules, placement, pin[0] - space - cover)
            if spots is None:
                continue
            return dict(placement, sites=sites, pin=pin, n1=spots, level=level, widths=widths)
    raise ValueError(f"{NAME}: {describe(sizes)} does not fit in {MAX_SITES} sites")


def span(gates):
    return (gates[0][0], gates[-1][1])


def shifted(layout, offset):
    """The placement moved right by offset um, a whole number of sites."""
    def move(value):
        return None if value is None else round(value + offset, 3)

    moved = dict(layout)
    for key in ("n_columns", "p_columns"):
        moved[key] = [move(x) for x in layout[key]]
    for key in ("nmos1", "nmos2", "pmos1", "pmos2"):
        moved[key] = [(move(left), move(right)) for left, right in layout[key]]
    moved["pin"] = tuple(move(x) for x in layout["pin"])
    moved["n1"] = tuple(move(x) for x in layout["n1"])
    return moved


def draw_body(cell, sizes, layout, n1_label=True):
    """One PSC's devices and wires in a row cell at the placement's x; returns, per inverter, a point
    on each sensitive drain column, and the Metal1 boxes of A and X."""
    rules = cell.rules
    level, widths = layout["level"], layout["widths"]
    wire, cap, space = rules["M1.a"], rules["M1.c1"], rules["M1.b"]
    cover = rules["Cnt.a"] / 2 + rules["M1.c1"]
    landing = rules["Cnt.a"] / 2 + rules["Cnt.d"]
    pad = rules["Cnt.a"] + 2 * rules["Cnt.c"]
    n_edge, p_edge = level["n_edge"], level["p_edge"]
    n1_count, p2_count = sizes["nmos1"]["fingers"], sizes["pmos2"]["fingers"]

    # diffusion; a stack is one channel between its end columns
    n_columns, p_columns = layout["n_columns"], layout["p_columns"]
    n_spans = cell.diffusion(n_columns, layout["nmos1"] + [span(layout["nmos2"])],
                             [widths["nmos1"]] * n1_count + [widths["nmos2"]], n_edge, "top")
    p_spans = cell.diffusion(p_columns, [span(layout["pmos1"])] + layout["pmos2"],
                             [widths["pmos1"]] + [widths["pmos2"]] * p2_count, p_edge, "bottom")

    # gates, joined by bars between the rows
    cell.joined_gates(layout["nmos1"], (n_edge - widths["nmos1"], n_edge), "top")
    cell.joined_gates(layout["nmos2"], (n_edge - widths["nmos2"], n_edge), "top")
    cell.joined_gates(layout["pmos1"], (p_edge, p_edge + widths["pmos1"]), "top")
    cell.joined_gates(layout["pmos2"], (p_edge, p_edge + widths["pmos2"]), "bottom")

    # nets of the columns; NMOS1 ends on VSS, so an odd count starts on n1
    n1_drains = [index for index in range(n1_count + 1) if (n1_count - index) % 2]
    vss = [index for index in range(n1_count + 1) if index not in n1_drains]
    vdd = [index for index in range(1, p2_count + 2) if index % 2]
    x_drains = [index for index in range(1, p2_count + 2) if not index % 2]

    # supplies
    for index in vss:
        cell.vertical(n_columns[index], 0, n_spans[index][1] + cap)
    for index in vdd:
        cell.vertical(p_columns[index], p_spans[index][0] - cap, cell.height)

    # input A: a link from the NMOS1 bar into the first PMOS1 gate, the contact over PMOS1 on that gate
    link = max(layout["nmos1"][0][0], layout["pmos1"][0][0])
    cell.box("GatPoly.drawing", link, level["n_bar"][0], link + rules["Gat.a"], p_edge)
    pitch = rules.row["metal2_pitch"]
    first_gate = layout["pmos1"][0]
    a_x = round(math.ceil(nm(first_gate[0]) / nm(pitch)) * pitch, 3)
    a_low = p_spans[0][1] + cap + space
    a_high = cell.height - rules.row["rail_width"] / 2 - space
    pad_top = p_edge + pad
    a_y = max(a_low + cover, pad_top + rules["Cnt.e"] + rules["Cnt.a"] / 2, pad_top + rules["Gat.d"] + landing)
    cell.box("GatPoly.drawing", first_gate[0], p_edge + widths["pmos1"], min(first_gate[1], a_x + landing), a_y)
    cell.poly_contact(a_x, a_y)
    a_pin = (a_x - cover, a_low, a_x + cover, a_high)
    cell.metal(*a_pin)

    # node n1: contact on an NMOS2 gate at the end of the n1 strap, joined to the PMOS2 bar
    contact, link = layout["n1"]
    strap = level["n1_strap"]
    n1_y = round((strap[0] + strap[1]) / 2, 3)
    p2_bar = span(layout["pmos2"])
    if link is None:
        cell.box("GatPoly.drawing", contact - landing, n1_y - landing, contact + landing, level["p_bar"][1])
        cell.box("GatPoly.drawing", min(contact - landing, p2_bar[0]), level["p_bar"][0],
                 max(contact + landing, p2_bar[1]), level["p_bar"][1])
    else:
        cell.box("GatPoly.drawing", contact - landing, n1_y - landing, contact + landing, n1_y + landing)
        cell.box("GatPoly.drawing", link, level["n_bar"][0], link + rules["Gat.a"], level["p_bar"][1])
        cell.box("GatPoly.drawing", layout["nmos2"][0][0], level["n_bar"][0],
                 max(link + rules["Gat.a"], layout["nmos2"][-1][1]), level["n_bar"][1])
    cell.contact(contact, n1_y)
    for index in n1_drains:
        cell.vertical(n_columns[index], n_spans[index][0] - cap, strap[1])
    cell.vertical(p_columns[0], strap[0], p_spans[0][1] + cap)
    strap_left = p_columns[0] - wire / 2
    cell.metal(strap_left, strap[0], contact + cover, strap[1])
    n1_spot = (cell.snap_down((strap_left + contact) / 2), cell.snap_down(n1_y))
    if n1_label:
        cell.label("Metal1.text", "n1", *n1_spot)

    # output X: PMOS2 drains down to the X strap, the NMOS2 drain up to it under the pin
    drain = n_columns[-1]
    joined = [p_columns[index] for index in x_drains] + [drain]
    for index in x_drains:
        cell.vertical(p_columns[index], level["x_strap"][0], p_spans[index][1] + cap)
    cell.metal(min(joined) - wire / 2, level["x_strap"][0], max(joined) + wire / 2, level["x_strap"][1])
    x_pin_box = (layout["pin"][0], n_spans[-1][0] - cap, layout["pin"][1], level["x_strap"][1])
    cell.metal(*x_pin_box)

    drains = {"inverter1": [(n_columns[index], (n_spans[index][0] + n_spans[index][1]) / 2) for index in n1_drains],
              "inverter2": [(p_columns[index], (p_spans[index][0] + p_spans[index][1]) / 2) for index in x_drains]}
    return {"drains": drains, "A": a_pin, "X": x_pin_box, "n1": n1_spot}


def check_spacing(cell, sizes):
    """a size that the placement misjudges fails here, not in sign-off"""
    rules = cell.rules
    for layer, rule in (("Metal1.drawing", "M1.b"), ("GatPoly.drawing", "Gat.b")):
        shapes = db.Region(cell.cell.begin_shapes_rec(cell.layer(layer))).merged()
        if not shapes.space_check(nm(rules[rule])).is_empty():
            raise ValueError(f"{cell.name}: {describe(sizes)} leaves {layer.split('.')[0]} under {rule}")


def draw(sizes, name):
    """The cell and, per inverter, a point on each sensitive drain column."""
    rules = Rules()
    layout = plan(sizes, rules)
    cell = RowCell(name, layout["sites"], rules)
    body = draw_body(cell, sizes, layout)
    cell.pin("A", *body["A"])
    cell.pin("X", *body["X"])
    check_spacing(cell, sizes)
    return cell, body["drains"]


def build(sizes=SIZES, name=NAME):
    return draw(sizes, name)[0]


def sensitive_areas(sizes=SIZES):
    """Activ drain diffusion in um2 on n1 of NMOS1 and on X of PMOS2, as drawn."""
    cell, drains = draw(sizes, NAME)

    # a drain column counts whole, also where two fingers share it: all Activ between its gates
    activ = db.Region(cell.cell.begin_shapes_rec(cell.layer("Activ.drawing")))
    poly = db.Region(cell.cell.begin_shapes_rec(cell.layer("GatPoly.drawing")))
    diffusion = (activ - poly).merged()
    areas = {}
    for inverter, points in drains.items():
        probes = db.Region()
        for x, y in points:
            probes.insert(db.Box(nm(x), nm(y), nm(x) + 1, nm(y) + 1))
        areas[inverter] = round(diffusion.interacting(probes).area() * DBU ** 2, 6)
    return areas


if __name__ == "__main__":
    build().write(sys.argv[1])
