"""Post script of the stability benches: lowest mu from 1 to 100 GHz and from 1 to 200 GHz and where each lies,
S21 at 24.125 GHz, and reading their sweeps over the ground inductance."""

import math
import re

import numpy as np

from . import post, rf, sparam
from .corners import ValuesError

SPAN = (1e9, 100e9)
WIDE_SPAN = (1e9, 200e9)
CENTRE = 24.125e9

# files and vectors that every tb/stability_*.sp writes
RUNS = ("stability_port1.txt", "stability_port2.txt")
VECTORS = ("drive_1", "port_1", "port_2", "drive_2")

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


def read_network(folder):
    ports = {name.replace("_", ""): name for name in VECTORS}
    return sparam.read_networks(folder, RUNS, VECTORS, {"amplifier": ports})["amplifier"]


def lowest_mu(frequency, s, low=SPAN[0], high=SPAN[1]):
    """(lowest mu, its frequency) over low to high, which the sweep must cover."""
    inside = rf.band(frequency, low, high)
    values = rf.mu(s)[inside]
    if not np.all(np.isfinite(values)):
        raise ValueError("mu is not finite at some frequency")
    index = int(np.argmin(values))
    return float(values[index]), float(np.asarray(frequency)[inside][index])


def spice_number(text):
    """A SPICE number such as 5p, 20.0 or 7.4k."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnumk]?)", text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def read_sweep(values, row, corners, parameter="lvss", fixed=None):
    """{(corner, pH): value} of one row over the swept inductance, from signoff's values.

    A where reads "CORNER NAME=VALUE ...". parameter names the inductance, and fixed maps every other parameter
    that the runs set to its value. A where with a parameter missing, extra or at another value is an error.
    """
    fixed = {name: spice_number(str(value)) for name, value in (fixed or {}).items()}
    expected = {parameter} | set(fixed)
    found = {}
    for (name, where), value in values.items():
        if name != row:
            continue
        words = where.split()
        settings = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        if not words or words[0] not in corners or len(settings) != len(words) - 1:
            raise ValuesError(f"row {row} has a value at {where!r}, which is no corner and setting")
        if set(settings) != expected:
            raise ValuesError(f"row {row} at {where!r} sets {', '.join(sorted(settings)) or 'nothing'}, "
                              f"not {', '.join(sorted(expected))}")
        try:
            numbers = {key: spice_number(text) for key, text in settings.items()}
        except ValueError as error:
            raise ValuesError(f"row {row} at {where!r}: {error}") from None
        if any(numbers[key] != fixed[key] for key in fixed):
            raise ValuesError(f"row {row} at {where!r} was not run at {fixed}")
        if not math.isfinite(value):
            raise ValuesError(f"row {row} at {where!r} is not finite")
        key = (words[0], round(numbers[parameter] * 1e12, 6))
        if key in found:
            raise ValuesError(f"row {row} has two values at {key[0]} and {key[1]:g} pH")
        found[key] = value
    return found


def largest_stable_inductance(mu, corners, inductances):
    """(safe, limit): safe is the largest inductance at which, as at every smaller one, mu lies above 1 at every
    corner, or None when the smallest already fails. limit is the (corner, inductance) that stops the climb,
    the lowest mu of the first inductance that fails, or None when none fails.

    mu maps (corner, inductance) to the lowest mu. A missing value counts as unstable, so the answer is never
    read past a run that failed, and a missing value is the limit ahead of any low one.
    """
    safe = None
    for inductance in sorted(inductances):
        keys = [(corner, float(inductance)) for corner in corners]
        missing = [key for key in keys if key not in mu or not np.isfinite(mu[key])]
        if missing:
            return safe, missing[0]
        lowest = min(keys, key=lambda key: mu[key])
        if mu[lowest] <= 1:
            return safe, lowest
        safe = inductance
    return safe, None


def worst_mu(mu, corners, inductances):
    """((corner, inductance), lowest mu) over every corner and inductance given; each must have a value."""
    keys = [(corner, float(inductance)) for corner in corners for inductance in inductances]
    missing = [key for key in keys if key not in mu]
    if missing:
        raise ValueError(f"no mu at {missing[0][0]} and {missing[0][1]:g} pH")
    for key in keys:
        if not np.isfinite(mu[key]):
            raise ValueError(f"mu at {key[0]} and {key[1]:g} pH is not finite")
    lowest = min(keys, key=lambda key: mu[key])
    return lowest, mu[lowest]


def measure(folder):
    network = read_network(folder)
    mu_min, where = lowest_mu(network.f, network.s)
    mu_wide, where_wide = lowest_mu(network.f, network.s, *WIDE_SPAN)
    s21 = rf.decibels(rf.at(network.f, network.s[:, 1, 0], CENTRE))
    return {"mu_min": mu_min, "mu_min_ghz": where / 1e9, "mu_wide": mu_wide, "mu_wide_ghz": where_wide / 1e9,
            "s21_db": float(s21)}


if __name__ == "__main__":
    post.main("euclna.stability", measure)
