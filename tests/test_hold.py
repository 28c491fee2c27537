# ----------------------------------------------------------------------------
# test_hold.py   hold-phase schedule and figures
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd.errors import MeasurementError
from hensd.hold import (HOLD_OFFSET_V, RAMP_V, STEP_V, HoldPlan, falling_edge, hold_deck,
                        hold_figures, rising_edge, window_charge, window_mean)
from hensd.model import PERIOD, RUN_LENGTHS

START = 100e-6


# ---- integration -----------------------------------------------------------

def test_window_mean_of_a_known_current():
    time = np.linspace(0, 1e-6, 1001)
    ramp = 1e-6 * time / 1e-6
    assert window_mean(time, ramp, 0.2e-6, 0.6e-6) == pytest.approx(0.4e-6, rel=1e-9)
    assert window_charge(time, ramp, 0.0, 1e-6) == pytest.approx(0.5e-12, rel=1e-9)


def test_window_mean_takes_repeated_time_points():
    time = np.array([0.0, 1.0, 1.0, 2.0])
    current = np.array([0.0, 0.0, 2.0, 2.0])
    assert window_mean(time, current, 0.0, 2.0) == pytest.approx(1.0)


def test_window_mean_rejects_a_window_outside_or_backwards_time():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasurementError):
        window_mean(time, time, 0.5, 1.5)
    with pytest.raises(MeasurementError):
        window_mean(time[::-1], time, 0.2, 0.4)


# ---- schedule --------------------------------------------------------------

def test_plan_sets_each_state_and_ramp():
    plan = HoldPlan()
    segments = {(s.name, s.volts, s.run): s for s in plan.segments()}
    dac_x = segments[("dac_x", 0.1, 0)]
    dac_dump = segments[("dac_dump", 0.1, 0)]
    assert plan.y_offset(dac_x.start) == HOLD_OFFSET_V
    assert plan.y_offset(dac_dump.start + 2) == -HOLD_OFFSET_V
    step = segments[("step_high", 0.0, 0)]
    assert plan.y_offset(step.start) == pytest.approx(HOLD_OFFSET_V + STEP_V)
    toggle = segments[("toggle", 0.0, 4)]
    pattern = [plan.y_offset(toggle.start + clock) for clock in range(8)]
    assert pattern == [-HOLD_OFFSET_V] * 4 + [HOLD_OFFSET_V] * 4
    up = segments[("ramp_up", 0.0, 0)]
    assert plan.y_offset(up.start) == pytest.approx(-RAMP_V)
    assert plan.y_offset(up.start + up.clocks - 1) == pytest.approx(RAMP_V)
    with pytest.raises(MeasurementError):
        plan.y_offset(plan.clocks())


def test_deck_without_a_hold_phase_keeps_the_fixture_open():
    text = hold_deck(None, START, 0)
    assert ".param hold_clocks = 0" in text
    assert "vgate  gate 0 0" in text


def test_deck_changes_y_a_quarter_period_before_the_edge():
    plan = HoldPlan()
    text = hold_deck(plan, START, plan.clocks())
    y_line = next(line for line in text.splitlines() if line.startswith("vyset"))
    values = [float(field) for field in y_line.split("pwl(")[1].rstrip(")").split()]
    times = values[0::2]
    assert all(later >= earlier for earlier, later in zip(times, times[1:]))
    dac_dump = next(s for s in plan.segments() if s.name == "dac_dump")
    change = rising_edge(START, dac_dump.start) - PERIOD / 4
    index = int(np.argmin(np.abs(np.array(times) - change)))
    assert times[index] == pytest.approx(change, abs=1e-12)
    assert values[2 * index + 3] == pytest.approx(-HOLD_OFFSET_V)


# ---- figures from a synthetic hold phase ------------------------------------

def synthetic(into_x=-160e-9, into_dump=170e-9, slope=-1 / 3, resistance=200e6, capacitance=2e-12,
              charge=0.3e-15, trip_up=0.002, trip_down=-0.001):
    """Currents and decisions of an ideal block with known figures, on a 1 ns grid."""
    plan = HoldPlan()
    time = np.arange(0, START + (plan.clocks() + 1) * PERIOD, 1e-9)
    into_y = np.zeros_like(time)
    into_vin = np.zeros_like(time)
    decisions = np.zeros(plan.clocks(), dtype=int)
    previous = 0
    y_previous = plan.y_offset(0)
    for clock in range(plan.clocks()):
        y = plan.y_offset(clock)
        segment = next(s for s in plan.segments() if s.start <= clock < s.start + s.clocks)
        volts = segment.volts
        trip = trip_up if previous else trip_down
        bit = 1 if y < trip else 0
        decisions[clock] = bit
        period = (time >= falling_edge(START, clock)) & (time < falling_edge(START, clock + 1))
        state = into_dump if bit else into_x
        input_current = volts / 400e3
        into_y[period] = state + slope * input_current - y / resistance
        into_vin[period] = input_current
        if bit != previous:
            first = np.flatnonzero(period)[0]
            into_y[first] += charge / 1e-9
        # step of y, as a 1 ns pulse a quarter period before the edge
        if y != y_previous:
            at = np.argmin(np.abs(time - (rising_edge(START, clock) - PERIOD / 4)))
            into_y[at] -= capacitance * (y - y_previous) / 1e-9
        previous, y_previous = bit, y
    hold = {"time": time, "i(vyprobe)": into_y, "i(vinprobe)": into_vin}
    return plan, hold, decisions


def test_figures_of_a_known_block():
    plan, hold, decisions = synthetic()
    figures = hold_figures(plan, START, hold, decisions, "synthetic")
    params = figures.params
    assert params.resistance == pytest.approx(200e6, rel=0.02)
    assert params.capacitance == pytest.approx(2e-12, rel=0.02)
    assert params.mirror_slope() == pytest.approx(-1 / 3, rel=1e-3)
    assert params.dac_current() == pytest.approx(3 * 330e-9, rel=1e-3)
    for run, charge in zip(RUN_LENGTHS, params.transition_charge):
        assert charge == pytest.approx(0.3e-15, rel=0.05), run
    assert figures.trip_up == pytest.approx(0.002, abs=0.5 * 2 * RAMP_V / 63)
    assert figures.trip_down == pytest.approx(-0.001, abs=0.5 * 2 * RAMP_V / 63)
    assert params.hysteresis > 0


def test_swapped_trip_points_give_negative_hysteresis():
    plan, hold, decisions = synthetic(trip_up=-0.001, trip_down=0.002)
    params = hold_figures(plan, START, hold, decisions, "synthetic").params
    assert params.hysteresis < 0
    assert params.offset == pytest.approx(0.0005, abs=0.5 * 2 * RAMP_V / 63)


def test_a_comparator_that_never_trips_fails():
    plan, hold, decisions = synthetic()
    up = next(s for s in plan.segments() if s.name == "ramp_up")
    decisions[up.start:up.start + up.clocks] = 1
    with pytest.raises(MeasurementError):
        hold_figures(plan, START, hold, decisions, "synthetic")


def test_a_state_the_comparator_did_not_hold_fails():
    plan, hold, decisions = synthetic()
    dac_x = next(s for s in plan.segments() if s.name == "dac_x")
    decisions[dac_x.start + 3] = 1
    with pytest.raises(MeasurementError):
        hold_figures(plan, START, hold, decisions, "synthetic")


def test_too_few_decisions_fail():
    plan, hold, decisions = synthetic()
    with pytest.raises(MeasurementError):
        hold_figures(plan, START, hold, decisions[:100], "synthetic")
