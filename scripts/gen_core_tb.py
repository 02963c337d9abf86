#!/usr/bin/env python3
"""Type out the core testbench from its cycle table."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from gen_benches import BITS, HIGH, PERIOD, SAMPLE_LEAD, wrap  # noqa: E402
from gen_column_tb import EDGE_NS, Wave, judge  # noqa: E402

FIRST_EDGE_NS = 5.0
# The control's latch and flip-flop outputs (address, data, slp) move after its clock gates do.
OUTPUT_DELAY_NS = 0.3

# Cycle table: operation, word, data. Bit 15, the column farthest from the decoder, differs
# between the two words, and so does every other bit.
CYCLES = [
    ("wake", 0, None),
    ("write", 0, 0x5555),
    ("write", 15, 0xAAAA),
    ("read", 0, None),
    ("read", 15, None),
]

ENABLES = {"write": ("wlen_c", "wen_c"), "read": ("rwlen_c", "len_c")}


def schedule(cycles=CYCLES):
    """Waves of every core input, the reads with their sample times, and the end time, all in ns."""
    waves = {name: Wave(0) for name in ("wlen_c", "rwlen_c", "wen_c", "len_c")}
    waves["slp_c"] = Wave(1)
    waves["pre_c"] = Wave(1)
    waves.update({f"a{bit}": Wave(0) for bit in range(4)})
    waves.update({f"d{bit}": Wave(0) for bit in range(BITS)})

    stored, reads = {}, []
    for index, (operation, word, data) in enumerate(cycles):
        rise = FIRST_EDGE_NS + PERIOD * index
        fall = rise + HIGH

        # leave standby at the first edge, with the precharge on from then
        if operation == "wake":
            waves["slp_c"].set(rise + OUTPUT_DELAY_NS, 0)
            waves["pre_c"].set(rise + OUTPUT_DELAY_NS, 0)
            continue

        # take the address in the low phase before the access
        if index > 0:
            latch = rise - PERIOD + HIGH + OUTPUT_DELAY_NS
            for bit in range(4):
                waves[f"a{bit}"].set(latch, (word >> bit) & 1)

        for name in ENABLES[operation]:
            waves[name].set(rise, 1)
            waves[name].set(fall, 0)
        if operation == "write":
            for bit in range(BITS):
                waves[f"d{bit}"].set(rise + OUTPUT_DELAY_NS, (data >> bit) & 1)
            stored[word] = data
        else:
            # the precharge is off only in the high phase of a read
            waves["pre_c"].set(rise, 1)
            waves["pre_c"].set(fall, 0)
            reads.append({"word": word, "expected": stored[word], "sample": rise + PERIOD - SAMPLE_LEAD})
    end = FIRST_EDGE_NS + PERIOD * len(cycles)
    return waves, reads, end


def deck():
    waves, reads, end = schedule()
    out = []
    emit = out.append

    emit("THURA core testbench")
    emit("* Written by scripts/gen_core_tb.py. Edit the script, not this file.")
    emit("* The core wakes from standby, writes words 0 and 15 and reads them back through its own pins.")
    emit("")
    emit("* supplies through their source impedance")
    emit("Vsup vsup 0 pwl(0 0 2n {vdd})")
    emit("Rsup vsup vdd 0.5")
    emit("Vgnd vgnd 0 0")
    emit("Rgnd vgnd vss 0.5")
    emit("XCsup vdd vss cparasitic c=2p")
    emit("")
    emit(f"* inputs through 200 Ohm with {EDGE_NS * 1000:.0f} ps edges")
    for name, wave in waves.items():
        emit(wrap(f"V{name} {name}_s 0 {wave.pwl()}"))
        emit(f"R{name} {name}_s {name} 200")
    emit("")
    emit("Xcore a3 a2 a1 a0 " + " ".join(f"d{bit}" for bit in range(BITS)))
    emit("+ wlen_c rwlen_c wen_c pre_c slp_c len_c " + " ".join(f"q{bit}" for bit in range(BITS)) + " vdd vss thura_core")
    emit("")
    emit("* next stage on each Q")
    for bit in range(BITS):
        emit(f"XCq{bit} q{bit} 0 cparasitic c=10f")
    emit("")
    # reltol 2e-3 took about 15% less time than 1e-3 on the extracted core, and every Q is
    # judged only once it has settled.
    emit(".option method=gear reltol=2e-3 klu")
    emit(".save v(vdd) " + " ".join(f"v(q{bit})" for bit in range(BITS)))
    emit(f".tran 10p {end:.3f}n 0 0.2n")
    emit("")
    emit(".control")
    emit("run")
    emit("rusage traniter tranpoints trantime")
    emit("")
    checks = [(f"q{bit}_read{index}", f"v(q{bit})", read["sample"], (read["expected"] >> bit) & 1)
              for index, read in enumerate(reads) for bit in range(BITS)]
    judge(checks, "* count wrong bits of each read just before the next rising edge", emit)
    emit(".endc")
    emit(".end")
    return "\n".join(out) + "\n"


def main(argv):
    folder = Path(argv[1]) if len(argv) > 1 else Path(__file__).resolve().parents[1] / "benches"
    target = folder / "core_tb.sp"
    print(f"gen_core_tb: writing {target}")
    target.write_text(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
