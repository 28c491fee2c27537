# ----------------------------------------------------------------------------
# test_datasheet.py   run readers of the datasheet generator
# ----------------------------------------------------------------------------

import shutil
from pathlib import Path

import numpy as np
import pytest
from scipy.signal.windows import blackmanharris

from hensd import datasheet
from hensd.errors import MeasurementError

CORNERS = ("tt_1v80_27", "ss_1v62_m20", "ff_1v98_85")
ROOT    = Path(__file__).resolve().parents[1]


@pytest.fixture
def config(cases):
    folder = cases / "datasheet"
    return datasheet.load_config(folder / "config.toml", root=folder)


def make_runs(tmp_path, cases, config, values="values.csv", extracted=True):
    """A corners run and an mc run under tmp_path, with cells.spice for each bench."""
    folder = cases / "datasheet"
    for run, source in (("corners/all", values), ("mc", "mc_values.csv")):
        spec = tmp_path / run / "spec"
        spec.mkdir(parents=True)
        shutil.copy(folder / source, spec / "values.csv")
        for bench in ("dc3", "fvf_loop", "power", "overload"):
            for corner in CORNERS:
                (spec / bench / corner).mkdir(parents=True)
                mark = datasheet.EXTRACTED if extracted and bench != "power" else "fvf_integrator"
                (spec / bench / corner / "cells.spice").write_text(f"* cells\n* {mark}\n")
    return datasheet.Runs(config, datasheet.runs_at(tmp_path))


# ---- values.csv ------------------------------------------------------------

def test_config_reads_includes_first(config):
    assert list(config.rows) == ["function", "fvf_phase_margin", "power", "function_mismatch",
                                 "overload_recovery"]
    assert config.corner_names == CORNERS
    assert config.typical == "tt_1v80_27"
    assert config.rows["power"].file == "limits.toml"
    assert config.rows["overload_recovery"].file == "config.toml"


def test_values_known_answer(tmp_path, cases, config):
    runs = make_runs(tmp_path, cases, config)
    margin = datasheet.result_of(config.rows["fvf_phase_margin"], runs)
    assert margin.values == {"tt_1v80_27": 77.5187, "ss_1v62_m20": 44.5, "ff_1v98_85": 75.5922}
    assert margin.missed() == ["ss_1v62_m20"]
    assert margin.status() == "missed"
    assert (margin.run, margin.netlist) == ("corners", "extracted core")

    power = datasheet.result_of(config.rows["power"], runs)
    assert power.values == {"tt_1v80_27": 7.60153}
    assert (power.status(), power.netlist) == ("met", "schematic")

    spread = datasheet.result_of(config.rows["function_mismatch"], runs)
    assert spread.values == {"tt_1v80_27": 0.0390625}
    assert spread.run == "mc"


def test_schematic_netlist(tmp_path, cases, config):
    runs = make_runs(tmp_path, cases, config, extracted=False)
    assert datasheet.result_of(config.rows["function"], runs).netlist == "schematic"


def test_missing_corner_fails(tmp_path, cases, config):
    text = (cases / "datasheet" / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(
        "".join(line + "\n" for line in text.splitlines() if not line.startswith("function,ff_1v98_85")))
    values = datasheet.read_values(tmp_path / "values.csv")
    with pytest.raises(MeasurementError, match="function has no value at ff_1v98_85"):
        datasheet.corner_worsts(config.rows["function"], values["function"], CORNERS)


def test_missing_row_names_the_run(tmp_path, cases, config):
    runs = make_runs(tmp_path, cases, config)
    row = datasheet.Row(name="dac_glitch", figure="iref_dac_tran.glitch_fc", maximum=10)
    with pytest.raises(MeasurementError, match=r"corners run .*make corners.*no row dac_glitch"):
        datasheet.result_of(row, runs)


def test_missing_run_names_it(tmp_path, config):
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path))
    with pytest.raises(MeasurementError, match=r"mc run: .*values.csv is missing \(make mc\)"):
        datasheet.result_of(config.rows["function_mismatch"], runs)


def test_whole_signoff_run_stands_for_the_others(tmp_path, cases, config):
    folder = cases / "datasheet"
    spec = tmp_path / "whole" / "spec"
    spec.mkdir(parents=True)
    samples = (folder / "mc_values.csv").read_text().splitlines()[1:]
    (spec / "values.csv").write_text((folder / "values.csv").read_text() + "\n".join(samples) + "\n")
    for corner in CORNERS:
        (spec / "dc3" / corner).mkdir(parents=True)
        (spec / "dc3" / corner / "cells.spice").write_text(f"* cells\n* {datasheet.EXTRACTED}\n")
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path, whole=tmp_path / "whole"))

    function = datasheet.result_of(config.rows["function"], runs)
    spread = datasheet.result_of(config.rows["function_mismatch"], runs)
    assert (function.run, spread.run) == ("signoff", "signoff")
    assert spread.values == {"tt_1v80_27": 0.0390625}
    assert runs.source("corners", "dc3", CORNERS) == "signoff run, extracted core"
    assert runs["crossings"].name == "crossings"


def test_missing_whole_signoff_run_names_it(tmp_path, config):
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path, whole=tmp_path / "none"))
    with pytest.raises(MeasurementError, match=r"signoff run: .*values.csv is missing \(signoff run signoff/hensd.toml\)"):
        datasheet.result_of(config.rows["function"], runs)


def crossing_run(tmp_path, row):
    spec = tmp_path / "crossings" / "ff_1v98_85_rc_low" / "spec"
    spec.mkdir(parents=True)
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\n{row},ff_1v98_85_rc_low,2.5,,schematic\n")


def test_crossing_row_of_the_crossing_configuration(tmp_path, config):
    crossing_run(tmp_path, "extra_row")
    extra = datasheet.Row(name="extra_row", figure="iref_dac_tran.same_sign_fc", maximum=2)
    crossing_config = datasheet.Config({**config.rows, "extra_row": extra}, config.corners, config.benches)
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path), crossing_config)
    [(row, where, value)] = datasheet.crossing_misses(config, runs)
    assert (row.name, where, value) == ("extra_row", "ff_1v98_85_rc_low", 2.5)


def test_crossing_row_of_no_configuration_fails(tmp_path, config):
    crossing_run(tmp_path, "extra_row")
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path))
    with pytest.raises(MeasurementError, match="holds row extra_row, which the configuration lacks"):
        datasheet.crossing_misses(config, runs)


def test_missing_sample_fails(tmp_path, cases, config):
    values = datasheet.read_values(cases / "datasheet" / "mc_values.csv")
    entries = [entry for entry in values["function_mismatch"] if not entry[0].endswith("sample 2")]
    with pytest.raises(MeasurementError, match="2 of 3 samples, sample 2 missing"):
        datasheet.sample_worst(config.rows["function_mismatch"], entries, "tt_1v80_27")


@pytest.mark.parametrize("line, message", [
    ("function,ss_1v62_m20,0.0x64,,schematic", "not a number"),
    ("function,ss_1v62_m20,nan,,schematic", "is nan"),
    ("function,ss_1v62_m20,,,schematic", "not a number"),
    ("function,ss_1v62_m20,0.066,schematic", "4 fields"),
    (",ss_1v62_m20,0.066,,schematic", "no row or no corner"),
])
def test_garbled_value_fails(tmp_path, cases, line, message):
    text = (cases / "datasheet" / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("function,ss_1v62_m20,0.0664063,,schematic", line))
    with pytest.raises(MeasurementError, match=message):
        datasheet.read_values(tmp_path / "values.csv")


def test_wrong_header_fails(tmp_path, cases):
    text = (cases / "datasheet" / "values.csv").read_text()
    (tmp_path / "values.csv").write_text(text.replace("row,where,value", "row,corner,value"))
    with pytest.raises(MeasurementError, match="not a signoff values.csv"):
        datasheet.read_values(tmp_path / "values.csv")


# ---- worst value -----------------------------------------------------------

@pytest.mark.parametrize("values", [(77.5, 79.9), (79.9, 77.5)])
def test_worst_of_a_least_row(values):
    row = datasheet.Row(name="pm", figure="fvf_loop.pm_deg", minimum=45)
    assert datasheet.worst(row, values) == 77.5


@pytest.mark.parametrize("values", [(0.34, 1.29), (1.29, 0.34)])
def test_worst_of_a_most_row(values):
    row = datasheet.Row(name="charge", figure="iref_dac_tran.same_sign_fc", maximum=2)
    assert datasheet.worst(row, values) == 1.29


@pytest.mark.parametrize("values", [(0.2, 0.85), (0.85, 0.2)])
def test_worst_of_a_window_row(values):
    row = datasheet.Row(name="window", figure="x.y", minimum=0.1, maximum=0.9)
    assert datasheet.worst(row, values) == 0.85


def test_value_rounds_as_printed():
    row = datasheet.Row(name="noise", figure="noise.vin_uvrms", maximum=40)
    assert datasheet.format_value(row, 58.25) == "58.3"
    assert datasheet.format_value(datasheet.Row(name="d", figure="x.y", maximum=0.02), 2.2e-16) == "0.0000"


def test_pending_reason(tmp_path):
    (tmp_path / "pending").write_text("hensd:spec:noise   out of reach\nhensd:spec:flow_*  no flow yet\n"
                                      "model              not built\n")
    reasons = datasheet.read_pending(tmp_path / "pending")
    assert datasheet.pending_reason(reasons, "noise") == "out of reach"
    assert datasheet.pending_reason(reasons, "flow_hold") == "no flow yet"
    assert datasheet.pending_reason(reasons, "sndr") is None


def test_one_corner_table_marks_a_bench_without_corners():
    flow = datasheet.Row(name="flow_hold", figure="flow.hold_slack_ns", minimum=0, corners=("tt_1v80_27",),
                        file="limits.toml")
    power = datasheet.Row(name="power", figure="power.supply_uw", maximum=12, corners=("tt_1v80_27",),
                         file="limits.toml")
    config = datasheet.Config({"flow_hold": flow, "power": power}, {name: {} for name in CORNERS},
                              {"flow": {"no_corners": "routing has no analog corner"}, "power": {}})
    table = datasheet.one_corner_table(config, [
        datasheet.Result(flow, "single", "routed controller", {"tt_1v80_27": 0.11}),
        datasheet.Result(power, "corners", "extracted core", {"tt_1v80_27": 7.99})])
    first, second = (len(cells) + 2 for cells in table[0].split("  ")[:2])
    corners = [line[first:first + second].strip() for line in table[3:-1]]
    assert corners == ["none", "tt_1v80_27"]

# ---- order of the rows -------------------------------------------------------

@pytest.mark.parametrize("names, shown", [
    (["function", "noise", "function_order2", "mode_change", "power"],
     ["function", "function_order2", "noise", "power", "mode_change"]),
    (["function_order2", "mode_change", "power", "noise", "function"],
     ["power", "noise", "function", "function_order2", "mode_change"]),
    (["sndr_order2", "noise"], ["sndr_order2", "noise"]),
])
def test_second_order_rows_beside_their_first_order_rows(names, shown):
    assert datasheet.shown_order(names) == shown


def test_every_row_of_the_configuration_has_a_label():
    config = datasheet.load_config(ROOT / "signoff" / "hensd.toml", root=ROOT)
    unlabelled = [name for name in config.rows if name not in datasheet.LABELS]
    assert unlabelled == []
    assert config.rows["x2_margin"].label == datasheet.LABELS["x2_margin"]


# ---- printed bench figures ----------------------------------------------------

def model_run(tmp_path, cases, config, drop=None):
    """The model run of the cases, with one file or one printed name left out."""
    for corner in CORNERS:
        folder = tmp_path / "model" / "spec" / "model" / corner
        shutil.copytree(cases / "datasheet" / "model" / corner, folder)
        if drop and (folder / drop).is_file():
            (folder / drop).unlink()
        elif drop:
            log = folder / "command.log"
            log.write_text("".join(line + "\n" for line in log.read_text().splitlines()
                                   if not line.startswith(f"{drop} =")))
    return datasheet.Runs(config, datasheet.runs_at(tmp_path))


def test_model_figures_known_answer(tmp_path, cases, config):
    runs = model_run(tmp_path, cases, config)
    figure = datasheet.bench_figure
    assert figure(runs, "model", "sndr_order2_peak_db", "ss_1v62_m20", "one", "model") == 60.4
    assert figure(runs, "model", "sndr_peak_db", "ss_1v62_m20", "one", "model") == 55.2
    assert figure(runs, "model", ("y2_low_order2_mv", "y2_high_order2_mv"), "tt_1v80_27", "pair",
                  "model") == (-48.1, 47.9)

    table = datasheet.bench_table(config, runs, datasheet.MODEL_FIGURES, "model")
    rows = {line[:43].strip(): line[43:].split() for line in table[3:-1]}
    assert rows["Largest stable amplitude, second order"] == ["-2.0", "-3.0", "-1.5", "dBFS", "model", "model",
                                                              "model"]
    assert rows["y1 - vref at the peak, second order"][:7] == ["-162", "to", "158", "-171", "to", "166", "-181"]
    assert rows["Peak SNDR in 10 kHz, first order"][:3] == ["55.4", "55.2", "53.7"]


def test_missing_model_figure_fails(tmp_path, cases, config):
    runs = model_run(tmp_path, cases, config, drop="stable_order2_dbfs")
    with pytest.raises(MeasurementError, match=r"prints no stable_order2_dbfs \(make model\)"):
        datasheet.bench_table(config, runs, datasheet.MODEL_FIGURES, "model")


def test_missing_model_run_fails(tmp_path, config):
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path))
    with pytest.raises(MeasurementError, match=r"model run: no command.log or run.log .*\(make model\)"):
        datasheet.bench_table(config, runs, datasheet.MODEL_FIGURES, "model")


def power_run(tmp_path, cases, config, drop=None):
    runs = make_runs(tmp_path, cases, config)
    lines = (cases / "datasheet" / "power.log").read_text().splitlines()
    for corner in CORNERS:
        log = runs["corners"].path("power", corner, "command.log")
        log.write_text("".join(line + "\n" for line in lines if not (drop and line.startswith(f"{drop} ="))))
    return runs


def test_power_of_both_orders(tmp_path, cases, config):
    runs = power_run(tmp_path, cases, config)
    table = datasheet.bench_table(config, runs, datasheet.POWER)
    rows = {line[:41].strip(): line[41:].split() for line in table[3:-1]}
    assert rows["Supply power, test low, first order"] == ["7.99"] * 3 + ["uW", "power", "corners", "schematic"]
    assert rows["Supply power, test low, second order"][:3] == ["10.19"] * 3
    assert rows["of which the modulator, second order"][:3] == ["9.80"] * 3
    assert rows["Bias headroom beyond Vdsat, second order"][:3] == ["0.152"] * 3


def test_power_without_the_second_order_fails(tmp_path, cases, config):
    runs = power_run(tmp_path, cases, config, drop="supply_order2_uw")
    with pytest.raises(MeasurementError, match=r"prints no supply_order2_uw \(make corners\)"):
        datasheet.bench_table(config, runs, datasheet.POWER)


def whole_power_run(tmp_path, cases, config, corners):
    lines = (cases / "datasheet" / "power.log").read_text()
    for corner in corners:
        folder = tmp_path / "whole" / "spec" / "power" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(lines)
        (folder / "cells.spice").write_text("* cells\n* fvf_integrator\n")
    return datasheet.Runs(config, datasheet.runs_at(tmp_path, whole=tmp_path / "whole"))


def test_whole_run_marks_the_corners_it_did_not_run(tmp_path, cases, config):
    runs = whole_power_run(tmp_path, cases, config, ["tt_1v80_27"])
    table = datasheet.bench_table(config, runs, datasheet.POWER)
    rows = {line[:41].strip(): line[41:].split() for line in table[3:-1]}
    assert rows["Supply power, test low, first order"] == ["7.99", "not", "run", "not", "run", "uW", "power",
                                                           "signoff", "schematic"]


def test_whole_run_without_the_bench_fails(tmp_path, cases, config):
    runs = whole_power_run(tmp_path, cases, config, [])
    with pytest.raises(MeasurementError, match=r"signoff run: no power folder at any corner"):
        datasheet.bench_table(config, runs, datasheet.POWER)


@pytest.mark.parametrize("printed", [(180.5, 150.2), (150.2, 180.5)])
def test_least_and_span_of_stage_two(tmp_path, cases, config, printed):
    runs = make_runs(tmp_path, cases, config)
    folder = runs["corners"].path("mirror_order2", "tt_1v80_27")
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"ro_y2_mohm = {value}\ncrossover_mhz = {value / 100:g}\n"
                                                for value in printed))
    figure = datasheet.bench_figure
    assert figure(runs, "mirror_order2", "ro_y2_mohm", "tt_1v80_27", "least") == 150.2
    assert figure(runs, "mirror_order2", "crossover_mhz", "tt_1v80_27", "span") == (1.502, 1.805)


# ---- SNDR against amplitude -------------------------------------------------

def test_sweeps_of_both_orders(tmp_path, cases, config):
    runs = model_run(tmp_path, cases, config)
    first = datasheet.model_sweeps(config, runs, 1)
    second = datasheet.model_sweeps(config, runs, 2)
    levels, sndr, peak, at = second["ff_1v98_85"]
    assert (list(levels), list(sndr), peak, at) == ([-20, -3, 0], [44.8, 58.9, 12.3], 58.9, -3)
    assert first["ff_1v98_85"][2:] == (53.7, 0)
    assert list(first) == list(CORNERS)


def test_missing_second_order_sweep_fails(tmp_path, cases, config):
    runs = model_run(tmp_path, cases, config, drop="sweep_order2.csv")
    with pytest.raises(MeasurementError, match=r"sweep_order2.csv is missing \(make model\)"):
        datasheet.model_sweeps(config, runs, 2)
    with pytest.raises(MeasurementError, match="loop order 3"):
        datasheet.model_sweeps(config, runs, 3)


def sndr_config(minima):
    rows = {}
    for name, figure, minimum, stretch in minima:
        rows[name] = datasheet.Row(name=name, figure=figure, minimum=minimum, stretch=stretch)
    return datasheet.Config(rows, {name: {} for name in CORNERS}, {})


SNDR_ROWS = [("sndr", "model.sndr_peak_db", 50, False), ("sndr_tight", "model.sndr_peak_db", 52, False),
             ("sndr_stretch", "model.sndr_peak_db", 56, True), ("sndr_order2", "model.sndr_order2_peak_db", 60, False)]


@pytest.mark.parametrize("rows", [SNDR_ROWS, SNDR_ROWS[::-1]])
def test_sndr_limits_of_each_order(rows):
    config = sndr_config(rows)
    assert datasheet.sndr_limits(config, 1) == (52, 56)
    assert datasheet.sndr_limits(config, 2) == (60, None)


def test_sndr_limits_without_a_binding_row_fail():
    config = sndr_config(SNDR_ROWS[:3])
    with pytest.raises(MeasurementError, match="no binding row on model.sndr_order2_peak_db"):
        datasheet.sndr_limits(config, 2)


def test_model_spectrum_of_the_second_order(tmp_path, cases, config):
    runs = model_run(tmp_path, cases, config)
    points = 1024
    frequency = np.arange(points // 2 + 1) * datasheet.CLOCK_HZ / points
    power = np.full(frequency.size, 1e-6)
    path = runs["model"].path("model", "tt_1v80_27", "spectrum_order2.csv")
    path.write_text("frequency_hz,power\n" + "".join(f"{f:.6g},{p:.6g}\n" for f, p in zip(frequency, power)))
    _, dbfs, level, sndr, found = datasheet.model_spectrum(config, runs, 2)
    assert (level, sndr, found) == (-4, 61.2, points)
    assert dbfs == pytest.approx(datasheet.spectrum_dbfs(power))
    with pytest.raises(MeasurementError, match=r"spectrum.csv is missing \(make model\)"):
        datasheet.model_spectrum(config, runs, 1)


# ---- transistor sine runs ---------------------------------------------------

SINE_POINTS = 4096


def sine_power(noise_bin, snr_db):
    """A spectrum whose band holds the signal in bin 9 and noise in one bin, snr_db under it."""
    power = np.zeros(SINE_POINTS // 2 + 1)
    power[datasheet.SPECTRUM_BIN] = 1.0
    power[noise_bin] = 10 ** (-snr_db / 10)
    return power


def spectrum_run(tmp_path, cases, config, spacing=1.0, header="frequency_hz,transistors,model", logs=None):
    """The spectrum run: 50 and 60 dB in the first order, 56 and 66 dB in the second."""
    answers = {1: (50, 60), 2: (56, 66)}
    for order, (transistors, modelled) in answers.items():
        folder = tmp_path / "spectrum" / "spec" / f"spectrum_order{order}" / "tt_1v80_27"
        folder.mkdir(parents=True)
        frequency = spacing * np.arange(SINE_POINTS // 2 + 1) * datasheet.CLOCK_HZ / SINE_POINTS
        columns = zip(frequency, sine_power(15, transistors), sine_power(16, modelled))
        (folder / "spectrum.csv").write_text(header + "\n" + "".join(f"{f:.6g},{a:.6g},{b:.6g}\n"
                                                                    for f, a, b in columns))
        log = (logs or {}).get(order) or (cases / "datasheet" / f"spectrum_order{order}.log").read_text()
        (folder / "command.log").write_text(log)
        (folder / "cells.spice").write_text(f"* cells\n* {datasheet.EXTRACTED}\n")
    return datasheet.Runs(config, datasheet.runs_at(tmp_path))


def test_sine_runs_known_answer(tmp_path, cases, config):
    runs = spectrum_run(tmp_path, cases, config)
    first = datasheet.sine_run(config, runs, 1)
    second = datasheet.sine_run(config, runs, 2)
    assert (first.sndr, first.density, first.points) == ((50, 60), (0.5012, 0.4998), SINE_POINTS)
    assert (second.sndr, second.density) == ((56, 66), (0.4993, 0.5005))
    assert first.netlist == "extracted core"
    assert second.transistors[15] - second.transistors[datasheet.SPECTRUM_BIN] == pytest.approx(-56, abs=1e-4)

    table = datasheet.sine_table(config, runs)
    width = table[0].index(" ")
    rows = {line[:width].strip(): line[width:].split() for line in table[3:-1]}
    assert rows["SNDR over bins 4 and 14 to 16, transistors"] == ["tt_1v80_27", "50.0", "56.0", "dB", "spectrum",
                                                                  "extracted", "core"]
    assert rows["SNDR over bins 4 and 14 to 16, model"] == ["tt_1v80_27", "60.0", "66.0", "dB", "spectrum", "model"]
    assert rows["Ones density, model"][1:3] == ["0.4998", "0.5005"]


def test_sine_run_printed_sndr_must_match_its_spectrum(tmp_path, cases, config):
    swapped = (cases / "datasheet" / "spectrum_order2.log").read_text()
    swapped = swapped.replace("sndr_transistors_db = 56", "sndr_transistors_db = 66").replace(
        "sndr_model_db = 66", "sndr_model_db = 56")
    runs = spectrum_run(tmp_path, cases, config, logs={2: swapped})
    with pytest.raises(MeasurementError, match="transistors column gives an SNDR of 56.00 dB"):
        datasheet.sine_run(config, runs, 2)


@pytest.mark.parametrize("change, message", [
    ({"spacing": 2.0}, "is not the clock over 4096 points"),
    ({"header": "frequency_hz,model,transistors"}, "header is not frequency_hz,transistors,model"),
    ({"logs": {1: "sndr_transistors_db = 50\nsndr_model_db = 60\ndensity = 0.5012\n"}},
     "0 lines of model_density"),
])
def test_garbled_sine_run_fails(tmp_path, cases, config, change, message):
    runs = spectrum_run(tmp_path, cases, config, **change)
    with pytest.raises(MeasurementError, match=message):
        datasheet.sine_table(config, runs)


def test_missing_spectrum_run_fails(tmp_path, config):
    runs = datasheet.Runs(config, datasheet.runs_at(tmp_path))
    with pytest.raises(MeasurementError, match=r"spectrum run: .*spectrum_order1.*is missing \(make spectrum\)"):
        datasheet.sine_table(config, runs)


# ---- spectrum --------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [1.0, 0.5])
def test_full_scale_reference(amplitude):
    points, signal_bin = 4096, 25
    clock = np.arange(points)
    wave = amplitude * np.sin(2 * np.pi * signal_bin * clock / points)
    power = np.abs(np.fft.rfft(wave * blackmanharris(points, sym=False))) ** 2
    dbfs = datasheet.spectrum_dbfs(power)
    assert dbfs[signal_bin] == pytest.approx(20 * np.log10(amplitude), abs=0.01)


# ---- test-mode frame -------------------------------------------------------

PERIOD = 1.0
STEPS  = 40


def frame_waves(count, start_edge, edges=30, bits=None):
    """clk from t = 0.5 and test high from t = 0, with sout and pass moving 0.05 after rising edges."""
    time = np.arange(int((edges + 2) * STEPS)) * PERIOD / STEPS
    phase = (time - 0.5) / PERIOD
    clock = np.where((time >= 0.5) & (phase % 1 < 0.5), 1.8, 0.0)
    word = [1, *(int(bit) for bit in format(count, "09b"))] if bits is None else bits
    sout = np.zeros_like(time)
    for index, bit in enumerate(word):
        edge = 0.5 + (start_edge + index - 1) * PERIOD + 0.05
        sout[(time >= edge) & (time < edge + PERIOD)] = 1.8 * bit
    passed = np.where(time >= 0.5 + (start_edge + 8) * PERIOD + 0.05, 1.8, 0.0)
    return time, clock, sout, passed


@pytest.mark.parametrize("count", [192, 1, 256])
def test_frame_known_answer(count):
    frame = datasheet.decode_frame(*frame_waves(count, start_edge=5), threshold=0.9)
    assert frame == datasheet.Frame(count=count, start_edge=5, pass_edge=14)


def test_frame_without_start_bit_fails():
    time, clock, _, passed = frame_waves(192, start_edge=5)
    with pytest.raises(MeasurementError, match="sout never rises"):
        datasheet.decode_frame(time, clock, np.zeros_like(time), passed, 0.9)


def test_frame_cut_short_fails():
    time, clock, sout, passed = frame_waves(192, start_edge=5, edges=12)
    with pytest.raises(MeasurementError, match="past the end"):
        datasheet.decode_frame(time, clock, sout, passed, 0.9)


# ---- test level from the deck ------------------------------------------------

DECK = """hensd whole modulator
.param test_level    = 1.8
btest   testsrc 0       v = {test_level} + v(gate) * (v(tv) - {test_level})
"""


@pytest.mark.parametrize("gate, until", [
    ("vgate  gate 0 pwl(0 0 1.4e-04 0 1.40001e-04 1)\n", 1.4e-4),
    ("vgate  gate 0 0\n", float("inf")),
])
def test_test_level_from_deck(tmp_path, gate, until):
    (tmp_path / "modulator.spice").write_text(DECK)
    (tmp_path / "hold.spice").write_text(".param hold_clocks = 0\n" + gate)
    assert datasheet.deck_test(tmp_path) == (1.8, until)


def test_deck_without_test_level_fails(tmp_path):
    (tmp_path / "modulator.spice").write_text(DECK.replace("{test_level} +", "0 +"))
    with pytest.raises(MeasurementError, match="no modulator.spice drives test"):
        datasheet.deck_test(tmp_path)


def test_unreadable_gate_fails(tmp_path):
    (tmp_path / "modulator.spice").write_text(DECK)
    (tmp_path / "hold.spice").write_text("vgate  gate 0 pulse(0 1 1u)\n")
    with pytest.raises(MeasurementError, match="cannot read the gate source"):
        datasheet.deck_test(tmp_path)


# ---- roles of the extracted core's devices --------------------------------

CORE = """* fvf_integrator, extracted by Magic
.subckt fvf_integrator vdd vss x a_drive a_gate vgg vpb y
X0 vss a_gate n1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X1 x3 a_gate m3_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X2 y vss sky130_fd_pr__cap_mim_m3_1 l=22.5 w=22.5
X3 vss a_gate m3_mid vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X4 x a_gate n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X5 y vgg x3 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
X6 a_drive vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
X8 y vpb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
X9 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=20
X10 vss a_gate n2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X11 vss a_gate n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X12 x a_gate n3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=20
X14 x a_gate n1 vss sky130_fd_pr__nfet_01v8_lvt
+ w=1 l=20
X15 a_drive vgg x vss sky130_fd_pr__nfet_01v8_lvt w=8 l=1
Cw0 a_drive a_gate 1e-18
.ends fvf_integrator
"""


def test_core_roles_known_answer():
    roles = datasheet.core_roles(CORE)
    assert roles == {"0": "M2", "1": "M3", "3": "M3", "4": "M2", "5": "MC3", "6": "IB", "8": "M7",
                     "9": "dummies", "10": "M2", "11": "M2", "12": "M2", "14": "M2", "15": "M1"}


def test_core_groups_by_role():
    roles = datasheet.core_roles(CORE)
    parts = {"fvf.1": (4.0, 1.0), "fvf.3": (1.0, 2.0), "fvf.8": (3.0, 0.0), "input.rin1": (0.5, 0.0)}
    groups = datasheet.device_groups(parts, roles)
    assert groups == {"M3": (5.0, 3.0), "M7": (3.0, 0.0), "input resistor": (0.5, 0.0)}
    with pytest.raises(MeasurementError, match="fvf.7 is not a device"):
        datasheet.device_groups({"fvf.7": (1.0, 1.0)}, roles)


@pytest.mark.parametrize("change, message", [
    (("X8 y vpb", "X8 a_gate vpb"), "device x8 fits no role"),
    (("X12 x a_gate n3", "X12 x3 a_gate n3"), "4 M2 and 4 M3 devices"),
    ((".subckt fvf_integrator", ".subckt fvf_core"), "no fvf_integrator subcircuit"),
])
def test_core_roles_misfit_fails(change, message):
    with pytest.raises(MeasurementError, match=message):
        datasheet.core_roles(CORE.replace(*change))


# ---- netlist labels ----------------------------------------------------------

def test_netlist_label_names_every_drawn_block_in_a_fixed_order():
    core = "* fvf_integrator, extracted by Magic\n"
    dac = "* iref_dac, extracted by Magic\n"
    stage = "* input_stage, extracted by Magic\n"
    assert datasheet.netlist_label("* cells\n" + core) == "extracted core"
    assert datasheet.netlist_label(stage + core + dac) == "extracted core, input stage, DAC"
    assert datasheet.netlist_label(dac + core + stage) == "extracted core, input stage, DAC"


def test_netlist_label_of_schematics_and_of_an_unknown_block():
    assert datasheet.netlist_label("* cells\n* fvf_integrator\n") == "schematic"
    assert datasheet.netlist_label("* transfer, extracted by Magic\n") == "extracted transfer"
