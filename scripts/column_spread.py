#!/usr/bin/env python3
"""Spread of the column's read and write times over its mismatch samples."""

import argparse
import math
import re
import sys
from pathlib import Path

import spice_output

FIGURES = ["t_read1_ns", "t_read0_ns", "t_decide1_ns", "t_decide0_ns", "t_write1_ns", "t_write0_ns", "t_sense_ns",
           "t_precharge_ns"]
RUN_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_sample_(?P<sample>\d+)$")


class SpreadError(Exception):
    """The runs hold no figures that can be summed up."""


def read_figures(log):
    """Figures that a column_tb run printed as 'name = value', for the names in FIGURES."""
    found = spice_output.printed(log, FIGURES, error=SpreadError)
    for name, value in found.items():
        if value <= 0:
            raise SpreadError(f"{log}: {name} = {value} is not a positive time")
    return found


def collect(folder):
    """Figures of every mismatch sample, by corner: {corner: {figure: [values]}}."""
    runs = Path(folder) / "spec" / "column_tb"
    if not runs.is_dir():
        raise SpreadError(f"no column_tb runs under {folder}")
    corners = {}
    for run in sorted(runs.iterdir()):
        match = RUN_FOLDER.match(run.name)
        if not match:
            continue
        figures = read_figures(run / "run.log")
        values = corners.setdefault(match["corner"], {name: [] for name in FIGURES})
        for name in FIGURES:
            values[name].append(figures[name])
    if not corners:
        raise SpreadError(f"no mismatch samples under {runs}")
    return corners


def summary(values):
    """Mean, sample standard deviation, least and greatest."""
    count = len(values)
    if count < 2:
        raise SpreadError("a spread needs at least two samples")
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1))
    return mean, sigma, min(values), max(values)


def table(corners):
    lines = ["| Corner | Figure | Samples | Mean (ns) | Sigma (ns) | Least (ns) | Greatest (ns) |",
             "|---|---|---|---|---|---|---|"]
    for corner, figures in corners.items():
        for name in FIGURES:
            mean, sigma, least, greatest = summary(figures[name])
            lines.append(f"| {corner} | {name[:-3]} | {len(figures[name])} | {mean:.4f} | {sigma:.4f} | "
                         f"{least:.4f} | {greatest:.4f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="output folder of a signoff run of signoff/column.toml")
    args = parser.parse_args(argv)
    try:
        corners = collect(args.folder)
        print(f"column_spread: {', '.join(f'{corner} {len(figures[FIGURES[0]])} samples' for corner, figures in corners.items())}")
        print(table(corners))
    except SpreadError as error:
        print(f"column_spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
