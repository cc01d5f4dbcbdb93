#!/usr/bin/env python3
import argparse
import json
import math
import os
import re
import sys
import tomllib
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import klayout.db as db

TABLE = Path(__file__).resolve().parent / "sg13g2.toml"

RULE_KINDS = {"width", "space", "enclosure", "extension", "area"}

ROW_TEXT = ("site", "rail_layer")
ROW_NUMBERS = (
    "height", "site_width", "rail_width", "tap_width",
    "rail_contact_pitch", "rail_contact_offset",
    "nwell_bottom", "nwell_top", "nwell_overhang",
    "substrate_psd_half_height", "pmos_psd_bottom", "pmos_psd_top", "psd_overhang",
    "metal1_pitch", "metal1_offset", "metal2_pitch", "metal2_offset",
)

GDS_LAYERS = {
    "boundary": "prBoundary.boundary",
    "nwell": "NWell.drawing",
    "active": "Activ.drawing",
    "contact": "Cont.drawing",
    "psd": "pSD.drawing",
}

# these kit cells depart from the row only where no neighbour meets them, so
# each is left out of that one measure and compared on every other. the
# sequential cells move the NWell and pMOS pSD bottom edge inside the cell, the
# listed overhangs (um) differ only over the neighbour's own band of the same
# layer, the listed rail contacts are missing from taps that the others tie,
# and the nor3_2 ground rail reaches 5 nm onto the neighbour's ground rail.
INNER_BOTTOM_FREE = {
    "sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2",
    "sg13g2_dlhq_1", "sg13g2_dlhrq_1", "sg13g2_dllr_1", "sg13g2_lgcp_1",
    "sg13g2_mux4_1", "sg13g2_sdfrbp_1", "sg13g2_sdfrbp_2", "sg13g2_sdfrbpq_1",
    "sg13g2_sdfrbpq_2", "sg13g2_slgcp_1",
}
KIT_OVERHANGS = {
    ("sg13g2_a21o_2", "pSD pmos", "right"): 0.12,
    ("sg13g2_and2_2", "pSD substrate", "right"): 0.03,
    ("sg13g2_buf_1", "pSD substrate", "left"): 0.065,
    ("sg13g2_buf_1", "pSD pmos", "left"): 0.065,
    ("sg13g2_buf_2", "pSD pmos", "right"): 0.16,
    ("sg13g2_buf_8", "pSD substrate", "left"): 0.24,
    ("sg13g2_buf_8", "pSD substrate", "right"): 0.24,
    ("sg13g2_buf_8", "pSD pmos", "left"): 0.16,
    ("sg13g2_buf_8", "pSD pmos", "right"): 0.16,
    ("sg13g2_decap_4", "pSD pmos", "left"): 0.16,
    ("sg13g2_dfrbp_1", "pSD substrate", "right"): 0.08,
    ("sg13g2_dfrbp_1", "pSD pmos", "right"): 0.08,
    ("sg13g2_dlhq_1", "NWell", "left"): 0.25,
    ("sg13g2_dlhq_1", "NWell", "right"): 0.30,
    ("sg13g2_dlhr_1", "pSD substrate", "left"): 0.08,
    ("sg13g2_dlhr_1", "pSD pmos", "left"): 0.08,
    ("sg13g2_ebufn_2", "pSD substrate", "left"): 0.30,
    ("sg13g2_ebufn_2", "pSD substrate", "right"): 0.30,
    ("sg13g2_ebufn_4", "pSD substrate", "right"): 0.08,
    ("sg13g2_ebufn_4", "pSD pmos", "right"): 0.08,
    ("sg13g2_inv_16", "pSD substrate", "left"): 0.065,
    ("sg13g2_inv_16", "pSD pmos", "left"): 0.065,
    ("sg13g2_nor2b_1", "NWell", "left"): 0.27,
    ("sg13g2_nor2b_1", "pSD pmos", "left"): 0.10,
    ("sg13g2_nor2b_2", "NWell", "left"): 0.27,
    ("sg13g2_nor2b_2", "pSD pmos", "left"): 0.10,
    ("sg13g2_o21ai_1", "NWell", "right"): 0.29,
    ("sg13g2_slgcp_1", "NWell", "left"): 0.30,
    ("sg13g2_slgcp_1", "NWell", "right"): 0.30,
    ("sg13g2_slgcp_1", "pSD substrate", "left"): 0.30,
    ("sg13g2_slgcp_1", "pSD substrate", "right"): 0.30,
    ("sg13g2_slgcp_1", "pSD pmos", "left"): 0.16,
    ("sg13g2_slgcp_1", "pSD pmos", "right"): 0.16,
    ("sg13g2_xnor2_1", "pSD substrate", "left"): 0.08,
    ("sg13g2_xnor2_1", "pSD pmos", "left"): 0.08,
}
KIT_MISSING_RAIL_CONTACTS = {
    ("sg13g2_a21oi_1", "VDD"): (0.24, 0.72, 1.20, 1.68),
    ("sg13g2_einvn_8", "VDD"): (10.32,),
    ("sg13g2_einvn_8", "VSS"): (10.32,),
}
KIT_RAIL_ENDS = {
    ("sg13g2_nor3_2", "VSS"): (0.0, 4.325),
}


class CompareError(Exception):
    pass


def fmt(value):
    text = f"{value:.6f}".rstrip("0").rstrip(".")
    return "0" if text == "-0" else text


def is_number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def grid_steps(value, grid):
    steps = value / grid
    nearest = round(steps)
    return nearest if abs(steps - nearest) < 1e-6 else None


def same_on_grid(first, second, grid):
    steps = grid_steps(first, grid)
    return steps is not None and steps == grid_steps(second, grid)


def read_text(path, what):
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise CompareError(f"cannot read {what} {path}: {error}") from None


def kit_paths():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise CompareError("PDK_ROOT is not set")
    kit = Path(root) / "ihp-sg13g2"
    if not kit.is_dir():
        raise CompareError(f"no ihp-sg13g2 kit under PDK_ROOT {root}")
    stdcell = kit / "libs.ref" / "sg13g2_stdcell"
    return {
        "rules": kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json",
        "deck": kit / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_maximal.drc",
        "layers": kit / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp",
        "tech_lef": stdcell / "lef" / "sg13g2_tech.lef",
        "cell_lef": stdcell / "lef" / "sg13g2_stdcell.lef",
        "gds": stdcell / "gds" / "sg13g2_stdcell.gds",
    }


# rule table

def load_table(path=TABLE):
    text = read_text(path, "rule table")
    try:
        data = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise CompareError(f"rule table {path} is not valid TOML: {error}") from None

    grid = data.get("grid")
    if not is_number(grid) or grid <= 0:
        raise CompareError(f"rule table {path}: grid must be a positive number, found {grid!r}")

    layers = data.get("layers")
    if not isinstance(layers, dict) or not layers:
        raise CompareError(f"rule table {path}: no [layers] table")
    for name, pair in layers.items():
        if not (isinstance(pair, list) and len(pair) == 2
                and all(isinstance(item, int) and not isinstance(item, bool) and item >= 0 for item in pair)):
            raise CompareError(f"rule table {path}: layer {name} must be [layer, datatype] integers, found {pair!r}")
    layers = {name: tuple(pair) for name, pair in layers.items()}

    row = data.get("row")
    if not isinstance(row, dict):
        raise CompareError(f"rule table {path}: no [row] table")
    for key in ROW_TEXT:
        if not isinstance(row.get(key), str) or not row[key]:
            raise CompareError(f"rule table {path}: row {key} must be a name, found {row.get(key)!r}")
    for key in ROW_NUMBERS:
        if not is_number(row.get(key)):
            raise CompareError(f"rule table {path}: row {key} must be a number, found {row.get(key)!r}")

    rules = data.get("rule")
    if not isinstance(rules, list) or not rules:
        raise CompareError(f"rule table {path}: no [[rule]] entries")
    names = set()
    for index, rule in enumerate(rules, 1):
        label = f"rule table {path}: [[rule]] entry {index}"
        if not isinstance(rule.get("name"), str) or not rule["name"]:
            raise CompareError(f"{label} has no name")
        label += f" ({rule['name']})"
        if rule["name"] in names:
            raise CompareError(f"{label} repeats the name")
        names.add(rule["name"])
        if "value" not in rule:
            raise CompareError(f"{label} has no value")
        if not is_number(rule["value"]) or rule["value"] < 0:
            raise CompareError(f"{label} value must be a number, found {rule['value']!r}")
        if rule.get("kind") not in RULE_KINDS:
            raise CompareError(f"{label} kind must be one of {sorted(RULE_KINDS)}, found {rule.get('kind')!r}")
        if not isinstance(rule.get("section"), str):
            raise CompareError(f"{label} has no section")
        entry_layers = rule.get("layers")
        if not (isinstance(entry_layers, list) and entry_layers and all(isinstance(item, str) for item in entry_layers)):
            raise CompareError(f"{label} layers must be a list of layer names, found {entry_layers!r}")
        for key in ("about", "kit_key"):
            if key in rule and (not isinstance(rule[key], str) or not rule[key]):
                raise CompareError(f"{label} {key} must be text, found {rule[key]!r}")
        if "deck" in rule and rule["deck"] is not True:
            raise CompareError(f"{label} deck must be true where given, found {rule['deck']!r}")
        if rule.get("deck") and "kit_key" in rule:
            raise CompareError(f"{label} takes its value from the deck, so it has no kit_key")

    return {"path": Path(path), "grid": grid, "layers": layers, "row": dict(row), "rules": rules}


# rule values

def rule_key(rule):
    return rule.get("kit_key", rule["name"].replace(".", "_"))


DECK_VALUE = re.compile(r'output\("([^"]+)",\s*"[^"]*=\s*([0-9.]+)[^"=]*"\)')


def deck_values(deck_path):
    """Rule values as the kit's DRC deck states them at the end of each rule's message."""
    text = read_text(deck_path, "DRC deck")
    values = {}
    for name, value in DECK_VALUE.findall(text):
        try:
            values[name] = float(value)
        except ValueError:
            raise CompareError(f"DRC deck {deck_path}: rule {name} states {value!r}, not a number") from None
    if not values:
        raise CompareError(f"DRC deck {deck_path} states no rule values")
    return values


def compare_rules(table, rule_values_path, deck_path=None):
    text = read_text(rule_values_path, "rule values")
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise CompareError(f"rule values {rule_values_path} are not valid JSON: {error}") from None
    kit = data.get("drc_rules") if isinstance(data, dict) else None
    if not isinstance(kit, dict):
        raise CompareError(f"rule values {rule_values_path} have no drc_rules object")

    grid = table["grid"]
    mismatches = []
    if "grid" not in kit:
        mismatches.append("grid: the kit's rule values give no grid")
    elif not is_number(kit["grid"]):
        raise CompareError(f"rule values {rule_values_path}: grid is not a number: {kit['grid']!r}")
    elif not math.isclose(kit["grid"], grid, rel_tol=1e-9):
        mismatches.append(f"grid: table {fmt(grid)}, kit {fmt(kit['grid'])}")

    # the rule-value file leaves out a few rules whose value only the deck's message gives
    if any(rule.get("deck") for rule in table["rules"]):
        stated = deck_values(deck_path or kit_paths()["deck"])
        kit = dict(kit)
        for rule in table["rules"]:
            if rule.get("deck"):
                kit.pop(rule_key(rule), None)
                if rule["name"] in stated:
                    kit[f"deck {rule['name']}"] = stated[rule["name"]]

    for rule in table["rules"]:
        key = f"deck {rule['name']}" if rule.get("deck") else rule_key(rule)
        value = rule["value"]
        if rule.get("deck") and key not in kit:
            mismatches.append(f"{rule['name']}: the kit's DRC deck states no value for it")
            continue
        if key not in kit:
            mismatches.append(f"{rule['name']}: no key {key} in the kit's rule values")
            continue
        if not is_number(kit[key]):
            raise CompareError(f"rule values {rule_values_path}: {key} is not a number: {kit[key]!r}")
        # area values sit on the square of the length grid
        step = grid * grid if rule["kind"] == "area" else grid
        unit = "um2" if rule["kind"] == "area" else "um"
        if grid_steps(value, step) is None:
            mismatches.append(f"{rule['name']}: table value {value} {unit} is off the {step:g} grid")
        elif not same_on_grid(value, kit[key], step):
            mismatches.append(f"{rule['name']}: table {value} {unit}, kit {key} {kit[key]} {unit}")
    return mismatches


# layer numbers

LAYER_SOURCE = re.compile(r"^\s*(\d+)\s*/\s*(\d+)\s*(@\s*\d+)?\s*$")


def read_layer_file(path):
    text = read_text(path, "layer file")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise CompareError(f"layer file {path} is not valid XML: {error}") from None
    if root.tag != "layer-properties":
        raise CompareError(f"layer file {path} has root <{root.tag}>, not <layer-properties>")

    kit = {}
    for entry in root.iter("properties"):
        name = (entry.findtext("name") or "").strip()
        source = entry.findtext("source")
        if source is None and entry.find("group-members") is not None:
            continue
        if not name or source is None:
            raise CompareError(f"layer file {path}: an entry lacks a name or source (name {name!r})")
        match = LAYER_SOURCE.match(source)
        if not match:
            raise CompareError(f"layer file {path}: cannot parse source {source!r} of {name}")
        pair = (int(match.group(1)), int(match.group(2)))
        if kit.get(name, pair) != pair:
            raise CompareError(f"layer file {path}: {name} is given as both {kit[name]} and {pair}")
        kit[name] = pair
    if not kit:
        raise CompareError(f"layer file {path} holds no layers")
    return kit


def compare_layers(table, layer_file_path):
    kit = read_layer_file(layer_file_path)
    mismatches = []
    for name, pair in table["layers"].items():
        if name not in kit:
            mismatches.append(f"layer {name}: not in the kit's layer file")
        elif kit[name] != pair:
            mismatches.append(f"layer {name}: table {pair[0]}/{pair[1]}, kit {kit[name][0]}/{kit[name][1]}")
    return mismatches


# LEF reading

LEF_TOKEN = re.compile(r'"[^"]*"|#.*|;|[^\s;"#]+')
LEF_PIN = {"PORT": (False, {})}
LEF_MACRO = {"PIN": (True, LEF_PIN), "OBS": (False, {}), "DENSITY": (False, {})}
LEF_BLOCKS = {
    "LAYER": (True, {}),
    "SITE": (True, {}),
    "MACRO": (True, LEF_MACRO),
    "UNITS": (False, {}),
    "PROPERTYDEFINITIONS": (False, {}),
}
LEF_SKIPPED = {"VIA", "VIARULE", "NONDEFAULTRULE"}


class LefBlock:
    def __init__(self, kind, name, line):
        self.kind = kind
        self.name = name
        self.line = line
        self.statements = []
        self.blocks = []

    def find(self, keyword):
        return [tokens for tokens, _ in self.statements if tokens[0].upper() == keyword]

    def children(self, kind):
        return [block for block in self.blocks if block.kind == kind]


class LefReader:
    def __init__(self, path):
        self.path = path
        self.tokens = []
        for number, line in enumerate(read_text(path, "LEF").splitlines(), 1):
            for match in LEF_TOKEN.finditer(line):
                if match.group().startswith("#"):
                    break
                self.tokens.append((match.group(), number))
        self.position = 0

    def fail(self, message, line=None):
        if line is None:
            line = self.tokens[min(self.position, len(self.tokens) - 1)][1] if self.tokens else 0
        raise CompareError(f"LEF {self.path} line {line}: {message}")

    def peek(self, offset=0):
        index = self.position + offset
        return self.tokens[index][0] if index < len(self.tokens) else None

    def take(self):
        if self.position >= len(self.tokens):
            self.fail("unexpected end of file")
        token = self.tokens[self.position]
        self.position += 1
        return token

    def statement(self):
        tokens = []
        line = self.tokens[self.position][1]
        while True:
            token, _ = self.take()
            if token == ";":
                return tokens, line
            if token.upper() == "END":
                self.fail(f"END inside the statement {' '.join(tokens)}")
            tokens.append(token)

    def block(self, kind, name, line, end_name, inner):
        block = LefBlock(kind, name, line)
        while True:
            if self.peek() is None:
                self.fail(f"{kind} {name} opened on line {line} has no END")
            keyword = self.peek().upper()
            if keyword == "END":
                if end_name is None:
                    self.take()
                    return block
                if self.peek(1) != end_name:
                    self.fail(f"END {self.peek(1)} closes {kind} {end_name}")
                self.take()
                self.take()
                return block
            if keyword in inner:
                named, child_inner = inner[keyword]
                _, child_line = self.take()
                child_name = self.take()[0] if named else None
                block.blocks.append(self.block(keyword, child_name, child_line, child_name, child_inner))
            else:
                block.statements.append(self.statement())

    def skip_to_end(self, name, line):
        while self.peek() is not None:
            token, _ = self.take()
            if token.upper() == "END" and self.peek() == name:
                self.take()
                return
        self.fail(f"block {name} opened on line {line} has no END {name}")

    def read(self):
        root = LefBlock("LIBRARY", None, 1)
        while self.peek() is not None:
            keyword = self.peek().upper()
            if keyword == "END":
                if (self.peek(1) or "").upper() != "LIBRARY":
                    self.fail(f"END {self.peek(1)} outside any block")
                self.take()
                self.take()
                if self.peek() is not None:
                    self.fail("text after END LIBRARY")
                break
            if keyword in LEF_BLOCKS:
                named, inner = LEF_BLOCKS[keyword]
                written, line = self.take()
                name = self.take()[0] if named else None
                root.blocks.append(self.block(keyword, name, line, name if named else written, inner))
            elif keyword in LEF_SKIPPED:
                _, line = self.take()
                self.skip_to_end(self.take()[0], line)
            else:
                root.statements.append(self.statement())
        return root


def read_lef(path):
    return LefReader(path).read()


def lef_number(path, tokens, index, line):
    try:
        return float(tokens[index])
    except (IndexError, ValueError):
        raise CompareError(f"LEF {path} line {line}: expected a number in {' '.join(tokens)}") from None


def single_statement(path, block, keyword, count):
    found = [(tokens, line) for tokens, line in block.statements if tokens[0].upper() == keyword]
    where = f"{block.kind} {block.name}" if block.name else block.kind
    if not found:
        raise CompareError(f"LEF {path}: {where} has no {keyword}")
    if len(found) > 1:
        raise CompareError(f"LEF {path}: {where} has {len(found)} {keyword} statements")
    tokens, line = found[0]
    if len(tokens) != count + 1:
        raise CompareError(f"LEF {path} line {line}: cannot parse {' '.join(tokens)}")
    return tokens, line


def lef_size(path, block):
    tokens, line = single_statement(path, block, "SIZE", 3)
    if tokens[2].upper() != "BY":
        raise CompareError(f"LEF {path} line {line}: cannot parse {' '.join(tokens)}")
    return lef_number(path, tokens, 1, line), lef_number(path, tokens, 3, line)


def pin_rects(path, pin, layer):
    rects = []
    for port in pin.children("PORT"):
        current = None
        for tokens, line in port.statements:
            keyword = tokens[0].upper()
            if keyword == "LAYER":
                current = tokens[1] if len(tokens) > 1 else None
            elif keyword == "RECT" and current == layer:
                numbers = [token for token in tokens[1:] if token.upper() != "MASK"]
                if len(numbers) != 4:
                    raise CompareError(f"LEF {path} line {line}: cannot parse {' '.join(tokens)}")
                x0, y0, x1, y1 = (lef_number(path, numbers, index, line) for index in range(4))
                rects.append((min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))
    return rects


def compare_row_lef(table, tech_lef_path, cell_lef_path):
    row = table["row"]
    grid = table["grid"]
    mismatches = []

    def differs(label, kit, expected):
        if not same_on_grid(kit, expected, grid):
            mismatches.append(f"{label}: kit {fmt(kit)}, row {fmt(expected)}")

    # technology LEF
    tech = read_lef(tech_lef_path)
    tokens, line = single_statement(tech_lef_path, tech, "MANUFACTURINGGRID", 1)
    kit_grid = lef_number(tech_lef_path, tokens, 1, line)
    if not math.isclose(kit_grid, grid, rel_tol=1e-9):
        mismatches.append(f"manufacturing grid: kit {fmt(kit_grid)}, table {fmt(grid)}")
    layers = {block.name: block for block in tech.children("LAYER")}
    for level in (1, 2):
        name = f"Metal{level}"
        if name not in layers:
            raise CompareError(f"LEF {tech_lef_path}: no LAYER {name}")
        for keyword in ("PITCH", "OFFSET"):
            tokens, line = single_statement(tech_lef_path, layers[name], keyword, 1)
            kit = lef_number(tech_lef_path, tokens, 1, line)
            differs(f"{name} {keyword.lower()}", kit, row[f"metal{level}_{keyword.lower()}"])

    # site
    cells = read_lef(cell_lef_path)
    sites = {block.name: block for block in cells.children("SITE")}
    if not sites:
        raise CompareError(f"LEF {cell_lef_path} has no SITE")
    if row["site"] not in sites:
        mismatches.append(f"site {row['site']}: not in the cell LEF, which has {', '.join(sorted(sites))}")
    else:
        width, height = lef_size(cell_lef_path, sites[row["site"]])
        differs(f"site {row['site']} width", width, row["site_width"])
        differs(f"site {row['site']} height", height, row["height"])

    # core macros and their rails
    macros = [block for block in cells.children("MACRO")
              if any(tokens[1:2] and tokens[1].upper() == "CORE" for tokens in block.find("CLASS"))]
    if not macros:
        raise CompareError(f"LEF {cell_lef_path} has no CORE macro")
    railed = set()
    for macro in macros:
        width, height = lef_size(cell_lef_path, macro)
        differs(f"{macro.name} height", height, row["height"])
        sites_named = [tokens[1] for tokens in macro.find("SITE") if len(tokens) > 1]
        if sites_named != [row["site"]]:
            mismatches.append(f"{macro.name}: site {' '.join(sites_named) or 'missing'}, row {row['site']}")
        if grid_steps(width, row["site_width"]) is None:
            mismatches.append(f"{macro.name}: width {fmt(width)} is not a whole number of {fmt(row['site_width'])} sites")

        for pin in macro.children("PIN"):
            uses = [tokens[1].upper() for tokens in pin.find("USE") if len(tokens) > 1]
            if uses not in (["POWER"], ["GROUND"]):
                continue
            railed.add(macro.name)
            centre = row["height"] if uses == ["POWER"] else 0.0
            full = [rect for rect in pin_rects(cell_lef_path, pin, row["rail_layer"])
                    if rect[0] <= 1e-9 and rect[2] >= width - 1e-9]
            label = f"{macro.name} {pin.name} rail"
            if len(full) != 1:
                mismatches.append(f"{label}: {len(full)} {row['rail_layer']} RECTs span the cell width, expected 1")
                continue
            x0, y0, x1, y1 = full[0]
            differs(f"{label} width", y1 - y0, row["rail_width"])
            differs(f"{label} centre", (y0 + y1) / 2, centre)
            ends = KIT_RAIL_ENDS.get((macro.name, pin.name), (0.0, width))
            if not (same_on_grid(x0, ends[0], grid) and same_on_grid(x1, ends[1], grid)):
                mismatches.append(f"{label}: runs from x {fmt(x0)} to {fmt(x1)}, expected {fmt(ends[0])} to {fmt(ends[1])}")
    if not railed:
        raise CompareError(f"LEF {cell_lef_path} has no CORE macro with POWER or GROUND pins")
    return mismatches


# GDS reading

FAR = 10**8


def load_layout(path):
    if not Path(path).is_file():
        raise CompareError(f"cannot read GDS {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CompareError(f"cannot read GDS {path}: {error}") from None
    if layout.cells() == 0:
        raise CompareError(f"GDS {path} holds no cells")
    return layout


def gds_layer_numbers(table):
    numbers = {}
    for role, name in GDS_LAYERS.items():
        if name not in table["layers"]:
            raise CompareError(f"rule table {table['path']}: [layers] has no {name}")
        numbers[role] = table["layers"][name]
    return numbers


def row_cells(table, layout):
    boundary = layout.find_layer(db.LayerInfo(*gds_layer_numbers(table)["boundary"]))
    height = round(table["row"]["height"] / layout.dbu)
    found = []
    if boundary is not None:
        for cell in layout.each_cell():
            box = db.Region(cell.begin_shapes_rec(boundary)).bbox()
            if not box.empty() and box.height() == height:
                found.append(cell)
    if not found:
        raise CompareError(f"GDS has no cell with a prBoundary {fmt(table['row']['height'])} um high")
    return sorted(found, key=lambda cell: cell.name)


class RowCellCheck:
    def __init__(self, table, layout, cell, regions):
        self.row = table["row"]
        self.dbu = layout.dbu
        self.name = cell.name
        self.regions = regions
        self.box = regions["boundary"].bbox()
        self.width = self.box.width()
        self.mismatches = []

    def units(self, key):
        return round(self.row[key] / self.dbu)

    def um(self, value):
        return fmt(value * self.dbu)

    def box_text(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)})"

    def boxes_text(self, region):
        return ", ".join(self.box_text(polygon.bbox()) for polygon in region.each()) or "nothing"

    def report(self, text):
        self.mismatches.append(f"{self.name}: {text}")

    def clip(self, region, left, bottom, right, top):
        return (region & db.Region(db.Box(left, bottom, right, top))).merged()

    def bands(self, region, label, bands, free_bottom):
        # profile at each side
        expected = [(bottom, top) for bottom, top, _, _ in bands]
        for side, x in (("left", 0), ("right", self.width - 1)):
            column = self.clip(region, x, -FAR, x + 1, FAR)
            spans = sorted((polygon.bbox().bottom, polygon.bbox().top) for polygon in column.each())
            if spans != expected:
                found = ", ".join(f"{self.um(low)} to {self.um(high)}" for low, high in spans) or "nothing"
                wanted = ", ".join(f"{self.um(low)} to {self.um(high)}" for low, high in expected)
                self.report(f"{label} at the {side} side spans y {found}, row {wanted}")

        # overhang past each side
        for side in ("left", "right"):
            if side == "left":
                past = self.clip(region, -FAR, -FAR, 0, FAR)
            else:
                past = self.clip(region, self.width, -FAR, FAR, FAR)
            wanted = db.Region()
            for bottom, top, band, overhang in bands:
                reach = round(KIT_OVERHANGS.get((self.name, band, side), overhang) / self.dbu)
                if side == "left":
                    wanted.insert(db.Box(-reach, bottom, 0, top))
                else:
                    wanted.insert(db.Box(self.width, bottom, self.width + reach, top))
            if not (past ^ wanted).is_empty():
                self.report(f"{label} past the {side} side is {self.boxes_text(past)}, "
                            f"row {self.boxes_text(wanted.merged())}")

        # inside the cell
        inside = self.clip(region, 0, -FAR, self.width, FAR)
        nominal = db.Region()
        for bottom, top, _, _ in bands:
            nominal.insert(db.Box(0, bottom, self.width, top))
        difference = (inside ^ nominal).merged()
        if difference.is_empty():
            return
        area = difference.bbox()
        if free_bottom and area.left > 0 and area.right < self.width \
                and area.bottom > free_bottom[0] and area.top < free_bottom[1]:
            return
        self.report(f"{label} inside the cell departs from the row over {self.box_text(area)}")

    def tap(self, rail_y, name):
        half = self.units("tap_width") / 2
        if half != int(half):
            self.report(f"{name} tap Activ cannot be centred on the rail with tap_width {fmt(self.row['tap_width'])}")
            return
        half = int(half)
        active = self.regions["active"]
        inward = 1 if rail_y == 0 else -1
        outer_edge = rail_y - inward * half
        inner_edge = rail_y + inward * half

        strip = db.Box(0, rail_y - half, self.width, rail_y + half)
        gap = db.Region(strip) - active
        if not gap.is_empty():
            self.report(f"{name} tap Activ leaves {self.box_text(gap.bbox())} of the strip {self.box_text(strip)} open")

        if inward == 1:
            beyond = self.clip(active, -FAR, -FAR, FAR, outer_edge)
        else:
            beyond = self.clip(active, -FAR, outer_edge, FAR, FAR)
        if not beyond.is_empty():
            self.report(f"{name} tap Activ reaches {self.box_text(beyond.bbox())} past the strip edge "
                        f"at y {self.um(outer_edge)}")

        sideways = self.clip(active, -FAR, strip.bottom, FAR, strip.top) - db.Region(db.Box(0, -FAR, self.width, FAR))
        if not sideways.is_empty():
            self.report(f"{name} tap Activ runs past a side over {self.box_text(sideways.bbox())}")

        # the inner edge is the nearest horizontal Activ edge on the cell side of the rail
        edges = [edge.y1 for edge in active.edges().each()
                 if edge.y1 == edge.y2 and (edge.y1 - rail_y) * inward > 0
                 and max(edge.x1, edge.x2) > 0 and min(edge.x1, edge.x2) < self.width]
        inner = (min if inward == 1 else max)(edges) if edges else None
        if inner != inner_edge:
            found = self.um(inner) if inner is not None else "nowhere"
            self.report(f"{name} tap strip inner edge at y {found}, row {self.um(inner_edge)}")

    def contacts(self, rail_y, name):
        half = self.units("tap_width") // 2
        pitch = self.units("rail_contact_pitch")
        offset = self.units("rail_contact_offset")
        near = self.clip(self.regions["contact"], -FAR, rail_y - half, FAR, rail_y + half)
        found = set()
        for polygon in self.regions["contact"].interacting(near).each():
            centre = polygon.bbox().center()
            if centre.y != rail_y:
                self.report(f"{name} rail contact at x {self.um(centre.x)} is centred at y {self.um(centre.y)}, "
                            f"rail at y {self.um(rail_y)}")
            found.add(centre.x)

        lattice = set(range(offset, self.width, pitch)) if pitch > 0 else set()
        left_out = {round(x / self.dbu) for x in KIT_MISSING_RAIL_CONTACTS.get((self.name, name), ())}
        expected = lattice - left_out
        extra = sorted(found - expected)
        absent = sorted(expected - found)
        pattern = f"{self.um(offset)} + k * {self.um(pitch)}"
        if extra:
            self.report(f"{name} rail contacts off the {pattern} pattern at x {', '.join(map(self.um, extra))}")
        if absent:
            self.report(f"{name} rail contacts of the {pattern} pattern missing at x {', '.join(map(self.um, absent))}")

    def run(self):
        if self.box.left != 0 or self.box.bottom != 0:
            self.report(f"prBoundary {self.box_text(self.box)} does not start at (0, 0)")
            return self.mismatches
        free = self.name in INNER_BOTTOM_FREE

        nwell_bottom = self.units("nwell_bottom")
        nwell_top = self.units("nwell_top")
        self.bands(self.regions["nwell"], "NWell",
                   [(nwell_bottom, nwell_top, "NWell", self.row["nwell_overhang"])],
                   (-FAR, nwell_top) if free else None)

        substrate = self.units("substrate_psd_half_height")
        pmos_bottom = self.units("pmos_psd_bottom")
        pmos_top = self.units("pmos_psd_top")
        self.bands(self.regions["psd"], "pSD",
                   [(-substrate, substrate, "pSD substrate", self.row["psd_overhang"]),
                    (pmos_bottom, pmos_top, "pSD pmos", self.row["psd_overhang"])],
                   (substrate, pmos_top) if free else None)

        for rail_y, name in ((0, "VSS"), (self.box.height(), "VDD")):
            self.tap(rail_y, name)
            self.contacts(rail_y, name)
        return self.mismatches


def compare_row_gds(table, layout, cells=None):
    if not isinstance(layout, db.Layout):
        layout = load_layout(layout)
    numbers = gds_layer_numbers(table)
    found = row_cells(table, layout)
    if cells is not None:
        unknown = set(cells) - {cell.name for cell in found}
        if unknown:
            raise CompareError(f"GDS has no row cell named {', '.join(sorted(unknown))}")
        found = [cell for cell in found if cell.name in cells]
    mismatches = []
    for cell in found:
        regions = {}
        for role, pair in numbers.items():
            index = layout.find_layer(db.LayerInfo(*pair))
            regions[role] = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
        mismatches += RowCellCheck(table, layout, cell, regions).run()
    return mismatches


# command line

def main(argv=None):
    parser = argparse.ArgumentParser(description="Compare the SG13G2 rule table and row record with the kit.")
    parser.add_argument("--table", default=str(TABLE), help="rule table (default: rules/sg13g2.toml)")
    arguments = parser.parse_args(argv)
    try:
        table = load_table(arguments.table)
        paths = kit_paths()
        layout = load_layout(paths["gds"])
        mismatches = (compare_rules(table, paths["rules"])
                      + compare_layers(table, paths["layers"])
                      + compare_row_lef(table, paths["tech_lef"], paths["cell_lef"])
                      + compare_row_gds(table, layout))
        cells = len(row_cells(table, layout))
    except CompareError as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for mismatch in mismatches:
        print(mismatch)
    if mismatches:
        print(f"{len(mismatches)} mismatches against the kit", file=sys.stderr)
        return 1
    print(f"agree: {len(table['rules'])} rules, {len(table['layers'])} layers, "
          f"row record against the LEFs and {cells} GDS cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
