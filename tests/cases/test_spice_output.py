import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "scripts"))
import spice_output  # noqa: E402


def write(path, text):
    path.write_text(text)
    return path


def test_columns_by_name(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a) v(b)\n0 1.0 2.0\n1e-9 1.5 2.5\n2e-9 3.0 0.5\n")
    table = spice_output.table(path, names=["v(b)"])
    assert np.allclose(table["v(b)"], [2.0, 2.5, 0.5])
    assert np.allclose(table["v(a)"], [1.0, 1.5, 3.0])
    assert np.allclose(table["scale"], table["time"])


def test_caller_error_class(tmp_path):
    class Own(Exception):
        pass
    with pytest.raises(Own):
        spice_output.table(tmp_path / "absent.txt", error=Own)


@pytest.mark.parametrize("text", [
    "0 1.0\n1e-9 1.5\n",                      # no header
    "time v(a)\n0 1.0\n1e-9 oops\n",          # garbled number
    "time v(a)\n0 1.0\n1e-9\n",               # short row
    "time v(a)\n0 1.0\n1e-9 nan\n",           # not finite
    "time v(a)\n0 1.0\n",                     # too few rows
    "",                                        # empty
])
def test_garbled_tables_fail(tmp_path, text):
    with pytest.raises(spice_output.WaveError):
        spice_output.table(write(tmp_path / "wave.txt", text))


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "wave.txt", "time v(a)\n0 1.0\n1e-9 1.5\n")
    with pytest.raises(spice_output.WaveError, match="v\\(b\\)"):
        spice_output.table(path, names=["v(a)", "v(b)"])


def test_printed_figures(tmp_path):
    log = write(tmp_path / "run.log", "noise\nt_read_ns = 1.25\nerrors = 0\nt_read_ns_extra = 9\n")
    assert spice_output.printed(log, ["t_read_ns", "errors"]) == {"t_read_ns": 1.25, "errors": 0.0}


@pytest.mark.parametrize("text", ["errors = oops\n", "errors = inf\n", "other = 1\n"])
def test_printed_garbled_or_missing_fails(tmp_path, text):
    with pytest.raises(spice_output.WaveError):
        spice_output.printed(write(tmp_path / "run.log", text), ["errors"])
