# ----------------------------------------------------------------------------
# hold.py   block figures of the modulator with y held
# ----------------------------------------------------------------------------

from dataclasses import dataclass
from typing import NamedTuple

import numpy as np

from .bitstream import clock_edges, sample_bits
from .errors import MeasurementError
from .model import PERIOD, RUN_LENGTHS, LoopParameters

# After the counted windows, the same ngspice run holds y through 1 kOhm and
# measures the loop's blocks on the same netlist, so that their figures share
# the transistor run's mismatch. y above vref makes the comparator decide 0
# (DAC into X), and y below vref decides 1.
HOLD_OFFSET_V = 0.04
STEP_V        = 0.05
RAMP_V        = 0.025
RAMP_CLOCKS   = 64
LEVELS_V      = (-0.2, -0.1, 0.0, 0.1, 0.2)
STATE_CLOCKS  = 6
SETTLE_CLOCKS = 8
EDGE_S        = 5e-9

# toggling runs: clocks before the window, clocks in it
TOGGLES = {1: (4, 8), 4: (8, 16), 16: (32, 32)}


class Segment(NamedTuple):
    name:   str
    start:  int
    clocks: int
    volts:  float
    run:    int


@dataclass
class HoldPlan:
    """Clock-by-clock settings of the hold phase, from its first clock."""
    levels:   tuple = LEVELS_V

    def segments(self):
        segments, clock = [], 0

        def add(name, clocks, volts, run=0):
            nonlocal clock
            segments.append(Segment(name, clock, clocks, volts, run))
            clock += clocks

        add("settle", SETTLE_CLOCKS, self.levels[0])
        for volts in self.levels:
            add("dac_x", STATE_CLOCKS, volts)
            add("dac_dump", STATE_CLOCKS, volts)
        add("step_low", STATE_CLOCKS, 0.0)
        add("step_high", STATE_CLOCKS, 0.0)
        for run, (before, within) in TOGGLES.items():
            add("toggle", before + within + 2, 0.0, run)
        add("ramp_up", RAMP_CLOCKS, 0.0)
        add("ramp_down", RAMP_CLOCKS, 0.0)
        add("end", 2, 0.0)
        return segments

    def clocks(self):
        last = self.segments()[-1]
        return last.start + last.clocks

    def y_offset(self, clock):
        """y - vref set for the decision at the rising edge of a clock."""
        for segment in self.segments():
            if segment.start <= clock < segment.start + segment.clocks:
                return _segment_offset(segment, clock - segment.start)
        raise MeasurementError(f"clock {clock} lies outside the hold phase")

    # ---- deck --------------------------------------------------------------

    def pwl(self, start_time):
        """PWL points of y - vref and of vin - vcm.

        Each change falls a quarter period ahead of the rising edge whose
        decision it sets, after the DAC has taken the decision before.
        """
        y_points, volts_points = [(0.0, self.y_offset(0))], [(0.0, self.levels[0])]
        for clock in range(1, self.clocks()):
            change = start_time + (clock - 0.25) * PERIOD
            for points, value in ((y_points, self.y_offset(clock)),
                                  (volts_points, self._volts(clock))):
                if value != points[-1][1]:
                    points.append((change, points[-1][1]))
                    points.append((change + EDGE_S, value))
        return _pwl_text(y_points), _pwl_text(volts_points)

    def _volts(self, clock):
        for segment in self.segments():
            if segment.start <= clock < segment.start + segment.clocks:
                return segment.volts
        raise MeasurementError(f"clock {clock} lies outside the hold phase")


def _segment_offset(segment, clock):
    if segment.name in ("settle", "dac_x", "step_low"):
        return HOLD_OFFSET_V
    if segment.name == "step_high":
        return HOLD_OFFSET_V + STEP_V
    if segment.name == "dac_dump":
        return -HOLD_OFFSET_V
    if segment.name == "toggle":
        return -HOLD_OFFSET_V if (clock // segment.run) % 2 == 0 else HOLD_OFFSET_V
    if segment.name == "ramp_up":
        return -RAMP_V + 2 * RAMP_V * clock / (segment.clocks - 1)
    if segment.name == "ramp_down":
        return RAMP_V - 2 * RAMP_V * clock / (segment.clocks - 1)
    return HOLD_OFFSET_V


def _pwl_text(points):
    return " ".join(f"{time:.12g} {value:.9g}" for time, value in points)


def hold_deck(plan, start_time, clocks):
    """hold.spice for the modulator deck: the fixture's sources and the phase length."""
    if plan is None:
        return (".param hold_clocks = 0\n.csparam hold_clocks = 0\n"
                "vgate  gate 0 0\nvscan  sv   0 0\nvyset  yset yref 0\n")
    y_pwl, volts_pwl = plan.pwl(start_time)
    gate = start_time - PERIOD / 2
    return (f".param hold_clocks = {clocks}\n.csparam hold_clocks = {clocks}\n"
            f"vgate  gate 0 pwl(0 0 {gate:.9g} 0 {gate + EDGE_S:.9g} 1)\n"
            f"vscan  sv   0 pwl({volts_pwl})\n"
            f"vyset  yset yref pwl({y_pwl})\n")


# ----------------------------------------------------------------------------
# figures
# ----------------------------------------------------------------------------

class HoldFigures(NamedTuple):
    params:        LoopParameters
    trip_up:       float
    trip_down:     float


def window_mean(time, current, start, stop):
    """Mean of a current over [start, stop] by the trapezoid rule on the simulator's own steps."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if (np.diff(time) < 0).any():
        raise MeasurementError("time runs backwards")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside {time[0]:g} to {time[-1]:g} s")
    return window_charge(time, current, start, stop) / (stop - start)


def window_charge(time, current, start, stop):
    inside = (time > start) & (time < stop)
    t = np.concatenate(([start], time[inside], [stop]))
    i = np.concatenate(([np.interp(start, time, current)], current[inside],
                        [np.interp(stop, time, current)]))
    return float(np.sum(np.diff(t) * (i[1:] + i[:-1]) / 2))


def rising_edge(start_time, clock):
    """Nominal time of a rising clock edge of the hold phase."""
    return start_time + clock * PERIOD


def falling_edge(start_time, clock):
    """Nominal time of the falling edge after a rising edge, where the DAC takes its decision."""
    return start_time + (clock + 0.5) * PERIOD


def hold_figures(plan, start_time, hold, decisions, source):
    """LoopParameters from the hold phase.

    hold holds time, i(vyprobe) (current from the core into y) and
    i(vinprobe) (current into vin), on the simulator's own steps.
    decisions holds the comparator's decision at each rising edge of the
    hold phase, from its first clock.
    """
    time = hold["time"]
    into_y = hold["i(vyprobe)"]
    into_vin = hold["i(vinprobe)"]
    segments = plan.segments()
    decisions = np.asarray(decisions)
    if decisions.size < plan.clocks() - 2:
        raise MeasurementError(f"{decisions.size} decisions in a hold phase of {plan.clocks()} clocks")

    def steady(segment, values):
        # Periods run from falling edge to falling edge. The last one of a
        # segment holds the next segment's step of y, so the three before it count.
        last = segment.start + segment.clocks - 1
        return window_mean(time, values, falling_edge(start_time, last - 3),
                           falling_edge(start_time, last))

    def expect(segment, bit):
        seen = decisions[segment.start:segment.start + segment.clocks]
        if (seen != bit).any():
            raise MeasurementError(f"the comparator did not hold {bit} through the {segment.name} "
                                   f"segment at {segment.volts:+.2f} V")

    # leak and capacitance at y, DAC into X
    low = next(s for s in segments if s.name == "step_low")
    high = next(s for s in segments if s.name == "step_high")
    expect(low, 0)
    expect(high, 0)
    current_low, current_high = steady(low, into_y), steady(high, into_y)
    if not current_low > current_high:
        raise MeasurementError("the current into y did not fall as y rose, so Ro cannot be read")
    resistance = STEP_V / (current_low - current_high)
    step_start = falling_edge(start_time, high.start - 2)
    step_charge = window_charge(time, into_y, step_start, step_start + 2 * PERIOD) \
        - current_high * 2 * PERIOD
    capacitance = -step_charge / STEP_V
    if not 0.1e-12 < capacitance < 100e-12:
        raise MeasurementError(f"capacitance at y of {capacitance:g} F is not plausible")

    # integrator current in each DAC state, referred to y at vref
    volts, inputs, into_x, into_dump = [], [], [], []
    for segment in segments:
        if segment.name not in ("dac_x", "dac_dump"):
            continue
        bit = 0 if segment.name == "dac_x" else 1
        expect(segment, bit)
        held = HOLD_OFFSET_V if bit == 0 else -HOLD_OFFSET_V
        current = steady(segment, into_y) + held / resistance
        (into_x if bit == 0 else into_dump).append(current)
        if bit == 0:
            volts.append(segment.volts)
            inputs.append(steady(segment, into_vin))
    mid = int(np.argmin(np.abs(volts)))

    # charge per transition at the end of a run
    charges = []
    for run in RUN_LENGTHS:
        segment = next(s for s in segments if s.name == "toggle" and s.run == run)
        before, within = TOGGLES[run]
        first = segment.start + before + 1
        average = window_mean(time, into_y, falling_edge(start_time, first),
                              falling_edge(start_time, first + within))
        idle = (into_x[mid] + into_dump[mid]) / 2
        charges.append((average - idle) * run * PERIOD)

    # comparator trip points
    up = next(s for s in segments if s.name == "ramp_up")
    down = next(s for s in segments if s.name == "ramp_down")
    trip_up = _trip(plan, decisions, up, 0)
    trip_down = _trip(plan, decisions, down, 1)

    params = LoopParameters(
        input_volts=tuple(volts),
        input_current=tuple(inputs),
        current_dac_x=tuple(into_x),
        current_dac_dump=tuple(into_dump),
        capacitance=capacitance,
        resistance=resistance,
        transition_charge=tuple(charges),
        offset=(trip_up + trip_down) / 2,
        hysteresis=trip_up - trip_down,
        source=source,
    )
    return HoldFigures(params, trip_up, trip_down)


def _trip(plan, decisions, segment, new_bit):
    """Midpoint of y - vref between the last old decision and the first new one on a ramp."""
    clocks = range(segment.start + 1, segment.start + segment.clocks)
    for clock in clocks:
        if decisions[clock] == new_bit:
            if clock == segment.start + 1:
                break
            return (plan.y_offset(clock) + plan.y_offset(clock - 1)) / 2
    raise MeasurementError(f"no trip of the comparator within the {segment.name} ramp of "
                           f"+/- {RAMP_V * 1e3:.0f} mV")


def hold_decisions(time, clock, bit, vdd, start_time, clocks):
    """Decision at each rising edge of the hold phase, from its first clock.

    The flop shows a decision from the falling edge after it, so the bit
    sampled at rising edge m + 1 is the decision of edge m.
    """
    sampled = sample_bits(time, clock, bit, vdd, edge="rising")
    edges = clock_edges(time, clock, vdd, edge="rising")
    first = int(np.argmin(np.abs(edges - start_time)))
    if abs(edges[first] - start_time) > PERIOD / 4:
        raise MeasurementError("no rising clock edge at the start of the hold phase")
    return sampled[first + 1:first + 1 + clocks]
