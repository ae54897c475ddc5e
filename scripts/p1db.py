#!/usr/bin/env python3
"""make p1db: the whole-chain P1dB transient at every locked corner, and doc/p1db.rst."""

import argparse
import csv
from pathlib import Path

from sidebench import ROOT, Run, corner_rows, heading, netlists, paragraph, run_all, table

from euclna import corners

CONFIGURATION = "tb/p1db.toml"
LIMITS = "signoff/euclna.limits.toml"
LIMIT_DBM = -25.0
GOAL_DBM = -22.0
GOAL_CORNER = "fast_cold"
COMMAND = "signoff sim tb/p1db.toml p1db --corner CORNER --samples 0 -j 1"
FIGURES = [
    ("ip1db_transistors", "Input P1dB (dBm)", "{:.2f}"),
    ("p1db_gain_small", "Gain at -40 dBm (dB)", "{:.2f}"),
    ("p1db_gain_m25", "Gain at -25 dBm (dB)", "{:.2f}"),
    ("p1db_vce_max", "Vce at -25 dBm (V)", "{:.3f}"),
    ("p1db_settling", "Settling (dB)", "{:.3f}"),
]


def read_compression(run, corner):
    """[(input dBm, gain dB, vce V)] from the table that the post script leaves in the run folder."""
    path = run.out / "spec" / "p1db" / corner / "compression.csv"
    if not path.is_file():
        return None
    with path.open(newline="") as handle:
        return [(float(row["input_dbm"]), float(row["gain_db"]), float(row["vce_max_v"])) for row in csv.DictReader(handle)]


def write_document(path, locked, runs):
    lines = [".. Written by make p1db (scripts/p1db.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Input compression of the whole chain"), ""]
    lines.append(paragraph(
        "The P1dB bench (tb/p1db.sp) drives the whole chain through the bench fixture with a 24.125 GHz tone "
        "from 32 ns, as the tran bench does. The tone is held at -40 dBm and then at -30 to -10 dBm in 1 dB "
        "steps, each level for 96 periods, and the gain of each level comes from a DFT of the input and output "
        "over its last 24 periods. The input P1dB is the input level where the gain has fallen 1 dB under the "
        "gain at -40 dBm, interpolated between the two levels around it. The settling column is the largest "
        "gain change between the last 24 periods of a level and the 24 before them, which shows how far the "
        f"bias still moves within a level. Each corner is ``{COMMAND}`` with the deck's own step of 1 ps (trap). "
        f"{netlists(runs.values())}"))
    lines.append("")

    def mark(row, corner, value):
        if row == "ip1db_transistors" and value < LIMIT_DBM:
            return " miss"
        if row == "ip1db_transistors" and corner == GOAL_CORNER and value < GOAL_DBM:
            return " under goal"
        return ""

    lines.append(table(["Corner"] + [label for _, label, _ in FIGURES], corner_rows(locked, runs, FIGURES, mark)))
    lines.append(paragraph(f"The limit is {LIMIT_DBM:g} dBm at every corner, and the goal at {GOAL_CORNER} is "
                           f"{GOAL_DBM:g} dBm or better."))
    lines.append("")

    failures = [corner for corner in locked if ("ip1db_transistors", corner) not in runs[corner].values()]
    if failures:
        lines += [heading("Failed runs", "-"), ""]
        lines.append(table(["Corner", "Reason"], [[corner, runs[corner].reason()] for corner in failures]))

    lines += [heading("Compression", "-"), ""]
    lines.append(paragraph("Gain in dB at each input level. The level is the available power that the DFT of the "
                           "drive reads, 0.02 dB under the nominal one because the DFT resamples the waveform."))
    lines.append("")
    curves = {corner: read_compression(runs[corner], corner) for corner in locked}
    reference = next((curve for curve in curves.values() if curve), None)
    if reference is None:
        lines.append("No corner left a compression table.")
    else:
        rows = []
        for index, (level, _, _) in enumerate(reference):
            cells = [f"{level:.1f}"]
            for corner in locked:
                curve = curves[corner]
                cells.append(f"{curve[index][1]:.2f}" if curve and index < len(curve) else "failed")
            rows.append(cells)
        lines.append(table(["Input (dBm)"] + locked, rows))
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "p1db")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "p1db.rst")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    locked = [corner["name"] for corner in corners.load_configuration(LIMITS, ROOT)["corner"]]
    runs = {corner: Run(CONFIGURATION, ["p1db"], corner, arguments.out / corner) for corner in locked}
    if not arguments.table_only:
        seconds = run_all(list(runs.values()))
        print(f"p1db: {len(runs)} runs in {seconds / 60:.1f} min")
    write_document(arguments.doc, locked, runs)
    print(f"p1db: wrote {arguments.doc}")


if __name__ == "__main__":
    main()
