from pathlib import Path

import pytest

from bench import charge_budget as budget

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "charge_budget"
SPEF = ROOT / "tests" / "cases" / "route_load" / "readout_spef.txt"

VDD = 1.2


def parts(**changes):
    values = {part: 1e-15 for part in budget.PARTS}
    values.update(changes)
    return values


# netlists

def test_devices_and_capacitors_on_x_are_read():
    ports, devices, capacitors = budget.elements(CASES / "psc_x1.spice", "psc_x1")
    assert ports == ["X", "A", "VDD", "VSS"]
    kinds = budget.output_devices(devices, CASES / "psc_x1.spice", "psc_x1")
    assert [device["name"] for device in kinds["pmos2"]] == ["X3"]
    assert [device["name"] for device in kinds["nmos2"]] == ["X4"]

    # 0.2 fF to VDD and 0.1 fF to VSS; the 0.3 fF on n1 alone is not X's
    assert budget.output_wiring(capacitors) == pytest.approx(0.3e-15)


def test_the_strap_is_what_the_array_adds_to_its_cells():
    single = budget.output_wiring(budget.elements(CASES / "psc_x1.spice", "psc_x1")[2])
    array = budget.output_wiring(budget.elements(CASES / "psc4_x1.spice", "psc4_x1")[2])

    # four cells of 0.3 fF and 2.0 fF in all leave 0.8 fF of strap
    inside, strap = budget.wiring_parts(single, array, 4)
    assert inside == pytest.approx(1.2e-15)
    assert strap == pytest.approx(0.8e-15)


@pytest.mark.parametrize("array, passes", [(1.2e-15, True), (1.2e-15 * (1 - 1e-6), False)])
def test_an_array_with_less_wiring_than_its_cells_fails(array, passes):
    if passes:
        assert budget.wiring_parts(0.3e-15, array, 4)[1] == pytest.approx(0.0, abs=1e-24)
    else:
        with pytest.raises(ValueError, match="less than its 4 PSCs"):
            budget.wiring_parts(0.3e-15, array, 4)


@pytest.mark.parametrize("old, new, message", [
    ("Cw0 X VDD 0.2f", "Cw0 X VDD two", "is not a number"),
    ("Cw0 X VDD 0.2f", "Cw0 X VDD -0.2f", "positive value"),
    ("Cw0 X VDD 0.2f", "Cw0 X VDD 0.2f 3", "cannot read"),
    ("Cw0 X VDD 0.2f", "R0 X VDD 10", "cannot read"),
    ("X3 X n1 VDD VDD sg13_lv_pmos", "X3 VDD n1 VDD VDD sg13_lv_pmos", "no PMOS2 on X"),
    ("X4 X n1 VSS VSS sg13_lv_nmos", "X4 VSS n1 VSS VSS sg13_lv_nmos", "no NMOS2 on X"),
    ("X1 n1 A VSS VSS", "X1 n1 X VSS VSS", "gate on X"),
    (".ends", "", "no .ends"),
])
def test_a_garbled_netlist_fails(tmp_path, old, new, message):
    text = (CASES / "psc_x1.spice").read_text()
    assert old in text
    path = tmp_path / "psc_x1.spice"
    path.write_text(text.replace(old, new))
    with pytest.raises(ValueError, match=message):
        _, devices, _ = budget.elements(path, "psc_x1")
        budget.output_devices(devices, path, "psc_x1")


def test_a_missing_netlist_or_cell_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        budget.elements(tmp_path / "psc_x1.spice", "psc_x1")
    with pytest.raises(ValueError, match="0 subcircuits named psc4_x1"):
        budget.elements(CASES / "psc_x1.spice", "psc4_x1")


def test_an_array_missing_a_psc_fails(tmp_path):
    text = (CASES / "psc4_x1.spice").read_text()
    path = tmp_path / "psc4_x1.spice"
    path.write_text(text.replace("X20 X n1_4 VSS VSS sg13_lv_nmos w=0.15u l=4u\n", ""))
    single = tmp_path / "psc_x1.spice"
    single.write_text((CASES / "psc_x1.spice").read_text())
    found = {"psc_x1": single, "psc4_x1": path, "psc12_array": path}
    with pytest.raises(ValueError, match="3 NMOS2 channel ends on X, not a multiple of its 4 PSCs"):
        budget.wiring(found)


def test_the_probed_copy_moves_every_channel_end_on_x_to_its_probe():
    ports, text = budget.probed_copy(CASES / "psc4_x1.spice", "psc4_x1", "psc4_x1_probes")
    lines = text.splitlines()
    assert lines[0] == ".subckt psc4_x1_probes X A VDD VSS xp xn"
    assert sum(1 for line in lines if line.split()[1:2] == ["xp"]) == 4
    assert sum(1 for line in lines if line.split()[1:2] == ["xn"]) == 4
    transistors = [line for line in lines if "sg13_lv_" in line]
    assert not [line for line in transistors if " X " in f" {line} "]

    # wiring stays on X, so the probes carry the devices alone
    assert "Cw0 X VDD 1.0f" in lines


def test_the_sink_network_is_the_nmos_gated_by_n1():
    _, devices, _ = budget.elements(CASES / "psc_x1.spice", "psc_x1")
    network = budget.sink_network(devices, CASES / "psc_x1.spice", "psc_x1")
    assert [device["name"] for device in network] == ["X4"]
    with pytest.raises(ValueError, match="no NMOS2 gated by n1"):
        budget.sink_network([device for device in devices if device["name"] != "X4"], "case", "psc_x1")


# routed net

def test_the_routed_net_is_the_mean_of_the_spef_nets():
    # 2.0 and 3.5 fF
    assert budget.routed_net(spef=SPEF) == pytest.approx(2.75e-15)


def test_a_missing_or_garbled_spef_fails(tmp_path):
    with pytest.raises(ValueError, match="SPEF is missing"):
        budget.routed_net(spef=tmp_path / "readout.spef")
    garbled = tmp_path / "garbled_spef.txt"
    garbled.write_text(SPEF.read_text().replace("*D_NET *31 0.0020000", "*D_NET *31 two"))
    with pytest.raises(ValueError, match="not a number"):
        budget.routed_net(spef=garbled)


def test_the_stated_load_or_an_edge_is_taken_without_a_spef():
    loads = budget.strike.detector_load()
    assert budget.routed_net() == loads["nominal"]
    assert budget.routed_net(at="high") == loads["high"] > loads["nominal"]


def test_a_garbled_stated_load_fails(tmp_path):
    path = tmp_path / "detector_load.toml"
    path.write_text('[load]\ngate = "sg13g2_or2_1"\npin = "A"\nroute_ff = "two"\nband_ff = [0.1, 0.9]\n')
    with pytest.raises(ValueError, match="number of fF"):
        budget.routed_net(load=path)


# measurements

def write_ramp(folder, currents, end=120e-12, points=121):
    lines = ["time v(x) i(vpp) i(vpn) i(vpo)"]
    for index in range(points):
        time = end * index / (points - 1)
        lines.append(f"{time:.6e} 0.3 " + " ".join(f"{current:.6e}" for current in currents))
    (folder / "ramp.txt").write_text("\n".join(lines) + "\n")


def test_ramp_charges_are_current_times_time(tmp_path):
    # 10 uA for 120 ps is 1.2 fC
    write_ramp(tmp_path, (10e-6, 20e-6, 5e-6))
    charges = budget.ramp_charges(tmp_path)
    assert charges["pmos2_drain"] == pytest.approx(1.2e-15)
    assert charges["nmos2_drain"] == pytest.approx(2.4e-15)
    assert charges["or_input"] == pytest.approx(0.6e-15)


def test_the_second_ramp_removes_conduction():
    # 1 fC on the capacitance and 1 uA of conduction: 1.01 fC over 10 ps, 1.02 fC over 20 ps
    short = {"nmos2_drain": 1e-15 + 1e-6 * 10e-12}
    long = {"nmos2_drain": 1e-15 + 1e-6 * 20e-12}
    assert budget.extrapolated(short, long)["nmos2_drain"] == pytest.approx(1e-15)


def write_sink(folder, rows, heading="v-sweep v(dg) i(vx)"):
    (folder / "sink.txt").write_text(heading + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row)
                                                                for row in rows) + "\n")


def grid(vdd=VDD, current=lambda drain, gate: 1e-5 * drain * gate):
    return [(drain, gate, -current(drain, gate)) for gate in (1.1, 1.3, 1.5) for drain in (0.0, vdd / 2, vdd)]


def test_the_sink_table_interpolates_between_its_points(tmp_path):
    write_sink(tmp_path, grid())
    table = budget.Table.read(tmp_path / "sink.txt", VDD)

    # bilinear on 1e-5 * x * n1 is exact at the corners and the middle of a cell
    assert table(0.6, 1.3) == pytest.approx(1e-5 * 0.6 * 1.3)
    assert table(0.3, 1.2) == pytest.approx(1e-5 * 0.3 * 1.2)
    assert table(0.9, 1.4) == pytest.approx(1e-5 * 0.9 * 1.4)


@pytest.mark.parametrize("gate, passes", [(1.5, True), (1.5 + 1e-6, False), (1.1, True), (1.1 - 1e-6, False)])
def test_n1_off_the_table_fails(tmp_path, gate, passes):
    write_sink(tmp_path, grid())
    table = budget.Table.read(tmp_path / "sink.txt", VDD)
    if passes:
        assert table(0.6, gate) == pytest.approx(1e-5 * 0.6 * gate)
    else:
        with pytest.raises(ValueError, match="off the table"):
            table(0.6, gate)


def test_a_garbled_or_partial_sink_table_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no data"):
        budget.Table.read(tmp_path / "sink.txt", VDD)
    write_sink(tmp_path, grid(), heading="v(dx) v(dg) i(vx)")
    with pytest.raises(ValueError, match="columns"):
        budget.Table.read(tmp_path / "sink.txt", VDD)
    write_sink(tmp_path, grid()[:-1])
    with pytest.raises(ValueError, match="not a full grid"):
        budget.Table.read(tmp_path / "sink.txt", VDD)
    write_sink(tmp_path, grid(vdd=1.0))
    with pytest.raises(ValueError, match="not 0 to 1.2 V"):
        budget.Table.read(tmp_path / "sink.txt", VDD)
    (tmp_path / "sink.txt").write_text("v-sweep v(dg) i(vx)\n0 1.2 nan-ish\n")
    with pytest.raises(ValueError, match="not a number"):
        budget.Table.read(tmp_path / "sink.txt", VDD)


def write_peak(folder, out, n1=1.3, strike_current=1e-5, step=10e-12):
    lines = ["time v(out) v(n1hit) i(vinj)"]
    for index, value in enumerate(out):
        lines.append(f"{index * step:.6e} {value:.6e} {n1:.6e} {strike_current:.6e}")
    (folder / "peak.txt").write_text("\n".join(lines) + "\n")


def test_the_sink_runs_to_the_peak_and_the_tail_after_it(tmp_path):
    write_sink(tmp_path, grid(current=lambda drain, gate: 2e-6))
    table = budget.Table.read(tmp_path / "sink.txt", VDD)

    # X peaks at 200 ps of a 400 ps record: four stacks of 2 uA sink 1.6 fC, and 10 uA of strike
    # after the peak is 2 fC
    write_peak(tmp_path, [0.03 * index for index in range(21)] + [0.6 - 0.03 * index for index in range(1, 21)])
    figures = budget.peak_figures(tmp_path, table, 4)
    assert figures["peak_time"] == pytest.approx(200e-12)
    assert figures["nmos2_sink"] == pytest.approx(1.6e-15)
    assert figures["strike_tail"] == pytest.approx(2e-15)
    assert figures["delivered"] == pytest.approx(4e-15)


def test_a_peak_at_the_end_of_the_run_fails(tmp_path):
    write_sink(tmp_path, grid())
    table = budget.Table.read(tmp_path / "sink.txt", VDD)
    write_peak(tmp_path, [0.03 * index for index in range(21)])
    with pytest.raises(ValueError, match="still rises"):
        budget.peak_figures(tmp_path, table, 4)


# the budget against the threshold

@pytest.mark.parametrize("share, closes", [(0.10 - 1e-6, True), (0.10 + 1e-6, False),
                                           (-0.10 + 1e-6, True), (-0.10 - 1e-6, False)])
def test_the_budget_closes_within_its_share_of_the_threshold(share, closes):
    # eight parts of 1 fC against a threshold that the sum misses by the share
    threshold = 8e-15 / (1 + share)
    assert budget.budget(parts(), threshold, 20.7e-15)["closes"] is closes


@pytest.mark.parametrize("first, second", [("nmos2_drain", "strike_tail"), ("strike_tail", "nmos2_drain")])
def test_the_largest_part_is_named_in_either_order(first, second):
    verdict = budget.budget(parts(**{first: 3e-15, second: 2e-15}), 10e-15, 20.7e-15)
    assert verdict["largest"] == first
    assert verdict["without"][first] == pytest.approx(7e-15)


@pytest.mark.parametrize("threshold, parts_below", [(24.0, ["route"]), (24.0 + 2 ** -20, [])])
def test_a_part_that_alone_leaves_let1_is_listed(threshold, parts_below):
    # in charges of 1 fC: without its route of 4, a threshold of 24 falls to LET 1 at 20
    verdict = budget.budget(parts(route=4.0, or_input=2.0, strap=2.0, psc_wiring=2.0, pmos2_drain=2.0,
                                  nmos2_drain=3.0, nmos2_sink=3.0, strike_tail=3.0), threshold, 20.0)
    assert verdict["let1_parts"] == parts_below


def test_a_budget_without_a_part_or_a_threshold_fails():
    incomplete = parts()
    del incomplete["strap"]
    with pytest.raises(ValueError, match="lacks strap"):
        budget.budget(incomplete, 10e-15, 20.7e-15)
    with pytest.raises(ValueError, match="no threshold"):
        budget.budget(parts(), None, 20.7e-15)


def test_numbers_take_spice_suffixes():
    assert budget.value("0.408p", "case") == pytest.approx(0.408e-12)
    assert budget.value("2.5e-15", "case") == pytest.approx(2.5e-15)
    assert budget.value("1.2fF", "case") == pytest.approx(1.2e-15)
    with pytest.raises(ValueError, match="not a number"):
        budget.value("1.2x", "case")
