# ----------------------------------------------------------------------------
# vcm_load.py   densities and vcm shifts under a vcm load
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError

# a window with fewer transitions gives no slope to fit
LEAST_CLOCKS = 16


class LoadShift(NamedTuple):
    density:   float
    source_mv: float
    sink_mv:   float


def balanced_density(y, bits):
    """Density of a window from the integrator's charge balance.

    y holds the integrator level at n + 1 successive rising clock edges and
    bits the bit sampled at those edges, so the DAC state between edges j and
    j + 1 is bits[j] for the first half period and bits[j + 1] for the second.
    Each step of y is fitted as S (x - d), with x that mean state, and d is
    returned. A count over the same clocks would depend on y at both ends of
    the window by up to two counts, which the fit does not.
    """
    y = np.asarray(y, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if y.ndim != 1 or bits.shape != y.shape:
        raise MeasurementError(f"y and bits must be one-dimensional and alike, not {y.shape} and {bits.shape}")
    if y.size < LEAST_CLOCKS + 1:
        raise MeasurementError(f"a window needs at least {LEAST_CLOCKS} clocks, not {y.size - 1}")
    if not np.isfinite(y).all():
        raise MeasurementError("y holds a value that is not finite")
    if not np.isin(bits, (0.0, 1.0)).all():
        raise MeasurementError("bits must be 0 or 1")

    state = (bits[:-1] + bits[1:]) / 2
    step = np.diff(y)
    spread = state - state.mean()
    if not np.any(spread):
        raise MeasurementError("the bit never changes in the window, so the step size cannot be fitted")
    slope = np.dot(spread, step - step.mean()) / np.dot(spread, spread)
    if slope == 0 or not np.isfinite(slope):
        raise MeasurementError("the integrator does not follow the bit in the window")
    return float(state.mean() - step.mean() / slope)


def load_shift(unloaded, sourcing, sinking, vcm_unloaded, vcm_sourcing, vcm_sinking):
    """Largest density shift over the levels, and the worst vcm shifts in mV.

    Each argument holds one value per input level. The vcm shifts keep their
    sign, and the one of largest size is given for each load direction.
    """
    arrays = [np.asarray(values, dtype=float) for values in
              (unloaded, sourcing, sinking, vcm_unloaded, vcm_sourcing, vcm_sinking)]
    if any(array.ndim != 1 or array.size == 0 or array.shape != arrays[0].shape for array in arrays):
        raise MeasurementError("every argument needs one value per level, the same number of levels")
    if not all(np.isfinite(array).all() for array in arrays):
        raise MeasurementError("a density or a vcm level is not finite")
    density = max(np.max(np.abs(arrays[1] - arrays[0])), np.max(np.abs(arrays[2] - arrays[0])))

    def worst(shift):
        return float(1e3 * shift[np.argmax(np.abs(shift))])

    return LoadShift(float(density), worst(arrays[4] - arrays[3]), worst(arrays[5] - arrays[3]))
