# ----------------------------------------------------------------------------
# datasheet.py   datasheet plots and tables from the run folders
# ----------------------------------------------------------------------------

import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from decimal import ROUND_HALF_UP, Decimal
from pathlib import Path

import numpy as np
from matplotlib import rc_context
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
from scipy.signal.windows import blackmanharris

from .errors import MeasurementError
from .linearity import IDEAL_SPAN
from .model import BAND_HZ, CLOCK_HZ, LOBE_BINS, band_sndr_db
from .noise import BAND_HIGH, BAND_LOW, integrate_noise, worst_state
from .noise_bench import STATE_NAME, STATES, device_parts, group_parts
from .transient import SPECTRUM_BIN, SPECTRUM_DBFS
from .waveform import printed_values, read_wrdata

GENERATOR     = "python3 -m hensd.datasheet"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED     = "fvf_integrator, extracted by Magic"
EXTRACTED_ANY = re.compile(r"^\* (\w+), extracted by Magic$", re.MULTILINE)
DRAWN_NAMES   = {"fvf_integrator": "core", "input_stage": "input stage", "iref_dac": "DAC",
                 "comparator": "comparator"}
CORE_PREFIX   = "fvf."
FRAME_BITS    = 9

# Benches that make corners does not run. Their rows come from make single.
SIGNOFF_BENCHES = ("linearity", "selftest", "flow")

# Benches with no transistor netlist
NETLIST_OF_BENCH = {"model": "model", "selftest": "RTL", "flow": "routed controller"}

# Short names of the rows. A row not listed keeps its about text.
LABELS = {
    "function_typ":         "Density error at vcm and vcm +/- 0.1 V",
    "function":             "Density error at vcm and vcm +/- 0.1 V",
    "function_mismatch":    "Density error over mismatch samples",
    "linearity_typ":        "Deviation from a line, five levels, 512 clocks",
    "linearity":            "Deviation from a line, three levels, 256 clocks",
    "noise":                "Input noise, 20 Hz to 10 kHz, .noise estimate",
    "noise_stretch":        "Input noise, 20 Hz to 10 kHz, .noise estimate",
    "fvf_phase_margin":     "FVF phase margin, worst of three M2 currents",
    "power":                "Supply power, test low, controller idle",
    "sndr":                 "Peak SNDR in 10 kHz",
    "sndr_stretch":         "Peak SNDR in 10 kHz",
    "model_agreement":      "Model against transistors, density at three levels",
    "test_count":           "Test-mode count against the model",
    "selftest_bench":       "Controller bench, failed checks",
    "selftest_reset":       "Controller reset test, unknown outputs",
    "flow_setup":           "Controller setup slack, slow and fast corners",
    "flow_hold":            "Controller hold slack, slow and fast corners",
    "flow_violations":      "Controller routing and DRC violations",
    "range_deviation":      "Deviation from a line over vcm +/- 0.14 V",
    "range_margin":         "Density distance from 0 or 1 at vcm +/- 0.14 V",
    "overload_recovery":    "Recovery from 1.5 times full scale",
    "mirror_ratio":         "Mirror slope error, both DAC states",
    "mirror_bend":          "Mirror bend, share of the full-scale swing",
    "comparator_decisions": "Comparator wrong decisions at 1 mV to 100 mV",
    "comparator_resolve":   "Comparator resolve time",
    "timing_early_edges":   "bit_q edges away from the falling clock edge",
    "timing_gap":           "Flop slave shut before the comparator decides",
    "dac_glitch":           "DAC charge beyond the ideal step, entering X",
    "dac_same_sign":        "Same-sign charge per DAC transition",
    "dac_return_level":     "DAC return level spread with the bit pattern",
    "input_flatness":       "Input resistance change, 0.2 V to 0.7 V",
    "supply_rejection_band": "Supply rejection at y, 100 Hz to 10 kHz, both DAC states",
    "supply_rejection_1mhz": "Supply rejection at y, 1 MHz, both DAC states",
    "vcm_load":             "Density change with 75 nA drawn from or into vcm",
    "vcm_stability":        "vcm output impedance peaking, 4.7 pF to 22 pF",

    # second-order mode
    "function_order2":        "Density error at vcm and vcm +/- 0.1 V, second order",
    "linearity_order2":       "Deviation from a line, three levels, 256 clocks, second order",
    "model_agreement_order2": "Model against transistors, density at three levels, second order",
    "sndr_order2":            "Peak SNDR in 10 kHz, second order",
    "power_order2":           "Supply power, test low, controller idle, second order",
    "overload_order2":        "Recovery from 1.5 times full scale, second order",
    "fvf_loop_order2":        "Stage 2 FVF phase margin, worst of three M2_2 currents",
    "mode_change":            "Settling after order rises or falls, worst of the two",
    "transfer_gain":          "Transfer gain, current out of X2 per volt of y1",
    "transfer_zero":          "Transfer balance, y1 - vref at no mean current into y2",
    "stage2_off":             "Transfer and stage 2 supply current, order low",
    "x2_margin":              "M1_2 and M2_2 margin beyond Vdsat, ends of M2_2's current",
}

# A second-order row is listed after the first-order row that it repeats, and
# the rows of stage 2 alone after every other row.
BESIDE = {
    "function_order2":        "function",
    "linearity_order2":       "linearity",
    "model_agreement_order2": "model_agreement",
    "sndr_order2":            "sndr",
    "power_order2":           "power",
    "overload_order2":        "overload_recovery",
    "fvf_loop_order2":        "fvf_phase_margin",
}
STAGE2_ROWS = ("mode_change", "transfer_gain", "transfer_zero", "stage2_off", "x2_margin")

# Figures printed by the benches of make corners: label, bench, name, unit,
# decimals, and how several values at one corner are shown
OPERATING = (
    ("Level of vcm",                             "dc3",            "vcm_v",             "V",    3, "one"),
    ("Gain, ones density per volt",              "dc3",            "gain_per_v",        "1/V",  3, "one"),
    ("Input offset",                             "dc3",            "offset_mv",         "mV",   1, "one"),
    ("Test-mode count of 256",                   "testmode",       "count",             "",     0, "one"),
    ("FVF crossover, three M2 currents",         "fvf_loop",       "crossover_mhz",     "MHz",  2, "span"),
    ("FVF loop gain, least",                     "fvf_loop",       "loop_gain_db",      "dB",   1, "least"),
    ("Resistance at y, least of two DAC states", "mirror",         "ro_y_mohm",         "MOhm", 0, "least"),
    ("Input resistance",                         "input_stage_dc", "r_in_kohm",         "kOhm", 1, "one"),
    ("Test tap, open-circuit voltage",           "input_stage_dc", "tap_open_v",        "V",    3, "one"),
    ("Test tap, Thevenin resistance",            "input_stage_dc", "tap_thevenin_kohm", "kOhm", 0, "one"),
)

OPERATING_ORDER2 = (
    ("Gain, ones density per volt",                "dc3_order2",      "gain_per_v",         "1/V",    3, "one"),
    ("Input offset",                               "dc3_order2",      "offset_mv",          "mV",     1, "one"),
    ("Clocks to settle after order rises",         "mode_change",     "settle_rise_clocks", "clocks", 0, "one"),
    ("Clocks to settle after order falls",         "mode_change",     "settle_fall_clocks", "clocks", 0, "one"),
    ("Transfer current into X2 at balance",        "transfer",        "balance_ua",         "uA",     3, "one"),
    ("Stage 2 FVF crossover, three M2_2 currents", "fvf_loop_order2", "crossover_mhz",      "MHz",    2, "span"),
    ("Stage 2 FVF loop gain, least",               "fvf_loop_order2", "loop_gain_db",       "dB",     1, "least"),
    ("Resistance at y2, least of two DAC2 states", "mirror_order2",   "ro_y2_mohm",         "MOhm",   0, "least"),
    ("DAC2 step of the current into y2",           "mirror_order2",   "dac2_ua",            "uA",     3, "one"),
)

POWER = (
    ("Supply power, test low, first order",       "power", "supply_uw",            "uW", 2, "one"),
    ("Supply power, test low, second order",      "power", "supply_order2_uw",     "uW", 2, "one"),
    ("of which the modulator, first order",       "power", "modulator_uw",         "uW", 2, "one"),
    ("of which the modulator, second order",      "power", "modulator_order2_uw",  "uW", 2, "one"),
    ("of which the idle controller",              "power", "controller_uw",        "uW", 2, "one"),
    ("Voltage at the ibias pin",                  "power", "ibias_v",              "V",  3, "one"),
    ("Bias headroom beyond Vdsat, first order",   "power", "bias_margin_v",        "V",  3, "one"),
    ("Bias headroom beyond Vdsat, second order",  "power", "bias_margin_order2_v", "V",  3, "one"),
)

# Figures printed by the model bench. A pair of names is a range, low to high.
MODEL_FIGURES = (
    ("Peak SNDR in 10 kHz, first order",          "model", "sndr_peak_db",                            "dB",    1, "one"),
    ("Peak SNDR in 10 kHz, second order",         "model", "sndr_order2_peak_db",                     "dB",    1, "one"),
    ("Amplitude of the peak, first order",        "model", "peak_dbfs",                               "dBFS",  1, "one"),
    ("Amplitude of the peak, second order",       "model", "peak_order2_dbfs",                        "dBFS",  1, "one"),
    ("Largest stable amplitude, first order",     "model", "stable_dbfs",                             "dBFS",  1, "one"),
    ("Largest stable amplitude, second order",    "model", "stable_order2_dbfs",                      "dBFS",  1, "one"),
    ("y1 - vref at the peak, first order",        "model", ("y1_low_mv", "y1_high_mv"),               "mV",    0, "pair"),
    ("y1 - vref at the peak, second order",       "model", ("y1_low_order2_mv", "y1_high_order2_mv"), "mV",    0, "pair"),
    ("y2 - vref at the peak, second order",       "model", ("y2_low_order2_mv", "y2_high_order2_mv"), "mV",    0, "pair"),
    ("Input noise in the model, .noise estimate", "model", "noise_uvrms",                             "uVrms", 1, "one"),
)

# loop orders, and the model figure of each on the SNDR plot
ORDERS       = (1, 2)
SNDR_FIGURES = {1: "model.sndr_peak_db", 2: "model.sndr_order2_peak_db"}
ORDER_WORDS  = {1: "first order", 2: "second order"}

# Noise groups under this share of the power at every corner are summed.
# ngspice integrates the device parts over the whole sweep of the noise bench.
SHARE_SHOWN = 0.005
SWEEP_LOW   = 10.0

DENSITY_LINE = re.compile(r"^density at ([+-]?\d+\.\d+) V: (\d+(?:\.\d+)?)$", re.MULTILINE)
TEST_SOURCE  = re.compile(r"^[vb]test\s+\S+\s+\S+\s+(?:v\s*=\s*)?\{test_level\}.*$", re.MULTILINE | re.IGNORECASE)
GATE_SOURCE  = re.compile(r"^vgate\s+gate\s+0\s+(.+)$", re.MULTILINE | re.IGNORECASE)
TEST_PARAM   = re.compile(r"^\.param\s+test_level\s*=\s*(\S+)\s*$", re.MULTILINE)

# spectrum.csv holds six digits, and the bench prints its SNDR to six
SNDR_AGREEMENT_DB = 0.01

PLOT_DPI  = 100
PLOT_RC   = {"font.size": 8, "axes.grid": True, "grid.alpha": 0.3, "lines.linewidth": 1.0,
             "legend.fontsize": 7, "legend.frameon": False}
PNG_META  = {"Software": None}


def netlist_label(cells):
    """What a run simulated: the blocks taken from their layouts, or schematic."""
    found = EXTRACTED_ANY.findall(cells)
    names = ([label for name, label in DRAWN_NAMES.items() if name in found]
             + [name for name in found if name not in DRAWN_NAMES])
    return "extracted " + ", ".join(names) if names else "schematic"


# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Row:
    name:    str
    figure:  str
    file:    str = ""
    about:   str = ""
    unit:    str = ""
    minimum: float | None = None
    maximum: float | None = None
    corners: tuple = ()
    stretch: bool = False
    samples: int = 0

    @property
    def bench(self):
        return self.figure.split(".")[0]

    @property
    def label(self):
        return LABELS.get(self.name, self.about or self.name)

    def margin(self, value):
        """Distance inside the limits, negative outside."""
        margins = []
        if self.minimum is not None:
            margins.append(value - self.minimum)
        if self.maximum is not None:
            margins.append(self.maximum - value)
        if not margins:
            raise MeasurementError(f"row {self.name} has no limit")
        return min(margins)

    def within(self, value):
        return self.margin(value) >= 0

    def limit_text(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.maximum is not None:
            return f"at most {self.maximum:g}"
        if self.minimum is not None:
            return f"at least {self.minimum:g}"
        raise MeasurementError(f"row {self.name} has no limit")


@dataclass(frozen=True)
class Config:
    rows:    dict
    corners: dict
    benches: dict

    @property
    def corner_names(self):
        return tuple(self.corners)

    @property
    def typical(self):
        typical = [name for name, corner in self.corners.items() if corner.get("process") == "tt"]
        if len(typical) != 1:
            raise MeasurementError(f"{len(typical)} typical corners in the configuration, 1 expected")
        return typical[0]


def load_config(path, root=Path(".")):
    """Rows, corners and benches of a signoff configuration and its includes.

    Included files are read ahead of the file that names them.
    """
    rows, corners, benches = {}, {}, {}
    for file, data in config_files(Path(path), Path(root)):
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for spec in data.get("spec", []):
            if spec["name"] in rows:
                raise MeasurementError(f"{file}: row {spec['name']} is defined twice")
            rows[spec["name"]] = Row(
                name=spec["name"], figure=spec["figure"], file=file.name, about=spec.get("about", ""),
                unit=spec.get("unit", ""), minimum=spec.get("min"), maximum=spec.get("max"),
                corners=tuple(spec.get("corners", ())), stretch=bool(spec.get("stretch", False)),
                samples=int(spec.get("samples", 0)))
    if not rows or not corners:
        raise MeasurementError(f"{path}: no rows or no corners")
    return Config(rows, corners, benches)


def config_files(path, root, seen=()):
    if path in seen:
        raise MeasurementError(f"{path} includes itself")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasurementError(f"{path}: {error}") from None
    include = data.get("include", [])
    files = []
    for name in [include] if isinstance(include, str) else include:
        files += config_files(root / name, root, (*seen, path))
    return [*files, (path, data)]


def read_pending(path):
    """Reasons of signoff/pending, keyed by their first word."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    reasons = {}
    for line in path.read_text().splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            reasons[key] = reason.strip()
    return reasons


def pending_reason(reasons, row_name, project="hensd"):
    key = f"{project}:spec:{row_name}"
    for pattern, reason in reasons.items():
        if fnmatch.fnmatchcase(key, pattern):
            return reason
    return None


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    name:   str
    folder: Path
    target: str
    whole:  bool = False

    def path(self, *parts):
        return self.folder / "spec" / Path(*parts)

    def need(self, *parts):
        path = self.path(*parts)
        if not path.is_file():
            raise MeasurementError(f"{self.name} run: {path} is missing ({self.target})")
        return path

    def log(self, bench, corner):
        """What a bench printed at a corner, from command.log or run.log."""
        for name in ("command.log", "run.log"):
            path = self.path(bench, corner, name)
            if path.is_file():
                return path
        raise MeasurementError(f"{self.name} run: no command.log or run.log in "
                               f"{self.path(bench, corner)} ({self.target})")


def runs_at(root, model=None, signoff=None, spectrum=None, whole=None):
    root = Path(root)
    model = Path(model) if model else root / "model"
    single = Path(signoff) if signoff else root / "single"
    spectrum = Path(spectrum) if spectrum else root / "spectrum"
    runs = {
        "corners":   Run("corners",   root / "corners" / "all",  "make corners"),
        "model":     Run("model",     model,                     "make model"),
        "mc":        Run("mc",        root / "mc",               "make mc"),
        "crossings": Run("crossings", root / "crossings",        "make crossings"),
        "core":      Run("core",      root / "signoff" / "core", "make core"),
        "single":    Run("single",    single,                    "make single"),
        "spectrum":  Run("spectrum",  spectrum,                  "make spectrum"),
    }

    # A whole sign-off run holds every bench that the corners, model, mc and
    # single runs make, so it can stand for all four under its own name.
    if whole:
        run = Run("signoff", Path(whole), "signoff run signoff/hensd.toml", whole=True)
        runs.update(corners=run, model=run, mc=run, single=run, signoff=run)
    return runs


def read_values(path):
    """Every value of a signoff values.csv as (where, value, netlist) lists by row."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise MeasurementError(f"{path}: not a signoff values.csv (header {lines[:1]})")
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise MeasurementError(f"{path}:{number}: {len(fields)} fields, {len(VALUES_HEADER)} expected")
        name, where, text, _, netlist = (field.strip() for field in fields)
        if not name or not where:
            raise MeasurementError(f"{path}:{number}: no row or no corner")
        try:
            value = float(text)
        except ValueError:
            raise MeasurementError(f"{path}:{number}: value {text!r} of {name} is not a number") from None
        if not math.isfinite(value):
            raise MeasurementError(f"{path}:{number}: value of {name} is {text}")
        values.setdefault(name, []).append((where, value, netlist))
    return values


def worst(row, values):
    """The value nearest to or furthest past the row's limit."""
    values = list(values)
    if not values:
        raise MeasurementError(f"row {row.name}: no value")
    return min(values, key=row.margin)


def corner_worsts(row, entries, corners, source="values.csv"):
    """Worst value of a row at each corner, where a corner with no value fails."""
    found = {}
    for where, value, _ in entries:
        found.setdefault(where, []).append(value)
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise MeasurementError(f"{source}: row {row.name} has no value at {', '.join(missing)}")
    return {corner: worst(row, found[corner]) for corner in corners}


def sample_worst(row, entries, corner, source="values.csv"):
    """Worst value over the mismatch samples of a row, which must all be there."""
    samples = {}
    for where, value, _ in entries:
        match = re.fullmatch(rf"{re.escape(corner)} sample (\d+)", where)
        if match:
            samples.setdefault(int(match.group(1)), []).append(value)
    wanted = set(range(1, row.samples + 1))
    if set(samples) != wanted:
        missing = sorted(wanted - set(samples))
        raise MeasurementError(f"{source}: row {row.name} has {len(samples)} of {row.samples} samples"
                               + (f", sample {missing[0]} missing" if missing else ""))
    return worst(row, [value for values in samples.values() for value in values])


def single(values, name, source):
    found = values.get(name, [])
    if len(found) != 1:
        raise MeasurementError(f"{source}: {len(found)} lines of {name}, 1 expected")
    return found[0]


class Problems(list):
    """Failures gathered so that one pass names every missing input."""

    def attempt(self, function, *args):
        try:
            return function(*args)
        except MeasurementError as error:
            self.append(str(error))
            return None

    def check(self):
        if self:
            raise MeasurementError("\n".join(dict.fromkeys(self)))


class Runs:
    """The run folders, with each values.csv read once."""

    def __init__(self, config, runs, crossing_config=None):
        self.config = config
        self.runs = runs
        self.crossing_config = crossing_config or config
        self._values = {}

    def __getitem__(self, name):
        return self.runs[name]

    def values(self, name):
        if name not in self._values:
            run = self.runs[name]
            self._values[name] = read_values(run.need("values.csv"))
        return self._values[name]

    def run_of(self, row):
        if row.bench == "model":
            return self.runs["model"]
        if row.samples:
            return self.runs["mc"]
        if row.bench in SIGNOFF_BENCHES:
            return self.runs["single"]
        return self.runs["corners"]

    def netlist(self, run, bench, corner):
        if bench in NETLIST_OF_BENCH:
            return NETLIST_OF_BENCH[bench]
        cells = run.need(bench, corner, "cells.spice")
        return netlist_label(cells.read_text())

    def source(self, name, bench, corners):
        """Run and netlist of a plot, for its title."""
        if bench == "model":
            return "model run"
        run = self.runs[name]
        netlists = dict.fromkeys(self.netlist(run, bench, corner) for corner in corners)
        return f"{run.name} run, {', '.join(netlists)}"


# ----------------------------------------------------------------------------
# results of the rows
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    row:     Row
    run:     str
    netlist: str
    values:  dict

    def missed(self):
        return [where for where, value in self.values.items() if not self.row.within(value)]

    def status(self):
        text = "missed" if self.missed() else "met"
        return text + ", stretch" if self.row.stretch else text


def result_of(row, runs):
    config = runs.config
    run = runs.run_of(row)
    source = f"{run.name} run ({run.path('values.csv')}, {run.target})"
    entries = runs.values(run.name).get(row.name)
    if entries is None:
        raise MeasurementError(f"{source}: no row {row.name}")
    if row.samples:
        corner = row.corners[0] if row.corners else config.typical
        values = {corner: sample_worst(row, entries, corner, source)}
    else:
        values = corner_worsts(row, entries, row.corners or config.corner_names, source)
    netlists = dict.fromkeys(runs.netlist(run, row.bench, corner) for corner in values)
    return Result(row, run.name, ", ".join(netlists), values)


def every_corner(row):
    return not row.corners and not row.samples


def shown_order(names):
    """Row names with each second-order row after the row it repeats, and stage 2's own rows last."""
    names = list(names)
    shown = [name for name in names if BESIDE.get(name) not in names and name not in STAGE2_ROWS]
    for name in names:
        if BESIDE.get(name) in names:
            shown.insert(shown.index(BESIDE[name]) + 1, name)
    return shown + [name for name in names if name in STAGE2_ROWS]


def format_value(row, value):
    """Two significant digits at the size of the limit, at least one decimal."""
    if row.unit in ("clocks", "counts"):
        decimals = 0
    else:
        limit = row.maximum if row.maximum is not None else row.minimum
        if not limit:
            return f"{value:.4g}"
        decimals = max(1, 2 - math.floor(math.log10(abs(limit))))
    return rounded(value, decimals)


def rounded(value, decimals):
    """value to a number of decimals, half up as printed (58.25 gives 58.3)."""
    text = str(Decimal(repr(float(value))).quantize(Decimal(1).scaleb(-decimals), rounding=ROUND_HALF_UP))
    return text[1:] if text.startswith("-") and Decimal(text) == 0 else text


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def simple_table(header, rows):
    """An rst simple table, in which an empty cell is an error."""
    rows = [[str(cell) for cell in row] for row in rows]
    for row in rows:
        if len(row) != len(header) or any(not cell.strip() for cell in row):
            raise MeasurementError(f"table row {row} has an empty or missing cell")
    if not rows:
        raise MeasurementError(f"table {header} has no rows")
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header), rule, *map(line, rows), rule]


def list_table(header, rows, widths):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header, *rows]:
        if any(not str(cell).strip() for cell in cells):
            raise MeasurementError(f"table row {cells} has an empty cell")
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return lines


def conditions_table(config):
    rows = []
    for name, corner in config.corners.items():
        rows.append([name, corner["process"], f"{corner['vdd']:.2f}", f"{corner['temp']:g}",
                     corner.get("res", "typical"), corner.get("cap", "typical")])
    return simple_table(["Corner", "Process", "vdd (V)", "Temperature (C)", "Resistors", "Capacitors"], rows)


def every_corner_table(config, results):
    corners = config.corner_names
    rows = [[result.row.label, *(format_value(result.row, result.values[corner]) for corner in corners),
             result.row.limit_text(), result.row.unit or "-", result.row.file, result.run, result.netlist,
             result.status()]
            for result in results if every_corner(result.row)]
    return simple_table(["Characteristic", *corners, "Limit", "Unit", "Limit from", "Run", "Netlist", "Status"],
                        rows)


def one_corner_table(config, results):
    rows = []
    for result in results:
        if every_corner(result.row):
            continue
        row = result.row
        label = f"{row.label}, worst of {row.samples}" if row.samples else row.label
        # A bench with no analog corner runs once, whatever corner binds it.
        unbound = bool(config.benches.get(row.bench, {}).get("no_corners"))
        for corner, value in result.values.items():
            rows.append([label, "none" if unbound else corner, format_value(row, value), row.limit_text(),
                         row.unit or "-",
                         row.file, result.run, result.netlist, result.status()])
    return simple_table(["Characteristic", "Corner", "Value", "Limit", "Unit", "Limit from", "Run", "Netlist",
                         "Status"], rows)


def bench_figure(runs, bench, name, corner, how, run_name="corners"):
    if how == "pair":
        return tuple(bench_figure(runs, bench, part, corner, "one", run_name) for part in name)
    run = runs[run_name]
    log = run.log(bench, corner)
    found = printed_values(log.read_text()).get(name, [])
    if not found:
        raise MeasurementError(f"{run.name} run: {log} prints no {name} ({run.target})")
    if how == "one":
        return single({name: found}, name, log)
    if how == "least":
        return min(found)
    return min(found), max(found)


def bench_table(config, runs, figures, run_name="corners"):
    """Printed figures at every corner, with the run and netlist of each."""
    problems = Problems()
    run = runs[run_name]
    rows = []
    for label, bench, name, unit, decimals, how in figures:
        cells, corners = [], []
        for corner in config.corner_names:
            # A signoff run simulates a bench only at the corners that its
            # rows bind, so the others are marked rather than missed.
            if run.whole and not run.path(bench, corner).is_dir():
                cells.append("not run")
                continue
            corners.append(corner)
            value = problems.attempt(bench_figure, runs, bench, name, corner, how, run_name)
            if value is not None:
                cells.append(f"{rounded(value[0], decimals)} to {rounded(value[1], decimals)}"
                             if how in ("span", "pair") else rounded(value, decimals))
        if not corners:
            problems.append(f"{run.name} run: no {bench} folder at any corner ({run.target})")
        netlists = [problems.attempt(runs.netlist, run, bench, corner) for corner in corners]
        rows.append([label, *cells, unit or "-", bench, run.name,
                     ", ".join(dict.fromkeys(netlist for netlist in netlists if netlist))])
    problems.check()
    return simple_table(["Figure", *config.corner_names, "Unit", "Bench", "Run", "Netlist"], rows)


def mismatch_table(config, runs):
    """Offset and density error over the mismatch samples of dc3."""
    row = next((row for row in config.rows.values() if row.samples and row.bench == "dc3"), None)
    if row is None:
        raise MeasurementError("no mismatch row on dc3 in the configuration")
    run = runs["mc"]
    corner = config.typical
    offsets, gains = [], []
    for sample in range(1, row.samples + 1):
        log = run.need("dc3", f"{corner}_sample_{sample}", "command.log")
        values = printed_values(log.read_text())
        offsets.append(single(values, "offset_mv", log))
        gains.append(single(values, "gain_per_v", log))
    result = result_of(row, runs)
    offsets = np.array(offsets)
    rows = [
        ["Samples", f"{row.samples}", "-"],
        ["Input offset, mean", f"{offsets.mean():.1f}", "mV"],
        ["Input offset, standard deviation", f"{offsets.std(ddof=1):.1f}", "mV"],
        ["Input offset, largest magnitude", f"{np.abs(offsets).max():.1f}", "mV"],
        ["Gain, least to greatest", f"{min(gains):.3f} to {max(gains):.3f}", "1/V"],
        [f"Density error, worst ({row.limit_text()})", format_value(row, result.values[corner]), "-"],
    ]
    return simple_table(["Figure", corner, "Unit"], rows)


def sine_table(config, runs):
    """The transistor sine runs of both orders against the model's bitstream."""
    problems = Problems()
    sines = {order: problems.attempt(sine_run, config, runs, order) for order in ORDERS}
    problems.check()
    netlist = ", ".join(dict.fromkeys(sine.netlist for sine in sines.values()))
    rows = []
    for label, unit, decimals, pick in (("SNDR over bins 4 and 14 to 16", "dB", 1, lambda sine: sine.sndr),
                                        ("Ones density", "-", 4, lambda sine: sine.density)):
        for index, source in enumerate(("transistors", "model")):
            rows.append([f"{label}, {source}", config.typical,
                         *(rounded(pick(sines[order])[index], decimals) for order in ORDERS),
                         unit, "spectrum", netlist if source == "transistors" else "model"])
    return simple_table(["Figure", "Corner", *(ORDER_WORDS[order].capitalize() for order in ORDERS), "Unit",
                         "Run", "Netlist"], rows)


def noise_budgets(config, runs):
    """Thermal and flicker power by device group, the noisier DAC state at each corner."""
    run = runs["corners"]
    budgets = {}
    for corner in config.corner_names:
        cells = run.need("noise", corner, "cells.spice").read_text()
        roles = core_roles(cells) if EXTRACTED in cells else None
        integrated, parts = {}, {}
        for state in STATES:
            spectrum = read_wrdata(run.need("noise", corner, f"noise_spectrum_{state}"), ["inoise_spectrum"])
            frequency = spectrum["frequency"]
            if not (frequency[0] <= SWEEP_LOW * 1.001 and frequency[-1] >= BAND_HIGH * 0.999):
                raise MeasurementError(f"corners run: noise_spectrum_{state} at {corner} covers "
                                       f"{frequency[0]:g} Hz to {frequency[-1]:g} Hz, not 10 Hz to 10 kHz")
            integrated[STATE_NAME[state]] = integrate_noise(frequency, spectrum["inoise_spectrum"])
            devices = device_parts(run.need("noise", corner, f"noise_devices_{state}"))
            parts[STATE_NAME[state]] = device_groups(devices, roles)
        state, _ = worst_state(integrated)
        budgets[corner] = parts[state]
    return budgets


def device_groups(parts, roles=None):
    """Noise parts by group, with the extracted core's devices placed by their roles."""
    if roles is None:
        return group_parts(parts)
    groups = group_parts({label: part for label, part in parts.items() if not label.startswith(CORE_PREFIX)})
    for label, (thermal, flicker) in parts.items():
        if not label.startswith(CORE_PREFIX):
            continue
        role = roles.get(label[len(CORE_PREFIX):])
        if role is None:
            raise MeasurementError(f"noise device {label} is not a device of the extracted core")
        group = groups.setdefault(role, (0.0, 0.0))
        groups[role] = (group[0] + thermal, group[1] + flicker)
    return groups


def core_roles(cells):
    """Role of each MOS device of the extracted fvf_integrator, by instance name.

    Magic numbers the devices anew, so each is placed by its nets: a device
    with every terminal on one supply is a dummy, the vpb-gated PMOS feeds y
    (M7) or a_drive (IB), the vgg-gated NMOS joins a_drive (M1) or y (MC3),
    and the a_gate-gated NMOS units reach x (M2) or x3 (M3), each series unit
    through the one it shares a net with.
    """
    start = cells.find(".subckt fvf_integrator")
    end = cells.find(".ends fvf_integrator")
    if start < 0 or end < start:
        raise MeasurementError("cells.spice holds no fvf_integrator subcircuit")
    lines = re.sub(r"\n\+", " ", cells[start:end]).splitlines()[1:]
    devices = {}
    for line in lines:
        fields = line.split()
        if len(fields) > 5 and fields[0][0] in "xX" and "fet" in fields[5]:
            devices[fields[0][1:].lower()] = (fields[1], fields[2], fields[3], "pfet" in fields[5])
    if not devices:
        raise MeasurementError("the extracted fvf_integrator holds no MOS device")

    roles = {}
    for name, (drain, gate, source, pmos) in devices.items():
        ends = {drain, source}
        if len(ends | {gate}) == 1 and gate in ("vdd", "vss"):
            roles[name] = "dummies"
        elif pmos and gate == "vpb":
            roles[name] = "M7" if "y" in ends else "IB" if "a_drive" in ends else None
        elif not pmos and gate == "vgg":
            roles[name] = "M1" if "a_drive" in ends else "MC3" if "y" in ends else None
        elif not pmos and gate == "a_gate":
            roles[name] = "M2" if "x" in ends else "M3" if "x3" in ends else None
    while True:
        placed = {}
        for name, (drain, gate, source, _) in devices.items():
            if roles.get(name) is None and gate == "a_gate":
                for other, (other_drain, _, other_source, _) in devices.items():
                    shared = {drain, source} & {other_drain, other_source} - {"vss", "x", "x3"}
                    if roles.get(other) in ("M2", "M3") and shared:
                        placed[name] = roles[other]
        if not placed:
            break
        roles.update(placed)

    unplaced = sorted(name for name in devices if roles.get(name) is None)
    if unplaced:
        raise MeasurementError(f"extracted fvf_integrator device x{unplaced[0]} fits no role")
    counts = {role: list(roles.values()).count(role) for role in ("M2", "M3")}
    if counts["M3"] == 0 or counts["M2"] != 3 * counts["M3"]:
        raise MeasurementError(f"extracted fvf_integrator has {counts['M2']} M2 and {counts['M3']} M3 "
                               "devices, not 3 to 1")
    return roles


def noise_table(config, runs):
    budgets = noise_budgets(config, runs)
    corners = config.corner_names
    sums = {corner: sum(sum(part) for part in budgets[corner].values()) for corner in corners}
    loudest = max(corners, key=sums.get)
    groups = sorted({group for budget in budgets.values() for group in budget},
                    key=lambda group: -sum(budgets[loudest].get(group, (0.0, 0.0))))
    shown = [group for group in groups
             if any(sum(budgets[corner].get(group, (0.0, 0.0))) >= SHARE_SHOWN * sums[corner]
                    for corner in corners)]
    rest = [group for group in groups if group not in shown]

    def cells(parts):
        return [f"{1e6 * math.sqrt(power):.1f}" for corner_parts in parts for power in corner_parts]

    def summed(corner, names):
        parts = [budgets[corner].get(group, (0.0, 0.0)) for group in names]
        return (sum(part[0] for part in parts), sum(part[1] for part in parts))

    rows = []
    for group in shown:
        share = sum(budgets[loudest].get(group, (0.0, 0.0))) / sums[loudest]
        rows.append([group, *cells([budgets[corner].get(group, (0.0, 0.0)) for corner in corners]),
                     f"{100 * share:.1f}"])
    if rest:
        share = sum(summed(loudest, rest)) / sums[loudest]
        rows.append(["other devices", *cells([summed(corner, rest) for corner in corners]), f"{100 * share:.1f}"])
    rows.append(["total", *cells([summed(corner, groups) for corner in corners]), "100.0"])
    header = ["Group", *(f"{corner} {part}" for corner in corners for part in ("thermal", "flicker")),
              f"Share at {loudest} (%)"]
    return simple_table(header, rows)


def core_table(config, runs):
    run = runs["core"]
    report_path = run.folder / "report.json"
    if not report_path.is_file():
        raise MeasurementError(f"core run: {report_path} is missing ({run.target})")
    try:
        report = json.loads(report_path.read_text())
        figures, checks = report["figures"], report["checks"]
    except (ValueError, KeyError) as error:
        raise MeasurementError(f"core run: {report_path} is not a signoff report ({error})") from None

    def figure(name):
        if name not in figures:
            raise MeasurementError(f"core run: {report_path} has no figure {name}")
        return float(figures[name])

    def check(name):
        items = [item for item in checks.get(name, {}).get("items", []) if item.get("name") == "fvf_integrator"]
        if not items:
            raise MeasurementError(f"core run: {report_path} has no {name} result for fvf_integrator")
        return "; ".join(f"{item['text']} ({item['status']})" for item in items)

    values = read_values(run.need("values.csv"))
    margins = values.get("core_phase_margin")
    if margins is None:
        raise MeasurementError(f"core run: {run.path('values.csv')} has no row core_phase_margin")
    found = {}
    for where, value, _ in margins:
        found.setdefault(where, []).append(value)
    missing = [corner for corner in config.corner_names if corner not in found]
    if missing:
        raise MeasurementError(f"core run: core_phase_margin has no value at {', '.join(missing)}")

    rows = [
        ["Area", f"{figure('fvf_integrator.area_um2'):.0f} um2"],
        ["Wiring capacitance, extracted", f"{figure('fvf_integrator.wiring_fF'):.1f} fF"],
        ["DRC", check("drc")],
        ["LVS", check("lvs")],
        *[[f"Core loop phase margin at {corner}, least of three M2 currents", f"{min(found[corner]):.1f} deg"]
          for corner in config.corner_names],
        ["Verdict of signoff/core.toml", str(report.get("verdict", "none"))],
    ]
    return simple_table(["Figure", "Value"], rows)


def crossing_misses(config, runs):
    # bench/crossings.toml adds corners and rows of its own to the configuration
    config = runs.crossing_config
    run = runs["crossings"]
    folders = sorted(path.parent.parent for path in run.folder.glob("*/spec/values.csv"))
    if not folders:
        raise MeasurementError(f"crossings run: no {run.folder}/*/spec/values.csv ({run.target})")
    misses = []
    for folder in folders:
        values = read_values(folder / "spec" / "values.csv")
        for name, entries in values.items():
            row = config.rows.get(name)
            if row is None:
                raise MeasurementError(f"crossings run: {folder.name} holds row {name}, which the "
                                       "configuration lacks")
            value = worst(row, [value for _, value, _ in entries])
            if not row.within(value):
                misses.append((row, folder.name, value))
    return misses


def unmet_table(config, runs, results, reasons):
    rows = []
    for result in results:
        row = result.row
        missed = result.missed()
        if not missed:
            continue
        value = worst(row, [result.values[where] for where in missed])
        reason = pending_reason(reasons, row.name)
        if row.stretch:
            reason = "stretch row, which gates nothing"
        elif reason is None:
            reason = "not listed in signoff/pending"
        rows.append([row.label, ", ".join(missed), f"{format_value(row, value)} {row.unit}".strip(),
                     f"{row.limit_text()} {row.unit}".strip(), reason])
    for row, where, value in crossing_misses(config, runs):
        rows.append([row.label, f"{where} (crossing)", f"{format_value(row, value)} {row.unit}".strip(),
                     f"{row.limit_text()} {row.unit}".strip(),
                     "crossing of the corners outside the locked ones, listed and not mended"])
    if not rows:
        rows.append(["none", "-", "-", "-", "every row is met at every corner and crossing"])
    return list_table(["Characteristic", "Where", "Worst", "Limit", "Reason"], rows, (22, 14, 10, 10, 44))


TABLES = ("conditions", "every_corner", "one_corner", "operating", "operating_order2", "power", "model",
          "sine", "mismatch", "noise_budget", "core", "unmet")


def render_tables(config, runs, reasons):
    """The generated tables, each between start and end comments for include."""
    problems = Problems()
    results = [problems.attempt(result_of, config.rows[name], runs) for name in shown_order(config.rows)]
    results = [result for result in results if result is not None]
    makers = {
        "conditions":       lambda: conditions_table(config),
        "every_corner":     lambda: every_corner_table(config, results),
        "one_corner":       lambda: one_corner_table(config, results),
        "operating":        lambda: bench_table(config, runs, OPERATING),
        "operating_order2": lambda: bench_table(config, runs, OPERATING_ORDER2),
        "power":            lambda: bench_table(config, runs, POWER),
        "model":            lambda: bench_table(config, runs, MODEL_FIGURES, "model"),
        "sine":             lambda: sine_table(config, runs),
        "mismatch":         lambda: mismatch_table(config, runs),
        "noise_budget":     lambda: noise_table(config, runs),
        "core":             lambda: core_table(config, runs),
        "unmet":            lambda: unmet_table(config, runs, results, reasons),
    }
    tables = {name: problems.attempt(makers[name]) for name in TABLES}
    problems.check()

    lines = [f".. generated by {GENERATOR} (make datasheet) from the run folders; do not edit", ""]
    for name in TABLES:
        lines += [f".. start of table {name}", "", *tables[name], "", f".. end of table {name}", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# plot inputs
# ----------------------------------------------------------------------------

def printed_densities(path):
    """(vin - vcm, density) of each "density at X V: D" line of a bench log."""
    pairs = [(float(volts), float(density)) for volts, density in DENSITY_LINE.findall(Path(path).read_text())]
    if not pairs:
        raise MeasurementError(f"{path}: no density lines")
    return pairs


def transfer_points(config, runs):
    run = runs["corners"]
    points = {}
    for corner in config.corner_names:
        pairs = printed_densities(run.need("dc3", corner, "command.log"))
        pairs += printed_densities(run.need("range", corner, "command.log"))
        points[corner] = np.array(sorted(dict(pairs).items()))
    return points


def read_csv_columns(path, header):
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: {error}") from None
    if not lines or lines[0].strip() != ",".join(header):
        raise MeasurementError(f"{path}: header is not {','.join(header)}")
    try:
        data = np.array([[float(field) for field in line.split(",")] for line in lines[1:] if line.strip()])
    except ValueError:
        raise MeasurementError(f"{path}: a value is not a number") from None
    if data.ndim != 2 or data.shape[1] != len(header) or len(data) < 2 or not np.isfinite(data).all():
        raise MeasurementError(f"{path}: not {len(header)} finite columns of at least two rows")
    return data.T


def order_suffix(order):
    """Suffix of the model bench's names and files for a loop order."""
    if order not in ORDERS:
        raise MeasurementError(f"loop order {order!r} is not 1 or 2")
    return "" if order == 1 else "_order2"


def model_sweeps(config, runs, order=1):
    run = runs["model"]
    suffix = order_suffix(order)
    sweeps = {}
    for corner in config.corner_names:
        levels, sndr = read_csv_columns(run.need("model", corner, f"sweep{suffix}.csv"), ("dbfs", "sndr_db"))
        log = run.need("model", corner, "command.log")
        values = printed_values(log.read_text())
        sweeps[corner] = (levels, sndr, single(values, f"sndr{suffix}_peak_db", log),
                          single(values, f"peak{suffix}_dbfs", log))
    return sweeps


def sndr_limits(config, order):
    """Tightest binding and stretch minimum of the rows on one order's model SNDR."""
    rows = [row for row in config.rows.values() if row.figure == SNDR_FIGURES[order] and row.minimum is not None]
    binding = [row.minimum for row in rows if not row.stretch]
    stretch = [row.minimum for row in rows if row.stretch]
    if not binding:
        raise MeasurementError(f"the configuration has no binding row on {SNDR_FIGURES[order]}")
    return max(binding), max(stretch) if stretch else None


def spectrum_dbfs(power):
    """Bins of a Blackman-Harris spectrum of a +/-1 bitstream in dB of a full-scale sine."""
    power = np.asarray(power, dtype=float)
    if power.ndim != 1 or power.size < 3 or (power < 0).any():
        raise MeasurementError("a spectrum needs at least three non-negative bins")
    points = 2 * (power.size - 1)
    full_scale = (blackmanharris(points, sym=False).sum() / 2) ** 2
    return 10 * np.log10(np.maximum(power, 1e-30 * full_scale) / full_scale)


def check_spacing(path, frequency):
    """Number of points of a one-sided spectrum whose bins are the clock over that number."""
    points = 2 * (frequency.size - 1)
    if not math.isclose(frequency[1], CLOCK_HZ / points, rel_tol=1e-4):
        raise MeasurementError(f"{path}: bin spacing {frequency[1]:g} Hz is not the clock over {points} points")
    return points


def model_spectrum(config, runs, order=1):
    run = runs["model"]
    corner = config.typical
    suffix = order_suffix(order)
    path = run.need("model", corner, f"spectrum{suffix}.csv")
    frequency, power = read_csv_columns(path, ("frequency_hz", "power"))
    points = check_spacing(path, frequency)
    log = run.need("model", corner, "command.log")
    values = printed_values(log.read_text())
    return (frequency, spectrum_dbfs(power), single(values, f"peak{suffix}_dbfs", log),
            single(values, f"sndr{suffix}_peak_db", log), points)


@dataclass(frozen=True)
class SineRun:
    frequency:   np.ndarray
    transistors: np.ndarray
    model:       np.ndarray
    sndr:        tuple
    density:     tuple
    points:      int
    netlist:     str


def sine_run(config, runs, order):
    """Spectra in dBFS, SNDR and density of a transistor sine run and its model bitstream."""
    run = runs["spectrum"]
    corner = config.typical
    bench = f"spectrum_order{order}"
    path = run.need(bench, corner, "spectrum.csv")
    frequency, transistors, modelled = read_csv_columns(path, ("frequency_hz", "transistors", "model"))
    points = check_spacing(path, frequency)
    log = run.need(bench, corner, "command.log")
    values = printed_values(log.read_text())
    sndr = (single(values, "sndr_transistors_db", log), single(values, "sndr_model_db", log))
    density = (single(values, "density", log), single(values, "model_density", log))

    # the bench's own SNDR from the same bins
    for label, power, printed in (("transistors", transistors, sndr[0]), ("model", modelled, sndr[1])):
        value = band_sndr_db(power, points, SPECTRUM_BIN)
        if abs(value - printed) > SNDR_AGREEMENT_DB:
            raise MeasurementError(f"{path}: the {label} column gives an SNDR of {value:.2f} dB, and the "
                                   f"bench printed {printed:.2f} dB")
    return SineRun(frequency, spectrum_dbfs(transistors), spectrum_dbfs(modelled), sndr, density, points,
                   runs.netlist(run, bench, corner))


def noise_spectra(config, runs):
    """Input-referred density of the noisier DAC state at each corner."""
    run = runs["corners"]
    spectra = {}
    for corner in config.corner_names:
        states = {}
        for state in STATES:
            data = read_wrdata(run.need("noise", corner, f"noise_spectrum_{state}"), ["inoise_spectrum"])
            states[STATE_NAME[state]] = (data["frequency"], data["inoise_spectrum"],
                                         integrate_noise(data["frequency"], data["inoise_spectrum"]))
        name, _ = worst_state({state: values[2] for state, values in states.items()})
        spectra[corner] = (name, *states[name])
    return spectra


# ---- test-mode frame --------------------------------------------------------

@dataclass(frozen=True)
class Frame:
    count:      int
    start_edge: int
    pass_edge:  int | None


def threshold_times(time, signal, threshold, rising):
    """Times at which signal crosses threshold upwards (or downwards)."""
    above = np.asarray(signal) > threshold
    index = np.flatnonzero(above[1:] != above[:-1])
    index = index[above[index + 1] == rising]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (threshold - v0) * (t1 - t0) / (v1 - v0)


def decode_frame(time, clock, sout, passed, threshold, test_time=0.0):
    """Start bit, count and pass of the sout frame.

    sout and pass move just after a rising clk edge, so they are read at the
    falling edges. Edges are numbered from the first rising edge after test
    rises.
    """
    time = np.asarray(time, dtype=float)
    rises = threshold_times(time, clock, threshold, True)
    rises = rises[rises > test_time]
    falls = threshold_times(time, clock, threshold, False)
    falls = falls[falls > (rises[0] if rises.size else np.inf)]
    if falls.size < FRAME_BITS + 1:
        raise MeasurementError("the record holds too few clock edges for a frame")
    sout_bits = np.interp(falls, time, sout) > threshold
    pass_bits = np.interp(falls, time, passed) > threshold
    high = np.flatnonzero(sout_bits)
    if not high.size:
        raise MeasurementError("sout never rises, so the record holds no frame")
    start = high[0]
    if start + FRAME_BITS >= falls.size:
        raise MeasurementError("the frame runs past the end of the record")
    word = sout_bits[start + 1:start + 1 + FRAME_BITS]
    count = int("".join("1" if bit else "0" for bit in word), 2)

    def edge_before(at):
        return int(np.searchsorted(rises, at))

    passed_at = np.flatnonzero(pass_bits)
    pass_edge = edge_before(falls[passed_at[0]]) if passed_at.size else None
    return Frame(count, edge_before(falls[start]), pass_edge)


def testmode_waves(config, runs):
    run = runs["corners"]
    corner = config.typical
    path = run.need("testmode", corner, "bits.txt")
    names = ["v(clk)", "v(bit)", "v(sout)", "v(pass)"]
    try:
        waves = read_wrdata(path, names)
    except MeasurementError as error:
        raise MeasurementError(f"corners run, testmode at {corner}: {error}") from None
    vdd = float(config.corners[corner]["vdd"])
    time = waves["time"]
    if "v(test)" not in waves:
        level, until = deck_test(path.parent)
        waves["v(test)"] = np.where(time < until, level, np.nan)
    rising = threshold_times(time, waves["v(test)"], vdd / 2, True)
    test_time = rising[0] if rising.size else (0.0 if waves["v(test)"][0] > vdd / 2 else None)
    if test_time is None:
        raise MeasurementError(f"{path}: test never rises")
    frame = decode_frame(time, waves["v(clk)"], waves["v(sout)"], waves["v(pass)"], vdd / 2, test_time)

    # the bench's own reading of the same frame
    log = run.need("testmode", corner, "command.log")
    printed = printed_values(log.read_text())
    count = single(printed, "count", log)
    if count != frame.count:
        raise MeasurementError(f"{path}: sout gives a count of {frame.count}, and the bench printed {count:g}")
    window = (single(printed, "window_low", log), single(printed, "window_high", log))
    return waves, vdd, test_time, frame, window


def deck_test(folder):
    """Level of test in a modulator run, and the time up to which it holds.

    bits.txt holds no v(test). The deck drives test at {test_level}, and in
    its hold phase from vtap once gate rises, so the level holds until gate
    rises in hold.spice.
    """
    folder = Path(folder)
    deck = folder / "modulator.spice"
    text = deck.read_text() if deck.is_file() else ""
    level = TEST_PARAM.search(text)
    source = TEST_SOURCE.search(text)
    if not level or not source:
        raise MeasurementError(f"{folder}: bits.txt has no v(test), and no modulator.spice drives test "
                               "from test_level")
    if "v(gate)" not in source.group(0):
        return float(level.group(1)), math.inf
    hold = folder / "hold.spice"
    gate = GATE_SOURCE.search(hold.read_text()) if hold.is_file() else None
    if not gate:
        raise MeasurementError(f"{hold}: no vgate source, so the end of the test level is unknown")
    return float(level.group(1)), rise_time(gate.group(1).strip(), hold)


def rise_time(source, path):
    """Time at which a 0 or pwl(...) source first leaves zero."""
    if source == "0":
        return math.inf
    match = re.fullmatch(r"pwl\((.*)\)", source, re.IGNORECASE)
    try:
        numbers = [float(field) for field in match.group(1).split()] if match else []
    except ValueError:
        numbers = []
    if not numbers or len(numbers) % 2:
        raise MeasurementError(f"{path}: cannot read the gate source {source!r}")
    points = list(zip(numbers[::2], numbers[1::2]))
    for index, (time, value) in enumerate(points):
        if value != 0:
            return points[index - 1][0] if index else time
    return math.inf


# ----------------------------------------------------------------------------
# plots
# ----------------------------------------------------------------------------

STATE_WORDS  = {"dac_into_x": "into X", "dac_into_dump": "into the dump"}
CORNER_STYLE = ({"color": "C0", "marker": "o"}, {"color": "C1", "marker": "s"}, {"color": "C3", "marker": "^"})
ORDER_LINE   = {1: "-", 2: "--"}
LIMIT_GREY   = {1: "0.55", 2: "0.2"}


def new_figure(width, height):
    figure = Figure(figsize=(width, height), dpi=PLOT_DPI)
    FigureCanvasAgg(figure)
    return figure


def save(figure, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI, metadata=PNG_META)


def plot_transfer(points, source, path):
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 4.6)
        top, bottom = figure.subplots(2, 1, sharex=True, gridspec_kw={"height_ratios": (2, 1)})
        line = np.linspace(-IDEAL_SPAN / 2, IDEAL_SPAN / 2, 3)
        top.plot(line, 0.5 + line / IDEAL_SPAN, color="0.5", linestyle="--", label="ideal, 0.5 + (vin - vcm)/0.4 V")
        for (corner, data), style in zip(points.items(), CORNER_STYLE):
            volts, density = data.T
            top.plot(volts, density, label=corner, markersize=4, **style)
            bottom.plot(volts, density - (0.5 + volts / IDEAL_SPAN), markersize=4, **style)
        top.set_title(f"dc3 and range benches, {source}", fontsize=8)
        top.set_ylabel("ones density")
        top.set_ylim(0, 1)
        top.legend(loc="upper left")
        bottom.axhline(0, color="0.5", linestyle="--")
        bottom.set_xlabel("vin - vcm (V)")
        bottom.set_ylabel("density - ideal")
        save(figure, path)


def plot_sndr(sweeps, limits, source, path):
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 5.0)
        axes = figure.subplots()
        for order in ORDERS:
            for (corner, (levels, sndr, peak, at)), style in zip(sweeps[order].items(), CORNER_STYLE):
                axes.plot(levels, sndr, markersize=3, linestyle=ORDER_LINE[order],
                          markerfacecolor=style["color"] if order == 1 else "none",
                          label=f"{corner}, {ORDER_WORDS[order]}, peak {peak:.1f} dB at {at:g} dBFS", **style)
        for order in ORDERS:
            limit, stretch = limits[order]
            axes.axhline(limit, color=LIMIT_GREY[order], linestyle="--",
                         label=f"{ORDER_WORDS[order]} limit {limit:g} dB")
            if stretch is not None:
                axes.axhline(stretch, color=LIMIT_GREY[order], linestyle=":",
                             label=f"{ORDER_WORDS[order]} stretch {stretch:g} dB")
        axes.set_xlabel("input amplitude (dBFS, full scale 0.2 V)")
        axes.set_ylabel("SNDR in 10 kHz (dB)")
        axes.set_title(f"{source}, first order solid, second order dashed", fontsize=8)
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.14), ncol=2, fontsize=6)
        save(figure, path)


def plot_spectrum(spectra, corner, source, path):
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 5.0)
        panels = figure.subplots(len(ORDERS), 1, sharex=True)
        for axes, order in zip(panels, ORDERS):
            frequency, dbfs, level, sndr, points = spectra[order]
            # The bins below LOBE_BINS hold the window's lobe around DC, which
            # the SNDR leaves out as well.
            axes.semilogx(frequency[LOBE_BINS:], dbfs[LOBE_BINS:], color="C0", linewidth=0.5)
            axes.axvline(BAND_HZ, color="C3", linestyle="--", label="band edge, 10 kHz")
            axes.set_xlim(frequency[LOBE_BINS], frequency[-1])
            axes.set_ylim(-160, 10)
            axes.set_ylabel("dBFS per bin")
            axes.set_title(f"{ORDER_WORDS[order]}, {level:g} dBFS sine, SNDR {sndr:.1f} dB", fontsize=8)
            axes.legend(loc="lower right")
        panels[-1].set_xlabel("frequency (Hz)")
        figure.suptitle(f"{source} at {corner}, peak amplitude of each order\n"
                        f"{points} points, Blackman-Harris, from bin {LOBE_BINS}", fontsize=8)
        save(figure, path)


def plot_sine_runs(sines, corner, source, path):
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 5.0)
        panels = figure.subplots(len(ORDERS), 1, sharex=True)
        for axes, order in zip(panels, ORDERS):
            sine = sines[order]
            shown = slice(LOBE_BINS, None)
            axes.semilogx(sine.frequency[shown], sine.transistors[shown], color="C0", linewidth=0.7,
                          label=f"transistors, SNDR {sine.sndr[0]:.1f} dB, density {sine.density[0]:.4f}")
            axes.semilogx(sine.frequency[shown], sine.model[shown], color="C1", linewidth=0.7, linestyle="--",
                          label=f"model, SNDR {sine.sndr[1]:.1f} dB, density {sine.density[1]:.4f}")
            axes.axvline(BAND_HZ, color="C3", linestyle=":", label="band edge, 10 kHz")
            axes.set_xlim(sine.frequency[LOBE_BINS], sine.frequency[-1])
            axes.set_ylim(-140, 10)
            axes.set_ylabel("dBFS per bin")
            axes.set_title(ORDER_WORDS[order], fontsize=8)
            axes.legend(loc="lower right")
        panels[-1].set_xlabel("frequency (Hz)")
        points = sines[ORDERS[0]].points
        figure.suptitle(f"{source}, transistors against the model at {corner}\n{SPECTRUM_DBFS:g} dBFS sine in bin {SPECTRUM_BIN}, "
                        f"{points} clocks, Blackman-Harris, from bin {LOBE_BINS}", fontsize=8)
        save(figure, path)


def plot_noise(spectra, source, path):
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 3.6)
        axes = figure.subplots()
        for (corner, (state, frequency, density, total)), style in zip(spectra.items(), CORNER_STYLE):
            axes.loglog(frequency, 1e9 * density, color=style["color"],
                        label=f"{corner}, {1e6 * total:.2f} uVrms, DAC {STATE_WORDS[state]}")
        axes.axvspan(BAND_LOW, BAND_HIGH, color="0.92", zorder=0)
        axes.set_title(f".noise estimate, {source}, noisier DAC state, 20 Hz to 10 kHz shaded", fontsize=8)
        axes.set_xlabel("frequency (Hz)")
        axes.set_ylabel("input-referred noise (nV/sqrt(Hz))")
        axes.legend(loc="upper right")
        save(figure, path)


def plot_testmode(waves, vdd, test_time, frame, window, corner, source, path):
    time = waves["time"]
    rises = threshold_times(time, waves["v(clk)"], vdd / 2, True)
    rises = rises[rises > test_time]
    edges = np.interp(time, rises, np.arange(1, rises.size + 1), left=0, right=rises.size)
    shown = (edges >= frame.start_edge - 5) & (edges <= min(frame.start_edge + FRAME_BITS + 4, rises.size))
    if np.isnan(waves["v(test)"][shown]).any():
        raise MeasurementError("the level of test is not known over the whole frame")
    traces = ("pass", "sout", "bit", "test", "clk")
    spacing = 1.4
    with rc_context(PLOT_RC):
        figure = new_figure(6.0, 3.4)
        axes = figure.subplots()
        # a dotted line at each trace's low level, so that a level held high reads as high
        for offset, name in enumerate(traces):
            axes.axhline(offset * spacing, color="0.6", linestyle=":", linewidth=0.6)
            axes.plot(edges[shown], offset * spacing + waves[f"v({name})"][shown] / vdd, color="C0")
        axes.set_yticks([offset * spacing + 0.5 for offset in range(len(traces))])
        axes.set_yticklabels(traces)

        # frame bits, over sout
        labels = ["start", *(f"c{bit}" for bit in range(FRAME_BITS - 1, -1, -1))]
        above_sout = traces.index("sout") * spacing + 1.1
        for index, label in enumerate(labels):
            axes.text(frame.start_edge + index + 0.5, above_sout, label, ha="center", fontsize=6)
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
        axes.set_xlabel("rising clk edges since test rose")
        passed = f"pass after edge {frame.pass_edge}" if frame.pass_edge is not None else "pass low"
        axes.set_title(f"testmode at {corner}, {source}\ncount {frame.count} on sout, "
                       f"window {window[0]:g} to {window[1]:g}, {passed}", fontsize=8)
        axes.grid(axis="y", visible=False)
        axes.set_ylim(-0.2, len(traces) * spacing + 0.1)
        save(figure, path)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def write_text(path, text):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def outputs(config, runs, reasons, doc):
    plots = doc / "plots"
    typical = config.typical
    corners = config.corner_names

    def by_order(function, *args):
        problems = Problems()
        found = {order: problems.attempt(function, *args, order) for order in ORDERS}
        problems.check()
        return found

    return {
        doc / "datasheet_tables.rst": lambda path: write_text(path, render_tables(config, runs, reasons)),
        plots / "transfer.png": lambda path: plot_transfer(
            transfer_points(config, runs), runs.source("corners", "dc3", corners), path),
        plots / "sndr.png": lambda path: plot_sndr(
            by_order(model_sweeps, config, runs), by_order(sndr_limits, config),
            runs.source("model", "model", corners), path),
        plots / "spectrum.png": lambda path: plot_spectrum(
            by_order(model_spectrum, config, runs), typical, runs.source("model", "model", [typical]), path),
        plots / "sine_runs.png": lambda path: plot_sine_runs(
            by_order(sine_run, config, runs), typical,
            runs.source("spectrum", "spectrum_order1", [typical]), path),
        plots / "noise.png": lambda path: plot_noise(
            noise_spectra(config, runs), runs.source("corners", "noise", corners), path),
        plots / "testmode.png": lambda path: plot_testmode(
            *testmode_waves(config, runs), typical, runs.source("corners", "testmode", [typical]), path),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("--runs", type=Path, default=Path("build"),
                        help="folder holding corners/all, model, mc, single, spectrum, crossings and signoff/core")
    parser.add_argument("--model", type=Path, help="model run folder (default RUNS/model)")
    parser.add_argument("--spectrum", type=Path, help="run of the transistor sine runs (default RUNS/spectrum)")
    parser.add_argument("--signoff", type=Path, help="run of the one-corner benches (default RUNS/single)")
    parser.add_argument("--signoff-run", type=Path,
                        help="folder of a whole signoff run, in place of the corners, model, mc and single runs")
    parser.add_argument("--config", type=Path, default=Path("signoff/hensd.toml"))
    parser.add_argument("--crossings-config", type=Path, default=Path("bench/crossings.toml"))
    parser.add_argument("--pending", type=Path, default=Path("signoff/pending"))
    parser.add_argument("--doc", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)

    try:
        config = load_config(args.config)
        crossing_config = load_config(args.crossings_config)
        reasons = read_pending(args.pending)
    except MeasurementError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    runs = Runs(config, runs_at(args.runs, args.model, args.signoff, args.spectrum, args.signoff_run),
                crossing_config)

    # Each output is written only from complete inputs, and every gap is named.
    failed = []
    writers = outputs(config, runs, reasons, args.doc)
    for path, write in writers.items():
        try:
            write(path)
            print(f"wrote {path}")
        except (MeasurementError, OSError) as error:
            failed.append(path)
            print(f"datasheet: {path} not written:", file=sys.stderr)
            for line in str(error).splitlines():
                print(f"  {line}", file=sys.stderr)
    if failed:
        print(f"datasheet: {len(failed)} of {len(writers)} outputs not written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
