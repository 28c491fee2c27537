# ----------------------------------------------------------------------------
# test_selftest.py   runner of the test controller benches
# ----------------------------------------------------------------------------

import sys

import pytest

from hensd import MeasurementError, selftest

BENCH_OUTPUT = """entry window low edge          count 175  window 175 to 182  pass 1
FAIL window just above        t =   141.407 us  age  -1  pass is 1, expected 0
failures = 3
"""


# ---- figure lines ----------------------------------------------------------

def test_read_figure():
    assert selftest.read_figure(BENCH_OUTPUT, "failures") == 3
    assert selftest.read_figure("reset_unknowns = 0\n", "reset_unknowns") == 0


@pytest.mark.parametrize("text", [
    "",
    "entry window low edge  count 175\n",
    "failures = \n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures=0\n",
    "failures = 0 of 12\n",
    "failures = 0\nfailures = 0\n",
])
def test_read_figure_rejects_missing_or_garbled(text):
    with pytest.raises(MeasurementError):
        selftest.read_figure(text, "failures")


def test_read_figure_wants_its_own_name():
    with pytest.raises(MeasurementError):
        selftest.read_figure("reset_unknowns = 0\n", "failures")


# ---- failed steps ----------------------------------------------------------

def test_failed_command_raises(tmp_path):
    command = [sys.executable, "-c", "print('failures = 0'); raise SystemExit(2)"]
    with pytest.raises(MeasurementError, match="exited with 2"):
        selftest.run_step(command, tmp_path / "step.log")
    assert "failures = 0" in (tmp_path / "step.log").read_text()


def test_failed_model_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(selftest, "bitstream_command",
                        lambda path: [sys.executable, "-c", "raise SystemExit(1)"])
    assert selftest.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_missing_simulator_prints_nothing(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(selftest, "bitstream_command",
                        lambda path: [sys.executable, "-c", f"open({str(path)!r}, 'w').write('1\\n')"])
    monkeypatch.setattr(selftest, "IVERILOG", "iverilog-not-installed")
    assert selftest.main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_work_folder_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(SystemExit):
        selftest.main([])


# ---- whole run -------------------------------------------------------------

def test_benches_pass_on_the_controller(tmp_path):
    assert selftest.selftest(tmp_path) == {"failures": 0, "reset_unknowns": 0}
    assert len((tmp_path / "bits.txt").read_text().split()) == selftest.CLOCKS
