# ----------------------------------------------------------------------------
# controller.py   test controller frame and counted window
# ----------------------------------------------------------------------------

from typing import NamedTuple

import numpy as np

from .bitstream import clock_edges, count_ones, sample_logic
from .errors import MeasurementError

COUNT_BITS   = 9
FRAME_BITS   = COUNT_BITS + 1
COUNT_CLOCKS = 256

# The count register takes its last bit on the clock that loads the frame,
# and the start bit leaves on the clock after, so the counted window is the
# 256 clocks that end one clock before the start bit.
WINDOW_END_TO_START_BIT = 1

# Design-review R7: nothing may be counted before the two synchroniser clocks
# and the 64 settling clocks after test is raised.
EARLIEST_WINDOW_START = 2 + 64


class Frame(NamedTuple):
    start: int
    count: int


# ---- sampling --------------------------------------------------------------

def mid_clock_samples(time, clock, signal, vdd):
    """Logic level of signal at the falling edge after each rising clock edge.

    Element k belongs to rising edge k, so it holds what the controller
    launched on that edge, half a clock after it changed.
    """
    rising = clock_edges(time, clock, vdd, "rising")
    falling = clock_edges(time, clock, vdd, "falling")
    after = np.searchsorted(falling, rising)
    after = after[after < falling.size]
    if after.size == 0:
        raise MeasurementError("no falling clock edge after a rising one")
    if after.size > 1 and (falling[after[:-1]] >= rising[1:after.size]).any():
        raise MeasurementError("two rising clock edges without a falling edge between them")
    return sample_logic(time, signal, vdd, falling[after])


# ---- frame -----------------------------------------------------------------

def decode_frame(sout):
    """Start bit and 9-bit count, MSB first, from sout sampled once a clock.

    sout must be low before the start bit and low again after the frame.
    """
    sout = _levels(sout, "sout")
    ones = np.flatnonzero(sout)
    if ones.size == 0:
        raise MeasurementError("sout never rises, so there is no start bit")

    start = int(ones[0])
    end = start + FRAME_BITS
    if end >= sout.size:
        raise MeasurementError(f"the frame from clock {start} is cut short by the end of the run "
                               f"({sout.size} clocks)")
    if sout[end:].any():
        raise MeasurementError(f"sout is high again at clock {end + int(np.argmax(sout[end:]))}, "
                               f"after the frame from clock {start}")

    count = 0
    for level in sout[start + 1:end]:
        count = 2 * count + int(level)
    if count > COUNT_CLOCKS:
        raise MeasurementError(f"the frame from clock {start} holds {count}, more than {COUNT_CLOCKS} clocks")
    return Frame(start, count)


def counted_window(frame):
    """Clock indices (start, stop) of the ones that the frame's count covers."""
    stop = frame.start - WINDOW_END_TO_START_BIT + 1
    start = stop - COUNT_CLOCKS
    if start < EARLIEST_WINDOW_START:
        raise MeasurementError(f"the counted window starts at clock {start}, before clock "
                               f"{EARLIEST_WINDOW_START} when the loop may still be settling")
    return start, stop


# ---- checks ----------------------------------------------------------------

def check_count(bits, frame):
    """The window of the frame; its ones in bits must equal the sent count."""
    bits = _levels(bits, "bits")
    start, stop = counted_window(frame)
    if stop > bits.size:
        raise MeasurementError(f"the counted window ends at clock {stop}, past the {bits.size} sampled bits")
    ones = count_ones(bits[start:stop])
    if ones != frame.count:
        raise MeasurementError(f"the controller sent {frame.count} but bit holds {ones} ones "
                               f"over clocks {start} to {stop - 1}")
    return start, stop


def check_pass(passed, frame, low, high):
    """pass must stay low until the frame's last bit, then hold the window result."""
    passed = _levels(passed, "pass")
    last = frame.start + FRAME_BITS - 1
    if last >= passed.size:
        raise MeasurementError(f"pass was sampled for {passed.size} clocks, the frame ends at clock {last}")
    if passed[:last].any():
        raise MeasurementError(f"pass is high at clock {int(np.argmax(passed))}, before the frame ends")

    expected = int(low <= frame.count <= high)
    wrong = np.flatnonzero(passed[last:] != expected)
    if wrong.size:
        raise MeasurementError(f"pass is {1 - expected} at clock {last + int(wrong[0])} for a count of "
                               f"{frame.count} and a window of {low} to {high}")
    return expected


def _levels(values, label):
    values = np.asarray(values)
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError(f"{label} must be a non-empty 1-D sequence")
    if not np.isin(values, (0, 1)).all():
        raise MeasurementError(f"{label} must hold only 0 and 1")
    return values.astype(np.int64)
