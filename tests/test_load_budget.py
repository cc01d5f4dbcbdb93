import json

import pytest

from bench import load_budget

NS = 1e-9


# by hand: a 1.0 ns boundary with a 0.1 ns step, a filter stated at 1.0 ns and a latch 20 ps late
# may switch from -12% to +8%, so a symmetric row holds 8%
def test_window_by_hand():
    lower, upper = load_budget.window({"nominal": (1.0 * NS, 0.1 * NS)}, 1.0 * NS, 0.02 * NS)
    assert (lower, upper) == (pytest.approx(-12.0), pytest.approx(8.0))
    assert load_budget.allowed(lower, upper) == pytest.approx(8.0)


@pytest.mark.parametrize("low, high", [(0.98, 1.02), (1.02, 0.98)])
def test_band_edges_narrow_the_window_in_either_order(low, high):
    widths = {"nominal": (1.0 * NS, 0.1 * NS), "low": (low * NS, 0.1 * NS), "high": (high * NS, 0.1 * NS)}
    lower, upper = load_budget.window(widths, 1.0 * NS, 0.02 * NS)
    assert (lower, upper) == (pytest.approx(-10.0), pytest.approx(6.0))


def test_a_boundary_without_width_is_bounded_above_only():
    # T1 at 0.3 ns below a T2 width of 0.6 ns, latch 20 ps late: up to (0.58 / 0.3 - 1) = 93.3%
    lower, upper = load_budget.window({"nominal": (None, 0.6 * NS)}, 0.3 * NS, 0.02 * NS)
    assert lower == -100.0 and upper == pytest.approx(93.333, abs=1e-3)


def test_a_missing_step_or_threshold_fails():
    with pytest.raises(ValueError, match="no width step"):
        load_budget.window({"nominal": (1.0 * NS, None)}, 1.0 * NS, 0.0)
    with pytest.raises(ValueError, match="positive"):
        load_budget.window({"nominal": (1.0 * NS, 0.1 * NS)}, 0.0, 0.0)


def boundary(width, tolerance):
    return {"width": None if width is None else width * NS, "tolerance": tolerance}


def entry(t2_high=0.61):
    loads = {"nominal": 0.60, "low": 0.59, "high": t2_high}
    found = {load: {"T1": boundary(None, None), "T2": boundary(width, 0.2), "T3": boundary(width + 0.2, 0.1),
                    "T4": boundary(2.0, 0.5)} for load, width in loads.items()}
    return {"boundaries": found["nominal"], "spread": {"low": found["low"], "high": found["high"]}}


def test_corner_budget_rows():
    stated = {"T1": 0.3 * NS, "T2": 0.6 * NS, "T3": 0.8 * NS}
    rows = load_budget.corner_budget(entry(), stated, 0.01 * NS)
    assert rows["T2"]["shift"] == pytest.approx(0.01 * NS)
    # T2: nominal 0.60 +- 0.12, low 0.59 +- 0.118, high 0.61 +- 0.122, latch 10 ps late, against 0.6 ns
    assert rows["T2"]["upper"] == pytest.approx((0.708 - 0.01) / 0.6 * 100 - 100)
    assert rows["T2"]["lower"] == pytest.approx((0.488 - 0.01) / 0.6 * 100 - 100)
    assert rows["T1"]["width"] is None and rows["T1"]["upper"] == pytest.approx((0.59 - 0.01) / 0.3 * 100 - 100)


def test_a_boundary_without_width_above_a_missing_one_fails():
    broken = entry()
    broken["spread"]["low"]["T2"] = boundary(None, None)
    with pytest.raises(ValueError, match="T1 and the boundary above it have no width under the low load"):
        load_budget.corner_budget(broken, {"T1": 0.3 * NS, "T2": 0.6 * NS, "T3": 0.8 * NS}, 0.0)


@pytest.mark.parametrize("allowed, listed", [(9.99, True), (10.0, False)])
def test_a_boundary_just_under_the_row_limit_is_listed(tmp_path, capsys, allowed, listed):
    # T3 step chosen so that the symmetric limit at the nominal load alone comes out at the given value
    step = allowed / 100 * 0.8
    data = entry()
    for found in [data["boundaries"], data["spread"]["low"], data["spread"]["high"]]:
        found["T3"] = boundary(0.8, step / 0.8)
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"corners": {"typ_1p20V_25C": data}}))
    latch = tmp_path / "latch.toml"
    latch.write_text("[typ_1p20V_25C]\nfilter_ns = 0.6\nboundary_ns = 0.6\n")
    stated = tmp_path / "thresholds.toml"
    stated.write_text('[filters]\nsetflt_m_x1 = "T2"\n[thresholds.typ_1p20V_25C]\nT1 = 0.3\nT2 = 0.6\nT3 = 0.8\n')
    load_budget.main(["--results", str(results), "--latch", str(latch), "--stated", str(stated)])
    out = capsys.readouterr().out
    assert ("T3 at typ_1p20V_25C needs a filter row" in out) == listed


@pytest.mark.parametrize("text, message", [
    ("[typ_1p20V_25C]\nfilter_ns = 0.6\n", "needs filter_ns and boundary_ns"),
    ("[typ_1p20V_25C]\nfilter_ns = 0.6\nboundary_ns = \"x\"\n", "needs filter_ns and boundary_ns"),
    ("", "no corner"),
    ("[typ\n", "latch.toml"),
])
def test_a_garbled_latch_record_fails(tmp_path, text, message):
    path = tmp_path / "latch.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        load_budget.latch_offsets(path)


def test_missing_inputs_fail(tmp_path):
    with pytest.raises(ValueError, match="latch.toml"):
        load_budget.latch_offsets(tmp_path / "latch.toml")
    with pytest.raises(ValueError, match="results.json"):
        load_budget.main(["--results", str(tmp_path / "results.json"), "--latch", str(tmp_path / "latch.toml")])


def test_a_corner_without_latch_offset_fails(tmp_path):
    results = tmp_path / "results.json"
    results.write_text(json.dumps({"corners": {"slow_1p08V_125C": entry()}}))
    latch = tmp_path / "latch.toml"
    latch.write_text("[typ_1p20V_25C]\nfilter_ns = 0.6\nboundary_ns = 0.61\n")
    with pytest.raises(ValueError, match="no latch offset at slow_1p08V_125C"):
        load_budget.main(["--results", str(results), "--latch", str(latch)])
