"""Two-port noise parameters from noise factors measured at several source terminations.

The noise factor of a two-port at source admittance Ys = Gs + jBs is

    F = Fmin + Rn / Gs * |Ys - Yopt|^2

Multiplying by Gs makes it linear in four unknowns,

    F Gs = a (Gs^2 + Bs^2) + b Gs + c Bs + d

with a = Rn, b = Fmin - 2 Rn Gopt, c = -2 Rn Bopt and d = Rn |Yopt|^2, which we solve by
linear least squares. At least four terminations are needed, and they must not all lie on
one circle of the Ys plane (the four columns are then dependent).
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    @property
    def zopt(self):
        return 1 / self.yopt

    @property
    def nfmin_db(self):
        return 10 * np.log10(self.fmin)

    def factor(self, ys):
        ys = np.asarray(ys, dtype=complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2


class FitError(ValueError):
    pass


def fit(ys, factor, rcond=1e-9, tolerance=1e-3):
    """Fmin, Rn and Yopt from noise factors (linear, not dB) at source admittances ys (S).

    The noise factors of a linear two-port fit this form exactly, so a fit that misses one by
    more than tolerance (relative) means garbled input and raises.
    """
    ys = np.asarray(ys, dtype=complex).ravel()
    factor = np.asarray(factor, dtype=float).ravel()
    if ys.size != factor.size:
        raise FitError(f"{ys.size} admittances but {factor.size} noise factors")
    if ys.size < 4:
        raise FitError(f"{ys.size} terminations, at least 4 are needed")
    if not (np.all(np.isfinite(ys)) and np.all(np.isfinite(factor))):
        raise FitError("a termination or a noise factor is not finite")
    if np.any(ys.real <= 0):
        raise FitError("every source termination needs a positive conductance")
    if np.any(factor < 1):
        raise FitError("a noise factor below 1 (was a figure in dB passed?)")

    g, b = ys.real, ys.imag
    design = np.column_stack([g * g + b * b, g, b, np.ones_like(g)])

    # Scale the columns so the rank test does not depend on the units
    scale = np.linalg.norm(design, axis=0)
    if np.any(scale == 0):
        raise FitError("the terminations do not determine all four noise parameters")
    singular = np.linalg.svd(design / scale, compute_uv=False)
    if singular[-1] < rcond * singular[0]:
        raise FitError("the terminations do not determine all four noise parameters")

    solution, *_ = np.linalg.lstsq(design / scale, factor * g, rcond=None)
    a, b_term, c, d = solution / scale

    rn = a
    if not rn > 0:
        raise FitError(f"fitted Rn = {rn:.4g} ohm is not positive")
    bopt = -c / (2 * rn)
    gopt_squared = d / rn - bopt * bopt
    if not gopt_squared > 0:
        raise FitError("fitted |Yopt|^2 is below Bopt^2, so Gopt is not real")
    gopt = np.sqrt(gopt_squared)
    fmin = b_term + 2 * rn * gopt
    if not fmin >= 1:
        raise FitError(f"fitted Fmin = {fmin:.4g} is below 1")

    result = NoiseParameters(fmin=float(fmin), rn=float(rn), yopt=complex(gopt, bopt))
    residual = result.factor(ys) - factor
    if np.max(np.abs(residual)) > tolerance * np.max(factor):
        raise FitError(f"the fit misses a noise factor by {np.max(np.abs(residual)):.3g}")
    return result
