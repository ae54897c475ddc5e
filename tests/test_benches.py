import numpy as np
import pytest

from conftest import CASES

Z0 = 50.0
BAND = [24.0e9, 24.125e9, 24.25e9]


def decibels(value):
    return 20 * np.log10(np.abs(value))


def series_then_shunt(frequency, r, l, c, rshunt):
    """S of a series R, L, C followed by a shunt resistor, from its ABCD matrix."""
    omega = 2 * np.pi * np.asarray(frequency)
    z = r + 1j * omega * l + 1 / (1j * omega * c)
    y = 1 / rshunt
    a, b, cc, d = 1 + z * y, z, y, 1
    total = a + b / Z0 + cc * Z0 + d
    return {"s11": (a + b / Z0 - cc * Z0 - d) / total, "s21": 2 / total,
            "s22": (-a + b / Z0 - cc * Z0 + d) / total}


# noise figure

@pytest.mark.parametrize("loss_db", [3, 10])
def test_attenuator_noise_figure_is_its_loss_at_290_kelvin(bench, loss_db):
    figures = bench("noise", [".temp 16.85", f".include {CASES / 'attenuator.spice'}",
                              f"xpad rfin rfout attenuator loss_db={loss_db}"])
    assert figures.keys() == {"nf_db"}
    assert figures["nf_db"] == pytest.approx(loss_db, abs=0.05)


@pytest.mark.parametrize("celsius, expected_db", [(125, 3.74), (-40, 2.55)])
def test_attenuator_noise_figure_follows_its_temperature(bench, celsius, expected_db):
    # A matched loss L at T has F = 1 + (L - 1) T / 290, with the source still at 290 K.
    loss = 10 ** 0.3
    exact = 10 * np.log10(1 + (loss - 1) * (celsius + 273.15) / 290)
    assert exact == pytest.approx(expected_db, abs=0.005)

    figures = bench("noise", [f".temp {celsius}", f".include {CASES / 'attenuator.spice'}",
                              "xpad rfin rfout attenuator loss_db=3"])
    assert figures["nf_db"] == pytest.approx(exact, abs=0.05)


# S-parameters

def test_series_resistor(bench):
    # S21 = 2 Z0 / (2 Z0 + R), S11 = S22 = R / (2 Z0 + R); mu is exactly 1 for any series resistor
    figures = bench("sparam", ["Rseries rfin rfout 30"])
    assert figures.keys() == {"s21_db", "s11_db", "s22_db", "mu_min"}
    assert figures["s21_db"] == pytest.approx(decibels(100 / 130), abs=0.01)
    assert figures["s11_db"] == pytest.approx(decibels(30 / 130), abs=0.01)
    assert figures["s22_db"] == pytest.approx(decibels(30 / 130), abs=0.01)
    assert figures["mu_min"] == pytest.approx(1.0, abs=1e-4)


@pytest.mark.parametrize("reversed_ports", [False, True])
def test_l_pad_in_both_orders(bench, reversed_ports):
    # 50 ohm in series, then 150 ohm across port 2: S11 = 3/11, S22 = 1/11, S21 = 6/11, and mu from
    # port 1 is 2 (from port 2 it would be 5/3)
    nodes = ("rfout", "rfin") if reversed_ports else ("rfin", "rfout")
    figures = bench("sparam", [f"Rseries {nodes[0]} {nodes[1]} 50", f"Rshunt {nodes[1]} 0 150"])
    match = {"s11_db": decibels(3 / 11), "s22_db": decibels(1 / 11)}
    if reversed_ports:
        match = {"s11_db": match["s22_db"], "s22_db": match["s11_db"]}
    assert figures["s11_db"] == pytest.approx(match["s11_db"], abs=0.01)
    assert figures["s22_db"] == pytest.approx(match["s22_db"], abs=0.01)
    assert figures["s21_db"] == pytest.approx(decibels(6 / 11), abs=0.01)
    assert figures["mu_min"] == pytest.approx(5 / 3 if reversed_ports else 2, abs=1e-4)


@pytest.mark.parametrize("reversed_ports", [False, True])
def test_unequal_ports_take_the_worst_in_band(bench, reversed_ports):
    # Resonance at 24.1 GHz: the match is best at 24.125 GHz, worse at 24.0, worst at 24.25 GHz in band, and
    # worse again just outside it.
    values = {"r": 20, "l": 10e-9, "c": 1 / ((2 * np.pi * 24.1e9) ** 2 * 10e-9), "rshunt": 200}
    nodes = "rfout rfin" if reversed_ports else "rfin rfout"
    figures = bench("sparam", [f".include {CASES / 'resonant.spice'}",
                               f"xnet {nodes} resonant " + " ".join(f"{key}={value:.12g}" for key, value in values.items())])

    expected = series_then_shunt(BAND, **values)
    match_in, match_out = (expected["s22"], expected["s11"]) if reversed_ports else (expected["s11"], expected["s22"])
    assert figures["s11_db"] == pytest.approx(decibels(match_in).max(), abs=0.01)
    assert figures["s22_db"] == pytest.approx(decibels(match_out).max(), abs=0.01)
    assert figures["s21_db"] == pytest.approx(decibels(expected["s21"][1]), abs=0.01)

    # the picks are far enough apart that a wrong one fails
    outside = series_then_shunt([23.875e9, 24.375e9], **values)
    for name in ("s11", "s22"):
        in_band = np.sort(decibels(expected[name]))
        assert in_band[2] - in_band[1] > 0.5
        assert decibels(outside[name]).max() - in_band[2] > 0.5
    assert abs(decibels(expected["s11"]).max() - decibels(expected["s22"]).max()) > 0.5


def amplifier_lines(gm, feedback_ohms=None):
    # 100 ohm across each port and a transconductance from port 1 to port 2
    lines = ["Rin rfin 0 100", "Rout rfout 0 100", f"Gamp rfout 0 rfin 0 {gm}"]
    return lines + [f"Rfeedback rfin rfout {feedback_ohms}"] * bool(feedback_ohms)


def test_unilateral_amplifier(bench):
    # S11 = S22 = 1/3 and S21 = -gm (100 || 50) (4/3) = -4 at gm = 90 mS; with S12 = 0, mu = (8/9) / (8/27) = 3
    figures = bench("sparam", amplifier_lines(0.09))
    assert figures["s21_db"] == pytest.approx(decibels(4), abs=0.01)
    assert figures["s11_db"] == pytest.approx(decibels(1 / 3), abs=0.01)
    assert figures["s22_db"] == pytest.approx(decibels(1 / 3), abs=0.01)
    assert figures["mu_min"] == pytest.approx(3, abs=1e-4)


def test_amplifier_with_feedback(bench):
    gm, feedback = 0.09, 1000.0
    y = np.array([[1 / 100 + 1 / feedback, -1 / feedback], [gm - 1 / feedback, 1 / 100 + 1 / feedback]])
    s = (np.eye(2) - Z0 * y) @ np.linalg.inv(np.eye(2) + Z0 * y)
    assert abs(s[1, 0]) > 10 * abs(s[0, 1])

    figures = bench("sparam", amplifier_lines(gm, feedback))
    assert figures["s21_db"] == pytest.approx(decibels(s[1, 0]), abs=0.01)
    assert figures["s11_db"] == pytest.approx(decibels(s[0, 0]), abs=0.01)
    assert figures["s22_db"] == pytest.approx(decibels(s[1, 1]), abs=0.01)
