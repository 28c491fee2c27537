# ----------------------------------------------------------------------------
# test_model.py   loop model against known answers
# ----------------------------------------------------------------------------

from dataclasses import replace

import numpy as np
import pytest

from hensd.errors import MeasurementError
from hensd.model import (FULL_SCALE_V, PERIOD, RECORD_CLOCKS, LoopParameters, LoopState,
                         band_sndr_db, drive_volts, equivalent_input, harmonic_db,
                         level_spectrum, input_noise, nominal_parameters, simulate, sine, sndr_db,
                         window_count)
from hensd.noise import integrate_noise

IDEAL = nominal_parameters(resistance=1e18)
DITHER_SEED = 3


def density(params, volts, clocks=4096):
    bits, _, _ = simulate(params, np.full(clocks, volts))
    return bits.mean()


# ---- the loop --------------------------------------------------------------

def test_density_follows_the_input_with_the_right_sign():
    assert density(IDEAL, 0.1) == pytest.approx(0.75, abs=2e-3)
    assert density(IDEAL, -0.1) == pytest.approx(0.25, abs=2e-3)
    assert density(IDEAL, 0.0) == pytest.approx(0.5, abs=2e-3)


def test_twice_the_dac_current_halves_the_gain():
    base = nominal_parameters()
    step = np.array(base.current_dac_dump) - np.array(base.current_dac_x)
    doubled = replace(base, current_dac_x=tuple(np.array(base.current_dac_x) - step / 2),
                      current_dac_dump=tuple(np.array(base.current_dac_dump) + step / 2))
    assert doubled.dac_current() == pytest.approx(2 * base.dac_current(), rel=1e-6)
    assert density(base, 0.1) == pytest.approx(0.75, abs=3e-3)
    assert density(doubled, 0.1) == pytest.approx(0.625, abs=3e-3)


def test_twice_the_capacitance_halves_the_swing_and_the_leak():
    base = nominal_parameters()
    doubled = replace(base, capacitance=2 * base.capacitance)
    swings = []
    for params in (base, doubled):
        _, levels, _ = simulate(params, np.full(2048, 0.03))
        swings.append(np.ptp(levels[256:]))
    assert swings[1] / swings[0] == pytest.approx(0.5, rel=0.05)
    assert doubled.leak_per_clock() == pytest.approx(base.leak_per_clock() / 2)


def test_a_leaky_loop_locks_to_a_simple_fraction():
    # With a leak of 1/25 a clock the loop sticks to a density of exactly 1/2
    # for inputs that move the ideal loop by 1/400 or more; the ideal loop
    # follows them.
    leaky = nominal_parameters(resistance=25 * PERIOD / 2e-12)
    for nudge in (0.002, 0.001, -0.001, -0.002):
        assert density(leaky, nudge, 3000) == 0.5
        assert abs(density(IDEAL, nudge, 3000) - 0.5) >= abs(nudge) / 0.4 - 1e-3


def test_offset_moves_the_integrator_level_not_the_density():
    means = []
    for offset in (0.0, 0.01):
        bits, levels, _ = simulate(replace(nominal_parameters(), offset=offset), np.full(4096, 0.05))
        means.append(levels[512:].mean())
        assert bits.mean() == pytest.approx(0.625, abs=3e-3)
    assert means[1] - means[0] == pytest.approx(0.01, abs=0.003)


def test_hysteresis_widens_the_integrator_swing():
    base = nominal_parameters()
    wide = replace(base, hysteresis=0.05)
    swings = [np.ptp(simulate(params, np.full(2048, 0.0))[1][256:]) for params in (base, wide)]
    assert swings[1] > swings[0] + 0.015


def test_window_count_starts_from_the_given_state():
    params = nominal_parameters()
    low = window_count(params, 0.0, 64, LoopState(y=-0.2, bit=1, run=3))
    high = window_count(params, 0.0, 64, LoopState(y=0.2, bit=0, run=3))
    middle = window_count(params, 0.0, 64, LoopState(y=0.0, bit=0, run=1))
    assert low > middle > high
    # From 0.2 V below vref the loop decides 1 until the current into y in
    # that state (0.5 uA / 3) has made up 0.2 V * C, against a density of 1/2.
    extra = 0.2 * 2e-12 / (0.5e-6 / 3 * PERIOD) * (1 - 0.5)
    assert low - middle == pytest.approx(extra, abs=1)


@pytest.mark.parametrize("charges", [(-2e-15,) * 3, (-4e-15,) * 3, (1e-15, -1e-15, -3e-15)])
def test_transition_charge_balances_the_density(charges):
    # Over a long run the charge into y sums to nothing, so the density moves
    # by the transition charges over the current step between the DAC states.
    params = replace(IDEAL, transition_charge=charges)
    clocks = 4096
    step = (params.integrator_currents(0.0)[1] - params.integrator_currents(0.0)[0]) * PERIOD
    for volts in (0.0, 0.1, -0.15):
        bits, _, _ = simulate(params, np.full(clocks, volts), LoopState())
        shift = bits.mean() - density(IDEAL, volts, clocks)
        runs = np.diff(np.flatnonzero(np.diff(np.concatenate(([0], bits))) != 0))
        charge = sum(np.interp(np.log2(runs), np.log2((1, 4, 16)), charges))
        assert shift * clocks * step == pytest.approx(-charge, abs=2 * step + abs(charges[0]))


# ---- spectrum --------------------------------------------------------------

def test_ideal_loop_sqnr_against_theory():
    # A single-bit quantizer's error is not uniform, so the linear theory,
    # with an error power of delta^2 / 12 shaped by (1 - z^-1), holds within
    # about 3 dB; a factor of 2 in the oversampling ratio would move it by 9 dB.
    rng = np.random.default_rng(DITHER_SEED)
    for dbfs in (-20, -12, -6):
        amplitude = 10 ** (dbfs / 20)
        dither = 1e-3 * FULL_SCALE_V * rng.standard_normal(RECORD_CLOCKS)
        bits, _, _ = simulate(IDEAL, sine(amplitude * FULL_SCALE_V), noise=dither)
        theory = 10 * np.log10((amplitude ** 2 / 2) / ((4 / 12) * np.pi ** 2 / (3 * 128 ** 3)))
        assert sndr_db(bits) == pytest.approx(theory, abs=3.5)


def bowed(k):
    """The ideal loop with its density bowed by k min(d, 1 - d) through the curves."""
    volts = np.linspace(-0.3, 0.3, 601)
    ideal = np.clip(0.5 + volts / (2 * FULL_SCALE_V), 0, 1)
    step = 1e-6 / 3
    shift = -k * step * np.minimum(ideal, 1 - ideal)
    current = volts / 400e3
    removal = 1.5e-6 / 3
    return replace(IDEAL, input_volts=tuple(volts), input_current=tuple(current),
                   current_dac_x=tuple(removal - (2e-6 + current) / 3 + shift),
                   current_dac_dump=tuple(removal - (1e-6 + current) / 3 + shift))


def test_a_bow_gives_a_second_harmonic_of_0_42_k():
    # A bow k min(d, 1 - d) of the transfer curve puts a second harmonic of
    # 4 k / (3 pi) = 0.424 k against the fundamental at any amplitude.
    results = []
    for k in (0.02, 0.04):
        params = bowed(k)
        assert density(params, 0.0) - density(IDEAL, 0.0) == pytest.approx(k / 2, abs=2e-3)
        bits, _, _ = simulate(params, sine(0.5 * FULL_SCALE_V))
        results.append(harmonic_db(bits, 2))
        assert results[-1] == pytest.approx(20 * np.log10(0.424 * k), abs=1.0)
    assert results[1] - results[0] == pytest.approx(6.0, abs=1.0)
    clean, _, _ = simulate(IDEAL, sine(0.5 * FULL_SCALE_V))
    assert harmonic_db(clean, 2) < results[0] - 15


def test_sndr_of_a_coherent_sine_in_white_noise():
    # 0.5 of the +/-1 levels plus white noise of sigma 0.05: SNDR in the
    # band is 0.125 / (0.0025 * 2 * 10 kHz / 2.56 MHz)
    rng = np.random.default_rng(7)
    clocks = RECORD_CLOCKS
    signal = 0.5 * np.sin(2 * np.pi * 25 * np.arange(clocks) / clocks)
    levels = signal + 0.05 * rng.standard_normal(clocks)
    expected = 10 * np.log10(0.125 / (0.0025 * 2 * 10e3 / 2.56e6))
    assert band_sndr_db(level_spectrum(levels), clocks) == pytest.approx(expected, abs=0.5)
    doubled = signal + 0.1 * rng.standard_normal(clocks)
    assert band_sndr_db(level_spectrum(doubled), clocks) == pytest.approx(expected - 6.02, abs=0.5)


def test_spectrum_rejects_bad_bitstreams():
    with pytest.raises(MeasurementError):
        sndr_db(np.array([0, 1, 2] * 1000))
    with pytest.raises(MeasurementError):
        sndr_db(np.array([0, 1] * 100))
    with pytest.raises(MeasurementError):
        sndr_db(np.tile([0, 1], RECORD_CLOCKS // 2), signal_bin=3)


# ---- noise -----------------------------------------------------------------

def test_seeded_noise_has_the_given_density():
    frequency = np.logspace(1, 4, 31)
    for density_v in (50e-9, 100e-9):
        params = replace(nominal_parameters(), noise_frequency=tuple(frequency),
                         noise_density=tuple(np.full(frequency.size, density_v)))
        noise = input_noise(params, RECORD_CLOCKS, seed=5)
        assert noise.std() == pytest.approx(density_v * np.sqrt(1.28e6), rel=0.03)
        again = input_noise(params, RECORD_CLOCKS, seed=5)
        assert np.array_equal(noise, again)
    assert integrate_noise(frequency, np.full(frequency.size, 1e-7)) == \
        pytest.approx(1e-7 * np.sqrt(10e3 - 20), rel=1e-3)


def test_no_noise_density_is_an_error():
    with pytest.raises(MeasurementError):
        input_noise(nominal_parameters(), 1024)


# ---- parameters ------------------------------------------------------------

@pytest.mark.parametrize("change", [
    {"input_volts": (0.1, 0.0, -0.1, -0.2, -0.3, -0.4, -0.5)},
    {"current_dac_x": (0.0,) * 6},
    {"capacitance": 0.0},
    {"resistance": -1.0},
    {"transition_charge": (0.0, 0.0)},
    {"offset": float("nan")},
    {"noise_frequency": (10.0, 100.0), "noise_density": (1e-7,)},
])
def test_garbled_parameters_fail(change):
    with pytest.raises(MeasurementError):
        replace(nominal_parameters(), **change)


def test_derived_figures_of_the_nominal_loop():
    params = nominal_parameters()
    assert params.dac_current() == pytest.approx(1e-6)
    assert params.mirror_slope() == pytest.approx(-1 / 3)
    assert params.bias_error() == pytest.approx(0.0, abs=1e-15)
    assert isinstance(params, LoopParameters)


def test_equivalent_input_of_a_pair_of_currents():
    params = nominal_parameters()
    for volts in (0.05, -0.12):
        into_x, into_dump = drive_volts(params, volts)
        assert equivalent_input(params, into_x, into_dump) == pytest.approx(volts, abs=1e-4)
    with pytest.raises(MeasurementError):
        equivalent_input(params, 5e-6, 5e-6)
