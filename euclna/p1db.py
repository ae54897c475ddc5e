"""Post script of the P1dB bench: the gain at every drive level and the input 1 dB compression point."""

import math

import numpy as np

from . import compression, post, waveform, wrdata
from .tran_bench import PORT_OHMS, TONE, available_dbm

# what tb/p1db.sp writes
DATA = "p1db.txt"
WINDOWS = "levels.txt"
VECTORS = ["v(rfout)", "v(drive1)", "vce_q1", "vce_q2", "vce_q3", "vce_q4", "vce_ref1", "vce_ref2"]
DEVICES = VECTORS[2:]

# the compression table that this script leaves in the run folder
TABLE = "compression.csv"

# The level of the tran bench's large tone, which the time-step run compares
REFERENCE_DBM = -25.0
LEVEL_MATCH_DB = 0.05


def read_windows(path):
    """(periods, [(start, stop), ...]) from the deck's file: 'periods N' once, then 'level start stop' a level.

    The file counts whole periods of the tone from time zero, and the windows come back in seconds.
    """
    if not path.is_file():
        raise wrdata.SimulatorOutputError(f"{path} is missing; the deck did not write its windows")
    periods, windows = None, []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "periods" and len(words) == 2 and periods is None:
                periods = int(float(words[1]))
                if periods < 1 or periods != float(words[1]):
                    raise ValueError
                continue
            if words[0] == "level" and len(words) == 3:
                start, stop = (float(word) for word in words[1:])
                if not (stop > start >= 0 and start == int(start) and stop == int(stop)):
                    raise ValueError
                windows.append((start / TONE, stop / TONE))
                continue
        except ValueError:
            pass
        raise wrdata.SimulatorOutputError(f"{path} line {number} is garbled: {line[:80]}")
    if periods is None:
        raise wrdata.SimulatorOutputError(f"{path} gives no measurement periods")
    if len(windows) < 2:
        raise wrdata.SimulatorOutputError(f"{path} holds {len(windows)} drive levels, two or more are needed")
    for (start, stop), (next_start, _) in zip(windows, windows[1:]):
        if next_start < stop - 1e-6 * (stop - start):
            raise wrdata.SimulatorOutputError(f"{path}: the drive levels overlap at {next_start:.6g} s")
    for start, stop in windows:
        if 2 * periods / TONE > (stop - start) * (1 + 1e-6):
            raise wrdata.SimulatorOutputError(f"{path}: a level is held for fewer than twice {periods} periods")
    return periods, windows


def output_dbm(amplitude):
    return 10 * math.log10(amplitude ** 2 / (2 * PORT_OHMS) / 1e-3)


def gain_at(time, vectors, periods, stop):
    """(available input in dBm, gain in dB) over the periods that end at stop."""
    emf = waveform.tone_amplitude(time, vectors["v(drive1)"], TONE, periods, stop=stop)
    amplitude = waveform.tone_amplitude(time, vectors["v(rfout)"], TONE, periods, stop=stop)
    if not emf > 0 or not amplitude > 0:
        raise ValueError(f"no tone in the window that ends at {stop:.6g} s")
    level = available_dbm(emf)
    return level, output_dbm(amplitude) - level


def compression_table(time, vectors, periods, windows):
    rows = []
    for start, stop in windows:
        level, gain = gain_at(time, vectors, periods, stop)
        _, earlier = gain_at(time, vectors, periods, stop - periods / TONE)
        inside = (time >= stop - periods / TONE) & (time <= stop)
        if inside.sum() < 2:
            raise ValueError(f"the window that ends at {stop:.6g} s holds fewer than two time points")
        vce = max(float(vectors[name][inside].max()) for name in DEVICES)
        rows.append({"input_dbm": level, "gain_db": gain, "settling_db": gain - earlier, "vce_max_v": vce})
    return rows


def write_table(path, rows):
    lines = ["input_dbm,output_dbm,gain_db,settling_db,vce_max_v"]
    lines += [f"{row['input_dbm']:.4f},{row['input_dbm'] + row['gain_db']:.4f},{row['gain_db']:.4f},"
              f"{row['settling_db']:.4f},{row['vce_max_v']:.4f}" for row in rows]
    path.write_text("\n".join(lines) + "\n")


def measure(folder):
    periods, windows = read_windows(folder / WINDOWS)
    time, vectors = wrdata.read(folder / DATA, VECTORS, scale="time", complex_values=False)
    rows = compression_table(time, vectors, periods, windows)
    write_table(folder / TABLE, rows)

    levels = [row["input_dbm"] for row in rows]
    gains = [row["gain_db"] for row in rows]
    reference = int(np.argmin([abs(level - REFERENCE_DBM) for level in levels]))
    if abs(levels[reference] - REFERENCE_DBM) > LEVEL_MATCH_DB:
        raise ValueError(f"no drive level at {REFERENCE_DBM:g} dBm (nearest {levels[reference]:.3f} dBm)")
    return {
        "ip1db_dbm": compression.input_p1db(levels, gains),
        "gain_small_db": gains[0],
        "gain_m25_db": gains[reference],
        "vce_max_v": rows[reference]["vce_max_v"],
        "settling_db": max(abs(row["settling_db"]) for row in rows),
    }


if __name__ == "__main__":
    post.main("euclna.p1db", measure)
