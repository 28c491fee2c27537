# ----------------------------------------------------------------------------
# test_waveform.py   wrdata reader on ngspice output and garbled files
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from hensd import MeasurementError, read_wrdata


def test_reads_ngspice_transient(ngspice_cases):
    vectors = read_wrdata(ngspice_cases / "clock_bit.txt", ["v(clk)", "v(bit)"])

    assert list(vectors) == ["time", "v(clk)", "v(bit)"]
    assert len(vectors["time"]) == 141
    assert vectors["time"][0] == 0
    assert vectors["time"][-1] == pytest.approx(1269.53125e-9, abs=1e-12)
    assert vectors["v(clk)"].max() == pytest.approx(1.8)
    assert vectors["v(bit)"][0] == 0


def test_reads_ngspice_noise(ngspice_cases):
    vectors = read_wrdata(ngspice_cases / "noise_divider.txt", "onoise_spectrum")

    assert list(vectors)[0] == "frequency"
    assert vectors["frequency"][0] == 10
    assert np.all(np.diff(np.log10(vectors["frequency"])) == pytest.approx(0.2))


def test_missing_file_fails(cases):
    with pytest.raises(FileNotFoundError):
        read_wrdata(cases / "absent.txt")


def test_absent_vector_fails(ngspice_cases):
    with pytest.raises(MeasurementError, match="v\\(out\\)"):
        read_wrdata(ngspice_cases / "clock_bit.txt", ["v(clk)", "v(out)"])


@pytest.mark.parametrize("name, message", [
    ("bad_empty.txt",          "empty"),
    ("bad_names_only.txt",     "0 data rows"),
    ("bad_one_row.txt",        "1 data rows"),
    ("bad_no_names.txt",       "no vector names"),
    ("bad_short_header.txt",   "3 columns, header names 2"),
    ("bad_ragged_row.txt",     ":4: 2 columns"),
    ("bad_repeated_name.txt",  "repeated vector name"),
    ("bad_value.txt",          ":4: not a number"),
    ("bad_nan.txt",            ":4: non-finite"),
    ("bad_time_backwards.txt", ":4: time does not increase"),
    ("bad_time_repeated.txt",  ":4: time does not increase"),
])
def test_garbled_file_fails(cases, name, message):
    with pytest.raises(MeasurementError, match=message):
        read_wrdata(cases / name)
