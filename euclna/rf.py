"""S-parameters, stability and noise figure from the RF benches."""

import numpy as np
import skrf

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0

# A grid point counts as a named frequency within this fraction of it.
MATCH = 1e-6


def network(frequency, runs, z0=Z0):
    """A two-port skrf.Network from two AC runs, port 1 driven and then port 2.

    Each run gives {"drive1", "port1", "port2", "drive2"}: the source node behind each port's z0 resistor, and
    the port node. With the source behind exactly z0, the power waves (times sqrt(z0)) are a = drive / 2 and
    b = port - drive / 2, so S = B A^-1 holds whatever the drive levels are.
    """
    incident = np.empty((len(frequency), 2, 2), complex)
    reflected = np.empty_like(incident)
    for column, run in enumerate(runs):
        for row, port in enumerate(("1", "2")):
            drive, node = run["drive" + port], run["port" + port]
            incident[:, row, column] = drive / 2
            reflected[:, row, column] = node - drive / 2

    if np.any(np.abs(np.linalg.det(incident)) < 1e-12):
        raise ValueError("the two AC runs do not drive the ports independently (no AC source, or both alike)")
    s = reflected @ np.linalg.inv(incident)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=z0)


def mu(s):
    """Edwards-Sinsky mu from port 1; above 1 means unconditionally stable. s has the shape (..., 2, 2)."""
    s11, s12, s21, s22 = s[..., 0, 0], s[..., 0, 1], s[..., 1, 0], s[..., 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta) + np.abs(s12 * s21))


def decibels(s):
    magnitude = np.abs(s)
    if np.any(magnitude == 0):
        raise ValueError("an S-parameter is exactly zero, so it has no value in dB")
    return 20 * np.log10(magnitude)


def band(frequency, low, high):
    """The points of a sweep from low to high, both included. The sweep must reach both ends."""
    frequency = np.asarray(frequency)
    if frequency.min() > low * (1 + MATCH) or frequency.max() < high * (1 - MATCH):
        raise ValueError(f"the sweep from {frequency.min():.6g} to {frequency.max():.6g} Hz does not cover {low:.6g} to {high:.6g} Hz")
    inside = (frequency >= low * (1 - MATCH)) & (frequency <= high * (1 + MATCH))
    if not inside.any():
        raise ValueError(f"the sweep has no point from {low:.6g} to {high:.6g} Hz")
    return inside


def at(frequency, values, target):
    """The value at a grid point of the sweep. A frequency between points is an error, not an interpolation."""
    frequency = np.asarray(frequency)
    index = np.argmin(np.abs(frequency - target))
    if abs(frequency[index] - target) > MATCH * target:
        raise ValueError(f"the sweep has no point at {target:.6g} Hz (nearest {frequency[index]:.6g} Hz)")
    return values[index]


def highest(frequency, values, low, high):
    return np.max(np.asarray(values)[band(frequency, low, high)])


def lowest(frequency, values, low, high):
    return np.min(np.asarray(values)[band(frequency, low, high)])


def noise_factor(input_noise, source_ohms=Z0):
    """Noise factor from the input-referred noise density (V per root Hz at the source EMF).

    The source's own noise is taken at T0 = 290 K whatever the simulation temperature, as the definition
    of noise figure asks, so the terminations in the deck must be noiseless.
    """
    input_noise = np.asarray(input_noise, float)
    if np.any(~np.isfinite(input_noise)) or np.any(input_noise < 0):
        raise ValueError(f"the input-referred noise {input_noise} is not a real noise density")
    return 1 + input_noise ** 2 / (4 * BOLTZMANN * T0 * np.asarray(source_ohms, float))


def noise_figure_db(input_noise, source_ohms=Z0):
    return 10 * np.log10(noise_factor(input_noise, source_ohms))
