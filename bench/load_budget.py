import argparse
import json
import pathlib
import sys
import tomllib

from char import thresholds

ROOT = pathlib.Path(__file__).resolve().parent.parent
RESULTS = ROOT / "build" / "bench" / "array_response" / "results.json"
LATCH = ROOT / "build" / "bench" / "latch_boundary" / "setflt_m_x1.toml"
BOUNDARIES = ("T1", "T2", "T3")
LOADS = ("nominal", "low", "high")
# the filter rows of the specification hold a threshold to 10%
ROW_LIMIT = 10.0


def window(widths, stated, offset):
    """the filter errors in % that keep the rung's boundary (filter threshold plus latch offset) inside
    each load's tolerance, as the least upper and greatest lower bound over the loads

    widths maps a load to (boundary width, width step to the nearest neighbouring LET bound) in s.
    A boundary without a width (T1, where LET 1 gives no hit) is bounded above only, by the width of
    the next boundary up, given as its step.
    """
    if stated <= 0:
        raise ValueError("a stated threshold must be positive")
    lower, upper = -100.0, float("inf")
    for load, (width, step) in widths.items():
        if step is None or step <= 0:
            raise ValueError(f"{load}: no width step")
        if width is None:
            upper = min(upper, ((step - offset) / stated - 1) * 100)
            continue
        lower = max(lower, ((width - step - offset) / stated - 1) * 100)
        upper = min(upper, ((width + step - offset) / stated - 1) * 100)
    return lower, upper


def allowed(lower, upper):
    """the symmetric limit that a filter row may hold, in %; negative when no limit fits"""
    return min(-lower, upper)


def corner_budget(entry, stated, offset):
    """one budget row per boundary at one corner of the array response results"""
    rows = {}
    for name in BOUNDARIES:
        if name not in stated:
            raise ValueError(f"no stated {name}")
        widths = {}
        for load in LOADS:
            found = entry["boundaries"] if load == "nominal" else entry["spread"][load]
            value = found[name]
            if value["width"] is None:
                upper = found[f"T{int(name[1:]) + 1}"]["width"]
                if upper is None:
                    raise ValueError(f"{name} and the boundary above it have no width under the {load} load")
                widths[load] = (None, upper)
            else:
                widths[load] = (value["width"], value["width"] * value["tolerance"])
        lower, upper = window(widths, stated[name], offset)
        nominal = widths["nominal"][0]
        shift = None if nominal is None else max(abs(widths[load][0] - nominal) for load in ("low", "high"))
        rows[name] = {"width": nominal, "step": None if nominal is None else widths["nominal"][1], "shift": shift,
                      "offset": offset, "lower": lower, "upper": upper, "allowed": allowed(lower, upper)}
    return rows


def latch_offsets(path):
    """latch offset in s at each corner: the rung's boundary less the filter's own threshold"""
    path = pathlib.Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    offsets = {}
    for corner, entry in data.items():
        try:
            offsets[corner] = (float(entry["boundary_ns"]) - float(entry["filter_ns"])) * 1e-9
        except (KeyError, TypeError, ValueError):
            raise ValueError(f"{path}: [{corner}] needs filter_ns and boundary_ns") from None
    if not offsets:
        raise ValueError(f"{path}: no corner")
    return offsets


def main(argv=None):
    parser = argparse.ArgumentParser(description="budget of the readout boundaries across the detector load band")
    parser.add_argument("--results", default=str(RESULTS), help="results.json of the array response bench")
    parser.add_argument("--latch", default=str(LATCH), help="the latch boundary bench's record of setflt_m_x1")
    parser.add_argument("--stated", default=str(thresholds.PATH))
    args = parser.parse_args(argv)

    path = pathlib.Path(args.results)
    try:
        results = json.loads(path.read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: {error}") from None
    offsets = latch_offsets(args.latch)
    print("corner, boundary, width_ns, step_ps, band_shift_ps, latch_offset_ps, filter_low_pct, filter_high_pct, "
          "row_limit_pct")
    tighter = []
    for corner, entry in results.get("corners", {}).items():
        if corner not in offsets:
            raise ValueError(f"{args.latch}: no latch offset at {corner}")
        table = thresholds.load(args.stated)["thresholds"].get(corner, {})
        missing = [name for name in BOUNDARIES if name not in table]
        if missing:
            raise ValueError(f"{args.stated}: {corner} states no {', '.join(missing)}")
        stated = {name: table[name] * 1e-9 for name in BOUNDARIES}
        for name, row in corner_budget(entry, stated, offsets[corner]).items():
            width = "none" if row["width"] is None else f"{row['width'] * 1e9:.4f}"
            step = "none" if row["step"] is None else f"{row['step'] * 1e12:.1f}"
            shift = "none" if row["shift"] is None else f"{row['shift'] * 1e12:.1f}"
            print(f"{corner}, {name}, {width}, {step}, {shift}, {row['offset'] * 1e12:.1f}, {row['lower']:.2f}, "
                  f"{row['upper']:.2f}, {row['allowed']:.2f}")
            if round(row["allowed"], 6) < ROW_LIMIT:
                tighter.append(f"{name} at {corner} needs a filter row of {row['allowed']:.2f}%")
    if not results.get("corners"):
        raise ValueError(f"{path}: no corners")
    for line in tighter:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except ValueError as error:
        sys.exit(f"load_budget: {error}")
