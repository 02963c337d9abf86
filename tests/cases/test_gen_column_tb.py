"""Column benches: the order of the enables at the end of a read."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import gen_column_tb  # noqa: E402


def falls(wave):
    """Times in ns at which a wave goes from 1 to 0."""
    return [time for (time, level), (_, before) in zip(wave.points[1:], wave.points) if before and not level]


@pytest.mark.parametrize("cycles", [gen_column_tb.CYCLES, gen_column_tb.READ_CYCLES])
def test_precharge_starts_before_the_latch_closes(cycles):
    waves, reads, _ = gen_column_tb.schedule(cycles)
    precharge = falls(waves["pre_n"])[1:]
    latch = falls(waves["len"])
    read_line = falls(waves["rwl0"])
    assert len(latch) == len(reads) == len(precharge)
    for start, close, line in zip(precharge, latch, read_line):
        assert close - start == pytest.approx(gen_column_tb.PRECHARGE_LEAD_NS)
        assert line == pytest.approx(start)


def test_lead_is_the_largest_of_the_core():
    # the race bench gave pre_n 0.16 to 0.543 ns ahead of len at the line drivers
    assert gen_column_tb.PRECHARGE_LEAD_NS >= 0.543


def test_every_read_is_sampled_before_the_precharge_and_once_latched():
    waves, reads, _ = gen_column_tb.schedule()
    precharge = falls(waves["pre_n"])[1:]
    for read, start in zip(reads, precharge):
        assert read["sample"] < start
        assert read["latched"] > start + gen_column_tb.PRECHARGE_LEAD_NS + gen_column_tb.EDGE_NS


def test_len_n_is_the_complement_of_len():
    waves, _, _ = gen_column_tb.schedule()
    text = waves["len"].pwl(invert=True)
    for time in falls(waves["len"]):
        assert f"{time:.3f}n 0 {time + gen_column_tb.EDGE_NS:.3f}n {{vdd}}" in text
