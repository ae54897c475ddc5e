#!/usr/bin/env python3
"""make stability: mu from 1 to 100 and to 200 GHz at every corner of tb/stability.toml, in six ways of grounding vss1, vss2
and the ports, over the inductance from each ground to the bench's."""

import argparse
import re
import sys
from pathlib import Path

from sidebench import JOBS, ROOT, Run, heading, netlists, paragraph, run_all, table

from euclna import corners, stability

CONFIGURATION = "tb/stability.toml"
INDUCTANCES_PH = (0, 5, 10, 15, 20, 25, 30)

# bench: (title, rfin's return, rfout's return, the pins' paths)
ARRANGEMENTS = {
    "separate": ("Separate paths", "bench", "bench", "each on its own"),
    "shared": ("Shared path", "bench", "bench", "joined, one shared"),
    "pads": ("Ports on the pins, separate paths", "vss1", "vss2", "each on its own"),
    "pads_shared": ("Ports on the pins, shared path", "vss1", "vss2", "joined, one shared"),
    "input_bench_output_vss2": ("Input on the bench, output on vss2", "bench", "vss2", "each on its own"),
    "input_vss1_output_bench": ("Input on vss1, output on the bench", "vss1", "bench", "each on its own"),
}

# the assembly conditions, and the arrangements with each pin on its own path
ASSEMBLY = ("separate", "shared")
OWN_PATHS = ("separate", "pads")
CHECK_PH = 20
S21_PH = 10

# a lowest mu this close to the sweep's top may lie past it
EDGE_GHZ = 99

# the earlier substrate estimate between the cells, run once on separate paths
SUBSTRATE = {"rsub": 20}

WIRE_KINDS = ("plate", "lower emitter", "lower collector", "reference emitter", "bypass", "ground line",
              "ground bar")
WIRE_LABELS = {
    "plate": "Emitter plate to its pin",
    "lower emitter": "Each lower HBT's emitter",
    "lower collector": "Each lower HBT's collector",
    "reference emitter": "Each mirror reference emitter",
    "bypass": "Each cascode-base bypass cmim",
    "ground line": "Each bypass row's line to its bar tap",
    "ground bar": "The vss bar from each tap to the pin",
}


def wires(folder):
    """{cell: {kind: [henry]}} of the Lpath_ elements that make paths inserted in the stage cells."""
    found = {}
    files = sorted(folder.glob("lna_stage*.spice"))
    if not files:
        raise ValueError(f"{folder} holds no stage netlist; make paths writes them")
    for netlist in files:
        elements = {}
        for line in netlist.read_text().splitlines():
            words = line.split()
            if words and words[0].lower().startswith("lpath_"):
                if len(words) != 4:
                    raise ValueError(f"{netlist}: {line.strip()} is not one inductor")
                elements[words[0][len("Lpath_"):].lower()] = stability.spice_number(words[3])
        kinds = {}
        for name, henry in elements.items():
            if name == "plate":
                kind = name
            elif re.fullmatch(r"ground\d+_(line|bar)", name):
                kind = "ground " + name.rsplit("_", 1)[1]
            elif name.endswith("_w"):
                kind = "bypass"
            elif name.endswith("_c"):
                kind = "lower collector"
            elif name.endswith("_e"):
                kind = "lower emitter" if name[:-2] + "_c" in elements else "reference emitter"
            else:
                raise ValueError(f"{netlist}: Lpath_{name} is of no known kind")
            kinds.setdefault(kind, []).append(henry)
        found[netlist.stem] = kinds
    return found


def wire_cell(values):
    if not values:
        return "none"
    values = [value * 1e12 for value in values]
    if len(values) == 1:
        return f"{values[0]:.1f}"
    return f"{min(values):.1f} / {sum(values) / len(values):.1f} / {max(values):.1f} ({len(values)})"


def where(key, ghz):
    corner, inductance = key
    found = f"{corner} and {inductance:g} pH"
    return found + (f", {ghz[key]:.1f} GHz" if key in ghz else "")


def mu_cell(mu, ghz, key):
    if key not in mu or key not in ghz:
        return "failed"
    return f"{mu[key]:.3f} at {ghz[key]:.1f}" + ("" if mu[key] > 1 else " miss")


def sweep_table(names, sweep):
    mu, ghz, _ = sweep
    rows = [[corner] + [mu_cell(mu, ghz, (corner, float(value))) for value in INDUCTANCES_PH] for corner in names]
    return table(["Corner"] + [f"{value} pH" for value in INDUCTANCES_PH], rows)


def safe_cells(names, sweep):
    """The largest safe inductance of one sweep and what limits it, as table cells."""
    mu, ghz, _ = sweep
    safe, limit = stability.largest_stable_inductance(mu, names, INDUCTANCES_PH)
    if limit is None:
        key, value = stability.worst_mu(mu, names, [max(INDUCTANCES_PH)])
        return f"{safe:g} pH or more", f"none up to {max(INDUCTANCES_PH)} pH (lowest {value:.3f} at {where(key, ghz)})"
    text = "not even 0 pH" if safe is None else f"{safe:g} pH"
    if limit not in mu:
        return text, f"no value at {where(limit, {})}"
    return text, f"{mu[limit]:.3f} at {where(limit, ghz)}"


def lowest_at(names, sweeps, benches, inductance):
    """(value, bench, key) of the lowest mu over these arrangements at one inductance; ValueError where one has
    no value."""
    lowest = []
    for bench in benches:
        try:
            key, value = stability.worst_mu(sweeps[bench][0], names, [inductance])
        except ValueError as error:
            raise ValueError(f"the {bench} arrangement has {error}") from None
        lowest.append((value, bench, key))
    return min(lowest)


def own_paths_sentence(names, sweeps):
    arrangements = " and ".join(OWN_PATHS)
    try:
        value, bench, key = lowest_at(names, sweeps, OWN_PATHS, CHECK_PH)
    except ValueError as error:
        return (f"Whether mu stays above 1 with {CHECK_PH} pH on each pin's own path ({arrangements}) can't be "
                f"stated, because {error}.")
    found = f"{value:.3f} ({bench}, {where(key, sweeps[bench][1])})"
    if value > 1:
        text = (f"With {CHECK_PH} pH on each pin's own path ({arrangements}), mu stays above 1 at every corner. "
                f"The lowest is {found}.")
    else:
        text = (f"With {CHECK_PH} pH on each pin's own path ({arrangements}), mu does not stay above 1 at every "
                f"corner. It falls to {found}.")
    edge = [f"{name} at {corner}" for name in OWN_PATHS for (corner, inductance), ghz in sweeps[name][1].items()
            if inductance == CHECK_PH and ghz >= EDGE_GHZ]
    if edge:
        text += (f" The lowest mu of {', '.join(edge)} lies at 100 GHz, the top of the span, and the wide "
                 "span below shows what lies above it.")
    mixed = [name for name, (_, rfin, rfout, paths) in ARRANGEMENTS.items()
             if name not in OWN_PATHS and paths == "each on its own"]
    mixed_text = (f"With one port on a pin and the other on the bench's ground ({' and '.join(mixed)}), again "
                  "each pin on its own path,")
    try:
        value, bench, key = lowest_at(names, sweeps, mixed, CHECK_PH)
    except ValueError as error:
        return text + f" {mixed_text} nothing can be stated, because {error}."
    found = f"{value:.3f} ({bench}, {where(key, sweeps[bench][1])})"
    if value > 1:
        return text + f" {mixed_text} mu stays above 1 at {CHECK_PH} pH as well, with its lowest at {found}."
    return text + f" {mixed_text} mu does not stay above 1 at {CHECK_PH} pH. It falls to {found}."


def miss_span(sweep):
    mu, ghz, _ = sweep
    found = [ghz[key] for key in mu if key in ghz and mu[key] <= 1]
    return f"{min(found):.1f} to {max(found):.1f}" if found else "none"


def write_document(path, names, conditions, sweeps, wide, substrate, wiring, runs, commands):
    lines = [".. Written by make stability (scripts/stability.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Stability against the ground inductance"), ""]
    lines.append(paragraph(
        "The macro has two ground pins, vss1 for stage 1 and vss2 for stage 2, which meet inside the macro only "
        "through the substrate estimate Rsub (7.6 kohm) and the damping resistor Rgnd (500 ohm). An assembly can bond each pin on a path of its own or tie "
        "both to one ground mesh, which brings back one shared vss, and it can return the RF ports to its own "
        "ground or to the pins. The stability benches compute Edwards-Sinsky mu from 1 to 100 GHz, the span "
        "that the assembly condition is set on, and from 1 to 200 GHz, and S21 at "
        "24.125 GHz, from two AC runs (2303 logarithmic points up to 200.8 GHz, so that 24.125 GHz is one of "
        "them) in each of the six arrangements below, with the "
        "inductance from each path to the bench's ground swept from 0 to 30 pH in steps of 5 pH. The supply and "
        "the PTAT references always return to the bench's ground. Where a port returns to a pin, its waves are "
        "taken against that pin."))
    lines.append("")
    ground = {"bench": "bench's ground"}
    rows = [[f"{title} ({bench})", ground.get(rfin, rfin), ground.get(rfout, rfout), paths]
            for bench, (title, rfin, rfout, paths) in ARRANGEMENTS.items()]
    lines.append(table(["Arrangement (bench)", "rfin returns to", "rfout returns to", "vss1 and vss2 paths"], rows))
    lines.append(paragraph(
        f"{netlists(runs)} The stage cells carry the estimated inductance of their drawn paths, which make paths "
        f"inserts (build/paths/). The corners are the five locked corners and {names[-1]}, a crossing of fast "
        "HBTs with slow passives, hot at low supply. The runs are the first command for each arrangement's "
        "bench and the second for the substrate case below:"))
    lines.append("")
    lines += [f"- ``{command}``" for command in commands]
    lines.append("")
    rows = [[name] + [f"{conditions[name][key]:g}" if key in ("vdd", "temp") else conditions[name][key]
                      for key in ("process", "hbt", "res", "cap", "vdd", "temp")] for name in names]
    lines.append(table(["Corner", "Process", "HBT", "rppd", "cmim", "vcc (V)", "T (C)"], rows))

    lines += [heading("Wiring of the stage cells", "-"), ""]
    lines.append(paragraph(
        "The path netlists carry these inductances (pH). Where a cell has several paths of a kind, the entry gives "
        "the least, mean and greatest, with their count in parentheses."))
    lines.append("")
    cells = sorted(wiring)
    rows = [[WIRE_LABELS[kind]] + [wire_cell(wiring[cell].get(kind, [])) for cell in cells] for kind in WIRE_KINDS]
    lines.append(table(["Path"] + cells, rows))

    lines += [heading("Assembly condition", "-"), ""]
    lines.append(paragraph(
        "The table gives the largest inductance that keeps mu above 1 at every corner, with every smaller one, "
        "and the lowest mu of the first inductance that fails, with its corner and frequency, and the span of "
        "frequencies over which the sweep's misses lie. The separate and shared paths from 1 to 100 GHz set the "
        "datasheet's assembly condition."))
    lines.append("")
    for span, runs_of_span in (("1 to 100 GHz", sweeps), ("1 to 200 GHz", wide)):
        lines.append(f"From {span}:")
        lines.append("")
        rows = [[bench, *safe_cells(names, runs_of_span[bench]), miss_span(runs_of_span[bench])] for bench in ARRANGEMENTS]
        lines.append(table(["Arrangement", "Largest inductance", "First miss", "Misses lie at (GHz)"], rows))
    lines.append(paragraph(own_paths_sentence(names, sweeps)))
    lines.append("")

    lines += [heading("Lowest mu by arrangement", "-"), ""]
    lines.append(paragraph("Each entry is the lowest mu from 1 to 100 GHz and its frequency in GHz, marked miss at "
                           "1 or below. A run that gave no value reads failed."))
    lines.append("")
    for bench, (title, *_) in ARRANGEMENTS.items():
        lines += [heading(f"{title} ({bench})", "~"), ""]
        lines.append(sweep_table(names, sweeps[bench]))
    edge = sorted({(bench, key[1]) for bench, (mu, ghz, _) in sweeps.items() for key in ghz
                   if ghz[key] >= EDGE_GHZ and key in mu and mu[key] > 1})
    if edge:
        lines.append(paragraph(
            f"Note that some entries keep mu above 1 with its lowest value at {EDGE_GHZ} GHz or more, at the top "
            "of the sweep (" + ", ".join(f"{bench} at {inductance:g} pH" for bench, inductance in edge)
            + "). mu can fall further just above 200 GHz, which these benches do not cover."))
        lines.append("")

    lines += [heading(f"S21 at {S21_PH} pH", "-"), ""]
    rows = []
    for corner in names:
        cells = [corner]
        for bench in ASSEMBLY:
            value = sweeps[bench][2].get((corner, float(S21_PH)))
            cells.append("failed" if value is None else f"{value:.2f}")
        rows.append(cells)
    lines.append(table(["Corner"] + [f"{ARRANGEMENTS[bench][0]} (dB)" for bench in ASSEMBLY], rows))
    lines.append(paragraph(f"S21 is at 24.125 GHz with {S21_PH} pH on each path."))
    lines.append("")

    name, value = next(iter(SUBSTRATE.items()))
    lines += [heading(f"Substrate at {value} ohm", "-"), ""]
    lines.append(paragraph(
        f"The separate paths again, with Rsub at {value} ohm (the earlier estimate of the substrate between the "
        f"cells) in place of 7.6 kohm, and Rgnd still in parallel with it."))
    lines.append("")
    lines.append(sweep_table(names, substrate))
    safe, limit = stability.largest_stable_inductance(substrate[0], names, INDUCTANCES_PH)
    usual, _ = stability.largest_stable_inductance(sweeps["separate"][0], names, INDUCTANCES_PH)
    usual = "none" if usual is None else f"{usual:g} pH"
    if limit is None:
        key, value = stability.worst_mu(substrate[0], names, [max(INDUCTANCES_PH)])
        text = (f"mu then stays above 1 at every corner up to {max(INDUCTANCES_PH)} pH, the end of the sweep, "
                f"with its lowest at {value:.3f} ({where(key, substrate[1])}).")
    elif limit not in substrate[0]:
        text = f"The sweep then has no value at {where(limit, {})}."
    else:
        text = (f"The largest inductance that keeps mu above 1 at every corner is then "
                f"{'none' if safe is None else f'{safe:g} pH'}, and mu falls to {substrate[0][limit]:.3f} at "
                f"{where(limit, substrate[1])}.")
    lines.append(paragraph(f"{text} With Rsub at 7.6 kohm the separate paths hold to {usual}."))
    lines.append("")

    lines += [heading("Runs without a value", "-"), ""]
    failed = [run for run, sweep, wide_sweep in zip(runs, list(sweeps.values()) + [substrate], list(wide.values()) + [None])
              if missing(names, sweep) or (wide_sweep and missing(names, wide_sweep))]
    if failed:
        lines.append(paragraph("These runs left values out, with what signoff said: " + "; ".join(
            f"{run.out.name} ({run.reason()})" for run in failed) + "."))
    else:
        lines.append("Every run gave a value at every corner and inductance.")
    path.write_text("\n".join(lines).rstrip() + "\n")
    return failed


def missing(names, sweep):
    mu, ghz, s21 = sweep
    keys = [(corner, float(value)) for corner in names for value in INDUCTANCES_PH]
    return [key for key in keys if key not in mu or key not in ghz or key not in s21]


def read(run, bench, names, fixed=None, mu="mu"):
    """(mu, mu's frequency, S21) of one run, each {(corner, pH): value}; mu names the span's rows."""
    values = run.values()
    return tuple(stability.read_sweep(values, f"{prefix}_{bench}{suffix}", names, fixed=fixed)
                 for prefix, suffix in ((mu, ""), (mu, "_ghz"), ("s21", "")))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "stability")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "stability.rst")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last run")
    arguments = parser.parse_args()

    configuration = corners.load_configuration(CONFIGURATION, ROOT)
    names = [corner["name"] for corner in configuration["corner"]]
    conditions = {corner["name"]: corners.conditions(corner) for corner in configuration["corner"]}
    sweep = ["--at", "lvss=" + ",".join(f"{value}p" for value in INDUCTANCES_PH)]
    substrate = [word for name, value in SUBSTRATE.items() for word in ("--at", f"{name}={value}")]

    # one simulation at a time in each signoff sim, two of them at once
    runs = [Run(CONFIGURATION, [bench], ",".join(names), arguments.out / bench, sweep) for bench in ARRANGEMENTS]
    runs.append(Run(CONFIGURATION, ["separate"], ",".join(names), arguments.out / "separate_rsub", sweep + substrate))
    if not arguments.table_only:
        seconds = run_all(runs, jobs=JOBS)
        print(f"stability: {len(runs) * len(names) * len(INDUCTANCES_PH)} simulations in {seconds / 60:.1f} min")

    sweeps = {bench: read(run, bench, names) for run, bench in zip(runs, ARRANGEMENTS)}
    wide = {bench: read(run, bench, names, mu="mu_wide") for run, bench in zip(runs, ARRANGEMENTS)}
    substrate_sweep = read(runs[-1], "separate", names, fixed=SUBSTRATE)
    commands = [" ".join(["signoff sim", CONFIGURATION, "BENCH", "--corner", ",".join(names), "--samples 0 -j 1",
                          *sweep])]
    commands.append(" ".join(["signoff sim", CONFIGURATION, "separate", "--corner", ",".join(names),
                              "--samples 0 -j 1", *sweep, *substrate]))
    wiring = wires(ROOT / "build" / "paths")
    failed = write_document(arguments.doc, names, conditions, sweeps, wide, substrate_sweep, wiring, runs, commands)
    print(f"stability: wrote {arguments.doc}")
    if failed:
        sys.exit(f"stability: {len(failed)} of {len(runs)} runs left values out; see {arguments.doc}")


if __name__ == "__main__":
    main()
