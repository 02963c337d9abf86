"""Line loads, the reduced core and the slowed-decoder record, on small netlists with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import slow_decoder_record as record  # noqa: E402
import thura_model as model  # noqa: E402

VDD = 1.2
PORTS = " ".join(decks.COLUMN_PORTS)

FLAT = f"""* extracted column
.subckt thura_column {PORTS}
X0 xcell15_rn rwl15 rbl vss sg13_lv_nmos ad=57f w=0.3u l=0.13u pre_layout=0
X1 vss xcell15_q xcell15_rn vss sg13_lv_nmos w=0.3u l=0.13u
X2 rbl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.26u
X3 xsense_x len xsense_in2 vss sg13_lv_nmos w=0.6u l=0.13u
X4 xsense_x len_n xsense_ip vdd sg13_lv_pmos w=0.45u l=0.26u
Cw1 rbl rwl15 1.2e-16
Cw2 rwl15 vss 1.7e-16
Cw3 len len_n 1.5f
Cw4 rbl vss 2e-15
.ends thura_column
"""

HIERARCHICAL = f"""* schematic column
.subckt thura_port rbl rwl q vss
XMRA rbl rwl rn vss sg13_lv_nmos w=0.3u l=0.13u
XMRD rn q vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends thura_port
.subckt thura_column {PORTS}
Xcell15 rbl rwl15 qnode vss thura_port
Xpre rbl pre_n vdd vdd sg13_lv_pmos w=0.6u l=0.26u
XCl len 0 cparasitic c=4f
XCn len_n vss cparasitic c=4f
.ends thura_column
"""

ARRAY_PORTS = ("wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 "
               "rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15 "
               "pre_n slp wen wen_n len len_n " + " ".join(f"d{bit}" for bit in range(decks.BITS)) + " "
               + " ".join(f"q{bit}" for bit in range(decks.BITS)) + " vdd vss")


def core_text(columns=decks.BITS):
    """A core of line drivers, a decoder stand-in, one wire and an array of columns."""
    lines = [f".subckt thura_array {ARRAY_PORTS}"]
    lines += ["Xcol{0} " + " ".join(f"wl{row}" for row in range(decks.ROWS)) + " "
              + " ".join(f"rwl{row}" for row in range(decks.ROWS)) + " pre_n slp wen wen_n d{0} len len_n q{0} vdd vss "
              "thura_column"]
    lines = [lines[0]] + [lines[1].format(column) for column in range(columns)] + [".ends thura_array"]
    lines += [".subckt thura_core rwlen_c pre_c len_c q0 vdd vss",
              "Xlines pre_c len_c rwlen_c pre_n len len_n rwlen vdd vss thura_line_drivers",
              "Xdec rwlen rwl15 vdd vss thura_decoder",
              "XCrwl15 rwl15 vss cparasitic c=1f",
              f"Xarray {ARRAY_PORTS.replace('vdd vss', 'vdd vss')} thura_array",
              ".ends thura_core"]
    return "\n".join(lines) + "\n"


def test_flat_column_keeps_names():
    leaves = decks.flat_elements(FLAT, "thura_column")
    assert [leaf for leaf, _, _ in leaves] == ["X0", "X1", "X2", "X3", "X4", "Cw1", "Cw2", "Cw3", "Cw4"]
    assert leaves[0][1] == ["xcell15_rn", "rwl15", "rbl", "vss"]
    assert leaves[0][2][0] == "sg13_lv_nmos"


def test_hierarchical_column_is_flattened_as_ngspice_names_it():
    leaves = {leaf: nodes for leaf, nodes, _ in decks.flat_elements(HIERARCHICAL, "thura_column")}
    assert leaves["Xxcell15_XMRA"] == ["rbl", "rwl15", "xcell15.rn", "vss"]
    assert leaves["Xxcell15_XMRD"] == ["xcell15.rn", "qnode", "vss", "vss"]
    assert leaves["XCl"] == ["len", "0"]


def test_line_load_keeps_what_touches_a_moving_line():
    load, held = decks.line_load(FLAT)
    names = [line.split()[0] for line in load[1:-1]]
    assert names == ["X0", "X2", "X3", "X4", "Cw1", "Cw2", "Cw3"]
    assert held == ["xcell15_rn", "rbl", "xsense_x", "xsense_in2", "xsense_ip"]
    assert load[0].split()[2:] == decks.MOVING_PORTS + [f"held{index}" for index in range(5)] + ["vdd", "vss"]
    assert load[1].split()[1:5] == ["held0", "rwl15", "held1", "vss"]
    assert load[-1] == f".ends {decks.LOAD_NAME}"


def test_line_load_without_a_moving_line_fails():
    text = FLAT.replace("len_n held", "len_x held").replace("X4 xsense_x len_n", "X4 xsense_x vdd")
    text = text.replace("Cw3 len len_n", "Cw3 len vss")
    with pytest.raises(decks.DeckError, match="len_n"):
        decks.line_load(text)


def test_line_load_of_a_hierarchical_column():
    load, held = decks.line_load(HIERARCHICAL)
    assert held == ["rbl", "xcell15.rn"]
    assert "Xxcell15_XMRA held0 rwl15 held1 vss sg13_lv_nmos w=0.3u l=0.13u" in load
    assert "XCl len 0 cparasitic c=4f" in load


def test_lines_core_puts_a_load_on_every_column():
    lines = decks.lines_core(core_text() + FLAT, ["rbl", "xsense_x"], [VDD, VDD])
    assert lines[0].split()[:2] == [".subckt", decks.LINES_CORE]
    assert not any(line.startswith("Xarray ") for line in lines)
    assert "Xdec rwlen rwl15 vdd vss thura_decoder" in lines
    loads = [line.split() for line in lines if line.startswith("Xload_")]
    assert len(loads) == decks.BITS
    assert all(words[1:5] == decks.MOVING_PORTS and words[5:7] == ["held0", "held1"] for words in loads)
    assert all(words[-3:] == ["vdd", "vss", decks.LOAD_NAME] for words in loads)
    assert "Vheld0 held0 vss 1.200000" in lines and lines[-1] == f".ends {decks.LINES_CORE}"


def test_lines_core_without_an_array_fails():
    text = core_text().replace(" thura_array\n.ends thura_core", " other_array\n.ends thura_core") + FLAT
    with pytest.raises(decks.DeckError):
        decks.lines_core(text, ["rbl"])


def test_lines_core_leaves_held_nets_to_the_bench_without_levels():
    lines = decks.lines_core(core_text() + FLAT, ["rbl", "xsense_x"])
    assert not any(line.startswith("Vheld") for line in lines)
    assert sum(line.startswith("Xload_") for line in lines) == decks.BITS


def test_sense_deck_follows_the_sensing_column():
    march = "\n".join(f".subckt bench_standin_{kind} in out vddl vss\n.ends bench_standin_{kind}"
                      for kind in ("and2", "inv"))
    times = np.arange(0, 1e-9, 5e-12)
    text, vectors = decks.sense_deck("h.spice", "n.spice", march, [".subckt core_x", ".ends core_x"],
                                     [".subckt load_x", ".ends load_x"], ["xsense_x", "q", "wl15"], "_", VDD,
                                     times, np.full_like(times, VDD))
    assert "Elen len 0 xcore.len 0 1" in text and "Epre_n pre_n 0 xcore.pre_n 0 1" in text
    assert "Eheld0 xcore.held0 0 xcol.xsense_x 0 1" in text
    assert "Eheld1 xcore.held1 0 q 0 1" in text and "Eheld2 xcore.held2 0 0 0 1" in text
    assert "Vrbl xcol.rbl 0 pwl(" in text
    assert vectors[:4] == ["v(xcol.rbl)", "v(xcol.sns)", "v(xcol.xsense_x)", "v(q)"]


def test_idle_deck_reads_ports_at_the_top_and_nets_inside():
    text, vectors = decks.idle_deck("h.spice", "n.spice", "_", VDD, ["rbl", "wl15", "q"])
    assert vectors == ["v(xcol.rbl)", "v(wl15)", "v(q)"]
    assert "Vlen_n len_n 0 1.2" in text and "Vpre_n pre_n 0 0" in text
    assert f".tran 1p {decks.EDGE_NS}n" in text


def test_lines_deck_drives_the_reduced_core_without_data():
    march = "\n".join(f".subckt bench_standin_{kind} in out vddl vss\n.ends bench_standin_{kind}"
                      for kind in ("and2", "inv"))
    text, vectors = decks.lines_deck("h.spice", "n.spice", march, [".subckt core_x", ".ends core_x"],
                                     [".subckt load_x", ".ends load_x"], VDD)
    assert f"vdd 0 {decks.LINES_CORE}" in text
    assert "Xbuf_rwlen rwlen_b rwlen_c vddl 0 bench_standin_and2" in text
    assert "Xbuf_d_q0" not in text and ".ic" not in text
    assert vectors[0] == "v(rwlen_c)" and f"v(xcore.rwl{decks.READ_ROW})" in vectors


def line_table(t_rwlen, t_rwl, step=5e-12):
    times = np.arange(0, (decks.EDGE_NS + decks.WINDOW_NS) * 1e-9, step)
    start = decks.EDGE_NS * 1e-9 + 40e-12

    def rise(at, width=50e-12):
        return np.clip((times - at) / width + 0.5, 0, 1) * VDD

    return {"scale": times, "v(rwlen_c)": rise(start), "v(xcore.rwlen)": rise(start + t_rwlen),
            f"v(xcore.rwl{decks.READ_ROW})": rise(start + t_rwl)}


def test_line_figures_time_from_rwlen_c():
    edges = model.line_figures(line_table(0.12e-9, 0.26e-9), VDD)
    assert edges["start"] == pytest.approx(decks.EDGE_NS * 1e-9 + 40e-12, abs=1e-13)
    assert edges["t_rwlen"] == pytest.approx(0.12e-9, abs=1e-13)
    assert edges["t_rwl"] == pytest.approx(0.26e-9, abs=1e-13)


def test_line_figures_of_a_wordline_that_never_rises_fail():
    table = line_table(0.12e-9, 0.26e-9)
    table[f"v(xcore.rwl{decks.READ_ROW})"] = np.zeros_like(table["scale"])
    with pytest.raises(model.ModelError, match="never rises"):
        model.line_figures(table, VDD)


def test_line_figures_of_a_wordline_high_before_the_edge_fail():
    table = line_table(0.12e-9, 0.26e-9)
    table[f"v(xcore.rwl{decks.READ_ROW})"] = np.full_like(table["scale"], VDD)
    with pytest.raises(model.ModelError, match="not low"):
        model.line_figures(table, VDD)


def model_log(path, **changes):
    figures = {"t_model_ns": 1.17, "t_ref_ns": 1.18, "t_ctl_ns": 0.14, "t_rwl_ns": 0.26, "t_rwl_ref_ns": 0.26,
               "t_discharge_ns": 0.26, "t_discharge_ref_ns": 0.26, "t_sense_ns": 0.5, "t_sense_ref_ns": 0.5,
               "t_read_error_pct": 0.85}
    figures.update(changes)
    path.write_text("model: corner tt\n" + "".join(f"{name} = {value}\n" for name, value in figures.items()))
    return path


def test_slow_decoder_record(tmp_path, capsys):
    design = model_log(tmp_path / "design.log")
    slowed = model_log(tmp_path / "slowed.log", t_model_ns=1.6, t_ref_ns=1.64, t_rwl_ns=0.7, t_rwl_ref_ns=0.72,
                       t_read_error_pct=2.44)
    out = tmp_path / "record.toml"
    assert record.main(["--design", str(design), "--slowed", str(slowed), "--patch", "p.patch",
                        "--out", str(out)]) == 0
    text = out.read_text()
    assert text.count("[[case]]") == 2 and 'case = "slowed"' in text
    assert "t_ref_rise_pct = 38.983" in text and "t_read_error_pct = 2.44" in text
    assert "follows the slowed read" in capsys.readouterr().out


def test_slow_decoder_record_over_the_limit_fails(tmp_path):
    design = model_log(tmp_path / "design.log")
    slowed = model_log(tmp_path / "slowed.log", t_read_error_pct=7.5)
    assert record.main(["--design", str(design), "--slowed", str(slowed), "--patch", "p.patch",
                        "--out", str(tmp_path / "record.toml")]) == 1


def test_slow_decoder_record_of_a_broken_run_fails(tmp_path):
    design = model_log(tmp_path / "design.log")
    broken = tmp_path / "broken.log"
    broken.write_text("model: the read fails\nt_model_ns = 1.2\n")
    assert record.main(["--design", str(design), "--slowed", str(broken), "--patch", "p.patch",
                        "--out", str(tmp_path / "record.toml")]) == 1
    assert not (tmp_path / "record.toml").exists()


def fake_ngspice(monkeypatch, log_text, table_text):
    """ngspice stand-in that writes a log and a table where the deck's run would."""

    def run(command, cwd, stdout, stderr):
        stdout.write(log_text)
        (Path(cwd) / "out.txt").write_text(table_text)
        return type("Done", (), {"returncode": 0})()

    monkeypatch.setattr(model.subprocess, "run", run)


TABLE = "time v(q)\n" + "".join(f"{index * 1e-12:.3e} {index * 0.1:.3e}\n" for index in range(4))


def test_run_deck_takes_its_own_stop(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(q) > 1.14\nrun simulation interrupted\n", TABLE)
    table, _ = model.run_deck(tmp_path, "sense", "* deck\n", "out.txt", ["v(q)"], stop=True)
    assert len(table["v(q)"]) == 4


def test_run_deck_interrupted_without_its_stop_fails(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "run simulation interrupted\n", TABLE)
    with pytest.raises(model.ModelError, match="interrupted"):
        model.run_deck(tmp_path, "sense", "* deck\n", "out.txt", ["v(q)"], stop=True)
    fake_ngspice(monkeypatch, "1 : condition met: stop  when v(q) > 1.14\nrun simulation interrupted\n", TABLE)
    with pytest.raises(model.ModelError, match="interrupted"):
        model.run_deck(tmp_path, "lines", "* deck\n", "out.txt", ["v(q)"])
