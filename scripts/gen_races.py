#!/usr/bin/env python3
"""Type out the THURA falling-edge race deck and its read plan."""

import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_benches import (CONTROL_OUTPUTS, EDGE, HIGH, ROWS, control_start, deck, idle, plan, read,  # noqa: E402
                         routed_delays, start, timeline, write, write_plan)

ZEROS = 0x0000
ONES = 0xFFFF
LOW_ROW = 0
HIGH_ROW = ROWS - 1
# ns after the falling edge in which a wordline glitch is looked for
GLITCH_WINDOW = 1.5

# Control output edges that take their least routed delay, the early side of a falling-edge race.
# address against wlen and rwlen: a_q moves when its latch opens at the falling edge, both ways
# precharge against len: pre_n falls at the same edge and must find the latch shut
# data against wen: d_q moves at the rising edge, half a period after wen fell
# wlen, rwlen, wen and len must fall first and take their greatest delay, as does every rise.
EARLY = {(signal, edge) for signal in CONTROL_OUTPUTS if signal.startswith(("a_q", "d_q"))
         for edge in ("rise", "fall")} | {("pre_n", "fall")}
ADDRESS_PINS = [f"a_q{bit}_c" for bit in range(4)]


def race_cycles():
    """Accesses whose falling edges race the next address or the precharge.

    Rows 0 and 15 differ in every address bit. Each row that a glitch would reach holds the
    inverse of what the glitch would put there or read from it, and is read afterwards. Q
    powers up high, so the read of zeros comes first and the read of ones then changes Q.
    """
    return start() + [
        write(LOW_ROW, ZEROS),
        # a write then an access of another row: a WL 0 glitch writes ones into zeros
        write(HIGH_ROW, ONES),
        # a read then a write of another row: an RWL 15 glitch would read ones
        read(LOW_ROW, ONES),
        write(HIGH_ROW, ONES),
        # every bit reads a one, so len must close before pre_n restores RBL
        read(HIGH_ROW, ZEROS),
        # simulated only up to the sample of the read before it
        idle(a=HIGH_ROW),
    ]


def glitches(cycles):
    """(name, node, cycle) of each wordline that must stay low after a falling edge."""
    found = []
    for index, cycle in enumerate(cycles[:-1]):
        following = cycles[index + 1]
        if not (cycle["rst_n"] and cycle["men"]) or following["a"] == cycle["a"]:
            continue
        if cycle["we"] or cycle["re"]:
            line = "wl" if cycle["we"] else "rwl"
            found.append((f"{line}{following['a']}_c{index}", f"xcore.{line}{following['a']}", index))
    return found


def race_tail(cycles, high):
    def tail(edges, stops):
        lines = control_start() + [""]

        # peak of each wordline that a late enable and an early address would raise
        lines.append("* highest level of each wordline of the next row just after the falling edge")
        for name, node, index in glitches(cycles):
            fall = edges[index] + high
            lines += [
                f"meas tran peak_{name} max v({node}) from={fall:.3f}n to={fall + GLITCH_WINDOW:.3f}n",
                f"let glitch_{name}_v = peak_{name}",
                f"echo \"glitch_{name}_v = $&glitch_{name}_v\"",
            ]

        # address against the wordline enable at the core's pins, after each access that changes row
        lines += ["", "* time from the wordline enable falling to the first address bit moving, at the core's pins"]
        for name, _, index in glitches(cycles):
            window = f"td={edges[index] + high - EDGE:.3f}n"
            enable = "wlen_c" if name.startswith("wl") else "rwlen_c"
            lines.append("let half = 0.5 * v(vdd)[length(v(vdd)) - 1]")
            lines.append(f"meas tran t_enable_c{index} when v({enable})=$&half fall=1 {window}")
            for pin in ADDRESS_PINS:
                lines.append(f"meas tran t_{pin}{index} when v({pin})=$&half cross=1 {window}")
            lines += [
                f"compose address_c{index} values " + " ".join(f"$&t_{pin}{index}" for pin in ADDRESS_PINS),
                f"let address_margin_c{index}_ns = (vecmin(address_c{index}) - t_enable_c{index}) * 1e9",
                f"echo \"address_margin_c{index}_ns = $&address_margin_c{index}_ns\"",
            ]

        # pre_n against len, len_n and the read wordline inside the core, at the end of every read
        # len_n shuts the latch's input PMOS, so it is len_n that the precharge races.
        lines += ["", "* precharge start against the latch enables and RWL, at the line drivers' outputs"]
        reads = [index for index, cycle in enumerate(cycles) if cycle["re"] and cycle["rst_n"]]
        for index in reads:
            fall = edges[index] + high
            window = f"td={fall - EDGE:.3f}n"
            lines += [
                "let half = 0.5 * v(vdd)[length(v(vdd)) - 1]",
                f"meas tran t_len_c{index} when v(xcore.len)=$&half fall=1 {window}",
                f"meas tran t_pre_c{index} when v(xcore.pre_n)=$&half fall=1 {window}",
                f"let precharge_lead_c{index}_ns = (t_pre_c{index} - t_len_c{index}) * 1e9",
                f"echo \"precharge_lead_c{index}_ns = $&precharge_lead_c{index}_ns\"",
                f"meas tran t_len_n_c{index} when v(xcore.len_n)=$&half rise=1 {window}",
                f"let len_n_lead_c{index}_ns = (t_pre_c{index} - t_len_n_c{index}) * 1e9",
                f"echo \"len_n_lead_c{index}_ns = $&len_n_lead_c{index}_ns\"",
                f"meas tran t_rwl_c{index} when v(xcore.rwl{cycles[index]['a']})=$&half fall=1 {window}",
                f"let rwl_lag_c{index}_ns = (t_rwl_c{index} - t_pre_c{index}) * 1e9",
                f"echo \"rwl_lag_c{index}_ns = $&rwl_lag_c{index}_ns\"",
            ]
        return lines + [
            "",
            "* outputs for the read check",
            "wrdata races_wave.txt v(vdd) v(rwlen_c) " + " ".join(f"v(q{bit})" for bit in range(16)),
            ".endc",
        ]
    return tail


def race_deck(cycles, delays, high=HIGH):
    """The core with every routed control delay, saved and run only as far as the last read's sample."""
    edges, _, _ = timeline(cycles)
    text = deck("THURA falling-edge race testbench", cycles, race_tail(cycles, high), delays=delays, high=high,
                early=EARLY)
    text = text.replace("Written by scripts/gen_benches.py.", "Written by scripts/gen_races.py.", 1)

    # wordlines and enables for the figures above
    nodes = {node for _, node, _ in glitches(cycles)} | {"xcore.len", "xcore.len_n", "xcore.pre_n", "wlen_c"}
    nodes |= set(ADDRESS_PINS) | {f"xcore.rwl{cycle['a']}" for cycle in cycles if cycle["re"] and cycle["rst_n"]}
    saved = " ".join(f"v({node})" for node in sorted(nodes))
    text, count = re.subn(r"^(\.save .*)$", lambda match: f"{match.group(1)} {saved}", text,
                          count=1, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("gen_races: the deck has no .save line")

    # stop just after the last sample, because the final cycle only carries it
    stop = edges[-1] + EDGE
    text, count = re.subn(r"^\.tran 1n \S+ 0 10n$", f".tran 1n {stop:.3f}n 0 10n", text, count=1, flags=re.MULTILINE)
    if count != 1:
        raise SystemExit("gen_races: the deck has no .tran line")
    return text


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("benches")
    cycles = race_cycles()
    edges, _, _ = timeline(cycles)
    (folder / "races.sp").write_text(race_deck(cycles, routed_delays()))
    plan_path = folder / "races_plan.csv"
    write_plan(plan_path, plan(cycles, edges))
    plan_path.write_text(plan_path.read_text().replace("scripts/gen_benches.py", "scripts/gen_races.py", 1))
    print(f"gen_races: {len(cycles)} cycles, {len(plan(cycles, edges))} reads, "
          f"{len(glitches(cycles))} wordlines watched")


if __name__ == "__main__":
    main()
