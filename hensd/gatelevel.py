# ----------------------------------------------------------------------------
# gatelevel.py   the flow's SPICE netlist of the routed test controller
# ----------------------------------------------------------------------------

# The OpenROAD flow writes the routed design as a CDL subcircuit of kit cells
# (write_cdl, flow/run.sh), which ngspice reads as it is. This module checks
# it before a run: the port order that bench/controller_idle.spice wires, and
# for every cell a subcircuit in the kit netlist with the pins in the order of
# the flow's CDL masters, by which write_cdl orders the nodes.

import argparse
import os
import shutil
import sys
from pathlib import Path

from .errors import MeasurementError

# Routed netlist of the flow, from the project's root
FLOW_NETLIST = Path("build/flow/results/sky130hd/test_controller/base/6_final.cdl")
SUBCIRCUIT   = "test_controller"
MASTERS      = Path("platforms/sky130hd/cdl/sky130hd.cdl")   # under $FLOW_HOME

# Port order of the flow's subcircuit, as bench/controller_idle.spice wires it
CONTROLLER_PORTS = ("bit_in", "clk", "pass", "rst_n", "sout", "test",
                    *(f"win_hi[{bit}]" for bit in range(9)),
                    *(f"win_lo[{bit}]" for bit in range(9)), "VSS", "VDD")


def joined_lines(text):
    """SPICE lines with their + continuations joined, comments left out."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line opens the netlist")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line)
    return lines


def read_subcircuits(text):
    """Port order of every .subckt in a SPICE text, by lower-case name."""
    subcircuits = {}
    for line in joined_lines(text):
        fields = line.split()
        if fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"unnamed .subckt: {line!r}")
            subcircuits[fields[1].lower()] = [port for port in fields[2:] if "=" not in port]
    return subcircuits


def check_netlist(text, subcircuits, masters, ports=CONTROLLER_PORTS, name=SUBCIRCUIT):
    """The kit cells of the flow's subcircuit, once its ports and cells are checked.

    subcircuits and masters give the pins of each cell in the kit netlist and
    in the flow's CDL masters.
    """
    lines = joined_lines(text)
    headers = [line.split() for line in lines if line.split()[0].lower() == ".subckt"]
    if len(headers) != 1 or headers[0][1] != name:
        found = ", ".join(header[1] for header in headers) or "none"
        raise MeasurementError(f"one .subckt {name} expected in the netlist, found {found}")
    if tuple(headers[0][2:]) != tuple(ports):
        raise MeasurementError(f"the ports of {name} are {' '.join(headers[0][2:])}, "
                               f"not {' '.join(ports)} as the deck wires them")
    if lines[-1].split()[0].lower() != ".ends":
        raise MeasurementError(f"the netlist has no .ends after {name}")

    used = set()
    for line in lines[1:-1]:
        fields = line.split()
        if not fields[0].lower().startswith("x"):
            raise MeasurementError(f"not a cell instance: {line.strip()[:60]!r}")
        cell = fields[-1]
        order = subcircuits.get(cell.lower())
        if order is None:
            raise MeasurementError(f"cell {cell} of instance {fields[0]} has no subcircuit in the "
                                   f"kit netlist")
        master = masters.get(cell.lower())
        if master is None or [pin.lower() for pin in master] != [pin.lower() for pin in order]:
            raise MeasurementError(f"the pins of {cell} in the flow's CDL masters "
                                   f"({' '.join(master or ['none'])}) are not those of the kit "
                                   f"netlist ({' '.join(order)})")
        if len(fields) - 2 != len(order):
            raise MeasurementError(f"instance {fields[0]} of {cell} has {len(fields) - 2} nodes, "
                                   f"{len(order)} expected")
        used.add(cell)
    if not used:
        raise MeasurementError(f"{name} holds no kit cell")
    return sorted(used)


def flow_masters():
    if "FLOW_HOME" not in os.environ:
        raise MeasurementError("FLOW_HOME is not set, so the flow's CDL masters cannot be read")
    return Path(os.environ["FLOW_HOME"]) / MASTERS


def copy_checked(netlist, kit_netlists, output, masters=None):
    """Copy the flow's netlist to output once checked; returns the kit cells that it uses."""
    netlist = Path(netlist)
    masters = Path(masters) if masters else flow_masters()
    if not netlist.is_file():
        raise MeasurementError(f"{netlist} is missing; run the flow first (make selftest-flow)")
    if not masters.is_file():
        raise MeasurementError(f"the flow's CDL masters {masters} are missing")
    subcircuits = {}
    for path in kit_netlists:
        subcircuits.update(read_subcircuits(Path(path).read_text()))
    used = check_netlist(netlist.read_text(), subcircuits, read_subcircuits(masters.read_text()))
    shutil.copyfile(netlist, output)
    return used


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.gatelevel")
    parser.add_argument("netlist", help="the flow's netlist (6_final.cdl)")
    parser.add_argument("spice", nargs="+", help="SPICE files that define the kit cells")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    try:
        used = copy_checked(args.netlist, args.spice, args.output)
    except (MeasurementError, OSError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    print("\n".join(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
