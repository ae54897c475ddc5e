"""Figures over many corners: reading signoff's values, the worst case, the spread and its causes."""

import csv
import math
import tomllib
from itertools import combinations
from pathlib import Path

# Corner keys grouped by cause. The design has no MOS, so the process letter goes with the HBT corner.
CAUSES = {
    "HBT": ("process", "hbt"),
    "passives": ("res", "cap"),
    "supply": ("vdd",),
    "temperature": ("temp",),
    "coil temperature coefficient": ("coil_tc",),
    "coil DC resistance": ("coil_rdc",),
}

# what a corner means where it leaves a key out
DEFAULTS = {"hbt": "typ", "res": "typ", "cap": "typ", "coil_tc": 0.0, "coil_rdc": 0.3}


class ValuesError(Exception):
    """A values file of signoff that is missing or not what it writes."""


def read_values(path):
    """{(row, where): value} from signoff's spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise ValuesError(f"{path} is missing")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise ValuesError(f"{path} has no row, where and value columns")
        values = {}
        for number, record in enumerate(reader, start=2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise ValuesError(f"{path} line {number} is garbled: {record}") from None
            if not math.isfinite(value):
                raise ValuesError(f"{path} line {number} holds a value that is not finite")
            values[(record["row"], record["where"])] = value
    return values


def load_configuration(path, root=Path(".")):
    """A signoff configuration with its includes merged: tables are joined, and lists of tables added up."""
    path = Path(path)
    with (root / path).open("rb") as handle:
        document = tomllib.load(handle)
    merged = {}
    if "include" in document:
        merged = load_configuration(document.pop("include"), root)
    for key, value in document.items():
        if isinstance(value, list) and isinstance(merged.get(key), list):
            merged[key] = merged[key] + value
        elif isinstance(value, dict) and isinstance(merged.get(key), dict):
            merged[key] = merged[key] | value
        else:
            merged[key] = value
    return merged


def conditions(corner):
    """The keys of a [[corner]] table that set the simulation, with the defaults filled in."""
    keys = {"process": corner["process"], "vdd": float(corner["vdd"]), "temp": float(corner["temp"])}
    for key in ("hbt", "res", "cap"):
        keys[key] = corner.get(key, DEFAULTS[key])
    for key in ("coil_tc", "coil_rdc"):
        keys[key] = float(corner.get("params", {}).get(key, DEFAULTS[key]))
    return keys


def worst(values, sense):
    """(key, value) of the worst entry: sense 'max' takes the highest, 'min' the lowest. Ties keep the first."""
    if sense not in ("max", "min"):
        raise ValueError(f"sense must be max or min, not {sense!r}")
    items = list(values.items())
    if not items:
        raise ValueError("no values to pick the worst from")
    for key, value in items:
        if not math.isfinite(value):
            raise ValueError(f"the value of {key} is not finite")
    pick = max if sense == "max" else min
    return pick(items, key=lambda item: item[1])


def spread(values):
    """(highest - lowest, lowest key, highest key) over {key: value}; two values or more."""
    if len(values) < 2:
        raise ValueError(f"a spread needs two values or more, not {len(values)}")
    low, high = worst(values, "min"), worst(values, "max")
    return high[1] - low[1], low[0], high[0]


def figure(figures, row, cases):
    """{case: value} of one row over cases, from {case: {row: value}}; every case must hold a finite number."""
    values, missing = {}, []
    for case in cases:
        value = figures.get(case, {}).get(row)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            missing.append(case)
        else:
            values[case] = float(value)
    if missing:
        raise ValueError(f"no number for {row} at {', '.join(missing)}")
    return values


def cause(first, second):
    """The one cause that two corners differ in, None if they differ in none or in more than one."""
    differing = [name for name, keys in CAUSES.items() if any(first[key] != second[key] for key in keys)]
    return differing[0] if len(differing) == 1 else None


def split(values, corners):
    """{cause: [(first, second, second's value - first's)]} over the pairs of corners that differ in one cause only.

    values holds the figure of each corner that has one; corners the conditions() of every corner by name.
    """
    pairs = {name: [] for name in CAUSES}
    names = [name for name in corners if name in values]
    for first, second in combinations(names, 2):
        reason = cause(corners[first], corners[second])
        if reason:
            pairs[reason].append((first, second, values[second] - values[first]))
    return pairs


def flips(values, corners, keys, where=None):
    """[(first, second, second's value - first's)] over the pairs of corners that differ in every one of keys and in
    nothing else, both meeting where {key: value}."""
    keys = set(keys)
    names = [name for name in corners if name in values
             and all(corners[name][key] == wanted for key, wanted in (where or {}).items())]
    pairs = []
    for first, second in combinations(names, 2):
        differing = {key for key in corners[first] if corners[first][key] != corners[second][key]}
        if differing == keys:
            pairs.append((first, second, values[second] - values[first]))
    return pairs


def largest_change(pairs):
    """The (first, second, change) of the largest change in size; ties keep the first."""
    if not pairs:
        raise ValueError("no pair to compare")
    return max(pairs, key=lambda pair: abs(pair[2]))


def outside(value, limit):
    """True where a value lies past a limit {'min': x} and/or {'max': y}; a min is kept strictly if strict is set."""
    if not math.isfinite(value):
        return True
    if "min" in limit and (value < limit["min"] or (limit.get("strict") and value == limit["min"])):
        return True
    return "max" in limit and value > limit["max"]
