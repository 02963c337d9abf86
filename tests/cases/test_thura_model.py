"""Read model arithmetic and its readers on inputs with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "model"))
import decks  # noqa: E402
import thura_model as model  # noqa: E402

VDD = 1.2


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    return path


def test_discharge_constant_current_is_a_ramp():
    # 20 fF discharged by 40 uA once RWL is up falls 2 V/ns, with the release wave flat
    times = np.arange(0, 1e-9, 1e-12)
    rwl = np.where(times < 0.2e-9, 0.0, VDD)
    volts = model.discharge(times, np.full_like(times, VDD), rwl, lambda level: 20e-15,
                            lambda level, gate: 40e-6 * (gate > VDD / 2), lambda level: 0.0 * level, 0.0)
    assert volts[times < 0.2e-9] == pytest.approx(VDD)
    at = np.searchsorted(times, 0.5e-9)
    assert volts[at] == pytest.approx(VDD - 2e9 * (times[at] - 0.2e-9), abs=5e-3)


def test_discharge_keeper_slows_and_release_wave_shifts():
    times = np.arange(0, 1e-9, 1e-12)
    rwl = np.full_like(times, VDD)

    def run(release, keeper, coupling=0.0, gate=rwl):
        return model.discharge(times, release, gate, lambda level: 20e-15, lambda level, on: 40e-6 * on / VDD,
                               lambda level: -keeper + 0.0 * level, coupling)

    base = run(np.full_like(times, VDD), 0.0)
    # a keeper current that stays the same on every level cancels against the release run
    assert run(np.full_like(times, VDD), 20e-6) == pytest.approx(base, abs=1e-9)
    # a release wave that rises 50 mV lifts the whole discharge with it
    lifted = run(VDD + 0.05 * np.clip(times / 0.1e-9, 0, 1), 0.0)
    assert lifted[-1] - base[-1] == pytest.approx(0.05, abs=1e-3)
    # 2 fF of coupling to a gate rising 1.2 V onto 20 fF lifts RBL by 0.12 V
    gate = np.clip(times / 0.1e-9, 0, 1) * VDD
    coupled = run(np.full_like(times, VDD), 0.0, 2e-15, gate)
    plain = run(np.full_like(times, VDD), 0.0, 0.0, gate)
    assert coupled[-1] - plain[-1] == pytest.approx(0.12, abs=5e-3)


def port_columns(rbl_points=41, rwl_points=4):
    rbl = np.linspace(0, 1.2 * VDD, rbl_points)
    rows = [np.column_stack([rbl, 1e-5 * gate * rbl]) for gate in np.linspace(0, VDD, rwl_points + 1)]
    data = np.vstack(rows)
    return {"v-sweep": data[:, 0], "i(vmsel)": data[:, 1]}


def test_port_table_interpolates_both_ways(tmp_path):
    table = model.load_table(write_table(tmp_path / "ports.txt", port_columns()), ["i(vmsel)"])
    ports = model.PortTable(table, VDD, 4)
    assert ports(0.6, VDD) == pytest.approx(1e-5 * VDD * 0.6)
    assert ports(0.6, 0.45) == pytest.approx(1e-5 * 0.45 * 0.6)
    assert ports(0.3, 2 * VDD) == pytest.approx(1e-5 * VDD * 0.3)


def test_port_table_of_the_wrong_shape_fails(tmp_path):
    table = model.load_table(write_table(tmp_path / "ports.txt", port_columns()), ["i(vmsel)"])
    with pytest.raises(model.ModelError):
        model.PortTable(table, VDD, 3)
    columns = port_columns()
    columns["v-sweep"] = columns["v-sweep"][::-1].copy()
    table = model.load_table(write_table(tmp_path / "back.txt", columns), ["i(vmsel)"])
    with pytest.raises(model.ModelError):
        model.PortTable(table, VDD, 4)


def test_keeper_ratio():
    assert model.keeper_ratio(36.3e-6, 1.33e-6) == pytest.approx(27.29, rel=1e-3)
    assert model.keeper_ratio(36.3e-6, 24.5e-6) == pytest.approx(1.48, rel=1e-2)
    with pytest.raises(model.ModelError):
        model.keeper_ratio(36.3e-6, 0.0)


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
    total, count = model.wiring_capacitance(column_text(), other="len")
    assert total == pytest.approx(0.5e-15)
    assert count == 1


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


def cap_columns(capacitance, dc, v_top, v_low, ramps_ns, step=1e-12):
    """Current into a capacitance C(V) and a constant DC load under the PWL of the capacitance deck."""
    starts, end = decks.cap_schedule(ramps_ns)
    times = np.arange(0, end * 1e-9, step)
    voltage = np.full_like(times, v_top)
    slope = np.zeros_like(times)
    for start, ramp in zip(starts, ramps_ns):
        inside = (times >= start * 1e-9) & (times < (start + ramp) * 1e-9)
        rate = (v_top - v_low) / (ramp * 1e-9)
        voltage[inside] = v_top - rate * (times[inside] - start * 1e-9)
        slope[inside] = -rate
    return {"time": times, "v(xcol.rbl)": voltage, "i(vrbl)": -capacitance(voltage) * slope + dc}


@pytest.mark.parametrize("dc", [0.0, 2e-6, -1e-6])
def test_capacitance_curve_cancels_dc(tmp_path, dc):
    # 5 fF at 0 V rising to 9 fF at the supply
    def capacitance(level):
        return 5e-15 + 4e-15 * level / VDD

    columns = cap_columns(capacitance, dc, 1.1 * VDD, 0.0, model.CAP_RAMPS_NS)
    table = model.load_table(write_table(tmp_path / "cap.txt", columns), ["v(xcol.rbl)", "i(vrbl)"])
    levels, values = model.capacitance_curve(table, 1.1 * VDD, 0.0, model.CAP_RAMPS_NS, 20)
    assert np.all(np.diff(levels) > 0)
    assert values == pytest.approx(capacitance(levels), rel=0.02)


def test_capacitance_curve_of_a_short_run_fails(tmp_path):
    columns = cap_columns(lambda level: 7e-15 + 0 * level, 0.0, VDD, 0.0, model.CAP_RAMPS_NS)
    keep = columns["time"] < 1.5e-9
    columns = {name: values[keep] for name, values in columns.items()}
    table = model.load_table(write_table(tmp_path / "cap.txt", columns), ["v(xcol.rbl)", "i(vrbl)"])
    with pytest.raises(model.ModelError):
        model.capacitance_curve(table, VDD, 0.0, model.CAP_RAMPS_NS, 20)


def reference_columns(t_rwl, delays, states=None):
    """Reference waveforms: rwlen_c rises at the edge, RWL t_rwl later, Q of each bit after its delay."""
    times = np.arange(0, (decks.EDGE_NS + decks.WINDOW_NS) * 1e-9, 5e-12)
    edge = decks.EDGE_NS * 1e-9

    def rise(at, width=50e-12):
        return np.clip((times - at) / width + 0.5, 0, 1) * VDD

    probe = decks.core_column(decks.BITS - 1)
    # RBL starts at the supply, overshoots 50 mV and falls 2 V/ns from 0.3 ns after the edge
    rbl = VDD + 0.05 * np.clip((times - edge) / 0.1e-9, 0, 1) - np.clip((times - edge - 0.3e-9) * 2e9, 0, None)
    columns = {"time": times, "v(vdd)": np.full_like(times, VDD), "v(rwlen_c)": rise(edge + 25e-12),
               f"v(xcore.rwl{decks.READ_ROW})": rise(edge + 25e-12 + t_rwl),
               "v(xcore.pre_n)": rise(edge), "v(xcore.len)": rise(edge), "v(xcore.len_n)": VDD - rise(edge),
               f"v({probe}rbl)": np.clip(rbl, 0, None), f"v({probe}sns)": rise(edge + 0.6e-9)}
    for bit, delay in enumerate(delays):
        columns[f"v(q{bit})"] = rise(edge + 25e-12 + delay)
    for cell in range(decks.ROWS):
        q, qb = (states or {}).get(cell, (VDD, 0.0))
        columns[f"v({probe}xcell{cell}_q)"] = np.full_like(times, q)
    for cell in range(decks.ROWS):
        q, qb = (states or {}).get(cell, (VDD, 0.0))
        columns[f"v({probe}xcell{cell}_qb)"] = np.full_like(times, qb)
    return columns


def reference_table(tmp_path, columns):
    path = write_table(tmp_path / "reference.txt", columns)
    return model.load_table(path, [name for name in columns if name != "time"])


def test_reference_slowest_bit_either_order(tmp_path):
    delays = [1.0e-9] * decks.BITS
    delays[3] = 1.3e-9
    figures = model.reference_figures(reference_table(tmp_path, reference_columns(0.35e-9, delays)), VDD,
                                      0.65)
    assert figures["t_rwl"] == pytest.approx(0.35e-9, abs=1e-12)
    assert figures["t_read"] == pytest.approx(1.3e-9, abs=1e-12)
    assert figures["slowest_bit"] == 3
    # RBL reaches 0.65 V 0.3 ns + 0.6 V / 2 V/ns after the edge, so 0.575 ns after rwlen_c
    assert figures["t_trip"] == pytest.approx(0.575e-9, abs=3e-12)
    assert figures["v_start"] == pytest.approx(VDD + 0.05, abs=1e-3)
    delays = [1.3e-9] + [1.0e-9] * (decks.BITS - 1)
    figures = model.reference_figures(reference_table(tmp_path, reference_columns(0.35e-9, delays)), VDD,
                                      0.65)
    assert figures["t_read"] == pytest.approx(1.3e-9, abs=1e-12)
    assert figures["slowest_bit"] == 0


def test_reference_wrong_state_fails(tmp_path):
    columns = reference_columns(0.35e-9, [1e-9] * decks.BITS, states={5: (0.6, 0.6)})
    with pytest.raises(model.ModelError, match="cell 5"):
        model.reference_figures(reference_table(tmp_path, columns), VDD, 0.65)


def test_reference_q_that_never_rises_leaves_no_read_time(tmp_path):
    columns = reference_columns(0.35e-9, [1e-9] * decks.BITS)
    columns["v(q7)"] = np.zeros_like(columns["v(q7)"])
    figures = model.reference_figures(reference_table(tmp_path, columns), VDD, 0.65)
    assert figures["t_read"] is None
    assert figures["unfinished"] == [7]
    assert figures["t_rwl"] == pytest.approx(0.35e-9, abs=1e-12)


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


def test_wave_grid_steps_through_the_start():
    table = {"scale": np.array([0.0, 1e-9, 3.5e-9])}
    grid = model.wave_grid(table, 0.52e-9, 5e-12)
    assert np.any(np.isclose(grid, 0.52e-9, rtol=0, atol=1e-18))
    assert np.allclose(np.diff(grid), 5e-12)
    assert 0 < grid[0] < 6e-12 and grid[-1] < 3.5e-9


def test_singular_matrix_inside_completed_gmin_stepping_passes():
    lines = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node x.rn", "",
             "Note: Dynamic gmin stepping completed", "Doing analysis at TEMP = 27.000000"]
    assert model.log_failures(lines) == []


def test_singular_matrix_outside_stepping_or_left_open_fails():
    assert model.log_failures(["Warning: singular matrix:  check node x.rn"]) == [
        "Warning: singular matrix:  check node x.rn"]
    open_stepping = ["Note: Starting dynamic gmin stepping", "Warning: singular matrix:  check node x.rn",
                     "Warning: Dynamic gmin stepping failed"]
    assert model.log_failures(open_stepping) == ["Warning: singular matrix:  check node x.rn"]


def test_other_failures_stand_inside_stepping():
    lines = ["Note: Starting dynamic gmin stepping", "Error: timestep too small", "Note: Dynamic gmin stepping completed"]
    assert model.log_failures(lines) == ["Error: timestep too small"]
