#!/usr/bin/env python3
"""Results table and datasheet curves from the benches that `signoff sim` ran at one corner."""

import argparse
import csv
import re
import sys
import textwrap
from pathlib import Path, PurePath

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from euclna import rf, wrdata  # noqa: E402

BENCHES = ("sparam", "noise", "tran")
BAND = (24.0e9, 24.25e9)
CONFIGURATION = "signoff/euclna.toml"


class NetlistError(Exception):
    """A run whose netlists can't be told from what signoff wrote."""


# netlists of a run
def schematic_cells(log):
    """The cells that signoff sim ran from their schematic, and the folder of the run, from its log."""
    lines = re.findall(r"(?m)^Not a sign-off\. (.*)$", log)
    if len(lines) != 1:
        raise NetlistError(f"the log has {len(lines)} lines that begin 'Not a sign-off.', where one was expected")
    found = re.fullmatch(r"(?:Schematic of (\w+(?:, \w+)*)|Extracted netlists); runs in (\S+)", lines[0].strip())
    if not found:
        raise NetlistError(f"the log's line is not one that names the netlists: {lines[0][:120]}")
    return (found[1].split(", ") if found[1] else []), Path(found[2])


def path_cells(cells):
    """The cells that a run took from the netlists of make paths, from its cells.spice."""
    names = []
    for include in re.findall(r'(?im)^\.include\s+(.*?)\s*$', cells):
        path = PurePath(include.strip('"'))
        if path.parts[-3:-1] != ("build", "paths") or path.suffix != ".spice":
            raise NetlistError(f"the run includes {include}, which make paths did not write")
        names.append(path.stem)
    return names


def listed(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def netlist_label(schematic, extracted):
    """What a figure was simulated on, in words."""
    if both := sorted(set(schematic) & set(extracted)):
        raise NetlistError(f"{listed(both)} ran both from the schematic and from make paths")
    parts = []
    if extracted:
        parts.append(f"{listed(extracted)} extracted with drawn-path inductance")
    if schematic:
        parts.append(f"{listed(schematic)} from {'their' if len(schematic) > 1 else 'its'} schematic")
    if not parts:
        raise NetlistError("the run names no netlist")
    return "; ".join(parts)


def run_netlists(log_path, spec, run):
    """The label of one bench's run, from its log and its cells.spice; the log must be of the run in spec."""
    for path in (log_path, run / "cells.spice"):
        if not path.is_file():
            raise NetlistError(f"{path} is missing")
    try:
        schematic, folder = schematic_cells(log_path.read_text(errors="replace"))
        if folder.resolve() != spec.resolve():
            raise NetlistError(f"the log's run is in {folder}, not in {spec}")
        return netlist_label(schematic, path_cells((run / "cells.spice").read_text(errors="replace")))
    except NetlistError as error:
        raise NetlistError(f"{log_path}: {error}") from None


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


def print_table(rows, corner, labels):
    print(f"euclna at {corner} (signoff sim {CONFIGURATION} BENCH --corner {corner})")
    if len(set(labels.values())) == 1:
        print(f"netlists: {labels[BENCHES[0]]}")
    else:
        for bench, label in labels.items():
            print(f"netlists of {bench}: {label}")
    print(f"{'row':16s} {'value':>10s}  unit")
    for bench, row in rows:
        print(f"{row['row']:16s} {float(row['value']):10.3f}  {row['unit']}")


def mark_band(axes):
    axes.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.85")
    axes.grid(alpha=0.3)


def title(what, corner, label, width):
    return "\n".join([f"euclna {what} at {corner} (make, signoff sim)", *textwrap.wrap(label, width)])


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def plot_sparameters(run, corner, label, output):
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
    figure.suptitle(title("S-parameters and stability", corner, label, 110), fontsize=9)
    save(figure, output)


def plot_noise(run, corner, label, output):
    frequency, vectors = wrdata.read(run / "noise.txt", ["inoise_spectrum"], complex_values=False)
    figure, axes = plt.subplots(figsize=(4.5, 3.2), dpi=100)
    axes.plot(frequency / 1e9, rf.noise_figure_db(vectors["inoise_spectrum"]))
    mark_band(axes)
    axes.set(xlabel="frequency (GHz)", ylabel="NF (dB)", ylim=(0, 4))
    axes.set_title(title("noise figure", corner, label, 70), fontsize=7)
    save(figure, output)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--sims", type=Path, default=Path("build/signoff"))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--logs", type=Path, default=Path("build/results"), help="BENCH.log of each signoff sim")
    parser.add_argument("--plots", type=Path, default=Path("doc"))
    arguments = parser.parse_args()

    specs = {bench: arguments.sims / f"euclna.sim.{bench}" / "spec" for bench in BENCHES}
    runs = {bench: spec / bench / arguments.corner for bench, spec in specs.items()}
    try:
        labels = {bench: run_netlists(arguments.logs / f"{bench}.log", specs[bench], runs[bench]) for bench in BENCHES}
    except NetlistError as error:
        raise SystemExit(f"results: {error}")

    rows = read_rows(arguments.sims, arguments.corner)
    print_table(rows, arguments.corner, labels)

    plot_sparameters(runs["sparam"], arguments.corner, labels["sparam"], arguments.plots / f"sparam_{arguments.corner}.png")
    plot_noise(runs["noise"], arguments.corner, labels["noise"], arguments.plots / f"nf_{arguments.corner}.png")


if __name__ == "__main__":
    main()
