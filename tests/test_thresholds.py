from pathlib import Path

import pytest

from char import thresholds

ROOT = Path(__file__).resolve().parents[1]

CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C", "fast_1p32V_m40C")
TEXT = (ROOT / "char" / "thresholds.toml").read_text()


def test_every_filter_is_stated_at_every_corner():
    for cell in ("setflt_s_x1", "setflt_m_x1", "setflt_l_x1"):
        values = thresholds.per_corner(cell)
        assert sorted(values) == sorted(CORNERS)


def test_filters_rise_in_threshold_at_every_corner():
    for corner in CORNERS:
        small, middle, large = (thresholds.stated(cell, corner) for cell in ("setflt_s_x1", "setflt_m_x1", "setflt_l_x1"))
        assert small < middle < large


def test_a_cell_that_is_no_filter_is_refused():
    assert not thresholds.is_filter("dly2_x1")
    with pytest.raises(thresholds.ThresholdError, match="not a filter"):
        thresholds.per_corner("dly2_x1")


@pytest.mark.parametrize("old, new, message", [
    ("T2 = 0.621", "T2 = 0", "positive number"),
    ("T2 = 0.621", "T2 = -0.621", "positive number"),
    ("T2 = 0.621", 'T2 = "0.621"', "positive number"),
    ("T2 = 0.621", "", "states no T2"),
    ("[filters]", "[filter]", "no \\[filters\\]"),
    ("T2 = 0.621", "T2 = 0.621 0.9", "thresholds.toml"),
])
def test_garbled_thresholds_fail(tmp_path, old, new, message):
    assert old in TEXT
    path = tmp_path / "thresholds.toml"
    path.write_text(TEXT.replace(old, new, 1))
    with pytest.raises(thresholds.ThresholdError, match=message):
        thresholds.per_corner("setflt_m_x1", path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(thresholds.ThresholdError, match="absent"):
        thresholds.stated("setflt_m_x1", "typ_1p20V_25C", tmp_path / "absent.toml")


def test_unknown_corner_fails():
    with pytest.raises(thresholds.ThresholdError, match="no thresholds for corner nokit_corner"):
        thresholds.stated("setflt_m_x1", "nokit_corner")
