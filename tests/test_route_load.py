import re
from pathlib import Path

import pytest

from block import route_load

ROOT = Path(__file__).resolve().parents[1]
# .spef files are kept out of git, so the cases carry another name
CASE = ROOT / "tests" / "cases" / "route_load" / "readout_spef.txt"
DETECTOR = ROOT / "tests" / "cases" / "route_load" / "detector_spef.txt"
NETLIST = ROOT / "tests" / "cases" / "route_load" / "detector_netlist.v"
BUILT = ROOT / "build" / "block" / "readout.spef"
BUILT_NETLIST = ROOT / "build" / "block" / "readout.v"
STATED = {"gate": "sg13g2_or2_1", "pin": "A", "nominal": 0.5e-15, "low": 0.1e-15, "high": 0.9e-15}


def test_nets_driven_by_the_arrays_carry_their_totals():
    found = route_load.nets(CASE.read_text())
    assert found == {"sense[0]": pytest.approx(2.0e-15), "sense[1]": pytest.approx(3.5e-15)}


def test_femtofarad_units_are_scaled():
    text = CASE.read_text().replace("*C_UNIT 1 PF", "*C_UNIT 1 FF")
    assert route_load.nets(text)["sense[0]"] == pytest.approx(2.0e-18)


@pytest.mark.parametrize("old, new, message", [
    ("*C_UNIT 1 PF\n", "", "no \\*C_UNIT"),
    ("*C_UNIT 1 PF", "*C_UNIT 1 KF", "not FF, PF or NF"),
    ("*D_NET *31 0.0020000", "*D_NET *31 two", "not a number"),
    ("*D_NET *31 0.0020000", "*D_NET *31 -0.002", "must be positive"),
    ("*D psc12_array", "*D psc4_x1", "no net in the SPEF is driven by psc12_array"),
])
def test_a_garbled_spef_fails(old, new, message):
    with pytest.raises(ValueError, match=message):
        route_load.nets(CASE.read_text().replace(old, new))


# every driver kind and its one sink

def judged(spef=None, netlist=None, stated=STATED):
    found = route_load.spef_nets(spef if spef is not None else DETECTOR.read_text())
    return route_load.judge(found, netlist if netlist is not None else NETLIST.read_text(), stated)


def test_each_driver_kind_is_found_with_its_sink():
    found = route_load.spef_nets(DETECTOR.read_text())
    assert {name: (net["driver"], net["instance"], net["sinks"]) for name, net in found.items()} == {
        "sense[0]": ("psc12_array", "sense0", [("leaf_sense0/A", "sg13g2_or2_1", "I")]),
        "ref4_sense": ("psc4_x1", "ref_psc4", [("leaf_ref4/A", "sg13g2_or2_1", "I")]),
        "ref1_sense": ("psc_x1", "ref_psc1", [("leaf_ref1/A", "sg13g2_or2_1", "I")])}
    assert found["ref4_sense"]["capacitance"] == pytest.approx(0.3e-15)
    assert judged() == []


# just inside and just past each edge of the band, for the three nets of the case

@pytest.mark.parametrize("net, value, inside", [
    ("*D_NET *3 0.0002000", "0.0001000", True), ("*D_NET *3 0.0002000", "0.0000999", False),
    ("*D_NET *1 0.0005000", "0.0009000", True), ("*D_NET *1 0.0005000", "0.0009001", False),
    ("*D_NET *2 0.0003000", "0.0000999", False), ("*D_NET *2 0.0003000", "0.0009001", False),
])
def test_band_edges(net, value, inside):
    text = DETECTOR.read_text().replace(net, net.rsplit(" ", 1)[0] + " " + value)
    problems = judged(text)
    assert (problems == []) == inside
    if not inside:
        assert len(problems) == 1 and "outside the band of 0.1 to 0.9 fF" in problems[0]


@pytest.mark.parametrize("first, second", [("0.0000500", "0.0009500"), ("0.0009500", "0.0000500")])
def test_light_and_heavy_nets_are_both_named_in_either_order(first, second):
    text = DETECTOR.read_text().replace("*D_NET *1 0.0005000", f"*D_NET *1 {first}")
    text = text.replace("*D_NET *2 0.0003000", f"*D_NET *2 {second}")
    problems = judged(text)
    assert len(problems) == 2
    assert any("net sense[0]" in problem for problem in problems)
    assert any("net ref4_sense" in problem for problem in problems)


# a second sink on the psc4_x1 output, as in design review finding 50
def test_a_second_sink_fails():
    text = DETECTOR.read_text().replace("*I *22:A I *D sg13g2_or2_1\n",
                                        "*I *22:A I *D sg13g2_or2_1\n*I *21:B I *D sg13g2_or2_1\n")
    netlist = NETLIST.read_text().replace(".B(low0)", ".B(ref4_sense)")
    problems = judged(text, netlist)
    assert problems == ["psc4_x1 ref_psc4, net ref4_sense: drives 2 pins or ports, not one gate"]


def test_a_port_on_a_detector_net_fails():
    text = DETECTOR.read_text().replace("*I *13:X O *D psc_x1\n", "*I *13:X O *D psc_x1\n*P ref1 O\n")
    problems = judged(text)
    assert problems[0] == "psc_x1 ref_psc1, net ref1_sense: drives 2 pins or ports, not one gate"


@pytest.mark.parametrize("old, new, message", [
    ("*I *21:A I *D sg13g2_or2_1", "*I *21:A I *D sg13g2_or2_2", "not A of sg13g2_or2_1"),
    ("*I *23:A I *D sg13g2_or2_1", "*I *23:B I *D sg13g2_or2_1", "not A of sg13g2_or2_1"),
])
def test_another_gate_or_pin_fails(old, new, message):
    problems = judged(DETECTOR.read_text().replace(old, new))
    assert len(problems) == 1 and message in problems[0]


def test_a_netlist_that_joins_more_fails():
    netlist = NETLIST.read_text().replace(".B(low1)", ".B(ref1_sense)")
    problems = judged(netlist=netlist)
    assert problems == ["psc_x1 ref_psc1, net ref1_sense: the netlist joins 3 pins to it, the SPEF 2"]


def test_a_driver_missing_from_the_spef_fails():
    text = DETECTOR.read_text().replace("*I *12:X O *D psc4_x1", "*I *12:X O *D psc4_x2")
    problems = judged(text)
    assert problems == ["psc4_x1 ref_psc4: its X net is not in the SPEF"]


def test_a_net_with_two_drivers_fails():
    text = DETECTOR.read_text().replace("*I *22:A I *D sg13g2_or2_1", "*I *13:X O *D psc_x1")
    with pytest.raises(ValueError, match="2 drivers"):
        route_load.spef_nets(text)


@pytest.mark.parametrize("old, new, message", [
    (" psc4_x1 ref_psc4 (.X(ref4_sense),", " psc4_x1 (.X(ref4_sense),", "cannot read statement"),
    ("endmodule", "", "no module"),
])
def test_a_garbled_netlist_fails(old, new, message):
    netlist = NETLIST.read_text().replace(old, new)
    with pytest.raises(ValueError, match=message):
        judged(netlist=netlist)


def test_a_netlist_without_drivers_fails():
    netlist = "module readout (hit);\n output hit;\nendmodule\n"
    problems = judged(netlist=netlist)
    assert problems[0] == "the netlist holds no psc12_array, psc4_x1, psc_x1"


# the command

def run(tmp_path, *extra, spef=DETECTOR, netlist=NETLIST):
    return route_load.main(["--spef", str(spef), "--netlist", str(netlist), "--out", str(tmp_path / "out.toml"),
                            *extra])


def test_the_record_lists_every_detector_net(tmp_path):
    run(tmp_path)
    written = (tmp_path / "out.toml").read_text()
    assert written.splitlines()[0].startswith("# generated by block/route_load.py")
    assert '"ref1_sense" = { route_ff = 0.2000, driver = "psc_x1 ref_psc1", sinks = "leaf_ref1/A (sg13g2_or2_1)" }' \
        in written


def test_a_net_out_of_band_fails_the_command(tmp_path):
    spef = tmp_path / "readout_spef.txt"
    spef.write_text(DETECTOR.read_text().replace("*D_NET *1 0.0005000", "*D_NET *1 0.0012000"))
    with pytest.raises(ValueError, match="1.2000 fF of route"):
        run(tmp_path, "--judge", spef=spef)


@pytest.mark.parametrize("which", ["spef", "netlist"])
def test_a_missing_input_fails(tmp_path, which):
    paths = {"spef": DETECTOR, "netlist": NETLIST, which: tmp_path / "absent"}
    with pytest.raises(ValueError, match="missing"):
        run(tmp_path, spef=paths["spef"], netlist=paths["netlist"])


def test_a_garbled_stated_load_fails(tmp_path):
    stated = tmp_path / "detector_load.toml"
    stated.write_text('[load]\ngate = "sg13g2_or2_1"\npin = "A"\nroute_ff = 1.0\nband_ff = [0.1, 0.9]\n')
    with pytest.raises(ValueError, match="inside"):
        run(tmp_path, "--stated", str(stated))


def test_check_refuses_a_stale_file(tmp_path):
    run(tmp_path)
    run(tmp_path, "--check")
    out = tmp_path / "out.toml"
    out.write_text(out.read_text().replace("0.2000", "0.2100"))
    with pytest.raises(ValueError, match="differs"):
        run(tmp_path, "--check")


def test_committed_record_is_that_of_the_routed_block():
    # make test builds the block first, so a missing SPEF is a failure here
    route_load.main(["--spef", str(BUILT), "--netlist", str(BUILT_NETLIST), "--check"])


def test_net_total_equals_the_sum_of_its_capacitors():
    """the largest detector net of the routed block, summed from its *CAP entries as a second reading"""
    text = BUILT.read_text()
    found = route_load.spef_nets(text)
    largest = max(found, key=lambda name: found[name]["capacitance"])
    key = next(number for number, name in re.findall(r"(?m)^\*(\d+)\s+(\S+)\s*$", text)
               if name.replace("\\", "") == largest)
    body = re.search(rf"(?ms)^\*D_NET \*{key} \S+\s*$(.*?)^\*END", text).group(1)
    caps = body.split("*CAP", 1)[1].split("*RES", 1)[0]
    total = sum(float(line.split()[-1]) for line in caps.strip().splitlines())
    assert total * 1e-12 == pytest.approx(found[largest]["capacitance"], rel=1e-4)
