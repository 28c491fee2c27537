# ----------------------------------------------------------------------------
# gatelevel.py   flow netlist in kit cells to a SPICE subcircuit
# ----------------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from .errors import MeasurementError

# Routed netlist of the flow, from the project's root
FLOW_NETLIST = Path("build/flow/results/sky130hd/test_controller/base/6_final.v")

# Subcircuit ports, supplies first, buses from the most significant bit
CONTROLLER_PORTS = ("vdd", "vss", "clk", "rst_n", "test", "bit_in", "win_lo", "win_hi",
                    "sout", "pass")

SUPPLY_PINS = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
CONSTANTS   = {"1'b0": "vss", "1'h0": "vss", "1'b1": "vdd", "1'h1": "vdd"}

# Fill, tap and decap cells hold no logic, so they are left out.
NO_FUNCTION = re.compile(r"^sky130_(fd|ef)_sc_hd__(fill|decap|tapvpwrvgnd)_\d+$")

TOKEN = re.compile(r"""
      (?P<escaped>\\\S+)
    | (?P<constant>\d*'[bhd][0-9a-fA-FxXzZ_]+)
    | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
    | (?P<number>\d+)
    | (?P<symbol>[()\[\]:;,.={}#])
    """, re.VERBOSE)
SYMBOLS = set("()[]:;,.={}#")


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict = field(default_factory=dict)


@dataclass
class Module:
    name: str
    ports: list
    directions: dict
    widths: dict
    instances: list
    aliases: list


# ---- Verilog ---------------------------------------------------------------

def tokenize(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    tokens = []
    position = 0
    for match in TOKEN.finditer(text):
        gap = text[position:match.start()]
        if gap.strip():
            raise MeasurementError(f"unexpected text in the netlist: {gap.strip()[:40]!r}")
        position = match.end()
        kind = match.lastgroup
        value = match.group(kind)
        tokens.append(value[1:] if kind == "escaped" else value)
    if text[position:].strip():
        raise MeasurementError(f"unexpected text in the netlist: {text[position:].strip()[:40]!r}")
    return tokens


def statements(tokens):
    statement = []
    for token in tokens:
        if token == ";":
            yield statement
            statement = []
        elif token == "endmodule" and not statement:
            yield [token]
        else:
            statement.append(token)
    if statement:
        raise MeasurementError(f"the netlist ends inside a statement: {' '.join(statement[:6])}")


def net_reference(tokens, position):
    """One bit of a net at tokens[position]; returns its name and the next position."""
    token = tokens[position]
    if token in CONSTANTS:
        return CONSTANTS[token], position + 1
    if token in SYMBOLS or token.isdigit() or "'" in token:
        raise MeasurementError(f"not a net: {token!r}")
    if tokens[position + 1:position + 2] == ["["]:
        if tokens[position + 3:position + 4] != ["]"] or not tokens[position + 2].isdigit():
            raise MeasurementError(f"unsupported net select after {token}")
        return f"{token}[{tokens[position + 2]}]", position + 4
    return token, position + 1


def parse_declaration(statement, module):
    direction = statement[0]
    rest = statement[1:]
    width = (None, None)
    if rest[:1] == ["["]:
        if len(rest) < 5 or rest[2] != ":" or rest[4] != "]":
            raise MeasurementError(f"unread range in {direction} {' '.join(rest[:6])}")
        width = (int(rest[1]), int(rest[3]))
        rest = rest[5:]
    names = [token for token in rest if token != ","]
    if not names or len(names) != (len(rest) + 1) // 2:
        raise MeasurementError(f"unread {direction} declaration: {' '.join(statement)}")
    for name in names:
        if direction in ("input", "output", "inout"):
            module.directions[name] = direction
        module.widths[name] = width


def parse_instance(statement):
    cell, name = statement[0], statement[1]
    if statement[2:3] == ["#"]:
        raise MeasurementError(f"parameters on instance {name} of {cell}")
    if statement[2:3] != ["("] or statement[-1] != ")":
        raise MeasurementError(f"unread statement: {' '.join(statement[:8])}")
    instance = Instance(cell, name)
    body = statement[3:-1]
    position = 0
    while position < len(body):
        if body[position] == ",":
            position += 1
            continue
        if body[position] != "." or body[position + 2:position + 3] != ["("]:
            raise MeasurementError(f"instance {name} of {cell}: only named pins are read")
        pin = body[position + 1]
        position += 3
        if body[position] == ")":
            instance.pins[pin] = None
            position += 1
            continue
        if body[position] == "{":
            raise MeasurementError(f"instance {name} of {cell}: concatenation on pin {pin}")
        net, position = net_reference(body, position)
        if body[position:position + 1] != [")"]:
            raise MeasurementError(f"instance {name} of {cell}: unread connection of pin {pin}")
        position += 1
        if pin in instance.pins:
            raise MeasurementError(f"instance {name} of {cell}: pin {pin} twice")
        instance.pins[pin] = net
    return instance


def parse_verilog(text):
    """The single module of a flat structural netlist."""
    module = None
    for statement in statements(tokenize(text)):
        keyword = statement[0]
        if keyword == "module":
            if module is not None:
                raise MeasurementError(f"a second module {statement[1]} in the netlist")
            ports = [token for token in statement[3:-1] if token != ","]
            module = Module(statement[1], ports, {}, {}, [], [])
        elif module is None:
            raise MeasurementError(f"{keyword} outside a module")
        elif keyword == "endmodule":
            return module
        elif keyword in ("input", "output", "inout", "wire"):
            parse_declaration(statement, module)
        elif keyword == "assign":
            left, position = net_reference(statement, 1)
            if statement[position:position + 1] != ["="]:
                raise MeasurementError(f"unread assign: {' '.join(statement)}")
            right, position = net_reference(statement, position + 1)
            if position != len(statement):
                raise MeasurementError(f"unread assign: {' '.join(statement)}")
            module.aliases.append((left, right))
        else:
            module.instances.append(parse_instance(statement))
    raise MeasurementError("the netlist has no endmodule")


# ---- kit cells -------------------------------------------------------------

def read_subcircuits(text):
    """Port order of every .subckt in a SPICE text, by lower-case name."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    subcircuits = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            if len(fields) < 2:
                raise MeasurementError(f"unnamed .subckt: {line!r}")
            ports = [port for port in fields[2:] if "=" not in port]
            subcircuits[fields[1].lower()] = ports
    return subcircuits


# ---- SPICE -----------------------------------------------------------------

class Names:
    """SPICE-safe node names, each Verilog net mapped to exactly one."""

    def __init__(self, reserved=(), lead="n"):
        self.by_net = {}
        self.used = set(reserved)
        self.lead = lead

    def __call__(self, net):
        if net not in self.by_net:
            base = re.sub(r"[^A-Za-z0-9_]", "_", net)
            if not re.match(r"[A-Za-z]", base):
                base = self.lead + base
            name = base
            suffix = 1
            while name.lower() in self.used:
                suffix += 1
                name = f"{base}_{suffix}"
            self.used.add(name.lower())
            self.by_net[net] = name
        return self.by_net[net]


def port_bits(module, port):
    if port not in module.directions:
        raise MeasurementError(f"module {module.name} has no port {port}")
    high, low = module.widths.get(port, (None, None))
    if high is None:
        return [port]
    step = -1 if high >= low else 1
    return [f"{port}[{bit}]" for bit in range(high, low + step, step)]


def resolve_aliases(module):
    """Map each net of an assign onto one representative, a port where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    ports = {bit for port in module.directions for bit in port_bits(module, port)}
    for left, right in module.aliases:
        left, right = find(left), find(right)
        if left == right:
            continue
        if left in ports and right in ports:
            raise MeasurementError(f"ports {left} and {right} are joined by an assign")
        if right in ports or right in SUPPLY_PINS.values():
            parent[left] = right
        else:
            parent[right] = left
    return find


def convert(verilog_text, subcircuits, ports=CONTROLLER_PORTS, name="test_controller"):
    """SPICE text of one .subckt for the netlist, and the kit cells that it uses."""
    module = parse_verilog(verilog_text)
    if module.name != name:
        raise MeasurementError(f"the netlist holds module {module.name}, not {name}")

    signal_ports = [port for port in ports if port not in ("vdd", "vss")]
    unknown = sorted(set(module.directions) - set(signal_ports))
    if unknown:
        raise MeasurementError(f"module ports {', '.join(unknown)} are not in the subcircuit")
    bits = ["vdd", "vss"] + [bit for port in signal_ports for bit in port_bits(module, port)]

    find = resolve_aliases(module)
    names = Names(reserved=("vdd", "vss"))
    names.by_net.update({"vdd": "vdd", "vss": "vss"})
    instance_names = Names(lead="")
    header = [names(bit) for bit in bits]

    # instances
    lines = []
    used = set()
    for instance in module.instances:
        if NO_FUNCTION.match(instance.cell):
            continue
        order = subcircuits.get(instance.cell.lower())
        if order is None:
            raise MeasurementError(f"cell {instance.cell} of instance {instance.name} "
                                   f"has no subcircuit in the kit netlist")
        for pin in instance.pins:
            if pin not in order:
                raise MeasurementError(f"pin {pin} of instance {instance.name} is not a port "
                                       f"of {instance.cell}")
            if pin in SUPPLY_PINS:
                raise MeasurementError(f"supply pin {pin} of instance {instance.name} is in the "
                                       f"netlist; write it without supply pins")
        nodes = []
        for pin in order:
            if pin in SUPPLY_PINS:
                nodes.append(SUPPLY_PINS[pin])
            elif instance.pins.get(pin) is None:
                nodes.append(names(f"{instance.name}.{pin}.open"))
            else:
                nodes.append(names(find(instance.pins[pin])))
        used.add(instance.cell)
        lines.append(f"x{instance_names(instance.name)} {' '.join(nodes)} {instance.cell}")

    if not lines:
        raise MeasurementError(f"module {module.name} holds no kit cell")

    text = [f"* {name}, converted by python3 -m hensd.gatelevel from the flow's netlist",
            "", f".subckt {name} {' '.join(header)}"]
    text += lines
    text += [f".ends {name}", ""]
    return "\n".join(text), sorted(used)


def convert_file(verilog, kit_netlists, output):
    """Write output from the netlist file verilog; returns the kit cells that it uses."""
    verilog = Path(verilog)
    if not verilog.is_file():
        raise MeasurementError(f"{verilog} is missing; run the flow first (make selftest-flow)")
    subcircuits = {}
    for path in kit_netlists:
        subcircuits.update(read_subcircuits(Path(path).read_text()))
    text, used = convert(verilog.read_text(), subcircuits)
    Path(output).write_text(text)
    return used


# ---- command line ----------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hensd.gatelevel")
    parser.add_argument("verilog", help="the flow's netlist (6_final.v)")
    parser.add_argument("spice", nargs="+", help="SPICE files that define the kit cells")
    parser.add_argument("-o", "--output", required=True, help="SPICE file to write")
    args = parser.parse_args(argv)
    try:
        used = convert_file(args.verilog, args.spice, args.output)
    except (MeasurementError, OSError) as error:
        print(f"gatelevel: {error}", file=sys.stderr)
        return 1
    print("\n".join(used))
    return 0


if __name__ == "__main__":
    sys.exit(main())
