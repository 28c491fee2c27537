# ----------------------------------------------------------------------------
# linearity.py   straight-line fit and density error of DC levels
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .errors import MeasurementError

# Input span in volts for a density swing of 0 to 1, from 2 R IREF.
IDEAL_SPAN = 0.4


class LineFit(NamedTuple):
    gain:      float
    offset:    float
    deviation: float


def fit_line(vin, density, vcm):
    """Least-squares line of density against vin.

    gain is in density per volt, offset is the input at density 0.5 less vcm,
    and deviation is the largest absolute residual.
    """
    vin, density = _levels(vin, density)
    vcm = _finite(vcm, "vcm")
    if vin.size < 3:
        raise MeasurementError(f"{vin.size} levels, at least 3 needed for a deviation")

    mean_vin = vin.mean()
    mean_density = density.mean()
    spread = np.sum((vin - mean_vin) ** 2)
    if spread == 0:
        raise MeasurementError("every level has the same input voltage")

    gain = float(np.sum((vin - mean_vin) * (density - mean_density)) / spread)
    if gain == 0:
        raise MeasurementError("density does not change with input, so no offset exists")
    residual = density - (mean_density + gain * (vin - mean_vin))
    offset = float(mean_vin + (0.5 - mean_density) / gain - vcm)
    return LineFit(gain=gain, offset=offset, deviation=float(np.max(np.abs(residual))))


def ideal_density(vin, vcm, span=IDEAL_SPAN):
    vin = np.asarray(vin, dtype=float)
    vcm = _finite(vcm, "vcm")
    span = _finite(span, "span")
    if span <= 0:
        raise MeasurementError(f"span must be positive, not {span!r}")
    return 0.5 + (vin - vcm) / span


def density_error(vin, density, vcm, span=IDEAL_SPAN):
    """Largest absolute difference of density from 0.5 + (vin - vcm)/span."""
    vin, density = _levels(vin, density)
    return largest_difference(density, ideal_density(vin, vcm, span))


def largest_difference(measured, reference):
    measured, reference = _pair(measured, reference, "measured", "reference")
    return float(np.max(np.abs(measured - reference)))


# ---- checks ----------------------------------------------------------------

def _pair(first, second, first_name, second_name):
    first = np.asarray(first, dtype=float)
    second = np.asarray(second, dtype=float)
    if first.ndim != 1 or first.size == 0 or second.shape != first.shape:
        raise MeasurementError(f"{first_name} and {second_name} must be non-empty 1-D arrays of one length")
    if not (np.isfinite(first).all() and np.isfinite(second).all()):
        raise MeasurementError(f"{first_name} or {second_name} holds a non-finite value")
    return first, second


def _levels(vin, density):
    vin, density = _pair(vin, density, "vin", "density")
    if ((density < 0) | (density > 1)).any():
        raise MeasurementError("a density lies outside 0 to 1")
    return vin, density


def _finite(value, name):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} must be finite, not {value!r}")
    return value
