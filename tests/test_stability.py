import numpy as np
import pytest

from euclna.stability import largest_stable_inductance, lowest_mu

CORNERS = ["tt", "fast_cold"]
SWEEP = [0, 5, 10, 20]


def table(values):
    return {(corner, float(inductance)): value for (corner, inductance), value in values.items()}


def test_largest_stable_inductance_in_both_orders():
    mu = table({("tt", 0): 1.2, ("tt", 5): 1.1, ("tt", 10): 1.05, ("tt", 20): 0.9,
                ("fast_cold", 0): 1.15, ("fast_cold", 5): 1.02, ("fast_cold", 10): 0.99, ("fast_cold", 20): 0.8})
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == 5
    assert largest_stable_inductance(mu, CORNERS[::-1], SWEEP[::-1]) == 5
    assert largest_stable_inductance(dict(reversed(list(mu.items()))), CORNERS, SWEEP) == 5


def test_a_stable_value_past_an_unstable_one_does_not_count():
    mu = table({(corner, inductance): 1.1 for corner in CORNERS for inductance in SWEEP})
    mu[("tt", 10.0)] = 0.95
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == 5


def test_mu_of_exactly_one_is_not_stable():
    mu = table({(corner, inductance): 1.1 for corner in CORNERS for inductance in SWEEP})
    mu[("fast_cold", 0.0)] = 1.0
    assert largest_stable_inductance(mu, CORNERS, SWEEP) is None


def test_missing_or_garbled_value_counts_as_unstable():
    mu = table({(corner, inductance): 1.1 for corner in CORNERS for inductance in SWEEP})
    del mu[("tt", 20.0)]
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == 10
    mu[("fast_cold", 5.0)] = float("nan")
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == 0


def test_lowest_mu_and_where():
    frequency = np.linspace(1e9, 100e9, 100)
    s = np.zeros((100, 2, 2), complex)
    s[:, 0, 0] = 0.2
    s[:, 1, 1] = np.where(frequency == frequency[37], 0.9, 0.3)
    s[:, 1, 0] = 5
    value, where = lowest_mu(frequency, s)
    # with S12 = 0, mu = 1 / |S22|
    assert value == pytest.approx(1 / 0.9)
    assert where == frequency[37]
    with pytest.raises(ValueError, match="does not cover"):
        lowest_mu(frequency[:-1], s[:-1])
