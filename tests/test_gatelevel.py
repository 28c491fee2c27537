# ----------------------------------------------------------------------------
# test_gatelevel.py   checks of the flow's CDL netlist of the test controller
# ----------------------------------------------------------------------------

import pytest

from hensd import MeasurementError
from hensd import gatelevel, transient

CELLS = ["sky130_fd_sc_hd__and2_1", "sky130_fd_sc_hd__clkbuf_16", "sky130_fd_sc_hd__dfrtp_1",
         "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__tapvpwrvgnd_1"]

# Each garbled case is one of the case files with one change: (file, text, replacement).
GARBLED = {
    "ports_swapped": ("small.cdl", "bit_in clk pass", "clk bit_in pass"),
    "port_missing":  ("small.cdl", "win_lo[8] VSS VDD", "win_lo[8] VDD"),
    "cell_unknown":  ("small.cdl", "pass sky130_fd_sc_hd__inv_1", "pass sky130_fd_sc_hd__inv_4"),
    "node_missing":  ("small.cdl", "_000_ sky130_fd_sc_hd__nor2_1", "sky130_fd_sc_hd__nor2_1"),
    "no_ends":       ("small.cdl", ".ENDS test_controller", ""),
    "not_instance":  ("small.cdl", "X_200_ ", "R_200_ "),
    "other_name":    ("small.cdl", ".SUBCKT test_controller", ".SUBCKT controller"),
    "master_order":  ("masters.cdl", "nor2_1 A B VGND", "nor2_1 B A VGND"),
    "master_absent": ("masters.cdl", ".SUBCKT sky130_fd_sc_hd__inv_1", ".SUBCKT sky130_fd_sc_hd__inv_2"),
}


def case_text(cases, file, garble=None):
    text = (cases / "gatelevel" / file).read_text()
    if garble is None or GARBLED[garble][0] != file:
        return text
    _, old, new = GARBLED[garble]
    if text.count(old) != 1:
        raise AssertionError(f"{file} holds {old!r} {text.count(old)} times, 1 expected")
    return text.replace(old, new)


def check(cases, garble=None):
    return gatelevel.check_netlist(
        case_text(cases, "small.cdl", garble),
        gatelevel.read_subcircuits(case_text(cases, "cells.spice", garble)),
        gatelevel.read_subcircuits(case_text(cases, "masters.cdl", garble)))


def test_known_answer(cases):
    assert check(cases) == CELLS


def test_subcircuit_ports_joined_and_case_folded(cases):
    subcircuits = gatelevel.read_subcircuits(case_text(cases, "cells.spice"))
    assert subcircuits["sky130_fd_sc_hd__and2_1"] == ["A", "B", "VGND", "VNB", "VPB", "VPWR", "X"]
    assert subcircuits["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]


@pytest.mark.parametrize("garble, message", [
    ("ports_swapped", "not bit_in clk pass"),
    ("port_missing",  "not bit_in clk pass"),
    ("cell_unknown",  "sky130_fd_sc_hd__inv_4 of instance X_201_ has no subcircuit"),
    ("node_missing",  "X_200_ of sky130_fd_sc_hd__nor2_1 has 6 nodes, 7 expected"),
    ("no_ends",       "no .ends"),
    ("not_instance",  "not a cell instance"),
    ("other_name",    "found controller"),
    ("master_order",  "pins of sky130_fd_sc_hd__nor2_1 in the flow's CDL masters"),
    ("master_absent", "pins of sky130_fd_sc_hd__inv_1 in the flow's CDL masters"),
])
def test_garbled_netlist_fails(cases, garble, message):
    with pytest.raises(MeasurementError, match=message.replace(".", r"\.")):
        check(cases, garble)


def test_missing_netlist_fails(tmp_path, cases):
    with pytest.raises(MeasurementError, match="is missing"):
        gatelevel.copy_checked(tmp_path / "6_final.cdl", [cases / "gatelevel" / "cells.spice"],
                               tmp_path / "out.spice", cases / "gatelevel" / "masters.cdl")
    assert not (tmp_path / "out.spice").exists()


def test_masters_need_flow_home(tmp_path, cases, monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(MeasurementError, match="FLOW_HOME is not set"):
        gatelevel.copy_checked(cases / "gatelevel" / "small.cdl", [cases / "gatelevel" / "cells.spice"],
                               tmp_path / "out.spice")


def test_command_copies_checked_netlist(tmp_path, cases, capsys, monkeypatch):
    flow_home = tmp_path / "flow"
    (flow_home / gatelevel.MASTERS).parent.mkdir(parents=True)
    (flow_home / gatelevel.MASTERS).write_text(case_text(cases, "masters.cdl"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    output = tmp_path / "test_controller.spice"
    assert gatelevel.main([str(cases / "gatelevel" / "small.cdl"),
                           str(cases / "gatelevel" / "cells.spice"), "-o", str(output)]) == 0
    assert output.read_text() == case_text(cases, "small.cdl")
    assert capsys.readouterr().out.split() == CELLS

    bad = tmp_path / "bad.cdl"
    bad.write_text(case_text(cases, "small.cdl", "cell_unknown"))
    assert gatelevel.main([str(bad), str(cases / "gatelevel" / "cells.spice"), "-o",
                           str(tmp_path / "other.spice")]) == 1
    assert not (tmp_path / "other.spice").exists()


# ---- power bench -----------------------------------------------------------

def power_environment(monkeypatch, tmp_path, cases):
    flow_home = tmp_path / "flow_home"
    (flow_home / gatelevel.MASTERS).parent.mkdir(parents=True)
    (flow_home / gatelevel.MASTERS).write_text(case_text(cases, "masters.cdl"))
    monkeypatch.setenv("FLOW_HOME", str(flow_home))
    kit_netlist = cases / "gatelevel" / "cells.spice"
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(kit_netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")


def test_power_bench_without_flow_netlist_fails(tmp_path, cases, monkeypatch, capsys):
    power_environment(monkeypatch, tmp_path, cases)

    assert transient.main(["power"]) == 1
    assert "6_final.cdl is missing" in capsys.readouterr().err
    assert not (tmp_path / "run" / "modulator.spice").exists()


def test_power_bench_with_unlisted_cell_fails(tmp_path, cases, monkeypatch, capsys):
    power_environment(monkeypatch, tmp_path, cases)
    netlist = tmp_path / gatelevel.FLOW_NETLIST
    netlist.parent.mkdir(parents=True)
    netlist.write_text(case_text(cases, "small.cdl", "cell_unknown"))
    (tmp_path / "run").mkdir()

    assert transient.main(["power"]) == 1
    assert "sky130_fd_sc_hd__inv_4" in capsys.readouterr().err
    assert not (tmp_path / "run" / "modulator.spice").exists()
