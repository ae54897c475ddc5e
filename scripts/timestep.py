#!/usr/bin/env python3
"""make timestep: the tran, P1dB and model benches at fast_cold at several time steps, and doc/timestep.rst."""

import argparse
import math
import re
import sys
from pathlib import Path

from sidebench import ROOT, Run, heading, netlists, paragraph, run_all, table

from euclna import tran_bench, wrdata

CORNER = "fast_cold"
BASE = "tb/p1db.toml"
DECKS = {"tran": "tb/tran.sp", "p1db": "tb/p1db.sp"}
POSTS = {"tran": "python3 -m euclna.tran_bench", "p1db": "python3 -m euclna.p1db"}
MODEL = "python3 -m euclna.model_bench"
MODEL_CELLS = '["lna_stage1", "lna_stage2", "lna_outmatch"]'
BENCHES = {**DECKS, "model": "tb/model_tone.spice"}

# coarse to fine; a setting is chosen when it agrees with the next finer one
SETTINGS = [("1p", "trap"), ("0.5p", "trap"), ("0.25p", "trap")]
DECIBELS = 0.1
VOLTS = 0.010

# (bench, key, label, unit); the P1dB figures are signoff rows named after the bench and key
FIGURES = [
    ("tran", "gain", "tran: gain at -40 dBm", "dB"),
    ("tran", "gain_large", "tran: gain at -25 dBm", "dB"),
    ("tran", "vce", "tran: Vce at -25 dBm", "V"),
    ("p1db", "gain_small", "p1db: gain at -40 dBm", "dB"),
    ("p1db", "gain_m25", "p1db: gain at -25 dBm", "dB"),
    ("p1db", "vce", "p1db: Vce at -25 dBm", "V"),
    ("p1db", "ip1db", "p1db: input P1dB", "dBm"),
    ("model", "model_gain", "model: chain gain at -40 dBm", "dB"),
    ("model", "model_gain_m20", "model: chain gain at -20 dBm", "dB"),
    ("model", "model_stage1", "model: stage 1 input P1dB", "dBm"),
    ("model", "model_ip1db", "model: input P1dB", "dBm"),
]
P1DB_ROWS = {"gain_small": "gain_small_db", "gain_m25": "gain_m25_db", "vce": "vce_max_v", "ip1db": "ip1db_dbm"}
MODEL_ROWS = {"model_gain": "tone_gain_db", "model_gain_m20": "tone_gain_m20_db", "model_stage1": "stage1_ip1db_dbm",
              "model_ip1db": "ip1db_dbm"}
ROWS = {"p1db": P1DB_ROWS, "model": MODEL_ROWS}


def label(step, method):
    return f"{step.replace('.', 'p')}_{method}"


def variant(bench, step, method, folder):
    """A copy of the bench's deck at another step and method, its includes pointed back at tb/."""
    source = ROOT / DECKS[bench]
    lines = source.read_text().splitlines()
    analyses = [index for index, line in enumerate(lines) if re.match(r"^\s*tran\s+\S+\s+\S+", line)]
    if len(analyses) != 1:
        sys.exit(f"timestep: {source} has {len(analyses)} tran lines, not one")
    lines[analyses[0]] = re.sub(r"^(\s*tran\s+)\S+", lambda match: match[1] + step, lines[analyses[0]])
    lines = [re.sub(r"(?i)^(\.include\s+)(\S+)", lambda match: match[1] + str(source.parent / match[2]), line)
             for line in lines]
    lines[1:1] = [f"* {DECKS[bench]} at a step of {step} with {method}, written by make timestep",
                  f".options method={method}"]
    path = folder / f"{bench}_{label(step, method)}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def write_configuration(folder, settings):
    lines = ["# Written by make timestep (scripts/timestep.py): the tran, P1dB and model benches at other steps",
             f'include = "{BASE}"', ""]
    for step, method in settings:
        for bench in BENCHES:
            name = f"{bench}_{label(step, method)}"
            if bench == "model":
                lines += ["[[bench]]", f'name = "{name}"', f'command = "{MODEL} --step {step} --method {method}"',
                          f"cell = {MODEL_CELLS}", "minutes = 60", ""]
            else:
                deck = variant(bench, step, method, folder)
                lines += ["[[bench]]", f'name = "{name}"', f'deck = "{deck.relative_to(ROOT)}"',
                          f'post = "{POSTS[bench]}"', "minutes = 60", ""]
            if bench not in ROWS:
                continue
            for key, figure in ROWS[bench].items():
                lines += ["[[spec]]", f'name = "{name}_{key}"', f'figure = "{name}.{figure}"', "stretch = true",
                          f'about = "{figure} at a step of {step} with {method}"', ""]
    path = folder / "timestep.toml"
    path.write_text("\n".join(lines))
    return path


def tran_figures(run):
    """Both tones' gain and the highest Vce, read from the tran run folder by the bench's own code.

    The idle-power check is left out here, because it judges the bias and not the time step.
    """
    folder = run.out / "spec" / run.benches[0] / CORNER
    try:
        figures = tran_bench.measure(folder, drift=math.inf)
        windows = tran_bench.read_windows(folder / tran_bench.WINDOWS)
        time, vectors = wrdata.read(folder / tran_bench.DATA, tran_bench.VECTORS, scale="time", complex_values=False)
        start, stop, emf = windows["large"]
        large = tran_bench.output_dbm(time, vectors["v(rfout)"], start, stop) - tran_bench.available_dbm(emf)
    except (wrdata.SimulatorOutputError, ValueError):
        return {}
    return {"gain": figures["gain_db"], "gain_large": large, "vce": figures["vce_max_v"]}


def agree(first, second, bench):
    """Whether every figure of the bench agrees within its tolerance; a figure missing on either side never
    agrees."""
    for owner, key, _, unit in FIGURES:
        if owner != bench:
            continue
        if first.get(key) is None or second.get(key) is None:
            return False
        if abs(first[key] - second[key]) > (VOLTS if unit == "V" else DECIBELS):
            return False
    return True


def choose(settings, figures, bench):
    """The coarsest setting whose figures of the bench agree with the next finer one's, or None."""
    for coarse, fine in zip(settings, settings[1:]):
        if agree(figures[coarse], figures[fine], bench):
            return coarse
    return None


def write_document(path, settings, figures, seconds, chosen, notes, kinds):
    lines = [".. Written by make timestep (scripts/timestep.py) from signoff sim runs. Do not edit.", ""]
    lines += [heading("Time step of the large-signal benches"), ""]
    lines.append(paragraph(
        f"The tran bench (tb/tran.sp), the P1dB bench (tb/p1db.sp) and the cascade model's two transients "
        f"(tb/model_tone.spice) are run at {CORNER} with the step limit and integration method below and nothing "
        f"else changed. {kinds} make timestep writes the copies of the decks and the configuration that runs "
        "them to build/timestep/, where the model bench takes the step and method as options, and each run "
        f"is ``signoff sim build/timestep/timestep.toml BENCH --corner {CORNER} --samples 0 -j 1``. Each bench "
        f"gets its own setting: the coarsest one at which every figure of that bench agrees with the next finer "
        f"setting within {DECIBELS:g} dB or {VOLTS * 1e3:g} mV. The tran figures are read from its run folder "
        "by the bench's own code without the idle-power check, which judges the bias and not the step."))
    lines.append("")

    rows = []
    for _, key, about, unit in FIGURES:
        row = [f"{about} ({unit})"]
        for setting in settings:
            value = figures[setting].get(key)
            row.append("failed" if value is None else f"{value:.3f}" if unit == "V" else f"{value:.2f}")
        rows.append(row)
    rows.append(["Wall time of the runs (min)"] + [f"{seconds[setting] / 60:.1f}" if seconds[setting] else "not timed"
                                                    for setting in settings])
    lines.append(table(["Figure"] + [f"{step} {method}" for step, method in settings], rows))

    lines += [heading("Differences", "-"), ""]
    lines.append(paragraph("Each column is the coarser setting's figure less the finer one's, in dB or mV."))
    lines.append("")
    rows = []
    for _, key, about, unit in FIGURES:
        row = [about]
        for coarse, fine in zip(settings, settings[1:]):
            first, second = figures[coarse].get(key), figures[fine].get(key)
            if first is None or second is None:
                row.append("failed")
                continue
            scale, tolerance = (1e3, VOLTS * 1e3) if unit == "V" else (1.0, DECIBELS)
            difference = (first - second) * scale
            row.append(f"{difference:+.3f}" + (" miss" if abs(difference) > tolerance else ""))
        rows.append(row)
    lines.append(table(["Figure"] + [f"{coarse[0]} against {fine[0]}" for coarse, fine in zip(settings, settings[1:])],
                       rows))

    if notes:
        lines += [heading("Runs that failed their own checks", "-"), ""]
        lines.append(table(["Run", "Reason"], notes))

    for bench, setting in chosen.items():
        deck = BENCHES[bench]
        if setting is None:
            lines.append(paragraph(f"For {deck} no setting agrees with the next finer one in every figure, so no "
                                   "setting is chosen."))
            lines.append("")
            continue
        text = f"For {deck} the chosen setting is a step of {setting[0]} with {setting[1]}."
        finer = settings[settings.index(setting) + 1:]
        apart = [f"{coarse[0]} against {fine[0]}" for coarse, fine in zip(finer, finer[1:])
                 if not agree(figures[coarse], figures[fine], bench)]
        if apart:
            text += (f" Note that the finer pair ({', '.join(apart)}) does not agree, so its figures still move "
                     "with the step below the chosen one.")
        lines.append(paragraph(text))
        lines.append("")
    path.write_text("\n".join(lines).rstrip() + "\n")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "timestep")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "timestep.rst")
    parser.add_argument("--bench", choices=list(BENCHES), action="append",
                        help="run only this bench (again for more), and read the others' last runs")
    parser.add_argument("--table-only", action="store_true", help="write the document from the last runs")
    arguments = parser.parse_args()

    arguments.out.mkdir(parents=True, exist_ok=True)
    configuration = write_configuration(arguments.out, SETTINGS)
    runs = {(setting, bench): Run(configuration.relative_to(ROOT), [f"{bench}_{label(*setting)}"], CORNER,
                                  arguments.out / f"{bench}_{label(*setting)}")
            for setting in SETTINGS for bench in BENCHES}
    # longest first: the finest step, and in each step the P1dB bench, the model, the tran bench
    longest = ["p1db", "model", "tran"]
    order = sorted(runs.items(), key=lambda item: (-SETTINGS.index(item[0][0]), longest.index(item[0][1])))
    selected = [run for (_, bench), run in order if arguments.bench is None or bench in arguments.bench]
    if not arguments.table_only:
        total = run_all(selected)
        print(f"timestep: {len(selected)} runs in {total / 60:.1f} min")

    figures, seconds, notes = {}, {}, []
    for setting in SETTINGS:
        tran_run = runs[(setting, "tran")]
        figures[setting] = tran_figures(tran_run)
        for bench, rows in ROWS.items():
            run = runs[(setting, bench)]
            values = run.values()
            name = run.benches[0]
            for key in rows:
                if (f"{name}_{key}", CORNER) in values:
                    figures[setting][key] = values[(f"{name}_{key}", CORNER)]
        for bench in BENCHES:
            if runs[(setting, bench)].problem():
                notes.append([runs[(setting, bench)].benches[0], runs[(setting, bench)].problem()])
        timed = [runs[(setting, bench)].wall_seconds() for bench in BENCHES]
        seconds[setting] = sum(timed) if all(timed) else None

    chosen = {bench: choose(SETTINGS, figures, bench) for bench in BENCHES}
    write_document(arguments.doc, SETTINGS, figures, seconds, chosen, notes, netlists(runs.values()))
    said = ", ".join(f"{bench} {' '.join(setting) if setting else 'none'}" for bench, setting in chosen.items())
    print(f"timestep: chosen {said}; wrote {arguments.doc}")


if __name__ == "__main__":
    main()
