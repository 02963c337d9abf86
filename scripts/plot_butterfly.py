#!/usr/bin/env python3
"""THURA hold butterfly plot"""

# The curves come from nominal runs of benches/cell.sp (schematic cell) at 1.08 V, which
# `make butterfly` makes with signoff sim into build/bitfail/butterfly.

import argparse
import datetime
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cell_margins  # noqa: E402


def largest_squares(qb_forced, q_read, q_forced, qb_read):
    """Lower-left corner and side of the largest square in each lobe, in (qb, q)."""
    across_a = (q_read - qb_forced) / math.sqrt(2)
    along_a = (q_read + qb_forced) / math.sqrt(2)
    across_b = (q_forced - qb_read) / math.sqrt(2)
    along_b = (q_forced + qb_read) / math.sqrt(2)
    order_a, order_b = np.argsort(across_a), np.argsort(across_b)
    grid = np.linspace(max(across_a.min(), across_b.min()), min(across_a.max(), across_b.max()), 8001)
    top = np.interp(grid, across_a[order_a], along_a[order_a])
    bottom = np.interp(grid, across_b[order_b], along_b[order_b])
    gap = top - bottom
    squares = []
    for index in (int(np.argmax(gap)), int(np.argmin(gap))):
        low, high = sorted((top[index], bottom[index]))
        corner_q = (low + grid[index]) / math.sqrt(2)
        corner_qb = (low - grid[index]) / math.sqrt(2)
        squares.append((corner_qb, corner_q, (high - low) / math.sqrt(2)))
    return squares


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("runs", help="output folder of signoff sim of the cell bench")
    parser.add_argument("png")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--vdd", type=float, default=1.08)
    args = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(1, len(args.corners), figsize=(3.2 * len(args.corners), 3.4), dpi=100)
    axes = np.atleast_1d(axes)
    for axis, corner in zip(axes, args.corners):
        folder = Path(args.runs) / "spec" / "cell" / f"{corner}_vdd_{args.vdd:g}"
        print(f"plot_butterfly: reading curves in {folder}")
        try:
            qb_forced, q_read = cell_margins.load_curves(folder / "hold_q.txt", ["v(xcell.qb)", "v(xcell.q)"])
            q_forced, qb_read = cell_margins.load_curves(folder / "hold_qb.txt", ["v(xcell.q)", "v(xcell.qb)"])
            margin, lobes = cell_margins.hold_margin(qb_forced, q_read, q_forced, qb_read)
        except cell_margins.MarginError as error:
            print(f"plot_butterfly: {error}", file=sys.stderr)
            return 1

        # check the drawn squares against the hold margin as measured
        squares = largest_squares(qb_forced, q_read, q_forced, qb_read)
        if not np.allclose(sorted(side for _x, _y, side in squares), sorted(lobes), atol=2e-3):
            print(f"plot_butterfly: squares {squares} differ from the lobes {lobes}", file=sys.stderr)
            return 1
        print(f"plot_butterfly: {corner} hold margin {margin:.4f} V, lobes {lobes[0]:.4f} and {lobes[1]:.4f} V")

        axis.plot(qb_forced, q_read, color="tab:blue", lw=1.2, label="Q against forced QB")
        axis.plot(qb_read, q_forced, color="tab:red", lw=1.2, label="QB against forced Q")
        for corner_qb, corner_q, side in squares:
            axis.add_patch(plt.Rectangle((corner_qb, corner_q), side, side, fill=False, color="0.3", lw=0.8, ls="--"))
        axis.set_title(f"{corner}, {args.vdd:g} V: hold margin {1000 * margin:.0f} mV", fontsize=9)
        axis.set_xlabel("QB (V)", fontsize=8)
        axis.set_ylabel("Q (V)", fontsize=8)
        axis.set_aspect("equal")
        axis.set_xlim(0, args.vdd)
        axis.set_ylim(0, args.vdd)
        axis.tick_params(labelsize=7)
        axis.grid(lw=0.3, alpha=0.5)
    axes[0].legend(fontsize=6.5, loc="upper right")
    made = datetime.date.fromtimestamp((Path(args.runs) / "spec").stat().st_mtime).isoformat()
    figure.text(0.5, 0.01, f"Nominal schematic cell, cell bench run by make butterfly on {made}", ha="center", fontsize=7)
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(args.png, dpi=100)
    print(f"plot_butterfly: wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
