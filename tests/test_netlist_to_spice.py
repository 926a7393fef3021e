"""Kit-cell netlist conversion on a netlist written here"""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "netlist_to_spice.py"
spec = importlib.util.spec_from_file_location("netlist_to_spice", SCRIPT)
netlist_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(netlist_to_spice)

PORTS = {"sky130_fd_sc_hd__nand2_1": ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def module(cell_type="sky130_fd_sc_hd__nand2_1", connections=None):
    connections = connections or {"A": [2], "B": ["1"], "Y": [3]}
    return {"modules": {"top": {
        "ports": {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}},
        "cells": {"g": {"type": cell_type, "connections": connections}},
        "netnames": {"a": {"bits": [2]}, "y": {"bits": [3]}},
    }}}


def test_pins_follow_the_kit_order_with_supplies():
    text = netlist_to_spice.convert(module(), "top", PORTS)
    assert ".subckt top a y vdd vss" in text
    assert "x0 a vdd vss vss vdd vdd y sky130_fd_sc_hd__nand2_1" in text


def test_unknown_cell_fails():
    with pytest.raises(SystemExit, match="does not define"):
        netlist_to_spice.convert(module("sky130_fd_sc_hd__nokit_1"), "top", PORTS)


def test_unconnected_pin_fails():
    with pytest.raises(SystemExit, match="unconnected"):
        netlist_to_spice.convert(module(connections={"A": [2], "Y": [3]}), "top", PORTS)


def test_kit_ports_read_from_subckt_lines(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text("* cells\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 a b c d e\n.ends\n")
    assert netlist_to_spice.kit_ports([library]) == {"sky130_fd_sc_hd__inv_1": ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]}


def test_unused_output_gets_its_own_node():
    netlist = module("sky130_fd_sc_hd__conb_1", {"HI": [3]})
    netlist["modules"]["sky130_fd_sc_hd__conb_1"] = {"ports": {"HI": {"direction": "output"},
                                                               "LO": {"direction": "output"}}}
    ports = {"sky130_fd_sc_hd__conb_1": ["HI", "LO", "VGND", "VNB", "VPB", "VPWR"]}
    text = netlist_to_spice.convert(netlist, "top", ports)
    assert "x0 y open0_LO vss vss vdd vdd sky130_fd_sc_hd__conb_1" in text


def test_nets_that_clean_to_one_name_fail():
    netlist = module()
    netlist["modules"]["top"]["netnames"]["a$"] = {"bits": [4]}
    netlist["modules"]["top"]["netnames"]["a_"] = {"bits": [5]}
    with pytest.raises(SystemExit, match="both become"):
        netlist_to_spice.convert(netlist, "top", PORTS)
