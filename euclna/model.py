"""Cascade model of the two stages cut at c1: S21, noise figure and input P1dB."""

from typing import NamedTuple

import numpy as np
import skrf

from . import compression
from .noise_parameters import FitError, NoiseParameters, fit
from .rf import Z0

# Grids of two stages count as one within this fraction of each frequency
GRID_MATCH = 1e-9

# Rapp fit
FIT_COMPRESSION_DB = 3.0
LEAST_COMPRESSION_DB = 1.0
REEXPANSION_DB = 0.1
FIT_ITERATIONS = 200
FIT_STEP = 1e-8
FIT_FLAT = 1e-12


# Small signal

def _s21(value):
    if isinstance(value, skrf.Network):
        return value.s[:, 1, 0]
    return np.asarray(value, complex)


def _reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def _output_reflection(s, gamma_source):
    """Gamma_out = S22 + S12 S21 Gamma_s / (1 - S11 Gamma_s)"""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    return s22 + s12 * s21 * gamma_source / (1 - s11 * gamma_source)


def check_reference(network, name):
    if not np.allclose(np.asarray(network.z0), Z0, rtol=0, atol=1e-9):
        raise ValueError(f"{name} is not referred to {Z0:g} ohm at every port")


def cascade(first, second):
    """The two-port of first followed by second (port 2 of first joined to port 1 of second).

    The result is exact whatever the reference impedance at the joint, which is why 50 ohm at c1 is fine.
    """
    for name, network in (("stage 1", first), ("stage 2", second)):
        if network.nports != 2:
            raise ValueError(f"{name} has {network.nports} ports, not 2")
        check_reference(network, name)
    check_grid(second.f, first.f, "stage 2")
    return first ** second


def output_impedance(network, source_ohms=Z0):
    """Impedance looking back into port 2 with source_ohms (complex, scalar or per frequency) at port 1."""
    check_reference(network, "the network")
    gamma_out = _output_reflection(network.s, _reflection(np.asarray(source_ohms, complex)))
    return Z0 * (1 + gamma_out) / (1 - gamma_out)


def available_gain(network, source_ohms=Z0):
    """Available power gain from source_ohms, linear, per frequency.

    Ga = |S21|^2 (1 - |Gamma_s|^2) / (|1 - S11 Gamma_s|^2 (1 - |Gamma_out|^2))
    """
    check_reference(network, "the network")
    gamma_source = _reflection(np.asarray(source_ohms, complex))
    gamma_out = _output_reflection(network.s, gamma_source)
    s11, s21 = network.s[:, 0, 0], network.s[:, 1, 0]
    return (np.abs(s21) ** 2 * (1 - np.abs(gamma_source) ** 2)
            / (np.abs(1 - s11 * gamma_source) ** 2 * (1 - np.abs(gamma_out) ** 2)))


def s21_error_db(model_s21, reference_s21):
    """| |S21 model| in dB - |S21 reference| in dB |, per frequency. Takes networks or complex S21."""
    modelled, reference = _s21(model_s21), _s21(reference_s21)
    if modelled.shape != reference.shape:
        raise ValueError(f"{modelled.size} model points against {reference.size} reference points")
    if not (np.all(np.isfinite(modelled)) and np.all(np.isfinite(reference))):
        raise ValueError("an S21 is not finite")
    if np.any(modelled == 0) or np.any(reference == 0):
        raise ValueError("an S21 is exactly zero, so it has no value in dB")
    return np.abs(20 * np.log10(np.abs(modelled)) - 20 * np.log10(np.abs(reference)))


# Noise

def noise_factor(parameters, source_impedance):
    """F = Fmin + Rn / Gs |Ys - Yopt|^2 at Ys = 1 / Zs, linear."""
    source_impedance = np.asarray(source_impedance, complex)
    if np.any(source_impedance.real <= 0):
        raise ValueError(f"a source impedance of {source_impedance} ohm has no positive real part, so F is undefined")
    return parameters.factor(1 / source_impedance)


def cascade_noise_factor(first_net, first_noise, second_net, second_noise, source_ohms=Z0):
    """Noise factor of the two stages in cascade, linear, per frequency.

    F = F1(Zs) + (F2(Zout1) - 1) / Ga1(Zs)

    Zout1 is stage 1's output impedance with Zs at its input and Ga1 its available gain from Zs. The
    noise of each stage is a sequence of NoiseParameters, one for each frequency of its network, so the
    model takes exactly the points that .noise ran and never interpolates between them.
    """
    check_noise(first_net.f, first_noise, "stage 1")
    check_noise(second_net.f, second_noise, "stage 2")
    check_grid(first_net.f, second_net.f, "stage 2")
    source = np.broadcast_to(np.asarray(source_ohms, complex), first_net.f.shape)

    first_factor = np.array([noise_factor(parameters, impedance) for parameters, impedance in zip(first_noise, source)])
    second_source = output_impedance(first_net, source)
    if np.any(second_source.real <= 0):
        raise ValueError("stage 1's output impedance has a real part of zero or less, so stage 2's noise is undefined")
    second_factor = np.array([noise_factor(parameters, impedance)
                              for parameters, impedance in zip(second_noise, second_source)])
    return first_factor + (second_factor - 1) / available_gain(first_net, source)


def fit_noise(frequency, admittances, factors, stage):
    """NoiseParameters at each frequency from noise factors (linear) at source admittances (S).

    factors has one row a frequency and one column a termination. admittances is either one row that
    holds at every frequency or a row for each frequency, as a series L or C gives.
    """
    frequency = np.asarray(frequency, float)
    factors = np.asarray(factors, float)
    admittances = np.asarray(admittances, complex)
    if factors.shape != (frequency.size, admittances.shape[-1]) or admittances.ndim > 2 or \
            (admittances.ndim == 2 and admittances.shape[0] != frequency.size):
        raise ValueError(f"{stage} noise: {factors.shape} noise factors for {frequency.size} frequencies "
                         f"and admittances of shape {admittances.shape}")
    admittances = np.broadcast_to(admittances, factors.shape)
    parameters = []
    for point, row_admittances, row in zip(frequency, admittances, factors):
        try:
            parameters.append(fit(row_admittances, row))
        except FitError as error:
            raise ValueError(f"{stage} noise at {point / 1e9:.6g} GHz: {error}") from None
    return parameters


# Data checks

def check_grid(frequency, reference, name):
    frequency, reference = np.asarray(frequency, float), np.asarray(reference, float)
    if frequency.shape != reference.shape:
        raise ValueError(f"{name} has {frequency.size} frequencies, not {reference.size}")
    if np.any(np.abs(frequency - reference) > GRID_MATCH * reference):
        index = int(np.argmax(np.abs(frequency - reference)))
        raise ValueError(f"{name} is on another frequency grid ({frequency[index]:.9g} Hz where "
                         f"{reference[index]:.9g} Hz is expected)")


def check_noise(frequency, noise, stage):
    if noise is None:
        raise ValueError(f"{stage} has no noise parameters")
    if len(noise) != len(frequency):
        raise ValueError(f"{stage} has noise parameters at {len(noise)} frequencies, not {len(frequency)}")
    for point, parameters in zip(frequency, noise):
        at = f"{stage} noise at {point / 1e9:.6g} GHz"
        if not isinstance(parameters, NoiseParameters):
            raise ValueError(f"{at} is not a NoiseParameters")
        if not (np.isfinite(parameters.fmin) and np.isfinite(parameters.rn) and np.isfinite(parameters.yopt)):
            raise ValueError(f"{at} is not finite")
        if parameters.fmin < 1 or parameters.rn <= 0 or parameters.yopt.real <= 0:
            raise ValueError(f"{at} is not a passive source's noise (Fmin {parameters.fmin:.4g}, "
                             f"Rn {parameters.rn:.4g} ohm, Gopt {parameters.yopt.real:.4g} S)")


def check_stage_data(networks, noise, frequency=None):
    """Raise a ValueError naming what is missing or garbled in the two stages' small-signal data.

    networks holds the two stages' skrf Networks and noise their NoiseParameters lists, stage 1 first.
    The grid is stage 1's unless frequency (Hz) is given.
    """
    if networks is None or len(networks) != 2:
        raise ValueError(f"the model needs two stages' S-parameters, got {0 if networks is None else len(networks)}")
    if noise is None or len(noise) != 2:
        raise ValueError(f"the model needs two stages' noise parameters, got {0 if noise is None else len(noise)}")
    for number, (network, parameters) in enumerate(zip(networks, noise), start=1):
        stage = f"stage {number}"
        if network is None:
            raise ValueError(f"{stage} has no S-parameters")
        if network.nports != 2:
            raise ValueError(f"{stage} has {network.nports} ports, not 2")
        check_reference(network, stage)
        if not np.all(np.isfinite(network.s)):
            raise ValueError(f"{stage} has an S-parameter that is not finite")
        check_grid(network.f, networks[0].f if frequency is None else frequency, stage)
        check_noise(network.f, parameters, stage)


# Compression

class RappCurve(NamedTuple):
    """AM-AM curve of a stage: output amplitude against input amplitude, both in volts."""
    gain: float
    saturation: float
    smoothness: float

    def __call__(self, amplitude):
        return rapp(amplitude, self.gain, self.saturation, self.smoothness)

    def input_1db(self):
        """Input amplitude 1 dB into compression: (saturation / gain) (10^(p / 10) - 1)^(1 / 2p)"""
        p = self.smoothness
        return self.saturation / self.gain * (10 ** (p / 10) - 1) ** (1 / (2 * p))


def rapp(amplitude, gain, saturation, smoothness):
    """gain a / (1 + (gain a / saturation)^(2p))^(1 / 2p), with p the smoothness."""
    amplitude = np.asarray(amplitude, float)
    return gain * amplitude * np.exp(-_log1p_power(np.log(gain * amplitude / saturation), smoothness) / (2 * smoothness))


def _log1p_power(log_ratio, smoothness):
    """ln(1 + exp(2p ln r)) without overflow at heavy drive"""
    return np.logaddexp(0, 2 * smoothness * log_ratio)


def _rapp_db(log_amplitude, parameters):
    """Output in dB of a volt and its derivatives by (ln gain, ln saturation, ln p)."""
    log_gain, log_saturation, log_smoothness = parameters
    p = np.exp(log_smoothness)
    x = log_gain + log_amplitude - log_saturation
    soft = _log1p_power(x, p)

    # u / (1 + u) with u = (gain a / saturation)^(2p)
    share = 0.5 * (1 + np.tanh(p * x))

    scale = 20 / np.log(10)
    output = scale * (log_gain + log_amplitude - soft / (2 * p))
    jacobian = scale * np.column_stack([1 - share, share, soft / (2 * p) - x * share])
    return output, jacobian


def fitted_levels(amplitude_in, amplitude_out, compression_db=FIT_COMPRESSION_DB):
    """Mask of the levels that fit_rapp uses: those up to compression_db of compression, and the first past it
    if its output still rises.

    Compression is counted from the gain at the lowest level. The chain's output falls again at heavy drive,
    which no Rapp curve can follow, so the levels beyond are left out, and so is any level whose output is
    not above the one before. Nor can it follow a gain that rises again, so a level whose gain is more than
    REEXPANSION_DB over the lowest gain so far ends the range, itself left out.
    """
    gain_db = 20 * np.log10(amplitude_out / amplitude_in)
    past = np.flatnonzero(gain_db <= gain_db[0] - compression_db)
    mask = np.ones(amplitude_in.size, bool)
    if past.size:
        mask[past[0] + 1:] = False
    falling = np.flatnonzero(np.diff(amplitude_out) <= 0)
    if falling.size:
        mask[falling[0] + 1:] = False
    expanding = np.flatnonzero(gain_db > np.minimum.accumulate(gain_db) + REEXPANSION_DB)
    if expanding.size:
        mask[expanding[0]:] = False
    return mask


def fit_rapp(amplitude_in, amplitude_out, iterations=FIT_ITERATIONS, gain=None):
    """Rapp curve through (input, output) amplitudes of a stage in volts, least squares on the output in dB.

    Levels up to 3 dB of compression and the first level past it are fitted (fitted_levels), and at least
    three of them are needed, the last compressed by 1 dB or more so that saturation and smoothness are
    both determined. Levenberg-Marquardt works on the logarithms of the parameters, so all stay positive,
    from the lowest level's gain, 1.2 times the highest fitted output and p = 1. A gain that is given
    (for example that of a small-signal level) is held, and only saturation and smoothness are fitted.
    """
    amplitude_in = np.asarray(amplitude_in, float)
    amplitude_out = np.asarray(amplitude_out, float)
    if amplitude_in.ndim != 1 or amplitude_in.shape != amplitude_out.shape:
        raise ValueError(f"{amplitude_in.size} input amplitudes but {amplitude_out.size} output amplitudes")
    if amplitude_in.size < 3:
        raise ValueError(f"{amplitude_in.size} drive levels, at least 3 are needed for a Rapp fit")
    if not (np.all(np.isfinite(amplitude_in)) and np.all(np.isfinite(amplitude_out))):
        raise ValueError("an amplitude is not finite")
    if np.any(amplitude_in <= 0) or np.any(amplitude_out <= 0):
        raise ValueError("an amplitude is zero or negative")
    if np.any(np.diff(amplitude_in) <= 0):
        raise ValueError("the input amplitudes must rise steadily")

    mask = fitted_levels(amplitude_in, amplitude_out)
    if mask.sum() < 3:
        raise ValueError(f"{mask.sum()} drive levels up to {FIT_COMPRESSION_DB:g} dB of compression, "
                         f"at least 3 are needed for a Rapp fit")
    log_in = np.log(amplitude_in[mask])
    target = 20 * np.log10(amplitude_out[mask])
    gain_db = target - 20 * np.log10(amplitude_in[mask])
    if gain_db[0] - gain_db[-1] < LEAST_COMPRESSION_DB:
        raise ValueError(f"the output compresses by only {gain_db[0] - gain_db[-1]:.2f} dB, at least "
                         f"{LEAST_COMPRESSION_DB:g} dB is needed to fit saturation and smoothness")

    if gain is not None and not (np.isfinite(gain) and gain > 0):
        raise ValueError(f"a held gain of {gain} is not a positive number")
    start = amplitude_out[0] / amplitude_in[0] if gain is None else gain
    free = [gain is None, True, True]
    held = np.log([start, 1.2 * amplitude_out[mask].max(), 1.0])

    def evaluate(values):
        full = held.copy()
        full[free] = values
        output, jacobian = _rapp_db(log_in, full)
        return output, jacobian[:, free]

    parameters = held[free]
    output, jacobian = evaluate(parameters)
    cost = np.sum((output - target) ** 2)
    damping = 1e-3
    for _ in range(iterations):
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ (output - target)
        try:
            step = -np.linalg.solve(normal + damping * np.diag(np.diag(normal)), gradient)
        except np.linalg.LinAlgError:
            raise ValueError("the Rapp fit does not converge (the levels do not determine all three parameters)") from None

        # A short step counts only while damping does not hold it back
        if np.max(np.abs(step)) < FIT_STEP and damping <= 1:
            break

        # A step far out can overflow, which counts as a step that does not lower the error
        trial = parameters + step
        with np.errstate(all="ignore"):
            trial_output, trial_jacobian = evaluate(trial)
            trial_cost = np.sum((trial_output - target) ** 2)

        # With noisy levels the step stalls near 1e-9 on rounding, where the error no longer changes
        if abs(trial_cost - cost) <= FIT_FLAT * cost and damping <= 1:
            break

        if np.isfinite(trial_cost) and trial_cost <= cost:
            parameters, output, jacobian, cost = trial, trial_output, trial_jacobian, trial_cost
            damping = max(damping / 10, 1e-12)
        else:
            damping *= 10
            if damping > 1e12:
                raise ValueError("the Rapp fit does not converge (no step lowers the error)")
    else:
        raise ValueError(f"the Rapp fit does not converge in {iterations} iterations")

    held[free] = parameters
    fitted_gain, saturation, smoothness = np.exp(held)
    return RappCurve(float(fitted_gain if gain is None else gain), float(saturation), float(smoothness))


class LinearCurve(NamedTuple):
    """A stage that does not compress by LEAST_COMPRESSION_DB at any level it was driven to: its small-signal
    gain, trusted up to the highest input amplitude (V) that it saw."""
    gain: float
    reach: float

    def __call__(self, amplitude):
        return self.gain * np.asarray(amplitude, float)


def fit_stage(amplitude_in, amplitude_out, gain):
    """The curve of one stage with its small-signal gain held: a Rapp fit, or a straight line where the stage
    compresses by less than LEAST_COMPRESSION_DB at every level.

    A straight line holds only as far as the stage was driven, so cascade_p1db refuses a P1dB beyond it.
    """
    amplitude_in = np.asarray(amplitude_in, float)
    amplitude_out = np.asarray(amplitude_out, float)
    if amplitude_in.size and np.all(amplitude_in > 0) and np.all(amplitude_out > 0):
        compression_db = 20 * np.log10(gain * amplitude_in / amplitude_out)
        if np.all(np.isfinite(compression_db)) and compression_db.max() < LEAST_COMPRESSION_DB:
            return LinearCurve(float(gain), float(amplitude_in.max()))
    return fit_rapp(amplitude_in, amplitude_out, gain=gain)


# Cascaded compression

def emf(dbm, ohms=Z0):
    """Peak EMF of a source whose available power is dbm behind ohms."""
    return np.sqrt(8 * ohms * 1e-3 * 10 ** (np.asarray(dbm, float) / 10))


def load_dbm(amplitude, ohms=Z0):
    """Power in dBm of a peak amplitude across a load of ohms."""
    return 10 * np.log10(np.asarray(amplitude, float) ** 2 / (2 * ohms) / 1e-3)


def cascade_p1db(stages, low_dbm=-70.0, high_dbm=10.0, step_db=0.01, ohms=Z0):
    """Input P1dB in dBm of the stages in cascade, each a curve from input to output amplitude (V).

    The first stage takes the peak EMF of a source behind ohms whose available power is the drive level,
    and the last stage gives the peak amplitude across ohms at rfout. The gain against available input
    power goes to compression.input_p1db on a grid from low_dbm to high_dbm, so low_dbm must be far below
    compression.
    """
    if not stages:
        raise ValueError("no stages to cascade")
    if not (high_dbm > low_dbm and step_db > 0):
        raise ValueError(f"the drive grid from {low_dbm:g} to {high_dbm:g} dBm in {step_db:g} dB steps is empty")
    levels = np.arange(low_dbm, high_dbm + step_db / 2, step_db)
    amplitude = emf(levels, ohms)
    for number, stage in enumerate(stages, start=1):
        amplitude = np.asarray(stage(amplitude), float)
        if amplitude.shape != levels.shape or not np.all(np.isfinite(amplitude)) or np.any(amplitude <= 0):
            raise ValueError(f"stage {number} gives no positive, finite amplitude at every drive level")
    p1db = compression.input_p1db(levels, load_dbm(amplitude, ohms) - levels)

    # a straight-line stage must have been driven as far as the cascade's P1dB drives it
    amplitude = emf(p1db, ohms)
    for number, stage in enumerate(stages, start=1):
        reach = getattr(stage, "reach", None)
        if reach is not None and amplitude > reach * (1 + 1e-9):
            raise ValueError(f"stage {number} was measured as a straight line up to {reach:.4g} V, but the cascade's "
                             f"P1dB of {p1db:.2f} dBm drives it to {float(amplitude):.4g} V")
        amplitude = stage(amplitude)
    return p1db
