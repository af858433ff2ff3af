"""Tests of scripts/spice_netlist.py."""

import importlib.util
import json
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "scripts" / "spice_netlist.py"
spec = importlib.util.spec_from_file_location("spice_netlist", SCRIPT)
spice_netlist = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spice_netlist)

# pin order as on the .subckt lines of sky130_fd_sc_hd.spice
KIT = """
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
.subckt sky130_fd_sc_hd__dfrtp_1 CLK D RESET_B VGND VNB VPB VPWR
+ Q
.ends
"""


def netlist(cells):
    return {
        "modules": {
            "pair": {
                "attributes": {"top": "00000000000000000000000000000001"},
                "ports": {
                    "CLK": {"direction": "input", "bits": [2]},
                    "RST_N": {"direction": "input", "bits": [3]},
                    "Q": {"direction": "output", "bits": [4]},
                },
                "cells": cells,
                "netnames": {
                    "CLK": {"hide_name": 0, "bits": [2]},
                    "RST_N": {"hide_name": 0, "bits": [3]},
                    "Q": {"hide_name": 0, "bits": [4]},
                    "state": {"hide_name": 0, "bits": [5]},
                    "$abc$12$new_n7": {"hide_name": 1, "bits": [6]},
                },
            }
        }
    }


TWO_CELLS = {
    "$auto$ff.cc:266:slice$9": {
        "type": "sky130_fd_sc_hd__dfrtp_1",
        "connections": {"Q": [5], "RESET_B": [3], "D": [6], "CLK": [2]},
    },
    "$abc$12$auto$blifparse.cc:396:parse_blif$13": {
        "type": "sky130_fd_sc_hd__inv_1",
        "connections": {"Y": [4], "A": [5]},
    },
}


@pytest.fixture
def kit():
    return spice_netlist.load_kit(KIT)


def test_kit_pin_order(kit):
    print("reading the pin order of two kit cells")
    assert kit["sky130_fd_sc_hd__inv_1"] == ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
    assert kit["sky130_fd_sc_hd__dfrtp_1"] == ["CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q"]


def test_two_cells(kit):
    print("converting a flop and an inverter")
    text = spice_netlist.convert(netlist(TWO_CELLS), kit)
    assert text.splitlines() == [
        ".subckt pair VDD VSS CLK RST_N Q",
        "X1 CLK n6 RST_N VSS VSS VDD VDD state sky130_fd_sc_hd__dfrtp_1",
        "X2 state VSS VSS VDD VDD Q sky130_fd_sc_hd__inv_1",
        ".ends pair",
    ]


def test_port_order(kit):
    print("writing the ports in a given order")
    text = spice_netlist.convert(netlist(TWO_CELLS), kit, order=["Q", "CLK", "RST_N"])
    assert text.splitlines()[0] == ".subckt pair VDD VSS Q CLK RST_N"
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert(netlist(TWO_CELLS), kit, order=["Q", "CLK"])


def test_constants_tie_to_supplies(kit):
    print("tying constant inputs to the supplies")
    cells = json.loads(json.dumps(TWO_CELLS))
    cells["$auto$ff.cc:266:slice$9"]["connections"]["D"] = ["1"]
    text = spice_netlist.convert(netlist(cells), kit)
    assert "X1 CLK VDD RST_N VSS VSS VDD VDD state sky130_fd_sc_hd__dfrtp_1" in text
    cells["$auto$ff.cc:266:slice$9"]["connections"]["D"] = ["x"]
    with pytest.raises(spice_netlist.NetlistError, match="no supply"):
        spice_netlist.convert(netlist(cells), kit)


def test_missing_cell_fails(kit):
    print("rejecting a cell that the library lacks")
    cells = dict(TWO_CELLS)
    cells["$abc$12$extra"] = {"type": "sky130_fd_sc_hd__nand2_1", "connections": {"A": [2], "B": [3], "Y": [6]}}
    with pytest.raises(spice_netlist.NetlistError, match="lacks"):
        spice_netlist.convert(netlist(cells), kit)


def test_unknown_pin_fails(kit):
    print("rejecting a pin that the library cell lacks")
    cells = json.loads(json.dumps(TWO_CELLS))
    cells["$abc$12$auto$blifparse.cc:396:parse_blif$13"]["connections"]["B"] = [3]
    with pytest.raises(spice_netlist.NetlistError, match="not on the library cell"):
        spice_netlist.convert(netlist(cells), kit)


def test_garbled_input_fails(kit, tmp_path, capsys):
    print("rejecting garbled JSON and a JSON without modules")
    library = tmp_path / "kit.spice"
    library.write_text(KIT)
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": {"cells": ')
    output = tmp_path / "out.spice"
    assert spice_netlist.main([str(garbled), str(library), str(output)]) == 1
    assert "not valid JSON" in capsys.readouterr().err
    assert not output.exists()
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert({"creator": "yosys"}, kit)
    with pytest.raises(spice_netlist.NetlistError):
        spice_netlist.convert([1, 2, 3], kit)
