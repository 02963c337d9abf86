"""Bit-fail model on synthetic Gaussians with known tails."""

import math
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import bit_fail  # noqa: E402

COUNT = 12


def closed_tail(k):
    """P(x > mean + k sigma) of a Gaussian."""
    return 0.5 * math.erfc(k / math.sqrt(2))


def exact_samples(mean, sigma, count=COUNT):
    """Samples whose mean and sample sigma are exactly the ones asked for."""
    spread = norm.ppf((np.arange(count) + 0.5) / count)
    spread = (spread - spread.mean()) / spread.std(ddof=1)
    return mean + sigma * spread


# tails

@pytest.mark.parametrize("k", [3, 4, 5, 20])
def test_upper_tail_matches_closed_form(k):
    log_p = bit_fail.log_tail_above(0.7 + k * 0.02, 0.7, 0.02)
    assert math.exp(log_p) == pytest.approx(closed_tail(k), rel=1e-6)


@pytest.mark.parametrize("k", [3, 4, 5, 20])
def test_lower_tail_matches_closed_form(k):
    log_p = bit_fail.log_tail_below(0.4 - k * 0.01, 0.4, 0.01)
    assert math.exp(log_p) == pytest.approx(closed_tail(k), rel=1e-6)


def test_tail_far_below_the_smallest_double():
    # Mills ratio with three terms, good to about 1e-7 at 60 sigma
    k = 60.0
    log_mills = -k * k / 2 - math.log(k * math.sqrt(2 * math.pi)) + math.log(1 - 1 / k**2 + 3 / k**4)
    assert bit_fail.log_tail_above(k, 0.0, 1.0) == pytest.approx(log_mills, rel=1e-9)


def test_tails_on_the_wrong_side_are_near_one():
    assert math.exp(bit_fail.log_tail_above(0.7 - 4 * 0.02, 0.7, 0.02)) == pytest.approx(1 - closed_tail(4), rel=1e-9)
    assert math.exp(bit_fail.log_tail_below(0.4 + 4 * 0.01, 0.4, 0.01)) == pytest.approx(1 - closed_tail(4), rel=1e-9)


# combination

@pytest.mark.parametrize("p", [1e-3, 1e-9, 0.2])
def test_macro_of_256_bits(p):
    expected = 1 - (1 - p) ** 256
    assert math.exp(bit_fail.log_any_fails([math.log(p)], copies=256)) == pytest.approx(expected, rel=1e-9)


def test_macro_far_in_the_tail():
    assert bit_fail.log_any_fails([math.log(1e-40)], copies=256) == pytest.approx(math.log(256e-40), rel=1e-12)
    assert bit_fail.log_any_fails([-5000.0], copies=256) == pytest.approx(-5000.0 + math.log(256), rel=1e-12)


def test_known_macro_case():
    # 1 - (1 - 1e-4)^256
    assert math.exp(bit_fail.log_any_fails([math.log(1e-4)], copies=256)) == pytest.approx(0.0252763, rel=1e-5)


def test_mechanisms_combine_as_one_minus_the_passes():
    probabilities = [0.1, 0.02, 1e-5]
    expected = 1 - np.prod([1 - p for p in probabilities])
    assert math.exp(bit_fail.log_any_fails(np.log(probabilities))) == pytest.approx(expected, rel=1e-12)


# worst picks

@pytest.mark.parametrize("order", [("read1", 2.0, "read0", 1.0), ("read0", 1.0, "read1", 2.0)])
def test_worst_in_either_order(order):
    named = {order[0]: order[1], order[2]: order[3]}
    assert bit_fail.worst(named) == ("read1", 2.0)


@pytest.mark.parametrize("slow, fast", [("t_read1_ns", "t_read0_ns"), ("t_read0_ns", "t_read1_ns")])
def test_front_delay_takes_the_slower_read(slow, fast):
    read_nominal = {1.08: {slow: 1.2, fast: 0.7}}
    decoder = {1.08: {"t_rwl_ns": 0.1}, 0.9: {"t_rwl_ns": 0.2}}
    assert bit_fail.front_delay(2.0, read_nominal, decoder, 1.08) == pytest.approx(0.8)
    assert bit_fail.front_delay(2.0, read_nominal, decoder, 0.9) == pytest.approx(1.6)


@pytest.mark.parametrize("first, second", [("sf_cold", "fs_hot"), ("fs_hot", "sf_cold")])
def test_lowest_supply_is_the_worst_corners(first, second):
    lowest = {first: 1.0, second: 1.1}
    assert bit_fail.worst(lowest)[1] == 1.1


def test_read_sigma_between_the_sampled_supplies():
    assert bit_fail.read_sigma(0.02, 0.08, 1.08) == pytest.approx(0.02)
    assert bit_fail.read_sigma(0.02, 0.08, 0.9) == pytest.approx(0.08)
    assert bit_fail.read_sigma(0.02, 0.08, 0.99) == pytest.approx(0.04)
    assert bit_fail.read_sigma(0.02, 0.08, 1.32) == pytest.approx(0.02)


def test_lowest_passing_supply_interpolates_the_last_crossing():
    rows = [{"vdd": 0.9, "log10_p_macro": -2.0}, {"vdd": 1.0, "log10_p_macro": -8.0},
            {"vdd": 1.1, "log10_p_macro": -4.0}, {"vdd": 1.2, "log10_p_macro": -10.0}]
    assert bit_fail.lowest_passing_supply(rows, 1e-6) == pytest.approx(1.1 + 0.1 * 2 / 6)
    assert bit_fail.lowest_passing_supply(rows[:2], 1e-6) == pytest.approx(0.9 + 0.1 * 4 / 6)
    assert bit_fail.lowest_passing_supply([{"vdd": 1.0, "log10_p_macro": -1.0}], 1e-6) is None


# end to end on synthetic runs

HOLD = (0.3, 0.1)
WRITE = (0.7, 0.1)
READ1 = (1.0, 0.25)
READ0 = (0.6, 0.1)
LOW_SIGMA = {"t_decide1_ns": 0.4, "t_decide0_ns": 0.1}
# Q follows the latch decision this much later, in every run
Q_LAG = 0.4
ACCESS = 1.5 + Q_LAG
# len falls this long after the falling edge; unlike the routed figure, so a fixed value would show
LEN_FALL = 0.27


def write_log(path, figures):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{name} = {value}\n" for name, value in figures.items()))


def column_figures(decide1, decide0):
    figures = {name: 0.5 for name in bit_fail.column_spread.FIGURES}
    figures.update(t_decide1_ns=decide1, t_decide0_ns=decide0, t_read1_ns=decide1 + Q_LAG, t_read0_ns=decide0 + Q_LAG)
    return figures


def make_runs(root):
    samples, nominal = root / "signoff", root / "nominal"
    for corner in bit_fail.CORNERS:
        holds, writes = exact_samples(*HOLD), exact_samples(*WRITE)
        reads1, reads0 = exact_samples(*READ1), exact_samples(*READ0)
        for index in range(COUNT):
            write_log(samples / "thura/spec/cell" / f"{corner}_vdd_1.08_sample_{index + 1}/post.log",
                      {"hold_snm": holds[index], "write_wl": writes[index]})
            write_log(samples / "column/spec/column_tb" / f"{corner}_sample_{index + 1}/run.log",
                      column_figures(reads1[index], reads0[index]))
        write_log(samples / "thura/spec/march" / corner / "post.log", {"t_access_ns": ACCESS})

        # spread at 0.9 V: 1.6 times the read of a 1, the same read of a 0
        lows1 = exact_samples(9.0, LOW_SIGMA["t_decide1_ns"])
        lows0 = exact_samples(9.0, LOW_SIGMA["t_decide0_ns"])
        for index in range(COUNT):
            write_log(nominal / "column_low/spec/column_tb" / f"{corner}_vdd_0.9_sample_{index + 1}/run.log",
                      column_figures(lows1[index], lows0[index]))
        for vdd in bit_fail.SUPPLIES:
            # the hold margin's nominal rises 0.5 V a volt, the rest stays put
            write_log(nominal / "cell/spec/cell" / f"{corner}_vdd_{vdd:g}/post.log",
                      {"hold_snm": 0.4 + 0.5 * (vdd - 1.08), "write_wl": 0.6})
            write_log(nominal / "column/spec/column_tb" / f"{corner}_vdd_{vdd:g}/run.log", column_figures(1.0, 0.6))
            write_log(nominal / "decoder/spec/decoder_tb" / f"{corner}_vdd_{vdd:g}/run.log", {"t_rwl_ns": 0.1})
    (root / "routed_delays.txt").write_text(f"len_fall_slow_min_ns = {LEN_FALL}\n")
    return samples, nominal


def expected_bit(vdd):
    hold = closed_tail((HOLD[0] + 0.5 * (vdd - 1.08)) / HOLD[1])
    write = closed_tail((vdd - WRITE[0]) / WRITE[1])
    # the march's access less the column's slower read to Q places RWL
    front = ACCESS - (READ1[0] + Q_LAG)
    share = max(0.0, (1.08 - vdd) / 0.18)
    read1 = closed_tail((bit_fail.CLOCK_HIGH_NS + LEN_FALL - front - READ1[0]) / (READ1[1] * 1.6 ** share))
    read0 = closed_tail((bit_fail.CLOCK_HIGH_NS + LEN_FALL - front - READ0[0]) / READ0[1])
    return 1 - (1 - hold) * (1 - write) * (1 - read1) * (1 - read0)


def test_sweep_matches_closed_form(tmp_path, capsys):
    samples, nominal = make_runs(tmp_path)
    record = tmp_path / "bitfail.toml"
    assert bit_fail.main(["--routed", str(tmp_path / "routed_delays.txt"), "--samples", str(samples), "--nominal", str(nominal), "--out", str(record),
                          "--name", "synthetic run"]) == 0
    written = tomllib.loads(record.read_text())
    assert written["run"]["name"] == "synthetic run"
    sweep = written["sweep"]
    assert len(sweep) == len(bit_fail.CORNERS) * len(bit_fail.SUPPLIES)
    for row in sweep:
        p_bit = expected_bit(row["vdd"])
        assert 10 ** row["log10_p_bit"] == pytest.approx(p_bit, rel=1e-4)
        assert 10 ** row["log10_p_macro"] == pytest.approx(1 - (1 - p_bit) ** 256, rel=1e-4)
    at_low = next(row for row in sweep if row["vdd"] == 0.9)
    assert at_low["dominant"] == "write"
    assert 10 ** at_low["log10_p_write"] == pytest.approx(closed_tail(2.0), rel=1e-4)
    assert {row["corner"] for row in sweep} == {"ss_cold", "sf_cold", "fs_hot"}
    # the read of a 1 at 1.08 V sits 2.899 - 0.5 - 1.0 ns = 1.399 ns, 5.596 sigma, inside the window
    at_reference = next(row for row in sweep if row["vdd"] == 1.08)
    assert at_reference["read_margin_sigma"] == pytest.approx((2.5 + LEN_FALL - 1.5) / 0.25, rel=1e-5)
    for result in written["result"][:-1]:
        # 1e-6 over 256 bits is 3.906e-9 a bit, 5.773 sigma out
        assert result["sigma_for_target"] == pytest.approx(5.773, abs=2e-3)
        assert result["farthest_sample_sigma"] == pytest.approx(max(exact_samples(0.0, 1.0)), rel=1e-5)
        assert result["sigma_beyond_samples"] == pytest.approx(5.773 - max(exact_samples(0.0, 1.0)), abs=2e-3)
    assert "extrapolated" in capsys.readouterr().out


def break_file(samples, how):
    log = samples / "thura/spec/cell/sf_cold_vdd_1.08_sample_5/post.log"
    if how == "missing file":
        log.unlink()
    elif how == "empty file":
        log.write_text("")
    elif how == "garbled value":
        log.write_text("hold_snm = 0.3x1\nwrite_wl = 0.7\n")
    elif how == "missing figure":
        log.write_text("hold_snm = 0.3\n")
    elif how == "not a number":
        log.write_text("hold_snm = nan\nwrite_wl = 0.7\n")
    elif how == "missing sample":
        for path in log.parent.iterdir():
            path.unlink()
        log.parent.rmdir()
    elif how == "empty column log":
        (samples / "column/spec/column_tb/fs_hot_sample_3/run.log").write_text("")
    elif how == "garbled column log":
        (samples / "column/spec/column_tb/fs_hot_sample_3/run.log").write_text("t_decide1_ns = 1.0.2\n")
    elif how == "missing low sample":
        folder = samples.parent / "nominal/column_low/spec/column_tb/sf_cold_vdd_0.9_sample_7"
        (folder / "run.log").unlink()
        folder.rmdir()
    elif how == "missing march":
        (samples / "thura/spec/march/sf_cold/post.log").unlink()


@pytest.mark.parametrize("how", ["missing file", "empty file", "garbled value", "missing figure", "not a number",
                                 "missing sample", "empty column log", "garbled column log", "missing low sample", "missing march"])
def test_bad_sample_file_fails(tmp_path, capsys, how):
    samples, nominal = make_runs(tmp_path)
    break_file(samples, how)
    record = tmp_path / "bitfail.toml"
    assert bit_fail.main(["--routed", str(tmp_path / "routed_delays.txt"), "--samples", str(samples), "--nominal", str(nominal), "--out", str(record)]) == 1
    assert "bit_fail:" in capsys.readouterr().err
    assert not record.exists()


def test_missing_nominal_run_fails(tmp_path, capsys):
    samples, nominal = make_runs(tmp_path)
    (nominal / "decoder/spec/decoder_tb/fs_hot_vdd_1.2/run.log").unlink()
    assert bit_fail.main(["--routed", str(tmp_path / "routed_delays.txt"), "--samples", str(samples), "--nominal", str(nominal), "--out", str(tmp_path / "r.toml")]) == 1
    assert "no log" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    (tmp_path / "routed_delays.txt").write_text(f"len_fall_slow_min_ns = {LEN_FALL}\n")
    assert bit_fail.main(["--routed", str(tmp_path / "routed_delays.txt"), "--samples", str(tmp_path / "absent"), "--nominal", str(tmp_path),
                          "--out", str(tmp_path / "r.toml")]) == 1
    assert "no cell runs" in capsys.readouterr().err


def test_missing_routed_delays_fail(tmp_path):
    samples, nominal = make_runs(tmp_path)
    (tmp_path / "routed_delays.txt").unlink()
    assert bit_fail.main(["--routed", str(tmp_path / "routed_delays.txt"), "--samples", str(samples),
                          "--nominal", str(nominal), "--out", str(tmp_path / "r.toml")]) == 1
