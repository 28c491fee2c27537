# ----------------------------------------------------------------------------
# test_datasheet.py   run readers of the datasheet generator
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest
from scipy.signal.windows import blackmanharris

from hensd import datasheet
from hensd.errors import MeasurementError

CORNERS = ("tt_1v80_27", "ss_1v62_m20", "ff_1v98_85")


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
