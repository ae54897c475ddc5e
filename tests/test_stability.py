import os
import re
import subprocess

import numpy as np
import pytest

from conftest import BENCHES, post

from euclna import rf
from euclna.stability import CENTRE, WIDE_SPAN, lowest_mu

ARRANGEMENTS = ("separate", "shared", "pads", "pads_shared", "input_bench_output_vss2", "input_vss1_output_bench")
LVSS = 100e-12


def test_lowest_mu_and_where():
    frequency = np.linspace(1e9, 100e9, 100)
    s = np.zeros((100, 2, 2), complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = np.where(frequency == frequency[37], 0.9, 0.3)
    s[:, 1, 0] = 5
    value, where = lowest_mu(frequency, s)
    # with S12 = 0, mu = 1 / |S22|
    assert value == pytest.approx(1 / 0.9)
    assert where == frequency[37]
    with pytest.raises(ValueError, match="does not cover"):
        lowest_mu(frequency[:-1], s[:-1])
    with pytest.raises(ValueError, match="does not cover"):
        lowest_mu(frequency, s, *WIDE_SPAN)


def deck(arrangement, lines):
    """tb/stability_ARRANGEMENT.sp with lvss at LVSS and the amplifier swapped for lines."""
    title, *body = (BENCHES / f"stability_{arrangement}.sp").read_text().splitlines()
    text, swapped = [title, ".param vdd = 1.5"], 0
    for line in body:
        include = re.match(r"(?i)\.include\s+(\S+)\s*$", line)
        if include and include[1] == "../netlist/lna.spice":
            text += lines
            swapped += 1
        elif include:
            text.append(f".include {BENCHES / include[1]}")
        elif line.startswith(".param lvss"):
            text.append(f".param lvss = {LVSS}")
        else:
            text.append(line)
    if swapped != 1:
        raise AssertionError(f"tb/stability_{arrangement}.sp must include the top level exactly once")
    return "\n".join(text) + "\n"


def simulate(arrangement, lines, folder):
    path = folder / "stability.sp"
    path.write_text(deck(arrangement, lines))
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    environment = os.environ | {"SPICE_USERINIT_DIR": str(folder), "OMP_NUM_THREADS": "1"}
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    code, figures, output = post("stability", folder)
    assert code == 0, output
    return figures


def series_then_shunt(frequency, series, shunt):
    """S of a series impedance followed by a shunt one, from the ABCD matrix, 50 ohm ports."""
    a, b, c, d = 1 + series / shunt, series, 1 / shunt, np.ones_like(series)
    total = a + b / 50 + c * 50 + d
    s = np.empty((len(frequency), 2, 2), complex)
    s[:, 0, 0] = (a + b / 50 - c * 50 - d) / total
    s[:, 0, 1] = 2 * (a * d - b * c) / total
    s[:, 1, 0] = 2 / total
    s[:, 1, 1] = (-a + b / 50 - c * 50 + d) / total
    return s


# How many lvss each arm of a 50 ohm series, 150 ohm shunt L-pad picks up, where the shunt returns to vss2:
# the pins' paths between the two ports' returns join the series arm, and a path between the shunt and
# port 2's return joins the shunt arm. The waves are taken against each port's own return, so a deck that
# took them against another node would not meet these.
LVSS_IN_ARMS = {
    "separate": (0, 1),
    "shared": (0, 1),
    "pads": (2, 0),
    "pads_shared": (0, 0),
    "input_bench_output_vss2": (1, 0),
    "input_vss1_output_bench": (1, 1),
}


@pytest.mark.parametrize("arrangement", ARRANGEMENTS)
def test_l_pad_against_each_ports_return(tmp_path, arrangement):
    # the supply and reference pins load node 0 alone, so no AC current reaches vss1 or vss2 through them
    lines = [".subckt lna rfin rfout vcc1 vcc2 vss1 vss2 ib1 ib2",
             "Rseries rfin rfout 50", "Rshunt rfout vss2 150",
             "Rvcc1 vcc1 0 1k", "Rvcc2 vcc2 0 1k", "Rib1 ib1 0 1k", "Rib2 ib2 0 1k",
             ".ends lna"]
    figures = simulate(arrangement, lines, tmp_path)
    assert figures.keys() == {"mu_min", "mu_min_ghz", "mu_wide", "mu_wide_ghz", "s21_db"}
    assert figures["mu_wide"] <= figures["mu_min"] + 1e-9

    frequency = np.logspace(9, np.log10(200.8068e9), 2303)
    omega = 2 * np.pi * frequency
    in_series, in_shunt = LVSS_IN_ARMS[arrangement]
    s = series_then_shunt(frequency, 50 + 1j * omega * LVSS * in_series, 150 + 1j * omega * LVSS * in_shunt)
    expected_mu, expected_where = lowest_mu(frequency, s)
    assert figures["s21_db"] == pytest.approx(rf.decibels(rf.at(frequency, s[:, 1, 0], CENTRE)), abs=0.005)
    assert figures["mu_min"] == pytest.approx(expected_mu, abs=1e-3)
    # mu from port 1 does not see the series arm, so where it is flat its lowest point is anywhere
    if in_shunt:
        assert figures["mu_min_ghz"] == pytest.approx(expected_where / 1e9, rel=0.01)
