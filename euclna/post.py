"""What the benches' post scripts share: the run folder, failing plainly, and printing figures."""

import math
import os
import sys
from pathlib import Path

from .wrdata import SimulatorOutputError


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SimulatorOutputError("SIGNOFF_DIR is not set, so there is no run folder to read")
    if not Path(folder).is_dir():
        raise SimulatorOutputError(f"the run folder {folder} does not exist")
    return Path(folder)


def main(name, measure):
    """Print measure()'s figures as 'name = number', or exit non-zero with the reason and no figure at all."""
    try:
        figures = measure(run_folder())
        for key, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{key} came out as {value}")
    except (SimulatorOutputError, ValueError) as error:
        sys.exit(f"{name} failed: {error}")
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")
