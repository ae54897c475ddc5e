"""Tone amplitude and supply power from transient waveforms."""

import numpy as np


def _checked(time, *waves):
    time = np.asarray(time, float)
    if time.ndim != 1 or len(time) < 2 or np.any(np.diff(time) <= 0):
        raise ValueError("the time points must rise steadily, two or more of them")
    for wave in waves:
        if np.ndim(wave) and np.shape(wave) != time.shape:
            raise ValueError("a waveform does not have one value for each time point")
    return time


def resample(time, values, start, stop, points):
    """points values evenly spaced from start on, the last one a step short of stop."""
    time = _checked(time, values)
    if start < time[0] - 1e-6 * (stop - start) or stop > time[-1] + 1e-6 * (stop - start):
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is outside the record, {time[0]:.6g} to {time[-1]:.6g} s")
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def tone_amplitude(time, values, frequency, periods, stop=None, points_per_period=64):
    """Peak amplitude of the tone at frequency, over the last whole periods that end at stop (default: the record's end).

    The window holds a whole number of periods, so one DFT bin picks the tone without leakage from DC or harmonics.
    """
    time = _checked(time, values)
    if periods < 1 or int(periods) != periods:
        raise ValueError("periods must be a whole number, 1 or more")
    stop = time[-1] if stop is None else stop
    points = int(periods) * points_per_period
    grid, samples = resample(time, values, stop - periods / frequency, stop, points)
    return 2 * abs(np.sum(samples * np.exp(-2j * np.pi * frequency * grid))) / points


def supply_power(time, current, volts, start=None, stop=None):
    """Average power that a supply source delivers from start to stop.

    current is ngspice's branch current of the source, which flows into its positive terminal, so a source that
    delivers power has a negative current. volts is the source's voltage, a number or a waveform.
    """
    time = _checked(time, current, volts)
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    if not time[0] <= start < stop <= time[-1]:
        raise ValueError(f"the window {start:.6g} to {stop:.6g} s is not inside the record, {time[0]:.6g} to {time[-1]:.6g} s")

    power = -np.asarray(volts, float) * np.asarray(current, float) * np.ones_like(time)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, power)
    return np.sum((values[1:] + values[:-1]) / 2 * np.diff(points)) / (stop - start)
