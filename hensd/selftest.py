# ----------------------------------------------------------------------------
# selftest.py   Icarus benches of the test controller
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl" / "test_controller.sv"
TB   = ROOT / "tb"

# An input inside the test tap's range, about 175 ones in 256 clocks
FRACTION = 0.37
CLOCKS   = 6000

IVERILOG = "iverilog"
VVP      = "vvp"

# bench top, figure it prints last
BENCHES = [("test_controller_tb",       "failures"),
           ("test_controller_reset_tb", "reset_unknowns")]


# ---- steps -----------------------------------------------------------------

def bitstream_command(path):
    return [sys.executable, "-m", "hensd.model", "bits", "--fraction", str(FRACTION),
            "--clocks", str(CLOCKS), "--out", str(path)]


def run_step(command, log, cwd=ROOT):
    """Run one command with its output in log; a failed or missing tool raises."""
    try:
        result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"{command[0]} cannot run: {error}") from error
    Path(log).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"{Path(command[0]).name} exited with {result.returncode}, see {log}")
    return result.stdout


def read_figure(text, name):
    """The count in the one line "name = N" of a bench's output."""
    lines = [line for line in text.splitlines() if line.split("=")[0].strip() == name]
    if len(lines) != 1:
        raise MeasurementError(f"{len(lines)} lines of {name} in the bench output, expected one")
    match = re.fullmatch(rf"{name} = (\d+)", lines[0].strip())
    if match is None:
        raise MeasurementError(f"unreadable line {lines[0]!r}")
    return int(match.group(1))


def run_bench(top, figure, folder, bits):
    image = folder / f"{top}.vvp"
    run_step([IVERILOG, "-g2012", "-Wall", "-s", top, "-o", str(image), str(RTL), str(TB / f"{top}.sv")],
             folder / f"{top}.compile.log")
    output = run_step([VVP, "-n", str(image), f"+bits={bits}"], folder / f"{top}.log")
    return read_figure(output, figure)


def selftest(folder):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    bits = folder / "bits.txt"
    run_step(bitstream_command(bits), folder / "model.log")
    return {figure: run_bench(top, figure, folder, bits) for top, figure in BENCHES}


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.selftest")
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="work folder (default $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no work folder: give --dir or set SIGNOFF_DIR")

    # Nothing is printed until both benches have given their figure.
    try:
        figures = selftest(args.dir)
    except MeasurementError as error:
        print(f"selftest: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
