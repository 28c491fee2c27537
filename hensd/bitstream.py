# ----------------------------------------------------------------------------
# bitstream.py   clock edges, bit sampling and ones density
# ----------------------------------------------------------------------------

from numbers import Integral
from typing import NamedTuple

import numpy as np

from .errors import MeasurementError

EDGES = ("rising", "falling")


class WindowPlan(NamedTuple):
    discard_first: int
    discard_later: int
    counted:       int
    levels:        int


DC3_PLAN       = WindowPlan(discard_first=64, discard_later=32, counted=256, levels=3)
LINEARITY_PLAN = WindowPlan(discard_first=64, discard_later=32, counted=512, levels=5)


# ---- edges and sampling ----------------------------------------------------

def clock_edges(time, clock, vdd, edge="rising"):
    """Times at which clock crosses vdd/2 in the given direction."""
    time, clock = _trace(time, clock, "clock")
    threshold = _threshold(vdd)
    if edge not in EDGES:
        raise MeasurementError(f"edge must be one of {EDGES}, not {edge!r}")

    high = clock >= threshold
    if edge == "rising":
        index = np.flatnonzero(~high[:-1] & high[1:])
    else:
        index = np.flatnonzero(high[:-1] & ~high[1:])
    if index.size == 0:
        raise MeasurementError(f"no {edge} edge of the clock through {threshold:g} V")

    before, after = clock[index], clock[index + 1]
    fraction = (threshold - before) / (after - before)
    return time[index] + fraction * (time[index + 1] - time[index])


def sample_logic(time, signal, vdd, at):
    """Logic level (1 above vdd/2, 0 below) of signal at the times in at."""
    time, signal = _trace(time, signal, "signal")
    threshold = _threshold(vdd)
    at = np.asarray(at, dtype=float)
    if at.ndim != 1 or at.size == 0 or not np.isfinite(at).all():
        raise MeasurementError("sample times must be a non-empty 1-D array of finite values")
    if at.min() < time[0] or at.max() > time[-1]:
        raise MeasurementError(
            f"sample times {at.min():g} to {at.max():g} s lie outside the waveform "
            f"{time[0]:g} to {time[-1]:g} s")

    level = np.interp(at, time, signal)
    undecided = level == threshold
    if undecided.any():
        raise MeasurementError(
            f"signal sits exactly at {threshold:g} V at t = {at[undecided][0]:g} s")
    return (level > threshold).astype(np.int64)


def sample_bits(time, clock, bit, vdd, edge="rising"):
    """Bit sampled at every clock edge of the given direction."""
    return sample_logic(time, bit, vdd, clock_edges(time, clock, vdd, edge))


# ---- counting --------------------------------------------------------------

def count_ones(bits):
    return int(_bits(bits).sum())


def ones_density(bits):
    bits = _bits(bits)
    return float(bits.sum() / bits.size)


def clocks_needed(discard_first, discard_later, counted, levels):
    """Clocks that a run of level windows takes from its first clock."""
    for name, value, least in (("discard_first", discard_first, 0),
                               ("discard_later", discard_later, 0),
                               ("counted",       counted,       1),
                               ("levels",        levels,        1)):
        if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
            raise MeasurementError(f"{name} must be an integer of at least {least}, not {value!r}")
    return discard_first + levels * counted + (levels - 1) * discard_later


def level_windows(bits, discard_first, discard_later, counted, levels):
    """Split bits into the counted window of each level, in order."""
    bits = _bits(bits)
    needed = clocks_needed(discard_first, discard_later, counted, levels)
    if bits.size < needed:
        raise MeasurementError(f"{bits.size} bits, {needed} needed for {levels} levels")

    windows = []
    start = discard_first
    for _ in range(levels):
        windows.append(bits[start:start + counted])
        start += counted + discard_later
    return windows


def level_densities(bits, discard_first, discard_later, counted, levels):
    windows = level_windows(bits, discard_first, discard_later, counted, levels)
    return np.array([ones_density(window) for window in windows])


# ---- checks ----------------------------------------------------------------

def _trace(time, values, label):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or values.shape != time.shape:
        raise MeasurementError(f"time and {label} must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError(f"{label} has {time.size} samples, at least 2 needed")
    if not (np.isfinite(time).all() and np.isfinite(values).all()):
        raise MeasurementError(f"time or {label} holds a non-finite value")
    if (np.diff(time) <= 0).any():
        raise MeasurementError("time does not increase")
    return time, values


def _threshold(vdd):
    vdd = float(vdd)
    if not np.isfinite(vdd) or vdd <= 0:
        raise MeasurementError(f"vdd must be a positive voltage, not {vdd!r}")
    return vdd / 2


def _bits(bits):
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size == 0:
        raise MeasurementError("bits must be a non-empty 1-D sequence")
    if not np.isin(bits, (0, 1)).all():
        raise MeasurementError("bits must be 0 or 1")
    return bits.astype(np.int64)
