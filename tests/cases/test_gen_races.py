"""Race deck: its sequences, its victims and the deck's own edits."""

import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import gen_benches  # noqa: E402
import gen_races  # noqa: E402
import read_check  # noqa: E402


def fake_delays():
    delays = {}
    for signal in gen_benches.CONTROL_OUTPUTS:
        for edge in ("rise", "fall"):
            delays[f"{signal}_{edge}_slow_max_ns"] = 0.3 if edge == "rise" else 0.2
            delays[f"{signal}_{edge}_typ_max_ns"] = 0.15
    return delays


def stored(cycles, index):
    """Contents of every written row just before cycle index."""
    memory = {}
    for cycle in cycles[:index]:
        if cycle["rst_n"] and cycle["men"] and cycle["we"]:
            memory[cycle["a"]] = cycle["d"]
    return memory


def test_every_race_has_a_victim_that_shows_in_every_bit():
    cycles = gen_races.race_cycles()
    kinds = set()
    for index, cycle in enumerate(cycles[:-1]):
        following = cycles[index + 1]
        if not cycle["rst_n"] or following["a"] == cycle["a"] or not (cycle["we"] or cycle["re"]):
            continue
        victim = stored(cycles, index + 1).get(following["a"])
        if cycle["we"] and victim is not None:
            # a late WL writes d into the next row, which must hold the inverse and be read later
            assert victim == cycle["d"] ^ 0xFFFF
            assert any(later["re"] and later["a"] == following["a"] for later in cycles[index + 1:])
            kinds.add("write")
        if cycle["re"]:
            # a late RWL reads the next row in place of this one, which must differ in every bit
            assert victim == stored(cycles, index)[cycle["a"]] ^ 0xFFFF
            kinds.add("read")
    assert kinds == {"write", "read"}


def test_a_read_of_ones_follows_a_read_of_zeros():
    # Q powers up high, so only a read of ones after a read of zeros moves every bit of Q
    cycles = gen_races.race_cycles()
    values = [stored(cycles, index)[cycle["a"]] for index, cycle in enumerate(cycles) if cycle["re"]]
    assert values[0] == 0x0000
    assert 0xFFFF in values[1:]


def test_plan_reads_what_was_written():
    cycles = gen_races.race_cycles()
    edges, _, _ = gen_benches.timeline(cycles)
    rows = gen_benches.plan(cycles, edges)
    assert [(row["word"], row["expected"]) for row in rows] == [(0, "0000"), (15, "ffff")]
    for row in rows:
        assert any(values[row["word"]] == int(row["expected"], 16) for values in read_check.PATTERNS.values())


def test_deck_watches_the_next_rows_and_stops_after_the_last_sample():
    cycles = gen_races.race_cycles()
    edges, _, _ = gen_benches.timeline(cycles)
    text = gen_races.race_deck(cycles, fake_delays())
    saved = re.search(r"^\.save (.*)$", text, re.MULTILINE).group(1).split()
    for node in ("v(xcore.wl15)", "v(xcore.rwl15)", "v(xcore.len)", "v(xcore.pre_n)", "v(rwlen_c)", "v(q15)"):
        assert node in saved
    stop = float(re.search(r"^\.tran 1n (\S+)n 0 10n$", text, re.MULTILINE).group(1))
    assert stop == pytest.approx(edges[-1] + gen_benches.EDGE)
    assert stop > edges[-1] - gen_benches.SAMPLE_LEAD
    assert "Written by scripts/gen_races.py" in text
    assert len(re.findall(r"^Adelay_\S+ ", text, re.MULTILINE)) == len(gen_benches.CONTROL_OUTPUTS)

    # the WL 0 glitch window opens at the falling edge of the first write of row 15
    write_ones = next(index for index, cycle in enumerate(cycles) if cycle["we"] and cycle["a"] == 15)
    fall = edges[write_ones] + gen_benches.HIGH
    assert f"meas tran peak_wl0_c{write_ones} max v(xcore.wl0) from={fall:.3f}n" in text


def test_clock_high_time_moves_the_falling_edge():
    text = gen_benches.clock_pwl([10.0], high=2.25)
    assert "12.200n {vdd} 12.300n 0" in text
    assert "12.450n" not in text
    assert "12.450n {vdd} 12.550n 0" in gen_benches.clock_pwl([10.0])


def test_missing_routed_delays_stop_the_generator(tmp_path):
    with pytest.raises(SystemExit, match="run make control-flow"):
        gen_benches.routed_delays(tmp_path / "none.txt")
    with pytest.raises(SystemExit, match="no routed delay"):
        gen_races.race_deck(gen_races.race_cycles(), {"wlen_rise_slow_max_ns": 0.2})
