import math

import numpy as np
import pytest

from conftest import post

FREQUENCY = 24.125e9
NAMES = ["v(rfout)", "v(vdd_pad)", "i(vsupply)", "vce_q1", "vce_q2", "vce_q3", "vce_q4", "vce_ref1", "vce_ref2"]
WINDOWS = "idle_early 8.5e-9 9e-9\nidle 9e-9 11e-9\nsmall 15e-9 18e-9 6.3246e-3\nlarge 19.5e-9 22e-9 35.566e-3\n"


def write_record(folder, small_amplitude, large_amplitude, supply_amps=-0.012, peaks=(1.0, 1.1, 1.2, 1.3, 0.9, 0.95), drift=0.0):
    time = np.linspace(0, 23e-9, 23001)
    tone = np.sin(2 * np.pi * FREQUENCY * time)
    rfout = np.where(time < 12e-9, 0.0, np.where(time < 18.0104e-9, small_amplitude, large_amplitude)) * tone

    # The idle current is steady only from 8 ns, and every Vce steps up after the large window ends. A drift
    # makes the current ramp so that the early idle window (centred at 8.75 ns) reads drift less than the
    # later one (centred at 10 ns).
    current = np.where(time < 8e-9, -0.030, supply_amps * (1 - drift * (10e-9 - time) / 1.25e-9))
    columns = [rfout, np.full_like(time, 1.5), current]
    for peak in peaks:
        columns.append(np.where(time < 19.5e-9, 0.8, peak) + np.where(time > 22.5e-9, 0.5, 0.0))

    lines = ["time " + " ".join(NAMES)]
    lines += [" ".join(f"{value:.10e}" for value in row) for row in zip(time, *columns)]
    (folder / "tran.txt").write_text("\n".join(lines) + "\n")
    (folder / "windows.txt").write_text(WINDOWS)


def test_power_gain_and_highest_vce(tmp_path):
    # -40 dBm available and 20 dB of gain: -20 dBm into 50 ohm is 31.6 mV peak
    write_record(tmp_path, 0.031623, 0.5, peaks=(1.0, 1.25, 1.1, 0.9, 0.9, 0.9))
    code, figures, output = post("tran_bench", tmp_path)
    assert code == 0, output
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-3)
    assert figures["gain_db"] == pytest.approx(20.0, abs=0.02)
    assert figures["vce_max_v"] == pytest.approx(1.25, abs=1e-6)


@pytest.mark.parametrize("drift", [0.004, -0.004])
def test_idle_power_within_its_drift_passes(tmp_path, drift):
    write_record(tmp_path, 0.031623, 0.5, drift=drift)
    code, figures, output = post("tran_bench", tmp_path)
    assert code == 0, output
    assert figures["power_mw"] == pytest.approx(18.0, rel=1e-4)
    assert figures["power_early_mw"] == pytest.approx(18.0 * (1 - drift), rel=1e-4)


@pytest.mark.parametrize("drift", [0.006, -0.006, 0.02])
def test_idle_power_still_moving_fails(tmp_path, drift):
    write_record(tmp_path, 0.031623, 0.5, drift=drift)
    code, figures, output = post("tran_bench", tmp_path)
    assert code != 0 and not figures, output
    assert "bias has not settled" in output


def test_missing_early_idle_window_fails(tmp_path):
    write_record(tmp_path, 0.031623, 0.5)
    (tmp_path / "windows.txt").write_text(WINDOWS.split("\n", 1)[1])
    code, figures, output = post("tran_bench", tmp_path)
    assert code != 0 and not figures, output
    assert "no window idle_early" in output


@pytest.mark.parametrize("device", range(6))
def test_the_highest_vce_is_taken_from_every_device(tmp_path, device):
    peaks = [0.9, 1.0, 1.1, 1.05, 0.95, 0.85]
    peaks[device] = 1.4
    write_record(tmp_path, 0.031623, 0.5, peaks=peaks)
    code, figures, output = post("tran_bench", tmp_path)
    assert code == 0, output
    assert figures["vce_max_v"] == pytest.approx(1.4, abs=1e-6)


def test_gain_follows_the_small_tone_only(tmp_path):
    write_record(tmp_path, 0.015811, 0.5)
    code, figures, output = post("tran_bench", tmp_path)
    assert code == 0, output
    assert figures["gain_db"] == pytest.approx(20 + 20 * math.log10(0.5), abs=0.02)


@pytest.mark.parametrize("windows", [None, "", "idle 9e-9\nsmall 15e-9 18e-9 6e-3\nlarge 19e-9 22e-9 3e-2\n",
                                     "idle 9e-9 1x1e-9\nsmall 15e-9 18e-9 6e-3\nlarge 19e-9 22e-9 3e-2\n"])
def test_missing_or_garbled_windows_fail(tmp_path, windows):
    write_record(tmp_path, 0.1, 0.5)
    if windows is None:
        (tmp_path / "windows.txt").unlink()
    else:
        (tmp_path / "windows.txt").write_text(windows)
    code, figures, output = post("tran_bench", tmp_path)
    assert code != 0 and not figures, output
    assert "euclna.tran_bench failed" in output


def test_missing_record_fails(tmp_path):
    write_record(tmp_path, 0.1, 0.5)
    (tmp_path / "tran.txt").unlink()
    code, figures, output = post("tran_bench", tmp_path)
    assert code != 0 and not figures, output
