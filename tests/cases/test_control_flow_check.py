"""Routing and timing figures of the routed control read from reports with known answers."""

import hashlib
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import control_flow_check as check  # noqa: E402

UNITS = """ time {time}
 capacitance 1pF
 resistance 1kohm
 voltage 1v
 current 1uA
 power 1pW
 distance 1um
"""

PATH = """Startpoint: {start}
Endpoint: {port} (output port clocked by clk)
Path Group: clk
Path Type: {kind}

    Delay      Time   Description
-------------------------------------------------------------
   {launch:.4f}    {launch:.4f}   clock clk ({edge} edge)
   0.0000    {launch:.4f}   clock source latency
   0.0000    {launch:.4f} {mark} clk (in)
   0.1000    {arrival:.4f} {out_mark} {port} (out)
             {arrival:.4f}   data arrival time

   5.0000    5.0000   clock clk (rise edge)
   0.0000    5.0000   output external delay
             5.0000   data required time
-------------------------------------------------------------
             5.0000   data required time
            -{arrival:.4f}   data arrival time
-------------------------------------------------------------
             1.0000   slack (MET)

"""


def path(port, kind, delay, launch_edge="fall", out_edge="fall", start="clk (clock source 'clk')"):
    launch = 2.5 if launch_edge == "fall" else 0.0
    return PATH.format(start=start, port=port, kind=kind, launch=launch, edge=launch_edge,
                       mark="v" if launch_edge == "fall" else "^", arrival=launch + delay,
                       out_mark="v" if out_edge == "fall" else "^")


def report(time="1ns", setup=0.987, hold=0.1109, address=None, enables=None, latch=0.399, precharge=0.409,
           check_setup="", drop=None):
    """An OpenSTA report in the form that scripts/control_sta.tcl prints."""
    address = address or {port: 0.77 for port in check.ADDRESS}
    enables = enables or {"wlen": 0.37, "rwlen": 0.38}
    parts = [UNITS.format(time=time), "control_sta: check_setup\n", check_setup, "control_sta: check_setup done\n"]
    sections = {}
    for port in check.OUTPUTS:
        for edge in ("rise", "fall"):
            for kind in ("max", "min"):
                sections[f"delay {port} {edge} {kind}"] = path(port, kind, 0.5, "rise", edge)
    sections["slack setup"] = f"worst slack max {setup}\n"
    sections["slack hold"] = f"worst slack min {hold}\n"
    for port, delay in address.items():
        sections[f"race {port} min"] = path(port, "min", delay, "fall", "rise", start="a_q_latch (latch)")
    for port, delay in enables.items():
        sections[f"race {port} fall max"] = path(port, "max", delay)
    sections["race len fall max"] = path("len", "max", latch)
    sections["race pre_n fall min"] = path("pre_n", "min", precharge)
    sections["end"] = ""
    for name, body in sections.items():
        if name != drop:
            parts.append(f"control_sta: section {name}\n{body}")
    return "".join(parts)


def test_known_corner_figures():
    figures = check.corner_figures(report())
    assert figures["setup"] == pytest.approx(0.987)
    assert figures["hold"] == pytest.approx(0.1109)
    assert figures["address_margin"] == pytest.approx(0.77 - 0.38)
    assert figures["precharge_race"] == pytest.approx(0.399 - 0.409)
    assert figures["delays"][("wlen", "rise", "max")] == pytest.approx(0.5)


def test_picoseconds_are_scaled():
    text = report(time="1ps", setup=987.0, hold=110.9)
    figures = check.corner_figures(text)
    assert figures["setup"] == pytest.approx(0.987)
    assert figures["hold"] == pytest.approx(0.1109)
    assert figures["delays"][("d_q[3]", "fall", "min")] == pytest.approx(0.0005)


def test_a_late_latch_enable_is_a_positive_race():
    assert check.corner_figures(report(latch=0.43, precharge=0.40))["precharge_race"] == pytest.approx(0.03)


@pytest.mark.parametrize("early", check.ADDRESS)
def test_earliest_address_bit_sets_the_margin(early):
    address = {port: 0.9 for port in check.ADDRESS}
    address[early] = 0.6
    assert check.corner_figures(report(address=address))["address_margin"] == pytest.approx(0.6 - 0.38)


@pytest.mark.parametrize("enables", [{"wlen": 0.45, "rwlen": 0.30}, {"wlen": 0.30, "rwlen": 0.45}])
def test_latest_enable_sets_the_margin(enables):
    assert check.corner_figures(report(enables=enables))["address_margin"] == pytest.approx(0.77 - 0.45)


@pytest.mark.parametrize("text", [
    "",
    report(drop="end"),
    report(drop="slack hold"),
    report(drop="race len fall max"),
    report(drop="delay a_q[2] fall min"),
    report(check_setup="Warning: There are 2 unconstrained endpoints.\n"),
    report() + "Error: thura_control.spef line 12, unknown net.\n",
    report().replace(" time 1ns\n", ""),
    report().replace("worst slack max 0.987", "worst slack max nan"),
    report().replace("worst slack min 0.1109", "worst slack min 0.11x9"),
    report().replace("v len (out)", "^ len (out)"),
    report().replace("Endpoint: pre_n", "Endpoint: len"),
    report().replace("clock clk (fall edge)", "clock clk (middle edge)"),
    report().replace("control_sta: section slack setup\n", "control_sta: section slack setup\n" * 2),
])
def test_garbled_report_fails(text):
    with pytest.raises(check.CheckError):
        check.corner_figures(text)


def test_path_without_its_slack_summary_fails():
    body = path("wlen", "max", 0.37)
    body = body.replace("            -2.8700   data arrival time\n", "")
    with pytest.raises(check.CheckError):
        check.path_delay(body, "wlen", "max", "fall")


def test_min_path_is_not_read_as_max():
    with pytest.raises(check.CheckError):
        check.path_delay(path("wlen", "min", 0.37), "wlen", "max", "fall")


# Routing

DRC = """violation type: Short
	srcs: net12 net40
	bbox = ( 40.32, 43.26 ) - ( 40.5, 43.5 ) on Layer Metal2
violation type: Metal2.b
	srcs: net7
	bbox = ( 10.0, 11.0 ) - ( 10.2, 11.1 ) on Layer Metal2
"""


def log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


def test_known_violations():
    assert check.drc_count(DRC, log(29, 5, 2)) == 2
    assert check.drc_count("", log(45, 29, 0)) == 0


@pytest.mark.parametrize("report_text, log_text", [
    (DRC, log(2, 0)),
    ("", log(0, 3)),
    ("", ""),
    ("", "Number of violations = zero.\n"),
])
def test_violation_counts_that_disagree_or_are_missing_fail(report_text, log_text):
    with pytest.raises(check.CheckError):
        check.drc_count(report_text, log_text)


def def_text(nets, declared=None):
    body = "".join(nets)
    return f"VERSION 5.8 ;\nNETS {declared if declared is not None else len(nets)} ;\n{body}END NETS\nEND DESIGN\n"


ROUTED = ("    - _01_ ( d_q\\[7\\]$_DFFE_PN0P_ D ) ( _33_ X ) + USE SIGNAL\n"
          "      + ROUTED Metal2 ( 59040 73500 ) ( * 74340 )\n"
          "      NEW Metal1 ( 59040 73500 ) Via1_YY ;\n")
OPEN = "    - net7 ( PIN a[1] ) ( input7 A ) + USE SIGNAL ;\n"
SINGLE = "    - net9 ( _40_ Y ) + USE SIGNAL ;\n"


def test_unrouted_nets_are_found():
    assert check.unrouted_nets(def_text([ROUTED, OPEN, SINGLE])) == ["net7"]
    assert check.unrouted_nets(def_text([ROUTED, SINGLE])) == []


@pytest.mark.parametrize("text", [
    "VERSION 5.8 ;\nEND DESIGN\n",
    def_text([ROUTED, OPEN], declared=3),
    def_text([ROUTED, "    net8 ( _40_ Y ) ( _41_ A ) ;\n"]),
])
def test_garbled_def_fails(text):
    with pytest.raises(check.CheckError):
        check.unrouted_nets(text)


# Sources of the routed layout

def test_stamp_of_the_sources(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    source = tmp_path / "thura_control.sv"
    source.write_text("module thura_control; endmodule\n")
    stamp = tmp_path / "routed.sha256"
    stamp.write_text(f"{hashlib.sha256(source.read_bytes()).hexdigest()}  thura_control.sv\n")
    check.check_stamp(stamp)

    source.write_text("module thura_control (input clk); endmodule\n")
    with pytest.raises(check.CheckError):
        check.check_stamp(stamp)
    with pytest.raises(check.CheckError):
        check.check_stamp(tmp_path / "absent.sha256")
    stamp.write_text("not a hash line\n")
    with pytest.raises(check.CheckError):
        check.check_stamp(stamp)


def test_main_fails_without_a_flow(tmp_path, capsys):
    assert check.main(["--flow", str(tmp_path / "none"), "--out", str(tmp_path / "out")]) == 1
    assert "=" not in capsys.readouterr().out
