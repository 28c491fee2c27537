# ----------------------------------------------------------------------------
# transient.py   whole-modulator transient benches for signoff
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .bitstream import (DC3_PLAN, LINEARITY_PLAN, WindowPlan, clocks_needed, level_densities,
                        sample_bits)
from . import gatelevel
from .errors import MeasurementError
from .linearity import IDEAL_SPAN, density_error, fit_line
from .waveform import printed_values, read_wrdata

CLOCK_HZ    = 2.56e6
PERIOD      = 1.0 / CLOCK_HZ
CLOCK_START = 8e-6
FULL_SCALE  = IDEAL_SPAN / 2

# Guaranteed input range, the full scale at ss_1v62_m20 (0.164 V) less 15 %
RANGE_V = 0.14

TESTMODE_PLAN = WindowPlan(discard_first=64, discard_later=0, counted=256, levels=1)
POWER_PLAN    = WindowPlan(discard_first=64, discard_later=0, counted=64,  levels=1)

# Overload: 1.5 times full scale above vcm for 128 clocks, vcm for 128, then
# 1.5 times full scale below vcm for 64 clocks and vcm for 128
OVERLOAD_PLAN   = WindowPlan(discard_first=64, discard_later=0, counted=64, levels=6)
OVERLOAD_LEVELS = [1.5 * FULL_SCALE, 0.0, 0.0, -1.5 * FULL_SCALE, 0.0, 0.0]
RECOVERY_WINDOW = 32
RECOVERY_BAND   = 0.05


# ---- deck ------------------------------------------------------------------

DECK       = Path("bench") / "modulator.spice"
CONTROLLER = Path("bench") / "controller_gates.spice"
LEVEL_SLOTS = 6
PARAM_LINE = re.compile(r"^\.param\s+(\w+)(\s*)=\s*\S.*$", re.MULTILINE)


def plan_params(deltas, plan, vdd, test=False):
    """The .param values that set one run of the modulator deck."""
    if not 1 <= len(deltas) <= LEVEL_SLOTS or len(deltas) != plan.levels:
        raise MeasurementError(f"{len(deltas)} input levels for a plan of {plan.levels}, "
                               f"the deck has {LEVEL_SLOTS} slots")
    clocks_needed(*plan)
    padded = list(deltas) + [deltas[-1]] * (LEVEL_SLOTS - len(deltas))
    params = {"vdd": vdd, "test_level": vdd if test else 0.0,
              "discard_first": plan.discard_first, "discard_later": plan.discard_later,
              "counted": plan.counted, "levels": plan.levels}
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

def simulate(params, workdir, header, netlist, root, extra=()):
    """Run the modulator deck with params in workdir; return its waves and log."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    includes = [header, netlist, root / "spice" / "hensd.spice", *extra]
    (workdir / "models.spice").write_text("".join(f".include {path}\n" for path in includes))
    text = set_params((root / DECK).read_text(), params)
    (workdir / DECK.name).write_text(text)

    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=workdir, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (workdir / "modulator.log").write_text(log)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {workdir}/modulator.log")
    for line in log.splitlines():
        if "rror" in line and "no error" not in line.lower():
            raise MeasurementError(f"ngspice reported: {line.strip()}")
    names = ("v(clk)", "v(bit)", "v(vcm)", "v(xdut.y)")
    return read_wrdata(workdir / "bits.txt", names=names), result.stdout


def run_plan(deltas, plan, test=False, controller=False):
    header, netlist, workdir, vdd = environment()
    root = Path.cwd().resolve()
    extra = []
    if controller:
        extra = [Path(workdir) / "test_controller.spice", root / CONTROLLER]
        gatelevel.convert_file(root / gatelevel.FLOW_NETLIST, [netlist], extra[0])
    waves, log = simulate(plan_params(deltas, plan, vdd, test), workdir, header, netlist, root,
                          extra)
    bits = sample_bits(waves["time"], waves["v(clk)"], waves["v(bit)"], vdd, edge="rising")
    return waves, bits, log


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


def level_bench(deltas, plan):
    waves, bits, _ = run_plan(deltas, plan)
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
    return densities


def dc3():
    densities = level_bench([-0.1, 0.0, 0.1], DC3_PLAN)
    for label, density in zip(("low", "mid", "high"), densities):
        report(f"density_{label}", density)


def linearity():
    deltas = [fraction * FULL_SCALE for fraction in (-0.6, -0.3, 0.0, 0.3, 0.6)]
    level_bench(deltas, LINEARITY_PLAN)


def input_range():
    densities = level_bench([-RANGE_V, 0.0, RANGE_V], DC3_PLAN)
    report("range_margin", float(np.min(np.minimum(densities, 1 - densities))))


def power():
    _, _, log = run_plan([0.0], POWER_PLAN, controller=True)
    figures = {name: values[-1] for name, values in printed_values(log).items()}
    for name in ("supply_uw", "ibias_v", "bias_margin_v"):
        if name not in figures:
            raise MeasurementError(f"the modulator deck printed no {name}")
        report(name, figures[name])


def testmode():
    _, bits, _ = run_plan([0.0], TESTMODE_PLAN, test=True)
    report("count", round(level_densities(bits, *TESTMODE_PLAN)[0] * TESTMODE_PLAN.counted))


def overload():
    _, bits, _ = run_plan(OVERLOAD_LEVELS, OVERLOAD_PLAN)
    plan = OVERLOAD_PLAN
    release = [plan.discard_first + plan.counted, plan.discard_first + 4 * plan.counted]
    clocks = [recovery_clocks(bits, start) for start in release]
    report("recovery_high_clocks", clocks[0])
    report("recovery_low_clocks", clocks[1])
    report("recovery_clocks", max(clocks))


BENCHES = {"dc3": dc3, "linearity": linearity, "range": input_range, "power": power,
           "testmode": testmode, "overload": overload}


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
