# ----------------------------------------------------------------------------
# test_benches.py   bench schedules and the noise bench's figures
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from hensd import DC3_PLAN, LINEARITY_PLAN, MeasurementError
from hensd import noise_bench, transient
from hensd.waveform import printed_values

from conftest import ROOT

CASES = "noise_bench"


# ---- transient schedule ----------------------------------------------------

def test_level_starts():
    assert transient.level_starts(DC3_PLAN) == [0, 320, 608]
    assert transient.level_starts(LINEARITY_PLAN) == [0, 576, 1120, 1664, 2208]


def test_plan_params_fill_every_slot():
    params = transient.plan_params([-0.1, 0.0, 0.1], DC3_PLAN, 1.62, test=True)
    assert params["test_level"] == 1.62
    assert [params[f"level{slot}"] for slot in range(1, 7)] == [-0.1, 0.0, 0.1, 0.1, 0.1, 0.1]
    assert (params["discard_first"], params["discard_later"], params["counted"]) == (64, 32, 256)


def test_plan_params_reject_wrong_level_count():
    with pytest.raises(MeasurementError, match="levels"):
        transient.plan_params([0.0, 0.1], DC3_PLAN, 1.8)
    with pytest.raises(MeasurementError, match="slots"):
        transient.plan_params([0.0] * 7, DC3_PLAN._replace(levels=7), 1.8)


def test_set_params_in_the_modulator_deck():
    deck = (ROOT / transient.DECK).read_text()
    params = transient.plan_params([-0.14, 0.0, 0.14], DC3_PLAN, 1.98)
    text = transient.set_params(deck, params)
    assert ".param level1        = -0.14\n" in text
    assert ".param level3        = 0.14\n" in text
    assert ".param vdd           = 1.98\n" in text
    assert text.count("\n") == deck.count("\n")


def test_set_params_missing_line_fails():
    with pytest.raises(MeasurementError, match="no .param line for counted"):
        transient.set_params(".param levels = 3\n", {"levels": 3, "counted": 256})


def test_recovery_known_answer():
    # Ones until clock 100, then 1, 0, 1, 0: the window from clock 98 is the
    # first with 17 ones of 32 (0.53), so recovery from clock 50 takes 48.
    high = np.array([1] * 100 + [1, 0] * 50)
    assert transient.recovery_clocks(high, 50) == 48

    # Zeros until clock 60, then 0, 1, 0, 1: the window from clock 58 is the
    # first with 15 ones of 32 (0.47).
    low = np.array([0] * 60 + [0, 1] * 40)
    assert transient.recovery_clocks(low, 0) == 58
    assert transient.recovery_clocks(low, 0, window=16) == 60


def test_recovery_never_fails():
    with pytest.raises(MeasurementError, match="never came back"):
        transient.recovery_clocks(np.ones(200, dtype=int), 10)


def test_printed_values():
    log = ("noise junk\nsupply_uw = 7.25\nibias_v = 0.886\nnot a figure = x1\n"
           "ro_y_mohm = 180\nro_y_mohm = 32\nbias_margin_v = garbled\n")
    assert printed_values(log) == {"supply_uw": [7.25], "ibias_v": [0.886], "ro_y_mohm": [180.0, 32.0]}


def test_missing_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_HEADER"):
        transient.environment()


# ---- noise bench -----------------------------------------------------------

def noise_folder(cases, tmp_path, levels=(300e-9, 400e-9)):
    shutil.copytree(cases / CASES, tmp_path, dirs_exist_ok=True)
    frequency = np.logspace(1, 4, 61)
    for state, level in zip(noise_bench.STATES, levels):
        rows = "".join(f" {f:.8e}  {level:.8e}  {level * 1e3:.8e}\n" for f in frequency)
        (tmp_path / f"noise_spectrum_{state}").write_text(
            " frequency        inoise_spectrum  onoise_spectrum\n" + rows)
    return tmp_path


def figures(text):
    return dict(line.split(" = ") for line in text.splitlines() if " = " in line)


@pytest.mark.parametrize("levels, worst", [((300e-9, 400e-9), "dac_into_dump"),
                                           ((400e-9, 300e-9), "dac_into_x")])
def test_worst_state_in_both_orders(cases, tmp_path, capsys, levels, worst):
    noise_bench.run(noise_folder(cases, tmp_path, levels))
    out = capsys.readouterr().out
    assert f"worst state: {worst}" in out
    assert float(figures(out)["vin_uvrms"]) == pytest.approx(400e-3 * np.sqrt(9980), rel=1e-3)
    assert float(figures(out)["ro_y_mohm_min"]) == pytest.approx(175.0)


def test_device_powers(cases):
    powers = noise_bench.device_powers(cases / CASES / "noise_devices_0")
    assert powers == pytest.approx({"fvf.m3b": 16e-10, "fvf.m7a": 9e-10, "input.rin1": 25e-12})


def test_device_label():
    assert noise_bench.device_label("m.xfvf.xm3b.msky130_fd_pr__nfet_01v8_lvt") == "fvf.m3b"
    assert noise_bench.device_label("r.xinput.xrin1.rbody") == "input.rin1"


def test_low_output_resistance_fails(cases, tmp_path):
    folder = noise_folder(cases, tmp_path)
    (folder / "run.log").write_text("ro_y_mohm = 180\nro_y_mohm = 32\n")
    with pytest.raises(MeasurementError, match="out of saturation"):
        noise_bench.run(folder)


def test_missing_state_fails(cases, tmp_path):
    folder = noise_folder(cases, tmp_path)
    (folder / "noise_spectrum_1").unlink()
    with pytest.raises(FileNotFoundError):
        noise_bench.run(folder)


def test_no_device_totals_fails(cases, tmp_path):
    folder = noise_folder(cases, tmp_path)
    (folder / "noise_devices_0").write_text("onoise_total = 1e-3\n")
    with pytest.raises(MeasurementError, match="no device noise totals"):
        noise_bench.run(folder)
