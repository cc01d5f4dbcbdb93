from pathlib import Path

import pytest

from bench import latch_boundary
from char import spice, thresholds

ROOT = Path(__file__).resolve().parents[1]

VDD = 1.2
EXTRACTED = ROOT / "build" / "extracted"


def record(width, final, before=0.0, step=1e-12):
    """columns of a run: A pulse of width at half VDD, Q at before until the pulse, then final"""
    first, second, third, fourth = latch_boundary.pulse_times(width)
    stop = latch_boundary.stop_time(width)
    times = [index * step for index in range(int(stop / step) + 2)]

    def pulse(moment):
        if moment <= first or moment >= fourth:
            return 0.0
        if moment < second:
            return VDD * (moment - first) / (second - first)
        if moment <= third:
            return VDD
        return VDD * (fourth - moment) / (fourth - third)

    stored = [before if moment <= latch_boundary.START else final for moment in times]
    return {"time": times, "v(a)": [pulse(moment) for moment in times], "v(q)": stored}


def test_set_latch_passes():
    width = 900e-12
    assert latch_boundary.judge(record(width, VDD), VDD, width, latch_boundary.stop_time(width)) is True


def test_clear_latch_fails():
    width = 900e-12
    assert latch_boundary.judge(record(width, 0.0), VDD, width, latch_boundary.stop_time(width)) is False


@pytest.mark.parametrize("final, expected", [(0.9 * VDD, True), (0.1 * VDD, False)])
def test_rail_bands_are_inclusive(final, expected):
    width = 900e-12
    assert latch_boundary.judge(record(width, final), VDD, width, latch_boundary.stop_time(width)) is expected


@pytest.mark.parametrize("final", [0.9 * VDD - 0.001, 0.1 * VDD + 0.001])
def test_q_between_the_bands_is_undecided(final):
    width = 900e-12
    with pytest.raises(ValueError, match="neither set nor clear"):
        latch_boundary.judge(record(width, final), VDD, width, latch_boundary.stop_time(width))


def test_latch_not_cleared_before_the_pulse_is_refused():
    width = 900e-12
    with pytest.raises(ValueError, match="not cleared"):
        latch_boundary.judge(record(width, VDD, before=0.5), VDD, width, latch_boundary.stop_time(width))


def test_pulse_of_the_wrong_width_is_refused():
    with pytest.raises(ValueError, match="wide at half VDD"):
        latch_boundary.judge(record(900e-12, VDD), VDD, 901e-12, latch_boundary.stop_time(900e-12))


def test_short_record_is_refused():
    width = 900e-12
    with pytest.raises(ValueError, match="before"):
        latch_boundary.judge(record(width, VDD), VDD, width, 2 * latch_boundary.stop_time(width))


def test_pulse_no_wider_than_its_edge_is_refused():
    with pytest.raises(ValueError, match="no wider than its"):
        latch_boundary.pulse_times(100e-12)


# a second simulation of the stated boundary

def sets_latch(width, folder):
    """one pulse from ngspice's PULSE source into the extracted rung at typical; whether Q ends high"""
    kit = spice.kit_root()
    corner = spice.load_corners(ROOT / "signoff" / "psmon.limits.toml")["typ_1p20V_25C"]
    edge = 0.0966e-9 / 0.6
    lines = spice.header("setflt_m_x1 into srcap_x1", corner, EXTRACTED / "setflt_m_x1.spice", kit)
    lines += [f".include {EXTRACTED / 'srcap_x1.spice'}",
              "xfilter s a vdd vss setflt_m_x1", "xlatch q rb s vdd vss srcap_x1",
              f"vvdd vdd 0 {VDD}", "vvss vss 0 0", f"vrb rb 0 pulse(0 {VDD} 50p 20p 20p 20n 40n)",
              f"va a 0 pulse(0 {VDD} 0.5n {edge:.6e} {edge:.6e} {width - edge:.6e} 40n)",
              ".control", "tran 2p 4n", "let last = v(q)[length(v(q)) - 1]", "print last", ".endc"]
    log = spice.run(folder, "rung", lines, kit)
    return spice.read_prints(log, ["last"])["last"] > VDD / 2


def test_stated_boundary_lies_within_two_percent_of_the_extracted_rung(tmp_path):
    for cell in ("setflt_m_x1", "srcap_x1"):
        assert (EXTRACTED / f"{cell}.spice").is_file(), f"no extracted {cell}; make extract writes it"
    stated = thresholds.boundary("setflt_m_x1", "typ_1p20V_25C") * 1e-9
    assert not sets_latch(0.98 * stated, tmp_path / "below")
    assert sets_latch(1.02 * stated, tmp_path / "above")
