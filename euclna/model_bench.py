"""Command bench of the cascade model: each half of the chain simulated on its own, then cascaded."""

import argparse
import functools
import math
import os
import subprocess
from pathlib import Path

import numpy as np

from . import model, post, rf, source_pull, sparam, waveform, wrdata
from .p1db import read_windows
from .tran_bench import TONE, available_dbm

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "tb"

# Drive levels in dBm of each stage's transient. The first is small-signal and sets the stage's gain. At
# every corner the others take each stage past 3 dB of compression or, for stage 2, past the point where its
# output stops rising. Stage 2 compresses first, so its levels are the lower ones. Its output saturates
# within 2 to 4 dB of drive at tt and fast_cold, so its levels are 1 dB apart from -20 to -16 dBm, because
# the fit needs levels on the knee whose output still rises.
LEVELS = {
    "tone1": [-40, -26, -23, -20, -17, -15, -13, -11, -9, -7, -3],
    "tone2": [-40, -24, -22, -20, -19, -18, -17, -16, -14.5, -12, -8],
}

# Step limit and integration method of both transients, the tran bench's setting. make timestep finds the
# model's P1dB still 0.28 dB apart between 1 and 0.5 ps at fast_cold, so no step is chosen for it yet.
STEP = "1p"
METHOD = "trap"

# Each run in its own folder: the deck's body and the .param lines before it
RUNS = {
    "stages": ("model_stages.spice", {}),
    "chain": ("model_chain.spice", {}),
    "tone1": ("model_tone.spice", {f"level{number}": level for number, level in enumerate(LEVELS["tone1"], start=1)}),
    "tone2": ("model_tone.spice", {f"level{number}": level for number, level in enumerate(LEVELS["tone2"], start=1)}),
}

CENTRE = 24.125e9
BAND = (22e9, 26e9)
STABILITY_SPAN = (1e9, 60e9)
TERMINATIONS = 5

# files that the decks write
STAGE_RUNS = ("stages/stages_port1.txt", "stages/stages_port2.txt")
STAGE_VECTORS = ["v(drive1)", "v(rfin1)", "v(c1)", "v(drive2)", "v(drive3)", "v(in2)", "v(rfout)", "v(drive4)"]
STAGE_PORTS = {
    "front": {"drive1": "v(drive1)", "port1": "v(rfin1)", "port2": "v(c1)", "drive2": "v(drive2)"},
    "back": {"drive1": "v(drive3)", "port1": "v(in2)", "port2": "v(rfout)", "drive2": "v(drive4)"},
}
CHAIN_RUNS = ("chain/chain_port1.txt", "chain/chain_port2.txt")
CHAIN_VECTORS = ["v(drive1)", "v(rfin)", "v(rfout)", "v(drive2)"]
CHAIN_PORTS = {"drive1": "v(drive1)", "port1": "v(rfin)", "port2": "v(rfout)", "drive2": "v(drive2)"}
TERMINATION_FILE = "stages/terminations.txt"
TERMINATION_COLUMNS = ["resistance1", "inductance1", "capacitance1", "resistance2", "inductance2", "capacitance2"]
TONE_FILE = "tone.txt"
TONE_VECTORS = ["v(drive1)", "v(xdut.c1)", "v(rfout)"]
LEVEL_FILE = "levels.txt"

# tables that the bench leaves in its run folder for the datasheet
BAND_TABLE = "model_band.csv"
STABILITY_TABLE = "model_mu.csv"
COMPRESSION_TABLE = "model_compression.csv"
CURVE_TABLE = "model_curve.csv"
BUDGET_TABLE = "noise_budget.csv"
FIT_TABLE = "stage_curves.csv"
CURVE_DBM = (-40.0, 0.0, 0.25)


# Simulation

def deck_text(title, body, parameters, method=None):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise wrdata.SimulatorOutputError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    for path in (header, netlist, body):
        if not Path(path).is_file():
            raise wrdata.SimulatorOutputError(f"{path} is missing")
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".param {name} = {value}" for name, value in parameters.items()]
    lines += [f".options method={method}"] if method else []
    lines += [f".include {body}", ".end"]
    return "\n".join(lines) + "\n"


def simulate(folder, step=STEP, method=METHOD):
    """Run every deck side by side, one ngspice thread each, and fail on any error of any of them."""
    runs = {}
    for name, (body, parameters) in RUNS.items():
        run = folder / name
        run.mkdir(exist_ok=True)
        deck = run / "run.sp"
        transient = name in LEVELS
        deck.write_text(deck_text(f"euclna cascade model, {name}", BENCHES / body,
                                  {**parameters, "tran_step": step} if transient else parameters,
                                  method if transient else None))
        log = open(run / "run.log", "w")
        runs[name] = (subprocess.Popen(["ngspice", "-b", deck.name], cwd=run, stdout=log, stderr=subprocess.STDOUT), log)

    failures = []
    for name, (process, log) in runs.items():
        status = process.wait()
        log.close()
        text = (folder / name / "run.log").read_text(errors="replace")
        errors = [line for line in text.splitlines() if line.lower().startswith("error")]
        if status or errors:
            failures.append(f"{name}/run.sp: " + (errors[0] if errors else f"ngspice exit status {status}"))
    if failures:
        raise wrdata.SimulatorOutputError("; ".join(failures))


# Small signal

def read_terminations(folder):
    index, columns = wrdata.read(folder / TERMINATION_FILE, TERMINATION_COLUMNS, scale="termination", complex_values=False)
    if len(index) != TERMINATIONS:
        raise wrdata.SimulatorOutputError(f"{TERMINATION_FILE} holds {len(index)} terminations, not {TERMINATIONS}")
    return columns


def stage_noise(folder, stage, number, terminations):
    """NoiseParameters of one stage at every frequency of its source pull."""
    densities, grid = [], None
    for termination in range(TERMINATIONS):
        frequency, vectors = wrdata.read(folder / "stages" / f"noise_{stage}_{termination}.txt", ["inoise_spectrum"], complex_values=False)
        if grid is not None:
            model.check_grid(frequency, grid, f"noise_{stage}_{termination}.txt")
        grid = frequency
        densities.append(vectors["inoise_spectrum"])
    # one row a frequency, one column a termination
    impedance = source_pull.source_impedance(terminations[f"resistance{number}"], terminations[f"inductance{number}"],
                                             terminations[f"capacitance{number}"], grid[:, None])
    factors = rf.noise_factor(np.column_stack(densities), impedance.real)
    return grid, model.fit_noise(grid, 1 / impedance, factors, f"stage {number}")


def chain_noise_figure(folder):
    frequency, vectors = wrdata.read(folder / "chain" / "noise_chain.txt", ["inoise_spectrum"], complex_values=False)
    return frequency, 10 * np.log10(rf.noise_factor(vectors["inoise_spectrum"]))


# Noise budget at 24.125 GHz: groups of devices by the start of their flattened names, first match wins
BUDGET_FILE = "chain/noise_budget.txt"
BUDGET_PARTS = [
    ("Cin", "r.xdut.xs1.xcin."),
    ("stage 1 HBTs", "q.xdut.xs1."),
    ("stage 1 resistors", ("r.xdut.xs1.x1.", "n.xdut.xs1.x1.")),
    ("Lb1", "r.xdut.xs1.xlb1."),
    ("Le1", "r.xdut.xs1.xle1."),
    ("Lc1", "r.xdut.xs1.xlc1."),
    ("stage 2 HBTs", "q.xdut.xs2.x2."),
    ("stage 2 resistors", ("r.xdut.xs2.x2.", "n.xdut.xs2.x2.")),
    ("Le2 and Lc2", ("r.xdut.xs2.xle2.", "r.xdut.xs2.xlc2.")),
    ("output match", ("r.xdut.xs2.x3.", "n.xdut.xs2.x3.")),
    ("references and bond wires", ("r.xref", "rbond")),
]


def read_budget(path):
    """F - 1 of the chain from 50 ohm and each device's output noise density, from ngspice's print.

    A device's own line is its total, and the lines of its parts carry its name and an underscore.
    """
    if not path.is_file():
        raise wrdata.SimulatorOutputError(f"{path} is missing; the simulation did not write it")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition(" = ")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            equals = ""
        if not equals:
            raise wrdata.SimulatorOutputError(f"{path} line {number} is garbled: {line[:80]}")
    if "inoise_spectrum" not in values:
        raise wrdata.SimulatorOutputError(f"{path} gives no input-referred noise")
    devices = {name[len("onoise_"):]: value for name, value in values.items()
               if name.startswith("onoise_") and name != "onoise_spectrum"}
    totals = {name: value for name, value in devices.items()
              if not any(name.startswith(other + "_") for other in devices if len(other) < len(name))}
    return float(rf.noise_factor(values["inoise_spectrum"])) - 1, totals


def noise_budget(path):
    """{part: its share of F - 1}, the parts of BUDGET_PARTS and "other" for every device left."""
    excess, totals = read_budget(path)
    power = sum(value ** 2 for value in totals.values())
    if not power > 0:
        raise ValueError(f"{path} gives no output noise")
    shares = {part: 0.0 for part, _ in BUDGET_PARTS}
    shares["other"] = 0.0
    for name, value in totals.items():
        part = next((part for part, starts in BUDGET_PARTS if name.startswith(starts)), "other")
        shares[part] += excess * value ** 2 / power
    return shares


# Compression

class Levels:
    """Available input power (dBm), tone amplitudes (V) at the source EMF, c1 and rfout, and the change
    of the stage gains over the last two windows (dB), at every level of one tone run."""

    def __init__(self, folder):
        periods, windows = read_windows(folder / LEVEL_FILE)
        time, vectors = wrdata.read(folder / TONE_FILE, TONE_VECTORS, scale="time", complex_values=False)
        rows = []
        for _, stop in windows:
            now, before = ([waveform.tone_amplitude(time, vectors[name], TONE, periods, stop=end) for name in TONE_VECTORS]
                           for end in (stop, stop - periods / TONE))
            if not all(value > 0 for value in now + before):
                raise ValueError(f"{folder.name}: no tone in the window that ends at {stop:.6g} s")
            rows.append(now + [20 * math.log10(now[2] / now[1] * before[1] / before[2]),
                               20 * math.log10(now[1] / now[0] * before[0] / before[1])])
        self.emf, self.c1, self.out, self.drift2, self.drift1 = np.array(rows).T
        self.input_dbm = np.array([available_dbm(value) for value in self.emf])

    def chain_gain_db(self):
        return model.load_dbm(self.out) - self.input_dbm


def check_levels(runs):
    """tb/model_tone.spice counts its own levels, so each run must have stepped through as many as LEVELS
    gives it, or the figures read by a level's place in LEVELS would come from another level."""
    for name, run in runs.items():
        if len(run.emf) != len(LEVELS[name]):
            raise ValueError(f"{name}: the deck stepped through {len(run.emf)} levels, but LEVELS gives "
                             f"{len(LEVELS[name])}")


def stage_curves(first_run, second_run):
    """Stage 1 from the source EMF to c1 in its own run, stage 2 from c1 to rfout in its own.

    Each curve keeps the gain of its run's first level, which is small-signal. With the gain free, a
    soft curve buys its fit at the upper levels with a gain above the small-signal one, and the cascade
    then compresses early.
    """
    return (model.fit_stage(first_run.emf, first_run.c1, gain=first_run.c1[0] / first_run.emf[0]),
            model.fit_stage(second_run.c1, second_run.out, gain=second_run.out[0] / second_run.c1[0]))


def fit_drift_db(amplitude_in, amplitude_out, drift):
    """The largest gain change over the last two windows among the levels that the fit used."""
    return float(np.max(np.abs(drift[model.fitted_levels(amplitude_in, amplitude_out)])))


# Figures

def write_tables(folder, frequency, cascade, chain, nf_model_db, nf_chain_db, runs, curves):
    band = rf.band(frequency, *BAND)
    lines = ["frequency_ghz,s21_db,s11_db,s22_db,nf_db,chain_s21_db,chain_s11_db,chain_s22_db,chain_nf_db"]
    for index, point in enumerate(np.flatnonzero(band)):
        model_s, chain_s = cascade.s[point], chain.s[point]
        values = [frequency[point] / 1e9, *rf.decibels(np.array([model_s[1, 0], model_s[0, 0], model_s[1, 1]])),
                  nf_model_db[index], *rf.decibels(np.array([chain_s[1, 0], chain_s[0, 0], chain_s[1, 1]])),
                  nf_chain_db[index]]
        lines.append(",".join(f"{value:.4f}" for value in values))
    (folder / BAND_TABLE).write_text("\n".join(lines) + "\n")

    lines = ["frequency_ghz,mu,chain_mu"]
    lines += [f"{point / 1e9:.4f},{a:.5f},{b:.5f}" for point, a, b in zip(frequency, rf.mu(cascade.s), rf.mu(chain.s))]
    (folder / STABILITY_TABLE).write_text("\n".join(lines) + "\n")

    first, second = curves
    lines = ["run,input_dbm,chain_gain_db,model_gain_db,stage1_drift_db,stage2_drift_db"]
    for name, run in runs.items():
        model_gain = model.load_dbm(second(first(run.emf))) - run.input_dbm
        for values in zip(run.input_dbm, run.chain_gain_db(), model_gain, run.drift1, run.drift2):
            lines.append(name + "," + ",".join(f"{value:.4f}" for value in values))
    (folder / COMPRESSION_TABLE).write_text("\n".join(lines) + "\n")

    low, high, step = CURVE_DBM
    level = np.arange(low, high + step / 2, step)
    at_c1 = first(model.emf(level))
    lines = ["input_dbm,model_gain_db,c1_per_emf_db"]
    lines += [f"{value:.2f},{model.load_dbm(second(c1)) - value:.4f},{20 * np.log10(c1 / source):.4f}"
              for value, c1, source in zip(level, at_c1, model.emf(level))]
    (folder / CURVE_TABLE).write_text("\n".join(lines) + "\n")


def measure(folder, step=STEP, method=METHOD):
    simulate(folder, step, method)
    return evaluate(folder)


def evaluate(folder):
    """The model's figures from the runs in folder."""

    # S-parameters
    stages = sparam.read_networks(folder, STAGE_RUNS, STAGE_VECTORS, STAGE_PORTS)
    chain = sparam.read_networks(folder, CHAIN_RUNS, CHAIN_VECTORS, {"chain": CHAIN_PORTS})["chain"]
    model.check_grid(chain.f, stages["front"].f, "the chain")
    cascade = model.cascade(stages["front"], stages["back"])
    frequency = cascade.f

    # noise
    terminations = read_terminations(folder)
    noise_grid, front_noise = stage_noise(folder, "front", 1, terminations)
    _, back_noise = stage_noise(folder, "back", 2, terminations)
    band = rf.band(frequency, *BAND)
    model.check_grid(noise_grid, frequency[band], "the source pull")
    front_band, back_band = stages["front"][band], stages["back"][band]
    model.check_stage_data([front_band, back_band], [front_noise, back_noise])
    nf_model_db = 10 * np.log10(model.cascade_noise_factor(front_band, front_noise, back_band, back_noise))
    chain_grid, nf_chain_db = chain_noise_figure(folder)
    model.check_grid(chain_grid, noise_grid, "the chain's noise")

    budget = noise_budget(folder / BUDGET_FILE)
    lines = ["part,excess_noise_factor"] + [f"{part},{share:.5f}" for part, share in budget.items()]
    (folder / BUDGET_TABLE).write_text("\n".join(lines) + "\n")

    # compression
    runs = {name: Levels(folder / name) for name in LEVELS}
    check_levels(runs)
    curves = stage_curves(runs["tone1"], runs["tone2"])
    lines = ["stage,curve,gain,saturation_v,smoothness,reach_v"]
    for number, curve in enumerate(curves, start=1):
        if isinstance(curve, model.LinearCurve):
            lines.append(f"{number},straight line,{curve.gain:.6g},,,{curve.reach:.6g}")
        else:
            lines.append(f"{number},Rapp,{curve.gain:.6g},{curve.saturation:.6g},{curve.smoothness:.6g},")
    (folder / FIT_TABLE).write_text("\n".join(lines) + "\n")

    write_tables(folder, frequency, cascade, chain, nf_model_db, nf_chain_db, runs, curves)

    s21 = rf.at(frequency, cascade.s[:, 1, 0], CENTRE)
    reference = rf.at(frequency, chain.s[:, 1, 0], CENTRE)
    first, second = runs["tone1"], runs["tone2"]
    figures = {
        "ip1db_dbm": model.cascade_p1db(curves),
        "s21_error_db": float(model.s21_error_db(np.array([s21]), np.array([reference]))[0]),
        "s21_db": float(rf.decibels(s21)),
        "nf_db": float(rf.at(noise_grid, nf_model_db, CENTRE)),
        "nf_error_db": float(abs(rf.at(noise_grid, nf_model_db - nf_chain_db, CENTRE))),
        "s11_db": float(rf.decibels(rf.at(frequency, cascade.s[:, 0, 0], CENTRE))),
        "s22_db": float(rf.decibels(rf.at(frequency, cascade.s[:, 1, 1], CENTRE))),
        "mu_min": float(rf.lowest(frequency, rf.mu(cascade.s), *STABILITY_SPAN)),
        "tone_gain_db": float(second.chain_gain_db()[0]),
        "tone_gain_m20_db": float(second.chain_gain_db()[LEVELS["tone2"].index(-20)]),
        "stage1_drift_db": fit_drift_db(first.emf, first.c1, first.drift1),
        "stage2_drift_db": fit_drift_db(second.c1, second.out, second.drift2),
    }

    # A straight-line stage 1 has no P1dB of its own
    if isinstance(curves[0], model.RappCurve):
        figures["stage1_ip1db_dbm"] = model.cascade_p1db(curves[:1])
    return figures


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--step", default=STEP, help="step limit of the transients, as ngspice reads it")
    parser.add_argument("--method", default=METHOD, choices=["trap", "gear"])
    arguments = parser.parse_args()
    post.main("euclna.model_bench", functools.partial(measure, step=arguments.step, method=arguments.method))
