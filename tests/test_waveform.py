import numpy as np
import pytest

from euclna.waveform import supply_power, tone_amplitude

FREQUENCY = 24.125e9
PERIOD = 1 / FREQUENCY


def uneven_time(stop, points, seed=1):
    """Sorted time points with random spacing, as a transient with a varying step gives."""
    inner = np.sort(np.random.default_rng(seed).uniform(0, stop, points - 2))
    return np.concatenate(([0.0], inner, [stop]))


def test_tone_amplitude_over_the_last_periods():
    time = uneven_time(40 * PERIOD, 40 * 400)
    phase = 2 * np.pi * FREQUENCY * time
    # amplitude 0.5 for the first 20 periods, 0.2 in the last 20, over DC and two harmonics
    amplitude = np.where(time < 20 * PERIOD, 0.5, 0.2)
    values = 0.3 + amplitude * np.cos(phase + 0.7) + 0.05 * np.sin(2 * phase) - 0.02 * np.cos(3 * phase)

    assert tone_amplitude(time, values, FREQUENCY, periods=10) == pytest.approx(0.2, rel=2e-3)
    assert tone_amplitude(time, values, 2 * FREQUENCY, periods=20) == pytest.approx(0.05, rel=5e-3)
    assert tone_amplitude(time, values, FREQUENCY, periods=10, stop=20 * PERIOD) == pytest.approx(0.5, rel=2e-3)


def test_tone_amplitude_of_a_sine():
    time = np.linspace(0, 8 * PERIOD, 2001)
    values = -1.5 * np.sin(2 * np.pi * FREQUENCY * time)
    assert tone_amplitude(time, values, FREQUENCY, periods=8) == pytest.approx(1.5, rel=1e-3)


def test_tone_amplitude_needs_whole_periods_inside_the_record():
    time = np.linspace(0, 5 * PERIOD, 501)
    values = np.sin(2 * np.pi * FREQUENCY * time)
    with pytest.raises(ValueError, match="outside the record"):
        tone_amplitude(time, values, FREQUENCY, periods=6)
    with pytest.raises(ValueError, match="whole number"):
        tone_amplitude(time, values, FREQUENCY, periods=2.5)


def test_supply_power_from_the_source_current():
    # ngspice's current flows into the source, so a 10 mA load reads -10 mA; 1.5 V gives 15 mW
    time = uneven_time(5 * PERIOD, 3000)
    current = -(10e-3 + 3e-3 * np.sin(2 * np.pi * FREQUENCY * time))
    assert supply_power(time, current, 1.5) == pytest.approx(15e-3, rel=1e-3)


def test_supply_power_with_a_moving_voltage():
    # mean of v i: 1.5 V x 10 mA plus 0.1 V x 2 mA / 2 in phase, 15.1 mW (not 15.0 from the means alone)
    time = uneven_time(5 * PERIOD, 4000)
    wave = np.sin(2 * np.pi * FREQUENCY * time)
    volts = 1.5 + 0.1 * wave
    current = -(10e-3 + 2e-3 * wave)
    assert supply_power(time, current, volts) == pytest.approx(15.1e-3, rel=1e-3)


def test_supply_power_over_a_window():
    # 5 mA until 1 ns, then 20 mA; from 2 ns to 4 ns only the second
    time = np.linspace(0, 4e-9, 4001)
    current = -np.where(time < 1e-9, 5e-3, 20e-3)
    assert supply_power(time, current, 1.5, start=2e-9, stop=4e-9) == pytest.approx(30e-3, rel=1e-6)
    assert supply_power(time, current, 1.5) == pytest.approx(1.5 * (5e-3 + 3 * 20e-3) / 4, rel=1e-3)
    with pytest.raises(ValueError, match="not inside"):
        supply_power(time, current, 1.5, start=3e-9, stop=5e-9)
