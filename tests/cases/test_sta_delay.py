"""Clock to rwlen delay read from OpenSTA reports with known answers."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import sta_delay  # noqa: E402

UNITS = """ time {time}
 capacitance 1fF
 resistance 1kohm
 voltage 1v
 current 1uA
 power 1pW
 distance 1um
"""

PATH = """Startpoint: {start} (input port)
Endpoint: {end} (output port)
Path Group: unconstrained
Path Type: {kind}

      Cap      Slew     Delay      Time   Description
-------------------------------------------------------------------------------
                       0.0000    0.0000 {start_edge} input external delay
  83.0293    0.1000    0.0000    0.0000 {start_edge} {start} (in)
             0.1000    0.0000    0.0000 {start_edge} _26_/C (sg13g2_nand3b_1)
   6.4454    0.0843    {first}    {first} v _26_/Y (sg13g2_nand3b_1)
             0.0843    0.0000    {first} v _27_/B (sg13g2_nor2_1)
  10.0000    0.1088    0.1121    {arrival} {end_edge} _27_/Y (sg13g2_nor2_1)
             0.1088    0.0000    {arrival} {end_edge} {end} (out)
                                 {arrival}   data arrival time
-------------------------------------------------------------------------------
(Path is unconstrained)
"""


def report(arrival="0.2327", time="1ns", start="clk", end="rwlen", kind="max", start_edge="^", end_edge="^", paths=1):
    """An OpenSTA report in the form that scripts/sta_control.tcl prints."""
    first = "0.1205"
    body = PATH.format(start=start, end=end, kind=kind, start_edge=start_edge, end_edge=end_edge,
                       first=first, arrival=arrival)
    return UNITS.format(time=time) + body * paths + "\n"


def test_known_delay_in_ns():
    assert sta_delay.delay_ns(report("0.2327")) == pytest.approx(0.2327, rel=1e-6)


def test_picoseconds_are_scaled():
    assert sta_delay.delay_ns(report("356.3", time="1ps")) == pytest.approx(0.3563, rel=1e-6)
    assert sta_delay.delay_ns(report("3.563", time="100ps")) == pytest.approx(0.3563, rel=1e-6)


@pytest.mark.parametrize("arrival", ["0.1586", "0.3563"])
def test_each_library_figure_is_kept_apart(arrival):
    assert sta_delay.delay_ns(report(arrival)) == pytest.approx(float(arrival), rel=1e-6)


@pytest.mark.parametrize("changes", [
    {"end_edge": "v"},
    {"start_edge": "v"},
    {"end": "len"},
    {"start": "men"},
    {"kind": "min"},
])
def test_wrong_path_fails(changes):
    with pytest.raises(sta_delay.ReportError):
        sta_delay.delay_ns(report(**changes))


def test_more_than_one_path_fails():
    with pytest.raises(sta_delay.ReportError):
        sta_delay.delay_ns(report(paths=2))


@pytest.mark.parametrize("text", [
    "",
    UNITS.format(time="1ns") + "No paths found.\n",
    report().replace("data arrival time", "data required time"),
    report(arrival="nan"),
    report(arrival="-0.2327"),
    report(arrival="0.23x7"),
    report().replace(" time 1ns\n", ""),
])
def test_garbled_report_fails(text):
    with pytest.raises(sta_delay.ReportError):
        sta_delay.delay_ns(text)


def test_main_writes_the_figure_line(tmp_path, capsys):
    source = tmp_path / "sta_slow.rpt"
    source.write_text(report("0.3563"))
    target = tmp_path / "sta_slow.txt"
    assert sta_delay.main([str(source), str(target)]) == 0
    assert target.read_text() == "clk_to_rwlen_ns = 0.3563\n"
    assert "clk_to_rwlen_ns = 0.3563" in capsys.readouterr().out


def test_main_fails_on_a_missing_or_garbled_report(tmp_path):
    target = tmp_path / "sta_typ.txt"
    assert sta_delay.main([str(tmp_path / "absent.rpt"), str(target)]) == 1
    garbled = tmp_path / "garbled.rpt"
    garbled.write_text("Error: sg13g2_stdcell_typ_1p20V_25C.lib line 1, syntax error\n")
    assert sta_delay.main([str(garbled), str(target)]) == 1
    assert not target.exists()


def test_pin_load_lines_ahead_of_the_report_are_ignored():
    loads = "".join(f"control_loads: {port} 3.59 fF (slow)\n" for port in ("wlen", "rwlen", "len"))
    assert sta_delay.delay_ns(loads + report("0.3245")) == pytest.approx(0.3245, rel=1e-6)


def test_committed_pin_loads_cover_every_output_at_each_library():
    text = (Path(__file__).resolve().parents[2] / "scripts" / "control_loads.tcl").read_text()
    ports = {"a_q[3]", "a_q[2]", "a_q[1]", "a_q[0]", "d_q", "wlen", "rwlen", "wen", "pre_n", "slp", "len"}
    for library in ("typ", "slow", "fast"):
        match = re.search(rf"^set pin_load_fF\({library}\)\s+\{{(.*)\}}\s*$", text, re.MULTILINE)
        assert match, library
        words = match.group(1).split()
        loads = dict(zip(words[0::2], (float(word) for word in words[1::2])))
        assert set(loads) == ports
        assert all(0 < load < 20 for load in loads.values())
