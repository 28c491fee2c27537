# ----------------------------------------------------------------------------
# test_benches.py   bench schedules and the noise bench's figures
# ----------------------------------------------------------------------------

import shutil

import numpy as np
import pytest

from hensd import DC3_PLAN, LINEARITY_PLAN, MeasurementError
from hensd import noise_bench, transient
from hensd.waveform import printed_values

CASES = "noise_bench"


# ---- transient schedule ----------------------------------------------------

def test_level_starts():
    assert transient.level_starts(DC3_PLAN) == [0, 320, 608]
    assert transient.level_starts(LINEARITY_PLAN) == [0, 576, 1120, 1664, 2208]


def test_input_steps_land_before_each_level():
    points = [float(value) for value in transient.input_pwl([-0.1, 0.0, 0.1], DC3_PLAN).split()]
    times, levels = points[0::2], points[1::2]
    assert levels == [-0.1, -0.1, 0.0, 0.0, 0.1]
    assert np.all(np.diff(times) > 0)

    # each step ends a quarter period before the level's first clock
    for start, step_end in zip((320, 608), (times[2], times[4])):
        first_clock = transient.CLOCK_START + start * transient.PERIOD
        assert first_clock - step_end == pytest.approx(transient.PERIOD / 4 - 20e-9, abs=1e-12)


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
