#!/usr/bin/env python3
"""Hold margin and write voltage of one cell from the curves of benches/cell.sp."""

import math
import os
import sys
from pathlib import Path

import numpy as np

import spice_output


class MarginError(Exception):
    """The run left curves that can't be judged."""


def load_curves(path, names):
    """Named columns of one of the cell bench's sweeps."""
    table = spice_output.table(path, names=names, rows=3, error=MarginError)
    return [table[name] for name in names]


def hold_margin(qb_forced, q_read, q_forced, qb_read):
    """Side of the largest square in the smaller lobe of the butterfly.

    One curve is q against a forced qb, the other qb against a forced q. In axes
    turned by 45 degrees both curves are single-valued, and the diagonal of a lobe's
    largest square is the widest gap between them along the line q = qb.
    """
    across_a = (q_read - qb_forced) / math.sqrt(2)
    along_a = (q_read + qb_forced) / math.sqrt(2)
    across_b = (q_forced - qb_read) / math.sqrt(2)
    along_b = (q_forced + qb_read) / math.sqrt(2)
    for across, name in ((across_a, "q against qb"), (across_b, "qb against q")):
        if np.any(np.diff(across) == 0) or not (np.all(np.diff(across) > 0) or np.all(np.diff(across) < 0)):
            raise MarginError(f"the curve of {name} does not fall monotonically")
    order_a, order_b = np.argsort(across_a), np.argsort(across_b)
    low = max(across_a.min(), across_b.min())
    high = min(across_a.max(), across_b.max())
    if high <= low:
        raise MarginError("the two transfer curves do not overlap")
    grid = np.linspace(low, high, 4001)
    grid = np.union1d(grid, np.concatenate([across_a, across_b]))
    grid = grid[(grid >= low) & (grid <= high)]
    gap = np.interp(grid, across_a[order_a], along_a[order_a]) - np.interp(grid, across_b[order_b], along_b[order_b])
    if gap.max() <= 0 and gap.min() >= 0:
        raise MarginError("the transfer curves coincide")
    lobes = (gap.max() / math.sqrt(2), -gap.min() / math.sqrt(2))
    return min(lobes), lobes


def write_trip(wordline, q, qb, start_high):
    """Wordline voltage at which the cell flips, by linear interpolation of q - qb."""
    held = (q - qb) if start_high else (qb - q)
    level = max(q[0], qb[0])
    if held[0] < 0.5 * level:
        raise MarginError("the starting state is not held at the first point of the sweep")
    flipped = np.nonzero(held < 0)[0]
    if len(flipped) == 0:
        raise MarginError(f"the cell never flips up to a wordline of {wordline[-1]:.3f} V")
    index = flipped[0]
    share = held[index - 1] / (held[index - 1] - held[index])
    return wordline[index - 1] + share * (wordline[index] - wordline[index - 1])


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        print(f"cell_margins: reading curves in {folder}")
        qb_forced, q_read = load_curves(folder / "hold_q.txt", ["v(xcell.qb)", "v(xcell.q)"])
        q_forced, qb_read = load_curves(folder / "hold_qb.txt", ["v(xcell.q)", "v(xcell.qb)"])
        snm, lobes = hold_margin(qb_forced, q_read, q_forced, qb_read)
        print(f"cell_margins: lobes {lobes[0]:.4f} V and {lobes[1]:.4f} V")

        trips = []
        for name, start_high in (("write_0.txt", True), ("write_1.txt", False)):
            wordline, q, qb = load_curves(folder / name, ["v(wl)", "v(xcell.q)", "v(xcell.qb)"])
            trips.append(write_trip(wordline, q, qb, start_high))
        print(f"cell_margins: writing 0 at {trips[0]:.4f} V, writing 1 at {trips[1]:.4f} V")
    except MarginError as error:
        print(f"cell_margins: {error}", file=sys.stderr)
        return 1
    print(f"hold_snm = {snm:.5f}")
    print(f"write_wl = {max(trips):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
