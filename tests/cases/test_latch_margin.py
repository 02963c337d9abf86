"""Output latch margin on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import latch_margin  # noqa: E402
from read_check import CheckError  # noqa: E402

VDD = 1.08
STEP = 10e-12
LEN_RISE = 0.3e-9
LEN_FALL = 2.7e-9


def ramp(times, start, begin, end, rise=40e-12):
    share = np.clip((times - start) / rise, 0, 1)
    return begin + (end - begin) * share * (times >= start)


def wave_file(tmp_path, reads, arrivals, with_len=True, len_fall=LEN_FALL):
    """Reads of (edge, previous, value); Q of each changing bit reaches half supply arrivals[bit] after the edge."""
    end = reads[-1][0] + 5e-9
    times = np.arange(0, end + STEP, STEP)
    columns = {"v(vdd)": np.full_like(times, VDD)}
    if with_len:
        columns["v(xcore.len)"] = np.zeros_like(times)
    for bit in range(16):
        columns[f"v(q{bit})"] = np.full_like(times, VDD * ((reads[0][1] >> bit) & 1))
    for edge, previous, value in reads:
        if with_len:
            columns["v(xcore.len)"] += ramp(times, edge + LEN_RISE, 0, VDD) - ramp(times, edge + len_fall, 0, VDD)
        for bit in range(16):
            old, new = VDD * ((previous >> bit) & 1), VDD * ((value >> bit) & 1)
            if arrivals[bit] is None:
                new = old
            else:
                moved = ramp(times, edge + arrivals[bit] - 20e-12, old, new)
                mask = times >= edge
                columns[f"v(q{bit})"][mask] = moved[mask]
    path = tmp_path / "wave.txt"
    data = np.column_stack([times] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for row in data:
            handle.write(" ".join(f"{number:.6e}" for number in row) + "\n")
    return path


def plan_file(tmp_path, reads):
    path = tmp_path / "plan.csv"
    lines = ["cycle,word,expected,edge_ns,sample_ns"]
    for index, (edge, _previous, value) in enumerate(reads):
        lines.append(f"{index + 3},0,{value:04x},{edge * 1e9:.3f},{(edge + 5e-9 - 50e-12) * 1e9:.3f}")
    path.write_text("\n".join(lines) + "\n")
    return path


READS = [(10e-9, 0x0000, 0xFFFF), (15e-9, 0xFFFF, 0xFF00)]
ARRIVALS = [1.0e-9 + 0.05e-9 * bit for bit in range(16)]


def test_slowest_bit_sets_the_margin(tmp_path):
    wave = latch_margin.load_wave(wave_file(tmp_path, READS, ARRIVALS))
    margin, cycle, bit = min(latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, READS))))
    assert margin == pytest.approx(LEN_FALL + 20e-12 - ARRIVALS[15], abs=15e-12)
    assert bit == 15 and cycle == 3


def test_unchanged_bits_are_left_out(tmp_path):
    reads = [(10e-9, 0x0000, 0x00FF)]
    wave = latch_margin.load_wave(wave_file(tmp_path, reads, ARRIVALS))
    margins = latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, reads)))
    assert sorted(bit for _, _, bit in margins) == list(range(8))


def test_q_after_len_gives_a_negative_margin(tmp_path):
    arrivals = list(ARRIVALS)
    arrivals[4] = 3.2e-9
    wave = latch_margin.load_wave(wave_file(tmp_path, READS, arrivals))
    margin, _, bit = min(latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, READS))))
    assert bit == 4 and margin == pytest.approx(LEN_FALL + 20e-12 - 3.2e-9, abs=15e-12)


def test_bit_that_never_moves_fails(tmp_path):
    arrivals = list(ARRIVALS)
    arrivals[7] = None
    wave = latch_margin.load_wave(wave_file(tmp_path, READS, arrivals))
    with pytest.raises(CheckError, match="Q7 never"):
        latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, READS)))


def test_missing_len_fails(tmp_path):
    wave = latch_margin.load_wave(wave_file(tmp_path, READS, ARRIVALS, with_len=False))
    with pytest.raises(CheckError, match="no column v\\(xcore.len\\)"):
        latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, READS)))


def test_len_that_never_falls_fails(tmp_path):
    wave = latch_margin.load_wave(wave_file(tmp_path, READS, ARRIVALS, len_fall=6e-9))
    with pytest.raises(CheckError, match="len never falls"):
        latch_margin.latch_margins(wave, latch_margin.load_plan(plan_file(tmp_path, READS)))


def test_main_prints_the_margin(tmp_path, capsys):
    assert latch_margin.main([str(plan_file(tmp_path, READS)), str(wave_file(tmp_path, READS, ARRIVALS))]) == 0
    line = [text for text in capsys.readouterr().out.splitlines() if text.startswith("latch_margin_ns")]
    assert line and float(line[0].split("=")[1]) == pytest.approx((LEN_FALL + 20e-12 - ARRIVALS[15]) * 1e9, abs=0.015)


def test_garbled_or_missing_wave_fails(tmp_path):
    plan = str(plan_file(tmp_path, READS))
    assert latch_margin.main([plan, str(tmp_path / "none.txt")]) == 1
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(vdd)\n0 1.08\n1e-9 x\n")
    assert latch_margin.main([plan, str(garbled)]) == 1
