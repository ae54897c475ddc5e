#!/usr/bin/env python3
"""Results table and datasheet curves from the benches that `signoff sim` ran at one corner."""

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from euclna import rf, wrdata  # noqa: E402

BENCHES = ("sparam", "noise", "tran")
BAND = (24.0e9, 24.25e9)
PLOT_NOTE = "schematic, {corner}; made by make from signoff sim"


def read_rows(sims, corner):
    rows = []
    for bench in BENCHES:
        table = sims / f"euclna.sim.{bench}" / "spec" / "values.csv"
        if not table.is_file():
            raise SystemExit(f"results: {table} is missing; run signoff sim signoff/euclna.toml {bench} --corner {corner}")
        with table.open() as handle:
            for row in csv.DictReader(handle):
                if row["where"] == corner:
                    rows.append((bench, row))
    if not rows:
        raise SystemExit(f"results: the benches printed no row at {corner}")
    return rows


def print_table(rows, corner):
    print(f"euclna at {corner}, schematic (signoff sim signoff/euclna.toml BENCH --corner {corner})")
    print(f"{'row':16s} {'value':>10s}  unit  netlist")
    for bench, row in rows:
        print(f"{row['row']:16s} {float(row['value']):10.3f}  {row['unit']:4s}  {row['netlist']}")


def mark_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
    axes.grid(alpha=0.3)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def plot_sparameters(run, corner, output):
    network = skrf.Network(str(run / "euclna.s2p"))
    frequency = network.f / 1e9
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2), dpi=100)
    for (row, column), name in {(1, 0): "S21", (0, 0): "S11", (1, 1): "S22"}.items():
        left.plot(frequency, rf.decibels(network.s[:, row, column]), label=name)
    mark_band(left)
    left.set(xlabel="frequency (GHz)", ylabel="dB", ylim=(-40, 30))
    left.legend(loc="lower right")

    right.plot(frequency, rf.mu(network.s), color="C3")
    right.axhline(1.0, color="k", lw=0.8)
    right.set(xlabel="frequency (GHz)", ylabel="mu", ylim=(0, 5))
    right.grid(alpha=0.3)
    figure.suptitle(f"euclna S-parameters and stability ({PLOT_NOTE.format(corner=corner)})", fontsize=9)
    save(figure, output)


def plot_noise(run, corner, output):
    frequency, vectors = wrdata.read(run / "noise.txt", ["inoise_spectrum"], complex_values=False)
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axes.plot(frequency / 1e9, rf.noise_figure_db(vectors["inoise_spectrum"]))
    mark_band(axes)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 4))
    axes.set_title(f"euclna noise figure ({PLOT_NOTE.format(corner=corner)})", fontsize=8)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sims", type=Path, default=Path("build/signoff"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--plots", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    rows = read_rows(arguments.sims, arguments.corner)
    print_table(rows, arguments.corner)

    runs = {bench: arguments.sims / f"euclna.sim.{bench}" / "spec" / bench / arguments.corner for bench in BENCHES}
    plot_sparameters(runs["sparam"], arguments.corner, arguments.plots / f"sparam_{arguments.corner}.png")
    plot_noise(runs["noise"], arguments.corner, arguments.plots / f"nf_{arguments.corner}.png")


if __name__ == "__main__":
    main()
