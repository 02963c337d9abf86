"""Figures of the control testbench read from bench logs with known answers."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import control_tb  # noqa: E402


def log(top="control_tb", failures="3", checks="689227", finished=True, extra=""):
    """A bench log in the form that tests/control/control_tb.sv prints."""
    lines = [f"{top}: starting, 4000 random cycles from seed 4099",
             f"{top}: MISMATCH at 54.125 ns in read after write: a_q = 0006, expected 0005",
             f"{top}: checks = {checks}",
             f"{top}: failures = {failures}"]
    if finished:
        lines.append(f"{top}: finished at 21538.5 ns")
    return "\n".join(lines) + "\n" + extra


def test_known_counts():
    assert control_tb.figure(log(failures="3"), "control_tb", "failures", "checks") == 3
    assert control_tb.figure(log(failures="0"), "control_tb", "failures", "checks") == 0
    assert control_tb.figure(log(failures="36541"), "control_tb", "failures", "checks") == 36541


def test_reset_log():
    text = ("control_reset_tb: starting\ncontrol_reset_tb: samples = 306\n"
            "control_reset_tb: unknown_outputs = 2\ncontrol_reset_tb: finished at 77.5 ns\n")
    assert control_tb.figure(text, "control_reset_tb", "unknown_outputs", "samples") == 2


def test_other_bench_lines_are_not_read():
    text = log(top="control_tb", failures="0") + "control_reset_tb: failures = 7\n"
    assert control_tb.figure(text, "control_tb", "failures", "checks") == 0


@pytest.mark.parametrize("text", [
    "",
    log(finished=False),
    log(checks="0"),
    log(failures="-1"),
    log(failures="x"),
    log(failures="1e3"),
    log(extra="control_tb: failures = 0\n"),
    log().replace("control_tb: checks", "control_tb: check"),
    log().replace("control_tb: failures", "control_tb: failure"),
    log(top="control_reset_tb"),
])
def test_garbled_log_fails(text):
    with pytest.raises(control_tb.BenchError):
        control_tb.figure(text, "control_tb", "failures", "checks")


def test_missing_rtl_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    assert control_tb.main([str(tmp_path / "absent.sv"), "--out", str(tmp_path / "run")]) == 1
    assert "=" not in capsys.readouterr().out


def test_broken_rtl_fails_to_compile(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(ROOT)
    broken = tmp_path / "thura_control.sv"
    broken.write_text((ROOT / "rtl" / "thura_control.sv").read_text().replace("endmodule", ""))
    assert control_tb.main([str(broken), "--out", str(tmp_path / "run")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "iverilog failed on control_tb" in captured.err
