"""Post script of the S-parameter bench: gain, match and stability."""

from . import post, rf, wrdata

BAND = (24.0e9, 24.25e9)
CENTRE = 24.125e9
STABILITY_SPAN = (1e9, 60e9)

# files and vectors that tb/sparam.sp writes
RUNS = ("sparam_port1.txt", "sparam_port2.txt")
VECTORS = {"drive1": "v(drive1)", "port1": "v(rfin)", "port2": "v(rfout)", "drive2": "v(drive2)"}
TOUCHSTONE = "euclna"


def read_network(folder):
    runs, sweeps = [], []
    for file in RUNS:
        frequency, vectors = wrdata.read(folder / file, list(VECTORS.values()))
        sweeps.append(frequency)
        runs.append({key: vectors[name] for key, name in VECTORS.items()})
    if len(sweeps[0]) != len(sweeps[1]) or (sweeps[0] != sweeps[1]).any():
        raise wrdata.SimulatorOutputError(f"{RUNS[0]} and {RUNS[1]} in {folder} are not on the same frequencies")
    return rf.network(sweeps[0], runs)


def measure(folder):
    network = read_network(folder)
    network.write_touchstone(TOUCHSTONE, dir=str(folder))

    frequency, s = network.f, network.s
    return {
        "s21_db": float(rf.decibels(rf.at(frequency, s[:, 1, 0], CENTRE))),
        "s11_db": float(rf.decibels(rf.highest(frequency, abs(s[:, 0, 0]), *BAND))),
        "s22_db": float(rf.decibels(rf.highest(frequency, abs(s[:, 1, 1]), *BAND))),
        "mu_min": float(rf.lowest(frequency, rf.mu(s), *STABILITY_SPAN)),
    }


if __name__ == "__main__":
    post.main("euclna.sparam", measure)
