"""Reading the text files that ngspice's wrdata writes."""

from pathlib import Path

import numpy as np


class SimulatorOutputError(Exception):
    """A simulator output file that is missing, empty or not what the bench writes."""


def read(path, names, scale="frequency", complex_values=True):
    """The scale and {name: values} of a wrdata file.

    The deck must set wr_singlescale and wr_vecnames, so the first line names the scale once and then every
    vector, a complex vector twice (real, then imaginary part).
    """
    path = Path(path)
    if not path.is_file():
        raise SimulatorOutputError(f"{path} is missing; the simulation did not write it")
    lines = [line.split() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if not lines:
        raise SimulatorOutputError(f"{path} is empty")

    columns = [scale] + [name for name in names for _ in range(2 if complex_values else 1)]
    header = lines[0]
    if [word.lower() for word in header] != [word.lower() for word in columns]:
        if _numbers(header) is not None:
            raise SimulatorOutputError(f"{path} has no header line (the deck must set wr_vecnames)")
        raise SimulatorOutputError(f"{path} has the columns {' '.join(header)}, where {' '.join(columns)} were expected")
    if len(lines) < 2:
        raise SimulatorOutputError(f"{path} holds a header and no data")

    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(columns):
            raise SimulatorOutputError(f"{path} line {number} has {len(words)} columns, not {len(columns)}")
        values = _numbers(words)
        if values is None:
            raise SimulatorOutputError(f"{path} line {number} is garbled: {' '.join(words)[:120]}")
        if not np.all(np.isfinite(values)):
            raise SimulatorOutputError(f"{path} line {number} holds a value that is not finite")
        rows.append(values)
    data = np.array(rows)

    sweep = data[:, 0]
    if np.any(np.diff(sweep) <= 0):
        raise SimulatorOutputError(f"{path}: the {scale} column does not rise steadily, so the file holds more than one sweep")

    vectors = {}
    for index, name in enumerate(names):
        if complex_values:
            vectors[name] = data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index]
        else:
            vectors[name] = data[:, 1 + index]
    return sweep, vectors


def _numbers(words):
    try:
        return [float(word) for word in words]
    except ValueError:
        return None
