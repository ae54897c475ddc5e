import numpy as np
import pytest

from conftest import post
from euclna.p1db import VECTORS

FREQUENCY = 24.125e9
LEVELS = [-40.0] + [float(level) for level in range(-30, -9)]
START, HOLD, MEASURE, SAMPLES = 10, 4, 2, 64


def gain_curve(level):
    # 20 dB up to -25 dBm, then 0.4 dB less for every dB more: 19 dB at -22.5 dBm
    return 20.0 - 0.4 * max(0.0, level + 25)


def write_record(folder, levels=LEVELS, curve=gain_curve, windows=None):
    """A tone stepped through levels, START periods from zero and HOLD periods each, SAMPLES points a period."""
    periods = START + HOLD * len(levels) + 1
    time = np.arange(periods * SAMPLES + 1) / (SAMPLES * FREQUENCY)
    index = np.clip((np.floor(time * FREQUENCY + 1e-9).astype(int) - START) // HOLD, -1, len(levels) - 1)
    level = np.where(index < 0, -200.0, np.array(levels)[index])
    gain = np.array([curve(value) for value in level])
    emf = np.sqrt(8 * 50 * 1e-3 * 10 ** (level / 10))
    sine = np.sin(2 * np.pi * FREQUENCY * time)
    columns = [emf / 2 * 10 ** (gain / 20) * sine, emf * sine]
    # the Vce of every device rises with the level, Q3's the most
    for device in range(6):
        columns.append(0.9 + 0.01 * device + 0.02 * np.maximum(index, 0))

    lines = ["time " + " ".join(VECTORS)]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(time, *columns)]
    (folder / "p1db.txt").write_text("\n".join(lines) + "\n")
    if windows is None:
        windows = f"periods {MEASURE}\n" + "".join(
            f"level {START + HOLD * number} {START + HOLD * (number + 1)}\n" for number in range(len(levels)))
    (folder / "levels.txt").write_text(windows)


def test_compression_point_and_the_figures_at_minus_25_dbm(tmp_path):
    write_record(tmp_path)
    code, figures, output = post("p1db", tmp_path)
    assert code == 0, output
    assert figures["ip1db_dbm"] == pytest.approx(-22.5, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["gain_m25_db"] == pytest.approx(20.0, abs=0.01)
    # level 6 is -25 dBm, and Q4 (device 5) runs highest
    assert figures["vce_max_v"] == pytest.approx(0.95 + 0.02 * 6, abs=1e-6)
    assert figures["settling_db"] == pytest.approx(0.0, abs=0.01)

    table = np.genfromtxt(tmp_path / "compression.csv", delimiter=",", names=True)
    assert table["input_dbm"] == pytest.approx(LEVELS, abs=0.01)
    assert table["gain_db"] == pytest.approx([gain_curve(level) for level in LEVELS], abs=0.01)


def test_small_signal_gain_is_the_reference(tmp_path):
    # 3 dB more gain everywhere leaves the compression point where it was
    write_record(tmp_path, curve=lambda level: gain_curve(level) + 3)
    code, figures, output = post("p1db", tmp_path)
    assert code == 0, output
    assert figures["ip1db_dbm"] == pytest.approx(-22.5, abs=0.01)
    assert figures["gain_small_db"] == pytest.approx(23.0, abs=0.01)


def test_gain_moving_within_a_level_shows_as_settling(tmp_path):
    write_record(tmp_path)
    text = (tmp_path / "p1db.txt").read_text().splitlines()
    time = np.array([float(line.split()[0]) for line in text[1:]])
    rows = [line.split() for line in text[1:]]
    # 0.1 dB less output in the first half of every level's measured window and the window before
    cycle = np.floor(time * FREQUENCY + 1e-9).astype(int)
    late = ((cycle - START) % HOLD) >= HOLD - MEASURE
    for row, keep in zip(rows, late):
        if not keep:
            row[1] = f"{float(row[1]) * 10 ** (-0.1 / 20):.12e}"
    (tmp_path / "p1db.txt").write_text("\n".join([text[0]] + [" ".join(row) for row in rows]) + "\n")
    code, figures, output = post("p1db", tmp_path)
    assert code == 0, output
    assert figures["settling_db"] == pytest.approx(0.1, abs=0.01)


@pytest.mark.parametrize("windows, complaint", [
    ("", "gives no measurement periods"),
    ("periods 2\n", "0 drive levels"),
    ("periods 2\nlevel 10 14\n", "1 drive levels"),
    ("periods 2\nlevel 10 14\nlevel 14 1x8\n", "line 3 is garbled"),
    ("periods 2\nlevel 10 14\nlevel 14 17.5\n", "line 3 is garbled"),
    ("periods 2\nlevel 10 14\nlevel 12 16\n", "overlap"),
    ("periods 3\nlevel 10 14\nlevel 14 18\n", "fewer than twice"),
    ("periods 2\nlevel 10 14 18\n", "line 2 is garbled"),
])
def test_garbled_windows_fail(tmp_path, windows, complaint):
    write_record(tmp_path, windows=windows)
    code, figures, output = post("p1db", tmp_path)
    assert code != 0 and not figures, output
    assert complaint in output


@pytest.mark.parametrize("missing", ["p1db.txt", "levels.txt"])
def test_missing_files_fail(tmp_path, missing):
    write_record(tmp_path)
    (tmp_path / missing).unlink()
    code, figures, output = post("p1db", tmp_path)
    assert code != 0 and not figures, output
    assert f"{missing} is missing" in output


def test_no_compression_fails(tmp_path):
    write_record(tmp_path, curve=lambda level: 20.0)
    code, figures, output = post("p1db", tmp_path)
    assert code != 0 and not figures, output
    assert "less than 1 dB" in output


def test_no_level_at_minus_25_dbm_fails(tmp_path):
    levels = [-40.0] + [level + 0.5 for level in range(-30, -9)]
    write_record(tmp_path, levels=levels, curve=gain_curve)
    code, figures, output = post("p1db", tmp_path)
    assert code != 0 and not figures, output
    assert "no drive level at -25 dBm" in output
