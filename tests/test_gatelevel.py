# ----------------------------------------------------------------------------
# test_gatelevel.py   flow netlist to SPICE conversion
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pytest

from hensd import MeasurementError
from hensd import gatelevel, transient

PORTS = ("vdd vss clk rst_n test bit_in win_lo_1_ win_lo_0_ win_hi_1_ win_hi_0_ sout pass")

# SPICE node of each net of small.v; count[0] drives sout through an assign
NODES = {"clk": "clk", "clknet_0_clk": "clknet_0_clk", "test": "test",
         "gate.gated_clk": "gate_gated_clk", "_000_": "n_000_", "count[0]": "sout",
         "rst_n": "rst_n", "win_hi[1]": "win_hi_1_", "win_lo[0]": "win_lo_0_",
         "bit_in": "bit_in", "pass": "pass"}


# Each garbled netlist is small.v with one change: (text, replacement).
GARBLED = {
    "cell":       (" sky130_fd_sc_hd__inv_1 _201_ ", " sky130_fd_sc_hd__inv_4 _201_ "),
    "positional": ("_201_ (.A(bit_in),\n    .Y(pass));", "_201_ (bit_in,\n    pass);"),
    "no_end":     ("endmodule", ""),
    "pin":        ("_200_ (.A(", "_200_ (.C(test),\n    .A("),
    "port":       ("    win_lo);", "    win_lo,\n    scan_in);\n input scan_in;"),
}


def small_netlist(cases, garble=None):
    text = (cases / "gatelevel" / "small.v").read_text()
    if garble is None:
        return text
    old, new = GARBLED[garble]
    if text.count(old) != 1:
        raise AssertionError(f"small.v holds {old!r} {text.count(old)} times, 1 expected")
    return text.replace(old, new)


def small_case(cases, garble=None):
    subcircuits = gatelevel.read_subcircuits((cases / "gatelevel" / "cells.spice").read_text())
    return small_netlist(cases, garble), subcircuits


def test_known_answer(cases):
    text, used = gatelevel.convert(*small_case(cases))
    lines = [line for line in text.splitlines() if line and not line.startswith("*")]

    assert lines == [
        f".subckt test_controller {PORTS}",
        "xclkbuf_0_clk clknet_0_clk vdd vss clk vss vdd sky130_fd_sc_hd__clkbuf_16",
        "x_198_ test clknet_0_clk vss vss vdd vdd gate_gated_clk sky130_fd_sc_hd__and2_1",
        "xcount_0___DFFE_PN0P_ sout rst_n n_000_ gate_gated_clk vss vss vdd vdd "
        "sky130_fd_sc_hd__dfrtp_1",
        "x_200_ n_000_ win_lo_0_ win_hi_1_ vdd vdd vss vss sky130_fd_sc_hd__nor2_1",
        "x_201_ bit_in vss vss vdd vdd pass sky130_fd_sc_hd__inv_1",
        ".ends test_controller",
    ]
    assert used == ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__clkbuf_16",
                    "sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1",
                    "sky130_fd_sc_hd__nor2_1"]


def test_kit_port_order(cases):
    kit = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "sky130A" / "libs.ref" / \
        "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not kit.is_file():
        pytest.fail(f"{kit} is missing, so the kit's port order cannot be read")
    subcircuits = gatelevel.read_subcircuits(kit.read_text())
    text, used = gatelevel.convert((cases / "gatelevel" / "small.v").read_text(), subcircuits)

    supplies = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
    module = gatelevel.parse_verilog((cases / "gatelevel" / "small.v").read_text())
    functional = {instance.name: instance for instance in module.instances
                  if not gatelevel.NO_FUNCTION.match(instance.cell)}
    lines = [line.split() for line in text.splitlines() if line.startswith("x")]
    assert len(lines) == len(functional) == 5
    for fields, instance in zip(lines, functional.values()):
        order = subcircuits[instance.cell]
        assert fields[-1] == instance.cell and len(fields) == len(order) + 2
        for pin, node in zip(order, fields[1:-1]):
            if pin in supplies:
                assert node == supplies[pin]
            else:
                assert node == NODES[instance.pins[pin]]


def test_cell_missing_from_kit_netlist_fails(cases):
    with pytest.raises(MeasurementError, match="sky130_fd_sc_hd__inv_4 of instance _201_"):
        gatelevel.convert(*small_case(cases, "cell"))


@pytest.mark.parametrize("garble, message", [
    ("positional", "only named pins"),
    ("no_end",     "no endmodule"),
    ("pin",        "pin C of instance _200_"),
    ("port",       "scan_in are not in the subcircuit"),
])
def test_garbled_netlist_fails(cases, garble, message):
    with pytest.raises(MeasurementError, match=message):
        gatelevel.convert(*small_case(cases, garble))


def test_missing_netlist_fails(tmp_path, cases):
    with pytest.raises(MeasurementError, match="is missing"):
        gatelevel.convert_file(tmp_path / "6_final.v", [cases / "gatelevel" / "cells.spice"],
                               tmp_path / "out.spice")
    assert not (tmp_path / "out.spice").exists()


def test_command_writes_file(tmp_path, cases, capsys):
    output = tmp_path / "test_controller.spice"
    assert gatelevel.main([str(cases / "gatelevel" / "small.v"),
                           str(cases / "gatelevel" / "cells.spice"), "-o", str(output)]) == 0
    assert output.read_text().startswith("* test_controller, converted by")
    assert "sky130_fd_sc_hd__dfrtp_1" in capsys.readouterr().out.split()
    bad_cell = tmp_path / "bad_cell.v"
    bad_cell.write_text(small_netlist(cases, "cell"))
    assert gatelevel.main([str(bad_cell), str(cases / "gatelevel" / "cells.spice"), "-o", str(output)]) == 1


# ---- power bench -----------------------------------------------------------

def power_environment(monkeypatch, tmp_path, kit_netlist):
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kit_netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_power_bench_without_flow_netlist_fails(tmp_path, cases, monkeypatch, capsys):
    power_environment(monkeypatch, tmp_path, cases / "gatelevel" / "cells.spice")

    assert transient.main(["power"]) == 1
    assert "6_final.v is missing" in capsys.readouterr().err
    assert not (tmp_path / "run" / "modulator.spice").exists()


def test_power_bench_with_unlisted_cell_fails(tmp_path, cases, monkeypatch, capsys):
    power_environment(monkeypatch, tmp_path, cases / "gatelevel" / "cells.spice")
    netlist = tmp_path / gatelevel.FLOW_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(small_netlist(cases, "cell"))
    (tmp_path / "run").mkdir()

    assert transient.main(["power"]) == 1
    assert "sky130_fd_sc_hd__inv_4" in capsys.readouterr().err
    assert not (tmp_path / "run" / "modulator.spice").exists()
