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

# rwlen at the core's pin, after the stand-in of the control's output cell
RWLEN = "v(rwlen_c)"
# len at the control's pin and at the columns, behind its line driver
LEN_PIN = "v(len_c)"
LEN = "v(xcore.len)"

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
    """True when rwlen rose at the core's pin during the read's own cycle."""
    supply = value_at(wave, "v(vdd)", read["sample"])
    return first_crossing(wave["time"], column(wave, RWLEN), supply / 2, read["edge"] - 0.2e-9, read["sample"]) is not None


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


def crossings(times, values, level, start, stop):
    """Every crossing of level in [start, stop] as (time, rising), by linear interpolation."""
    inside = np.nonzero((times >= start) & (times <= stop))[0]
    if len(inside) < 2:
        return []
    lo, hi = max(inside[0] - 1, 0), inside[-1]
    above = values[lo:hi + 1] > level
    found = []
    for change in np.nonzero(above[1:] != above[:-1])[0]:
        index = lo + change
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        crossing = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if start <= crossing <= stop:
            found.append((crossing, bool(above[change + 1])))
    return found


def first_crossing(times, values, level, start, stop):
    """Time of the first crossing of level in [start, stop], or None."""
    found = crossings(times, values, level, start, stop)
    return found[0][0] if found else None


def access_time(wave, plan):
    """Slowest read that changes Q: rwlen at the core's pin at 50% to Q at 50%, in seconds."""
    return slowest_read(wave, plan)["delay"]


def slowest_read(wave, plan):
    """The read and bit whose Q changes last after rwlen, with the delay and the time step there."""
    times = wave["time"]
    rwlen = column(wave, RWLEN)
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
            if worst is None or delay > worst["delay"]:
                index = int(np.searchsorted(times, arrival))
                worst = {"read": read, "bit": bit, "start": start, "arrival": arrival, "delay": delay,
                         "step": times[min(index, len(times) - 1)] - times[max(index - 1, 0)]}
    if worst is None:
        raise CheckError("no read changed Q, so there is no access time")
    return worst


def last_crossing(times, values, level, start, stop, falling):
    """Time of the last crossing of level in one direction in [start, stop], or None."""
    found = [time for time, rising in crossings(times, values, level, start, stop) if rising != falling]
    return found[-1] if found else None


def column_net(bit, net):
    """A net inside one column of the drawn core, whose extracted netlist is flat."""
    return f"v(xcore.xarray_xcol{bit}_{net})"


def latch_column(bit):
    return column_net(bit, "xsense_x")


def sense_column(bit):
    return column_net(bit, "sns")


def latch_margin(wave, plan):
    """Tightest read of a 1: the latch node's last fall through half supply before len falls.

    Returns the margin in seconds and the stages of that read: rwlen to its read wordline, the
    wordline to the sense output, the sense output to the latch decision, the decision to Q, each
    at half supply.
    """
    times = wave["time"]
    rwlen, enable = column(wave, RWLEN), column(wave, LEN)
    for name in [f"v(xcore.rwl{row})" for row in range(ROWS)] + [
            probe(bit) for bit in range(BITS) for probe in (sense_column, latch_column)]:
        column(wave, name)
    tightest = None
    for read in plan:
        supply = value_at(wave, "v(vdd)", read["sample"])
        half = supply / 2
        start = first_crossing(times, rwlen, half, read["edge"] - 0.2e-9, read["sample"])
        if start is None:
            raise CheckError(f"rwlen never rises in the read of cycle {read['cycle']}")
        close = last_crossing(times, enable, half, start, read["sample"], falling=True)
        opened = last_crossing(times, column(wave, LEN_PIN), half, start, read["sample"], falling=True)
        if close is None or opened is None:
            raise CheckError(f"len never falls in the read of cycle {read['cycle']}")
        for bit in range(BITS):
            if not (read["expected"] >> bit) & 1:
                continue
            decision = last_crossing(times, column(wave, latch_column(bit)), half, start, close, falling=True)
            if decision is None:
                if value_at(wave, latch_column(bit), close) > half:
                    raise CheckError(f"the latch of bit {bit} never decides in the read of cycle {read['cycle']}")
                continue
            margin = close - decision
            if tightest is None or margin < tightest["margin"]:
                tightest = {"margin": margin, "read": read, "bit": bit, "start": start, "decision": decision,
                            "close": close, "half": half, "len_driver": close - opened}
    if tightest is None:
        raise CheckError("no read of a 1 moved a latch node, so there is no latch margin")
    return tightest | {"stages": read_stages(wave, tightest)}


def read_stages(wave, read):
    """Stage times of one read of a 1 at half supply, in seconds, in the order of the read."""
    times, half = wave["time"], read["half"]
    row, bit, start = read["read"]["word"], read["bit"], read["start"]
    wordline = first_crossing(times, column(wave, f"v(xcore.rwl{row})"), half, start, read["close"])
    sense = first_crossing(times, column(wave, sense_column(bit)), half, start, read["close"])
    arrival = first_crossing(times, column(wave, f"v(q{bit})"), half, read["decision"], read["read"]["sample"])
    if None in (wordline, sense, arrival):
        raise CheckError(f"bit {bit} of the read of cycle {read['read']['cycle']} misses a stage")
    return {"rwl": wordline - start, "trip": sense - wordline, "decide": read["decision"] - sense,
            "q": arrival - read["decision"]}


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
    delay = positive_delay(path, figure)
    print(f"read_check: control delay {delay:.4f} ns from {source}, {path}")
    return delay


def positive_delay(path, figure):
    """One delay printed as 'figure = value' in a file, which must be a positive time."""
    delay = spice_output.printed(path, [figure], error=CheckError)[figure]
    if delay <= 0:
        raise CheckError(f"{path}: delay {delay} is not a positive time")
    return delay


ROUTED_DELAYS = Path("build/control_flow/routed_delays.txt")


# Liberty of len's fall at each supply
# An early len shortens the latch margin, so 1.32 V takes the fast library, whose len falls first.
LEN_LIBERTY_BY_SUPPLY = {1.08: "slow", 1.2: "typ", 1.32: "fast"}


def sta_len_fall_ns(supply, path=ROUTED_DELAYS):
    """OpenSTA's least delay from the falling clock edge to len falling on the routed control, in
    ns, at the Liberty of the supply, or None where the kit has no Liberty."""
    library = next((name for volts, name in LEN_LIBERTY_BY_SUPPLY.items() if abs(supply - volts) < 1e-6), None)
    if library is None:
        return None
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no routed delays {path}")
    return positive_delay(path, f"len_fall_{library}_min_ns")


def latch_margin_ns(tightest, control, len_fall, high=PERIOD / 2 * 1e9):
    """Time from the latch decision to len falling at the control's pin, with the control's delays.

    The bench's rwlen edge comes from its bridge, so the read from rwlen to the decision is taken
    from the run and the control's clock to rwlen from OpenSTA, as the access takes them. len is
    taken at the control's pin, as the read-window budget counts it; the latch itself closes later
    by len's line driver, which is printed apart.
    """
    decided = control + (tightest["decision"] - tightest["start"]) * 1e9
    return high + len_fall - decided


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("wave")
    parser.add_argument("--errors-name", default="errors")
    parser.add_argument("--bits", type=int, required=True, help="bits that the run must read correctly")
    parser.add_argument("--access", action="store_true", help="also print t_access_ns with the STA delay")
    parser.add_argument("--latch", action="store_true", help="also print the latch margin and the read's stages")
    parser.add_argument("--high", type=float, default=PERIOD / 2 * 1e9, help="clock high time of the run, in ns")
    args = parser.parse_args(argv)
    if args.latch and not args.access:
        parser.error("--latch needs --access, whose control delay it takes")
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
            slowest = slowest_read(wave, plan)
            transistors = slowest["delay"] * 1e9
            control = sta_delay_ns(supply, simulated=folder / "control_path.txt")
            print(f"read_check: slowest Q is bit {slowest['bit']} in the read of cycle {slowest['read']['cycle']}, "
                  f"time step there {slowest['step'] * 1e12:.1f} ps")
            print(f"t_read_path_ns = {transistors:.4f}")
            print(f"t_control_ns = {control:.4f}")
            print(f"t_access_ns = {transistors + control:.4f}")
        if args.latch:
            tightest = latch_margin(wave, plan)
            print(f"read_check: tightest latch is bit {tightest['bit']} in the read of cycle {tightest['read']['cycle']}, "
                  f"{tightest['margin'] * 1e9:.4f} ns before len falls in the bench")
            print(f"t_decide_path_ns = {(tightest['decision'] - tightest['start']) * 1e9:.4f}")
            for name, value in tightest["stages"].items():
                print(f"t_stage_{name}_ns = {value * 1e9:.4f}")
            print(f"t_len_driver_ns = {tightest['len_driver'] * 1e9:.4f}")
            len_fall = sta_len_fall_ns(supply)
            if len_fall is None:
                print(f"read_check: no Liberty at {supply} V, so no latch margin with the control's delays")
            else:
                print(f"latch_margin_ns = {latch_margin_ns(tightest, control, len_fall, args.high):.4f}")
    except CheckError as error:
        print(f"read_check: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
