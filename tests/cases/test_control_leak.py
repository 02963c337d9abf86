"""Tests of the routed control's netlist conversion for the standby current."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import control_leak  # noqa: E402

PORTS = {"sg13g2_inv_1": ["Y", "A", "VDD", "VSS"], "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"]}
NETLIST = """module thura_control (clk, a_q);
 input clk;
 output [3:0] a_q;
 sg13g2_inv_1 _1_ (.A(clk), .Y(\\a_q[0] ));
 sg13g2_nand2_1 _2_ (.B(clk), .A(net5), .Y(net6));
 assign a_q[1] = net6;
endmodule
"""


def test_cells_keep_the_pin_order_of_their_netlists():
    lines = control_leak.instances(NETLIST, PORTS)
    assert lines[0] == "X0 a_q_0_ clk vdd 0 sg13g2_inv_1"
    assert lines[1] == "X1 net6 net5 clk vdd 0 sg13g2_nand2_1"
    assert lines[2] == "Rwire0 a_q_1_ net6 1m"


def test_unknown_cell_fails():
    with pytest.raises(control_leak.LeakError):
        control_leak.instances(NETLIST.replace("sg13g2_inv_1", "sg13g2_inv_9"), PORTS)


def test_missing_module_fails():
    with pytest.raises(control_leak.LeakError):
        control_leak.instances("module other (a);\nendmodule\n", PORTS)


def test_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert control_leak.main(["--netlist", str(tmp_path / "none.v"), "--out", str(tmp_path / "out")]) == 1
