"""March deck generator: the short-step breakpoints and the probes that the read check needs."""

import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "scripts"))
import gen_benches  # noqa: E402
import read_check  # noqa: E402


def breakpoints(text):
    """Times in seconds of a read-step PWL, without the breakpoint's delay."""
    return [float(value) for value in re.findall(r"\{([0-9.e+-]+)\+qbreak\}", text)]


def test_every_read_gets_its_breakpoint():
    cycles = gen_benches.march_cycles()
    edges, _, _ = gen_benches.timeline(cycles)
    times = breakpoints(gen_benches.read_steps_pwl(cycles, edges))
    reads = [edges[index] * 1e-9 for index, cycle in enumerate(cycles) if cycle["re"] and not cycle["we"]]
    assert len(reads) == 48
    assert times == pytest.approx(reads, abs=1e-15)


def window_start(text, supply):
    """Value of the nested 'vdd < limit ? start : ...' expression at one supply."""
    branches = re.findall(r"vdd < ([0-9.]+) \? ([0-9.e+-]+) :", text)
    last = re.findall(r": ([0-9.e+-]+)\)+\}$", text)
    assert branches and len(last) == 1, text
    for limit, start in branches:
        if supply < float(limit):
            return float(start)
    return float(last[0])


def test_breakpoint_follows_the_supply():
    first, second = gen_benches.read_breakpoint(0), gen_benches.read_breakpoint(1)
    starts = {1.32: (0.75e-9, 0.85e-9), 1.2: (1.05e-9, 1.15e-9), 1.08: (1.45e-9, 1.95e-9), 0.96: (2.65e-9, 2.75e-9)}
    for supply, (early, late) in starts.items():
        assert window_start(first, supply) == pytest.approx(early), supply
        assert window_start(second, supply) == pytest.approx(late), supply


def test_committed_march_writes_every_column_the_read_check_needs():
    deck = (ROOT / "benches" / "march.sp").read_text().replace("\n+ ", " ")
    line = next(line for line in deck.splitlines() if line.startswith("wrdata march_wave.txt"))
    names = line.split()[2:]
    needed = ["v(vdd)", read_check.RWLEN, read_check.LEN_PIN, read_check.LEN] + [f"v(q{bit})" for bit in range(16)]
    needed += [read_check.latch_column(bit) for bit in range(16)] + [read_check.sense_column(bit) for bit in range(16)]
    needed += [f"v(xcore.rwl{row})" for row in range(16)]
    assert sorted(set(needed)) == sorted(names)
    saved = next(line for line in deck.splitlines() if line.startswith(".save"))
    assert all(name in saved.split() for name in names)
    assert "qbreak" in deck and "qfirst" in deck
