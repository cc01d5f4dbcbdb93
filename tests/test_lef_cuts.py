import pathlib
import re
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

import compare  # noqa: E402
import dly  # noqa: E402
import lef  # noqa: E402
import lefcuts  # noqa: E402
import psc12  # noqa: E402
import psc4  # noqa: E402
import psc_x1  # noqa: E402
import setflt  # noqa: E402
import srcap  # noqa: E402
from rowcell import Rules  # noqa: E402

BUILDERS = {
    "psc_x1": psc_x1.build,
    "psc4_x1": psc4.build,
    "psc12_array": psc12.build,
    "dly2_x1": dly.build,
    "setflt_s_x1": lambda: setflt.build("setflt_s_x1"),
    "setflt_m_x1": setflt.build,
    "srcap_x1": srcap.build,
}
WITH_VIAS = ("psc4_x1", "psc12_array")
WITHOUT_VIAS = ("psc_x1", "dly2_x1", "setflt_s_x1", "setflt_m_x1", "srcap_x1")
CUT_RECT = re.compile(r"^\s+RECT (\S+) (\S+) (\S+) (\S+) ;$")


@pytest.fixture(scope="module")
def rules():
    return Rules()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cuts")
    return {name: build().write(folder / f"{name}.gds") for name, build in BUILDERS.items()}


def committed(name):
    return ROOT / "lef" / f"{name}.lef"


def obstruction_cut_lines(text, via):
    """indices of the RECT lines under LAYER via inside the OBS block"""
    lines = text.splitlines()
    start = lines.index("  OBS")
    found, current = [], None
    for index in range(start, len(lines)):
        layer = re.match(r"^\s+LAYER (\S+) ;$", lines[index])
        if layer:
            current = layer.group(1)
        elif current == via and CUT_RECT.match(lines[index]):
            found.append(index)
    return lines, found


# committed LEF against the drawn cuts

@pytest.mark.parametrize("name", WITH_VIAS)
def test_every_cut_lies_under_the_lef(drawn, rules, name):
    counts = lefcuts.count_cuts(drawn[name], name, rules)
    assert counts["Via1"] > 0
    assert lefcuts.uncovered_cuts(drawn[name], committed(name), name, rules) == []


def test_psc12_obstructs_every_cut_layer(drawn, rules):
    counts = lefcuts.count_cuts(drawn["psc12_array"], "psc12_array", rules)
    assert all(counts[via] > 0 for via in lefcuts.CUT_LAYERS)
    text = committed("psc12_array").read_text()
    for via in lefcuts.CUT_LAYERS:
        _, lines = obstruction_cut_lines(text, via)
        assert len(lines) == counts[via], via


@pytest.mark.parametrize("name", WITHOUT_VIAS)
def test_cells_without_vias_have_no_cut_in_their_lef(drawn, rules, name):
    assert sum(lefcuts.count_cuts(drawn[name], name, rules).values()) == 0
    assert "LAYER Via" not in committed(name).read_text()
    assert lefcuts.uncovered_cuts(drawn[name], committed(name), name, rules) == []


# planted cases on copies of the committed LEF

@pytest.mark.parametrize("name, via", [("psc4_x1", "Via1"), ("psc12_array", "Via1"), ("psc12_array", "Via2"),
                                       ("psc12_array", "Via3")])
def test_a_cut_left_out_of_the_lef_is_found(drawn, rules, tmp_path, name, via):
    lines, found = obstruction_cut_lines(committed(name).read_text(), via)
    left_out = lines.pop(found[0])
    copy = tmp_path / f"{name}.lef"
    copy.write_text("\n".join(lines) + "\n")
    box = tuple(float(value) for value in CUT_RECT.match(left_out).groups())
    assert lefcuts.uncovered_cuts(drawn[name], copy, name, rules) == [(via, box)]


@pytest.mark.parametrize("shift, covered", [(0.0, True), (0.005, False), (-0.005, False)])
def test_a_cut_one_grid_step_off_its_obstruction_is_found(drawn, rules, tmp_path, shift, covered):
    lines, found = obstruction_cut_lines(committed("psc4_x1").read_text(), "Via1")
    values = [float(value) for value in CUT_RECT.match(lines[found[0]]).groups()]
    moved = [round(values[0] + shift, 3), values[1], round(values[2] + shift, 3), values[3]]
    lines[found[0]] = "      RECT {} {} {} {} ;".format(*(lef.number(value) for value in moved))
    copy = tmp_path / "psc4_x1.lef"
    copy.write_text("\n".join(lines) + "\n")
    assert (lefcuts.uncovered_cuts(drawn["psc4_x1"], copy, "psc4_x1", rules) == []) == covered


def test_a_cut_under_a_pin_of_its_own_layer_is_covered(drawn, rules, tmp_path):
    lines, found = obstruction_cut_lines(committed("psc4_x1").read_text(), "Via1")
    moved = lines.pop(found[0])
    port = lines.index("    PORT")
    lines[port + 1:port + 1] = ["      LAYER Via1 ;", moved.replace("      RECT", "        RECT")]
    copy = tmp_path / "psc4_x1.lef"
    copy.write_text("\n".join(lines) + "\n")
    assert lefcuts.uncovered_cuts(drawn["psc4_x1"], copy, "psc4_x1", rules) == []


def test_a_cut_under_metal_only_is_found(drawn, rules, tmp_path):
    text = committed("psc4_x1").read_text()
    copy = tmp_path / "psc4_x1.lef"
    copy.write_text(text.replace("    LAYER Via1 ;", "    LAYER Metal2 ;"))
    assert len(lefcuts.uncovered_cuts(drawn["psc4_x1"], copy, "psc4_x1", rules)) == 8


# a missing or garbled LEF fails

@pytest.mark.parametrize("name", ["psc4_x1", "psc_x1"])
def test_a_missing_lef_fails(drawn, rules, tmp_path, name):
    with pytest.raises(compare.CompareError, match="cannot read"):
        lefcuts.uncovered_cuts(drawn[name], tmp_path / "absent.lef", name, rules)


def test_a_garbled_lef_of_a_cell_without_cuts_fails(drawn, rules, tmp_path):
    copy = tmp_path / "psc_x1.lef"
    text = committed("psc_x1").read_text()
    copy.write_text(text[:text.index("  OBS")])
    with pytest.raises(compare.CompareError, match="no END"):
        lefcuts.uncovered_cuts(drawn["psc_x1"], copy, "psc_x1", rules)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:text.index("  OBS")], "no END"),
    (lambda text: re.sub(r"RECT (\S+) (\S+) (\S+) (\S+) ;", r"RECT \1 \2 \3 ;", text, count=1), "cannot parse"),
    (lambda text: re.sub(r"RECT (\S+) ", r"RECT x\1 ", text, count=1), "expected a number"),
    (lambda text: text.replace("    LAYER Via1 ;", "    LAYER Via1 ;\n      POLYGON 0 0 1 0 1 1 ;"), "POLYGON"),
    (lambda text: text.replace("MACRO psc4_x1", "MACRO nokit_x1").replace("END psc4_x1", "END nokit_x1"),
     "0 macros named psc4_x1"),
    (lambda text: re.sub(r"    PORT\n.*?    END\n", "", text, count=1, flags=re.S), "has no PORT"),
])
def test_a_garbled_lef_fails(drawn, rules, tmp_path, edit, message):
    copy = tmp_path / "psc4_x1.lef"
    copy.write_text(edit(committed("psc4_x1").read_text()))
    with pytest.raises(compare.CompareError, match=message):
        lefcuts.uncovered_cuts(drawn["psc4_x1"], copy, "psc4_x1", rules)


def test_the_command_fails_on_an_uncovered_cut(drawn, tmp_path, capsys):
    lines, found = obstruction_cut_lines(committed("psc4_x1").read_text(), "Via1")
    del lines[found[-1]]
    copy = tmp_path / "psc4_x1.lef"
    copy.write_text("\n".join(lines) + "\n")
    assert lefcuts.main([str(drawn["psc4_x1"]), str(copy), "psc4_x1"]) == 1
    assert "8 cuts, 1 uncovered" in capsys.readouterr().out
    assert lefcuts.main([str(drawn["psc4_x1"]), str(committed("psc4_x1")), "psc4_x1"]) == 0


# a row cell's view: pins on Metal1 only, straps as obstructions

def test_row_cell_straps_are_obstructions(drawn, rules):
    view = lef.abstract(drawn["psc4_x1"], ROOT / "cells" / "psc4_x1.cdl", "psc4_x1", rules)
    assert {net: sorted(layers) for net, layers in view["pins"].items()} == {
        "X": ["Metal1"], "A": ["Metal1"], "VDD": ["Metal1"], "VSS": ["Metal1"]}
    assert sorted(view["joined"]["X"]) == ["Metal1", "Metal2"]
    strap = db.Region()
    for box in view["joined"]["X"]["Metal2"] + view["joined"]["A"]["Metal2"]:
        strap.insert(box)
    obstruction = db.Region()
    for box in view["obstruction"]["Metal2"]:
        obstruction.insert(box)
    assert not strap.is_empty() and (strap - obstruction).is_empty()


def test_committed_row_cells_offer_metal1_pins_only():
    for path in sorted((ROOT / "lef").glob("*.lef")):
        text = path.read_text()
        if "CLASS CORE" not in text:
            continue
        for pin in re.findall(r"(?ms)^  PIN \S+$(.*?)^  END \S+$", text):
            assert set(re.findall(r"LAYER (\S+) ;", pin)) == {"Metal1"}, path.name


# the macro's view: pins above Metal1, Metal1 obstructed whole

def test_block_pins_lie_above_metal1(drawn, rules):
    view = lef.abstract(drawn["psc12_array"], ROOT / "cells" / "psc12_array.cdl", "psc12_array", rules, block=True)
    assert {net: sorted(layers) for net, layers in view["pins"].items()} == {
        "X": ["Metal2"], "A": ["Metal2"], "VDD": ["Metal2", "Metal3", "Metal4"],
        "VSS": ["Metal2", "Metal3", "Metal4"]}
    whole = view["obstruction"]["Metal1"]
    assert len(whole) == 1
    assert (whole[0].width() * view["dbu"], whole[0].height() * view["dbu"]) == pytest.approx(
        (view["width"], view["height"]))


def test_block_antenna_names_the_pin_layer(drawn, rules):
    view = lef.abstract(drawn["psc12_array"], ROOT / "cells" / "psc12_array.cdl", "psc12_array", rules, block=True)
    text = lef.write(view, rules.row["site"], "psc12_array.gds")
    assert "ANTENNAGATEAREA 8.37 LAYER Metal2 ;" in text

    # X: twelve PMOS2 drain columns of 0.19 um2, shared by two fingers, and twelve NMOS2 drains of 0.1005 um2
    assert "ANTENNADIFFAREA 3.486 LAYER Metal2 ;" in text


def test_a_block_pin_only_on_metal1_is_refused(drawn, rules):
    with pytest.raises(ValueError, match="has no shape above Metal1"):
        lef.abstract(drawn["psc_x1"], ROOT / "cells" / "psc_x1.cdl", "psc_x1", rules, block=True)
