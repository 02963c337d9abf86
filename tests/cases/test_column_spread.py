"""Spread of the column's times on run folders with known answers."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import column_spread  # noqa: E402


def make_run(root, name, figures):
    """Write one run folder whose log prints figures as ngspice's echo does."""
    folder = root / "spec" / "column_tb" / name
    folder.mkdir(parents=True)
    lines = ["errors = 0", "t_read1             =  8.5e-10 targ=  2.0e-08 trig=  2.0e-08"]
    lines += [f"{key} = {value}" for key, value in figures.items()]
    (folder / "run.log").write_text("\n".join(lines) + "\n")


def figures(read1, **others):
    values = {name: 0.5 for name in column_spread.FIGURES}
    values["t_read1_ns"] = read1
    values.update(others)
    return values


def test_known_mean_and_sigma(tmp_path):
    for index, read1 in enumerate([0.8, 1.0, 1.2], start=1):
        make_run(tmp_path, f"sf_cold_sample_{index}", figures(read1))
    make_run(tmp_path, "sf_cold", figures(5.0))
    corners = column_spread.collect(tmp_path)
    mean, sigma, least, greatest = column_spread.summary(corners["sf_cold"]["t_read1_ns"])
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.2)
    assert (least, greatest) == (0.8, 1.2)


@pytest.mark.parametrize("order", [[0.3, 0.9], [0.9, 0.3]])
def test_extremes_in_either_order(tmp_path, order):
    for index, value in enumerate(order, start=1):
        make_run(tmp_path, f"fs_hot_sample_{index}", figures(0.5, t_write1_ns=value))
    corners = column_spread.collect(tmp_path)
    _mean, _sigma, least, greatest = column_spread.summary(corners["fs_hot"]["t_write1_ns"])
    assert (least, greatest) == (0.3, 0.9)


def test_corners_are_kept_apart(tmp_path):
    make_run(tmp_path, "sf_cold_sample_1", figures(1.0))
    make_run(tmp_path, "sf_cold_sample_2", figures(1.0))
    make_run(tmp_path, "fs_hot_sample_1", figures(2.0))
    make_run(tmp_path, "fs_hot_sample_2", figures(2.0))
    corners = column_spread.collect(tmp_path)
    assert corners["sf_cold"]["t_read1_ns"] == [1.0, 1.0]
    assert corners["fs_hot"]["t_read1_ns"] == [2.0, 2.0]


def test_missing_folder_log_or_figure_fails(tmp_path, capsys):
    assert column_spread.main([str(tmp_path / "absent")]) == 1
    empty = tmp_path / "spec" / "column_tb" / "sf_cold_sample_1"
    empty.mkdir(parents=True)
    with pytest.raises(column_spread.SpreadError):
        column_spread.collect(tmp_path)
    (empty / "run.log").write_text("errors = 0\nt_read1_ns = 0.8\n")
    with pytest.raises(column_spread.SpreadError):
        column_spread.collect(tmp_path)


def test_garbled_or_negative_figure_fails(tmp_path):
    make_run(tmp_path, "sf_cold_sample_1", figures(1.0, t_read0_ns="nan"))
    with pytest.raises(column_spread.SpreadError):
        column_spread.collect(tmp_path)
    other = tmp_path / "other"
    make_run(other, "sf_cold_sample_1", figures(-0.4))
    with pytest.raises(column_spread.SpreadError):
        column_spread.collect(other)


def test_one_sample_has_no_spread(tmp_path):
    make_run(tmp_path, "sf_cold_sample_1", figures(1.0))
    with pytest.raises(column_spread.SpreadError):
        column_spread.table(column_spread.collect(tmp_path))
