"""Post script of the stage1 bench: stage 1's noise parameters at rfin from its source pull."""

import numpy as np

from . import noise_parameters, post, rf, wrdata

CENTRE = 24.125e9

# what tb/stage1.sp writes, one line a source termination
RUN = "source_pull.txt"
COLUMNS = ["resistance", "inductance", "capacitance", "inoise"]


def source_impedance(resistance, inductance, capacitance, frequency=CENTRE):
    """The series R, L and C of the bench's source at frequency."""
    omega = 2 * np.pi * frequency
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance)


def measure(folder):
    _, columns = wrdata.read(folder / RUN, COLUMNS, scale="termination", complex_values=False)
    impedance = source_impedance(columns["resistance"], columns["inductance"], columns["capacitance"])
    factor = rf.noise_factor(columns["inoise"], impedance.real)
    fitted = noise_parameters.fit(1 / impedance, factor)
    return {"re_zopt_ohm": fitted.zopt.real, "im_zopt_ohm": fitted.zopt.imag, "nfmin_db": fitted.nfmin_db}


if __name__ == "__main__":
    post.main("euclna.source_pull", measure)
