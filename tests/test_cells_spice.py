import copy
import json
import pathlib
import subprocess
import sys

import pytest

import cells_spice

CASES = pathlib.Path(__file__).resolve().parent / "cases"
SCRIPT = CASES.parent.parent / "scripts" / "cells_spice.py"


def design():
    return json.loads((CASES / "cells_netlist.json").read_text())["modules"]["pair"]


def kit():
    return cells_spice.kit_ports((CASES / "kit_cells.spice").read_text())


def test_kit_ports_follow_continuation_lines():
    assert kit()["sky130_fd_sc_hd__conb_1"] == ["VGND", "VNB", "VPB", "VPWR", "HI", "LO"]


def test_a_known_netlist():
    assert cells_spice.subcircuit("pair", design(), kit()) == [
        ".subckt pair CLK D1 D0 Q1 Q0 VDDD VSS",
        "xcell1 VSS VSS VDDD VDDD n7 xcell1_LO_open sky130_fd_sc_hd__conb_1",
        "xlow CLK D0 n7 VSS VSS VDDD VDDD held sky130_fd_sc_hd__dfrtp_1",
        "xhigh CLK D1 n7 VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__dfrtp_1",
        "xcell2 held VSS VSS VDDD VDDD Q0 sky130_fd_sc_hd__buf_2",
        ".ends pair",
    ]


def test_two_ports_on_one_net_fail():
    module = design()
    module["ports"]["q"]["bits"] = [6, 6]
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.subcircuit("pair", module, kit())


@pytest.mark.parametrize("break_it", [
    lambda module: module["ports"]["d"]["bits"].__setitem__(0, "0"),
    lambda module: module["cells"]["low"].__setitem__("type", "sky130_fd_sc_hd__nokit_1"),
    lambda module: module["cells"]["low"]["connections"].pop("D"),
    lambda module: module["cells"]["low"]["connections"].__setitem__("SET_B", [3]),
    lambda module: module["cells"]["high"]["connections"].__setitem__("D", [3, 4]),
])
def test_a_netlist_that_is_not_plain_kit_cells_fails(break_it):
    module = copy.deepcopy(design())
    break_it(module)
    with pytest.raises(cells_spice.NetlistError):
        cells_spice.subcircuit("pair", module, kit())


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"pair": ')
    for netlist in (tmp_path / "absent.json", garbled):
        result = subprocess.run([sys.executable, SCRIPT, netlist, "pair", CASES / "kit_cells.spice", tmp_path / "out.spice"],
                                capture_output=True, text=True)
        assert result.returncode != 0 and not (tmp_path / "out.spice").exists()
