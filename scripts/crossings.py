#!/usr/bin/env python3
"""make crossings: the whole-chain and stage benches at every case of tb/crossings.toml, and doc/crossings.rst."""

import argparse
import sys
from pathlib import Path

from sidebench import ROOT, Run, heading, netlists, paragraph, run_all, table

from euclna import corners

CONFIGURATION = "tb/crossings.toml"
LIMITS = "signoff/euclna.limits.toml"
BENCHES = ("tran", "stage2", "sparam", "noise", "stage1")
SPREAD_LIMIT_DB = 4.0
MIRROR_LIMIT = 0.10
COMMAND = "signoff sim tb/crossings.toml BENCH --corner CASE --samples 0 -j 1"

# table columns: heading, signoff row, bench, format
COLUMNS = [
    ("S21 (dB)", "s21", "sparam", "{:.2f}"),
    ("NF (dB)", "nf", "noise", "{:.2f}"),
    ("S11 (dB)", "s11", "sparam", "{:.1f}"),
    ("S22 (dB)", "s22", "sparam", "{:.1f}"),
    ("mu", "mu", "sparam", "{:.3f}"),
    ("Tone (dB)", "gain", "tran", "{:.2f}"),
    ("Vce (V)", "vce_max", "tran", "{:.3f}"),
    ("Power (mW)", "power", "tran", "{:.1f}"),
    ("Ic1 (mA)", "ic1", "stage1", "{:.2f}"),
    ("Ic2 (mA)", "ic2", "stage2", "{:.2f}"),
]


def limits(configuration):
    """{row: limit} of the locked rows, with the corners a row is held at (None for every corner)."""
    found = {}
    for spec in configuration.get("spec", []):
        if spec.get("stretch") or ("min" not in spec and "max" not in spec):
            continue
        limit = {key: spec[key] for key in ("min", "max") if key in spec}
        limit["corners"] = spec.get("corners")
        found[spec["name"]] = limit
    # mu must lie above its bound, not on it
    if "mu" in found:
        found["mu"]["strict"] = True
    return found


def base_corner(name, locked):
    """The locked corner that a coil case repeats, or the case itself."""
    for corner in locked:
        if name.startswith(corner + "_coil_"):
            return corner
    return name


def collect(runs, cases):
    """{case: {row: value}} and [(case, bench, reason)] of the runs that gave no value."""
    figures = {case: {} for case in cases}
    failures = []
    for (case, bench), run in runs.items():
        values = run.values()
        wanted = [row for _, row, source, _ in COLUMNS if source == bench]
        missing = [row for row in wanted if (row, case) not in values]
        for row in wanted:
            if (row, case) in values:
                figures[case][row] = values[(row, case)]
        if missing:
            failures.append((case, bench, run.reason()))
    return figures, failures


def cell(figures, case, row, form, limit, locked, failed):
    if row not in figures[case]:
        return "failed" if failed else "none"
    value = figures[case][row]
    text = form.format(value)
    held = limit is not None and (limit["corners"] is None or base_corner(case, locked) in limit["corners"])
    return f"{text} miss" if held and corners.outside(value, limit) else text


def write_document(path, cases, conditions, locked, figures, failures, limit_rows, simulated):
    lines = [".. Written by make crossings (scripts/crossings.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Crossings"), ""]
    coil_cases = [case for case in cases if case not in locked and base_corner(case, locked) != case]
    others = len(cases) - len(locked) - len(coil_cases)
    lines.append(paragraph(
        "The whole-chain benches (sparam, noise, tran) and the stage benches (stage1, stage2) are run at "
        f"{len(cases)} cases, each with ``{COMMAND}``. {simulated} "
        f"The cases are {len(locked)} locked corners, {others} crossings of HBT and passive corners with supply "
        "and temperature, and the locked corners again with the coils' resistance following aluminium's "
        "temperature coefficient from 27 C (``_coil_tc``) and with the coils' DC resistance at R0 (``_coil_r0``). "
        "A figure past a locked limit is marked miss, and a bench that gave no value at a case reads failed."))
    lines.append("")

    lines += [heading("Cases", "-"), ""]
    rows = []
    for case in cases:
        keys = conditions[case]
        coil = []
        if keys["coil_tc"]:
            coil.append(f"tc {keys['coil_tc'] * 1e6:g} ppm/K")
        if keys["coil_rdc"] != corners.DEFAULTS["coil_rdc"]:
            coil.append(f"Rdc {keys['coil_rdc']:g} R0")
        rows.append([case, keys["process"], keys["hbt"], keys["res"], keys["cap"], f"{keys['vdd']:g}",
                     f"{keys['temp']:g}", ", ".join(coil) or "nominal"])
    lines.append(table(["Case", "Process", "HBT", "rppd", "cmim", "vcc (V)", "T (C)", "Coils"], rows))

    lines += [heading("Figures", "-"), ""]
    lines.append(paragraph(
        "S21 is at 24.125 GHz, S11 and S22 are the worst over 24.0 to 24.25 GHz, mu is the lowest from 1 to "
        "60 GHz, tone is the gain of a -40 dBm tone, Vce the highest of any HBT at a -25 dBm tone, and power "
        "the idle supply power (limit at tt only)."))
    lines.append("")
    failed = {(case, bench) for case, bench, _ in failures}
    rows = []
    for case in cases:
        row = [case]
        for _, name, bench, form in COLUMNS:
            row.append(cell(figures, case, name, form, limit_rows.get(name), locked, (case, bench) in failed))
        rows.append(row)
    lines.append(table(["Case"] + [column[0] for column in COLUMNS], rows))

    if failures:
        lines += [heading("Failed runs", "-"), ""]
        lines.append(table(["Case", "Bench", "Reason"], [[case, bench, reason] for case, bench, reason in failures]))

    s21 = {case: figures[case]["s21"] for case in cases if "s21" in figures[case]}
    lines += [heading("S21 spread", "-"), ""]
    groups = [
        ("locked corners", locked),
        ("locked corners and crossings, coils nominal or with aluminium's tc",
         [case for case in cases if conditions[case]["coil_rdc"] == corners.DEFAULTS["coil_rdc"]]),
        ("every case, coils at R0 too", cases),
    ]
    rows = []
    for label, members in groups:
        present = {case: s21[case] for case in members if case in s21}
        absent = [case for case in members if case not in s21]
        if len(present) < 2:
            rows.append([label, "none", "", "", "failed"])
            continue
        width, low, high = corners.spread(present)
        mark = " miss" if width > SPREAD_LIMIT_DB else ""
        note = f"without {', '.join(absent)}" if absent else ""
        rows.append([label, f"{width:.2f}{mark}", f"{low} ({s21[low]:.2f})", f"{high} ({s21[high]:.2f})", note])
    lines.append(table(["Cases", "Spread (dB)", "Lowest", "Highest", "Note"], rows))
    lines.append(f"The limit is {SPREAD_LIMIT_DB:g} dB.")
    lines.append("")

    lines += [heading("Causes of the spread", "-"), ""]
    lines.append(paragraph(
        "Each line compares two cases that differ in one cause only, as the change of S21 from the first case "
        "to the second. The process letter goes with the HBT corner, because the design has no MOS."))
    lines.append("")
    rows = []
    for reason, pairs in corners.split(s21, conditions).items():
        if not pairs:
            rows.append([reason, "no pair", "", ""])
            continue
        largest = max(abs(delta) for _, _, delta in pairs)
        for index, (first, second, delta) in enumerate(pairs):
            rows.append([reason if index == 0 else "", f"{first} to {second}", f"{delta:+.2f}",
                         f"{largest:.2f}" if index == 0 else ""])
    lines.append(table(["Cause", "Pair", "S21 change (dB)", "Largest (dB)"], rows))

    lines += [heading("Mirror currents against the coils' DC resistance", "-"), ""]
    lines.append(paragraph(
        "Ic1 and Ic2 must move by less than 10% when the coils' DC resistance goes from 0.3 R0 to R0."))
    lines.append("")
    rows = []
    for corner in locked:
        for name in ("ic1", "ic2"):
            nominal = figures.get(corner, {}).get(name)
            at_r0 = figures.get(f"{corner}_coil_r0", {}).get(name)
            if nominal is None or at_r0 is None:
                rows.append([corner, name.capitalize(), "failed" if nominal is None else f"{nominal:.3f}",
                             "failed" if at_r0 is None else f"{at_r0:.3f}", "none"])
                continue
            change = (at_r0 - nominal) / nominal
            mark = " miss" if abs(change) >= MIRROR_LIMIT else ""
            rows.append([corner, name.capitalize(), f"{nominal:.3f}", f"{at_r0:.3f}", f"{change * 100:+.2f}{mark}"])
    lines.append(table(["Corner", "Current", "0.3 R0 (mA)", "R0 (mA)", "Change (%)"], rows))
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--cases", help="these cases only, with commas between them")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    configuration = corners.load_configuration(CONFIGURATION, ROOT)
    locked = [corner["name"] for corner in corners.load_configuration(LIMITS, ROOT)["corner"]]
    conditions = {corner["name"]: corners.conditions(corner) for corner in configuration["corner"]}
    cases = list(conditions)
    if arguments.cases:
        cases = [case for case in arguments.cases.split(",") if case]
        unknown = set(cases) - set(conditions)
        if unknown:
            sys.exit(f"crossings: no case {', '.join(sorted(unknown))} in {CONFIGURATION}")

    runs = {(case, bench): Run(CONFIGURATION, [bench], case, arguments.out / case / bench)
            for bench in BENCHES for case in cases}
    if not arguments.table_only:
        seconds = run_all(list(runs.values()))
        print(f"crossings: {len(runs)} runs in {seconds / 60:.1f} min")

    figures, failures = collect(runs, cases)
    write_document(arguments.doc, cases, conditions, [case for case in locked if case in cases],
                   figures, failures, limits(configuration), netlists(runs.values()))
    for case, bench, reason in failures:
        print(f"crossings: {bench} gave no value at {case}: {reason}")
    print(f"crossings: wrote {arguments.doc}")


if __name__ == "__main__":
    main()
