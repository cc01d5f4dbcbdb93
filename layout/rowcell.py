import math
import pathlib
import sys

import klayout.db as db

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "rules"))

import compare  # noqa: E402

RULES_PATH = ROOT / "rules" / "sg13g2.toml"
DBU = 0.001


class Rules:
    """The rule table, read and checked once by the same loader that compares it with the kit."""

    def __init__(self, path=RULES_PATH):
        table = compare.load_table(path)
        self.grid = table["grid"]
        self.layers = table["layers"]
        self.row = table["row"]
        self.values = {entry["name"]: entry["value"] for entry in table["rules"]}

    def __getitem__(self, name):
        return self.values[name]


def column_gap(rules, narrow):
    """Contact column centre to gate edge; a narrow channel needs a contact pad, kept Gat.d from the gate."""
    if narrow:
        return rules["Cnt.a"] / 2 + rules["Cnt.c"] + rules["Gat.d"]
    return rules["Cnt.a"] / 2 + rules["Cnt.f"]


def nm(value):
    return int(round(value / DBU))


def series_gates(rules, x_left, length, count):
    """Gate spans of a series stack along x; the inner nodes take no contact, so the gates sit Gat.b apart."""
    pitch = length + rules["Gat.b"]
    return [(round(x_left + index * pitch, 3), round(x_left + index * pitch + length, 3)) for index in range(count)]


class RowCell:
    """A cell of the sg13g2_stdcell row: frame, rails, taps and wells come from the row record."""

    def __init__(self, name, sites, rules=None):
        self.rules = rules or Rules()
        self.name = name
        self.sites = sites
        self.grid_nm = nm(self.rules.grid)
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.width = round(sites * self.rules.row["site_width"], 3)
        self.height = self.rules.row["height"]
        self.pins = {}
        self._layer_index = {}
        self._frame()

    def layer(self, name):
        if name not in self._layer_index:
            number, datatype = self.rules.layers[name]
            self._layer_index[name] = self.layout.layer(number, datatype)
        return self._layer_index[name]

    def _snap(self, value):
        dbu = nm(value)
        if dbu % self.grid_nm:
            raise ValueError(f"{self.name}: {value} um is off the {self.rules.grid} um grid")
        return dbu

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        shape = db.Box(self._snap(left), self._snap(bottom), self._snap(right), self._snap(top))
        if shape.empty() or shape.width() == 0 or shape.height() == 0:
            raise ValueError(f"{self.name}: empty box on {layer}")
        self.cell.shapes(self.layer(layer)).insert(shape)
        return (left, bottom, right, top)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(self._snap(x), self._snap(y))))

    # row frame

    def _frame(self):
        row = self.rules.row
        width, height = self.width, self.height
        half_rail = row["rail_width"] / 2
        half_tap = row["tap_width"] / 2
        over = row["nwell_overhang"]
        psd_over = row["psd_overhang"]
        psd_half = row["substrate_psd_half_height"]

        self.box("prBoundary.boundary", 0, 0, width, height)
        self.box("NWell.drawing", -over, row["nwell_bottom"], width + over, row["nwell_top"])

        self.box("Activ.drawing", 0, -half_tap, width, half_tap)
        self.box("pSD.drawing", -psd_over, -psd_half, width + psd_over, psd_half)
        self.box("Activ.drawing", 0, height - half_tap, width, height + half_tap)
        self.box("pSD.drawing", -psd_over, row["pmos_psd_bottom"], width + psd_over, row["pmos_psd_top"])

        count = int(round((width - row["rail_contact_offset"]) / row["rail_contact_pitch"])) + 1
        size = self.rules["Cnt.a"]
        for index in range(count):
            centre = row["rail_contact_offset"] + index * row["rail_contact_pitch"]
            if centre + size / 2 > width:
                break
            for y in (0.0, height):
                self.box("Cont.drawing", centre - size / 2, y - size / 2, centre + size / 2, y + size / 2)

        for net, y in (("VSS", 0.0), ("VDD", height)):
            self.box("Metal1.drawing", 0, y - half_rail, width, y + half_rail)
            self.pin(net, 0, y - half_rail, width, y + half_rail)

    # pins and wires

    def pin(self, net, x1, y1, x2, y2):
        self.box("Metal1.pin", x1, y1, x2, y2)
        self.pins.setdefault(net, []).append((x1, y1, x2, y2))
        if len(self.pins[net]) == 1:
            self.label("Metal1.text", net, self.snap_down((x1 + x2) / 2), self.snap_down((y1 + y2) / 2))

    def metal(self, x1, y1, x2, y2):
        return self.box("Metal1.drawing", x1, y1, x2, y2)

    def vertical(self, x, low, high):
        """a Metal1 wire of minimum width centred on x"""
        half = self.rules["M1.a"] / 2
        return self.metal(x - half, low, x + half, high)

    def strap(self, x1, x2, y):
        """a Metal1 wire of minimum width along y, covering both ends"""
        half = self.rules["M1.a"] / 2
        return self.metal(min(x1, x2) - half, y - half, max(x1, x2) + half, y + half)

    def landing(self, x, y, gate):
        """a contacted GatPoly landing at x with a stub to the gate (left, right)"""
        self.poly_contact(x, y)
        # as tall as the landing, so that landing, stub and gate leave no notch
        stub = self.rules["Cnt.a"] / 2 + self.rules["Cnt.d"]
        self.box("GatPoly.drawing", min(x, gate[0]), y - stub, max(x, gate[1]), y + stub)

    def contact(self, x, y):
        half = self.rules["Cnt.a"] / 2
        return self.box("Cont.drawing", x - half, y - half, x + half, y + half)

    def contact_stack(self, x, y_low, y_high):
        """Contacts centred in [y_low, y_high], the span their edges may use; returns their outer edges."""
        size, space = self.rules["Cnt.a"], self.rules["Cnt.b"]
        count = int(math.floor((y_high - y_low + space) / (size + space) + 1e-9))
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact between {y_low} and {y_high}")
        used = count * size + (count - 1) * space
        start = self.snap_down((y_low + y_high - used) / 2)
        for index in range(count):
            bottom = start + index * (size + space)
            self.box("Cont.drawing", x - size / 2, bottom, x + size / 2, bottom + size)
        return start, start + used

    def snap_down(self, value):
        step = self.grid_nm
        return math.floor(nm(value) / step + 1e-9) * step * DBU

    def poly_contact(self, x, y):
        """A GatPoly landing with one contact and its Metal1 cover; returns the Metal1 box."""
        enclosure = self.rules["Cnt.d"]
        half = self.rules["Cnt.a"] / 2
        self.box("GatPoly.drawing", x - half - enclosure, y - half - enclosure, x + half + enclosure, y + half + enclosure)
        self.contact(x, y)
        cap = self.rules["M1.c1"]
        return self.metal(x - half, y - half - cap, x + half, y + half + cap)

    # devices

    def fingers(self, x_left, y_bottom, width, length, count, poly_low=None, poly_high=None):
        """Vertical gates on one Activ rectangle; returns the contact column centres and gate spans."""
        rules = self.rules
        edge = rules["Cnt.c"] + rules["Cnt.a"] + rules["Cnt.f"]
        between = 2 * rules["Cnt.f"] + rules["Cnt.a"]
        total = 2 * edge + count * length + (count - 1) * between
        x_right = x_left + total
        y_top = y_bottom + width
        self.box("Activ.drawing", x_left, y_bottom, x_right, y_top)

        low = y_bottom - rules["Gat.c"] if poly_low is None else poly_low
        high = y_top + rules["Gat.c"] if poly_high is None else poly_high
        columns, gates = [], []
        x = x_left + rules["Cnt.c"] + rules["Cnt.a"] / 2
        columns.append(x)
        gate_left = x_left + edge
        for index in range(count):
            gate = (gate_left, gate_left + length)
            self.box("GatPoly.drawing", gate[0], low, gate[1], high)
            gates.append(gate)
            columns.append(gate[1] + rules["Cnt.f"] + rules["Cnt.a"] / 2)
            gate_left = gate[1] + between
        spans = [self.contact_stack(column, y_bottom + rules["Cnt.c"], y_top - rules["Cnt.c"]) for column in columns]
        return {"columns": columns, "gates": gates, "activ": (x_left, y_bottom, x_right, y_top), "contacts": spans}

    def diffusion(self, columns, gates, widths, edge, side):
        """One Activ run under gates between contact columns; channels of any width, padded where narrow."""
        rules = self.rules
        pad_width = rules["Cnt.a"] + 2 * rules["Cnt.c"]
        half = pad_width / 2
        sign = 1 if side == "bottom" else -1
        region = db.Region()

        def span(height):
            return sorted((edge, edge + sign * height))

        # a step in channel width sits Act.c beyond its own gate, so the next gate sees it from afar
        extension = rules["Act.c"]
        for index, width in enumerate(widths):
            low, high = span(width)
            left = min(columns[index], gates[index][0] - extension)
            right = max(columns[index + 1], gates[index][1] + extension)
            region.insert(db.Box(self._snap(left), self._snap(low), self._snap(right), self._snap(high)))
        spans = []
        for index, x in enumerate(columns):
            neighbours = widths[max(index - 1, 0):index + 1]
            height = max(pad_width, min(neighbours))
            low, high = span(height)
            region.insert(db.Box(self._snap(x - half), self._snap(low), self._snap(x + half), self._snap(high)))
            spans.append(self.contact_stack(x, low + rules["Cnt.c"], high - rules["Cnt.c"]))
        self.cell.shapes(self.layer("Activ.drawing")).insert(region.merged())
        return spans

    def strip(self, x_left, y_centre, width, length):
        """A narrow, long device drawn along x with contacted pads at both ends."""
        rules = self.rules
        size = rules["Cnt.a"]
        pad = size + 2 * rules["Cnt.c"]
        gap = rules["Gat.d"]
        if nm(width) >= nm(pad):
            raise ValueError(f"{self.name}: strip devices are for widths under {pad} um")
        poly_left = x_left + pad + gap
        poly_right = poly_left + length
        x_right = poly_right + gap + pad
        region = db.Region()
        for box in ((x_left, y_centre - pad / 2, x_left + pad, y_centre + pad / 2),
                    (x_left, y_centre - width / 2, x_right, y_centre + width / 2),
                    (x_right - pad, y_centre - pad / 2, x_right, y_centre + pad / 2)):
            region.insert(db.Box(*[self._snap(value) for value in box]))
        self.cell.shapes(self.layer("Activ.drawing")).insert(region.merged())
        extension = rules["Gat.c"]
        poly = self.box("GatPoly.drawing", poly_left, y_centre - width / 2 - extension,
                        poly_right, y_centre + width / 2 + extension)
        left = x_left + pad / 2
        right = x_right - pad / 2
        self.contact(left, y_centre)
        self.contact(right, y_centre)
        return {"left": left, "right": right, "poly": poly, "activ": (x_left, y_centre - pad / 2, x_right, y_centre + pad / 2)}

    def joined_gates(self, gates, channel, side):
        """Vertical gates across a channel (low, high), joined by a GatPoly bar Gat.c beyond it on side
        "top" or "bottom"; the other ends take the plain end cap. Returns the bar."""
        rules = self.rules
        low, high = channel[0] - rules["Gat.c"], channel[1] + rules["Gat.c"]
        if side == "top":
            bar = (gates[0][0], high, gates[-1][1], high + rules["Gat.a"])
        elif side == "bottom":
            bar = (gates[0][0], low - rules["Gat.a"], gates[-1][1], low)
        else:
            raise ValueError(f"{self.name}: a gate bar goes on the top or bottom side, not {side!r}")
        for left, right in gates:
            self.box("GatPoly.drawing", left, min(low, bar[1]), right, max(high, bar[3]))
        return self.box("GatPoly.drawing", *bar)

    # output

    def write(self, path):
        path = pathlib.Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(path), options)
        return path
