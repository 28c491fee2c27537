# ----------------------------------------------------------------------------
# test_vcm_load.py   charge-balance density and vcm load shift
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd.errors import MeasurementError
from hensd.vcm_load import balanced_density, load_shift


def first_order_loop(density, clocks, step=0.065, start=0.0):
    """y at each rising edge and the bit there, from an ideal first-order loop.

    The bit sampled at edge j drives the DAC for the half period before it,
    and the comparator sets the next bit from y at the edge.
    """
    y = [start]
    bits = [0]
    for _ in range(clocks):
        decided = 1 if y[-1] < 0 else 0
        state = (bits[-1] + decided) / 2
        y.append(y[-1] + step * (state - density))
        bits.append(decided)
    return np.array(y), np.array(bits)


# ---- balanced density ------------------------------------------------------

@pytest.mark.parametrize("density", [0.25, 0.5, 0.7, 0.8125])
@pytest.mark.parametrize("start", [-0.03, 0.0, 0.04])
def test_known_density(density, start):
    y, bits = first_order_loop(density, 256, start=start)
    assert balanced_density(y, bits) == pytest.approx(density, abs=1e-9)


def test_step_size_does_not_matter():
    # a step twice or half as large leaves the fitted density unchanged
    for step in (0.0325, 0.065, 0.13):
        y, bits = first_order_loop(0.3, 256, step=step)
        assert balanced_density(y, bits) == pytest.approx(0.3, abs=1e-9)


def test_sign_of_the_step():
    # an integrator that falls with the bit gives the same density
    y, bits = first_order_loop(0.7, 256)
    assert balanced_density(-y, bits) == pytest.approx(0.7, abs=1e-9)


def test_beats_the_count():
    # The count over a window that starts and ends at different y is off by
    # a fraction of a count, which the fit removes.
    y, bits = first_order_loop(0.6015625 + 0.002, 256, start=0.03)
    counted = bits[1:].mean()
    fitted = balanced_density(y, bits)
    assert abs(fitted - 0.6035625) < 1e-9
    assert abs(counted - 0.6035625) > abs(fitted - 0.6035625)


@pytest.mark.parametrize("y, bits", [
    (np.zeros(10), np.zeros(10)),                         # too short
    (np.zeros(40), np.zeros(39)),                         # unequal lengths
    (np.full(40, np.nan), np.tile([0, 1], 20)),           # not finite
    (np.linspace(0, 1, 40), np.full(40, 2)),              # not bits
    (np.linspace(0, 1, 40), np.ones(40)),                 # bit never changes
    (np.zeros(40), np.tile([0, 1], 20)),                  # y ignores the bit
])
def test_garbled_window_fails(y, bits):
    with pytest.raises(MeasurementError):
        balanced_density(y, bits)


# ---- load shift ------------------------------------------------------------

def test_load_shift_known_answer():
    unloaded = [0.25, 0.5, 0.75]
    sourcing = [0.251, 0.496, 0.752]
    sinking  = [0.249, 0.503, 0.75]
    result = load_shift(unloaded, sourcing, sinking, [0.515] * 3,
                        [0.5145, 0.5143, 0.5146], [0.5153, 0.5152, 0.5151])
    assert result.density == pytest.approx(0.004, abs=1e-12)
    assert result.source_mv == pytest.approx(-0.7, abs=1e-9)
    assert result.sink_mv == pytest.approx(0.3, abs=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_load_shift_picks_the_worst_in_either_order(swap):
    small, large = [0.5, 0.502, 0.75], [0.5, 0.5, 0.73]
    sourcing, sinking = (large, small) if swap else (small, large)
    result = load_shift([0.5, 0.5, 0.75], sourcing, sinking, [0.5] * 3, [0.499, 0.4985, 0.5], [0.5] * 3)
    assert result.density == pytest.approx(0.02, abs=1e-12)
    assert result.source_mv == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("arguments", [
    ([], [], [], [], [], []),
    ([0.5, 0.5], [0.5], [0.5, 0.5], [0.5, 0.5], [0.5, 0.5], [0.5, 0.5]),
    ([0.5], [np.nan], [0.5], [0.5], [0.5], [0.5]),
])
def test_load_shift_garbled_fails(arguments):
    with pytest.raises(MeasurementError):
        load_shift(*arguments)
