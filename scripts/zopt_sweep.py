#!/usr/bin/env python3
"""Stage-1 noise parameters and fT over current density and emitter count, from ngspice."""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from euclna.noise_parameters import FitError, fit
from euclna.rf import noise_factor

F0 = 24.125e9
F_H21 = 15e9
VCC = 1.5
TEMP = 27
R_TARGET = 50.0
IC_BUDGET = 4.0e-3

DENSITIES = [0.10, 0.15, 0.20, 0.25, 0.30, 0.35, 0.40, 0.50]
CELL_COUNTS = list(range(8, 33, 2))

# Source terminations (ohm) for the noise fit, spread around 50 ohm on both sides of the real axis
TERMINATIONS = [50, 25, 100, 50 + 50j, 50 - 50j, 25 + 75j, 100 + 100j]

# The model header that signoff writes for the typical corner
HEADER = """\
.lib {pdk}/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib {pdk}/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib {pdk}/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib {pdk}/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib {pdk}/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib {pdk}/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.temp {temp}
"""

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*$")


def source_elements(z):
    """Series R, L and C that make impedance z at F0; the C blocks DC either way."""
    omega = 2 * math.pi * F0
    if z.imag >= 0:
        inductance = max(z.imag / omega, 1e-15)
        capacitance = 1e-9
    else:
        inductance = 1e-15
        capacitance = -1 / (omega * z.imag)
    return z.real, inductance, capacitance


def realised(z):
    resistance, inductance, capacitance = source_elements(z)
    omega = 2 * math.pi * F0
    return complex(resistance, omega * inductance - 1 / (omega * capacitance))


def deck(density_ma, cells, pdk):
    target = density_ma * 1e-3 * cells
    lines = [f"stage-1 noise parameters, {density_ma:.2f} mA a cell, {cells} cells",
             HEADER.format(pdk=pdk, temp=TEMP)]

    resistance, inductance, capacitance = source_elements(complex(TERMINATIONS[0]))
    lines += [
        "* source, noiseless so that inoise is the amplifier's alone",
        "vsrc sp 0 dc 0 ac 1",
        f"rsrc sp s1 {resistance} noisy=0",
        f"lsrc s1 s2 {inductance}",
        f"csrc s2 bin {capacitance}",
        "",
        "* base bias through a choke, set by the loop in .control",
        "vbb vb 0 0.85",
        "lbias vb bin 10u",
        "vbs bin b1 0",
        "",
        "* common-emitter cells",
    ]
    lines += [f"xq1_{k} c1 b1 0 0 npn13G2 Nx=1" for k in range(cells)]
    lines += ["vq1c x1 c1 0", "", "* cascode cells, base at 0.95 vcc"]
    lines += [f"xq2_{k} c2 b2 x1 0 npn13G2 Nx=1" for k in range(cells)]
    lines += [
        f"vb2 b2 0 {0.95 * VCC}",
        f"vcc vcc 0 {VCC}",
        "lload vcc c2 10u",
        "rload c2 cl 100 noisy=0",
        "cload cl 0 1u",
        "",
        ".control",
        "set num_threads=1",
        "",
        "* collector current by Newton steps on Vbe",
        "let vbe = 0.85",
        f"let target = {target}",
        "repeat 16",
        "  alter vbb dc = vbe",
        "  op",
        "  let ic = i(vq1c)",
        "  let vbe = vbe + 0.033 * ln(target / ic)",
        "end",
        "alter vbb dc = vbe",
        "op",
        "let ic = i(vq1c)",
        "let vce = v(x1)",
        'echo "ic1 = $&ic"',
        'echo "vbe1 = $&vbe"',
        'echo "vce1 = $&vce"',
        "",
        "* current gain with the cascode as the collector short",
        f"ac lin 1 {F_H21} {F_H21}",
        "let h21 = abs(i(vq1c) / i(vbs))",
        'echo "h21 = $&h21"',
    ]

    for index, z in enumerate(TERMINATIONS):
        resistance, inductance, capacitance = source_elements(complex(z))
        lines += [
            "",
            f"alter rsrc = {resistance}",
            f"alter lsrc = {inductance}",
            f"alter csrc = {capacitance}",
            f"noise v(c2) vsrc lin 1 {F0} {F0}",
            "let vn = inoise_spectrum",
            f'echo "inoise{index} = $&vn"',
        ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def run(path):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, env=environment,
                            capture_output=True, text=True)
    path.with_suffix(".log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {path} (exit {result.returncode})")
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    expected = ["ic1", "vbe1", "vce1", "h21"] + [f"inoise{k}" for k in range(len(TERMINATIONS))]
    missing = [name for name in expected if name not in figures]
    if missing:
        raise RuntimeError(f"{path}: no value for {', '.join(missing)}")
    return figures


def analyse(density_ma, cells, figures):
    target = density_ma * 1e-3 * cells
    if abs(figures["ic1"] / target - 1) > 1e-3:
        raise RuntimeError(f"{density_ma} mA x {cells}: bias loop left Ic1 = {figures['ic1']:.4g} A")

    sources = np.array([realised(complex(z)) for z in TERMINATIONS])
    factor = noise_factor([figures[f"inoise{k}"] for k in range(len(TERMINATIONS))], sources.real)
    noise = fit(1 / sources, factor)

    omega_t = 2 * math.pi * F_H21 * figures["h21"]
    return {
        "density_ma": density_ma,
        "cells": cells,
        "ic1_ma": figures["ic1"] * 1e3,
        "vce1": figures["vce1"],
        "ft_ghz": omega_t / (2 * math.pi) / 1e9,
        "zopt": noise.zopt,
        "nfmin_db": noise.nfmin_db,
        "rn": noise.rn,
        "le1_ph": R_TARGET / omega_t * 1e12,
    }


def choose(rows):
    """Re[Zopt] nearest 50 ohm within the current budget, the lower NFmin on a tie."""
    affordable = [row for row in rows if row["ic1_ma"] <= IC_BUDGET * 1e3 * 1.0001]
    if not affordable:
        raise RuntimeError("no point of the sweep is within the current budget")
    return min(affordable, key=lambda row: (round(abs(row["zopt"].real - R_TARGET), 1), row["nfmin_db"]))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/zopt", help="folder for the decks and logs")
    parser.add_argument("--jobs", type=int, default=3, help="ngspice runs at once (at most 3)")
    arguments = parser.parse_args()

    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    if not (pdk / "libs.tech/ngspice/models/cornerHBT.lib").is_file():
        sys.exit(f"zopt: no ngspice models under {pdk}")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    points = [(density, cells) for density in DENSITIES for cells in CELL_COUNTS]
    paths = []
    for density, cells in points:
        path = out / f"zopt_{density:.2f}ma_n{cells}.sp"
        path.write_text(deck(density, cells, pdk))
        paths.append(path)

    with ThreadPoolExecutor(max_workers=max(1, min(arguments.jobs, 3))) as pool:
        results = list(pool.map(run, paths))

    try:
        rows = [analyse(density, cells, figures) for (density, cells), figures in zip(points, results)]
    except FitError as error:
        sys.exit(f"zopt: noise fit failed: {error}")

    header = (f"{'mA/cell':>7} {'N1':>3} {'Ic1 mA':>7} {'Vce1':>5} {'fT GHz':>7} {'Re Zopt':>8} "
              f"{'Im Zopt':>8} {'NFmin dB':>8} {'Rn ohm':>7} {'Le1 pH':>7}")
    table = [header]
    for row in rows:
        table.append(f"{row['density_ma']:7.2f} {row['cells']:3d} {row['ic1_ma']:7.2f} {row['vce1']:5.2f} "
                     f"{row['ft_ghz']:7.1f} {row['zopt'].real:8.1f} {row['zopt'].imag:8.1f} "
                     f"{row['nfmin_db']:8.3f} {row['rn']:7.2f} {row['le1_ph']:7.1f}")
    best = choose(rows)
    table += ["", "chosen: " + table[1 + rows.index(best)].strip()]
    text = "\n".join(table) + "\n"
    (out / "zopt.txt").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main()
