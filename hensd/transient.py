# ----------------------------------------------------------------------------
# transient.py   whole-modulator transient benches for signoff
# ----------------------------------------------------------------------------

import argparse
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from .bitstream import DC3_PLAN, LINEARITY_PLAN, WindowPlan, clocks_needed, level_densities, sample_bits
from .errors import MeasurementError
from .linearity import IDEAL_SPAN, density_error, fit_line
from .waveform import printed_values, read_wrdata

CLOCK_HZ    = 2.56e6
PERIOD      = 1.0 / CLOCK_HZ
RAMP        = 5e-6
CLOCK_START = 8e-6
EDGE        = 2e-9
FULL_SCALE  = IDEAL_SPAN / 2

UNIT_VDSAT    = "@m.xdut.xbias.xmpd1.msky130_fd_pr__pfet_01v8_lvt[vdsat]"

TESTMODE_PLAN = WindowPlan(discard_first=64, discard_later=0, counted=256, levels=1)
POWER_PLAN    = WindowPlan(discard_first=64, discard_later=0, counted=64, levels=1)


# ---- deck ------------------------------------------------------------------

def level_starts(plan):
    """Clock index at which each level's input step is applied."""
    starts = [0]
    for _ in range(plan.levels - 1):
        first = plan.discard_first if len(starts) == 1 else plan.discard_later
        starts.append(starts[-1] + first + plan.counted)
    return starts


def input_pwl(deltas, plan):
    """PWL points of vin - vcm, stepping at each level's start."""
    points = [(0.0, deltas[0])]
    for start, delta in zip(level_starts(plan)[1:], deltas[1:]):
        t = CLOCK_START + start * PERIOD - PERIOD / 4
        points.append((t, points[-1][1]))
        points.append((t + 20e-9, delta))
    return " ".join(f"{t:.9g} {v:.6g}" for t, v in points)


def deck(deltas, plan, header, netlist, root, supply, test=False, measure_power=False):
    clocks = clocks_needed(*plan) + 2
    stop = CLOCK_START + clocks * PERIOD
    vdd = "{vdd}"
    test_level = vdd if test else "0"
    power = ""
    saves = ""
    if measure_power:
        first = CLOCK_START + plan.discard_first * PERIOD
        last = first + plan.counted * PERIOD
        window = f"from={first:.9g} to={last:.9g}"
        saves = f" {UNIT_VDSAT} v(xdut.a) v(xdut.y) v(xdut.xdac.source) v(xdut.vgg) v(xdut.vref)"
        power = f"""
meas tran supply_current avg i(vsupply) {window}
let supply_uw = -1e6 * {supply:.6g} * supply_current
echo "supply_uw = $&supply_uw"
meas tran ibias_v avg v(ibias) {window}
echo "ibias_v = $&ibias_v"

* bias family headroom: every PMOS of it shares the ibias diode's Vdsat
meas tran unit_vdsat avg {UNIT_VDSAT} {window}
meas tran a_high max v(xdut.a) {window}
meas tran y_high max v(xdut.y) {window}
meas tran dac_high max v(xdut.xdac.source) {window}
meas tran vgg_high max v(xdut.vgg) {window}
meas tran vref_high max v(xdut.vref) {window}
compose highest values $&a_high $&y_high $&dac_high $&vgg_high $&vref_high
let bias_margin_v = {supply:.6g} - vecmax(highest) - abs(unit_vdsat)
echo "bias_margin_v = $&bias_margin_v"
"""
    return f"""* hensd whole modulator, {plan.levels} levels of {plan.counted} clocks

.include {header}
.include {netlist}
.include {root}/spice/hensd.spice
.option num_threads=1

* supply ramp, bias drawn out of the pin
vsupply vdd     0       pwl(0 0 {RAMP:.9g} {vdd})
ibias   ibias   0       pwl(0 0 {RAMP:.9g} 0.5u)

* clock and test through real source impedances
vclock  clksrc  0       pulse(0 {vdd} {CLOCK_START:.9g} {EDGE:.9g} {EDGE:.9g} {PERIOD / 2 - EDGE:.9g} {PERIOD:.9g})
rclock  clksrc  clk     500
vtest   testsrc 0       {test_level}
rtest   testsrc test    1k

* sensor biased from vcm, vin = vcm + delta
evcm    vbase   0       vcm 0 1
vdelta  vsrc    vbase   pwl({input_pwl(deltas, plan)})
rsource vsrc    vin     2k
csource vin     0       2p

xdut    vdd 0 vin vcm ibias clk test bit                  hensd
cload   bit     0       10f

.control
set noaskquit
set wr_singlescale
set wr_vecnames
save v(clk) v(bit) v(vcm) v(ibias) i(vsupply){saves}
tran 2n {stop:.9g} 0 10n
{power}
* a uniform 2 ns grid keeps the written time strictly increasing
linearize v(clk) v(bit) v(vcm)
wrdata bits.txt v(clk) v(bit) v(vcm)
.endc

.end
"""


# ---- run -------------------------------------------------------------------

def simulate(text, workdir):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    path = workdir / "modulator.spice"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=workdir,
                            capture_output=True, text=True)
    (workdir / "modulator.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode}, see {workdir}/modulator.log")
    for line in (result.stdout + result.stderr).splitlines():
        if "rror" in line and "no error" not in line.lower():
            raise MeasurementError(f"ngspice reported: {line.strip()}")
    return read_wrdata(workdir / "bits.txt", names=("v(clk)", "v(bit)", "v(vcm)")), result.stdout


def bit_densities(waves, vdd, plan):
    time = waves["time"]
    bits = sample_bits(time, waves["v(clk)"], waves["v(bit)"], vdd, edge="rising")
    return level_densities(bits, *plan), bits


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
    header, netlist, workdir, vdd = environment()
    root = Path.cwd().resolve()
    waves, _ = simulate(deck(deltas, plan, header, netlist, root, vdd), workdir)
    densities, _ = bit_densities(waves, vdd, plan)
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


def power():
    header, netlist, workdir, vdd = environment()
    root = Path.cwd().resolve()
    waves, log = simulate(deck([0.0], POWER_PLAN, header, netlist, root, vdd, measure_power=True), workdir)
    figures = {name: values[-1] for name, values in printed_values(log).items()}
    for name in ("supply_uw", "ibias_v", "bias_margin_v"):
        if name not in figures:
            raise MeasurementError(f"the power deck printed no {name}")
        report(name, figures[name])


def testmode():
    header, netlist, workdir, vdd = environment()
    root = Path.cwd().resolve()
    waves, _ = simulate(deck([0.0], TESTMODE_PLAN, header, netlist, root, vdd, test=True), workdir)
    densities, _ = bit_densities(waves, vdd, TESTMODE_PLAN)
    report("count", round(densities[0] * TESTMODE_PLAN.counted))


BENCHES = {"dc3": dc3, "linearity": linearity, "power": power, "testmode": testmode}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.transient")
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args(argv)
    try:
        BENCHES[args.bench]()
    except MeasurementError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
