#!/usr/bin/env python3
"""make crossings: the whole-chain and stage benches at every case of tb/crossings.toml, the sparam and noise benches
at every corner of tb/grid.toml, and doc/crossings.rst."""

import argparse
import re
import sys
from itertools import product
from pathlib import Path

from sidebench import ROOT, Run, heading, netlists, paragraph, run_all, table

from euclna import corners

CONFIGURATION = "tb/crossings.toml"
LIMITS = "signoff/euclna.limits.toml"
BENCHES = ("tran", "stage2", "sparam", "noise", "stage1")
SPREAD_LIMIT_DB = 4.0
MIRROR_LIMIT = 0.10
COMMAND = "signoff sim tb/crossings.toml BENCH --corner CASE --samples 0 -j 1"

# corner grid
GRID = "tb/grid.toml"
GRID_BENCHES = ("sparam", "noise")
GRID_COMMAND = "signoff sim tb/grid.toml BENCH --corner CASE --samples 0 -j 1"
GRID_PROCESS = {"wcs": "ss", "bcs": "ff"}
GRID_PASSIVES = ("wcs", "bcs")
GRID_SUPPLIES = (1.4, 1.6)
GRID_TEMPERATURES = (-40.0, 125.0)
STAGE_NETLISTS = ("build/paths/lna_stage1.spice", "build/paths/lna_stage2.spice")

# label, signoff row, sense of the pick
EXTREMES = [
    ("Lowest S21 (dB)", "s21", "min"),
    ("Highest S21 (dB)", "s21", "max"),
    ("Worst NF (dB)", "nf", "max"),
    ("Worst S11 (dB)", "s11", "max"),
    ("Worst S22 (dB)", "s22", "max"),
    ("Lowest mu", "mu", "min"),
]

# label, keys flipped, keys held at a value in both corners
GRID_CAUSES = [
    ("rppd and rsil", ("res",), None),
    ("cmim", ("cap",), None),
    ("temperature at bcs HBTs", ("temp",), {"hbt": "bcs"}),
    ("temperature at wcs HBTs", ("temp",), {"hbt": "wcs"}),
    ("HBT with process", ("process", "hbt"), None),
    ("supply", ("vdd",), None),
]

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


def grid_name(keys):
    """The name of a grid corner from its conditions: hbt_bcs_res_wcs_cap_bcs_1v4_125c, or tt_1v6_m40c at typical."""
    vdd, temp = keys["vdd"], keys["temp"]
    if round(vdd, 1) != vdd or round(temp) != temp:
        raise ValueError(f"vdd {vdd:g} V and temp {temp:g} C have no grid name")
    end = f"{vdd:.1f}".replace(".", "v") + "_" + f"{temp:.0f}".replace("-", "m") + "c"
    coils = {key: keys[key] for key in ("coil_tc", "coil_rdc")}
    if coils != {key: corners.DEFAULTS[key] for key in coils}:
        raise ValueError(f"a grid corner has nominal coils, not {coils}")
    if (keys["process"], keys["hbt"], keys["res"], keys["cap"]) == ("tt", "typ", "typ", "typ"):
        return f"tt_{end}"
    if GRID_PROCESS.get(keys["hbt"]) != keys["process"] or {keys["res"], keys["cap"]} - set(GRID_PASSIVES):
        raise ValueError(f"process {keys['process']} with hbt {keys['hbt']}, res {keys['res']} and cap "
                         f"{keys['cap']} is no grid corner")
    return f"hbt_{keys['hbt']}_res_{keys['res']}_cap_{keys['cap']}_{end}"


def grid_corners():
    """{name: conditions} of the whole grid, in the order of tb/grid.toml."""
    tables = [{"process": GRID_PROCESS[hbt], "vdd": vdd, "temp": temp, "hbt": hbt, "res": res, "cap": cap}
              for hbt, res, cap, vdd, temp in product(GRID_PROCESS, GRID_PASSIVES, GRID_PASSIVES, GRID_SUPPLIES,
                                                      GRID_TEMPERATURES)]
    tables += [{"process": "tt", "vdd": vdd, "temp": temp} for vdd, temp in product(GRID_SUPPLIES, GRID_TEMPERATURES)]
    found = {}
    for table in tables:
        keys = corners.conditions(table)
        found[grid_name(keys)] = keys
    return found


def check_grid(names, conditions):
    """Raise ValueError unless the corners listed (names, repeats and all) are exactly the grid, each named for its
    conditions."""
    problems = []
    for name in names:
        try:
            wanted = grid_name(conditions[name])
        except ValueError as error:
            problems.append(f"{name}: {error}")
            continue
        if wanted != name:
            problems.append(f"{name} should be named {wanted}")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        problems.append(f"listed twice: {', '.join(repeated)}")
    grid = grid_corners()
    extra = [name for name in names if name not in grid]
    if extra:
        problems.append(f"off the grid: {', '.join(extra)}")
    missing = [name for name in grid if name not in names]
    if missing:
        problems.append(f"missing: {', '.join(missing)}")
    if problems:
        raise ValueError("; ".join(problems))


def read_stage_netlists(run):
    """True where every corner of a run included both stage cells from build/paths."""
    found = list(run.out.glob("spec/*/*/cells.spice"))
    if not found:
        return False
    for path in found:
        included = set(re.findall(r'^\.include\s+"?([^"\s]+)"?', path.read_text(errors="replace"), re.MULTILINE))
        if not all(str(ROOT / name) in included for name in STAGE_NETLISTS):
            return False
    return True


def cell(figures, case, row, form, limit, locked, failed):
    if row not in figures[case]:
        return "failed" if failed else "none"
    value = figures[case][row]
    text = form.format(value)
    held = limit is not None and (limit["corners"] is None or base_corner(case, locked) in limit["corners"])
    return f"{text} miss" if held and corners.outside(value, limit) else text


def write_document(path, cases, conditions, locked, figures, failures, limit_rows, simulated, grid=()):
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
    lines += list(grid)
    path.write_text("\n".join(lines).rstrip() + "\n")


def extreme(figures, row, sense, members, limit, form):
    """(value, corner) cells of the worst of a row over members, or ("failed", why) where a member has no number."""
    try:
        case, value = corners.worst(corners.figure(figures, row, members), sense)
    except ValueError as error:
        return "failed", str(error)
    mark = " miss" if limit is not None and corners.outside(value, limit) else ""
    return form.format(value) + mark, case


def spread_cells(figures, members):
    """(spread, corners) cells of S21 over members, or ("failed", why)."""
    try:
        width, low, high = corners.spread(corners.figure(figures, "s21", members))
    except ValueError as error:
        return "failed", str(error)
    mark = " miss" if width > SPREAD_LIMIT_DB else ""
    return f"{width:.2f}{mark}", f"{low} to {high}"


def cause_rows(figures, members, conditions):
    """A row a cause of GRID_CAUSES: its largest change of S21 over members, with the pair and the pairs compared."""
    try:
        s21 = corners.figure(figures, "s21", members)
    except ValueError as error:
        return [[label, "failed", str(error), "", ""] for label, _, _ in GRID_CAUSES]
    rows = []
    for label, keys, where in GRID_CAUSES:
        pairs = corners.flips(s21, {case: conditions[case] for case in members}, keys, where)
        if not pairs:
            rows.append([label, "no pair", "", "", "0"])
            continue
        first, second, change = corners.largest_change(pairs)
        rows.append([label, f"{change:+.2f}", first, second, str(len(pairs))])
    return rows


def grid_section(grid_cases, grid_conditions, cases, conditions, figures, failures, limit_rows, simulated, paths):
    """The lines of the grid's part of the document; figures holds every case, the grid's and the earlier ones."""
    lines = [heading("Corner grid", "-"), ""]
    lines.append(paragraph(
        "The grid crosses both HBT corners (wcs with process ss, bcs with ff) with both resistor corners, both "
        "cmim corners, 1.4 and 1.6 V and -40 and 125 C, which makes 32 corners, and adds typical process, HBTs "
        "and passives at the four supply and temperature ends. The kit's resistor corner sets rppd and rsil "
        "together. A name gives the corners and the ends in that order, so hbt_bcs_res_wcs_cap_bcs_1v4_125c is "
        "bcs HBTs, wcs resistors and bcs cmim at 1.4 V and 125 C, and m40c stands for -40 C. The sparam and "
        f"noise benches are run at each of the {len(grid_cases)} corners with ``{GRID_COMMAND}``. {simulated} "
        + ("The stage cells are read from build/paths in every run, which holds the extracted cells with the "
           "estimated inductance of their drawn paths (make paths)." if paths else
           "Not every run read both stage cells from build/paths.")))
    lines.append("")
    lines.append(paragraph(
        "S21 is at 24.125 GHz, NF at 24.125 GHz, S11 and S22 are the worst over 24.0 to 24.25 GHz and mu is the "
        "lowest from 1 to 60 GHz. A figure past its limit is marked miss. The last column names the earlier case "
        "with the same conditions, where there is one."))
    lines.append("")
    failed = {(case, bench) for case, bench, _ in failures}
    rows = []
    for case in grid_cases:
        row = [case]
        for _, name, bench, form in COLUMNS:
            if bench in GRID_BENCHES:
                row.append(cell(figures, case, name, form, limit_rows.get(name), [], (case, bench) in failed))
        row.append(", ".join(other for other in cases if conditions[other] == grid_conditions[case]))
        rows.append(row)
    headings = [column[0] for column in COLUMNS if column[2] in GRID_BENCHES]
    lines.append(table(["Corner"] + headings + ["Same as"], rows))

    if failures:
        lines += [heading("Failed grid runs", "-"), ""]
        lines.append(table(["Corner", "Bench", "Reason"], [[case, bench, reason] for case, bench, reason in failures]))

    lines += [heading("Extremes over the grid and over every case", "-"), ""]
    lines.append(paragraph(
        f"Every case holds the {len(cases)} earlier cases (locked corners, crossings and coil cases) and the "
        f"{len(grid_cases)} grid corners. A figure reads failed where a corner gave no value, and the corner "
        f"column then names the corners without one. The S21 spread is the highest S21 less the lowest, and a "
        f"spread above its goal of {SPREAD_LIMIT_DB:g} dB is marked miss too."))
    lines.append("")
    every = list(cases) + list(grid_cases)
    forms = {name: form for _, name, _, form in COLUMNS}
    rows = []
    for label, row, sense in EXTREMES:
        rows.append([label, *extreme(figures, row, sense, grid_cases, limit_rows.get(row), forms[row]),
                     *extreme(figures, row, sense, every, limit_rows.get(row), forms[row])])
    rows.append(["S21 spread (dB)", *spread_cells(figures, grid_cases), *spread_cells(figures, every)])
    lines.append(table(["Figure", "Grid", "Grid corner", "Every case", "Case"], rows))

    lines += [heading("Causes of the grid's spread", "-"), ""]
    lines.append(paragraph(
        "Each line takes the pairs of grid corners that differ in the one cause alone, every other condition "
        "equal, and gives the largest change of S21 from the first corner to the second. The temperature lines "
        "hold the HBT corner, and the HBT line flips the process letter with it, because the design has no MOS."))
    lines.append("")
    lines.append(table(["Cause", "Largest change (dB)", "From", "To", "Pairs"],
                       cause_rows(figures, grid_cases, grid_conditions)))
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "crossings")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "crossings.rst")
    parser.add_argument("--cases", help="these cases and grid corners only, with commas between them")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    configuration = corners.load_configuration(CONFIGURATION, ROOT)
    locked = [corner["name"] for corner in corners.load_configuration(LIMITS, ROOT)["corner"]]
    conditions = {corner["name"]: corners.conditions(corner) for corner in configuration["corner"]}
    cases = list(conditions)

    # grid corners: those of tb/grid.toml beside the locked ones it includes
    grid_configuration = corners.load_configuration(GRID, ROOT)
    own = [corner for corner in grid_configuration["corner"] if corner["name"] not in locked]
    listed = [corner["name"] for corner in own]
    grid_conditions = {corner["name"]: corners.conditions(corner) for corner in own}
    try:
        check_grid(listed, grid_conditions)
    except ValueError as error:
        sys.exit(f"crossings: {GRID} is not the corner grid: {error}")
    grid_cases = list(grid_conditions)
    shared = set(grid_cases) & set(cases)
    if shared:
        sys.exit(f"crossings: {', '.join(sorted(shared))} named in both {CONFIGURATION} and {GRID}")

    if arguments.cases:
        chosen = [case for case in arguments.cases.split(",") if case]
        unknown = set(chosen) - set(conditions) - set(grid_conditions)
        if unknown:
            sys.exit(f"crossings: no case {', '.join(sorted(unknown))} in {CONFIGURATION} or {GRID}")
        cases = [case for case in chosen if case in conditions]
        grid_cases = [case for case in chosen if case in grid_conditions]

    runs = {(case, bench): Run(CONFIGURATION, [bench], case, arguments.out / case / bench)
            for bench in BENCHES for case in cases}
    grid_runs = {(case, bench): Run(GRID, [bench], case, arguments.out / case / bench)
                 for bench in GRID_BENCHES for case in grid_cases}
    if not arguments.table_only:
        seconds = run_all(list(runs.values()) + list(grid_runs.values()))
        print(f"crossings: {len(runs) + len(grid_runs)} runs in {seconds / 60:.1f} min")

    figures, failures = collect(runs, cases)
    grid_figures, grid_failures = collect(grid_runs, grid_cases)
    grid = grid_section(grid_cases, grid_conditions, cases, conditions, figures | grid_figures, grid_failures,
                        limits(grid_configuration), netlists(grid_runs.values()),
                        bool(grid_runs) and all(read_stage_netlists(run) for run in grid_runs.values()))
    write_document(arguments.doc, cases, conditions, [case for case in locked if case in cases],
                   figures, failures, limits(configuration), netlists(runs.values()), grid)
    for case, bench, reason in failures + grid_failures:
        print(f"crossings: {bench} gave no value at {case}: {reason}")
    print(f"crossings: wrote {arguments.doc}")


if __name__ == "__main__":
    main()
