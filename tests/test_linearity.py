# ----------------------------------------------------------------------------
# test_linearity.py   line fit, ideal transfer and density error
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd import (IDEAL_SPAN, MeasurementError, density_error, fit_line, ideal_density,
                   largest_difference)

VCM   = 0.62
STEPS = np.array([-0.1, -0.05, 0.0, 0.05, 0.1])


# ---- line fit --------------------------------------------------------------

@pytest.mark.parametrize("error", [0.01, -0.01])
@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4], [4, 3, 2, 1, 0], [2, 0, 4, 1, 3]])
def test_fit_with_outlier(error, order):
    # Only the middle level is off the line, so the fit lifts by error/5 and
    # keeps its slope. The middle residual is 0.8 error and the others -0.2 error.
    gain, offset = 2.4, 0.004
    vin = VCM + STEPS
    density = 0.5 + gain * (vin - VCM - offset)
    density[2] += error

    fit = fit_line(vin[order], density[order], VCM)

    assert fit.gain == pytest.approx(gain, rel=1e-9)
    assert fit.offset == pytest.approx(offset - error / 5 / gain, abs=1e-12)
    assert fit.deviation == pytest.approx(0.8 * abs(error), rel=1e-9)


def test_fit_on_ideal_line():
    vin = VCM + STEPS
    fit = fit_line(vin, ideal_density(vin, VCM), VCM)

    assert fit.gain == pytest.approx(1 / IDEAL_SPAN, rel=1e-12)
    assert fit.offset == pytest.approx(0.0, abs=1e-12)
    assert fit.deviation == pytest.approx(0.0, abs=1e-12)


def test_offset_sign():
    vin = VCM + STEPS[::2]
    low = fit_line(vin, ideal_density(vin, VCM + 0.01), VCM)
    high = fit_line(vin, ideal_density(vin, VCM - 0.01), VCM)

    assert low.offset == pytest.approx(0.01, abs=1e-12)
    assert high.offset == pytest.approx(-0.01, abs=1e-12)


@pytest.mark.parametrize("vin, density", [
    ([0.5, 0.6],             [0.25, 0.5]),
    ([0.6, 0.6, 0.6],        [0.25, 0.5, 0.75]),
    ([0.5, 0.6, 0.7],        [0.5, 0.5, 0.5]),
    ([0.5, 0.6, 0.7],        [0.25, 0.5, 1.25]),
    ([0.5, 0.6, 0.7],        [0.25, np.nan, 0.75]),
    ([0.5, 0.6, 0.7],        [0.25, 0.5]),
    ([],                     []),
])
def test_bad_levels_fail(vin, density):
    with pytest.raises(MeasurementError):
        fit_line(vin, density, VCM)


# ---- density error ---------------------------------------------------------

def test_ideal_transfer():
    vin = VCM + np.array([-0.2, -0.1, 0.0, 0.1, 0.2])
    assert ideal_density(vin, VCM) == pytest.approx([0.0, 0.25, 0.5, 0.75, 1.0], abs=1e-12)


@pytest.mark.parametrize("errors", [
    [0.02, 0.0, -0.03],
    [-0.03, 0.0, 0.02],
    [0.03, 0.0, -0.02],
    [-0.02, 0.0, 0.03],
    [-0.01, -0.03, -0.02],
])
def test_density_error_picks_largest(errors):
    vin = VCM + np.array([-0.1, 0.0, 0.1])
    density = np.array([0.25, 0.5, 0.75]) + errors

    assert density_error(vin, density, VCM) == pytest.approx(0.03, abs=1e-12)


def test_largest_difference_both_orders():
    model = np.array([0.250, 0.500, 0.750])
    assert largest_difference([0.256, 0.500, 0.741], model) == pytest.approx(0.009, abs=1e-12)
    assert largest_difference([0.241, 0.500, 0.756], model) == pytest.approx(0.009, abs=1e-12)


@pytest.mark.parametrize("measured, reference", [
    ([0.5, 0.5], [0.5]),
    ([], []),
    ([0.5, np.inf], [0.5, 0.5]),
])
def test_bad_difference_fails(measured, reference):
    with pytest.raises(MeasurementError):
        largest_difference(measured, reference)


def test_bad_span_fails():
    with pytest.raises(MeasurementError):
        density_error([0.5, 0.6, 0.7], [0.25, 0.5, 0.75], 0.6, span=0.0)
