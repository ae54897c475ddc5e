"""Post script of the stability bench: lowest mu from 1 to 100 GHz and where it lies."""

import numpy as np

from . import post, rf, sparam

SPAN = (1e9, 100e9)

# files and vectors that tb/stability.sp and tb/stability_probe.sp write
RUNS = ("stability_port1.txt", "stability_port2.txt")
VECTORS = ("drive_1", "port_1", "port_2", "drive_2")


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


def largest_stable_inductance(mu, corners, inductances):
    """The largest inductance at which, as at every smaller one, mu lies above 1 at every corner.

    mu maps (corner, inductance) to the lowest mu. A missing value counts as unstable, so the answer is never
    read past a run that failed. None when the smallest inductance already fails.
    """
    safe = None
    for inductance in sorted(inductances):
        values = [mu.get((corner, float(inductance))) for corner in corners]
        if any(value is None or not np.isfinite(value) or value <= 1 for value in values):
            break
        safe = inductance
    return safe


def measure(folder):
    network = read_network(folder)
    mu_min, where = lowest_mu(network.f, network.s)
    return {"mu_min": mu_min, "mu_min_ghz": where / 1e9}


if __name__ == "__main__":
    post.main("euclna.stability", measure)
