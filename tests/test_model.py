import numpy as np
import pytest
import skrf

from euclna import model
from euclna.noise_parameters import NoiseParameters, fit

FREQUENCY = skrf.Frequency(22, 26, 9, unit="GHz")
MEDIA = skrf.media.DefinedGammaZ0(FREQUENCY)
TERMINATIONS = np.array([50, 25, 100, 50 + 50j, 50 - 50j, 30 + 80j])


# Matched pi attenuators

def pi_resistors(loss_db):
    """(shunt, series) ohms of a pi attenuator matched to 50 ohm"""
    k = 10 ** (loss_db / 20)
    return 50 * (k + 1) / (k - 1), 50 * (k * k - 1) / (2 * k)


def pi_attenuator(loss_db):
    shunt, series = pi_resistors(loss_db)
    return MEDIA.shunt_resistor(shunt) ** MEDIA.resistor(series) ** MEDIA.shunt_resistor(shunt)


def pi_noise_factor(loss_db, source_ohms):
    """F at 290 K by nodal analysis: each resistor's noise current (4kTG) carried to the open output node."""
    shunt, series = pi_resistors(loss_db)
    source = 1 / source_ohms
    admittance = np.array([[source + 1 / shunt + 1 / series, -1 / series],
                           [-1 / series, 1 / series + 1 / shunt]])
    to_output = np.linalg.inv(admittance)[1]
    from_source = abs(to_output[0]) ** 2 * source.real
    from_resistors = (abs(to_output[0]) ** 2 / shunt + abs(to_output[0] - to_output[1]) ** 2 / series
                      + abs(to_output[1]) ** 2 / shunt)
    return 1 + from_resistors / from_source


def pi_noise(loss_db):
    factors = [pi_noise_factor(loss_db, impedance) for impedance in TERMINATIONS]
    return fit(1 / TERMINATIONS, factors)


@pytest.mark.parametrize("loss_db", [3.0, 6.0])
def test_attenuator_noise_parameters(loss_db):
    # Fmin = L at Zopt = 50 ohm, and Rn = Z0 (L - 1 / L) / 4 from F = 1 / Ga with S11 = S22 = 0
    loss = 10 ** (loss_db / 10)
    parameters = pi_noise(loss_db)
    assert parameters.fmin == pytest.approx(loss, rel=1e-6)
    assert parameters.zopt == pytest.approx(50, rel=1e-6)
    assert parameters.rn == pytest.approx(50 * (loss - 1 / loss) / 4, rel=1e-6)


@pytest.mark.parametrize("first_db, second_db", [(3.0, 6.0), (6.0, 3.0)])
def test_attenuators_in_cascade_have_their_loss_as_nf(first_db, second_db):
    first, second = pi_attenuator(first_db), pi_attenuator(second_db)
    points = len(FREQUENCY)
    factor = model.cascade_noise_factor(first, [pi_noise(first_db)] * points, second, [pi_noise(second_db)] * points)
    assert 10 * np.log10(factor) == pytest.approx(np.full(points, 9.0), abs=0.01)
    assert np.max(model.s21_error_db(model.cascade(first, second), np.full(points, 10 ** (-9 / 20)))) < 0.01


# Mismatched passive stages

def passive_noise(network):
    """A passive two-port at 290 K has F = 1 / Ga from any source."""
    factors = np.column_stack([1 / model.available_gain(network, impedance) for impedance in TERMINATIONS])
    return model.fit_noise(network.f, 1 / TERMINATIONS, factors, "passive stage")


def lossy_pair():
    first = MEDIA.resistor(20) ** MEDIA.shunt_capacitor(150e-15) ** MEDIA.inductor(0.2e-9) ** MEDIA.shunt_resistor(200)
    second = MEDIA.shunt_resistor(80) ** MEDIA.inductor(0.3e-9) ** MEDIA.resistor(30) ** MEDIA.shunt_resistor(120)
    return first, second


def test_series_resistor_by_hand():
    # Zs + R looking back, and Ga = Rs / (Rs + R)
    resistor = MEDIA.resistor(30)
    assert model.output_impedance(resistor, 20) == pytest.approx(np.full(len(FREQUENCY), 50), rel=1e-12)
    assert model.available_gain(resistor, 20) == pytest.approx(np.full(len(FREQUENCY), 20 / 50), rel=1e-12)


@pytest.mark.parametrize("source_ohms", [50, 35 + 20j])
def test_friis_uses_stage_one_output_impedance(source_ohms):
    first, second = lossy_pair()
    factor = model.cascade_noise_factor(first, passive_noise(first), second, passive_noise(second), source_ohms)
    assert factor == pytest.approx(1 / model.available_gain(first ** second, source_ohms), rel=1e-6)

    # Friis with 50 ohm before stage 2 misses by far more, so the case tells the two apart
    naive = (np.array([model.noise_factor(parameters, source_ohms) for parameters in passive_noise(first)])
             + (np.array([model.noise_factor(parameters, 50) for parameters in passive_noise(second)]) - 1)
             / model.available_gain(first, source_ohms))
    assert np.max(np.abs(10 * np.log10(naive / factor))) > 0.1


# Compression

def rapp_block(gain_db, p1db_dbm, smoothness):
    """Rapp curve of a 50 ohm block, amplitude in and out, whose input P1dB is p1db_dbm"""
    gain = 10 ** (gain_db / 20)
    amplitude = np.sqrt(2 * 50 * 1e-3 * 10 ** (p1db_dbm / 10))
    saturation = gain * amplitude / (10 ** (smoothness / 10) - 1) ** (1 / (2 * smoothness))
    return model.RappCurve(gain, saturation, smoothness)


def matched_first(block):
    # a matched input sees half the source EMF
    return lambda emf: block(emf / 2)


def textbook_p1db(first_gain_db, first_p1db, second_p1db):
    inverse = 1 / 10 ** (first_p1db / 10) + 10 ** (first_gain_db / 10) / 10 ** (second_p1db / 10)
    return 10 * np.log10(1 / inverse)


def test_single_block_keeps_its_p1db():
    assert model.cascade_p1db([matched_first(rapp_block(12, -15, 2))]) == pytest.approx(-15, abs=0.005)


@pytest.mark.parametrize("first, second", [((10, -10), (12, -5)), ((12, -5), (10, -10)),
                                           ((15, -20), (6, -3)), ((6, -3), (15, -20))])
def test_cascaded_p1db_follows_the_textbook_formula(first, second):
    # With p = 1 the Rapp curve is Pout = G P / (1 + G P / Psat), and two such blocks cascade to another one
    # whose input P1dB obeys the formula exactly, so only the grid's interpolation is left in the tolerance.
    # At p = 2 and up the formula reads up to 2 dB low where the stages compress together.
    stages = [matched_first(rapp_block(*first, 1.0)), rapp_block(*second, 1.0)]
    assert model.cascade_p1db(stages) == pytest.approx(textbook_p1db(first[0], first[1], second[1]), abs=0.01)


@pytest.mark.parametrize("first, second", [((10, -10), (12, -5)), ((12, -5), (10, -10)), ((10, -20), (10, -10))])
def test_hard_blocks_lie_between_textbook_and_weakest_stage(first, second):
    # A hard curve (p = 3) compresses late and fast, so the cascade is at most the weaker stage's input-referred
    # P1dB and at least the textbook value
    stages = [matched_first(rapp_block(*first, 3.0)), rapp_block(*second, 3.0)]
    result = model.cascade_p1db(stages)
    assert textbook_p1db(first[0], first[1], second[1]) <= result <= min(first[1], second[1] - first[0]) + 0.01


def drive(curve, levels=25):
    amplitude = np.logspace(-3, 0, levels)
    return amplitude, curve(amplitude)


@pytest.mark.parametrize("smoothness", [0.7, 1.7, 4.0])
def test_fit_recovers_its_curve(smoothness):
    truth = model.RappCurve(8.0, 0.5, smoothness)
    result = model.fit_rapp(*drive(truth))
    assert result == pytest.approx(truth, rel=1e-6)


def test_fit_recovers_its_curve_through_noise():
    truth = model.RappCurve(8.0, 0.5, 1.7)
    amplitude, output = drive(truth)
    output = output * 10 ** (np.random.default_rng(7).normal(0, 0.02, output.size) / 20)
    gain, saturation, smoothness = model.fit_rapp(amplitude, output)
    assert gain == pytest.approx(8.0, rel=0.01)
    assert saturation == pytest.approx(0.5, rel=0.01)
    assert smoothness == pytest.approx(1.7, rel=0.05)



def test_fit_with_held_gain_recovers_its_curve():
    truth = model.RappCurve(8.0, 0.5, 1.7)
    amplitude, output = drive(truth)
    assert model.fit_rapp(amplitude, output, gain=8.0) == pytest.approx(truth, rel=1e-6)


def test_held_gain_is_kept():
    # a gain 1 dB high is kept, and saturation and smoothness take up what they can
    amplitude, output = drive(model.RappCurve(8.0, 0.5, 1.7))
    assert model.fit_rapp(amplitude, output, gain=8.0 * 10 ** 0.05).gain == 8.0 * 10 ** 0.05

def test_fit_leaves_out_the_fall_at_heavy_drive():
    # the output sinks once past 6 dB of compression, as the chain's does
    truth = model.RappCurve(8.0, 0.5, 1.7)
    amplitude, output = drive(truth, 31)
    heavy = 20 * np.log10(8 * amplitude / output) > 6
    output[heavy] = output[heavy] / (1 + 20 * (amplitude[heavy] - amplitude[heavy][0]))
    assert output[-1] < output[heavy][0] / 2
    assert model.fit_rapp(amplitude, output) == pytest.approx(truth, rel=1e-6)



def test_fit_leaves_out_a_level_whose_output_has_fallen():
    # the first level past 3 dB of compression already gives less output than the one before
    truth = model.RappCurve(8.0, 0.5, 1.7)
    amplitude = np.array([0.002, 0.02, 0.04, 0.06, 0.075, 0.12])
    output = truth(amplitude)
    output[-1] = 0.9 * output[-2]
    assert model.fitted_levels(amplitude, output).tolist() == [True] * 5 + [False]
    assert model.fit_rapp(amplitude, output) == pytest.approx(truth, rel=1e-6)


# The cut at c1

def whole_network():
    # series C, then shunt L and R at c1, then a lossy second half without gain
    first = MEDIA.capacitor(100e-15) ** MEDIA.shunt_inductor(0.3e-9) ** MEDIA.shunt_resistor(100)
    second = MEDIA.resistor(25) ** MEDIA.shunt_resistor(150)
    return first, second


def test_correct_cut_matches_the_whole():
    first, second = whole_network()
    reference = MEDIA.capacitor(100e-15) ** MEDIA.shunt_inductor(0.3e-9) ** MEDIA.shunt_resistor(100) \
        ** MEDIA.resistor(25) ** MEDIA.shunt_resistor(150)
    assert np.max(model.s21_error_db(model.cascade(first, second), reference)) < 0.01


def test_shunt_part_in_both_halves_is_caught():
    first, second = whole_network()
    reference = model.cascade(first, second)
    doubled = MEDIA.shunt_inductor(0.3e-9) ** MEDIA.shunt_resistor(100) ** second
    assert np.min(model.s21_error_db(model.cascade(first, doubled), reference)) > 0.5


# Missing or garbled data

def stage_data():
    first, second = whole_network()
    noise = NoiseParameters(fmin=1.3, rn=20.0, yopt=1 / (45 + 30j))
    return [first, second], [[noise] * len(FREQUENCY), [noise] * len(FREQUENCY)]


def test_good_stage_data_pass():
    model.check_stage_data(*stage_data(), frequency=FREQUENCY.f)


def garble(change):
    networks, noise = stage_data()
    change(networks, noise)
    return networks, noise


def nan_in_s(networks, noise):
    networks[1] = networks[1].copy()
    networks[1].s[3, 1, 0] = np.nan


def other_grid(networks, noise):
    networks[1] = skrf.Network(frequency=skrf.Frequency(22, 26, 9, unit="GHz").f * (1 + 1e-4), s=networks[1].s, z0=50)


def short_noise(networks, noise):
    noise[0] = noise[0][:-1]


def bad_yopt(networks, noise):
    noise[1][4] = NoiseParameters(fmin=1.3, rn=20.0, yopt=complex(-0.01, 0.01))


def other_reference(networks, noise):
    networks[0] = skrf.Network(frequency=FREQUENCY, s=networks[0].s, z0=75)


@pytest.mark.parametrize("change, complaint", [
    (lambda networks, noise: networks.pop(), "two stages' S-parameters, got 1"),
    (lambda networks, noise: networks.__setitem__(1, None), "stage 2 has no S-parameters"),
    (lambda networks, noise: noise.__setitem__(0, None), "stage 1 has no noise parameters"),
    (nan_in_s, "stage 2 has an S-parameter that is not finite"),
    (other_grid, "stage 2 is on another frequency grid"),
    (short_noise, "stage 1 has noise parameters at 8 frequencies, not 9"),
    (bad_yopt, "stage 2 noise at 24 GHz is not a passive source's noise"),
    (other_reference, "stage 1 is not referred to 50 ohm"),
])
def test_garbled_stage_data_raise(change, complaint):
    with pytest.raises(ValueError, match=complaint):
        model.check_stage_data(*garble(change))


def test_grid_other_than_the_bench_raises():
    networks, noise = stage_data()
    with pytest.raises(ValueError, match="stage 1 has 9 frequencies, not 5"):
        model.check_stage_data(networks, noise, frequency=np.linspace(22e9, 26e9, 5))


def test_three_terminations_raise():
    factors = np.full((len(FREQUENCY), 3), 1.5)
    with pytest.raises(ValueError, match="stage 2 noise at 22 GHz: 3 terminations, at least 4"):
        model.fit_noise(FREQUENCY.f, 1 / TERMINATIONS[:3], factors, "stage 2")


def test_cascade_on_two_grids_raises():
    first, second = whole_network()
    with pytest.raises(ValueError, match="another frequency grid"):
        model.cascade(first, skrf.Network(frequency=FREQUENCY.f * 1.01, s=second.s, z0=50))


@pytest.mark.parametrize("amplitude_in, amplitude_out, complaint", [
    ([0.01, 0.1], [0.08, 0.7], "2 drive levels, at least 3"),
    ([0.01, 0.1, 0.2], [0.08, 0.7], "3 input amplitudes but 2 output"),
    ([0.01, 0.1, 0.2, 0.4], [0.08, np.nan, 1.0, 1.1], "not finite"),
    ([0.01, 0.1, 0.2, 0.4], [0.08, 0.0, 1.0, 1.1], "zero or negative"),
    ([0.01, 0.2, 0.1, 0.4], [0.08, 0.7, 1.0, 1.1], "rise steadily"),
    ([0.01, 0.02, 0.04, 0.08], [0.08, 0.16, 0.32, 0.63], "compresses by only 0.1"),
    ([0.01, 0.5, 1.0, 2.0], [0.08, 0.4, 0.4, 0.4], "2 drive levels up to 3 dB"),
])
def test_bad_drive_data_raise(amplitude_in, amplitude_out, complaint):
    with pytest.raises(ValueError, match=complaint):
        model.fit_rapp(amplitude_in, amplitude_out)


def test_fit_stops_where_the_gain_rises_again():
    # a stage that compresses by 1.5 dB and then expands as its neighbour's input changes
    amplitude = np.array([0.001, 0.01, 0.02, 0.04, 0.08])
    gain_db = np.array([0.0, -0.6, -1.5, 0.5, 1.0])
    output = 4.0 * amplitude * 10 ** (gain_db / 20)
    assert model.fitted_levels(amplitude, output).tolist() == [True, True, True, False, False]
    curve = model.fit_rapp(amplitude, output, gain=4.0)
    assert 20 * np.log10(curve(0.02) / (4.0 * 0.02)) == pytest.approx(-1.5, abs=0.05)


def test_stage_without_compression_is_a_straight_line():
    amplitude = np.array([0.001, 0.01, 0.02, 0.04])
    curve = model.fit_stage(amplitude, 4.0 * amplitude * np.array([1.0, 0.99, 0.97, 1.1]), gain=4.0)
    assert curve == model.LinearCurve(4.0, 0.04)


def test_compressing_stage_is_a_rapp_curve():
    truth = model.RappCurve(8.0, 0.5, 1.7)
    amplitude, output = drive(truth)
    assert model.fit_stage(amplitude, output, gain=8.0) == pytest.approx(truth, rel=1e-6)


def test_straight_line_stage_within_its_reach():
    # a matched 10 dB line (half the EMF times its gain) ahead of a block of -20 dBm input P1dB: the P1dB
    # falls by the line's gain, at an EMF of 20 mV, well within the line's reach of 1 V
    line = model.LinearCurve(10 ** (10 / 20) / 2, reach=1.0)
    assert model.cascade_p1db([line, rapp_block(10.0, -20.0, 1.0)]) == pytest.approx(-30.0, abs=0.01)


def test_straight_line_stage_beyond_its_reach_raises():
    line = model.LinearCurve(10 ** (10 / 20) / 2, reach=0.001)
    with pytest.raises(ValueError, match="straight line up to 0.001 V"):
        model.cascade_p1db([line, rapp_block(10.0, -20.0, 1.0)])


def test_held_gain_that_is_not_a_gain_raises():
    with pytest.raises(ValueError, match="held gain of -1"):
        model.fit_rapp(*drive(model.RappCurve(8.0, 0.5, 1.7)), gain=-1)


def test_fit_that_runs_out_of_iterations_raises():
    with pytest.raises(ValueError, match="does not converge in 2 iterations"):
        model.fit_rapp(*drive(model.RappCurve(8.0, 0.5, 1.7)), iterations=2)
