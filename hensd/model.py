# ----------------------------------------------------------------------------
# model.py   discrete-time model of the hensd loop
# ----------------------------------------------------------------------------

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.signal.windows import blackmanharris

from .errors import MeasurementError

CLOCK_HZ     = 2.56e6
PERIOD       = 1 / CLOCK_HZ
BAND_HZ      = 10e3
FULL_SCALE_V = 0.2
RUN_LENGTHS  = (1, 4, 16)

# Spectrum: 2^16 clocks, a Blackman-Harris window (sidelobes under -92 dB,
# main lobe +/- 4 bins) and a coherent sine in bin 25 (977 Hz).
RECORD_CLOCKS = 2 ** 16
SIGNAL_BIN    = 25
LOBE_BINS     = 4
NOISE_SEED    = 1
SWEEP_DBFS    = (-60, -50, -40, -30, -20, -15, -10, -8, -6, -5, -4, -3, -2.5, -2, -1.5, -1, -0.5, 0)


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class LoopParameters:
    """Block figures that the model runs on, in SI units.

    Currents into y are given at each point of the input-current grid, for
    the DAC into X (bit 0) and into the dump (bit 1), with y at vref. The
    transition charge is the charge into y beyond the ideal step at one DAC
    transition that ends a run of RUN_LENGTHS clocks. The comparator decides
    1 while y - vref lies below offset + hysteresis / 2 after a 1 and below
    offset - hysteresis / 2 after a 0.
    """
    input_volts:       tuple
    input_current:     tuple
    current_dac_x:     tuple
    current_dac_dump:  tuple
    capacitance:       float
    resistance:        float
    transition_charge: tuple = (0.0, 0.0, 0.0)
    offset:            float = 0.0
    hysteresis:        float = 0.0
    noise_frequency:   tuple = ()
    noise_density:     tuple = ()
    source:            str   = "nominal"

    def __post_init__(self):
        grids = (self.input_volts, self.input_current, self.current_dac_x, self.current_dac_dump)
        sizes = {len(grid) for grid in grids}
        if len(sizes) != 1 or sizes.pop() < 2:
            raise MeasurementError("the input and integrator-current grids need one length of at least 2")
        for name in ("input_volts", "input_current"):
            values = np.asarray(getattr(self, name), dtype=float)
            if not np.isfinite(values).all() or (np.diff(values) <= 0).any():
                raise MeasurementError(f"{name} must be finite and increasing")
        for name in ("current_dac_x", "current_dac_dump", "transition_charge", "noise_frequency",
                     "noise_density"):
            if not np.isfinite(np.asarray(getattr(self, name), dtype=float)).all():
                raise MeasurementError(f"{name} holds a non-finite value")
        if not (self.capacitance > 0 and self.resistance > 0):
            raise MeasurementError("capacitance and resistance at y must be positive")
        if len(self.transition_charge) != len(RUN_LENGTHS):
            raise MeasurementError(f"transition_charge needs {len(RUN_LENGTHS)} values")
        if not (np.isfinite(self.offset) and np.isfinite(self.hysteresis)):
            raise MeasurementError("offset and hysteresis must be finite")
        if len(self.noise_frequency) != len(self.noise_density):
            raise MeasurementError("noise_frequency and noise_density differ in length")
        if len(self.noise_frequency) and ((np.diff(self.noise_frequency) <= 0).any()
                                          or min(self.noise_frequency) <= 0
                                          or min(self.noise_density) < 0):
            raise MeasurementError("noise frequencies must be positive and increasing, densities not negative")

    # ---- figures that follow from the curves ------------------------------

    def integrator_currents(self, input_current):
        """Current into y for each DAC state at the given input currents."""
        return (_extrapolate(input_current, self.input_current, self.current_dac_x),
                _extrapolate(input_current, self.input_current, self.current_dac_dump))

    def input_current_at(self, volts):
        return _extrapolate(volts, self.input_volts, self.input_current)

    def dac_current(self):
        """DAC current referred to X, from the step between the two states at zero input."""
        into_x, into_dump = self.integrator_currents(0.0)
        return float((into_dump - into_x) / -self.mirror_slope())

    def mirror_slope(self):
        """Change of the current into y per unit of input current, both states."""
        slopes = [np.polyfit(self.input_current, curve, 1)[0]
                  for curve in (self.current_dac_x, self.current_dac_dump)]
        return float(np.mean(slopes))

    def bias_error(self):
        """Mean current into y over both states at zero input, ideally zero."""
        return float(np.mean(self.integrator_currents(0.0)))

    def leak_per_clock(self):
        return PERIOD / (self.resistance * self.capacitance)


def describe(params):
    """Lines that state the parameters a run used."""
    charges = ", ".join(f"{1e15 * q:.3f}" for q in params.transition_charge)
    return [
        f"model parameters ({params.source}):",
        f"  DAC current, referred to X        {1e6 * params.dac_current():9.4f} uA",
        f"  integrator current per input      {params.mirror_slope():9.4f}",
        f"  bias-removal error at y           {1e9 * params.bias_error():9.3f} nA",
        f"  capacitance at y                  {1e12 * params.capacitance:9.3f} pF",
        f"  resistance at y                   {1e-6 * params.resistance:9.1f} MOhm",
        f"  leak per clock                    1/{1 / params.leak_per_clock():.0f}",
        f"  charge into y per transition      {charges} fC after runs of 1, 4, 16",
        f"  comparator offset, hysteresis     {1e3 * params.offset:.2f} mV, {1e3 * params.hysteresis:.2f} mV",
    ]


def nominal_parameters(**changes):
    """The plan's loop: R 400 kOhm, IB 1 uA, DAC 1 uA, a 3:1 mirror, 2 pF, 250 MOhm."""
    resistor, bias, dac = 400e3, 1e-6, 1e-6
    volts = np.linspace(-0.3, 0.3, 7)
    current = volts / resistor
    removal = (bias + dac / 2) / 3
    params = LoopParameters(
        input_volts=tuple(volts),
        input_current=tuple(current),
        current_dac_x=tuple(removal - (bias + current + dac) / 3),
        current_dac_dump=tuple(removal - (bias + current) / 3),
        capacitance=2e-12,
        resistance=250e6,
    )
    return replace(params, **changes)


def _extrapolate(x, grid, values):
    """Piecewise-linear through the grid, straight on past either end."""
    x = np.asarray(x, dtype=float)
    grid = np.asarray(grid, dtype=float)
    values = np.asarray(values, dtype=float)
    inside = np.interp(x, grid, values)
    low_slope = (values[1] - values[0]) / (grid[1] - grid[0])
    high_slope = (values[-1] - values[-2]) / (grid[-1] - grid[-2])
    below = values[0] + low_slope * (x - grid[0])
    above = values[-1] + high_slope * (x - grid[-1])
    return np.where(x < grid[0], below, np.where(x > grid[-1], above, inside))


# ----------------------------------------------------------------------------
# loop
# ----------------------------------------------------------------------------

@dataclass
class LoopState:
    """Integrator voltage (y - vref), last decision and its run length."""
    y:    float = 0.0
    bit:  int   = 0
    run:  int   = 1


def run_loop(params, into_x, into_dump, state=None):
    """Clock the loop once per element of the per-clock current arrays.

    Each clock starts at a rising edge, where the comparator decides. The
    DAC keeps the previous decision for the first half clock and takes the
    new one at the falling edge, so the loop has half a clock of excess delay.

        bit[k] = 1 if y[k] < trip(bit[k-1])
        C (y[k+1] - y[k]) = T/2 I(bit[k-1]) + T/2 I(bit[k]) - T y[k] / Ro
                            + q(run) when bit[k] differs from bit[k-1]

    Returns the decisions and the integrator voltage at each decision.
    """
    into_x = np.asarray(into_x, dtype=float)
    into_dump = np.asarray(into_dump, dtype=float)
    if into_x.shape != into_dump.shape or into_x.ndim != 1:
        raise MeasurementError("the per-clock currents must be 1-D arrays of one length")
    state = LoopState() if state is None else LoopState(state.y, int(state.bit), int(state.run))
    if state.bit not in (0, 1) or state.run < 1:
        raise MeasurementError("the loop state needs a bit of 0 or 1 and a run of at least 1")

    half = PERIOD / 2
    capacitance = params.capacitance
    leak = PERIOD / params.resistance
    trip_after_one = params.offset + params.hysteresis / 2
    trip_after_zero = params.offset - params.hysteresis / 2
    runs = np.arange(1, 257)
    charge_by_run = np.interp(np.log2(runs), np.log2(RUN_LENGTHS), params.transition_charge)
    current = (into_x.tolist(), into_dump.tolist())

    y, previous, run = state.y, state.bit, state.run
    bits = np.empty(into_x.size, dtype=np.int64)
    levels = np.empty(into_x.size)
    for k in range(into_x.size):
        trip = trip_after_one if previous else trip_after_zero
        bit = 1 if y < trip else 0
        charge = half * (current[previous][k] + current[bit][k]) - leak * y
        if bit != previous:
            charge += charge_by_run[min(run, 256) - 1]
            run = 1
        else:
            run += 1
        levels[k] = y
        bits[k] = bit
        y += charge / capacitance
        previous = bit
    return bits, levels, LoopState(y, previous, run)


def drive_volts(params, volts, noise=None):
    """Per-clock currents into y for an input of vin - vcm, plus input noise."""
    volts = np.asarray(volts, dtype=float)
    if noise is not None:
        volts = volts + noise
    return params.integrator_currents(params.input_current_at(volts))


def simulate(params, volts, state=None, noise=None):
    into_x, into_dump = drive_volts(params, volts, noise)
    return run_loop(params, into_x, into_dump, state)


def equivalent_input(params, into_x, into_dump):
    """vin - vcm at which the mean of the two integrator currents matches the given pair.

    The test tap drives X through its own Thevenin resistance, so it acts
    as an input whose currents the hold phase reads with test asserted.
    """
    grid = np.linspace(params.input_volts[0], params.input_volts[-1], 2001)
    mean = np.mean(drive_volts(params, grid), axis=0)
    if not (np.diff(mean) < 0).all():
        raise MeasurementError("the integrator current does not fall steadily with the input")
    target = (into_x + into_dump) / 2
    if not mean[-1] <= target <= mean[0]:
        raise MeasurementError("the given currents lie outside the input range of the curves")
    return float(np.interp(target, mean[::-1], grid[::-1]))


def window_count(params, volts, clocks, state):
    """Ones over a window of clocks, started from a given integrator state."""
    volts = np.broadcast_to(np.asarray(volts, dtype=float), (clocks,))
    bits, _, _ = simulate(params, volts, state)
    return int(bits.sum())


# ----------------------------------------------------------------------------
# noise
# ----------------------------------------------------------------------------

def input_noise(params, clocks, seed=NOISE_SEED):
    """Seeded input-referred noise, one sample a clock, with the .noise density.

    Below the lowest and above the highest frequency of the estimate the
    density is held at its end values.
    """
    if not len(params.noise_frequency):
        raise MeasurementError("the parameters hold no noise density")
    white = np.random.default_rng(seed).standard_normal(clocks)
    frequency = np.fft.rfftfreq(clocks, PERIOD)
    log_density = np.interp(np.log(np.maximum(frequency, params.noise_frequency[0])),
                            np.log(params.noise_frequency), np.log(np.maximum(params.noise_density, 1e-30)))
    # unit white noise at rate fs has a one-sided density of 2/fs
    shape = np.exp(log_density) * np.sqrt(CLOCK_HZ / 2)
    return np.fft.irfft(np.fft.rfft(white) * shape, n=clocks)


# ----------------------------------------------------------------------------
# spectrum
# ----------------------------------------------------------------------------

def band_bins(clocks, band_hz=BAND_HZ):
    return int(np.floor(band_hz * clocks * PERIOD))


def spectrum(bits):
    """Windowed power spectrum of the bitstream as +/-1, one-sided bins."""
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 1024 or not np.isin(bits, (0, 1)).all():
        raise MeasurementError("the bitstream must be at least 1024 bits of 0 or 1")
    return level_spectrum(2.0 * bits - 1.0)


def level_spectrum(levels):
    levels = np.asarray(levels, dtype=float)
    window = blackmanharris(levels.size, sym=False)
    return np.abs(np.fft.rfft(levels * window)) ** 2


def sndr_db(bits, signal_bin=SIGNAL_BIN, band_hz=BAND_HZ):
    """Signal to noise and distortion in the band, from a coherent sine."""
    return band_sndr_db(spectrum(bits), len(bits), signal_bin, band_hz)


def band_sndr_db(power, clocks, signal_bin=SIGNAL_BIN, band_hz=BAND_HZ):
    top = band_bins(clocks, band_hz)
    if not LOBE_BINS * 2 < signal_bin < top - LOBE_BINS:
        raise MeasurementError(f"signal bin {signal_bin} lies too near DC or the band edge (bin {top})")
    signal = power[signal_bin - LOBE_BINS:signal_bin + LOBE_BINS + 1].sum()
    rest = power[LOBE_BINS:top + 1].sum() - signal
    if signal <= 0 or rest <= 0:
        raise MeasurementError("no signal or no noise in the band")
    return float(10 * np.log10(signal / rest))


def harmonic_db(bits, order, signal_bin=SIGNAL_BIN):
    """Power of a harmonic against the fundamental, in dB."""
    power = spectrum(bits)
    def lobe(centre):
        return power[centre - LOBE_BINS:centre + LOBE_BINS + 1].sum()
    return float(10 * np.log10(lobe(order * signal_bin) / lobe(signal_bin)))


def sine(amplitude_v, clocks=RECORD_CLOCKS, signal_bin=SIGNAL_BIN):
    clock = np.arange(clocks)
    return amplitude_v * np.sin(2 * np.pi * signal_bin * clock / clocks)


def sndr_sweep(params, dbfs=SWEEP_DBFS, clocks=RECORD_CLOCKS, noise=True, seed=NOISE_SEED):
    """SNDR at each amplitude in dB of the nominal full scale."""
    noise_volts = input_noise(params, clocks, seed) if noise else None
    results = []
    for level in dbfs:
        amplitude = FULL_SCALE_V * 10 ** (level / 20)
        bits, _, _ = simulate(params, sine(amplitude, clocks), noise=noise_volts)
        results.append((level, sndr_db(bits)))
    return results


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.model")
    commands = parser.add_subparsers(dest="command", required=True)
    bits = commands.add_parser("bits", help="bitstream of the nominal loop at a DC input")
    bits.add_argument("--fraction", type=float, required=True, help="(vin - vcm) over full scale")
    bits.add_argument("--clocks", type=int, required=True)
    bits.add_argument("--out", type=Path, required=True)
    commands.add_parser("sweep", help="SNDR against amplitude of the nominal loop, no noise")
    args = parser.parse_args(argv)

    try:
        if args.command == "bits":
            if not -1 <= args.fraction <= 1 or args.clocks < 1:
                raise MeasurementError("fraction must lie in -1 to 1 and clocks be positive")
            params = nominal_parameters()
            stream, _, _ = simulate(params, np.full(args.clocks, args.fraction * FULL_SCALE_V))
            args.out.write_text("".join(f"{bit}\n" for bit in stream))
        else:
            for level, value in sndr_sweep(nominal_parameters(), noise=False):
                print(f"{level:6.1f} dBFS  {value:6.2f} dB")
    except (MeasurementError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
