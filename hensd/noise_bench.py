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
SHARE_SHOWN = 0.005

# A leaky first-order loop locks to simple fractions, so Ro C at y must hold
# the leak per clock under 1/500.
PERIOD   = 390.625e-9
LEAK_MAX = 1 / 500

# Device groups of the noise budget, first match wins
GROUPS = (
    ("M3",                re.compile(r"^fvf\.m3")),
    ("M2",                re.compile(r"^fvf\.m2")),
    ("M7",                re.compile(r"^fvf\.m7")),
    ("IB",                re.compile(r"^fvf\.mib")),
    ("M1",                re.compile(r"^fvf\.m1$")),
    ("MC3",               re.compile(r"^fvf\.mc3$")),
    ("core, extracted",   re.compile(r"^fvf\.")),
    ("DAC",               re.compile(r"^dac\.")),
    ("vgg and vcm stack", re.compile(r"^bias\.(ma|mb|mpg)$")),
    ("ibias diode",       re.compile(r"^bias\.mpd")),
    ("other bias",        re.compile(r"^bias\.")),
    ("input resistor",    re.compile(r"^input\.rin")),
    ("input switches",    re.compile(r"^input\.")),
)

DEVICE_LINE = re.compile(r"^inoise_total[._]([\w.#]+)\s*=\s*(\S+)$")
NOISE_PARTS = re.compile(r"([._](1overf|thermal|id|rd|rs|rg|igs|igd|igb|rbpb|rbpd|rbps|rbdb|rbsb))$")


def device_powers(path):
    """Input-referred noise power of each device, from ngspice's print all of noise totals."""
    return {label: thermal + flicker for label, (thermal, flicker) in device_parts(path).items()}


def device_parts(path):
    """Thermal and flicker input-referred noise power of each device.

    Flicker is the 1overf part; every other part of a device (channel,
    gate, body and terminal resistances) counts as thermal.
    """
    totals, flicker = {}, {}
    for line in Path(path).read_text().splitlines():
        match = DEVICE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        part = NOISE_PARTS.search(name)
        if part and part.group(2) == "1overf":
            label = device_label(name[:part.start()])
            flicker[label] = flicker.get(label, 0.0) + float(value) ** 2
        elif not part:
            label = device_label(name)
            totals[label] = totals.get(label, 0.0) + float(value) ** 2
    if not totals:
        raise MeasurementError(f"{path}: no device noise totals")
    unknown = set(flicker) - set(totals)
    if unknown:
        raise MeasurementError(f"{path}: flicker part without a total for {sorted(unknown)[0]}")
    parts = {}
    for label, total in totals.items():
        thermal = total - flicker.get(label, 0.0)
        if thermal < -1e-9 * total:
            raise MeasurementError(f"{path}: flicker of {label} exceeds its total")
        parts[label] = (max(thermal, 0.0), flicker.get(label, 0.0))
    return parts


def group_of(label):
    for group, pattern in GROUPS:
        if pattern.search(label):
            return group
    return label


def group_parts(parts):
    """Thermal and flicker power summed over each device group."""
    groups = {}
    for label, (thermal, flicker) in parts.items():
        group = groups.setdefault(group_of(label), [0.0, 0.0])
        group[0] += thermal
        group[1] += flicker
    return {group: tuple(values) for group, values in groups.items()}


def device_label(name):
    """m.xfvf.xm3b.msky130_fd_pr__nfet_01v8_lvt -> fvf.m3b, r.xinput.xrin1.rbody -> input.rin1"""
    parts = name.split(".")[1:-1]
    if not parts:
        raise MeasurementError(f"cannot name the device of noise total {name!r}")
    return ".".join(part[1:] if part.startswith("x") else part for part in parts)


def run(folder):
    folder = Path(folder)
    log = printed_values((folder / "run.log").read_text())

    ro = log.get("ro_y_mohm", [])
    capacitance = log.get("c_y_pf", [])
    if len(ro) != len(STATES) or len(capacitance) != len(STATES):
        raise MeasurementError(f"expected {len(STATES)} ro_y_mohm and c_y_pf lines in run.log, "
                               f"found {len(ro)} and {len(capacitance)}")
    if min(ro) <= 0 or min(capacitance) <= 0:
        raise MeasurementError("resistance or capacitance at y is not positive")
    leak = max(PERIOD / (1e6 * r * 1e-12 * c) for r, c in zip(ro, capacitance))
    if leak > LEAK_MAX:
        raise MeasurementError(
            f"integrator leak of 1/{1 / leak:.0f} per clock exceeds 1/{1 / LEAK_MAX:.0f}, "
            "so M3 or M7 is out of saturation and the estimate does not hold")

    integrated = {}
    budgets = {}
    for state in STATES:
        spectrum = read_wrdata(folder / f"noise_spectrum_{state}", ["inoise_spectrum"])
        integrated[STATE_NAME[state]] = integrate_noise(spectrum["frequency"], spectrum["inoise_spectrum"])
        budgets[STATE_NAME[state]] = group_parts(device_parts(folder / f"noise_devices_{state}"))

    worst, value = worst_state(integrated)
    for state, vrms in integrated.items():
        total = sum(thermal + flicker for thermal, flicker in budgets[state].values())
        print(f"{state}: {1e6 * vrms:.2f} uVrms input-referred, .noise estimate, 10 Hz to 10 kHz by device:")
        print(f"  {'group':<20} {'thermal':>8} {'flicker':>8} {'share':>7}")
        ranked = sorted(budgets[state].items(), key=lambda item: -sum(item[1]))
        for group, (thermal, flicker) in ranked:
            share = (thermal + flicker) / total
            if share >= SHARE_SHOWN:
                print(f"  {group:<20} {1e6 * thermal ** 0.5:8.1f} {1e6 * flicker ** 0.5:8.1f} {100 * share:6.1f}%")
    print(f"worst state: {worst}")
    print(f"vin_uvrms = {1e6 * value:.4g}")
    thermal = sum(part[0] for part in budgets[worst].values())
    flicker = sum(part[1] for part in budgets[worst].values())
    print(f"thermal_uvrms = {1e6 * thermal ** 0.5:.4g}")
    print(f"flicker_uvrms = {1e6 * flicker ** 0.5:.4g}")
    print(f"ro_y_mohm_min = {min(ro):.4g}")
    print(f"leak_per_clock = {leak:.4g}")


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
