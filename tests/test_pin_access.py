import os
import pathlib
import shutil
import stat
import subprocess
from fractions import Fraction

import pytest

from block import pin_access

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "pin_access"
SITE = Fraction("0.48")
ROW = Fraction("3.78")
PLATFORM = {"Metal1": (Fraction("0.48"), Fraction("0.48")), "Metal2": (Fraction("0.42"), Fraction("0.42")),
            "Metal3": (Fraction("0.48"), Fraction("0.48"))}
TECH_LEF = {"Metal1": (Fraction("0.42"), Fraction("0.42")), "Metal2": (Fraction("0.48"), Fraction("0.48")),
            "Metal3": (Fraction("0.42"), Fraction("0.42"))}
# the cells of the logs in tests/cases/pin_access, in the order that row_cells gives them
LOGGED = [("dly1_x1", Fraction("3.84")), ("psc4_x1", Fraction("24.96"))]


def flow():
    assert shutil.which("openroad"), "openroad is not on PATH"
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME is not set"
    return pathlib.Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"


def logged_plan():
    return pin_access.plan(LOGGED, SITE, ROW, 7, 8)[0]


# phase counts, by hand: 0.48 / 0.42 = 8 / 7, 3.78 / 0.48 = 63 / 8, 3.78 / 0.42 = 9
def test_period_by_hand():
    assert pin_access.period(SITE, Fraction("0.42")) == 7
    assert pin_access.period(ROW, Fraction("0.48")) == 8
    assert pin_access.period(ROW, Fraction("0.42")) == 1
    assert pin_access.period(SITE, Fraction("0.48")) == 1


def test_period_rejects_zero_pitch():
    with pytest.raises(ValueError):
        pin_access.period(SITE, Fraction(0))


def test_phase_counts_of_both_track_sets():
    assert pin_access.phase_counts({"platform": PLATFORM}, SITE, ROW) == (7, 8)
    assert pin_access.phase_counts({"tech_lef": TECH_LEF}, SITE, ROW) == (7, 8)
    aligned = {name: (Fraction("0.48"), Fraction("0.42")) for name in PLATFORM}
    assert pin_access.phase_counts({"aligned": aligned}, SITE, ROW) == (1, 1)


def test_phase_counts_missing_layer_fails():
    with pytest.raises(ValueError, match="no Metal3"):
        pin_access.phase_counts({"platform": {"Metal1": PLATFORM["Metal1"], "Metal2": PLATFORM["Metal2"]}}, SITE, ROW)


def test_platform_track_script_read():
    tracks = pin_access.read_tracks(flow() / "make_tracks.tcl")
    for layer, pitches in PLATFORM.items():
        assert tracks[layer] == pitches


def test_tech_lef_pitches_read():
    pitches = pin_access.tech_pitches(flow() / "lef" / "sg13g2_tech.lef")
    for layer, pitch in TECH_LEF.items():
        assert pitches[layer] == pitch


@pytest.mark.parametrize("line", ["make_tracks Metal2 -x_pitch 0.42", "make_track Metal2 -x_pitch 0.42 -y_pitch 0.42",
                                  "make_tracks Metal2 -x_pitch 0.42 -y_pitch zero"])
def test_garbled_track_script_fails(tmp_path, line):
    path = tmp_path / "tracks.tcl"
    path.write_text(line + "\n")
    with pytest.raises(ValueError):
        pin_access.read_tracks(path)


def test_stride_prime_to_phases():
    assert pin_access.stride(52, 0, 7) == 52
    assert pin_access.stride(14, 0, 7) == 15
    assert pin_access.stride(13, 1, 7) == 15
    assert pin_access.stride(10, 4, 7) == 15


def test_plan_meets_every_phase_once():
    cells = [("wide", Fraction("24.96")), ("fourteen", Fraction("6.72"))]
    placements, rows = pin_access.plan(cells, SITE, ROW, 7, 8)
    assert len(placements) == 2 * 2 * 4 * 56
    groups = {}
    for place in placements:
        key = (place["cell"], place["arrangement"], place["orient"])
        phase = (place["x"] % Fraction("0.42"), place["y"] % Fraction("0.48"))
        groups.setdefault(key, []).append(phase)
    assert len(groups) == 16
    for phases in groups.values():
        assert len(phases) == 56 and len(set(phases)) == 56

    heights = sorted({y for _, y, _, _ in rows})
    assert min(b - a for a, b in zip(heights, heights[1:])) >= 3 * ROW

    rows_of = {}
    for place in placements:
        rows_of.setdefault((place["cell"], place["arrangement"], place["y"]), []).append(place["x"])
    for (cell, arrangement, _), xs in rows_of.items():
        xs.sort()
        width = Fraction("24.96") if cell == "wide" else Fraction("6.72")
        gaps = [b - a - width for a, b in zip(xs, xs[1:])]
        if arrangement == "abutted":
            assert gaps == ([0] * 6 if cell == "wide" else [SITE] * 6)
        else:
            assert min(gaps) >= 4 * SITE


def test_plan_rejects_width_off_the_sites():
    with pytest.raises(ValueError, match="whole number of sites"):
        pin_access.plan([("odd", Fraction("1.00"))], SITE, ROW, 7, 8)


def test_row_cells_are_the_core_macros():
    cells = pin_access.row_cells(ROOT / "lef")
    assert "psc12_array" not in cells
    assert {"psc_x1", "psc4_x1", "dly1_x1", "dly2_x1", "dly4_x1", "setflt_m_x1", "srcap_x1"} <= set(cells)


def test_lef_without_size_or_signal_pin_fails(tmp_path):
    path = tmp_path / "cell.lef"
    path.write_text("MACRO cell\n  CLASS CORE ;\n  PIN VDD\n    USE POWER ;\n  END VDD\nEND cell\n")
    with pytest.raises(ValueError, match="SIZE"):
        pin_access.lef_size(path)
    with pytest.raises(ValueError, match="no signal pin"):
        pin_access.signal_pins(path)


def test_judge_passing_log():
    failures, problems = pin_access.judge((CASES / "metal2_pins_tech_lef.txt").read_text(), logged_plan())
    assert failures == [] and problems == []


def test_judge_failing_log_names_the_placements():
    failures, problems = pin_access.judge((CASES / "metal2_pins_platform.txt").read_text(), logged_plan())
    codes = [code for code, _ in failures]
    assert codes.count("DRT-0087") == 8
    assert sum(code.startswith("DRT-0085") for code in codes) == 12
    assert all(place["cell"] == "psc4_x1" for _, place in failures)
    phases = {(place["x"] % Fraction("0.42"), place["y"] % Fraction("0.48"), place["orient"]) for _, place in failures}
    assert (Fraction("0.06"), Fraction("0.30"), "N") in phases
    assert (Fraction("0.12"), Fraction("0.24"), "FS") in phases
    assert problems == ["pin_access: stopped by DRT-0085"]


def test_judge_log_cut_short_fails():
    text = (CASES / "metal2_pins_tech_lef.txt").read_text()
    cut = text[:text.index("[INFO DRT-0081]")]
    failures, problems = pin_access.judge(cut, logged_plan())
    assert "the run did not reach its end" in problems
    assert any("access patterns of none" in problem for problem in problems)


def test_judge_count_short_by_one_fails():
    text = (CASES / "metal2_pins_tech_lef.txt").read_text()
    unique = text.split("Number of unique instances = ", 1)[1].split(".", 1)[0]
    short = text.replace(f"Complete {unique} unique inst patterns.", f"Complete {int(unique) - 1} unique inst patterns.")
    assert short != text
    assert pin_access.judge(short, logged_plan())[1] != []


def test_judge_unknown_or_missing_instance_fails():
    text = (CASES / "metal2_pins_tech_lef.txt").read_text()
    with pytest.raises(ValueError, match="was not placed"):
        pin_access.judge(text + "[WARNING DRT-0087] No valid pattern for unique instance u99999, master is x.\n",
                         logged_plan())
    with pytest.raises(ValueError, match="names no instance"):
        pin_access.judge(text + "[ERROR DRT-0085] Valid access pattern combination not found for \n",
                         logged_plan())


def test_judge_other_error_fails():
    text = (CASES / "metal2_pins_tech_lef.txt").read_text()
    failures, _ = pin_access.judge(text + "[ERROR ODB-0001] something else\n", logged_plan())
    assert failures == [("[ERROR ODB-0001] something else", None)]


def run_main(tmp_path, lef_dir, *extra):
    flow()
    return pin_access.main(["--lef-dir", str(lef_dir), "--out", str(tmp_path / "out"), "--threads", "4", *extra])


def report(tmp_path):
    return (tmp_path / "out" / "report.txt").read_text()


# the failing case of design review finding 52
def test_metal2_pins_fail_on_platform_tracks(tmp_path):
    lefs = tmp_path / "lef"
    lefs.mkdir()
    shutil.copy(CASES / "psc4_x1_metal2_pins.lef", lefs / "psc4_x1.lef")
    assert run_main(tmp_path, lefs) == 1
    text = report(tmp_path)
    assert "platform: fail" in text and "tech_lef: pass" in text
    assert "DRT-0087 psc4_x1 abutted N" in text


def test_boxed_pin_fails_and_its_cell_passes(tmp_path):
    lefs = tmp_path / "lef"
    lefs.mkdir()
    shutil.copy(ROOT / "lef" / "dly1_x1.lef", lefs / "dly1_x1.lef")
    assert run_main(tmp_path / "clean", lefs) == 0

    subprocess.run(["patch", "-s", "-p2", "-d", str(lefs), "-i", str(CASES / "boxed_pin.patch")], check=True)
    assert run_main(tmp_path, lefs) == 1
    text = report(tmp_path)
    assert "platform: fail" in text and "tech_lef: fail" in text
    assert "DRT-0073 pin A dly1_x1" in text


def test_missing_lef_fails(tmp_path, capsys):
    assert run_main(tmp_path, tmp_path, "--cells", "dly1_x1") == 1
    assert "missing LEF" in capsys.readouterr().err


def fake_openroad(tmp_path, body):
    path = tmp_path / "openroad"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    return str(path)


def test_run_that_stops_fails(tmp_path):
    head = CASES / "metal2_pins_tech_lef.txt"
    fake = fake_openroad(tmp_path, f"head -n 60 {head}\nexit 1\n")
    assert run_main(tmp_path, ROOT / "lef", "--cells", "dly1_x1", "--tracks", "tech_lef", "--openroad", fake) == 1
    text = report(tmp_path)
    assert "the run did not reach its end" in text and "code 1" in text


def test_run_that_hangs_fails(tmp_path):
    fake = fake_openroad(tmp_path, "sleep 30\n")
    assert run_main(tmp_path, ROOT / "lef", "--cells", "dly1_x1", "--tracks", "tech_lef", "--openroad", fake,
                    "--timeout", "1") == 1
    assert "time-out" in report(tmp_path)


def test_missing_openroad_fails(tmp_path):
    assert run_main(tmp_path, ROOT / "lef", "--cells", "dly1_x1", "--tracks", "tech_lef", "--openroad",
                    str(tmp_path / "none")) == 1
    assert "no " in report(tmp_path)
