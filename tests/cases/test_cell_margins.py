"""Cell margins on curves with known answers."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import cell_margins  # noqa: E402

VDD = 1.2
SWEEP = np.linspace(0, VDD, 601)


def step_inverter(forced, trip):
    """An inverter with infinite gain that switches at trip."""
    return np.where(forced < trip, VDD, 0.0)


def write_file(path, names, columns):
    """A file as wrdata writes it, with the sweep first."""
    with open(path, "w") as handle:
        handle.write(" ".join(["v-sweep"] + names) + "\n")
        for row in zip(SWEEP, *columns):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def write_butterfly(folder, trip_q, trip_qb):
    write_file(folder / "hold_q.txt", ["v(xcell.qb)", "v(xcell.q)"], [SWEEP, step_inverter(SWEEP, trip_q)])
    write_file(folder / "hold_qb.txt", ["v(xcell.q)", "v(xcell.qb)"], [SWEEP, step_inverter(SWEEP, trip_qb)])


def write_sweep(folder, name, trip, start_high):
    """A wordline sweep whose cell flips at trip."""
    high = np.where(SWEEP < trip, VDD, 0.0)
    low = VDD - high
    q, qb = (high, low) if start_high else (low, high)
    write_file(folder / name, ["v(wl)", "v(xcell.q)", "v(xcell.qb)"], [SWEEP, q, qb])


def run_main(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = cell_margins.main()
    output = capsys.readouterr().out
    figures = {}
    for line in output.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            figures[name] = float(value)
    return status, figures


def test_symmetric_butterfly_has_half_supply_squares():
    snm, lobes = cell_margins.hold_margin(SWEEP, step_inverter(SWEEP, 0.6), SWEEP, step_inverter(SWEEP, 0.6))
    assert snm == pytest.approx(0.6, abs=3e-3)
    assert lobes == pytest.approx((0.6, 0.6), abs=3e-3)


@pytest.mark.parametrize("trip_q, trip_qb, small_lobe", [(0.45, 0.6, 0), (0.75, 0.6, 1)])
def test_smaller_lobe_is_taken_in_either_order(trip_q, trip_qb, small_lobe):
    # one lobe is 0.6 V wide and the other 0.45 V, in both orders
    snm, lobes = cell_margins.hold_margin(SWEEP, step_inverter(SWEEP, trip_q), SWEEP, step_inverter(SWEEP, trip_qb))
    assert snm == pytest.approx(0.45, abs=3e-3)
    assert lobes[small_lobe] == pytest.approx(0.45, abs=3e-3)
    assert lobes[1 - small_lobe] == pytest.approx(0.6, abs=3e-3)


def test_rising_transfer_curve_fails():
    with pytest.raises(cell_margins.MarginError):
        cell_margins.hold_margin(SWEEP, VDD - step_inverter(SWEEP, 0.6), SWEEP, step_inverter(SWEEP, 0.6))


def test_write_trip_known_answer():
    high = np.where(SWEEP < 0.63, VDD, 0.0)
    assert cell_margins.write_trip(SWEEP, high, VDD - high, True) == pytest.approx(0.63, abs=2e-3)
    assert cell_margins.write_trip(SWEEP, VDD - high, high, False) == pytest.approx(0.63, abs=2e-3)


def test_write_that_never_flips_fails():
    with pytest.raises(cell_margins.MarginError):
        cell_margins.write_trip(SWEEP, np.full_like(SWEEP, VDD), np.zeros_like(SWEEP), True)


def test_start_in_the_wrong_state_fails():
    # a sweep that starts with q low can't be a write of a 0 into a stored 1
    high = np.where(SWEEP < 0.63, VDD, 0.0)
    with pytest.raises(cell_margins.MarginError):
        cell_margins.write_trip(SWEEP, VDD - high, high, True)


@pytest.mark.parametrize("trip_0, trip_1", [(0.62, 0.71), (0.71, 0.62)])
def test_main_prints_the_larger_write_voltage(tmp_path, monkeypatch, capsys, trip_0, trip_1):
    write_butterfly(tmp_path, 0.45, 0.6)
    write_sweep(tmp_path, "write_0.txt", trip_0, True)
    write_sweep(tmp_path, "write_1.txt", trip_1, False)
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["write_wl"] == pytest.approx(0.71, abs=2e-3)
    assert figures["hold_snm"] == pytest.approx(0.45, abs=3e-3)


def test_main_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, 0.6, 0.6)
    write_sweep(tmp_path, "write_0.txt", 0.6, True)
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert "write_wl" not in figures and "hold_snm" not in figures


def test_main_fails_on_a_garbled_file(tmp_path, monkeypatch, capsys):
    write_butterfly(tmp_path, 0.6, 0.6)
    write_sweep(tmp_path, "write_0.txt", 0.6, True)
    write_sweep(tmp_path, "write_1.txt", 0.6, False)
    lines = (tmp_path / "hold_qb.txt").read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    (tmp_path / "hold_qb.txt").write_text("\n".join(lines) + "\n")
    status, figures = run_main(tmp_path, monkeypatch, capsys)
    assert status != 0
    assert not figures


def test_missing_column_and_short_file_fail(tmp_path):
    write_file(tmp_path / "curve.txt", ["v(xcell.q)"], [SWEEP])
    with pytest.raises(cell_margins.MarginError):
        cell_margins.load_curves(tmp_path / "curve.txt", ["v(xcell.q)", "v(xcell.qb)"])
    (tmp_path / "short.txt").write_text("v-sweep v(xcell.q)\n0 1.2\n")
    with pytest.raises(cell_margins.MarginError):
        cell_margins.load_curves(tmp_path / "short.txt", ["v(xcell.q)"])
