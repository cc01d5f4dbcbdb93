import math
import pathlib
import tomllib

PATH = pathlib.Path(__file__).resolve().parent / "thresholds.toml"


class ThresholdError(ValueError):
    pass


def load(path=PATH):
    try:
        data = tomllib.loads(pathlib.Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ThresholdError(f"{path}: {error}") from None
    filters, corners = data.get("filters"), data.get("thresholds")
    if not isinstance(filters, dict) or not filters:
        raise ThresholdError(f"{path}: no [filters] table")
    if not isinstance(corners, dict) or not corners:
        raise ThresholdError(f"{path}: no [thresholds.CORNER] tables")
    boundaries = data.get("boundaries", {})
    if not isinstance(boundaries, dict):
        raise ThresholdError(f"{path}: [boundaries] must hold [boundaries.CORNER] tables")
    for corner, values in list(corners.items()) + list(boundaries.items()):
        if not isinstance(values, dict):
            raise ThresholdError(f"{path}: {corner} must be a table of values")
        for name, value in values.items():
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise ThresholdError(f"{path}: {corner} {name} must be a positive number of ns, found {value!r}")
    return data


def per_corner(cell, path=PATH):
    """Stated threshold of a filter cell in ns, by corner name."""
    data = load(path)
    key = data["filters"].get(cell)
    if key is None:
        raise ThresholdError(f"{path}: {cell} is not a filter in [filters]")
    values = {}
    for corner, table in data["thresholds"].items():
        if key not in table:
            raise ThresholdError(f"{path}: corner {corner} states no {key} for {cell}")
        values[corner] = float(table[key])
    return values


def stated(cell, corner, path=PATH):
    values = per_corner(cell, path)
    if corner not in values:
        raise ThresholdError(f"{path}: no thresholds for corner {corner}")
    return values[corner]


def is_filter(cell, path=PATH):
    return cell in load(path)["filters"]


def boundary(cell, corner, path=PATH):
    """range boundary in ns at the capture latch output of a filter's rung"""
    data = load(path)
    key = data["filters"].get(cell)
    if key is None:
        raise ThresholdError(f"{path}: {cell} is not a filter in [filters]")
    table = data.get("boundaries", {}).get(corner)
    if table is None or key not in table:
        raise ThresholdError(f"{path}: corner {corner} states no boundary {key} for {cell}")
    return float(table[key])
