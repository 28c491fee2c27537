# ----------------------------------------------------------------------------
# noise.py   integrated and input-referred noise from .noise
# ----------------------------------------------------------------------------

import numpy as np

from .errors import MeasurementError

BAND_LOW  = 20.0
BAND_HIGH = 10e3

# ngspice steps a log sweep by repeated multiplication, so its end points can
# miss a band edge by rounding. Such a miss is bridged by the end segment's
# power law.
EDGE_TOLERANCE = 1e-6


# ---- integration -----------------------------------------------------------

def integrate_noise(frequency, density, low=BAND_LOW, high=BAND_HIGH):
    """Vrms of a noise density in V/sqrt(Hz) over low to high in Hz.

    The power density is taken as a straight line in log-log between points,
    which is exact for white and 1/f noise.
    """
    frequency, power = _spectrum(frequency, density)
    low, high = float(low), float(high)
    if not (np.isfinite(low) and np.isfinite(high) and 0 < low < high):
        raise MeasurementError(f"band {low!r} to {high!r} Hz is not a band")
    if (frequency[0] > low * (1 + EDGE_TOLERANCE)
            or frequency[-1] < high * (1 - EDGE_TOLERANCE)):
        raise MeasurementError(
            f"data cover {frequency[0]:g} to {frequency[-1]:g} Hz, "
            f"not the band {low:g} to {high:g} Hz")

    # band edges as extra points
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([_power_at(frequency, power, low)],
                             power[inside],
                             [_power_at(frequency, power, high)]))
    return float(np.sqrt(np.sum(_segment_areas(points, values))))


def _segment_areas(frequency, power):
    f1, f2 = frequency[:-1], frequency[1:]
    p1, p2 = power[:-1], power[1:]

    # A segment that touches zero power has no power law, so it falls back to
    # a trapezoid.
    areas = 0.5 * (p1 + p2) * (f2 - f1)
    law = (p1 > 0) & (p2 > 0)
    if law.any():
        f1, f2, p1, p2 = f1[law], f2[law], p1[law], p2[law]
        ratio = np.log(f2 / f1)
        exponent = np.log(p2 / p1) / ratio
        x = (exponent + 1) * ratio
        small = np.abs(x) < 1e-9
        factor = np.where(small, 1.0, np.expm1(x) / np.where(small, 1.0, x))
        areas[law] = p1 * f1 * ratio * factor
    return areas


def _power_at(frequency, power, at):
    index = int(np.searchsorted(frequency, at, side="right")) - 1
    index = min(max(index, 0), frequency.size - 2)
    f1, f2 = frequency[index], frequency[index + 1]
    p1, p2 = power[index], power[index + 1]
    if at == f1:
        return p1
    if at == f2:
        return p2
    if p1 > 0 and p2 > 0:
        return p1 * (p2 / p1) ** (np.log(at / f1) / np.log(f2 / f1))
    return p1 + (p2 - p1) * (at - f1) / (f2 - f1)


# ---- referral and contributors ---------------------------------------------

def refer_to_input(output_density, gain):
    """Output noise density divided by the magnitude of the gain.

    gain is one number or one value per frequency point, and may be complex.
    """
    output_density = np.asarray(output_density, dtype=float)
    gain = np.abs(np.asarray(gain))
    if output_density.ndim != 1 or output_density.size == 0:
        raise MeasurementError("output density must be a non-empty 1-D array")
    if gain.ndim != 0 and gain.shape != output_density.shape:
        raise MeasurementError(
            f"gain has {gain.size} points, output density {output_density.size}")
    if not (np.isfinite(output_density).all() and np.isfinite(gain).all()):
        raise MeasurementError("output density or gain holds a non-finite value")
    if (gain == 0).any():
        raise MeasurementError("gain is zero, so no input-referred noise exists")
    return output_density / gain


def noise_shares(frequency, contributors, low=BAND_LOW, high=BAND_HIGH):
    """Share of the summed in-band power of each named density, largest first."""
    if len(contributors) == 0:
        raise MeasurementError("no noise contributors")
    powers = {name: integrate_noise(frequency, density, low, high) ** 2
              for name, density in contributors.items()}
    total = sum(powers.values())
    if total == 0:
        raise MeasurementError("contributors carry no power in the band")
    ranked = sorted(powers.items(), key=lambda item: item[1], reverse=True)
    return {name: power / total for name, power in ranked}


def worst_state(noise_by_state):
    """Name and value of the noisiest state (DAC into X or into the dump)."""
    if len(noise_by_state) < 2:
        raise MeasurementError(f"{len(noise_by_state)} states, at least 2 needed")
    values = {name: float(value) for name, value in noise_by_state.items()}
    for name, value in values.items():
        if not np.isfinite(value) or value < 0:
            raise MeasurementError(f"state {name} has noise {value!r}")
    name = max(values, key=values.get)
    return name, values[name]


# ---- checks ----------------------------------------------------------------

def _spectrum(frequency, density):
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.ndim != 1 or density.shape != frequency.shape:
        raise MeasurementError("frequency and density must be 1-D arrays of one length")
    if frequency.size < 2:
        raise MeasurementError(f"{frequency.size} frequency points, at least 2 needed")
    if not (np.isfinite(frequency).all() and np.isfinite(density).all()):
        raise MeasurementError("frequency or density holds a non-finite value")
    if frequency[0] <= 0 or (np.diff(frequency) <= 0).any():
        raise MeasurementError("frequency must be positive and increasing")
    if (density < 0).any():
        raise MeasurementError("a noise density is negative")
    return frequency, density ** 2
