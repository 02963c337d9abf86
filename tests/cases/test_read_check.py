"""Read check of the march and leak benches on waveforms with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import read_check  # noqa: E402

VDD = 1.2
STEP = 10e-12


def ramp(times, start, begin, end, rise=50e-12):
    """A level that moves from begin to end, starting at start, over rise."""
    share = np.clip((times - start) / rise, 0, 1)
    return begin + (end - begin) * share * (times >= start)


def wave_file(tmp_path, reads, delays, stale=(), skip_rwlen=()):
    """Write a wrdata file for reads of (edge, previous, value) with Q arriving delays[bit] after rwlen."""
    end = reads[-1][0] + 5e-9
    times = np.arange(0, end + STEP, STEP)
    columns = {"v(vdd)": np.full_like(times, VDD), "v(rwlen_c)": np.zeros_like(times)}
    for bit in range(16):
        columns[f"v(q{bit})"] = np.full_like(times, VDD * ((reads[0][1] >> bit) & 1))
    for index, (edge, previous, value) in enumerate(reads):
        rise = edge + 0.1e-9
        if index not in skip_rwlen:
            columns["v(rwlen_c)"] += ramp(times, rise, 0, VDD, 20e-12) - ramp(times, edge + 2.5e-9, 0, VDD, 20e-12)
        for bit in range(16):
            old, new = VDD * ((previous >> bit) & 1), VDD * ((value >> bit) & 1)
            if (index, bit) in stale:
                new = old
            q = columns[f"v(q{bit})"]
            moved = ramp(times, rise + 10e-12 + delays[bit] - 25e-12, old, new)
            mask = times >= edge
            q[mask] = moved[mask]
    path = tmp_path / "wave.txt"
    names = ["time"] + list(columns)
    data = np.column_stack([times] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def plan_rows(reads):
    return [{"cycle": index, "word": index, "expected": value, "edge": edge, "sample": edge + 5e-9 - 50e-12}
            for index, (edge, _previous, value) in enumerate(reads)]


READS = [(10e-9, 0x0000, 0x5555), (15e-9, 0x5555, 0xAAAA), (20e-9, 0xAAAA, 0xAAAA)]


def test_all_bits_correct(tmp_path):
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16))
    assert read_check.correct_bits(wave, plan_rows(READS)) == 48


def test_stale_bit_is_an_error(tmp_path):
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16, stale={(1, 3)}))
    assert read_check.correct_bits(wave, plan_rows(READS)) == 47


def test_read_that_never_happens_counts_even_when_q_agrees(tmp_path):
    # the third read expects what Q already holds, but its rwlen never rises
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16, skip_rwlen={2}))
    assert read_check.correct_bits(wave, plan_rows(READS)) == 32


def test_access_time_known_answer(tmp_path):
    delays = [0.4e-9] * 16
    delays[5] = 0.9e-9
    wave = read_check.load_wave(wave_file(tmp_path, READS, delays))
    assert read_check.access_time(wave, plan_rows(READS)) == pytest.approx(0.9e-9, abs=15e-12)


@pytest.mark.parametrize("slow_bit", [0, 15])
def test_access_time_takes_the_worst_in_either_order(tmp_path, slow_bit):
    delays = [0.3e-9] * 16
    delays[slow_bit] = 0.7e-9
    delays[15 - slow_bit] = 0.5e-9
    wave = read_check.load_wave(wave_file(tmp_path, READS, delays))
    assert read_check.access_time(wave, plan_rows(READS)) == pytest.approx(0.7e-9, abs=15e-12)


def test_access_time_ignores_bits_that_do_not_change(tmp_path):
    # the second read changes nothing, so the first alone sets the figure
    reads = [(10e-9, 0x0000, 0xFFFF), (15e-9, 0xFFFF, 0xFFFF)]
    wave = read_check.load_wave(wave_file(tmp_path, reads, [0.6e-9] * 16))
    assert read_check.access_time(wave, plan_rows(reads)) == pytest.approx(0.6e-9, abs=15e-12)


def test_no_changing_read_fails(tmp_path):
    reads = [(10e-9, 0x0000, 0x0000)]
    wave = read_check.load_wave(wave_file(tmp_path, reads, [0.6e-9] * 16))
    with pytest.raises(read_check.CheckError):
        read_check.access_time(wave, plan_rows(reads))


def test_missing_and_garbled_wave_fail(tmp_path):
    with pytest.raises(read_check.CheckError):
        read_check.load_wave(tmp_path / "absent.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("time v(vdd)\n0 1.2\n1e-9 oops\n")
    with pytest.raises(read_check.CheckError):
        read_check.load_wave(bad)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 1.2\n1e-9 1.2\n")
    with pytest.raises(read_check.CheckError):
        read_check.load_wave(headless)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("time v(vdd)\n0 1.2\n1e-8 1.2\n")
    with pytest.raises(read_check.CheckError):
        read_check.correct_bits(read_check.load_wave(path), plan_rows(READS[:1]))


def test_garbled_plan_fails(tmp_path):
    path = tmp_path / "plan.csv"
    path.write_text("cycle,word,expected,edge_ns,sample_ns\n1,2,zz,10,14.95\n")
    with pytest.raises(read_check.CheckError):
        read_check.load_plan(path)
    with pytest.raises(read_check.CheckError):
        read_check.load_plan(tmp_path / "absent.csv")


def test_sta_delay_picks_the_library_of_each_supply(tmp_path):
    (tmp_path / "sta_typ.txt").write_text("clk_to_rwlen_ns = 0.21\n")
    (tmp_path / "sta_slow.txt").write_text("clk_to_rwlen_ns = 0.42\n")
    assert read_check.sta_delay_ns(1.2, tmp_path) == pytest.approx(0.21)
    assert read_check.sta_delay_ns(1.32, tmp_path) == pytest.approx(0.21)
    assert read_check.sta_delay_ns(1.08, tmp_path) == pytest.approx(0.42)


def test_sta_delay_missing_or_garbled_fails(tmp_path):
    with pytest.raises(read_check.CheckError):
        read_check.sta_delay_ns(1.2, tmp_path)
    (tmp_path / "sta_typ.txt").write_text("clk_to_rwlen_ns = fast\n")
    with pytest.raises(read_check.CheckError):
        read_check.sta_delay_ns(1.2, tmp_path)
    with pytest.raises(read_check.CheckError):
        read_check.sta_delay_ns(1.0, tmp_path)


def test_main_prints_errors_against_the_full_count(tmp_path, monkeypatch, capsys):
    wave = wave_file(tmp_path, READS, [0.5e-9] * 16, stale={(0, 0)})
    plan = tmp_path / "plan.csv"
    lines = ["# test plan", "cycle,word,expected,edge_ns,sample_ns"]
    lines += [f"{index},{index},{value:04x},{edge * 1e9:.3f},{edge * 1e9 + 4.95:.3f}" for index, (edge, _p, value) in enumerate(READS)]
    plan.write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_check.main([str(plan), wave.name, "--bits", "48"]) == 0
    assert "errors = 1" in capsys.readouterr().out
    assert read_check.main([str(plan), wave.name, "--bits", "768"]) == 1


def write_plan(tmp_path, rows):
    path = tmp_path / "plan.csv"
    lines = ["cycle,word,expected,edge_ns,sample_ns"]
    lines += [f"{row['cycle']},{row['word']},{row['expected']:04x},{row['edge'] * 1e9:.3f},{row['sample'] * 1e9:.3f}"
              for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def garble(rows, index, kind):
    """Damage one row of a good plan in one of the ways that a wrong generator could."""
    rows = [dict(row) for row in rows]
    row = rows[index]
    if kind == "swapped_times":
        row["edge"], row["sample"] = row["sample"], row["edge"]
    elif kind == "sample_after_run":
        row["sample"] = row["edge"] + 4.95e-9 + 1e-6
    elif kind == "sample_next_cycle":
        row["sample"] = row["edge"] + 7.5e-9
    elif kind == "swapped_cycle_word":
        row["cycle"], row["word"] = row["word"] + 20, row["cycle"] + 20
    elif kind == "wrong_data":
        row["expected"] = 0x1234
    elif kind == "out_of_order":
        rows[index], rows[index - 1] = rows[index - 1], rows[index]
    return rows


GARBLES = ["swapped_times", "sample_after_run", "sample_next_cycle", "swapped_cycle_word", "wrong_data"]


def test_good_plan_passes_the_plan_check(tmp_path):
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16))
    read_check.check_plan(plan_rows(READS), wave)


@pytest.mark.parametrize("kind", GARBLES)
@pytest.mark.parametrize("index", [0, 2])
def test_garbled_plan_is_refused_before_any_figure(tmp_path, monkeypatch, capsys, kind, index):
    wave = wave_file(tmp_path, READS, [0.5e-9] * 16)
    plan = write_plan(tmp_path, garble(plan_rows(READS), index, kind))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert read_check.main([str(plan), wave.name, "--bits", "48"]) == 1
    captured = capsys.readouterr()
    assert "errors =" not in captured.out
    assert "read_check:" in captured.err


@pytest.mark.parametrize("index", [1, 2])
def test_reads_out_of_order_are_refused(tmp_path, index):
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16))
    with pytest.raises(read_check.CheckError):
        read_check.check_plan(garble(plan_rows(READS), index, "out_of_order"), wave)


def test_committed_plans_pass_the_plan_check():
    root = Path(__file__).resolve().parents[2]
    for name, end in (("march_plan.csv", 520e-9), ("leak_plan.csv", 1e-3)):
        plan = read_check.load_plan(root / "benches" / name)
        read_check.check_plan(plan, {"time": np.array([0.0, end])})


def test_control_delay_off_the_liberty_supply_is_the_simulated_one(tmp_path):
    (tmp_path / "sta_slow.txt").write_text("clk_to_rwlen_ns = 0.32\n")
    (tmp_path / "sta_typ.txt").write_text("clk_to_rwlen_ns = 0.21\n")
    simulated = tmp_path / "control_path.txt"
    simulated.write_text("t_control_sim_ns = 0.47\n")
    assert read_check.sta_delay_ns(0.96, tmp_path, simulated=simulated) == pytest.approx(0.47)
    assert read_check.sta_delay_ns(1.08, tmp_path, simulated=simulated) == pytest.approx(0.32)
    assert read_check.sta_delay_ns(1.32, tmp_path, simulated=simulated) == pytest.approx(0.21)


@pytest.mark.parametrize("text", [None, "", "t_control_sim_ns = slow\n", "t_control_sim_ns = nan\n",
                                  "t_control_sim_ns = -0.2\n", "clk_to_rwlen_ns = 0.47\n"])
def test_simulated_control_delay_missing_or_garbled_fails(tmp_path, text):
    (tmp_path / "sta_slow.txt").write_text("clk_to_rwlen_ns = 0.32\n")
    simulated = tmp_path / "control_path.txt"
    if text is not None:
        simulated.write_text(text)
    with pytest.raises(read_check.CheckError):
        read_check.sta_delay_ns(0.96, tmp_path, simulated=simulated)
    with pytest.raises(read_check.CheckError):
        read_check.sta_delay_ns(0.96, tmp_path)


def access_run(tmp_path, monkeypatch, supply):
    """A march folder with one read plan, its waveform and a simulated control delay, at a supply."""
    wave = wave_file(tmp_path, READS, [0.5e-9] * 16)
    plan = write_plan(tmp_path, plan_rows(READS))
    (tmp_path / "control_path.txt").write_text("t_control_sim_ns = 0.47\n")
    (tmp_path / "build" / "control").mkdir(parents=True)
    (tmp_path / "build" / "control" / "sta_slow.txt").write_text("clk_to_rwlen_ns = 0.32\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_cold")
    if supply is None:
        monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_VDD", supply)
    return [str(plan), wave.name, "--bits", "48", "--access"]


@pytest.mark.parametrize("supply, control", [("0.96", 0.47), ("1.08", 0.32)])
def test_access_adds_the_control_delay_of_the_supply(tmp_path, monkeypatch, capsys, supply, control):
    assert read_check.main(access_run(tmp_path, monkeypatch, supply)) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["t_control_ns"]) == pytest.approx(control)
    assert float(figures["t_access_ns"]) == pytest.approx(float(figures["t_read_path_ns"]) + control, abs=1e-4)
    assert float(figures["t_read_path_ns"]) == pytest.approx(0.5, abs=0.015)


@pytest.mark.parametrize("supply", [None, "", "low", "nan"])
def test_access_without_a_readable_supply_fails(tmp_path, monkeypatch, capsys, supply):
    assert read_check.main(access_run(tmp_path, monkeypatch, supply)) == 1
    captured = capsys.readouterr()
    assert "t_access_ns" not in captured.out
    assert "SIGNOFF_VDD" in captured.err


def latch_wave(tmp_path, stages, slow_bit=None, slow_by=0.0, undecided=None):
    """One read of 0x3333 (the address pattern's word 3) after a read of 0x0000: rwlen, the row's RWL, each bit's sense output,
    latch node and Q moving at the given stage delays after the read's rwlen edge, len falling
    2.7 ns after the clock edge at the pin and 2.9 ns after it at the columns."""
    edge, value, row = 10e-9, 0x3333, 3
    times = np.arange(0, edge + 5e-9 + STEP, STEP)
    rise = edge + 0.1e-9
    columns = {"v(vdd)": np.full_like(times, VDD), "v(rwlen_c)": ramp(times, rise - 10e-12, 0, VDD, 20e-12)}
    columns["v(len_c)"] = ramp(times, rise - 10e-12, 0, VDD, 20e-12) - ramp(times, edge + 2.7e-9 - 10e-12, 0, VDD, 20e-12)
    columns["v(xcore.len)"] = ramp(times, rise - 10e-12, 0, VDD, 20e-12) - ramp(times, edge + 2.9e-9 - 10e-12, 0, VDD, 20e-12)
    for word in range(16):
        moves = word == row
        columns[f"v(xcore.rwl{word})"] = ramp(times, rise + stages["rwl"] - 25e-12, 0, VDD) if moves else np.zeros_like(times)
    for bit in range(16):
        one = (value >> bit) & 1
        extra = slow_by if bit == slow_bit else 0.0
        trip = rise + stages["rwl"] + stages["trip"] + extra
        decision = trip + stages["decide"]
        arrival = decision + stages["q"]
        columns[f"v(xcore.xarray_xcol{bit}_sns)"] = ramp(times, trip - 25e-12, 0, VDD) if one else np.zeros_like(times)
        # the latch node rises as len opens the latch, then falls for a 1
        latch = ramp(times, rise, 0.2, VDD, 100e-12)
        if one and bit != undecided:
            latch = latch - ramp(times, decision - 25e-12, 0, VDD - 0.2 + 0.0, 50e-12) * (times >= decision - 25e-12)
        columns[f"v(xcore.xarray_xcol{bit}_xsense_x)"] = latch
        columns[f"v(q{bit})"] = ramp(times, arrival - 25e-12, 0, VDD) if one and bit != undecided else np.zeros_like(times)
    path = tmp_path / "latch.txt"
    data = np.column_stack([times] + list(columns.values()))
    with open(path, "w") as handle:
        handle.write(" ".join(["time"] + list(columns)) + "\n")
        for line in data:
            handle.write(" ".join(f"{number:.6e}" for number in line) + "\n")
    plan = [{"cycle": 5, "word": row, "expected": value, "edge": edge, "sample": edge + 5e-9 - 50e-12}]
    return read_check.load_wave(path), plan


STAGES = {"rwl": 0.45e-9, "trip": 0.6e-9, "decide": 0.25e-9, "q": 0.3e-9}


def test_latch_margin_known_answer(tmp_path):
    wave, plan = latch_wave(tmp_path, STAGES)
    tightest = read_check.latch_margin(wave, plan)
    # len falls 2.9 ns after the edge; the decision is 0.1 + 0.45 + 0.6 + 0.25 = 1.4 ns after it
    assert tightest["margin"] == pytest.approx(1.5e-9, abs=15e-12)
    for name, value in STAGES.items():
        assert tightest["stages"][name] == pytest.approx(value, abs=15e-12), name


def test_latch_margin_takes_the_slowest_bit(tmp_path):
    wave, plan = latch_wave(tmp_path, STAGES, slow_bit=13, slow_by=0.7e-9)
    tightest = read_check.latch_margin(wave, plan)
    assert tightest["bit"] == 13
    assert tightest["margin"] == pytest.approx(0.8e-9, abs=15e-12)
    assert tightest["stages"]["trip"] == pytest.approx(1.3e-9, abs=15e-12)


def test_latch_that_never_decides_fails(tmp_path):
    wave, plan = latch_wave(tmp_path, STAGES, undecided=1)
    with pytest.raises(read_check.CheckError):
        read_check.latch_margin(wave, plan)


def test_latch_margin_without_its_columns_fails(tmp_path):
    wave, plan = latch_wave(tmp_path, STAGES)
    del wave["v(xcore.len)"]
    with pytest.raises(read_check.CheckError):
        read_check.latch_margin(wave, plan)
    wave, plan = latch_wave(tmp_path, STAGES)
    del wave["v(xcore.xarray_xcol3_sns)"]
    with pytest.raises(read_check.CheckError):
        read_check.latch_margin(wave, plan)


def test_slowest_read_reports_its_time_step(tmp_path):
    wave = read_check.load_wave(wave_file(tmp_path, READS, [0.5e-9] * 16))
    assert read_check.slowest_read(wave, plan_rows(READS))["step"] == pytest.approx(STEP, rel=1e-3)


def test_latch_margin_takes_the_control_delays(tmp_path):
    wave, plan = latch_wave(tmp_path, STAGES)
    tightest = read_check.latch_margin(wave, plan)
    assert tightest["len_driver"] == pytest.approx(0.2e-9, abs=5e-12)
    # decided 0.5 + 1.3 ns after the edge, len down at the control's pin 2.5 + 0.4 ns after it
    assert read_check.latch_margin_ns(tightest, 0.5, 0.4) == pytest.approx(1.1, abs=0.015)
    # a later rwlen from the control eats into the margin, a later len adds to it
    assert read_check.latch_margin_ns(tightest, 0.7, 0.4) == pytest.approx(0.9, abs=0.015)
    assert read_check.latch_margin_ns(tightest, 0.5, 0.6) == pytest.approx(1.3, abs=0.015)


def test_sta_len_fall_by_supply(tmp_path):
    path = tmp_path / "routed_delays.txt"
    path.write_text("len_rise_slow_min_ns = 0.61\nlen_fall_slow_max_ns = 0.41\nlen_fall_slow_min_ns = 0.399\n"
                    "len_fall_typ_min_ns = 0.273\nlen_fall_fast_min_ns = 0.151\nlen_fall_fast_max_ns = 0.16\n")
    assert read_check.sta_len_fall_ns(1.08, path) == pytest.approx(0.399)
    assert read_check.sta_len_fall_ns(1.2, path) == pytest.approx(0.273)
    # the hot high-supply run takes the earliest len, the fast library's
    assert read_check.sta_len_fall_ns(1.32, path) == pytest.approx(0.151)
    assert read_check.sta_len_fall_ns(0.96, path) is None


@pytest.mark.parametrize("text", [None, "len_fall_slow_min_ns = slow\n", "len_fall_slow_min_ns = -0.4\n",
                                  "len_rise_slow_min_ns = 0.61\n", "len_fall_slow_max_ns = 0.41\n"])
def test_sta_len_fall_missing_or_garbled_fails(tmp_path, text):
    path = tmp_path / "routed_delays.txt"
    if text is not None:
        path.write_text(text)
    with pytest.raises(read_check.CheckError):
        read_check.sta_len_fall_ns(1.08, path)


def test_latch_option_needs_the_access(tmp_path, monkeypatch):
    with pytest.raises(SystemExit):
        read_check.main(access_run(tmp_path, monkeypatch, "1.08")[:-1] + ["--latch"])


def test_main_prints_the_latch_margin_and_stages(tmp_path, monkeypatch, capsys):
    wave, plan = latch_wave(tmp_path, STAGES)
    plan_path = write_plan(tmp_path, plan)
    (tmp_path / "control_path.txt").write_text("t_control_sim_ns = 0.47\n")
    (tmp_path / "build" / "control").mkdir(parents=True)
    (tmp_path / "build" / "control" / "sta_slow.txt").write_text("clk_to_rwlen_ns = 0.5\n")
    (tmp_path / "build" / "control_flow").mkdir(parents=True)
    (tmp_path / "build" / "control_flow" / "routed_delays.txt").write_text("len_fall_slow_min_ns = 0.4\n")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.08")
    assert read_check.main([str(plan_path), "latch.txt", "--bits", "16", "--access", "--latch"]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["errors"]) == 0
    assert float(figures["t_read_path_ns"]) == pytest.approx(1.6, abs=0.015)
    assert float(figures["latch_margin_ns"]) == pytest.approx(1.1, abs=0.015)
    assert float(figures["t_len_driver_ns"]) == pytest.approx(0.2, abs=0.015)
    assert float(figures["t_stage_trip_ns"]) == pytest.approx(0.6, abs=0.015)
