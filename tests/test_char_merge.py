import copy
import json
import re
from pathlib import Path

import pytest

from char import characterise, latch, liberty, spice

ROOT = Path(__file__).resolve().parents[1]

CORNER = spice.Corner("typ_1p20V_25C", "tt", 1.2, 25)
NGSPICE = "ngspice-45"


# results in the shape the characterisers return, figures made up

def buffer_case(name, grid, slews, loads):
    table = [[0.1 + 0.01 * row + 0.001 * column for column in range(len(loads))] for row in range(len(slews))]
    return {
        "cell": name, "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp,
        "slews": slews, "loads": loads, "grid": grid,
        "function": "A", "inputs": ["A"], "output": "X", "footprint": "buf",
        "arcs": {"A": {"sense": "positive_unate", **{kind: table for kind in characterise.KINDS}}},
        "capacitance": {"A": {"rise": [0.0017, 0.00171], "fall": [0.0018, 0.00182]}},
        "leakage": [{"state": {"A": 0}, "power": 3.1e-10}, {"state": {"A": 1}, "power": 4.2e-10}],
        "runs": 2,
    }


def latch_case(name):
    slews, loads, index = [0.0186, 0.0966], [0.001, 0.0234], [0.0186, 0.0966]
    table = [[0.2, 0.25], [0.22, 0.27]]
    arc = {kind: table for kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition",
                                    "rise_power", "fall_power")}
    return {
        "cell": name, "kind": "latch", "corner": CORNER.name, "vdd": CORNER.vdd, "temp": CORNER.temp,
        "slews": slews, "loads": loads, "grid": "latch", "constraint_slews": index,
        "set": "S", "clear": "RESET_B", "output": "Q", "inputs": ["S", "RESET_B"], "footprint": "srcap",
        "arcs": {"preset_set": arc, "clear": arc, "preset_clear": arc},
        "input_power": {pin: {"rise_power": [0.001, 0.0012], "fall_power": [0.0009, 0.001]}
                        for pin in ("S", "RESET_B")},
        "capacitance": {pin: {"rise": [0.0021], "fall": [0.0022]} for pin in ("S", "RESET_B")},
        "constraints": {"recovery": [[0.05, 0.06], [0.055, 0.065]], "removal": [[-0.03, -0.02], [-0.025, -0.015]],
                        "pulse_set": [0.08, 0.09], "pulse_clear": [0.07, 0.075]},
        "least": [],
        "leakage": [{"state": {"S": level, "RESET_B": 1}, "power": 5e-10 + level * 1e-11} for level in (0, 1)],
        "runs": 9,
    }


RESULTS = {
    "buf_case": buffer_case("buf_case", "case", [0.0966], [0.0234]),
    "wide_case": buffer_case("wide_case", "wide", [0.0186, 0.0966, 0.174], [0.001, 0.0234]),
    "latch_case": latch_case("latch_case"),
}
SIZES = {"buf_case": (4.32, 3.78), "wide_case": (2.4, 3.78), "latch_case": (4.8, 3.78)}


@pytest.fixture
def jobs(tmp_path, monkeypatch):
    """run the one-cell job of each case with the characterisers replaced by the cases"""
    def fake(cell, corner, netlist, folder, kit):
        return copy.deepcopy(RESULTS[cell["name"]])

    monkeypatch.setattr(characterise, "characterise", fake)
    monkeypatch.setattr(latch, "characterise", fake)
    lef = tmp_path / "lef"
    lef.mkdir()
    for name, (width, height) in SIZES.items():
        (lef / f"{name}.lef").write_text(f"MACRO {name}\n  SIZE {width} BY {height} ;\nEND {name}\n")
    config = {name: {"name": name, "kind": case.get("kind", "combinational")} for name, case in RESULTS.items()}
    work = tmp_path / "char"
    for name in RESULTS:
        characterise.characterise_cell(name, config, CORNER, tmp_path / "extracted", lef, work, None, NGSPICE)
    return work


def single_process_text(path, names):
    """the Liberty file as the one process per corner wrote it, from the same results"""
    results = []
    for name in names:
        result = copy.deepcopy(RESULTS[name])
        result["area"] = characterise.lef_area(path.parent / "lef" / f"{name}.lef", name)
        results.append(result)
    liberty.write(path, CORNER, results, NGSPICE)
    return path.read_text()


def cell_order(text):
    return re.findall(r"(?m)^  cell \((\w+)\) \{$", text)


def edit_result(work, name, change):
    path = characterise.result_path(work, CORNER.name, name)
    result = json.loads(path.read_text())
    change(result)
    path.write_text(json.dumps(result, indent=1))


# merge

def test_merge_writes_the_single_process_text(jobs, tmp_path):
    names = ["buf_case", "latch_case", "wide_case"]
    merged = tmp_path / "merged.lib"
    characterise.merge(jobs, CORNER, names, merged)
    assert merged.read_bytes() == single_process_text(tmp_path / "single.lib", names).encode()
    assert not (tmp_path / "merged.lib.part").exists()


@pytest.mark.parametrize("names", [["buf_case", "wide_case", "latch_case"], ["latch_case", "wide_case", "buf_case"]])
def test_cells_follow_the_list_in_both_orders(jobs, tmp_path, names):
    merged = tmp_path / "merged.lib"
    characterise.merge(jobs, CORNER, names, merged)
    assert cell_order(merged.read_text()) == names


def test_merge_from_the_command_line(jobs, tmp_path):
    merged = tmp_path / "lib" / "psmon_typ_1p20V_25C.lib"
    characterise.main(["merge", CORNER.name, str(merged), "--cells", "wide_case", "buf_case",
                       "--work", str(jobs), "--limits", str(ROOT / "signoff" / "psmon.limits.toml")])
    assert cell_order(merged.read_text()) == ["wide_case", "buf_case"]


def truncate(path):
    path.write_text(path.read_text()[:-40])


def leave_part(path):
    path.rename(path.with_name(path.name + ".part"))


@pytest.mark.parametrize("spoil, problem", [
    (lambda path: path.unlink(), "no result"),
    (leave_part, "no result"),
    (truncate, "not readable JSON"),
    (lambda path: path.write_text("[]"), "not a result object"),
    (lambda path: path.write_bytes(b"\xff\xfe"), "not readable JSON"),
])
def test_missing_or_garbled_result_fails(jobs, tmp_path, spoil, problem):
    spoil(characterise.result_path(jobs, CORNER.name, "wide_case"))
    merged = tmp_path / "merged.lib"
    with pytest.raises(ValueError, match=problem):
        characterise.merge(jobs, CORNER, ["buf_case", "wide_case"], merged)
    assert not merged.exists()


@pytest.mark.parametrize("change, problem", [
    (lambda result: result.update(corner="slow_1p08V_125C", vdd=1.08, temp=125.0), "corner"),
    (lambda result: result.update(vdd=1.08), "corner"),
    (lambda result: result.update(temp=26.0), "corner"),
    (lambda result: result.update(cell="buf_case"), "cell"),
    (lambda result: result.pop("area"), "lacks"),
    (lambda result: result.pop("ngspice"), "lacks"),
    (lambda result: result.update(kind="nokit"), "kind"),
    (lambda result: result.update(ngspice="ngspice-44"), "versions"),
])
def test_result_of_another_corner_or_cell_fails(jobs, tmp_path, change, problem):
    edit_result(jobs, "wide_case", change)
    merged = tmp_path / "merged.lib"
    with pytest.raises(ValueError, match=problem):
        characterise.merge(jobs, CORNER, ["buf_case", "wide_case"], merged)
    assert not merged.exists()


def test_result_of_another_cell_fails_in_both_orders(jobs, tmp_path):
    wide = characterise.result_path(jobs, CORNER.name, "wide_case")
    buffer = characterise.result_path(jobs, CORNER.name, "buf_case")
    first, second = wide.read_text(), buffer.read_text()
    wide.write_text(second)
    buffer.write_text(first)
    for names in (["buf_case", "wide_case"], ["wide_case", "buf_case"]):
        with pytest.raises(ValueError, match="result of cell"):
            characterise.merge(jobs, CORNER, names, tmp_path / "merged.lib")


def test_cell_named_twice_or_no_cell_fails(jobs, tmp_path):
    with pytest.raises(ValueError, match="more than once"):
        characterise.merge(jobs, CORNER, ["buf_case", "wide_case", "buf_case"], tmp_path / "merged.lib")
    with pytest.raises(ValueError, match="no cells"):
        characterise.merge(jobs, CORNER, [], tmp_path / "merged.lib")


# one-cell job

def test_job_writes_area_and_version(jobs):
    path = characterise.result_path(jobs, CORNER.name, "wide_case")
    result = json.loads(path.read_text())
    assert result["area"] == pytest.approx(9.072)
    assert result["ngspice"] == NGSPICE
    assert not path.with_name("result.json.part").exists()


def test_failed_job_leaves_no_result(jobs, tmp_path, monkeypatch):
    path = characterise.result_path(jobs, CORNER.name, "buf_case")
    assert path.is_file()

    def broken(cell, corner, netlist, folder, kit):
        raise ValueError("ngspice stopped")

    monkeypatch.setattr(characterise, "characterise", broken)
    config = {"buf_case": {"name": "buf_case"}}
    with pytest.raises(ValueError, match="ngspice stopped"):
        characterise.characterise_cell("buf_case", config, CORNER, tmp_path, tmp_path / "lef", jobs, None, NGSPICE)
    assert not path.exists()
    with pytest.raises(ValueError, match="no result"):
        characterise.merge(jobs, CORNER, ["buf_case"], tmp_path / "merged.lib")


def test_job_of_an_unknown_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="nokit_cell"):
        characterise.characterise_cell("nokit_cell", {}, CORNER, tmp_path, tmp_path, tmp_path, None, NGSPICE)
