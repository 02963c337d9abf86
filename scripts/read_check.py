#!/usr/bin/env python3
"""Judge the reads of a march or leak run from its waveform and read plan."""

import argparse
import csv
import math
import os
import sys
from pathlib import Path

import numpy as np

import spice_output

BITS = 16
ROWS = 16
RAIL_SHARE = 0.1
PERIOD = 5e-9

# values that the benches store in each word: checkerboard, inverse, address in data, zeros, ones
PATTERNS = {
    "checkerboard": [0x5555 if word % 2 == 0 else 0xAAAA for word in range(ROWS)],
    "inverse": [0xAAAA if word % 2 == 0 else 0x5555 for word in range(ROWS)],
    "address": [word * 0x1111 for word in range(ROWS)],
    "zeros": [0x0000] * ROWS,
    "ones": [0xFFFF] * ROWS,
}


class CheckError(Exception):
    """The run left nothing that can be judged."""


def load_wave(path):
    """Columns of the march or leak waveform, with time running forward."""
    wave = spice_output.table(path, names=["time"], error=CheckError)
    if np.any(np.diff(wave["time"]) < 0):
        raise CheckError(f"{path}: time runs backwards")
    return wave


def load_plan(path):
    """Read rows: cycle, word, expected (hex), edge_ns, sample_ns."""
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no read plan {path}")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        try:
            rows.append({"cycle": int(row["cycle"]), "word": int(row["word"]), "expected": int(row["expected"], 16),
                         "edge": float(row["edge_ns"]) * 1e-9, "sample": float(row["sample_ns"]) * 1e-9})
        except (KeyError, TypeError, ValueError) as error:
            raise CheckError(f"{path}: unreadable row {row} ({error})") from None
    if not rows:
        raise CheckError(f"{path}: no reads")
    return rows


def check_plan(plan, wave):
    """Refuse a plan whose rows cannot be the reads of a march or leak run over this waveform."""
    start, end = wave["time"][0], wave["time"][-1]
    previous = None
    for row in plan:
        where = f"read plan, cycle {row['cycle']}"
        if not 0 <= row["word"] < ROWS:
            raise CheckError(f"{where}: word {row['word']} is outside 0 to {ROWS - 1}")
        if not any(values[row["word"]] == row["expected"] for values in PATTERNS.values()):
            raise CheckError(f"{where}: {row['expected']:04x} is not what any pattern stores in word {row['word']}")
        if not 0 < row["sample"] - row["edge"] <= PERIOD:
            raise CheckError(f"{where}: the sample at {row['sample'] * 1e9:.3f} ns is not within one period "
                             f"after its edge at {row['edge'] * 1e9:.3f} ns")
        if row["edge"] < start or row["sample"] > end:
            raise CheckError(f"{where}: {row['edge'] * 1e9:.3f} to {row['sample'] * 1e9:.3f} ns lies outside "
                             f"the run, {start * 1e9:.3f} to {end * 1e9:.3f} ns")
        if previous is not None and (row["cycle"] <= previous["cycle"] or row["edge"] <= previous["sample"]):
            raise CheckError(f"{where}: reads are not in the order of their cycles and edges")
        previous = row


def column(wave, name):
    if name not in wave:
        raise CheckError(f"the waveform has no column {name}")
    return wave[name]


def value_at(wave, name, time):
    times = wave["time"]
    if time < times[0] or time > times[-1]:
        raise CheckError(f"{name} is not simulated at {time * 1e9:.3f} ns")
    return float(np.interp(time, times, column(wave, name)))


def read_happened(wave, read):
    """True when rwlen rose during the read's own cycle."""
    supply = value_at(wave, "v(vdd)", read["sample"])
    return first_crossing(wave["time"], column(wave, "v(rwlen_b)"), supply / 2, read["edge"] - 0.2e-9, read["sample"]) is not None


def correct_bits(wave, plan):
    """Bits of reads that happened whose Q is within 10% of the right rail just before the next rising edge."""
    correct = 0
    for read in plan:
        if not read_happened(wave, read):
            continue
        supply = value_at(wave, "v(vdd)", read["sample"])
        for bit in range(BITS):
            level = value_at(wave, f"v(q{bit})", read["sample"])
            target = supply if (read["expected"] >> bit) & 1 else 0.0
            if abs(level - target) <= RAIL_SHARE * supply:
                correct += 1
    return correct


def first_crossing(times, values, level, start, stop):
    """Time of the first crossing of level in [start, stop], by linear interpolation, or None."""
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        return None
    lo, hi = max(inside[0] - 1, 0), inside[-1]
    above = values[lo:hi + 1] > level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    for change in changes:
        index = lo + change
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= crossing <= stop:
            return crossing
    return None


def access_time(wave, plan):
    """Slowest read that changes Q: rwlen bridge edge at 50% to Q at 50%, in seconds."""
    times = wave["time"]
    rwlen = column(wave, "v(rwlen_b)")
    worst = None
    for read in plan:
        supply = value_at(wave, "v(vdd)", read["sample"])
        before = {bit: value_at(wave, f"v(q{bit})", read["edge"]) for bit in range(BITS)}
        start = first_crossing(times, rwlen, supply / 2, read["edge"] - 0.2e-9, read["sample"])
        if start is None:
            raise CheckError(f"rwlen never rises in the read of cycle {read['cycle']}")
        for bit in range(BITS):
            target = (read["expected"] >> bit) & 1
            was = before[bit] > supply / 2
            if was == bool(target):
                continue
            arrival = first_crossing(times, column(wave, f"v(q{bit})"), supply / 2, start, read["sample"])
            if arrival is None:
                continue
            delay = arrival - start
            worst = delay if worst is None or delay > worst else worst
    if worst is None:
        raise CheckError("no read changed Q, so there is no access time")
    return worst


# Liberty of the kit's standard cells at each supply that has one
# The fast library is at -40 C, so runs at 1.32 V, which are hot, take the typical one.
LIBERTY_BY_SUPPLY = {1.08: "slow", 1.2: "typ", 1.32: "typ"}


def sta_delay_ns(supply, folder="build/control", simulated=None):
    """Control delay from clk to rwlen at a supply, in ns.

    OpenSTA's delay on the Liberty of that supply where the kit has one. At any other supply the
    delay is the one that the march deck simulated on the kit's standard-cell transistors, read
    from the file simulated.
    """
    library = next((name for volts, name in LIBERTY_BY_SUPPLY.items() if abs(supply - volts) < 1e-6), None)
    if library is not None:
        path, figure, source = Path(folder) / f"sta_{library}.txt", "clk_to_rwlen_ns", "OpenSTA"
    elif simulated is None:
        raise CheckError(f"no Liberty at {supply} V, and no simulated control delay is given")
    else:
        path, figure, source = Path(simulated), "t_control_sim_ns", "simulation of the standard cells"
    if not path.is_file():
        raise CheckError(f"no {source} delay file {path}")
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip() == figure:
            try:
                delay = float(value)
            except ValueError:
                raise CheckError(f"{path}: unreadable delay {value.strip()!r}") from None
            if not math.isfinite(delay) or delay <= 0:
                raise CheckError(f"{path}: delay {delay} is not a positive time")
            print(f"read_check: control delay {delay:.4f} ns from {source}, {path}")
            return delay
    raise CheckError(f"{path}: no line {figure}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("wave")
    parser.add_argument("--errors-name", default="errors")
    parser.add_argument("--bits", type=int, required=True, help="bits that the run must read correctly")
    parser.add_argument("--access", action="store_true", help="also print t_access_ns with the STA delay")
    args = parser.parse_args(argv)
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        plan = load_plan(args.plan)
        wave = load_wave(folder / args.wave)
        print(f"read_check: {len(plan)} reads of {BITS} bits from {folder / args.wave}")
        if len(plan) * BITS != args.bits:
            raise CheckError(f"the plan reads {len(plan) * BITS} bits, not {args.bits}")
        check_plan(plan, wave)
        print(f"{args.errors_name} = {args.bits - correct_bits(wave, plan)}")
        if args.access:
            try:
                supply = float(os.environ.get("SIGNOFF_VDD", ""))
            except ValueError:
                supply = math.nan
            if not math.isfinite(supply) or supply <= 0:
                raise CheckError(f"SIGNOFF_VDD {os.environ.get('SIGNOFF_VDD')!r} is not a supply")
            transistors = access_time(wave, plan) * 1e9
            control = sta_delay_ns(supply, simulated=folder / "control_path.txt")
            print(f"t_read_path_ns = {transistors:.4f}")
            print(f"t_control_ns = {control:.4f}")
            print(f"t_access_ns = {transistors + control:.4f}")
    except CheckError as error:
        print(f"read_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
