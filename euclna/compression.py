"""Input 1 dB compression point from a gain curve."""

import numpy as np


def input_p1db(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain has first fallen drop_db under the gain at the lowest level.

    The lowest level is the small-signal reference, so it must lie well below compression. The level is
    interpolated linearly between the two drive levels around the crossing. Gain expansion on the way does
    not count as compression.
    """
    levels = np.asarray(levels_dbm, float)
    gains = np.asarray(gains_db, float)
    if levels.ndim != 1 or levels.shape != gains.shape:
        raise ValueError(f"{levels.size} drive levels but {gains.size} gains")
    if levels.size < 2:
        raise ValueError("a gain curve needs two levels or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("a drive level or a gain is not finite")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("the drive levels must rise steadily")

    target = gains[0] - drop_db
    below = np.flatnonzero(gains <= target)
    if not below.size:
        raise ValueError(f"the gain falls by less than {drop_db:g} dB up to {levels[-1]:g} dBm")
    index = below[0]
    low, high = levels[index - 1], levels[index]
    return float(low + (target - gains[index - 1]) * (high - low) / (gains[index] - gains[index - 1]))
