#!/usr/bin/env python3
"""make model: the cascade model bench at every locked corner, the datasheet's curves and doc/model.rst."""

import argparse
import csv
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from p1db import read_compression
from sidebench import ROOT, Run, corner_rows, heading, netlists, paragraph, run_all, table

from euclna import corners, model_bench

CONFIGURATION = "tb/model.toml"
P1DB_CONFIGURATION = "tb/p1db.toml"
LIMITS = "signoff/euclna.limits.toml"
COMMAND = "signoff sim tb/model.toml model --corner CORNER --samples 0 -j 1"
AGREEMENT_DB = 1.0
BAND = (24.0, 24.25)

FIGURES = [
    ("model_s21_db", "S21 (dB)", "{:.2f}"),
    ("model_s21", "S21 error (dB)", "{:.3f}"),
    ("model_nf_db", "NF (dB)", "{:.2f}"),
    ("model_nf_error_db", "NF error (dB)", "{:.3f}"),
    ("model_s11_db", "S11 (dB)", "{:.1f}"),
    ("model_s22_db", "S22 (dB)", "{:.1f}"),
    ("model_mu_min", "mu", "{:.3f}"),
    ("ip1db", "P1dB (dBm)", "{:.2f}"),
]


def read_table(run, corner, name, text=("run",)):
    """{column: array} of a table that the model bench left in its run folder, or None; empty cells are NaN."""
    path = run.out / "spec" / "model" / corner / name
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        rows = list(csv.DictReader(handle))
    return {key: np.array([row[key] for row in rows]) if key in text
            else np.array([float(row[key]) if row[key] else np.nan for row in rows]) for key in rows[0]}


def read_sweep(run, corner):
    """(input dBm, gain dB) of make p1db's table at a corner, or None."""
    rows = read_compression(run, corner)
    return None if rows is None else tuple(np.array(column) for column in list(zip(*rows))[:2])


def mark_band(axes):
    axes.axvspan(*BAND, color="0.85")
    axes.grid(alpha=0.3)


def save(figure, output):
    figure.tight_layout()
    figure.savefig(output, metadata={"Software": None})
    plt.close(figure)


def plot_band(tables, output):
    figure, grid = plt.subplots(2, 2, figsize=(8, 5.6), dpi=100, sharex=True)
    panels = [("s21_db", "S21 (dB)"), ("nf_db", "NF (dB)"), ("s11_db", "S11 (dB)"), ("s22_db", "S22 (dB)")]
    for axes, (key, label) in zip(grid.flat, panels):
        for index, (corner, band) in enumerate(tables.items()):
            if band is None:
                continue
            colour = f"C{index}"
            axes.plot(band["frequency_ghz"], band[key], color=colour, label=corner)
            axes.plot(band["frequency_ghz"][::4], band["chain_" + key][::4], "o", color=colour, markersize=3)
        mark_band(axes)
        axes.set_ylabel(label)
    for axes in grid[1]:
        axes.set_xlabel("frequency (GHz)")
    grid[0, 0].legend(fontsize=7)
    figure.suptitle("euclna: cascade model (lines) and whole chain (points), extracted stage cells; make model",
                    fontsize=9)
    save(figure, output)


def plot_mu(tables, output):
    figure, axes = plt.subplots(figsize=(6, 3.4), dpi=100)
    for index, (corner, mu) in enumerate(tables.items()):
        if mu is None:
            continue
        axes.plot(mu["frequency_ghz"], mu["mu"], color=f"C{index}", label=corner)
        axes.plot(mu["frequency_ghz"][::24], mu["chain_mu"][::24], "o", color=f"C{index}", markersize=3)
    axes.axhline(1.0, color="k", lw=0.8)
    axes.set(xlabel="frequency (GHz)", ylabel="mu", ylim=(0, 5))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("euclna stability: model (lines) and whole chain (points); make model", fontsize=9)
    save(figure, output)


def plot_compression(curves, points, sweeps, output):
    figure, axes = plt.subplots(figsize=(6, 3.8), dpi=100)
    for index, corner in enumerate(curves):
        colour = f"C{index}"
        if curves[corner] is not None:
            axes.plot(curves[corner]["input_dbm"], curves[corner]["model_gain_db"], color=colour, label=corner)
        if points[corner] is not None:
            axes.plot(points[corner]["input_dbm"], points[corner]["chain_gain_db"], "o", color=colour, markersize=3)
        if sweeps[corner] is not None:
            axes.plot(*sweeps[corner], ":", color=colour)
    axes.set(xlabel="available input power (dBm)", ylabel="gain (dB)", xlim=(-40, 0), ylim=(0, 20))
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7)
    axes.set_title("euclna compression: model (lines), its transients (points), make p1db (dotted)", fontsize=9)
    save(figure, output)


def write_document(path, locked, runs, sweeps):
    lines = [".. Written by make model (scripts/model.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Cascade model at the corners"), ""]
    lines.append(paragraph(
        "Each corner is ``" + COMMAND + "``. The model's S21, NF, S11, S22 and mu come from the two halves of the "
        "chain cut at c1, cascaded, and its P1dB from the two fitted stage curves in cascade. The error columns "
        "compare the model with the whole chain's .ac and .noise at 24.125 GHz in the same run. "
        f"{netlists(runs.values())}"))
    lines.append("")

    lines.append(table(["Corner"] + [label for _, label, _ in FIGURES], corner_rows(locked, runs, FIGURES)))

    failures = [corner for corner in locked if ("ip1db", corner) not in runs[corner].values()]
    if failures:
        lines += [heading("Failed runs", "-"), ""]
        lines.append(table(["Corner", "Reason"], [[corner, runs[corner].reason()] for corner in failures]))

    lines += [heading("P1dB of the model and of make p1db", "-"), ""]
    lines.append(paragraph(
        f"The two must agree within {AGREEMENT_DB:g} dB. make p1db steps the tone in 1 dB steps of 96 periods "
        "after a power-up, and its table is read from build/p1db. The drift columns give the largest gain change "
        "of a stage over the last 16 periods of the levels that its fit used."))
    lines.append("")
    rows = []
    for corner in locked:
        values = runs[corner].values()
        modelled = values.get(("ip1db", corner))
        swept = sweeps[corner].values().get(("ip1db_transistors", corner))
        drifts = [values.get((name, corner)) for name in ("model_stage1_drift", "model_stage2_drift")]
        if modelled is None or swept is None:
            rows.append([corner, "failed" if modelled is None else f"{modelled:.2f}",
                         "not run" if swept is None else f"{swept:.2f}", "", "", ""])
            continue
        difference = modelled - swept
        verdict = "agree" if abs(difference) <= AGREEMENT_DB else "miss"
        rows.append([corner, f"{modelled:.2f}", f"{swept:.2f}", f"{difference:+.2f} {verdict}",
                     *("" if drift is None else f"{drift:.3f}" for drift in drifts)])
    lines.append(table(["Corner", "Model (dBm)", "make p1db (dBm)", "Difference (dB)", "Stage 1 drift (dB)",
                        "Stage 2 drift (dB)"], rows))

    lines += [heading("Stage curves", "-"), ""]
    lines.append(paragraph(
        "Stage 1 maps the source EMF to the amplitude at c1 and stage 2 the amplitude at c1 to the one at rfout, "
        "each fitted with its small-signal gain held. A stage that compresses by less than 1 dB at every level "
        "is a straight line, trusted up to the largest amplitude it saw."))
    lines.append("")
    rows = []
    for corner in locked:
        curves = read_table(runs[corner], corner, model_bench.FIT_TABLE, text=("curve",))
        if curves is None:
            rows.append([corner, "failed", "", "", "", ""])
            continue
        for index, kind in enumerate(curves["curve"]):
            saturation, smoothness = curves["saturation_v"][index], curves["smoothness"][index]
            rows.append([corner if index == 0 else "", f"{index + 1}", kind, f"{curves['gain'][index]:.3f}",
                         "" if np.isnan(saturation) else f"{saturation:.3f}",
                         "" if np.isnan(smoothness) else f"{smoothness:.2f}"])
    lines.append(table(["Corner", "Stage", "Curve", "Gain", "Saturation (V)", "Smoothness"], rows))

    lines += [heading("Noise budget", "-"), ""]
    lines.append(paragraph(
        "Each part's share of F - 1 of the whole chain from 50 ohm at 24.125 GHz, from the per-device output "
        "noise of .noise in the model bench's chain run. The shares add up to the chain's F - 1. Stage 1's "
        "resistors are those inside the stage cell (bias, de-Q and snubber)."))
    lines.append("")
    budgets = {corner: read_table(runs[corner], corner, model_bench.BUDGET_TABLE, text=("part",)) for corner in locked}
    reference = next((budget for budget in budgets.values() if budget is not None), None)
    if reference is None:
        lines.append("No corner left a noise budget.")
    else:
        rows = []
        for index, part in enumerate(reference["part"]):
            rows.append([part] + ["failed" if budgets[corner] is None else f"{budgets[corner]['excess_noise_factor'][index]:.3f}"
                                  for corner in locked])
        totals = ["failed" if budgets[corner] is None else f"{budgets[corner]['excess_noise_factor'].sum():.3f}"
                  for corner in locked]
        figures = ["" if budgets[corner] is None else f"{10 * np.log10(1 + budgets[corner]['excess_noise_factor'].sum()):.2f}"
                   for corner in locked]
        rows += [["F - 1 of the chain"] + totals, ["NF of the chain (dB)"] + figures]
        lines.append(table(["Part"] + locked, rows))
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "model")
    parser.add_argument("--p1db", type=Path, default=ROOT / "build" / "p1db")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc")
    parser.add_argument("--table-only", action="store_true", help="write the document and plots from the last runs")
    arguments = parser.parse_args()

    locked = [corner["name"] for corner in corners.load_configuration(LIMITS, ROOT)["corner"]]
    runs = {corner: Run(CONFIGURATION, ["model"], corner, arguments.out / corner) for corner in locked}
    sweeps = {corner: Run(P1DB_CONFIGURATION, ["p1db"], corner, arguments.p1db / corner) for corner in locked}
    if not arguments.table_only:
        seconds = run_all(list(runs.values()))
        print(f"model: {len(runs)} runs in {seconds / 60:.1f} min")

    write_document(arguments.doc / "model.rst", locked, runs, sweeps)
    plot_band({corner: read_table(runs[corner], corner, model_bench.BAND_TABLE) for corner in locked},
              arguments.doc / "model_band.png")
    plot_mu({corner: read_table(runs[corner], corner, model_bench.STABILITY_TABLE) for corner in locked},
            arguments.doc / "model_mu.png")
    plot_compression({corner: read_table(runs[corner], corner, model_bench.CURVE_TABLE) for corner in locked},
                     {corner: read_table(runs[corner], corner, model_bench.COMPRESSION_TABLE) for corner in locked},
                     {corner: read_sweep(sweeps[corner], corner) for corner in locked},
                     arguments.doc / "model_compression.png")
    print(f"model: wrote {arguments.doc / 'model.rst'} and its three plots")


if __name__ == "__main__":
    main()
