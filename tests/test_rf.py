import numpy as np
import pytest

from euclna import rf


def l_pad(forward=True):
    # 50 ohm in series, then 150 ohm across port 2
    s = np.array([[3, 6], [6, 1]]) / 11
    return s if forward else s[::-1, ::-1]


def test_mu_hand_values():
    # mu from port 1 is 2; from port 2, 5/3
    assert rf.mu(l_pad()) == pytest.approx(2.0)
    assert rf.mu(l_pad(forward=False)) == pytest.approx(5 / 3)


def test_mu_agrees_with_rollett():
    # mu > 1 exactly when K > 1 and |delta| < 1, over random two-ports, many of them with gain
    rng = np.random.default_rng(7)
    s = rng.uniform(0, 1, (2000, 2, 2)) * np.exp(2j * np.pi * rng.uniform(0, 1, (2000, 2, 2)))
    s[:, 1, 0] *= rng.uniform(0.5, 8, 2000)
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    stable = (k > 1) & (np.abs(delta) < 1)
    assert 100 < stable.sum() < 1900
    assert list(rf.mu(s) > 1) == list(stable)


def waves(s, drive_levels=(2.0, 2.0)):
    """Port runs that a two-port with this s would give, each source behind 50 ohm."""
    runs = []
    for port, level in enumerate(drive_levels):
        incident = np.zeros(2, complex)
        incident[port] = level / 2
        reflected = s @ incident
        drive = 2 * incident
        node = reflected + drive / 2
        runs.append({"drive1": np.array([drive[0]]), "port1": np.array([node[0]]),
                     "port2": np.array([node[1]]), "drive2": np.array([drive[1]])})
    return runs


@pytest.mark.parametrize("levels", [(2.0, 2.0), (1.0, 3.0)])
def test_network_recovers_s(levels):
    s = np.array([[0.3 + 0.1j, 0.05j], [5 - 2j, -0.2 + 0.4j]])
    network = rf.network(np.array([24.125e9]), waves(s, levels))
    assert network.s[0] == pytest.approx(s)
    assert network.z0[0] == pytest.approx([50, 50])


def test_network_needs_both_ports_driven():
    runs = waves(np.eye(2) * 0.1)
    for key in ("drive1", "drive2"):
        runs[1][key] = np.zeros(1)
    with pytest.raises(ValueError, match="independently"):
        rf.network(np.array([1e9]), runs)


FREQUENCY = np.arange(23.75e9, 24.5e9 + 1, 0.125e9)


@pytest.mark.parametrize("values", [
    np.array([-2, -9, -12, -14, -10, -5, -1.0]),
    np.array([-1, -5, -10, -14, -12, -9, -2.0]),
])
def test_worst_in_band_in_both_orders(values):
    # in band 24.0 to 24.25 GHz are the middle three; outside, the values are worse still
    expected_high = max(values[2:5])
    assert rf.highest(FREQUENCY, values, 24.0e9, 24.25e9) == expected_high
    assert rf.lowest(FREQUENCY, values, 24.0e9, 24.25e9) == -14
    assert expected_high in (-10, -12)


def test_band_must_be_covered():
    with pytest.raises(ValueError, match="does not cover"):
        rf.lowest(FREQUENCY, np.zeros(len(FREQUENCY)), 1e9, 60e9)


def test_at_needs_a_grid_point():
    values = np.arange(len(FREQUENCY))
    assert rf.at(FREQUENCY, values, 24.125e9) == 3
    with pytest.raises(ValueError, match="no point"):
        rf.at(FREQUENCY, values, 24.1e9)


def test_decibels():
    assert rf.decibels(np.array([0.1j, 10])) == pytest.approx([-20, 20])
    with pytest.raises(ValueError):
        rf.decibels(np.array([0.0]))


def test_noise_figure():
    source = 4 * rf.BOLTZMANN * 290 * 50
    assert rf.noise_figure_db(0.0) == 0
    assert rf.noise_figure_db(np.sqrt(source)) == pytest.approx(10 * np.log10(2))
    assert rf.noise_figure_db(np.sqrt(3 * source)) == pytest.approx(6.0206, abs=1e-4)
    for bad in (np.nan, -1e-9):
        with pytest.raises(ValueError):
            rf.noise_figure_db(bad)
