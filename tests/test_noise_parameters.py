import numpy as np
import pytest

from euclna.noise_parameters import FitError, NoiseParameters, fit

TERMINATIONS = 1 / np.array([50, 25, 100, 50 + 50j, 50 - 50j, 30 + 80j])


def known():
    return NoiseParameters(fmin=1.35, rn=22.0, yopt=1 / (48.0 + 61.0j))


def test_recovers_known_parameters():
    truth = known()
    result = fit(TERMINATIONS, truth.factor(TERMINATIONS))
    assert result.fmin == pytest.approx(1.35, rel=1e-9)
    assert result.rn == pytest.approx(22.0, rel=1e-9)
    assert result.zopt.real == pytest.approx(48.0, rel=1e-9)
    assert result.zopt.imag == pytest.approx(61.0, rel=1e-9)


def test_sign_of_bopt_follows_the_data():
    truth = NoiseParameters(fmin=1.2, rn=10.0, yopt=1 / (48.0 - 61.0j))
    result = fit(TERMINATIONS, truth.factor(TERMINATIONS))
    assert result.zopt.imag == pytest.approx(-61.0, rel=1e-9)


def test_four_terminations_are_enough():
    truth = known()
    result = fit(TERMINATIONS[:4], truth.factor(TERMINATIONS[:4]))
    assert result.rn == pytest.approx(22.0, rel=1e-9)


def test_three_terminations_raise():
    truth = known()
    with pytest.raises(FitError):
        fit(TERMINATIONS[:3], truth.factor(TERMINATIONS[:3]))


def test_real_terminations_only_raise():
    # Bs = 0 everywhere leaves Bopt undetermined
    real = 1 / np.array([25.0, 40.0, 50.0, 75.0, 100.0])
    with pytest.raises(FitError):
        fit(real, known().factor(real))


def test_garbled_factor_raises():
    factor = known().factor(TERMINATIONS)
    factor[2] *= 1.5
    with pytest.raises(FitError):
        fit(TERMINATIONS, factor)


def test_figure_in_db_raises():
    factor_db = 10 * np.log10(known().factor(TERMINATIONS))
    with pytest.raises(FitError):
        fit(TERMINATIONS, factor_db)


def test_missing_value_raises():
    factor = known().factor(TERMINATIONS)
    factor[1] = np.nan
    with pytest.raises(FitError):
        fit(TERMINATIONS, factor)


def test_length_mismatch_raises():
    with pytest.raises(FitError):
        fit(TERMINATIONS, known().factor(TERMINATIONS)[:-1])


def test_terminations_on_one_circle_raise():
    # A constant Gs is a line of the Ys plane, so Fmin and |Yopt| cannot be told apart
    line = 0.02 + 1j * np.array([-0.02, -0.01, 0.0, 0.01, 0.02])
    with pytest.raises(FitError):
        fit(line, known().factor(line))
