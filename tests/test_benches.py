# ----------------------------------------------------------------------------
# test_benches.py   bench schedules and the noise bench's figures
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from hensd import DC3_PLAN, MeasurementError
from hensd import noise_bench, transient
from hensd.waveform import printed_values

from conftest import ROOT

CASES = "noise_bench"


# ---- transient schedule ----------------------------------------------------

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


def test_plan_params_order_and_flips():
    params = transient.plan_params([0.0], DC3_PLAN._replace(levels=1), 1.8, order=2, flips=(320, 576))
    assert (params["order"], params["order_flip1"], params["order_flip2"]) == (1, 320, 576)
    assert transient.plan_params([0.0], DC3_PLAN._replace(levels=1), 1.8)["order"] == 0


@pytest.mark.parametrize("order, flips", [(0, (0, 0)), (3, (0, 0)), (1, (576, 320)), (1, (-1, 0)),
                                          (1, (320,))])
def test_plan_params_reject_bad_order(order, flips):
    with pytest.raises(MeasurementError, match="order"):
        transient.plan_params([0.0], DC3_PLAN._replace(levels=1), 1.8, order=order, flips=flips)


def test_settling_known_answer():
    # first order at 5/8 until clock 300, then 0, 1 pairs from a burst of
    # zeros: the settled density is 0.5 and the window from 300 + 54, with 15
    # ones of 32, is the first within 0.05 of it
    before = np.tile([1, 1, 0, 1, 0, 1, 1, 0], 38)[:300]
    after = np.array([0] * 56 + [0, 1] * 100)
    bits = np.concatenate([before, after])
    clocks, settled = transient.settling_clocks(bits, 300, 300 + 128, bits.size)
    assert settled == pytest.approx(0.5)
    assert clocks == 54


def test_settling_counts_against_the_later_density():
    # a rise from 0.25 to 0.75: the settled value is the later one, not 0.5
    bits = np.concatenate([np.tile([1, 0, 0, 0], 50), np.tile([1, 1, 1, 0], 100)])
    clocks, settled = transient.settling_clocks(bits, 200, 328, 600)
    assert settled == pytest.approx(0.75)
    assert clocks == 0
    # from clock 100 the first window with 23 ones of 32 starts at clock 198
    clocks, _ = transient.settling_clocks(bits, 100, 328, 600)
    assert clocks == 98


def test_settling_never_fails():
    bits = np.concatenate([np.zeros(300, dtype=int), np.ones(200, dtype=int)])
    with pytest.raises(MeasurementError, match="did not settle"):
        transient.settling_clocks(bits, 0, 300, 500)
    with pytest.raises(MeasurementError, match="start < settled_from"):
        transient.settling_clocks(bits, 300, 200, 500)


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


@pytest.mark.parametrize("seed, sample", [("", False), ("10001", True), ("3", True)])
def test_mismatch_sample_from_seed(seed, sample, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    assert transient.mismatch_sample() is sample


def test_mismatch_sample_without_seed(monkeypatch):
    monkeypatch.delenv("SIGNOFF_SEED", raising=False)
    assert transient.mismatch_sample() is False


@pytest.mark.parametrize("seed", ["x1", "-4", "1.5"])
def test_garbled_seed_fails(seed, monkeypatch):
    monkeypatch.setenv("SIGNOFF_SEED", seed)
    with pytest.raises(MeasurementError, match="SIGNOFF_SEED"):
        transient.mismatch_sample()


@pytest.mark.parametrize("bench", sorted(transient.BENCHES))
def test_every_bench_stops_cleanly_outside_signoff(bench, monkeypatch, capsys):
    # each bench must reach its environment check, not fail on its own wiring
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert transient.main([bench]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err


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
    assert f"worst state: {worst}" in out


def test_device_powers(cases):
    powers = noise_bench.device_powers(cases / CASES / "noise_devices_0")
    assert powers == pytest.approx({"fvf.m3b": 16e-10, "fvf.m7a": 9e-10, "input.rin1": 25e-12})


def test_device_label():
    assert noise_bench.device_label("m.xfvf.xm3b.msky130_fd_pr__nfet_01v8_lvt") == "fvf.m3b"
    assert noise_bench.device_label("r.xinput.xrin1.rbody") == "input.rin1"


def test_device_parts(cases):
    parts = noise_bench.device_parts(cases / CASES / "noise_devices_0")
    assert parts["fvf.m3b"] == pytest.approx((7e-10, 9e-10))
    assert parts["fvf.m7a"] == pytest.approx((9e-10, 0.0))
    assert parts["input.rin1"] == pytest.approx((25e-12, 0.0))


def test_group_parts():
    parts = {"fvf.m3a1": (1.0, 2.0), "fvf.m3b4": (3.0, 4.0), "fvf.m1": (5.0, 0.0),
             "bias.ma": (1.0, 1.0), "bias.mpc1": (2.0, 0.0), "fvf.x17": (1.0, 0.0),
             "top.r3": (1.0, 0.0)}
    assert noise_bench.group_parts(parts) == {
        "M3": (4.0, 6.0), "M1": (5.0, 0.0), "vgg and vcm stack": (1.0, 1.0),
        "other bias": (2.0, 0.0), "core, extracted": (1.0, 0.0), "top.r3": (1.0, 0.0)}


def test_thermal_and_flicker_figures(cases, tmp_path, capsys):
    noise_bench.run(noise_folder(cases, tmp_path))
    out = figures(capsys.readouterr().out)
    assert float(out["thermal_uvrms"]) == pytest.approx(1e6 * np.sqrt(7e-10 + 9e-10 + 25e-12), rel=1e-3)
    assert float(out["flicker_uvrms"]) == pytest.approx(30.0, rel=1e-3)
    assert float(out["leak_per_clock"]) == pytest.approx(390.625e-9 / (180.5e6 * 2.0e-12), rel=1e-3)


@pytest.mark.parametrize("log", [
    "ro_y_mohm = 180\nc_y_pf = 2\nro_y_mohm = 32\nc_y_pf = 2\n",
    "ro_y_mohm = 180\nc_y_pf = 2\nro_y_mohm = 175\nc_y_pf = 0.5\n",
    "ro_y_mohm = 180\nc_y_pf = 2\nro_y_mohm = 175\nc_y_pf = -2\n",
    "ro_y_mohm = 180\nc_y_pf = 2\nro_y_mohm = 175\n",
])
def test_leaky_or_garbled_integrator_fails(cases, tmp_path, log):
    folder = noise_folder(cases, tmp_path)
    (folder / "run.log").write_text(log)
    with pytest.raises(MeasurementError):
        noise_bench.run(folder)


@pytest.mark.parametrize("log", [
    "ro_y_mohm = 180\nc_y_pf = 4\nro_y_mohm = 100\nc_y_pf = 4\n",
    "ro_y_mohm = 100\nc_y_pf = 4\nro_y_mohm = 180\nc_y_pf = 4\n",
])
def test_worst_leak_in_both_orders(cases, tmp_path, capsys, log):
    folder = noise_folder(cases, tmp_path)
    (folder / "run.log").write_text(log)
    noise_bench.run(folder)
    assert float(figures(capsys.readouterr().out)["leak_per_clock"]) == pytest.approx(1 / 1024, rel=1e-3)
