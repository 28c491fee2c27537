# ----------------------------------------------------------------------------
# __init__.py   hensd measurement functions
# ----------------------------------------------------------------------------

from .bitstream import (DC3_PLAN, LINEARITY_PLAN, WindowPlan, clock_edges, clocks_needed,
                        count_ones, level_densities, level_windows, ones_density, sample_bits,
                        sample_logic)
from .errors import MeasurementError
from .linearity import IDEAL_SPAN, LineFit, density_error, fit_line, ideal_density, largest_difference
from .noise import BAND_HIGH, BAND_LOW, integrate_noise, noise_shares, refer_to_input, worst_state
from .waveform import read_wrdata

__all__ = [
    "BAND_HIGH", "BAND_LOW", "DC3_PLAN", "IDEAL_SPAN", "LINEARITY_PLAN",
    "LineFit", "MeasurementError", "WindowPlan",
    "clock_edges", "clocks_needed", "count_ones", "density_error", "fit_line",
    "ideal_density", "integrate_noise", "largest_difference", "level_densities",
    "level_windows", "noise_shares", "ones_density", "read_wrdata", "refer_to_input",
    "sample_bits", "sample_logic", "worst_state",
]
