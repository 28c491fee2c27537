# ----------------------------------------------------------------------------
# noise_bench.py   figures of the noise deck, from its files
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

from .errors import MeasurementError
from .noise import integrate_noise, worst_state
from .waveform import printed_values, read_wrdata

STATES     = ("0", "1")
STATE_NAME = {"0": "dac_into_x", "1": "dac_into_dump"}
RO_MIN_MOHM = 100.0
SHARE_SHOWN = 0.005

DEVICE_LINE = re.compile(r"^inoise_total[._]([\w.#]+)\s*=\s*(\S+)$")
NOISE_PARTS = re.compile(r"([._](1overf|thermal|id|rd|rs|rg|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb))$")


def device_powers(path):
    """Input-referred noise power of each device, from ngspice's print all of noise totals."""
    powers = {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if NOISE_PARTS.search(name):
            continue
        label = device_label(name)
        powers[label] = powers.get(label, 0.0) + float(value) ** 2
    if not powers:
        raise MeasurementError(f"{path}: no device noise totals")
    return powers


def device_label(name):
    """m.xfvf.xm3b.msky130_fd_pr__nfet_01v8_lvt -> fvf.m3b, r.xinput.xrin1.rbody -> input.rin1"""
    parts = name.split(".")[1:-1]
    if not parts:
        raise MeasurementError(f"cannot name the device of noise total {name!r}")
    return ".".join(part[1:] if part.startswith("x") else part for part in parts)


def run(folder):
    folder = Path(folder)
    log = (folder / "run.log").read_text()

    ro = printed_values(log).get("ro_y_mohm", [])
    if len(ro) != len(STATES):
        raise MeasurementError(f"expected {len(STATES)} ro_y_mohm lines in run.log, found {len(ro)}")
    if min(ro) < RO_MIN_MOHM:
        raise MeasurementError(
            f"integrator output resistance {min(ro):.1f} MOhm is under {RO_MIN_MOHM:g}, "
            "so M3 or M7 is out of saturation and the estimate does not hold")

    integrated = {}
    shares = {}
    for state in STATES:
        spectrum = read_wrdata(folder / f"noise_spectrum_{state}", ["inoise_spectrum"])
        integrated[STATE_NAME[state]] = integrate_noise(spectrum["frequency"], spectrum["inoise_spectrum"])
        powers = device_powers(folder / f"noise_devices_{state}")
        total = sum(powers.values())
        shares[STATE_NAME[state]] = sorted(((power / total, name) for name, power in powers.items()),
                                           reverse=True)

    worst, value = worst_state(integrated)
    for state, vrms in integrated.items():
        print(f"{state}: {1e6 * vrms:.2f} uVrms input-referred, .noise estimate")
        for share, name in shares[state]:
            if share >= SHARE_SHOWN:
                print(f"  {name:<14} {100 * share:5.1f} % of input noise power, 10 Hz to 10 kHz")
    print(f"worst state: {worst}")
    print(f"vin_uvrms = {1e6 * value:.4g}")
    print(f"ro_y_mohm_min = {min(ro):.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.noise_bench")
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    if not args.folder:
        print("noise_bench: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 1
    try:
        run(args.folder)
    except (MeasurementError, OSError, ValueError) as error:
        print(f"noise_bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
