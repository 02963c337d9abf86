"""Read model arithmetic and its readers on inputs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import decks  # noqa: E402
import thura_model as model  # noqa: E402

VDD = 1.2
SEPARATOR = "_"


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_read_time_known_case():
    # 20 fF over 0.5 V at 50 uA less 1 uA of keeper plus 1 uA of leakage is 0.2 ns
    time = model.read_time(0.25e-9, 0.35e-9, 20e-15, 0.5, 50e-6, 1e-6, 1e-6, 0.55e-9)
    assert time == pytest.approx(1.35e-9, rel=1e-9)


def test_read_time_keeper_slows_and_leakage_speeds():
    base = model.read_time(0, 0, 20e-15, 0.5, 50e-6, 0, 0, 0)
    assert model.read_time(0, 0, 20e-15, 0.5, 50e-6, 0, 25e-6, 0) == pytest.approx(2 * base)
    assert model.read_time(0, 0, 20e-15, 0.5, 50e-6, 50e-6, 0, 0) == pytest.approx(base / 2)


def test_read_fails_when_keeper_holds():
    assert model.read_time(0.2e-9, 0.3e-9, 20e-15, 0.5, 1e-6, 0.2e-6, 1.2e-6, 0.5e-9) is None
    assert model.read_time(0.2e-9, 0.3e-9, 20e-15, 0.5, 1e-6, 0.2e-6, 2e-6, 0.5e-9) is None


def test_hold_ratio_and_error():
    assert model.hold_ratio(300e-9, 10e-9, 5e-9) == pytest.approx(20.0)
    with pytest.raises(model.ModelError):
        model.hold_ratio(300e-9, 0.0, 0.0)
    assert model.error_pct(1.1e-9, 1.0e-9) == pytest.approx(10.0)
    assert model.error_pct(0.9e-9, 1.0e-9) == pytest.approx(10.0)


def test_parse_value():
    assert model.parse_value("1.1795e-16") == pytest.approx(1.1795e-16)
    assert model.parse_value("59f") == pytest.approx(59e-15)
    assert model.parse_value("2.5MEG") == pytest.approx(2.5e6)
    with pytest.raises(model.ModelError):
        model.parse_value("fF")


COLUMN = """* cells
.subckt thura_column {ports}
X0 rbl rwl0 xcell0_rn vss sg13_lv_nmos w=0.3u l=0.13u
Cw1 rbl vss 2e-15
Cw2 len rbl 0.5f
+
Cw3 wbl vss 7e-15
C4 rbl rbl 1e-15
.ends thura_column
"""


def column_text():
    return COLUMN.format(ports=" ".join(decks.COLUMN_PORTS))


def test_wiring_capacitance_counts_rbl_only():
    total, count = model.wiring_capacitance(column_text())
    assert total == pytest.approx(2.5e-15)
    assert count == 2


def test_devices_only_column_drops_capacitors():
    lines = decks.devices_only_column(column_text())
    assert lines[0].split()[1] == "thura_column_devices"
    assert not any(line.split()[0].lower().startswith("c") for line in lines[1:-1])
    assert any(line.startswith("X0 ") for line in lines)


def test_column_without_ports_fails():
    with pytest.raises(decks.DeckError):
        decks.devices_only_column(".subckt thura_column a b\n.ends thura_column\n")
    with pytest.raises(decks.DeckError):
        decks.subckt("* nothing\n", "thura_column")


def blocks_columns(trip=0.65, read=60e-6, leak=15e-9, keep=1e-6, off=2e-9, points=401):
    sweep = np.linspace(0, VDD, points)
    sense = VDD / (1 + np.exp((sweep - trip) / 0.02))
    return {"v-sweep": sweep, "i(vmsel)": read * (0.9 + 0.2 * sweep / VDD), "i(vmleak)": np.full(points, leak),
            "i(vmoff)": np.full(points, off), "i(vmkeep)": -keep * (VDD - sweep) / (VDD - trip),
            "v(sns)": sense, "v(npre)": np.full(points, VDD)}


BLOCK_NAMES = ["i(vmsel)", "i(vmleak)", "i(vmoff)", "i(vmkeep)", "v(sns)", "v(npre)"]


def test_block_figures_known_case(tmp_path):
    path = write_table(tmp_path / "blocks.txt", blocks_columns())
    figures = model.block_figures(model.load_table(path, BLOCK_NAMES), VDD)
    assert figures["trip"] == pytest.approx(0.65, abs=1e-3)
    assert figures["v_pre"] == pytest.approx(VDD)
    # the read current rises linearly with RBL, so its average is its value mid-drop
    middle = (0.65 + VDD) / 2
    assert figures["i_read"] == pytest.approx(60e-6 * (0.9 + 0.2 * middle / VDD), rel=1e-3)
    # the keeper falls linearly from 1 uA at the trip to zero at the precharged level
    assert figures["i_keep"] == pytest.approx(0.5e-6, rel=1e-3)
    assert figures["i_leak15"] == pytest.approx(15e-9)
    assert figures["i_off"] == pytest.approx(2e-9)


def test_block_trip_follows_the_sense_output(tmp_path):
    low = model.block_figures(model.load_table(write_table(tmp_path / "a.txt", blocks_columns(trip=0.5)),
                                               BLOCK_NAMES), VDD)
    high = model.block_figures(model.load_table(write_table(tmp_path / "b.txt", blocks_columns(trip=0.7)),
                                                BLOCK_NAMES), VDD)
    assert low["trip"] == pytest.approx(0.5, abs=1e-3)
    assert high["trip"] == pytest.approx(0.7, abs=1e-3)


def test_block_sense_that_never_trips_fails(tmp_path):
    columns = blocks_columns()
    columns["v(sns)"] = np.full_like(columns["v(sns)"], VDD)
    with pytest.raises(model.ModelError):
        model.block_figures(model.load_table(write_table(tmp_path / "b.txt", columns), BLOCK_NAMES), VDD)


def test_block_current_of_wrong_sign_fails(tmp_path):
    columns = blocks_columns()
    columns["i(vmsel)"] = -columns["i(vmsel)"]
    with pytest.raises(model.ModelError):
        model.block_figures(model.load_table(write_table(tmp_path / "b.txt", columns), BLOCK_NAMES), VDD)


def cap_columns(capacitance, dc, v_pre, v_low, ramps_ns, step=1e-12):
    """Current into a capacitor and a constant DC load under the PWL of the capacitance deck."""
    starts, end = decks.cap_schedule(ramps_ns)
    times = np.arange(0, end * 1e-9, step)
    voltage = np.full_like(times, v_pre)
    slope = np.zeros_like(times)
    for start, ramp in zip(starts, ramps_ns):
        inside = (times >= start * 1e-9) & (times < (start + ramp) * 1e-9)
        rate = (v_pre - v_low) / (ramp * 1e-9)
        voltage[inside] = v_pre - rate * (times[inside] - start * 1e-9)
        slope[inside] = -rate
    return {"time": times, "v(xcol.rbl)": voltage, "i(vrbl)": -capacitance * slope + dc}


@pytest.mark.parametrize("capacitance,dc", [(7e-15, 0.0), (7e-15, 2e-6), (14e-15, -1e-6)])
def test_device_capacitance_cancels_dc(tmp_path, capacitance, dc):
    columns = cap_columns(capacitance, dc, VDD, 0.6, model.CAP_RAMPS_NS)
    path = write_table(tmp_path / "cap.txt", columns)
    table = model.load_table(path, ["v(xcol.rbl)", "i(vrbl)"])
    found = model.device_capacitance(table, VDD, 0.65, 0.6, model.CAP_RAMPS_NS)
    assert found == pytest.approx(capacitance, rel=0.01)


def sense_columns(trip_time, delay, rbl_first=True):
    times = np.arange(0, 3e-9, 2e-12)
    rbl = np.clip(VDD - (times - 0.3e-9) * 2e9, 0, VDD)
    rbl[times < 0.3e-9] = VDD
    q = np.clip((times - (trip_time + delay) + 50e-12) / 100e-12, 0, 1) * VDD
    return {"time": times, "v(xcol.rbl)": rbl, "v(xcol.sns)": np.zeros_like(times), "v(q)": q}


def test_sense_delay_known_case(tmp_path):
    trip = 0.65
    trip_time = 0.3e-9 + (VDD - trip) / 2e9
    for delay in (0.4e-9, 0.6e-9):
        path = write_table(tmp_path / "sense.txt", sense_columns(trip_time, delay))
        table = model.load_table(path, ["v(xcol.rbl)", "v(xcol.sns)", "v(q)"])
        assert model.sense_delay(table, trip, VDD) == pytest.approx(delay, abs=2e-12)


def reference_columns(t_rwl, delays, states=None):
    """Reference waveforms: rwlen_b rises at the edge, RWL t_rwl later, Q of each bit after its delay."""
    times = np.arange(0, (decks.EDGE_NS + decks.WINDOW_NS) * 1e-9, 5e-12)
    edge = decks.EDGE_NS * 1e-9

    def rise(at, width=50e-12):
        return np.clip((times - at) / width + 0.5, 0, 1) * VDD

    probe = f"xcore.xarray.xcol{decks.BITS - 1}"
    columns = {"time": times, "v(vdd)": np.full_like(times, VDD), "v(rwlen_b)": rise(edge + 25e-12),
               f"v(xcore.rwl{decks.READ_ROW})": rise(edge + 25e-12 + t_rwl),
               "v(xcore.pre_n)": rise(edge), "v(xcore.len)": rise(edge),
               f"v({probe}.rbl)": VDD - rise(edge + 0.5e-9), f"v({probe}.sns)": rise(edge + 0.6e-9)}
    for bit, delay in enumerate(delays):
        columns[f"v(q{bit})"] = rise(edge + 25e-12 + delay)
    for cell in range(decks.ROWS):
        q, qb = (states or {}).get(cell, (VDD, 0.0))
        columns[f"v({probe}.xcell{cell}{SEPARATOR}q)"] = np.full_like(times, q)
    for cell in range(decks.ROWS):
        q, qb = (states or {}).get(cell, (VDD, 0.0))
        columns[f"v({probe}.xcell{cell}{SEPARATOR}qb)"] = np.full_like(times, qb)
    return columns


def reference_table(tmp_path, columns):
    path = write_table(tmp_path / "reference.txt", columns)
    return model.load_table(path, [name for name in columns if name != "time"])


def test_reference_slowest_bit_either_order(tmp_path):
    delays = [1.0e-9] * decks.BITS
    delays[3] = 1.3e-9
    figures = model.reference_figures(reference_table(tmp_path, reference_columns(0.35e-9, delays)), VDD, SEPARATOR)
    assert figures["t_rwl"] == pytest.approx(0.35e-9, abs=1e-12)
    assert figures["t_read"] == pytest.approx(1.3e-9, abs=1e-12)
    assert figures["slowest_bit"] == 3
    delays = [1.3e-9] + [1.0e-9] * (decks.BITS - 1)
    figures = model.reference_figures(reference_table(tmp_path, reference_columns(0.35e-9, delays)), VDD, SEPARATOR)
    assert figures["t_read"] == pytest.approx(1.3e-9, abs=1e-12)
    assert figures["slowest_bit"] == 0


def test_reference_wrong_state_fails(tmp_path):
    columns = reference_columns(0.35e-9, [1e-9] * decks.BITS, states={5: (0.6, 0.6)})
    with pytest.raises(model.ModelError, match="cell 5"):
        model.reference_figures(reference_table(tmp_path, columns), VDD, SEPARATOR)


def test_reference_q_that_never_rises_fails(tmp_path):
    columns = reference_columns(0.35e-9, [1e-9] * decks.BITS)
    columns["v(q7)"] = np.zeros_like(columns["v(q7)"])
    with pytest.raises(model.ModelError, match="Q7"):
        model.reference_figures(reference_table(tmp_path, columns), VDD, SEPARATOR)


def test_missing_output_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load_table(tmp_path / "absent.txt", BLOCK_NAMES)


def test_garbled_output_fails(tmp_path):
    path = write_table(tmp_path / "blocks.txt", blocks_columns())
    text = path.read_text().splitlines()
    text[5] = text[5].replace("e", "x", 1)
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(model.ModelError):
        model.load_table(path, BLOCK_NAMES)


def test_output_with_other_columns_fails(tmp_path):
    path = write_table(tmp_path / "blocks.txt", blocks_columns())
    with pytest.raises(model.ModelError):
        model.load_table(path, list(reversed(BLOCK_NAMES)))


def test_not_a_number_fails(tmp_path):
    columns = blocks_columns()
    columns["i(vmsel)"][10] = np.nan
    path = write_table(tmp_path / "blocks.txt", columns)
    with pytest.raises(model.ModelError):
        model.load_table(path, BLOCK_NAMES)


def test_missing_environment_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert model.main([]) == 1
    assert "is not set" in capsys.readouterr().err
