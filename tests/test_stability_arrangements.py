import pytest

from euclna.corners import ValuesError
from euclna.stability import largest_stable_inductance, read_sweep, spice_number, worst_mu

CORNERS = ["tt", "fast_cold"]
SWEEP = [0, 5, 10, 15]


def flat(value=1.1):
    return {(corner, float(inductance)): value for corner in CORNERS for inductance in SWEEP}


# reading the sweep

def test_rows_by_corner_and_inductance():
    values = {("mu_separate", "tt lvss=0p"): 1.07, ("mu_separate", "tt lvss=5p"): 0.93,
              ("mu_separate", "fast_cold lvss=0.01n"): 1.2, ("mu_separate_ghz", "tt lvss=5p"): 82.5,
              ("mu_shared", "tt lvss=5p"): 0.5}
    assert read_sweep(values, "mu_separate", CORNERS) == {("tt", 0.0): 1.07, ("tt", 5.0): 0.93,
                                                          ("fast_cold", 10.0): 1.2}
    assert read_sweep(values, "mu_separate_ghz", CORNERS) == {("tt", 5.0): 82.5}


def test_a_fixed_parameter_must_be_there_at_its_value():
    values = {("mu_separate", "tt lvss=20p rsub=20.0"): 1.02}
    assert read_sweep(values, "mu_separate", CORNERS, fixed={"rsub": 20}) == {("tt", 20.0): 1.02}
    with pytest.raises(ValuesError, match="sets lvss, rsub"):
        read_sweep(values, "mu_separate", CORNERS)
    with pytest.raises(ValuesError, match="not run at"):
        read_sweep(values, "mu_separate", CORNERS, fixed={"rsub": "7.4k"})
    with pytest.raises(ValuesError, match="sets lvss, not lvss, rsub"):
        read_sweep({("mu_separate", "tt lvss=20p"): 1.0}, "mu_separate", CORNERS, fixed={"rsub": 20})


@pytest.mark.parametrize("where, error", [
    ("tt", "sets nothing, not lvss"),
    ("hot lvss=5p", "no corner"),
    ("tt lvss=5p stray", "no corner"),
    ("tt lvss=5p lvss=10p", "no corner"),
    ("tt lvss=5x", "SPICE number"),
    ("tt lvss=", "SPICE number"),
])
def test_a_garbled_where_fails(where, error):
    with pytest.raises(ValuesError, match=error):
        read_sweep({("mu_separate", where): 1.0}, "mu_separate", CORNERS)


def test_two_values_at_one_point_fail():
    values = {("mu_separate", "tt lvss=5p"): 1.1, ("mu_separate", "tt lvss=5.0p"): 0.9}
    with pytest.raises(ValuesError, match="two values"):
        read_sweep(values, "mu_separate", CORNERS)


def test_spice_numbers():
    assert spice_number("5p") == pytest.approx(5e-12)
    assert spice_number("7.4k") == pytest.approx(7400)
    assert spice_number("1.613e-11") == pytest.approx(16.13e-12)
    assert spice_number("20.0") == 20
    for text in ("", "p", "5 p", "1e", "5pH"):
        with pytest.raises(ValueError):
            spice_number(text)


# the largest safe inductance

def test_largest_safe_inductance_and_its_limit():
    mu = flat()
    mu[("fast_cold", 10.0)], mu[("tt", 10.0)] = 0.97, 0.99
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (5, ("fast_cold", 10.0))
    assert largest_stable_inductance(mu, CORNERS[::-1], SWEEP[::-1]) == (5, ("fast_cold", 10.0))
    mu[("fast_cold", 10.0)], mu[("tt", 10.0)] = 0.99, 0.97
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (5, ("tt", 10.0))
    assert largest_stable_inductance(mu, CORNERS[::-1], SWEEP[::-1]) == (5, ("tt", 10.0))


def test_every_inductance_safe_has_no_limit():
    assert largest_stable_inductance(flat(), CORNERS, SWEEP) == (15, None)


def test_a_stable_value_past_a_miss_does_not_count():
    mu = flat()
    mu[("tt", 5.0)] = 0.8
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (0, ("tt", 5.0))


def test_mu_of_exactly_one_is_a_miss():
    mu = flat()
    mu[("fast_cold", 0.0)] = 1.0
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (None, ("fast_cold", 0.0))


def test_a_missing_or_garbled_value_stops_the_climb():
    mu = flat()
    del mu[("fast_cold", 15.0)]
    mu[("tt", 15.0)] = 0.5
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (10, ("fast_cold", 15.0))
    mu[("tt", 5.0)] = float("nan")
    assert largest_stable_inductance(mu, CORNERS, SWEEP) == (0, ("tt", 5.0))


# the worst mu

def test_worst_mu_in_both_orders():
    mu = flat()
    mu[("tt", 15.0)], mu[("fast_cold", 10.0)] = 1.05, 1.02
    assert worst_mu(mu, CORNERS, SWEEP) == (("fast_cold", 10.0), 1.02)
    assert worst_mu(mu, CORNERS[::-1], SWEEP[::-1]) == (("fast_cold", 10.0), 1.02)
    mu[("tt", 15.0)], mu[("fast_cold", 10.0)] = 1.02, 1.05
    assert worst_mu(mu, CORNERS, SWEEP) == (("tt", 15.0), 1.02)
    assert worst_mu(mu, CORNERS, [15]) == (("tt", 15.0), 1.02)
    assert worst_mu(mu, CORNERS[::-1], [10]) == (("fast_cold", 10.0), 1.05)


def test_worst_mu_fails_on_a_missing_or_garbled_value():
    mu = flat()
    del mu[("fast_cold", 5.0)]
    with pytest.raises(ValueError, match="no mu at fast_cold and 5 pH"):
        worst_mu(mu, CORNERS, SWEEP)
    assert worst_mu(mu, CORNERS, [10]) == (("tt", 10.0), 1.1)
    mu[("tt", 10.0)] = float("nan")
    with pytest.raises(ValueError, match="not finite"):
        worst_mu(mu, CORNERS, [10])
