# ----------------------------------------------------------------------------
# test_bitstream.py   edges, sampling and level windows
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd import (DC3_PLAN, LINEARITY_PLAN, MeasurementError, clock_edges, clocks_needed,
                   count_ones, level_densities, level_windows, ones_density, read_wrdata,
                   sample_bits, sample_logic)

PERIOD = 390.625e-9
VDD    = 1.8


def pulse_train(count, period, high, rise, fall, delay=0.0, vdd=VDD):
    """Corner points of a trapezoid pulse train, as ngspice writes them."""
    time, level = [0.0], [0.0]
    for k in range(count):
        start = delay + k * period
        time += [start, start + rise, start + high, start + high + fall]
        level += [0.0, vdd, vdd, 0.0]
    time.append(delay + count * period)
    level.append(0.0)
    time, level = np.array(time), np.array(level)
    keep = np.concatenate(([True], np.diff(time) > 0))
    return time[keep], level[keep]


def common_grid(*traces):
    """Union of the corner times of every (time, level) trace, and each level on it."""
    grid = np.unique(np.concatenate([time for time, _ in traces]))
    return (grid, *(np.interp(grid, time, level) for time, level in traces))


# ---- edges -----------------------------------------------------------------

def test_edges_at_mid_swing():
    time, clock = pulse_train(8, PERIOD, PERIOD / 2, rise=1e-9, fall=3e-9)
    k = np.arange(8)

    rising = clock_edges(time, clock, VDD, "rising")
    falling = clock_edges(time, clock, VDD, "falling")

    assert rising == pytest.approx(k * PERIOD + 0.5e-9, abs=1e-15)
    assert falling == pytest.approx(k * PERIOD + PERIOD / 2 + 1.5e-9, abs=1e-15)


def test_threshold_follows_vdd():
    time = np.array([0.0, 100e-9, 200e-9, 300e-9])
    clock = np.array([0.0, 1.62, 1.62, 0.0])

    assert clock_edges(time, clock, 1.62, "rising") == pytest.approx([50e-9], abs=1e-15)
    assert clock_edges(time, clock, 1.62, "falling") == pytest.approx([250e-9], abs=1e-15)


def test_clock_starting_high_has_no_rising_edge_at_zero():
    time = np.array([0.0, 10e-9, 11e-9, 20e-9, 21e-9])
    clock = np.array([VDD, VDD, 0.0, 0.0, VDD])

    assert clock_edges(time, clock, VDD, "rising") == pytest.approx([20.5e-9], abs=1e-15)
    assert clock_edges(time, clock, VDD, "falling") == pytest.approx([10.5e-9], abs=1e-15)


@pytest.mark.parametrize("clock, vdd, edge", [
    (np.zeros(5),                 VDD, "rising"),
    (np.full(5, VDD),             VDD, "falling"),
    (np.linspace(0, VDD, 5),      VDD, "falling"),
    (np.linspace(0, VDD, 5),      VDD, "both"),
    (np.linspace(0, VDD, 5),      0.0, "rising"),
    (np.linspace(0, VDD, 5),  np.nan, "rising"),
    (np.array([0, 0.5, np.nan, 1.5, 1.8]), VDD, "rising"),
    (np.linspace(0, VDD, 4),      VDD, "rising"),
])
def test_bad_clock_fails(clock, vdd, edge):
    time = np.arange(5) * 1e-9
    with pytest.raises(MeasurementError):
        clock_edges(time, clock, vdd, edge)


def test_time_not_increasing_fails():
    with pytest.raises(MeasurementError, match="does not increase"):
        clock_edges([0.0, 2e-9, 1e-9, 3e-9], [0.0, 0.0, VDD, VDD], VDD)


# ---- sampling --------------------------------------------------------------

def test_square_bit_of_known_duty():
    # bit period of four clocks, high for three, edges a quarter clock after
    # a rising clock edge
    time, clock, bit = common_grid(
        pulse_train(64, PERIOD, PERIOD / 2, rise=1e-9, fall=1e-9),
        pulse_train(16, 4 * PERIOD, 3 * PERIOD, rise=1e-9, fall=1e-9, delay=PERIOD / 4))

    bits = sample_bits(time, clock, bit, VDD, "rising")

    assert bits.tolist() == [0, 1, 1, 1] * 16
    assert ones_density(bits) == 0.75


def test_swapped_edge_gives_other_answer():
    # bit is the clock a quarter period late, so it is low at every rising
    # edge and high at every falling edge
    time, clock, bit = common_grid(
        pulse_train(32, PERIOD, PERIOD / 2, rise=1e-9, fall=1e-9),
        pulse_train(32, PERIOD, PERIOD / 2, rise=1e-9, fall=1e-9, delay=PERIOD / 4))

    assert ones_density(sample_bits(time, clock, bit, VDD, "rising")) == 0.0
    assert ones_density(sample_bits(time, clock, bit, VDD, "falling")) == 1.0


def test_ngspice_bit_after_falling_edge(ngspice_cases):
    vectors = read_wrdata(ngspice_cases / "clock_bit.txt", ["v(clk)", "v(bit)"])
    time, clock, bit = vectors["time"], vectors["v(clk)"], vectors["v(bit)"]

    rising = clock_edges(time, clock, VDD, "rising")
    falling = clock_edges(time, clock, VDD, "falling")

    assert rising == pytest.approx(np.arange(4) * PERIOD + 0.5e-9, abs=2e-12)
    assert falling == pytest.approx(np.arange(3) * PERIOD + 195.8125e-9, abs=2e-12)
    assert sample_bits(time, clock, bit, VDD, "rising").tolist() == [0, 1, 1, 0]
    assert sample_bits(time, clock, bit, VDD, "falling").tolist() == [0, 1, 1]


def test_sample_logic_levels():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0])

    assert sample_logic(time, signal, VDD, [0.4, 0.6, 2.4, 2.6]).tolist() == [0, 1, 1, 0]
    assert sample_logic(time, signal, 4.0, [1.5]).tolist() == [0]


@pytest.mark.parametrize("at", [[0.5], [-0.1], [3.1], [], [np.nan]])
def test_sample_logic_undecided_or_outside_fails(at):
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([0.0, 1.8, 1.8, 0.0])
    with pytest.raises(MeasurementError):
        sample_logic(time, signal, VDD, at)


# ---- counting --------------------------------------------------------------

def test_density_of_pattern():
    bits = [1, 1, 0, 1] * 64

    assert count_ones(bits) == 192
    assert ones_density(bits) == 0.75
    assert ones_density([0, 0, 0, 1] * 64) == 0.25


@pytest.mark.parametrize("bits", [[], [0, 1, 2], [0.5, 1], [[0, 1], [1, 0]], [0, np.nan]])
def test_garbled_bits_fail(bits):
    with pytest.raises(MeasurementError):
        ones_density(bits)


def test_plans():
    assert clocks_needed(*DC3_PLAN) == 64 + 3 * 256 + 2 * 32
    assert clocks_needed(*LINEARITY_PLAN) == 64 + 5 * 512 + 4 * 32


def dc3_stream(densities, seed=7):
    """Bits of a dc3 run with every discarded clock a 1 and exact window densities."""
    generator = np.random.default_rng(seed)
    first, later, counted, levels = DC3_PLAN
    windows = []
    for density in densities:
        window = np.zeros(counted, dtype=int)
        window[:round(density * counted)] = 1
        generator.shuffle(window)
        windows.append(window)
    parts = [np.ones(first, dtype=int)]
    for index, window in enumerate(windows):
        if index:
            parts.append(np.ones(later, dtype=int))
        parts.append(window)
    return np.concatenate(parts), windows


def test_dc3_windows():
    bits, expected = dc3_stream([0.25, 0.5, 0.75])

    windows = level_windows(bits, *DC3_PLAN)

    assert len(windows) == 3
    for window, reference in zip(windows, expected):
        assert np.array_equal(window, reference)
    assert level_densities(bits, *DC3_PLAN).tolist() == [0.25, 0.5, 0.75]


def test_trailing_clocks_are_ignored():
    bits, _ = dc3_stream([0.75, 0.5, 0.25])
    bits = np.concatenate((bits, np.ones(10, dtype=int)))

    assert level_densities(bits, *DC3_PLAN).tolist() == [0.75, 0.5, 0.25]


def test_short_stream_fails():
    bits, _ = dc3_stream([0.25, 0.5, 0.75])
    with pytest.raises(MeasurementError, match="895 bits, 896 needed"):
        level_windows(bits[:-1], *DC3_PLAN)


@pytest.mark.parametrize("plan", [
    (64, 32, 0, 3),
    (64, 32, 256, 0),
    (-1, 32, 256, 3),
    (64, 32, 256.0, 3),
    (64, True, 256, 3),
])
def test_bad_plan_fails(plan):
    with pytest.raises(MeasurementError):
        level_windows(np.ones(2000, dtype=int), *plan)
