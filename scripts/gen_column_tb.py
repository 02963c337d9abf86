#!/usr/bin/env python3
"""Type out the column testbenches from their cycle tables."""

import sys
from pathlib import Path

ROWS = 16
RISE_NS = 5.0
HALF_NS = 2.5
EDGE_NS = 0.08
LINE_DELAY_NS = 0.1
SAMPLE_BEFORE_NS = 0.05
HOLD_NS = 100.0
# At the end of a read the core starts the precharge before len falls, 0.16 to 0.54 ns at its
# line drivers in the race bench. The largest head start (ss_cold at 0.96 V) is the latch's hardest
# case, so pre_n and RWL fall at the edge and len falls this long after. len_n moves with len, so
# the latch's input PMOS stays open for the whole head start, where the core's len_n shuts it a little
# before pre_n falls.
PRECHARGE_LEAD_NS = 0.55
# read sense's latch input as the extracted column names it
LATCH_INPUT = "xsense_x"

# Let the step grow to 0.5 ns, so the 100 ns hold runs at a coarse step. Every edge is a
# PWL breakpoint, and the read and write times moved by under 1% against a 10 ps limit.
TMAX_NS = 0.5

# Cycle table: operation, rows, data, high time. The last read is a stored 0 held with the clock stopped high.
CYCLES = [
    ("write", list(range(ROWS)), 0, HALF_NS),
    ("read", [0], 0, HALF_NS),
    ("write", [0], 1, HALF_NS),
    ("read", [0], 1, HALF_NS),
    ("write", list(range(1, ROWS)), 1, HALF_NS),
    ("write", [0], 0, HALF_NS),
    ("read", [0], 0, HOLD_NS),
]


class Wave:
    """A logic level over time, written out as a PWL source with real edges."""

    def __init__(self, initial):
        self.points = [(0.0, initial)]

    def set(self, time_ns, level):
        if level != self.points[-1][1]:
            self.points.append((time_ns, level))

    def pwl(self, invert=False):
        text = []
        for index, (time_ns, level) in enumerate(self.points):
            level = 1 - level if invert else level
            value = "{vdd}" if level else "0"
            if index == 0:
                # ramp with the supply so that nothing starts above its rail
                text.append(f"0 0 2n {value}")
            else:
                previous = "0" if value != "0" else "{vdd}"
                text.append(f"{time_ns:.3f}n {previous} {time_ns + EDGE_NS:.3f}n {value}")
        return "pwl(" + " ".join(text) + ")"


# The short read deck reads the same cells through Q alone, with the last read of a 0 not held.
READ_CYCLES = CYCLES[:-1] + [("read", [0], 0, HALF_NS)]

# The standby deck writes alternate values down the column, then enters standby as the
# control does: precharge off, park on, write drivers tri-stated, every line low.
LEAK_CYCLES = [
    ("write", list(range(0, ROWS, 2)), 0, HALF_NS),
    ("write", list(range(1, ROWS, 2)), 1, HALF_NS),
]
STANDBY_NS = 2000.0
LEAK_WINDOW_NS = 500.0
LEAK_TMAX_NS = 20.0


def schedule(cycles=CYCLES):
    """Waves of every input, the read samples and the end time, all in ns."""
    waves = {name: Wave(0) for name in ["wen", "len", "d"]}
    waves["slp"] = Wave(1)
    waves["pre_n"] = Wave(1)
    for row in range(ROWS):
        waves[f"wl{row}"] = Wave(0)
        waves[f"rwl{row}"] = Wave(0)

    # leave standby and precharge before the first edge
    waves["slp"].set(3.0, 0)
    waves["pre_n"].set(3.0, 0)

    reads = []
    rise = RISE_NS
    for operation, rows, data, high in cycles:
        fall = rise + high
        line_on = rise + LINE_DELAY_NS
        if operation == "write":
            waves["d"].set(line_on, data)
            waves["wen"].set(rise, 1)
            waves["wen"].set(fall, 0)
            for row in rows:
                waves[f"wl{row}"].set(line_on, 1)
                waves[f"wl{row}"].set(fall, 0)
        else:
            waves["pre_n"].set(rise, 1)
            waves["pre_n"].set(fall, 0)
            waves["len"].set(line_on, 1)
            waves["len"].set(fall + PRECHARGE_LEAD_NS, 0)
            for row in rows:
                waves[f"rwl{row}"].set(line_on, 1)
                waves[f"rwl{row}"].set(fall, 0)
            reads.append({"data": data, "start": rise, "sample": fall - SAMPLE_BEFORE_NS,
                          "latched": fall + HALF_NS - SAMPLE_BEFORE_NS, "high": high})
        rise = fall + HALF_NS
    return waves, reads, rise


def sources(waves, emit):
    """Supply, the column's inputs and the column with its next stage on Q."""
    emit("* supply through its source impedance")
    emit("Vsup vsup 0 pwl(0 0 2n {vdd})")
    emit("Rsup vsup vdd 0.5")
    emit("XCdec vdd 0 cparasitic c=1p")
    emit("")
    emit(f"* inputs through 200 Ohm with {EDGE_NS * 1000:.0f} ps edges, complements as opposite PWL")
    for name, wave in waves.items():
        emit(f"V{name} {name}_s 0 {wave.pwl()}")
        emit(f"R{name} {name}_s {name} 200")
    for name in ["wen", "len"]:
        emit(f"V{name}_n {name}_n_s 0 {waves[name].pwl(invert=True)}")
        emit(f"R{name}_n {name}_n_s {name}_n 200")
    emit("")
    emit("Xdut " + " ".join(f"wl{row}" for row in range(ROWS)))
    emit("+ " + " ".join(f"rwl{row}" for row in range(ROWS)))
    emit("+ pre_n slp wen wen_n d len len_n q vdd 0 thura_column")
    emit("")
    emit("* next stage on Q")
    emit("XCq q 0 cparasitic c=10f")
    emit("")


def judge(checks, title, emit):
    """Count the samples (name, node, time in ns, level) that lie more than 10% of the supply off their rail."""
    emit("* supply as settled")
    emit("meas tran supply find v(vdd) at=4n")
    emit("let half = supply / 2")
    emit("let errors = 0")
    emit("")
    emit(title)
    for name, node, time_ns, level in checks:
        emit(f"meas tran {name} find {node} at={time_ns:.3f}n")
        if level:
            emit(f"let errors = errors + ({name} lt 0.9 * supply)")
        else:
            emit(f"let errors = errors + ({name} gt 0.1 * supply)")
    emit('echo "errors = $&errors"')


def count_errors(reads, emit):
    checks = [(f"q_{label}{index}", "v(q)", read[label], read["data"])
              for index, read in enumerate(reads) for label in ["sample", "latched"]]
    judge(checks, "* count wrong reads, before the falling edge and once latched", emit)


def deck():
    waves, reads, end = schedule()
    out = []
    emit = out.append

    emit("THURA column testbench")
    emit("* Written by scripts/gen_column_tb.py. Edit the script, not this file.")
    emit("* Cell 0 is written and read against fifteen neighbours that hold the opposite value,")
    emit(f"* and the read of its 0 is held for {HOLD_NS:.0f} ns with the clock stopped high.")
    emit("")
    sources(waves, emit)
    emit(".option method=gear reltol=1e-4")
    emit(".save v(vdd) v(q) v(rwl0) v(wl0) v(len) v(pre_n) v(xdut.rbl) v(xdut.sns) v(xdut.wbl) v(xdut.xcell0_q) "
         f"v(xdut.{LATCH_INPUT})")
    emit(f".tran 10p {end:.3f}n 0 {TMAX_NS}n")
    emit("")
    emit(".control")
    emit("run")
    emit("")
    count_errors(reads, emit)
    emit("")
    # Q rises for a 1, and the latch input falls for it
    timed = [("t_read", "v(q)", "* read of a 1 and the held read of a 0, RWL to Q at 50%", True),
             ("t_decide", f"v(xdut.{LATCH_INPUT})", "* latch decision, RWL to the latch input at 50%, which falls for a 1", False)]
    for prefix, node, title, rises_for_one in timed:
        emit(title)
        for read in reads[1:]:
            edge = "rise" if bool(read["data"]) == rises_for_one else "fall"
            start = read["start"]
            name = f"{prefix}{read['data']}"
            emit(f"meas tran {name} trig v(rwl0) val=$&half td={start:.3f}n rise=1 targ {node} val=$&half td={start:.3f}n {edge}=1")
            emit(f"let {name}_ns = {name} * 1e9")
            emit(f'echo "{name}_ns = $&{name}_ns"')
        emit("")
    one = next(read for read in reads[1:] if read["data"])
    zero = reads[-1]
    emit("* sense output after the read of a 1")
    emit(f"meas tran t_sense trig v(rwl0) val=$&half td={one['start']:.3f}n rise=1 targ v(xdut.sns) val=$&half td={one['start']:.3f}n rise=1")
    emit("let t_sense_ns = t_sense * 1e9")
    emit('echo "t_sense_ns = $&t_sense_ns"')
    emit("")
    emit("* precharge from the discharged RBL to 0.9 VDD")
    fall = one["start"] + one["high"]
    emit("let precharged = 0.9 * supply")
    emit(f"meas tran t_pre trig v(pre_n) val=$&half td={fall:.3f}n fall=1 targ v(xdut.rbl) val=$&precharged td={fall:.3f}n rise=1")
    emit("let t_precharge_ns = t_pre * 1e9")
    emit('echo "t_precharge_ns = $&t_precharge_ns"')
    emit("")
    emit("* lowest RBL while the read of a 0 is held")
    emit(f"meas tran rbl_min min v(xdut.rbl) from={zero['start'] + 0.5:.3f}n to={zero['start'] + zero['high']:.3f}n")
    emit('echo "rbl_hold_min_v = $&rbl_min"')
    emit("")
    emit("* write of cell 0, WL to the storage node at 50%")
    writes = []
    rise = RISE_NS
    for operation, rows, data, high in CYCLES:
        if operation == "write" and rows == [0]:
            writes.append((data, rise))
        rise += high + HALF_NS
    for data, start in writes:
        edge = "rise" if data else "fall"
        emit(f"meas tran t_write{data} trig v(wl0) val=$&half td={start:.3f}n rise=1 targ v(xdut.xcell0_q) val=$&half td={start:.3f}n {edge}=1")
        emit(f"let t_write{data}_ns = t_write{data} * 1e9")
        emit(f'echo "t_write{data}_ns = $&t_write{data}_ns"')
    emit(".endc")
    emit(".end")
    return "\n".join(out) + "\n"


def read_deck():
    waves, reads, end = schedule(READ_CYCLES)
    out = []
    emit = out.append

    emit("THURA column read through Q")
    emit("* Written by scripts/gen_column_tb.py. Edit the script, not this file.")
    emit("* The reads of the column testbench, judged on Q alone, so that it runs on any drawn column.")
    emit("")
    sources(waves, emit)
    emit(".option method=gear reltol=1e-4")
    emit(".save v(vdd) v(q)")
    emit(f".tran 10p {end:.3f}n 0 {TMAX_NS}n")
    emit("")
    emit(".control")
    emit("run")
    emit("")
    count_errors(reads, emit)
    emit(".endc")
    emit(".end")
    return "\n".join(out) + "\n"


def leak_deck():
    waves, reads, standby = schedule(LEAK_CYCLES)
    end = standby + STANDBY_NS
    waves["slp"].set(standby, 1)
    waves["pre_n"].set(standby, 1)
    out = []
    emit = out.append

    emit("THURA column standby current")
    emit("* Written by scripts/gen_column_tb.py. Edit the script, not this file.")
    emit("* The column is written with alternate values and then held in standby as the control holds it.")
    emit("")
    sources(waves, emit)
    emit("* Let the step grow in standby, where nothing moves but the leaking nodes.")
    emit(".option method=gear reltol=1e-4")
    emit(".save v(vdd) i(vsup)")
    emit(f".tran 10p {end:.3f}n 0 {LEAK_TMAX_NS}n")
    emit("")
    emit(".control")
    emit("run")
    emit("")
    emit(f"* mean supply current over the last {LEAK_WINDOW_NS:.0f} ns, and over the window before it")
    last = end - LEAK_WINDOW_NS
    before = last - LEAK_WINDOW_NS
    emit(f"meas tran i_last avg i(vsup) from={last:.3f}n to={end:.3f}n")
    emit(f"meas tran i_before avg i(vsup) from={before:.3f}n to={last:.3f}n")
    emit(f"let leak_na_per_bit = -i_last / {ROWS} * 1e9")
    emit('echo "leak_na_per_bit = $&leak_na_per_bit"')
    emit("let leak_drift_pct = (i_last - i_before) / i_last * 100")
    emit('echo "leak_drift_pct = $&leak_drift_pct"')
    emit(".endc")
    emit(".end")
    return "\n".join(out) + "\n"


DECKS = {"column_tb.sp": deck, "column_read.sp": read_deck, "column_leak.sp": leak_deck}


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parents[1] / "benches"
    for name, make in DECKS.items():
        target = folder / name
        print(f"gen_column_tb: writing {target}")
        target.write_text(make())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
