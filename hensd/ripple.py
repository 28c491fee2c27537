# ----------------------------------------------------------------------------
# ripple.py   supply tone in the bitstream, referred to the input
# ----------------------------------------------------------------------------

import numpy as np
from scipy.signal.windows import blackmanharris

from .errors import MeasurementError
from .model import LOBE_BINS, band_bins, spectrum


def lobe_amplitude(power, clocks, centre):
    """Amplitude of a sine, as a share of full scale, from its window lobe.

    power holds the one-sided bins of model.spectrum, whose Blackman-Harris
    window spreads a coherent tone over LOBE_BINS on either side.
    """
    if not LOBE_BINS < centre < power.size - LOBE_BINS:
        raise MeasurementError(f"bin {centre} leaves no room for its window lobe")
    window = blackmanharris(clocks, sym=False)
    energy = power[centre - LOBE_BINS:centre + LOBE_BINS + 1].sum()
    return float(np.sqrt(4 * energy / (clocks * np.sum(window ** 2))))


def tone_figures(bits, tone_bin, full_scale_v):
    """Tone level in dBFS and uVrms at the input, and the lobe just clear of it.

    A full-scale sine at the input swings the ones density from 0 to 1, so a
    lobe amplitude of 1 is full scale. A band of 4096 clocks holds only a few
    lobes, so the neighbour is read in the first lobe that shares no bin with
    the tone's, and shows the floor that the tone stands on.
    """
    bits = np.asarray(bits)
    power = spectrum(bits)
    top = band_bins(bits.size)
    if not 2 * LOBE_BINS < tone_bin <= top - LOBE_BINS:
        raise MeasurementError(f"tone bin {tone_bin} lies too near DC or the band edge (bin {top})")
    if full_scale_v <= 0:
        raise MeasurementError(f"full scale must be positive, not {full_scale_v!r}")

    tone = lobe_amplitude(power, bits.size, tone_bin)
    neighbour = lobe_amplitude(power, bits.size, tone_bin + 2 * LOBE_BINS + 1)
    if tone <= 0 or neighbour <= 0:
        raise MeasurementError("an empty spectrum at the tone")
    return {"tone_dbfs": 20 * np.log10(tone),
            "tone_uvrms": 1e6 * tone * full_scale_v / np.sqrt(2),
            "neighbour_dbfs": 20 * np.log10(neighbour)}
