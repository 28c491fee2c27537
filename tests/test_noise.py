# ----------------------------------------------------------------------------
# test_noise.py   noise integration, referral and contributors
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd import (MeasurementError, integrate_noise, noise_shares, read_wrdata, refer_to_input,
                   worst_state)

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
DECADES   = np.logspace(0, 5, 51)


# ---- integration -----------------------------------------------------------

def test_white_noise():
    density = np.full(DECADES.size, 100e-9)
    assert integrate_noise(DECADES, density) == pytest.approx(100e-9 * np.sqrt(9980), rel=1e-9)


@pytest.mark.parametrize("frequency", [DECADES, np.logspace(0, 5, 6), np.array([20.0, 10e3])])
def test_flicker_noise(frequency):
    # 1 uV/sqrt(Hz) at 1 Hz, so the power is 1e-12 ln(10k/20) V^2
    density = 1e-6 / np.sqrt(frequency)
    assert integrate_noise(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(500)), rel=1e-9)


def test_white_and_flicker():
    corner = 1e3
    density = 100e-9 * np.sqrt(1 + corner / DECADES)
    expected = 100e-9 * np.sqrt(9980 + corner * np.log(500))
    assert integrate_noise(DECADES, density) == pytest.approx(expected, rel=1e-3)


def test_other_band():
    density = np.full(DECADES.size, 100e-9)
    assert integrate_noise(DECADES, density, 1e3, 2e3) == pytest.approx(100e-9 * np.sqrt(1e3), rel=1e-9)


def test_zero_density_segment():
    frequency = np.array([10.0, 100.0, 1e3, 1e4, 1e5])
    density = np.array([0.0, 0.0, 0.0, 100e-9, 100e-9])
    # trapezoid from 0 at 1 kHz to 1e-14 V^2/Hz at 10 kHz
    assert integrate_noise(frequency, density) == pytest.approx(np.sqrt(0.5e-14 * 9e3), rel=1e-9)


@pytest.mark.parametrize("low, high", [(100.0, 1e4), (1.0, 5e3), (20.0, 9.999e3), (20.01, 1e4)])
def test_band_not_covered_fails(low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 31)
    with pytest.raises(MeasurementError, match="not the band"):
        integrate_noise(frequency, np.full(31, 1e-9))


@pytest.mark.parametrize("low, high", [(20.0, 1e4), (20.00001, 9999.99)])
def test_band_edges_just_covered(low, high):
    frequency = np.logspace(np.log10(low), np.log10(high), 31)
    density = 1e-6 / np.sqrt(frequency)
    assert integrate_noise(frequency, density) == pytest.approx(1e-6 * np.sqrt(np.log(500)), rel=1e-9)


@pytest.mark.parametrize("frequency, density, low, high", [
    ([10.0, 1e5],             [1e-9, -1e-9],   20.0, 1e4),
    ([10.0, 1e5],             [1e-9, np.nan],  20.0, 1e4),
    ([1e5, 10.0],             [1e-9, 1e-9],    20.0, 1e4),
    ([0.0, 1e5],              [1e-9, 1e-9],    20.0, 1e4),
    ([10.0, 1e3, 1e5],        [1e-9, 1e-9],    20.0, 1e4),
    ([10.0],                  [1e-9],          20.0, 1e4),
    ([10.0, 1e5],             [1e-9, 1e-9],    1e4,  20.0),
    ([10.0, 1e5],             [1e-9, 1e-9],    0.0,  1e4),
])
def test_garbled_spectrum_fails(frequency, density, low, high):
    with pytest.raises(MeasurementError):
        integrate_noise(frequency, density, low, high)


# ---- ngspice divider -------------------------------------------------------

@pytest.fixture
def divider(ngspice_cases):
    return read_wrdata(ngspice_cases / "noise_divider.txt",
                       ["onoise_spectrum", "inoise_spectrum", "onoise_r1", "onoise_r2"])


def test_divider_thermal_noise(divider):
    # 1k and 3k in parallel, 750 Ohm at 27 C
    expected = np.sqrt(4 * BOLTZMANN * KELVIN * 750 * 9980)
    frequency = divider["frequency"]

    assert integrate_noise(frequency, divider["onoise_spectrum"]) == pytest.approx(expected, rel=1e-6)
    assert integrate_noise(frequency, divider["inoise_spectrum"]) == pytest.approx(expected / 0.75, rel=1e-6)


def test_divider_referred_to_input(divider):
    referred = refer_to_input(divider["onoise_spectrum"], 0.75)
    assert referred == pytest.approx(divider["inoise_spectrum"], rel=1e-7)


@pytest.mark.parametrize("names", [["onoise_r1", "onoise_r2"], ["onoise_r2", "onoise_r1"]])
def test_divider_shares(divider, names):
    shares = noise_shares(divider["frequency"], {name: divider[name] for name in names})

    assert list(shares) == ["onoise_r1", "onoise_r2"]
    assert shares["onoise_r1"] == pytest.approx(0.75, rel=1e-6)
    assert shares["onoise_r2"] == pytest.approx(0.25, rel=1e-6)


# ---- referral and states ---------------------------------------------------

def test_refer_by_gain_per_frequency():
    input_density = np.linspace(10e-9, 20e-9, DECADES.size)
    transfer = -2.0 * (1 + DECADES / 1e5) * np.exp(-1j * DECADES / 1e4)

    referred = refer_to_input(input_density * np.abs(transfer), transfer)

    assert referred == pytest.approx(input_density, rel=1e-12)
    assert refer_to_input([4e-9, 8e-9], 2.0) == pytest.approx([2e-9, 4e-9], rel=1e-12)


@pytest.mark.parametrize("density, gain", [
    ([1e-9, 1e-9], 0.0),
    ([1e-9, 1e-9], [2.0, 0.0]),
    ([1e-9, 1e-9], [2.0, 2.0, 2.0]),
    ([1e-9, 1e-9], np.nan),
    ([],           2.0),
])
def test_bad_referral_fails(density, gain):
    with pytest.raises(MeasurementError):
        refer_to_input(density, gain)


def test_shares_of_white_contributors():
    frequency = np.array([10.0, 1e5])
    shares = noise_shares(frequency, {"m2": np.full(2, 30e-9), "r": np.full(2, 40e-9)})

    assert list(shares) == ["r", "m2"]
    assert shares["r"] == pytest.approx(0.64, rel=1e-9)
    assert shares["m2"] == pytest.approx(0.36, rel=1e-9)


@pytest.mark.parametrize("contributors", [{}, {"m2": np.zeros(2), "r": np.zeros(2)}])
def test_no_contributor_power_fails(contributors):
    with pytest.raises(MeasurementError):
        noise_shares(np.array([10.0, 1e5]), contributors)


@pytest.mark.parametrize("states, expected", [
    ({"dac_x": 31e-6, "dac_dump": 35e-6}, ("dac_dump", 35e-6)),
    ({"dac_dump": 35e-6, "dac_x": 31e-6}, ("dac_dump", 35e-6)),
    ({"dac_x": 35e-6, "dac_dump": 31e-6}, ("dac_x", 35e-6)),
    ({"dac_dump": 31e-6, "dac_x": 35e-6}, ("dac_x", 35e-6)),
])
def test_worst_state(states, expected):
    assert worst_state(states) == expected


@pytest.mark.parametrize("states", [{}, {"dac_x": 31e-6}, {"dac_x": 31e-6, "dac_dump": np.nan},
                                    {"dac_x": 31e-6, "dac_dump": -1e-6}])
def test_bad_states_fail(states):
    with pytest.raises(MeasurementError):
        worst_state(states)
