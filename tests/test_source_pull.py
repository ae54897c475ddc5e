import numpy as np
import pytest

from conftest import post
from euclna import rf
from euclna.noise_parameters import NoiseParameters
from euclna.source_pull import CENTRE, source_impedance

OMEGA = 2 * np.pi * CENTRE
HEADER = "termination resistance inductance capacitance inoise"

# the bench's five terminations: 50, 25, 100, 50 + j50 and 50 - j50 ohm
ELEMENTS = [(50, 1e-15, 1e-9), (25, 1e-15, 1e-9), (100, 1e-15, 1e-9), (50, 330e-12, 1e-9), (50, 1e-15, 132e-15)]


def write_table(folder, truth, elements=ELEMENTS):
    lines = [HEADER]
    for index, (resistance, inductance, capacitance) in enumerate(elements):
        impedance = source_impedance(resistance, inductance, capacitance)
        excess = truth.factor(1 / impedance) - 1
        density = np.sqrt(excess * 4 * rf.BOLTZMANN * rf.T0 * impedance.real)
        lines.append(f"{index} {resistance:.6g} {inductance:.6g} {capacitance:.6g} {density:.6g}")
    (folder / "source_pull.txt").write_text("\n".join(lines) + "\n")


def test_source_impedance():
    assert source_impedance(50, 330e-12, 1e-9) == pytest.approx(50 + 1j * (OMEGA * 330e-12 - 1 / (OMEGA * 1e-9)))
    assert source_impedance(50, 1e-15, 132e-15).imag == pytest.approx(-49.97, abs=0.01)


def test_recovers_the_noise_parameters(tmp_path):
    # six significant digits, as ngspice's echo prints them
    truth = NoiseParameters(fmin=10 ** 0.165, rn=14.0, yopt=1 / (65.0 - 3.0j))
    write_table(tmp_path, truth)
    code, figures, output = post("source_pull", tmp_path)
    assert code == 0, output
    assert figures["re_zopt_ohm"] == pytest.approx(65.0, abs=0.05)
    assert figures["im_zopt_ohm"] == pytest.approx(-3.0, abs=0.05)
    assert figures["nfmin_db"] == pytest.approx(1.65, abs=0.001)


def test_a_missing_table_fails(tmp_path):
    code, figures, output = post("source_pull", tmp_path)
    assert code != 0 and figures == {}
    assert "source_pull.txt is missing" in output


def test_too_few_terminations_fail(tmp_path):
    write_table(tmp_path, NoiseParameters(fmin=1.4, rn=14.0, yopt=1 / 65.0), ELEMENTS[:3])
    code, figures, output = post("source_pull", tmp_path)
    assert code != 0 and figures == {}
    assert "at least 4" in output


def test_a_garbled_line_fails(tmp_path):
    write_table(tmp_path, NoiseParameters(fmin=1.4, rn=14.0, yopt=1 / 65.0))
    path = tmp_path / "source_pull.txt"
    path.write_text(path.read_text().replace("100 1e-15", "100 1e-1S"))
    code, figures, output = post("source_pull", tmp_path)
    assert code != 0 and figures == {}
    assert "line 4 is garbled" in output


def test_a_noise_density_off_the_fit_fails(tmp_path):
    write_table(tmp_path, NoiseParameters(fmin=1.4, rn=14.0, yopt=1 / 65.0))
    path = tmp_path / "source_pull.txt"
    lines = path.read_text().splitlines()
    words = lines[2].split()
    words[-1] = f"{float(words[-1]) * 1.2:.6g}"
    lines[2] = " ".join(words)
    path.write_text("\n".join(lines) + "\n")
    code, figures, output = post("source_pull", tmp_path)
    assert code != 0 and figures == {}
    assert "misses a noise factor" in output
