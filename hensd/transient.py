# ----------------------------------------------------------------------------
# transient.py   whole-modulator transient benches for signoff
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from .bitstream import (DC3_PLAN, LINEARITY_PLAN, WindowPlan, clock_edges, clocks_needed,
                        level_densities, sample_bits)
from .controller import Frame, check_count, check_pass, decode_frame, mid_clock_samples
from . import gatelevel, model_bench
from .errors import MeasurementError
from .hold import HoldPlan, hold_decisions, hold_deck, hold_figures
from .linearity import IDEAL_SPAN, density_error, fit_line
from . import model
from .ripple import tone_figures
from .vcm_load import balanced_density, load_shift
from .model import LoopState, describe, equivalent_input, window_count
from .waveform import printed_values, read_wrdata

# ngspice's own error lines; a deck's title may hold the letters
ERROR_LINE = re.compile(r"\berror\b", re.IGNORECASE)

CLOCK_HZ    = 2.56e6
PERIOD      = 1.0 / CLOCK_HZ
CLOCK_START = 8e-6
FULL_SCALE  = IDEAL_SPAN / 2

# Guaranteed input range, the full scale at ss_1v62_m20 (0.164 V) less 15 %
RANGE_V = 0.14

# The test controller counts clocks 67 to 322 and sends its frame on clocks 323
# to 332, so the plan only sets the length of the run, 340 clocks.
TESTMODE_PLAN = WindowPlan(discard_first=82, discard_later=0, counted=256, levels=1)
POWER_PLAN    = WindowPlan(discard_first=64, discard_later=0, counted=64,  levels=1)

# Overload: 1.5 times full scale above vcm for 128 clocks, vcm for 128, then
# 1.5 times full scale below vcm for 64 clocks and vcm for 128
OVERLOAD_PLAN   = WindowPlan(discard_first=64, discard_later=0, counted=64, levels=6)
OVERLOAD_LEVELS = [1.5 * FULL_SCALE, 0.0, 0.0, -1.5 * FULL_SCALE, 0.0, 0.0]
RECOVERY_WINDOW = 32
RECOVERY_BAND   = 0.05

# Mode change at vcm + 50 mV: order rises after the first-order loop's
# settling clocks and falls a window later. The density settled after each
# change is counted from 128 clocks after it to the end of its window.
MODE_CHANGE_PLAN   = WindowPlan(discard_first=64, discard_later=0, counted=256, levels=2)
MODE_CHANGE_V      = 0.05
MODE_SETTLED_AFTER = 128

# Stage 2's bias lines charge from 0.125 uA units, so from the supply ramp the
# second-order loop needs about 110 clocks to settle. Its runs discard 160.
ORDER2_DISCARD = 160

# Spectrum runs: a coherent sine of 4096 clocks in bin 9 (5.6 kHz), the
# lowest bin that the window's main lobe leaves clear of DC.
SPECTRUM_PLAN  = WindowPlan(discard_first=64, discard_later=0, counted=4096, levels=1)
SPECTRUM_BIN   = 9
SPECTRUM_DBFS  = -6

# Ripple runs: 10 mV on vdd in bin 9, and 5.6 kHz under the clock frequency,
# which the comparator's sampling folds onto the same bin. The input sits a
# quarter of full scale above vcm, where the first-order loop's idle tones
# lie far above the band.
RIPPLE_V     = 0.01
RIPPLE_LEVEL = FULL_SCALE / 4

# vcm load: each level holds an unloaded, a sourcing and a sinking window of
# 256 clocks, each after 32 clocks of settling, in one run.
VCM_LOAD_WINDOW  = 256
VCM_LOAD_WINDOWS = ("unloaded", "sourcing", "sinking")
VCM_LOAD_PLAN    = WindowPlan(discard_first=64, discard_later=32,
                              counted=3 * VCM_LOAD_WINDOW + 2 * 32, levels=3)
VCM_LOAD_LEVELS  = [-0.1, 0.0, 0.1]
VCM_LOAD_AMPS    = 75e-9


# ---- deck ------------------------------------------------------------------

DECK             = Path("bench") / "modulator.spice"
IDLE_DECK        = Path("bench") / "controller_idle.spice"
CONTROLLER_DECK  = Path("bench") / "controller_cosim.spice"
CONTROLLER_RTL   = Path("rtl") / "test_controller.sv"
CONTROLLER_MODEL = "test_controller.vvp"
LEVEL_SLOTS      = 6
PARAM_LINE       = re.compile(r"^\.param\s+(\w+)(\s*)=\s*\S.*$", re.MULTILINE)

WAVES            = ("v(clk)", "v(bit)", "v(vcm)", "v(xdut.y)", "v(xdut.vref)")
ORDER2_WAVES     = ("v(xdut.y2)",)
CONTROLLER_WAVES = ("v(sout)", "v(pass)")

# ngspice runs on and exits 0 when d_cosim cannot load Icarus or the model,
# so its log is searched for these.
COSIM_FAILURES = ("Cannot open shared library", "d_cosim failed", "Icarus shim failed",
                  "Unable to open input file")

# pass window loaded on win_lo and win_hi
TESTMODE_WINDOW = (150, 240)


def plan_params(deltas, plan, vdd, test=False, controller=False, order=1, flips=(0, 0)):
    """The .param values that set one run of the modulator deck.

    order is the loop order from the start (1 or 2), and flips the clocks,
    counted from the first clock, at which the order pin toggles (0 for none).
    """
    if not 1 <= len(deltas) <= LEVEL_SLOTS or len(deltas) != plan.levels:
        raise MeasurementError(f"{len(deltas)} input levels for a plan of {plan.levels}, "
                               f"the deck has {LEVEL_SLOTS} slots")
    clocks_needed(*plan)
    if order not in (1, 2):
        raise MeasurementError(f"the loop order must be 1 or 2, not {order!r}")
    if len(flips) != 2 or any(flip < 0 for flip in flips) or (flips[1] and flips[1] <= flips[0]):
        raise MeasurementError(f"order flips must be two clocks in rising order, 0 for none, not {flips!r}")
    padded = list(deltas) + [deltas[-1]] * (LEVEL_SLOTS - len(deltas))
    params = {"vdd": vdd, "test_level": vdd if test else 0.0, "controller": int(controller),
              "discard_first": plan.discard_first, "discard_later": plan.discard_later,
              "counted": plan.counted, "levels": plan.levels,
              "order": order - 1, "order_flip1": flips[0], "order_flip2": flips[1]}
    params.update({f"level{slot}": level for slot, level in enumerate(padded, start=1)})
    return params


def set_params(text, params):
    """The deck with each named .param line set to the given value."""
    missing = set(params)

    def replace(match):
        name = match.group(1)
        if name not in params:
            return match.group(0)
        missing.discard(name)
        return f".param {name}{match.group(2)}= {params[name]:.9g}"

    text = PARAM_LINE.sub(replace, text)
    if missing:
        raise MeasurementError(f"the deck has no .param line for {', '.join(sorted(missing))}")
    return text


# ---- run -------------------------------------------------------------------

def reported_failure(log):
    """First line of an ngspice log that voids the run, or None."""
    for line in log.splitlines():
        if ERROR_LINE.search(line) and "no error" not in line.lower():
            return line.strip()
        if any(failure in line for failure in COSIM_FAILURES):
            return line.strip()
    return None


def build_controller(workdir, root):
    """Compile the test controller for d_cosim into workdir."""
    command = ["iverilog", "-g2012", "-o", str(Path(workdir) / CONTROLLER_MODEL), str(root / CONTROLLER_RTL)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise MeasurementError(f"iverilog exited with {result.returncode}: {result.stderr.strip()}")


def simulate(params, workdir, header, netlist, root, hold=None, hold_start=None, controller=None):
    """Run the modulator deck with params in workdir; return its waves and log.

    controller holds the .param values of the test controller's deck, which
    the run includes only when it is given.
    """
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    includes = [header, netlist, f"{root}/spice/hensd.spice"]
    names = WAVES
    if params.get("order") or params.get("order_flip1"):
        names += ORDER2_WAVES
    if controller is not None:
        build_controller(workdir, root)
        (workdir / CONTROLLER_DECK.name).write_text(
            set_params((root / CONTROLLER_DECK).read_text(), controller))
        includes.append(CONTROLLER_DECK.name)
        names += CONTROLLER_WAVES
    (workdir / "models.spice").write_text("".join(f".include {path}\n" for path in includes))
    (workdir / "hold.spice").write_text(hold_deck(hold, hold_start, params["vdd"]))
    text = set_params((root / DECK).read_text(), params)
    (workdir / DECK.name).write_text(text)

    stdout = run_ngspice(workdir, DECK.name, "modulator.log")
    waves = read_wrdata(workdir / "bits.txt", names=names)
    if hold:
        waves["hold"] = read_wrdata(workdir / "hold.txt", names=("i(vyprobe)", "i(vinprobe)"),
                                    repeats=True)
    return waves, stdout


def run_ngspice(folder, deck, log_name):
    """ngspice on a deck in its folder; its log is kept, and any error voids the run."""
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (Path(folder) / log_name).write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {folder}/{log_name}")
    failure = reported_failure(log)
    if failure:
        raise MeasurementError(f"ngspice reported: {failure}")
    return result.stdout


def hold_start_time(plan):
    """First rising edge after the counted windows, where a hold phase begins."""
    return CLOCK_START + (clocks_needed(*plan) + 2) * PERIOD


def run_plan(deltas, plan, test=False, hold=None, order=1, flips=(0, 0), subfolder=""):
    header, netlist, workdir, vdd = environment()
    workdir = Path(workdir) / subfolder
    waves, log = simulate(plan_params(deltas, plan, vdd, test, order=order, flips=flips), workdir,
                          header, netlist, Path.cwd().resolve(), hold, hold_start_time(plan))
    bits = sample_bits(waves["time"], waves["v(clk)"], waves["v(bit)"], vdd, edge="rising")
    return waves, bits, log


def hold_results(waves, plan, hold, vdd, source):
    """Block figures and model parameters from the hold phase of the same run."""
    start = hold_start_time(plan)
    decisions = hold_decisions(waves["time"], waves["v(clk)"], waves["v(bit)"], vdd, start,
                               hold.clocks())
    return hold_figures(hold, start, waves["hold"], decisions, source)


def window_state(waves, bits, first, vdd, stage2=None):
    """Integrator state of the transistor run at the decision of the first counted bit.

    bits[m] is the decision of rising edge m - 1, so the first counted bit
    was decided at edge first - 1 from y there, after the decision bits[first - 1].
    In the second-order mode y2 is read there too, and each FVF's lag starts
    settled.
    """
    if first < 2:
        raise MeasurementError("a counted window needs two clocks ahead of it")
    edges = clock_edges(waves["time"], waves["v(clk)"], vdd, edge="rising")
    at = edges[first - 1]
    vref = waves["v(xdut.vref)"]
    y = np.interp(at, waves["time"], waves["v(xdut.y)"] - vref)
    previous = int(bits[first - 1])
    run = 1
    while first - 1 - run >= 0 and bits[first - 1 - run] == previous:
        run += 1
    if stage2 is None:
        return LoopState(float(y), previous, run)
    y2 = np.interp(at, waves["time"], waves["v(xdut.y2)"] - vref)
    return LoopState(float(y), previous, run, float(y2))


def model_densities(params, waves, bits, deltas, plan, vdd, stage2=None):
    """The model's density over each counted window, started from the transistor state."""
    densities = []
    for level, delta in enumerate(deltas):
        first = plan.discard_first + level * (plan.counted + plan.discard_later)
        state = window_state(waves, bits, first, vdd, stage2)
        densities.append(window_count(params, delta, plan.counted, state, stage2) / plan.counted)
    return np.array(densities)


def report_parameters(params, stage2=None):
    for line in describe(params, stage2):
        print(line)


def order2_parameters(params, workdir, header, netlist):
    """Stage 1 with its FVF lag, and stage 2, from block runs at this corner.

    The transistor run holds stage 1's mismatch draw, which these block runs
    on other netlists do not share, so the stage 2 figures are the corner's.
    """
    return model_bench.order2_parameters(params, Path(workdir) / "blocks", header, netlist,
                                         Path.cwd().resolve())


def recovery_clocks(bits, start, window=RECOVERY_WINDOW, band=RECOVERY_BAND):
    """Clocks from start until a window of bits first has a density within band of 0.5."""
    bits = np.asarray(bits)
    for offset in range(bits.size - start - window + 1):
        chunk = bits[start + offset:start + offset + window]
        if abs(chunk.mean() - 0.5) <= band:
            return offset
    raise MeasurementError(f"the density never came back within {band:g} of 0.5 after clock {start}")


# ---- benches ---------------------------------------------------------------

def environment():
    try:
        return (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                os.environ["SIGNOFF_DIR"], float(os.environ["SIGNOFF_VDD"]))
    except KeyError as missing:
        raise MeasurementError(f"{missing.args[0]} is not set; run this through signoff") from None


def report(name, value):
    print(f"{name} = {value:.6g}")


def level_bench(deltas, plan, hold=None, order=1, flips=(0, 0)):
    waves, bits, _ = run_plan(deltas, plan, hold=hold, order=order, flips=flips)
    densities = level_densities(bits, *plan)
    vcm = float(np.median(waves["v(vcm)"][waves["time"] > CLOCK_START]))
    vin = vcm + np.asarray(deltas)
    for delta, density in zip(deltas, densities):
        print(f"density at {delta:+.3f} V: {density:.4f}")
    report("vcm_v", vcm)
    line = fit_line(vin, densities, vcm)
    report("gain_per_v", line.gain)
    report("offset_mv", 1e3 * line.offset)
    report("deviation", line.deviation)
    report("density_error", density_error(vin, densities, vcm))
    return waves, bits, densities


def mismatch_sample():
    """Whether signoff runs this bench as a seeded mismatch sample."""
    seed = os.environ.get("SIGNOFF_SEED", "")
    if seed and not seed.isdigit():
        raise MeasurementError(f"SIGNOFF_SEED is {seed!r}, not a sample number")
    return bool(seed)


def dc3(order=1):
    deltas = [-0.1, 0.0, 0.1]

    # The model is compared at the corners only, so a mismatch sample runs
    # without the hold phase, which is a quarter of the run.
    sample = mismatch_sample()
    hold = None if sample else HoldPlan()

    # The hold phase reads stage 1 with the comparator on y, so a
    # second-order run drops order one clock before it begins.
    plan = order_plan(DC3_PLAN, order)
    flips = (0, 0) if order == 1 or sample else (clocks_needed(*plan) + 1, 0)
    waves, bits, densities = level_bench(deltas, plan, hold, order, flips)
    for label, density in zip(("low", "mid", "high"), densities):
        report(f"density_{label}", density)
    if sample:
        print("mismatch sample: no hold phase, so no model comparison")
        return

    # model against transistors, each window from the transistor state
    header, netlist, workdir, vdd = environment()
    params = hold_results(waves, plan, hold, vdd, "hold phase of this run").params
    stage2 = None
    if order == 2:
        params, stage2 = order2_parameters(params, workdir, header, netlist)
    report_parameters(params, stage2)
    model = model_densities(params, waves, bits, deltas, plan, vdd, stage2)
    for delta, density in zip(deltas, model):
        print(f"model density at {delta:+.3f} V: {density:.4f}")
    report("model_error", float(np.max(np.abs(model - densities))))


def order_plan(plan, order):
    """The plan with the longer first discard of the second-order loop."""
    return plan if order == 1 else plan._replace(discard_first=max(plan.discard_first, ORDER2_DISCARD))


def dc3_order2():
    dc3(order=2)


def linearity():
    deltas = [fraction * FULL_SCALE for fraction in (-0.6, -0.3, 0.0, 0.3, 0.6)]
    level_bench(deltas, LINEARITY_PLAN)


def input_range():
    _, _, densities = level_bench([-RANGE_V, 0.0, RANGE_V], DC3_PLAN)
    report("range_margin", float(np.min(np.minimum(densities, 1 - densities))))


def prepare_controller(netlist, workdir, root):
    """The flow's subcircuit of the routed controller, checked, in its own run folder."""
    folder = Path(workdir) / "controller"
    folder.mkdir(parents=True, exist_ok=True)
    gatelevel.copy_checked(root / gatelevel.FLOW_NETLIST, [netlist], folder / "test_controller.spice")
    return folder


def idle_controller(header, netlist, folder, root, vdd):
    """Supply power of the routed test controller, idle, in its own deck."""
    (folder / "models.spice").write_text(
        f".include {header}\n.include {netlist}\n.include test_controller.spice\n")
    (folder / IDLE_DECK.name).write_text((root / IDLE_DECK).read_text())
    log = run_ngspice(folder, IDLE_DECK.name, "controller.log")
    figures = {name: values[-1] for name, values in printed_values(log).items()}
    for name in ("controller_uw", "idle_sout_v", "idle_pass_v"):
        if name not in figures:
            raise MeasurementError(f"the controller deck printed no {name}")
    if max(figures["idle_sout_v"], figures["idle_pass_v"]) > vdd / 2:
        raise MeasurementError("sout or pass rose while the controller was idle")
    return figures["controller_uw"]


def power():
    # a netlist that cannot be converted stops the bench before any run
    header, netlist, workdir, vdd = environment()
    root = Path.cwd().resolve()
    folder = prepare_controller(netlist, workdir, root)

    # both loop orders, each in a run folder of its own
    modulator = {}
    for order in (1, 2):
        _, _, log = run_plan([0.0], order_plan(POWER_PLAN, order), order=order, subfolder=f"order{order}")
        figures = {name: values[-1] for name, values in printed_values(log).items()}
        for name in ("supply_uw", "ibias_v", "bias_margin_v"):
            if name not in figures:
                raise MeasurementError(f"the modulator deck printed no {name} in order {order}")
        modulator[order] = figures
    controller = idle_controller(header, netlist, folder, root, vdd)

    first, second = modulator[1], modulator[2]
    report("modulator_uw", first["supply_uw"])
    report("controller_uw", controller)
    report("supply_uw", first["supply_uw"] + controller)
    report("ibias_v", first["ibias_v"])
    report("bias_margin_v", first["bias_margin_v"])
    report("modulator_order2_uw", second["supply_uw"])
    report("supply_order2_uw", second["supply_uw"] + controller)
    report("bias_margin_order2_v", second["bias_margin_v"])


class ControllerRun(NamedTuple):
    frame:  Frame
    passed: int
    window: tuple
    bits:   np.ndarray
    waves:  dict


def run_testmode(window=TESTMODE_WINDOW, hold=None):
    """Modulator and test controller with test raised from the supply ramp.

    The count sent on sout must equal the ones of bit over the counted
    window, (start, stop) in clocks, which a model can count over too.
    """
    header, netlist, workdir, vdd = environment()
    params = plan_params([0.0], TESTMODE_PLAN, vdd, test=True, controller=True)
    waves, _ = simulate(params, workdir, header, netlist, Path.cwd().resolve(), hold,
                        hold_start_time(TESTMODE_PLAN),
                        controller={"window_low": window[0], "window_high": window[1]})

    time, clock = waves["time"], waves["v(clk)"]
    bits = sample_bits(time, clock, waves["v(bit)"], vdd, edge="rising")
    frame = decode_frame(mid_clock_samples(time, clock, waves["v(sout)"], vdd))
    counted = check_count(bits, frame)
    # test falls as a hold phase begins, which must clear pass
    main_clocks = clocks_needed(*TESTMODE_PLAN) + 2
    passed = check_pass(mid_clock_samples(time, clock, waves["v(pass)"], vdd)[:main_clocks], frame,
                        *window)
    return ControllerRun(frame, passed, counted, bits, waves)


def testmode():
    hold = HoldPlan()
    run = run_testmode(hold=hold)
    report("count", run.frame.count)
    report("pass", run.passed)
    report("window_low", TESTMODE_WINDOW[0])
    report("window_high", TESTMODE_WINDOW[1])
    report("window_start_clock", run.window[0])

    # model over the same clocks, from the transistor state at their start
    vdd = environment()[3]
    figures = hold_results(run.waves, TESTMODE_PLAN, hold, vdd, "hold phase of this run")
    report_parameters(figures.params)
    tap = equivalent_input(figures.params, *figures.tap_currents)
    print(f"tap as an input: {1e3 * tap:+.1f} mV from vcm, from the integrator currents with test asserted")
    start, stop = run.window
    state = window_state(run.waves, run.bits, start, vdd)
    model_count = window_count(figures.params, tap, stop - start, state)
    report("model_count", model_count)
    report("count_error", abs(run.frame.count - model_count))


def overload(order=1):
    _, bits, _ = run_plan(OVERLOAD_LEVELS, OVERLOAD_PLAN, order=order)
    plan = OVERLOAD_PLAN
    release = [plan.discard_first + plan.counted, plan.discard_first + 4 * plan.counted]
    clocks = [recovery_clocks(bits, start) for start in release]
    report("recovery_high_clocks", clocks[0])
    report("recovery_low_clocks", clocks[1])
    report("recovery_clocks", max(clocks))


def overload_order2():
    overload(order=2)


def settling_clocks(bits, start, settled_from, stop, window=RECOVERY_WINDOW, band=RECOVERY_BAND):
    """Clocks from start until a window of bits is within band of the density settled later.

    The settled density is that of bits[settled_from:stop].
    """
    bits = np.asarray(bits)
    if not start < settled_from < stop <= bits.size:
        raise MeasurementError(f"settling needs start < settled_from < stop <= {bits.size}")
    settled = bits[settled_from:stop].mean()
    for offset in range(settled_from - start - window + 1):
        chunk = bits[start + offset:start + offset + window]
        if abs(chunk.mean() - settled) <= band:
            return offset, float(settled)
    raise MeasurementError(f"the density did not settle within {band:g} of {settled:.3f} "
                           f"before clock {settled_from}")


def mode_change():
    # order rises as the first window begins and falls as the second does
    plan = MODE_CHANGE_PLAN
    flips = (plan.discard_first, plan.discard_first + plan.counted)
    _, bits, _ = run_plan([MODE_CHANGE_V] * plan.levels, plan, flips=flips)
    results = []
    for label, start in zip(("rise", "fall"), flips):
        clocks, settled = settling_clocks(bits, start, start + MODE_SETTLED_AFTER, start + plan.counted)
        print(f"order {label}: settled density {settled:.4f}, {clocks} clocks to settle")
        report(f"settle_{label}_clocks", clocks)
        results.append(clocks)
    report("settle_clocks", max(results))


def spectrum_run(order):
    """A coherent sine on transistors and the model's bitstream for the same input.

    The transistor run has no device noise (ngspice's devices are silent in
    transient), so the model runs without its input noise too.
    """
    header, netlist, workdir, vdd = environment()
    plan = order_plan(SPECTRUM_PLAN, order)
    hold = HoldPlan()
    flips = (0, 0) if order == 1 else (clocks_needed(*plan) + 1, 0)
    amplitude = FULL_SCALE * 10 ** (SPECTRUM_DBFS / 20)
    params = plan_params([0.0], plan, vdd, order=order, flips=flips)
    params.update(sine_amplitude=amplitude,
                  sine_hz=SPECTRUM_BIN / (plan.counted * PERIOD))
    waves, _ = simulate(params, workdir, header, netlist, Path.cwd().resolve(), hold,
                        hold_start_time(plan))
    bits = sample_bits(waves["time"], waves["v(clk)"], waves["v(bit)"], vdd, edge="rising")
    counted = bits[plan.discard_first:plan.discard_first + plan.counted]

    loop = hold_results(waves, plan, hold, vdd, "hold phase of this run").params
    stage2 = None
    if order == 2:
        loop, stage2 = order2_parameters(loop, workdir, header, netlist)
    report_parameters(loop, stage2)
    state = window_state(waves, bits, plan.discard_first, vdd, stage2)
    modelled, _, _ = model.simulate(loop, model.sine(amplitude, plan.counted, SPECTRUM_BIN), state,
                                    stage2=stage2)

    rows = []
    for label, stream in (("transistors", counted), ("model", modelled)):
        power = model.spectrum(stream)
        value = model.band_sndr_db(power, plan.counted, SPECTRUM_BIN)
        print(f"{label}: SNDR {value:.2f} dB in 10 kHz, {plan.counted} clocks, "
              f"{SPECTRUM_DBFS} dBFS at {params['sine_hz']:.1f} Hz, loop order {order}")
        rows.append(power)
        report(f"sndr_{label}_db", value)
    frequency = np.arange(rows[0].size) / (plan.counted * PERIOD)
    (Path(workdir) / "spectrum.csv").write_text("frequency_hz,transistors,model\n" + "".join(
        f"{f:.6g},{a:.6g},{b:.6g}\n" for f, a, b in zip(frequency, *rows)))
    report("density", float(counted.mean()))
    report("model_density", float(np.mean(modelled)))


def spectrum_order1():
    spectrum_run(1)


def spectrum_order2():
    spectrum_run(2)


def ripple_run(tone_hz):
    """A tone on vdd, read in the bitstream's spectrum and referred to the input."""
    header, netlist, workdir, vdd = environment()
    plan = SPECTRUM_PLAN
    params = plan_params([RIPPLE_LEVEL], plan, vdd)
    params.update(ripple_v=RIPPLE_V, ripple_hz=tone_hz)
    waves, _ = simulate(params, workdir, header, netlist, Path.cwd().resolve())
    bits = sample_bits(waves["time"], waves["v(clk)"], waves["v(bit)"], vdd, edge="rising")
    counted = bits[plan.discard_first:plan.discard_first + plan.counted]
    if counted.size != plan.counted:
        raise MeasurementError(f"{counted.size} counted bits, the plan needs {plan.counted}")

    figures = tone_figures(counted, SPECTRUM_BIN, FULL_SCALE)
    print(f"{1e3 * RIPPLE_V:.0f} mV on vdd at {tone_hz:.1f} Hz, input vcm + {RIPPLE_LEVEL:.3f} V, "
          f"{plan.counted} clocks")
    report("ripple_hz", tone_hz)
    for name, value in figures.items():
        report(name, value)
    report("rejection_db", 20 * np.log10(RIPPLE_V / FULL_SCALE) - figures["tone_dbfs"])
    report("density", float(counted.mean()))


def ripple_band():
    ripple_run(SPECTRUM_BIN / (SPECTRUM_PLAN.counted * PERIOD))


def ripple_clock():
    ripple_run(CLOCK_HZ - SPECTRUM_BIN / (SPECTRUM_PLAN.counted * PERIOD))


def vcm_load():
    header, netlist, workdir, vdd = environment()
    plan = VCM_LOAD_PLAN
    params = plan_params(VCM_LOAD_LEVELS, plan, vdd)
    params.update(load_current=VCM_LOAD_AMPS, load_counted=VCM_LOAD_WINDOW)
    waves, _ = simulate(params, workdir, header, netlist, Path.cwd().resolve())
    time, clock = waves["time"], waves["v(clk)"]
    bits = sample_bits(time, clock, waves["v(bit)"], vdd, edge="rising")
    edges = clock_edges(time, clock, vdd, edge="rising")
    level = waves["v(xdut.y)"] - waves["v(xdut.vref)"]

    # densities from the charge balance, so the integrator state at the
    # window ends does not decide the row
    balanced = np.zeros((plan.levels, len(VCM_LOAD_WINDOWS)))
    counted = np.zeros_like(balanced)
    vcm = np.zeros_like(balanced)
    for row in range(plan.levels):
        for column, label in enumerate(VCM_LOAD_WINDOWS):
            first = (plan.discard_first + row * (plan.counted + plan.discard_later)
                     + column * (VCM_LOAD_WINDOW + plan.discard_later))
            stop = first + VCM_LOAD_WINDOW
            if stop + 1 > min(bits.size, edges.size):
                raise MeasurementError(f"the run ends before clock {stop}")
            y = np.interp(edges[first:stop + 1], time, level)
            balanced[row, column] = balanced_density(y, bits[first:stop + 1])
            counted[row, column] = bits[first + 1:stop + 1].mean()
            inside = (time >= edges[first]) & (time <= edges[stop])
            vcm[row, column] = waves["v(vcm)"][inside].mean()
            print(f"{VCM_LOAD_LEVELS[row]:+.3f} V {label:8s}: density {balanced[row, column]:.4f} "
                  f"(count {counted[row, column]:.4f}), vcm {1e3 * vcm[row, column]:.2f} mV")

    shift = load_shift(*balanced.T, *vcm.T)
    count_shift = load_shift(*counted.T, *vcm.T)
    report("load_na", 1e9 * VCM_LOAD_AMPS)
    report("vcm_source_mv", shift.source_mv)
    report("vcm_sink_mv", shift.sink_mv)
    report("count_shift", count_shift.density)
    report("vcm_load_shift", shift.density)


BENCHES = {"dc3": dc3, "linearity": linearity, "range": input_range, "power": power,
           "testmode": testmode, "overload": overload, "dc3_order2": dc3_order2,
           "overload_order2": overload_order2, "mode_change": mode_change,
           "spectrum_order1": spectrum_order1, "spectrum_order2": spectrum_order2,
           "ripple_band": ripple_band, "ripple_clock": ripple_clock,
           "vcm_load": vcm_load}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.transient")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench]()
    except (MeasurementError, OSError) as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
