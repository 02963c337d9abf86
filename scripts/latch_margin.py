#!/usr/bin/env python3
"""Output latch margin of a march run: Q at half supply to len falling, for the slowest read."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from read_check import BITS, CheckError, column, first_crossing, load_plan, load_wave, value_at  # noqa: E402

LATCH_ENABLE = "v(xcore.len)"


def latch_margins(wave, plan):
    """(margin in seconds, cycle, bit) of every bit that a read changes.

    The margin runs from Q crossing half supply to the core's len falling through half supply
    in the same cycle. A bit that must change and never crosses before len falls fails the run.
    """
    times = wave["time"]
    enable = column(wave, LATCH_ENABLE)
    margins = []
    for read in plan:
        supply = value_at(wave, "v(vdd)", read["sample"])
        if value_at(wave, LATCH_ENABLE, read["edge"]) > supply / 2:
            raise CheckError(f"len is already high at the edge of the read of cycle {read['cycle']}")
        opened = first_crossing(times, enable, supply / 2, read["edge"], read["sample"])
        if opened is None:
            raise CheckError(f"len never rises in the read of cycle {read['cycle']}")
        closed = first_crossing(times, enable, supply / 2, opened + 1e-12, read["sample"])
        if closed is None:
            raise CheckError(f"len never falls in the read of cycle {read['cycle']}")
        for bit in range(BITS):
            was = value_at(wave, f"v(q{bit})", read["edge"]) > supply / 2
            if was == bool((read["expected"] >> bit) & 1):
                continue
            arrival = first_crossing(times, column(wave, f"v(q{bit})"), supply / 2, read["edge"], read["sample"])
            if arrival is None:
                raise CheckError(f"Q{bit} never reaches half supply in the read of cycle {read['cycle']}")
            margins.append((closed - arrival, read["cycle"], bit))
    if not margins:
        raise CheckError("no read changed Q, so there is no latch margin")
    return margins


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plan")
    parser.add_argument("wave")
    args = parser.parse_args(argv)
    try:
        plan = load_plan(args.plan)
        wave = load_wave(args.wave)
        print(f"latch_margin: {len(plan)} reads from {args.wave}")
        margins = latch_margins(wave, plan)
    except CheckError as error:
        print(f"latch_margin: {error}", file=sys.stderr)
        return 1
    margin, cycle, bit = min(margins)
    print(f"latch_margin: slowest read is Q{bit} in cycle {cycle}")
    print(f"latch_margin_ns = {margin * 1e9:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
