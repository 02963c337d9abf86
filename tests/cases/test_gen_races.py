"""Race deck: its sequences, its victims and the deck's own edits."""

import os
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import gen_benches  # noqa: E402
import gen_races  # noqa: E402
import read_check  # noqa: E402


def library_delays():
    """A distinct delay for every output, edge, library and kind, so that each pick can be traced."""
    delays = {}
    for number, signal in enumerate(gen_benches.CONTROL_OUTPUTS):
        for edge in ("rise", "fall"):
            for scale, library in ((1.0, "fast"), (2.0, "typ"), (3.0, "slow")):
                delays[f"{signal}_{edge}_{library}_max_ns"] = scale * (0.2 + 0.001 * number)
                delays[f"{signal}_{edge}_{library}_min_ns"] = scale * (0.1 + 0.001 * number)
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
    text = gen_races.race_deck(cycles, library_delays())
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


# oxide thickness factors (NMOS, PMOS) that the kit's corner sections set
TOXO = {"tt": (1.0, 1.0), "ss": (1.04, 1.04), "ff": (0.96, 0.96), "sf": (1.02, 0.98), "fs": (0.98, 1.02)}


def test_the_kit_sets_the_oxide_factors_that_the_deck_reads():
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
    text = path.read_text()
    for process, (nmos, pmos) in TOXO.items():
        section = re.search(rf"^\.LIB mos_{process}\n(.*?)^\.ENDL mos_{process}$", text, re.MULTILINE | re.DOTALL).group(1)
        found = dict(re.findall(r"^\s*\.param sg13g2_lv_(nmos|pmos)_toxo\s*=\s*(\S+)", section, re.MULTILINE))
        assert (float(found["nmos"]), float(found["pmos"])) == (nmos, pmos)


def evaluate(expression, values):
    """A numparam expression of comparisons, &&, || and right-nested ternaries, in Python."""
    text = expression.replace("&&", " and ").replace("||", " or ")
    choices = [part.split(" ? ") for part in text.split(" : ")]
    for choice in choices[:-1]:
        condition, value = choice
        if eval(condition, {"abs": abs}, values):
            return eval(value, {}, values)
    return eval(choices[-1][0], {}, values)


def picked(text, signal, edge, process, vdd):
    """The delay in ns that the deck's buffer for one output edge takes at a process and supply."""
    values = {"vdd": vdd, "sg13g2_lv_nmos_toxo": TOXO[process][0], "sg13g2_lv_pmos_toxo": TOXO[process][1]}
    for name, expression in re.findall(r"^\.param (control_\w+) = \{(.*)\}$", text, re.MULTILINE):
        values[name] = evaluate(expression, values)
    model = re.search(rf"^\.model delay_{signal} d_buffer\((.*)\)$", text, re.MULTILINE).group(1)
    expression = re.search(rf"{edge}_delay=\{{(.*?)\}}", model).group(1)
    return evaluate(expression.replace("e-9", ""), values)


@pytest.fixture(scope="module")
def library_deck():
    return gen_races.race_deck(gen_races.race_cycles(), library_delays())


def test_ff_hot_takes_the_fast_library_least_address_and_greatest_enable(library_deck):
    delays = library_delays()
    for bit in range(4):
        for edge in ("rise", "fall"):
            assert picked(library_deck, f"a_q{bit}", edge, "ff", 1.32) == pytest.approx(delays[f"a_q{bit}_{edge}_fast_min_ns"])
    for enable in ("wlen", "rwlen", "wen", "len"):
        assert picked(library_deck, enable, "fall", "ff", 1.32) == pytest.approx(delays[f"{enable}_fall_fast_max_ns"])
    assert picked(library_deck, "pre_n", "fall", "ff", 1.32) == pytest.approx(delays["pre_n_fall_fast_min_ns"])
    assert picked(library_deck, "d_q7", "rise", "ff", 1.32) == pytest.approx(delays["d_q7_rise_fast_min_ns"])


def test_each_corner_takes_its_own_library(library_deck):
    delays = library_delays()
    for process, vdd, library in (("tt", 1.2, "typ"), ("ss", 1.08, "slow"), ("sf", 1.08, "slow"), ("fs", 1.08, "slow"),
                                  ("ff", 1.32, "fast")):
        assert picked(library_deck, "a_q0", "fall", process, vdd) == pytest.approx(delays[f"a_q0_fall_{library}_min_ns"])
        assert picked(library_deck, "wlen", "fall", process, vdd) == pytest.approx(delays[f"wlen_fall_{library}_max_ns"])
        assert picked(library_deck, "wlen", "rise", process, vdd) == pytest.approx(delays[f"wlen_rise_{library}_max_ns"])


def test_tt_and_ff_hot_differ_at_a_supply_that_tt_never_sees(library_deck):
    # the supply alone once gave ff_hot the typical library
    delays = library_delays()
    assert picked(library_deck, "wlen", "fall", "ff", 1.32) == pytest.approx(delays["wlen_fall_fast_max_ns"])
    assert picked(library_deck, "wlen", "fall", "tt", 1.2) == pytest.approx(delays["wlen_fall_typ_max_ns"])


def test_low_supply_stretches_the_slow_library_on_both_sides(library_deck):
    delays = library_delays()
    stretch = gen_benches.LOW_SUPPLY_STRETCH
    assert picked(library_deck, "a_q0", "rise", "ss", 0.96) == pytest.approx(round(delays["a_q0_rise_slow_min_ns"] * stretch, 4))
    assert picked(library_deck, "len", "fall", "ss", 0.96) == pytest.approx(round(delays["len_fall_slow_max_ns"] * stretch, 4))


def test_a_condition_without_a_library_is_bounded_on_both_sides(library_deck):
    delays = library_delays()
    for process, vdd in (("ff", 1.08), ("ss", 1.32)):
        assert picked(library_deck, "a_q0", "fall", process, vdd) == pytest.approx(delays["a_q0_fall_fast_min_ns"])
        assert picked(library_deck, "rwlen", "fall", process, vdd) == pytest.approx(delays["rwlen_fall_slow_max_ns"])


def test_deck_prints_the_address_margin_after_each_enable():
    text = gen_races.race_deck(gen_races.race_cycles(), library_delays())
    for name, _, index in gen_races.glitches(gen_races.race_cycles()):
        enable = "wlen_c" if name.startswith("wl") else "rwlen_c"
        assert re.search(rf"^meas tran t_enable_c{index} when v\({enable}\)=\$&half fall=1 ", text, re.MULTILINE)
        assert f'echo "address_margin_c{index}_ns = $&address_margin_c{index}_ns"' in text
