#!/usr/bin/env python3
"""THURA bit-fail probability plot"""

# The points come from the record that model/bit_fail.py writes (make bitfail), which names
# the sign-off run whose samples it fitted and the date of the fit.

import argparse
import math
import sys
import tomllib
from pathlib import Path

FLOOR = -50
COLORS = {"ss_cold": "tab:green", "sf_cold": "tab:blue", "fs_hot": "tab:red"}


def load(path):
    """Run, sweep rows by corner and results from the record."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"no record {path}")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: {error}") from None
    for section in ("run", "sweep", "result"):
        if section not in record:
            raise ValueError(f"{path}: no [{section}]")
    corners = {}
    for row in record["sweep"]:
        corners.setdefault(row["corner"], []).append(row)
    return record["run"], corners, record["result"]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        run, corners, results = load(args.record)
    except ValueError as error:
        print(f"plot_bitfail: {error}", file=sys.stderr)
        return 1
    print(f"plot_bitfail: {', '.join(corners)} from {run['name']}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(6.0, 4.0), dpi=100)
    for corner, rows in corners.items():
        rows = sorted(rows, key=lambda row: row["vdd"])
        supplies = [row["vdd"] for row in rows]
        color = COLORS.get(corner, "0.3")
        for key, style, label in (("log10_p_bit", "--", "bit"), ("log10_p_macro", "-", "macro, 256 bits")):
            values = [max(row[key], FLOOR - 5) for row in rows]
            axis.plot(supplies, values, style, marker="o", ms=3, color=color, lw=1.2, label=f"{corner}, {label}")

    target = results[0]["target_p_macro"]
    axis.axhline(math.log10(target), color="0.4", lw=0.8, ls=":")
    axis.text(1.31, math.log10(target) + 0.6, f"P = {target:g}", ha="right", fontsize=7, color="0.3")
    axis.set_ylim(FLOOR, 1)
    axis.set_xlim(0.88, 1.34)
    axis.set_xlabel("Supply (V)", fontsize=8)
    axis.set_ylabel("log10 of fail probability", fontsize=8)
    axis.tick_params(labelsize=7)
    axis.grid(lw=0.3, alpha=0.5)
    axis.legend(fontsize=7, loc="lower left")
    axis.set_title("Bit and macro fail probability against supply", fontsize=9)
    footer = (f"Model on the mismatch samples of {run['name']} (schematic cell, extracted column), fitted {run['date']}.\n"
              f"A read fails when the latch input crosses half supply later than {run['clock_high_ns'] + run['len_fall_ns']:g} ns after the clock edge, when len falls.\n"
              f"Points below 1e{FLOOR} are drawn at the bottom edge.")
    figure.text(0.5, 0.01, footer, ha="center", fontsize=6.5)
    figure.tight_layout(rect=(0, 0.1, 1, 1))
    figure.savefig(args.png, dpi=100)
    print(f"plot_bitfail: wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
