"""Post script of the S-parameter bench: gain, match and stability."""

from . import post, rf, wrdata

BAND = (24.0e9, 24.25e9)
CENTRE = 24.125e9
STABILITY_SPAN = (1e9, 60e9)

# files and vectors that tb/sparam.sp writes
RUNS = ("sparam_port1.txt", "sparam_port2.txt")
VECTORS = {"drive1": "v(drive1)", "port1": "v(rfin)", "port2": "v(rfout)", "drive2": "v(drive2)"}
TOUCHSTONE = "euclna"


def read_networks(folder, files, columns, ports):
    """{name: two-port} from two AC runs, port 1 driven in the first file and port 2 in the second.

    columns are the vectors in each file, and ports maps each two-port's name to the vectors that
    rf.network takes as drive1, port1, port2 and drive2. One pair of runs can hold several two-ports.
    """
    runs, sweeps = {name: [] for name in ports}, []
    for file in files:
        frequency, vectors = wrdata.read(folder / file, list(columns))
        sweeps.append(frequency)
        for name, names in ports.items():
            runs[name].append({key: vectors[vector] for key, vector in names.items()})
    if len(sweeps[0]) != len(sweeps[1]) or (sweeps[0] != sweeps[1]).any():
        raise wrdata.SimulatorOutputError(f"{files[0]} and {files[1]} in {folder} are not on the same frequencies")
    return {name: rf.network(sweeps[0], pair) for name, pair in runs.items()}


def read_network(folder):
    return read_networks(folder, RUNS, VECTORS.values(), {TOUCHSTONE: VECTORS})[TOUCHSTONE]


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
