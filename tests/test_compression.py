import numpy as np
import pytest

from euclna.compression import input_p1db

LEVELS = [-40, -30, -29, -28, -27, -26, -25]


def test_crossing_between_two_levels():
    # 1 dB under 20 dB is 19 dB, reached 0.5 / 0.7 of the way from -28 to -27 dBm
    gains = [20.0, 20.0, 19.9, 19.5, 18.8, 18.0, 17.0]
    assert input_p1db(LEVELS, gains) == pytest.approx(-28 + 0.5 / 0.7, abs=1e-9)


def test_reference_is_the_lowest_level():
    # the same curve 3 dB higher answers the same; a reference taken elsewhere would not
    gains = np.array([20.0, 19.8, 19.6, 19.4, 19.2, 19.0, 18.8])
    assert input_p1db(LEVELS, gains) == pytest.approx(-26, abs=1e-9)
    assert input_p1db(LEVELS, gains + 3) == pytest.approx(-26, abs=1e-9)


def test_known_curve_of_a_soft_limiter():
    # G = G0 - 10 log10(1 + 10^((P - Pk) / 10)) with Pk = -15 dBm has already lost a = 0.0137 dB at -40 dBm,
    # so it is 1 dB under that at P = Pk + 10 log10(10^((1 + a) / 10) - 1)
    levels = np.arange(-40, -9.5, 0.25)
    gains = 22 - 10 * np.log10(1 + 10 ** ((levels + 15) / 10))
    already = 10 * np.log10(1 + 10 ** -2.5)
    exact = -15 + 10 * np.log10(10 ** ((1 + already) / 10) - 1)
    assert exact == pytest.approx(-20.80, abs=0.01)
    assert input_p1db(levels, gains) == pytest.approx(exact, abs=0.01)


def test_drop_is_one_decibel_not_two():
    gains = [20.0, 20.0, 19.5, 19.0, 18.5, 18.0, 17.5]
    assert input_p1db(LEVELS, gains) == pytest.approx(-28, abs=1e-9)
    assert input_p1db(LEVELS, gains, drop_db=2) == pytest.approx(-26, abs=1e-9)


def test_expansion_is_not_compression():
    # the gain first rises 1 dB and then falls; only the fall below 19 dB counts
    gains = [20.0, 20.5, 21.0, 20.5, 19.5, 18.5, 17.5]
    assert input_p1db(LEVELS, gains) == pytest.approx(-26.5, abs=1e-9)


def test_first_crossing_counts():
    gains = [20.0, 19.5, 18.5, 19.5, 18.0, 17.0, 16.0]
    assert input_p1db(LEVELS, gains) == pytest.approx(-29.5, abs=1e-9)


@pytest.mark.parametrize("levels, gains, complaint", [
    (LEVELS, [20.0] * 7, "less than 1 dB"),
    (LEVELS, [20.0] * 6, "7 drive levels but 6 gains"),
    ([-40], [20.0], "two levels or more"),
    (LEVELS, [20.0, 19.5, np.nan, 18.0, 17.0, 16.0, 15.0], "not finite"),
    (LEVELS[::-1], [20.0, 19.5, 19.0, 18.0, 17.0, 16.0, 15.0], "rise steadily"),
    ([-40, -30, -30, -28, -27, -26, -25], [20.0, 19.5, 19.0, 18.0, 17.0, 16.0, 15.0], "rise steadily"),
])
def test_bad_curves_raise(levels, gains, complaint):
    with pytest.raises(ValueError, match=complaint):
        input_p1db(levels, gains)
