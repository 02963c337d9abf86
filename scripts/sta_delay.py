#!/usr/bin/env python3
"""Clock to rwlen delay from an OpenSTA path report."""

import argparse
import math
import re
import sys
from pathlib import Path

START = "clk"
END = "rwlen"
FIGURE = "clk_to_rwlen_ns"
TIME_SCALE_NS = {"fs": 1e-6, "ps": 1e-3, "ns": 1.0, "us": 1e3, "ms": 1e6, "s": 1e9}


class ReportError(Exception):
    """The report holds no clk to rwlen delay that can be trusted."""


def time_unit_ns(text):
    """Nanoseconds per reported time unit, from the report_units table."""
    match = re.search(r"^\s*time\s+([0-9.eE+-]*)\s*(fs|ps|ns|us|ms|s)\s*$", text, re.MULTILINE)
    if match is None:
        raise ReportError("no time unit in the report")
    factor = float(match.group(1)) if match.group(1) else 1.0
    return factor * TIME_SCALE_NS[match.group(2)]


def arrival(text):
    """Data arrival time of the one max path from clk to a rising rwlen, in report units."""
    paths = [block for block in re.split(r"^(?=Startpoint:)", text, flags=re.MULTILINE) if block.startswith("Startpoint:")]
    if len(paths) != 1:
        raise ReportError(f"expected one path, found {len(paths)}")
    path = paths[0]

    # Check the ends and the kind of path
    header = {
        "Startpoint": rf"^Startpoint:\s+{START}\s+\(input port",
        "Endpoint": rf"^Endpoint:\s+{END}\s+\(output port",
        "Path Type": r"^Path Type:\s+max\s*$",
    }
    for name, pattern in header.items():
        if not re.search(pattern, path, re.MULTILINE):
            raise ReportError(f"the path has the wrong {name.lower()}")
    if not re.search(rf"\s\^\s+{END}\s+\(out\)\s*$", path, re.MULTILINE):
        raise ReportError(f"{END} does not rise at the end of the path")
    if not re.search(rf"\s\^\s+{START}\s+\(in\)\s*$", path, re.MULTILINE):
        raise ReportError(f"{START} does not rise at the start of the path")

    # Read the arrival time
    found = re.findall(r"^\s*(\S+)\s+data arrival time\s*$", path, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"expected one data arrival time, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise ReportError(f"unreadable arrival time {found[0]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise ReportError(f"arrival time {value} is not a positive delay")
    return value


def delay_ns(text):
    return arrival(text) * time_unit_ns(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="OpenSTA output of scripts/sta_control.tcl")
    parser.add_argument("output", help="file that receives the figure line")
    args = parser.parse_args(argv)
    report = Path(args.report)
    try:
        if not report.is_file():
            raise ReportError(f"no report {report}")
        delay = delay_ns(report.read_text())
    except ReportError as error:
        print(f"sta_delay: {report}: {error}", file=sys.stderr)
        return 1
    line = f"{FIGURE} = {delay:.4f}"
    Path(args.output).write_text(line + "\n")
    print(f"sta_delay: {report} gives {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
