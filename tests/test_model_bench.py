# ----------------------------------------------------------------------------
# test_model_bench.py   model parameters from block-run files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd.errors import MeasurementError
from hensd.model_bench import parameters_from_runs


def write_runs(folder, trip_rise=-0.5, trip_fall=1.5, same_sign=None, sweep_1=None, ro_lines=2):
    """Block-run files of an ideal front end: 400 kOhm, 1 uA DAC, a 3:1 mirror."""
    sweep = np.round(np.arange(-0.2, 0.2001, 0.01), 6)
    input_ua = sweep / 0.4
    curves = {"0": -(0.5 + input_ua) / 3, "1": (0.5 - input_ua) / 3}
    for name in ("mirror", "noise", "iref_dac_tran", "comparator_tran"):
        (folder / name).mkdir(parents=True)
    for state, curve in curves.items():
        grid = sweep if state == "0" or sweep_1 is None else sweep_1
        rows = "".join(f"{v:.6e} {i:.6e} {c:.6e}\n" for v, i, c in zip(grid, input_ua, curve))
        (folder / "mirror" / f"mirror_curve_{state}").write_text(
            " v-sweep input_ua integrator_ua\n" + rows)
    (folder / "mirror" / "run.log").write_text(
        "".join(f"ro_y_mohm = {value}\n" for value in (200, 300)[:ro_lines]))

    (folder / "noise" / "run.log").write_text("c_y_pf = 2.0\nc_y_pf = 2.2\n")
    frequency = np.logspace(1, 4, 7)
    for state, density in (("0", 100e-9), ("1", 200e-9)):
        rows = "".join(f"{f:.6e} {density:.6e} 0\n" for f in frequency)
        (folder / "noise" / f"noise_spectrum_{state}").write_text(
            " frequency inoise_spectrum onoise_spectrum\n" + rows)

    same_sign = same_sign or {1: (0.3, -0.1), 4: (0.6, 0.2), 16: (-0.9, -1.1)}
    (folder / "iref_dac_tran" / "run.log").write_text("".join(
        f"same_sign_fc_run{run}_from_dump = {dump}\nsame_sign_fc_run{run}_from_x = {x}\n"
        for run, (dump, x) in same_sign.items()))
    (folder / "comparator_tran" / "run.log").write_text(
        f"trip_rise_mv      = {trip_rise}\ntrip_fall_mv      = {trip_fall}\n")


def test_parameters_of_an_ideal_front_end(tmp_path):
    write_runs(tmp_path)
    params = parameters_from_runs(tmp_path)
    assert params.mirror_slope() == pytest.approx(-1 / 3, rel=1e-4)
    assert params.dac_current() == pytest.approx(1e-6, rel=1e-4)
    assert params.bias_error() == pytest.approx(0.0, abs=1e-12)
    assert params.resistance == pytest.approx(250e6)
    assert params.capacitance == pytest.approx(2.1e-12)
    # means of both run orders 0.1, 0.4 and -1.0 fC into X; a run of n ends
    # one transition of the pair and a run of 16 the other
    expected = [1e-15 * (2 * mean + 1.0) * -1 / 3 for mean in (0.1, 0.4)] + [1e-15 * -1.0 * -1 / 3]
    assert params.transition_charge == pytest.approx(expected, rel=1e-3)
    # trips in vref - y of -0.5 mV rising and +1.5 mV falling
    assert params.offset == pytest.approx(-0.5e-3)
    assert params.hysteresis == pytest.approx(-2e-3)
    assert params.noise_density[0] == pytest.approx(np.sqrt((1e-14 + 4e-14) / 2), rel=1e-4)


def test_a_comparator_that_did_not_trip_fails(tmp_path):
    write_runs(tmp_path, trip_rise=-1000)
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path)


def test_a_missing_figure_fails(tmp_path):
    write_runs(tmp_path, ro_lines=1)
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path)


def test_a_missing_run_length_fails(tmp_path):
    write_runs(tmp_path, same_sign={1: (0.3, -0.1), 4: (0.6, 0.2)})
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path)


def test_states_swept_over_different_inputs_fail(tmp_path):
    write_runs(tmp_path, sweep_1=np.round(np.arange(-0.19, 0.2101, 0.01), 6))
    with pytest.raises(MeasurementError):
        parameters_from_runs(tmp_path)
