import json

import pytest

from ossicle import netlist

LIBRARY = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__conb_1 VGND VNB VPB VPWR HI LO
.ends
"""


def design(cells, ports=None):
    ports = ports or {"a": {"direction": "input", "bits": [2]}, "y": {"direction": "output", "bits": [3]}}
    return {"modules": {"top": {"ports": ports, "cells": cells, "netnames": {}}}}


def test_inverter_pins_in_library_order():
    text = netlist.to_spice(design({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"A": [2], "Y": [3]}}}),
                            netlist.cell_pins(LIBRARY), "top")
    lines = text.splitlines()
    assert lines[0] == ".subckt top vdd vss a y"
    assert lines[1] == "x0 a vss vss vdd vdd y sky130_fd_sc_hd__inv_1"


def test_tie_cell_spare_output_gets_its_own_net():
    text = netlist.to_spice(design({"t": {"type": "sky130_fd_sc_hd__conb_1", "connections": {"HI": [3]}}}),
                            netlist.cell_pins(LIBRARY), "top")
    assert "x0 vss vss vdd vdd y unused0_lo sky130_fd_sc_hd__conb_1" in text


def test_unknown_cell_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.to_spice(design({"u1": {"type": "sky130_fd_sc_hd__nand9_1", "connections": {}}}),
                         netlist.cell_pins(LIBRARY), "top")


def test_unconnected_input_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.to_spice(design({"u1": {"type": "sky130_fd_sc_hd__inv_1", "connections": {"Y": [3]}}}),
                         netlist.cell_pins(LIBRARY), "top")


def test_garbled_json_fails(tmp_path):
    (tmp_path / "bad.json").write_text("{not json")
    (tmp_path / "lib.spice").write_text(LIBRARY)
    assert netlist.main([str(tmp_path / "bad.json"), str(tmp_path / "lib.spice"), str(tmp_path / "out.spice"), "--top", "top"]) == 1
    assert not (tmp_path / "out.spice").exists()


def test_missing_top_fails(tmp_path):
    (tmp_path / "d.json").write_text(json.dumps(design({})))
    (tmp_path / "lib.spice").write_text(LIBRARY)
    assert netlist.main([str(tmp_path / "d.json"), str(tmp_path / "lib.spice"), str(tmp_path / "out.spice"), "--top", "other"]) == 1
