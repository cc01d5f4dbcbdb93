import pathlib

import pytest

from bench import dly_leakage
from char import libread, spice

ROOT = pathlib.Path(__file__).resolve().parent.parent
SLOW = "slow_1p08V_125C"
LIBERTY = ROOT / "lib" / f"psmon_{SLOW}.lib"
NETLIST = ROOT / "build" / "extracted" / "dly2_x1.spice"

# the device powers must add up to the Liberty state, which is the whole cell in one run
TOLERANCE = 0.01


@pytest.fixture(scope="module")
def corner():
    return spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")[SLOW]


@pytest.fixture(scope="module")
def slow_split(corner, tmp_path_factory):
    kit = spice.kit_root()
    return {level: dly_leakage.split(NETLIST, "dly2_x1", corner, {"A": level},
                                     tmp_path_factory.mktemp(f"a{level}"), kit)
            for level in (0, 1)}


@pytest.mark.parametrize("level, state", [(0, "!A"), (1, "A")])
def test_devices_add_up_to_the_liberty_state(slow_split, level, state):
    stated = libread.leakage(libread.cell(libread.read(LIBERTY), "dly2_x1"))["states"][state] * 1e-12
    total = sum(device["power"] for device in slow_split[level])
    assert total == pytest.approx(stated, rel=TOLERANCE)


def test_every_transistor_is_counted(slow_split):
    assert len(slow_split[0]) == 8
    assert all(device["power"] > 0 for device in slow_split[0])


def test_output_pmos_leads_with_a_low(slow_split):
    # with A low, X is low and the 1.12 um output PMOS stands off across the whole supply
    device = dly_leakage.largest(slow_split[0])
    assert (device["model"], device["w"], device["l"]) == ("sg13_lv_pmos", "1.12u", "0.13u")
    assert "X" in (device["nodes"]["d"], device["nodes"]["s"])


def test_no_long_nmos_leads_either_state(slow_split):
    for level in (0, 1):
        device = dly_leakage.largest(slow_split[level])
        assert not (device["model"] == "sg13_lv_nmos" and device["l"] != "0.13u")


@pytest.mark.parametrize("powers, name", [((1e-12, 2e-12), "second"), ((2e-12, 1e-12), "first")])
def test_largest_in_both_orders(powers, name):
    parts = [{"name": "first", "power": powers[0]}, {"name": "second", "power": powers[1]}]
    assert dly_leakage.largest(parts)["name"] == name


def test_largest_of_nothing_fails():
    with pytest.raises(ValueError, match="no device"):
        dly_leakage.largest([])


def test_missing_netlist_fails(tmp_path, corner):
    with pytest.raises(ValueError, match="missing"):
        dly_leakage.split(tmp_path / "dly2_x1.spice", "dly2_x1", corner, {"A": 0}, tmp_path / "run",
                          spice.kit_root())


@pytest.mark.parametrize("body, message", [
    ("R1 A X 100\n", "holds no transistor"),
    ("X0 X A VSS VSS sg13_lv_nmos w=0.74u\n", "has no w and l"),
])
def test_garbled_netlist_fails(tmp_path, corner, body, message):
    netlist = tmp_path / "dly2_x1.spice"
    netlist.write_text(f".subckt dly2_x1 X A VDD VSS\n{body}.ends dly2_x1\n")
    with pytest.raises(ValueError, match=message):
        dly_leakage.split(netlist, "dly2_x1", corner, {"A": 0}, tmp_path / "run", spice.kit_root())


def test_unknown_corner_fails(capsys):
    with pytest.raises(ValueError, match="no corner nocorner"):
        dly_leakage.main(["dly2_x1", "nocorner"])
