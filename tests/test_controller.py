# ----------------------------------------------------------------------------
# test_controller.py   test controller frame, window and pass
# ----------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from hensd import MeasurementError, transient
from hensd.bitstream import sample_bits
from hensd.controller import (Frame, check_count, check_pass, counted_window, decode_frame,
                              mid_clock_samples)
from hensd.waveform import read_wrdata

from conftest import ROOT

CLOCKS      = 340
START_BIT   = 323
WINDOW      = (67, 323)
COUNT       = 151
COUNT_FRAME = [1, 0, 1, 0, 0, 1, 0, 1, 1, 1]


def bitstream():
    # 151 ones from clock 67 to 322, with clock 67 and clock 322 high and
    # clocks 66 and 323 low, so a window one clock early or late holds 150
    bits = np.zeros(CLOCKS, dtype=int)
    bits[67] = 1
    bits[322] = 1
    bits[68:68 + COUNT - 2] = 1
    return bits


def sout_with(frame, start=START_BIT):
    sout = np.zeros(CLOCKS, dtype=int)
    sout[start:start + len(frame)] = frame
    return sout


def measure(bits, sout):
    return check_count(bits, decode_frame(sout))


# ---- frame -----------------------------------------------------------------

def test_known_frame():
    frame = decode_frame(sout_with(COUNT_FRAME))
    assert frame == Frame(START_BIT, COUNT)
    assert counted_window(frame) == WINDOW
    assert measure(bitstream(), sout_with(COUNT_FRAME)) == WINDOW


def test_frame_is_msb_first():
    assert decode_frame(sout_with([1, 0, 0, 0, 0, 0, 0, 1, 1, 0])).count == 6
    assert decode_frame(sout_with([1, 0, 1, 1, 0, 0, 0, 0, 0, 0])).count == 192


def test_wrong_start_bit_fails():
    with pytest.raises(MeasurementError):
        measure(bitstream(), sout_with([0] + COUNT_FRAME[1:]))


@pytest.mark.parametrize("missing", range(len(COUNT_FRAME)))
def test_missing_bit_fails(missing):
    frame = COUNT_FRAME[:missing] + COUNT_FRAME[missing + 1:]
    with pytest.raises(MeasurementError):
        measure(bitstream(), sout_with(frame))


@pytest.mark.parametrize("shift", [-1, 1])
def test_frame_shifted_by_one_clock_fails(shift):
    with pytest.raises(MeasurementError, match="ones over clocks"):
        measure(bitstream(), sout_with(COUNT_FRAME, START_BIT + shift))


def test_count_off_by_one_fails():
    with pytest.raises(MeasurementError, match="sent 150"):
        measure(bitstream(), sout_with(COUNT_FRAME[:-1] + [0]))


def test_no_start_bit_fails():
    with pytest.raises(MeasurementError, match="no start bit"):
        decode_frame(np.zeros(CLOCKS, dtype=int))


def test_frame_cut_short_fails():
    with pytest.raises(MeasurementError, match="cut short"):
        decode_frame(sout_with(COUNT_FRAME)[:START_BIT + 9])


def test_sout_high_after_frame_fails():
    sout = sout_with(COUNT_FRAME)
    sout[START_BIT + 12] = 1
    with pytest.raises(MeasurementError, match="high again"):
        decode_frame(sout)


def test_count_above_window_length_fails():
    with pytest.raises(MeasurementError, match="more than 256"):
        decode_frame(sout_with([1, 1, 0, 0, 0, 0, 0, 0, 0, 1]))


def test_window_before_settling_fails():
    with pytest.raises(MeasurementError, match="still be settling"):
        counted_window(Frame(START_BIT - 2, COUNT))
    assert counted_window(Frame(START_BIT - 1, COUNT)) == (66, 322)


def test_garbled_sout_fails():
    with pytest.raises(MeasurementError, match="only 0 and 1"):
        decode_frame(sout_with(COUNT_FRAME) * 2)
    with pytest.raises(MeasurementError, match="non-empty"):
        decode_frame([])


def test_window_past_the_bits_fails():
    with pytest.raises(MeasurementError, match="past the"):
        check_count(bitstream()[:300], Frame(START_BIT, COUNT))


# ---- pass ------------------------------------------------------------------

def pass_trace(level, last=START_BIT + 9):
    passed = np.zeros(CLOCKS, dtype=int)
    passed[last:] = level
    return passed


def test_pass_known_answers():
    frame = Frame(START_BIT, COUNT)
    assert check_pass(pass_trace(1), frame, 150, 240) == 1
    assert check_pass(pass_trace(1), frame, 151, 151) == 1
    assert check_pass(pass_trace(0), frame, 152, 240) == 0
    assert check_pass(pass_trace(0), frame, 100, 150) == 0


def test_pass_wrong_level_fails():
    frame = Frame(START_BIT, COUNT)
    with pytest.raises(MeasurementError, match="pass is 0"):
        check_pass(pass_trace(0), frame, 150, 240)
    with pytest.raises(MeasurementError, match="pass is 1"):
        check_pass(pass_trace(1), frame, 152, 240)


def test_pass_early_or_dropped_fails():
    frame = Frame(START_BIT, COUNT)
    with pytest.raises(MeasurementError, match="before the frame ends"):
        check_pass(pass_trace(1, last=START_BIT + 8), frame, 150, 240)
    dropped = pass_trace(1)
    dropped[-1] = 0
    with pytest.raises(MeasurementError, match="pass is 0"):
        check_pass(dropped, frame, 150, 240)


# ---- sampling --------------------------------------------------------------

def clocked(pattern, high_first=False, step=1e-9, period=100e-9, delay=3e-9):
    """Clock and a signal that takes pattern[k] a few ns after rising edge k."""
    offset = period / 2 if high_first else 0.0
    time = np.arange(0, len(pattern) * period, step)
    phase = ((time + offset - period / 4) % period) / period
    clock = np.where(phase < 0.5, 1.8, 0.0)
    rising = np.arange(len(pattern)) * period + period / 4 - offset
    rising = rising[rising >= 0]
    signal = np.zeros_like(time)
    for edge, level in zip(rising, pattern[len(pattern) - rising.size:]):
        signal[time >= edge + delay] = 1.8 * level
    return time, clock, signal


def test_mid_clock_samples_read_what_each_edge_launched():
    pattern = [0, 1, 1, 0, 1, 0, 0, 1]
    time, clock, signal = clocked(pattern)
    assert mid_clock_samples(time, clock, signal, 1.8).tolist() == pattern

    time, clock, signal = clocked(pattern, high_first=True)
    assert mid_clock_samples(time, clock, signal, 1.8).tolist() == pattern[1:]


def test_mid_clock_samples_without_clock_fail():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError, match="no rising edge"):
        mid_clock_samples(time, np.zeros_like(time), np.zeros_like(time), 1.8)


# ---- controller through d_cosim --------------------------------------------

@pytest.mark.parametrize("window, expected", [((150, 240), 0), ((80, 90), 1)])
def test_controller_in_ngspice(tmp_path, window, expected):
    for tool in ("ngspice", "iverilog"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH, so the controller cannot be run")
    transient.build_controller(tmp_path, ROOT)
    deck = (ROOT / transient.CONTROLLER_DECK).read_text()
    (tmp_path / transient.CONTROLLER_DECK.name).write_text(
        transient.set_params(deck, {"window_low": window[0], "window_high": window[1]}))
    shutil.copy(ROOT / "tests" / "cases" / "controller_pattern.spice", tmp_path)
    result = subprocess.run(["ngspice", "-b", "controller_pattern.spice"], cwd=tmp_path,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr

    waves = read_wrdata(tmp_path / "pattern.txt", names=("v(clk)", "v(bit)", "v(sout)", "v(pass)"))
    time, clock = waves["time"], waves["v(clk)"]
    bits = sample_bits(time, clock, waves["v(bit)"], 1.8)
    frame = decode_frame(mid_clock_samples(time, clock, waves["v(sout)"], 1.8))
    assert frame == Frame(START_BIT, 86)
    assert check_count(bits, frame) == WINDOW
    assert check_pass(mid_clock_samples(time, clock, waves["v(pass)"], 1.8), frame, *window) == expected


# ---- run schedule and log --------------------------------------------------

def test_controller_flag_in_the_modulator_deck():
    deck = (ROOT / transient.DECK).read_text()
    on = transient.plan_params([0.0], transient.TESTMODE_PLAN, 1.8, test=True, controller=True)
    off = transient.plan_params([0.0], transient.TESTMODE_PLAN, 1.8, test=True)
    assert ".param controller    = 1\n" in transient.set_params(deck, on)
    assert ".param controller    = 0\n" in transient.set_params(deck, off)


def test_testmode_run_outlasts_the_frame():
    # The deck runs two clocks past the plan, and pass is read one clock after the frame.
    clocks = transient.clocks_needed(*transient.TESTMODE_PLAN) + 2
    assert clocks >= START_BIT + len(COUNT_FRAME) + 1


def test_cosim_failures_void_the_run():
    assert transient.reported_failure("Doing analysis\nNo. of Data Rows : 59\n") is None
    for line in ("Cannot open shared library ivlng: ivlng.so: cannot open shared object file",
                 "Instance: actl   Message: d_cosim failed to load simulation binary ivlng.",
                 "test_controller.vvp: Unable to open input file.",
                 "Error: time reversal (1e-06->9e-07) in Icarus Shim VPI!"):
        assert transient.reported_failure(f"Circuit: trial\n{line}\n") == line
