# ----------------------------------------------------------------------------
# test_ripple.py   supply tone level in the bitstream
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd.errors import MeasurementError
from hensd.ripple import tone_figures

CLOCKS = 4096


def first_order_bits(level):
    """Ideal first-order modulator on an input given as a share of full scale."""
    state = 0.0
    bits = np.zeros(level.size, dtype=int)
    for clock, value in enumerate(level):
        bits[clock] = int(state >= 0)
        state += value - (2 * bits[clock] - 1)
    return bits


def sine(amplitude, tone_bin):
    return amplitude * np.sin(2 * np.pi * tone_bin * np.arange(CLOCKS) / CLOCKS)


def test_tone_level_of_a_known_sine():
    bits = first_order_bits(0.25 + sine(0.01, 9))
    figures = tone_figures(bits, 9, 0.2)
    assert figures["tone_dbfs"] == pytest.approx(-40, abs=1)
    assert figures["tone_uvrms"] == pytest.approx(1e6 * 0.01 * 0.2 / np.sqrt(2), rel=0.12)


def test_neighbour_is_read_clear_of_the_tone():
    bits = first_order_bits(0.25 + sine(0.003, 9) + sine(0.03, 18))
    figures = tone_figures(bits, 9, 0.2)
    assert figures["tone_dbfs"] == pytest.approx(-50.5, abs=1.5)
    assert figures["neighbour_dbfs"] == pytest.approx(-30.5, abs=1)

    swapped = tone_figures(first_order_bits(0.25 + sine(0.03, 9) + sine(0.003, 18)), 9, 0.2)
    assert swapped["tone_dbfs"] == pytest.approx(-30.5, abs=1)
    assert swapped["neighbour_dbfs"] == pytest.approx(-50.5, abs=1.5)


def test_bad_inputs_fail():
    bits = first_order_bits(0.25 + sine(0.01, 9))
    with pytest.raises(MeasurementError, match="too near DC"):
        tone_figures(bits, 3, 0.2)
    with pytest.raises(MeasurementError, match="band edge"):
        tone_figures(bits, 14, 0.2)
    with pytest.raises(MeasurementError, match="full scale"):
        tone_figures(bits, 9, 0)
    with pytest.raises(MeasurementError, match="0 or 1"):
        tone_figures(np.full(CLOCKS, 2), 9, 0.2)
