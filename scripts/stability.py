#!/usr/bin/env python3
"""make stability: mu from 1 to 100 GHz at every locked corner over the inductance from vss to the bench's ground."""

import argparse
import re
from pathlib import Path

from sidebench import ROOT, Run, heading, paragraph, run_all, table

from euclna import corners, stability

CONFIGURATION = "tb/stability.toml"
LIMITS = "signoff/euclna.limits.toml"
INDUCTANCES_PH = (0, 5, 10, 12, 15, 20, 30, 40, 50)
CASES = {
    "stability": ("mu_bench_ground", "Ports and supply on the bench's ground"),
    "stability_probe": ("mu_probed", "Ports on vss (probing)"),
}
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def henry(text):
    """A SPICE number such as 5p or 0.0."""
    found = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not found:
        raise ValueError(f"{text!r} is not a SPICE number")
    return float(found[1]) * SUFFIX.get(found[2], 1.0)


def mu_table(values, row, locked):
    """{(corner, pH): value} of one row from signoff's values, keyed by the swept inductance."""
    found = {}
    for (name, where), value in values.items():
        if name != row:
            continue
        match = re.fullmatch(r"(\S+) lvss=(\S+)", where)
        if not match or match[1] not in locked:
            raise corners.ValuesError(f"row {row} has a value at {where!r}, which is no corner and inductance")
        found[(match[1], round(henry(match[2]) * 1e12, 6))] = value
    return found


def wires(folder):
    """{cell: {kind: henry}} of the wiring that the stability netlists carry, as the bench simulated it."""
    found = {}
    for netlist in sorted(folder.glob("lna_stage*.spice")):
        kinds = {}
        for line in netlist.read_text().splitlines():
            words = line.split()
            if not words or not words[0].lower().startswith("lwire_"):
                continue
            kind = "emitter" if words[1].endswith("_pin") else "bypass" if words[2] == "vss" else "cascode node"
            kinds.setdefault(kind, set()).add(henry(words[3]))
        found[netlist.stem] = kinds
    return found


def write_document(path, locked, tables, command, wiring):
    lines = [".. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Stability against the ground inductance"), ""]
    lines.append(paragraph(
        "The stability bench runs Edwards-Sinsky mu from 1 to 100 GHz (2001 points, logarithmic) on the "
        "stage cells as signoff extracts them from the layout, with the wiring that Magic does not extract added "
        "in series at about 1 pH per um of the mean drawn path (build/gds/paths.txt): at the emitter pin, "
        "between the lower HBTs' collectors and each cascode emitter (one wire a device, because each has its "
        "own strap), and in every cmim of the cascode-base "
        "bypass. The ports, the supply and the references return to the bench's ground, and an inductance Lvss "
        "from the macro's vss to that ground is swept. In the probing case the ports return to vss instead. "
        f"The runs are ``{command}``."))
    lines.append("")
    rows = []
    for cell, kinds in wiring.items():
        rows.append([cell] + [", ".join(f"{value * 1e12:.1f}" for value in sorted(kinds.get(kind, ()))) or "none"
                              for kind in ("emitter", "cascode node", "bypass")])
    lines.append(table(["Cell", "Emitter (pH)", "Each cascode emitter (pH)", "Each bypass cmim (pH)"], rows))
    for bench, (row, label) in CASES.items():
        mu, where = tables[bench]
        lines += [heading(label, "-"), ""]
        rows = []
        for corner in locked:
            cells = [corner]
            for inductance in INDUCTANCES_PH:
                key = (corner, float(inductance))
                if key in mu and key in where:
                    cells.append(f"{mu[key]:.3f} at {where[key]:.1f}" + (" miss" if not mu[key] > 1 else ""))
                else:
                    cells.append("failed")
            rows.append(cells)
        lines.append(table(["Corner"] + [f"{value} pH" for value in INDUCTANCES_PH], rows))
        lines.append("Each entry is the lowest mu and its frequency in GHz, marked miss at 1 or below.")
        lines.append("")
        safe = stability.largest_stable_inductance(mu, locked, INDUCTANCES_PH)
        if safe is None:
            lines.append("mu stays above 1 at every corner for none of the inductances, not even 0 pH.")
        else:
            lines.append(paragraph(f"The largest inductance that keeps mu above 1 at every corner, with every "
                                   f"smaller one, is {safe:g} pH."))
        lines.append("")
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "stability" / "signoff")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "stability.rst")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last run")
    arguments = parser.parse_args()

    locked = [corner["name"] for corner in corners.load_configuration(LIMITS, ROOT)["corner"]]
    sweep = ",".join(f"{value}p" for value in INDUCTANCES_PH)
    # one signoff sim a bench on two cores, the two benches one after the other
    runs = [Run(CONFIGURATION, [bench], ",".join(locked), arguments.out / bench, ["--at", f"lvss={sweep}"], cores=2)
            for bench in CASES]
    if not arguments.table_only:
        seconds = run_all(runs, jobs=1)
        print(f"stability: {len(runs) * len(locked) * len(INDUCTANCES_PH)} simulations in {seconds / 60:.1f} min")

    tables = {}
    for run, (bench, (row, _)) in zip(runs, CASES.items()):
        values = run.values()
        tables[bench] = (mu_table(values, row, locked), mu_table(values, row + "_ghz", locked))
    command = f"signoff sim {CONFIGURATION} BENCH --corner {','.join(locked)} --samples 0 -j 2 --at lvss={sweep}"
    write_document(arguments.doc, locked, tables, command, wires(ROOT / "build" / "stability"))
    print(f"stability: wrote {arguments.doc}")


if __name__ == "__main__":
    main()
