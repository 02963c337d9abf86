#!/usr/bin/env python3
"""THURA read waves at the slow corner"""

# The waves come from a nominal run of a copy of benches/column_tb.sp (extracted column) at
# ss_cold and 1.08 V, which `make read-worst` writes with the deck step below and runs with
# signoff sim. The copy differs from the bench only in writing the waves out.

import argparse
import datetime
import sys
from pathlib import Path

import numpy as np

import spice_output

SIGNALS = ["v(rwl0)", "v(xdut.rbl)", "v(xdut.sns)", "v(q)", "v(len)"]
LABELS = {"v(rwl0)": "RWL0", "v(xdut.rbl)": "RBL", "v(xdut.sns)": "sns", "v(q)": "Q", "v(len)": "len"}

# read of a 1 after cell 0 was written to 1
READ_START_NS = 19.8
READ_END_NS = 23.4

CONFIG = """# THURA column bench with its read waves written out, for the datasheet
include = "signoff/column.toml"

[[bench]]
name = "read_worst"
deck = "{deck}"
"""


class WaveError(Exception):
    """The bench or its waves can't be used."""


def write_deck(bench, folder):
    """Copy of the column bench that writes the read waves, and a configuration that runs it."""
    bench, folder = Path(bench), Path(folder)
    if not bench.is_file():
        raise WaveError(f"no bench {bench}")
    lines = bench.read_text().splitlines()
    lines = [line for line in lines if not line.startswith("* Written by")]
    lines[0:1] = ["THURA column testbench, read waves written out",
                  f"* Copied from {bench.as_posix()} by scripts/plot_read_worst.py, which adds the wrdata line."]
    runs = [index for index, line in enumerate(lines) if line.strip() == "run"]
    if len(runs) != 1:
        raise WaveError(f"{bench}: expected one 'run' line, found {len(runs)}")
    lines[runs[0] + 1:runs[0] + 1] = ["", "* write the read waves", "set wr_singlescale", "set wr_vecnames",
                                      f"wrdata read_worst.txt {' '.join(SIGNALS)}"]
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "read_worst.sp"
    deck.write_text("\n".join(lines) + "\n")
    (folder / "read_worst.toml").write_text(CONFIG.format(deck=deck.as_posix()))
    print(f"plot_read_worst: wrote {deck} and {folder / 'read_worst.toml'}")


def load_waves(path):
    """Time and the plotted columns of the worst-corner read."""
    return spice_output.table(path, names=["time"] + SIGNALS, rows=10, error=WaveError)


def plot(waves_path, png):
    waves = load_waves(waves_path)
    time_ns = waves["time"] * 1e9
    shown = (time_ns >= READ_START_NS) & (time_ns <= READ_END_NS)
    if np.count_nonzero(shown) < 10:
        raise WaveError(f"{waves_path}: too few points from {READ_START_NS} to {READ_END_NS} ns")
    supply = float(np.max(waves["v(rwl0)"]))
    q = waves["v(q)"][shown]
    if q[0] > supply / 2 or q[-1] < supply / 2:
        raise WaveError(f"{waves_path}: Q does not rise in the read shown")
    enable = waves["v(len)"][shown]
    falling = np.nonzero((enable[:-1] >= supply / 2) & (enable[1:] < supply / 2))[0]
    if len(falling) != 1:
        raise WaveError(f"{waves_path}: len falls {len(falling)} times in the read shown, not once")
    index = falling[0]
    times = time_ns[shown]
    len_fall = times[index] + (enable[index] - supply / 2) / (enable[index] - enable[index + 1]) * (times[index + 1] - times[index])
    print(f"plot_read_worst: {np.count_nonzero(shown)} points, supply {supply:.3f} V, len falls at {len_fall:.3f} ns")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 3.6), dpi=100)
    # len rises with RWL in this bench, so only its falling edge is marked
    colors = {"v(rwl0)": "tab:blue", "v(xdut.rbl)": "tab:orange", "v(xdut.sns)": "tab:green", "v(q)": "tab:red"}
    for name, color in colors.items():
        axis.plot(time_ns[shown], waves[name][shown], color=color, lw=1.2, label=LABELS[name])
    axis.axhline(supply / 2, color="0.6", lw=0.5, ls="--")
    axis.axvline(len_fall, color="0.4", lw=0.8, ls=":")
    axis.text(len_fall - 0.05, 0.3, "len falls", rotation=90, ha="right", fontsize=7, color="0.3")
    axis.set_xlabel("Time (ns)", fontsize=8)
    axis.set_ylabel("Voltage (V)", fontsize=8)
    axis.set_xlim(READ_START_NS, READ_END_NS)
    axis.tick_params(labelsize=7)
    axis.grid(lw=0.3, alpha=0.5)
    axis.legend(fontsize=7, loc="center right")
    axis.set_title("Read of a 1 at ss_cold, 1.08 V", fontsize=9)
    made = datetime.date.fromtimestamp(Path(waves_path).stat().st_mtime).isoformat()
    figure.text(0.5, 0.01, f"Nominal extracted column, copy of the column bench run by make read-worst on {made}. "
                "RWL is driven by the bench.", ha="center", fontsize=6)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(png, dpi=100)
    print(f"plot_read_worst: wrote {png} ({Path(png).stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    deck = steps.add_parser("deck", help="write the copy of the bench and its configuration")
    deck.add_argument("bench")
    deck.add_argument("folder")
    drawing = steps.add_parser("plot", help="plot the waves of a run of the copy")
    drawing.add_argument("waves")
    drawing.add_argument("png")
    args = parser.parse_args(argv)
    try:
        if args.step == "deck":
            write_deck(args.bench, args.folder)
        else:
            plot(args.waves, args.png)
    except WaveError as error:
        print(f"plot_read_worst: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
