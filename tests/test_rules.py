import json
import os
import subprocess
import sys

import pytest

from conftest import CASES, ROOT, compare, number_text, row_edit, rule_edit

RULES = compare.load_table()["rules"]
RULE_NAMES = [rule["name"] for rule in RULES]


def step_of(rule, grid):
    return grid * grid if rule["kind"] == "area" else grid


# kit agreement

def test_kit_rule_values_agree(table, kit):
    assert compare.compare_rules(table, kit["rules"]) == []


def test_kit_layers_agree(table, kit):
    assert compare.compare_layers(table, kit["layers"]) == []


# rule values one grid step off

@pytest.mark.parametrize("direction", [1, -1], ids=["above", "below"])
@pytest.mark.parametrize("name", RULE_NAMES)
def test_rule_value_one_step_off(table_copy, kit, table, name, direction):
    rule = next(rule for rule in RULES if rule["name"] == name)
    step = step_of(rule, table["grid"])
    value = rule["value"] + direction * step
    path = table_copy(rule_edit(name, "value", f"value = {number_text(value)}"))
    edited = compare.load_table(path)
    assert next(entry for entry in edited["rules"] if entry["name"] == name)["value"] == pytest.approx(value)

    mismatches = compare.compare_rules(edited, kit["rules"])
    assert len(mismatches) == 1
    assert mismatches[0].startswith(f"{name}: ")


def test_rule_value_off_the_grid(table_copy, kit):
    rule = next(rule for rule in RULES if rule["kind"] != "area")
    path = table_copy(rule_edit(rule["name"], "value", f"value = {number_text(rule['value'] + 0.001)}"))
    mismatches = compare.compare_rules(compare.load_table(path), kit["rules"])
    assert len(mismatches) == 1
    assert "off the" in mismatches[0]


def test_table_grid_differs_from_kit(table_copy, kit):
    path = table_copy(("", "grid", "grid = 0.001"))
    mismatches = compare.compare_rules(compare.load_table(path), kit["rules"])
    assert any(mismatch.startswith("grid: ") for mismatch in mismatches)


# missing keys are mismatches

def test_missing_kit_key_is_a_mismatch(table_copy, kit):
    name = RULE_NAMES[0]
    path = table_copy(rule_edit(name, "kit_key", 'kit_key = "NW_missing"'))
    assert compare.compare_rules(compare.load_table(path), kit["rules"]) == [
        f"{name}: no key NW_missing in the kit's rule values"]


def test_key_dropped_from_kit_is_a_mismatch(tmp_path, table, kit):
    data = json.loads(kit["rules"].read_text())
    rule = table["rules"][0]
    key = compare.rule_key(rule)
    del data["drc_rules"][key]
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    assert compare.compare_rules(table, path) == [f"{rule['name']}: no key {key} in the kit's rule values"]


# values that only the deck's messages state

DECK_RULES = [rule["name"] for rule in RULES if rule.get("deck")]


def deck_copy(tmp_path, kit, name, replacement):
    text = kit["deck"].read_text()
    message = compare.DECK_VALUE.search(text[text.index(f'output("{name}"'):]).group(0)
    path = tmp_path / "deck.drc"
    path.write_text(text.replace(message, replacement(message)))
    return path


def test_deck_rules_are_stated_by_the_deck(kit):
    stated = compare.deck_values(kit["deck"])
    assert DECK_RULES and all(name in stated for name in DECK_RULES)


@pytest.mark.parametrize("name", DECK_RULES)
def test_deck_value_changed_is_a_mismatch(tmp_path, table, kit, name):
    value = next(rule["value"] for rule in RULES if rule["name"] == name)
    step = table["grid"]
    path = deck_copy(tmp_path, kit, name,
                     lambda message: message.replace(f"= {value:g}", f"= {number_text(value + step)}"))
    mismatches = compare.compare_rules(table, kit["rules"], path)
    assert len(mismatches) == 1 and mismatches[0].startswith(f"{name}: table ")


def test_deck_rule_missing_from_deck(tmp_path, table, kit):
    name = DECK_RULES[0]
    path = deck_copy(tmp_path, kit, name, lambda message: message.replace(f'"{name}"', '"nokit.rule"'))
    assert compare.compare_rules(table, kit["rules"], path) == [f"{name}: the kit's DRC deck states no value for it"]


def test_deck_without_values(tmp_path, table, kit):
    path = tmp_path / "deck.drc"
    path.write_text("# no rules here\n")
    with pytest.raises(compare.CompareError, match="states no rule values"):
        compare.compare_rules(table, kit["rules"], path)


def test_deck_missing_file(tmp_path, table, kit):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.compare_rules(table, kit["rules"], tmp_path / "absent.drc")


@pytest.mark.parametrize("edit, message", [
    (rule_edit("M2.c1", "deck", "deck = false"), "deck must be true"),
    (rule_edit("M2.c1", "deck", 'deck = true\nkit_key = "Mn_c"'), "has no kit_key"),
])
def test_deck_flag_garbled(table_copy, edit, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.load_table(table_copy(edit))


# unreadable rule values

def test_rule_values_without_drc_rules(table):
    with pytest.raises(compare.CompareError, match="no drc_rules"):
        compare.compare_rules(table, CASES / "no_drc_rules.json")


def test_rule_values_garbled(table):
    with pytest.raises(compare.CompareError, match="not valid JSON"):
        compare.compare_rules(table, CASES / "garbled.json")


def test_rule_values_missing_file(table, tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.compare_rules(table, tmp_path / "absent.json")


def test_rule_value_written_as_text_in_kit(tmp_path, table, kit):
    data = json.loads(kit["rules"].read_text())
    key = compare.rule_key(table["rules"][0])
    data["drc_rules"][key] = str(data["drc_rules"][key])
    path = tmp_path / "rules.json"
    path.write_text(json.dumps(data))
    with pytest.raises(compare.CompareError, match=f"{key} is not a number"):
        compare.compare_rules(table, path)


# garbled rule table

@pytest.mark.parametrize("edit, message", [
    (rule_edit(RULE_NAMES[0], "value", None), "has no value"),
    (rule_edit(RULE_NAMES[0], "value", 'value = "0.62"'), "value must be a number"),
    (rule_edit(RULE_NAMES[0], "kind", 'kind = "density"'), "kind must be one of"),
    (rule_edit(RULE_NAMES[0], "name", None), "has no name"),
    (rule_edit(RULE_NAMES[0], "layers", 'layers = "NWell"'), "layers must be a list"),
    (("[layers]", "Activ.drawing", '"Activ.drawing" = "1/0"'), "must be \\[layer, datatype\\]"),
    (("[layers]", "Activ.drawing", '"Activ.drawing" = [1]'), "must be \\[layer, datatype\\]"),
    (("[row]", "nwell_bottom", 'nwell_bottom = "1.75"'), "row nwell_bottom must be a number"),
    (("[row]", "site", None), "row site must be a name"),
    (("", "grid", None), "grid must be a positive number"),
    (lambda text: text.replace("[row]", "[row", 1), "not valid TOML"),
], ids=["no-value", "text-value", "unknown-kind", "no-name", "layers-text", "layer-as-string",
        "layer-one-number", "row-text", "no-site", "no-grid", "bad-syntax"])
def test_garbled_table_raises(table_copy, edit, message):
    path = table_copy(edit)
    with pytest.raises(compare.CompareError, match=message):
        compare.load_table(path)


def test_table_missing_file(tmp_path):
    with pytest.raises(compare.CompareError, match="cannot read"):
        compare.load_table(tmp_path / "absent.toml")


# layer numbers

@pytest.mark.parametrize("change", [(1, 0), (0, 1)], ids=["layer", "datatype"])
def test_wrong_layer_number(table_copy, kit, table, change):
    name, (layer, datatype) = next(iter(table["layers"].items()))
    wrong = (layer + change[0], datatype + change[1])
    path = table_copy(("[layers]", name, f'"{name}" = [{wrong[0]}, {wrong[1]}]'))
    assert compare.compare_layers(compare.load_table(path), kit["layers"]) == [
        f"layer {name}: table {wrong[0]}/{wrong[1]}, kit {layer}/{datatype}"]


def test_layer_missing_from_kit(table_copy, kit):
    path = table_copy(("[layers]", "Nokit.drawing", '"Nokit.drawing" = [1, 0]'))
    assert compare.compare_layers(compare.load_table(path), kit["layers"]) == [
        "layer Nokit.drawing: not in the kit's layer file"]


def test_layer_source_with_suffix(table):
    kit_layers = compare.read_layer_file(CASES / "suffixed_source.lyp")
    assert kit_layers == {"Activ.drawing": (1, 0), "GatPoly.drawing": (5, 0)}


@pytest.mark.parametrize("case, message", [
    ("bad_source.lyp", "cannot parse source '5/x'"),
    ("no_layers.lyp", "holds no layers"),
    ("garbled.json", "not valid XML"),
    ("absent.lyp", "cannot read"),
])
def test_unreadable_layer_file(table, case, message):
    with pytest.raises(compare.CompareError, match=message):
        compare.compare_layers(table, CASES / case)


# command line

def run_compare(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "rules" / "compare.py"), *arguments],
                          capture_output=True, text=True, env=environment)


def test_command_line_agrees(kit):
    result = run_compare()
    assert result.returncode == 0, result.stdout + result.stderr
    lines = result.stdout.splitlines()
    assert len(lines) == 1 and lines[0].startswith("agree: ")


def test_command_line_reports_mismatch(table_copy, table, kit):
    rule = RULES[0]
    value = rule["value"] + step_of(rule, table["grid"])
    path = table_copy(rule_edit(rule["name"], "value", f"value = {number_text(value)}"))
    result = run_compare("--table", str(path))
    assert result.returncode == 1
    assert result.stdout.startswith(f"{rule['name']}: ")


def test_command_line_garbled_table(table_copy):
    path = table_copy(rule_edit(RULE_NAMES[0], "value", None))
    result = run_compare("--table", str(path))
    assert result.returncode == 2
    assert "has no value" in result.stderr and result.stdout == ""


def test_command_line_without_kit(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_compare(environment=environment)
    assert result.returncode == 2
    assert "no ihp-sg13g2 kit" in result.stderr


def test_command_line_row_change(table_copy, kit):
    path = table_copy(row_edit("nwell_top", compare.load_table()["row"]["nwell_top"] + 0.005))
    result = run_compare("--table", str(path))
    assert result.returncode == 1
    assert "sg13g2_inv_1: NWell" in result.stdout
