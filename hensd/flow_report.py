# ----------------------------------------------------------------------------
# flow_report.py   slack and violations of the routed test controller
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from .errors import MeasurementError

DESIGN   = "test_controller"
PLATFORM = "sky130hd"
CORNERS  = ("slow", "fast")
SCRIPT   = Path("flow") / "run.sh"

# Worst slack is reported as a huge number when no path is timed.
UNTIMED_NS = 1e6

CORNER_LINE  = re.compile(r"^corner\s+(\S+)\s+setup\s+(\S+)\s+hold\s+(\S+)$")
ANTENNA_LINE = re.compile(r"^antenna nets\s+(\S+)$")
DRC_LINES    = (re.compile(r"^violation type:"), re.compile(r"^\s+srcs:"),
                re.compile(r"^\s+bbox = "))

# Counts printed at the end of the finish report
FINISH_COUNTS = {
    "slew_violations":    re.compile(r"^max slew violation count (\S+)$"),
    "fanout_violations":  re.compile(r"^max fanout violation count (\S+)$"),
    "cap_violations":     re.compile(r"^max cap violation count (\S+)$"),
    "setup_violations":   re.compile(r"^setup violation count (\S+)$"),
    "hold_violations":    re.compile(r"^hold violation count (\S+)$"),
}


# ---- readers ---------------------------------------------------------------

def _count(text, path):
    if not re.fullmatch(r"\d+", text):
        raise MeasurementError(f"{path}: not a count: {text!r}")
    return int(text)


def _slack(text, path):
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"{path}: not a slack: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= UNTIMED_NS:
        raise MeasurementError(f"{path}: slack {text} means no timed path")
    return value


def read_corners(path):
    """Worst setup and hold slack in ns by corner, and the antenna count, from 6_corners.rpt."""
    path = Path(path)
    slacks = {}
    antennas = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        corner = CORNER_LINE.match(line.strip())
        antenna = ANTENNA_LINE.match(line.strip())
        if corner:
            name = corner.group(1)
            if name in slacks:
                raise MeasurementError(f"{path}:{number}: corner {name} twice")
            slacks[name] = (_slack(corner.group(2), path), _slack(corner.group(3), path))
        elif antenna:
            if antennas is not None:
                raise MeasurementError(f"{path}:{number}: antenna count twice")
            antennas = _count(antenna.group(1), path)
        else:
            raise MeasurementError(f"{path}:{number}: unread line: {line.strip()!r}")

    missing = [corner for corner in CORNERS if corner not in slacks]
    if missing:
        raise MeasurementError(f"{path}: no slack for corner {', '.join(missing)}")
    if antennas is None:
        raise MeasurementError(f"{path}: no antenna count")
    return slacks, antennas


def count_drc(path):
    """Violations in the detailed router's DRC report; an empty report holds none."""
    path = Path(path)
    violations = 0
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        if not any(pattern.match(line) for pattern in DRC_LINES):
            raise MeasurementError(f"{path}:{number}: unread line: {line.strip()!r}")
        if DRC_LINES[0].match(line):
            violations += 1
    return violations


def read_finish_counts(path):
    """Slew, fanout, capacitance, setup and hold violation counts from 6_finish.rpt."""
    path = Path(path)
    counts = {}
    for line in path.read_text().splitlines():
        for name, pattern in FINISH_COUNTS.items():
            match = pattern.match(line.strip())
            if match:
                if name in counts:
                    raise MeasurementError(f"{path}: {name.replace('_', ' ')} twice")
                counts[name] = _count(match.group(1), path)
    missing = [name for name in FINISH_COUNTS if name not in counts]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(name.replace('_', ' ') for name in missing)}")
    return counts


# ---- figures ---------------------------------------------------------------

def figures(work):
    """Every figure of one flow run in the folder work, in print order."""
    work = Path(work)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    slacks, antennas = read_corners(reports / "6_corners.rpt")

    result = {}
    for corner in CORNERS:
        result[f"setup_slack_{corner}_ns"], result[f"hold_slack_{corner}_ns"] = slacks[corner]

    counts = {"drc_violations": count_drc(reports / "5_route_drc.rpt"),
              "antenna_violations": antennas}
    counts.update(read_finish_counts(reports / "6_finish.rpt"))
    result.update(counts)

    result["setup_slack_ns"] = min(slacks[corner][0] for corner in CORNERS)
    result["hold_slack_ns"]  = min(slacks[corner][1] for corner in CORNERS)
    result["violations"]     = sum(counts.values())
    return result


def run_flow(work, root):
    """Run the flow script into work, with its output in work/flow.log."""
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    log = work / "flow.log"
    with log.open("w") as stream:
        result = subprocess.run(["bash", str(root / SCRIPT), str(work)], cwd=root,
                                stdout=stream, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise MeasurementError(f"the flow exited with {result.returncode}, see {log}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.flow_report")
    parser.add_argument("work", nargs="?", help="flow folder (default: $SIGNOFF_DIR/flow)")
    parser.add_argument("--run", action="store_true", help="run the flow into the folder first")
    args = parser.parse_args(argv)

    try:
        if args.work:
            work = Path(args.work)
        elif "SIGNOFF_DIR" in os.environ:
            work = Path(os.environ["SIGNOFF_DIR"]) / "flow"
        else:
            raise MeasurementError("no flow folder given and SIGNOFF_DIR is not set")
        if args.run:
            run_flow(work.resolve(), Path.cwd().resolve())
        for name, value in figures(work).items():
            print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    except (MeasurementError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
