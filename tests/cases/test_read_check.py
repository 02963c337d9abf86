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
    columns = {"v(vdd)": np.full_like(times, VDD), "v(rwlen_b)": np.zeros_like(times)}
    for bit in range(16):
        columns[f"v(q{bit})"] = np.full_like(times, VDD * ((reads[0][1] >> bit) & 1))
    for index, (edge, previous, value) in enumerate(reads):
        rise = edge + 0.1e-9
        if index not in skip_rwlen:
            columns["v(rwlen_b)"] += ramp(times, rise, 0, VDD, 20e-12) - ramp(times, edge + 2.5e-9, 0, VDD, 20e-12)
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
