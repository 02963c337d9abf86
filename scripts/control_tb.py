#!/usr/bin/env python3
"""Run the control testbench and reset test in Icarus and print their figures."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

BENCHES = (
    # top module, source, figure, count that must be positive
    ("control_tb", "tests/control/control_tb.sv", "failures", "checks"),
    ("control_reset_tb", "tests/control/control_reset_tb.sv", "unknown_outputs", "samples"),
)


class BenchError(Exception):
    """A bench did not compile, run or report in full."""


def progress(message):
    print(f"control_tb: {message}", file=sys.stderr, flush=True)


def count(text, top, name):
    """The one count that a bench printed as 'TOP: NAME = N'."""
    found = re.findall(rf"^{re.escape(top)}: {re.escape(name)} = (.*)$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{top} printed {len(found)} lines of {name}, expected one")
    if not re.fullmatch(r"\d+", found[0].strip()):
        raise BenchError(f"{top} printed an unreadable {name}: {found[0]!r}")
    return int(found[0])


def figure(text, top, name, coverage):
    """The bench's figure, once it has finished and made at least one check."""
    if not re.search(rf"^{re.escape(top)}: finished at ", text, re.MULTILINE):
        raise BenchError(f"{top} did not finish")
    if count(text, top, coverage) <= 0:
        raise BenchError(f"{top} made no {coverage}")
    return count(text, top, name)


def run_bench(top, source, rtl, out):
    image = out / f"{top}.vvp"
    log = out / f"{top}.log"

    # Compile the bench with the RTL under test
    progress(f"compiling {source} with {rtl}")
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top, source, str(rtl)]
    try:
        result = subprocess.run(command, capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't run iverilog: {error}") from None
    (out / f"{top}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog failed on {top} with status {result.returncode}")

    # Run it and keep its log
    progress(f"running {top}")
    try:
        result = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    except OSError as error:
        raise BenchError(f"can't run vvp: {error}") from None
    log.write_text(result.stdout + result.stderr)
    for line in result.stdout.splitlines():
        if line.startswith(f"{top}:"):
            print(line, file=sys.stderr, flush=True)
    if result.returncode != 0:
        sys.stderr.write(result.stderr)
        raise BenchError(f"vvp stopped {top} with status {result.returncode}")
    return result.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("rtl", nargs="?", default="rtl/thura_control.sv", help="control RTL under test")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR") or "build/control_tb",
                        help="folder for the compiled benches and their logs")
    args = parser.parse_args(argv)
    rtl = Path(args.rtl)
    out = Path(args.out)

    figures = {}
    try:
        if not rtl.is_file():
            raise BenchError(f"no RTL at {rtl}")
        out.mkdir(parents=True, exist_ok=True)
        for top, source, name, coverage in BENCHES:
            if not Path(source).is_file():
                raise BenchError(f"no bench at {source}")
            text = run_bench(top, source, rtl, out)
            figures[name] = figure(text, top, name, coverage)
    except BenchError as error:
        progress(f"FAILED: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
