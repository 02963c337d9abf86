#!/usr/bin/env python3
"""Type out the THURA march and leak decks and their read plans."""

import csv
import sys
from pathlib import Path

from read_check import latch_column, sense_column

PERIOD = 5.0        # ns, 200 MHz
HIGH = PERIOD / 2   # ns, clock high time
FIRST_EDGE = 10.0   # ns, after the supply ramp
EDGE = 0.1          # ns, clock and input edges
LAUNCH = 0.3        # ns, inputs move this long after a rising edge, as a datapath register drives them
SAMPLE_LEAD = 0.05  # ns, Q is judged this long before the next rising edge
ROWS = 16
BITS = 16
RAMP_NS = 5.0       # ns, supply ramp at power-up
RAMP_POINT_NS = 0.2 # ns, breakpoint spacing along the ramp
# Each read gets two breakpoints, each just ahead of the Q crossings of a corner at the run's
# supply: at 1.08 V the skewed corners cross 1.5 to 1.65 ns after the edge and ss_cold 1.97 to
# 2.06 ns. ngspice restarts at a breakpoint at a tenth of its step and doubles it, so the crossing
# falls in a step of about 30 to 130 ps, where a 0.25 ns step made the read up to 50 ps late by
# linear interpolation. Each breakpoint costs about four time points. At 0.96, 1.2 and 1.32 V
# one corner runs, and the first point sits 0.1 ns ahead of the second.
# breakpoints after the rising edge in ns, by supply: 0.96, 1.08, 1.2 and 1.32 V
READ_BREAKPOINTS_NS = {"low": (2.65, 2.75), "slow": (1.45, 1.95), "typ": (1.05, 1.15), "fast": (0.75, 0.85)}
# The standby current was flat from 2.1 us on, so the window starts 0.4 us later, which
# leaves room for the line drivers' own switched rails to settle more slowly.
STANDBY_NS = 3000.0  # ns with the clock stopped
LEAK_WINDOW_NS = 500.0

CHECKERBOARD = [0x5555 if word % 2 == 0 else 0xAAAA for word in range(ROWS)]
INVERSE = [value ^ 0xFFFF for value in CHECKERBOARD]
ADDRESS = [word * 0x1111 for word in range(ROWS)]

# control outputs in the order of the d_cosim output vector, most significant bit first
CONTROL_OUTPUTS = [f"a_q{bit}" for bit in (3, 2, 1, 0)] + [f"d_q{bit}" for bit in range(15, -1, -1)] + [
    "wlen", "rwlen", "wen", "pre_n", "slp", "len"]
# control inputs in the order of the d_cosim input vector, most significant bit first
CONTROL_INPUTS = ["clk", "rst_n", "men", "we", "re"] + [f"a{bit}" for bit in (3, 2, 1, 0)] + [
    f"d{bit}" for bit in range(15, -1, -1)]

# output stage of the standard cell that drives each control output in the routed netlist
# (and2_2 for the enables; a21o_1, inv_1, dllrq_1 and dfrbpq_1 end in the same inverter as inv_1)
STANDARD_CELLS = {"wlen": "and2", "rwlen": "and2", "wen": "and2", "len": "and2", "pre_n": "inv", "slp": "inv"}
STANDARD_CELLS.update({f"a_q{bit}": "inv" for bit in range(4)})
STANDARD_CELLS.update({f"d_q{bit}": "inv" for bit in range(BITS)})


def idle(**levels):
    cycle = {"rst_n": 1, "men": 1, "we": 0, "re": 0, "a": 0, "d": 0}
    cycle.update(levels)
    return cycle


def write(word, data):
    return idle(we=1, a=word, d=data)


def read(word, data_on_bus):
    return idle(re=1, a=word, d=data_on_bus)


def start():
    """One cycle in reset, then the wake cycle that the control ignores."""
    return [idle(rst_n=0), idle()]


def pattern(values):
    """Write every word, then read them back starting with the word just written."""
    cycles = [write(word, values[word]) for word in range(ROWS)]
    order = [ROWS - 1] + list(range(ROWS - 1))
    cycles += [read(word, values[word] ^ 0xFFFF) for word in order]
    return cycles


def march_cycles():
    cycles = start()
    for values in (CHECKERBOARD, INVERSE, ADDRESS):
        cycles += pattern(values)
    return cycles + [idle()]


def leak_cases():
    """Stored pattern, the word read before standby, so that Q is left low, high and mixed, and
    whether every word is read back after the wake. Zeros and ones read back every cell holding
    each value, so the checkerboard is not read back."""
    return [("zeros", [0] * ROWS, 0, True), ("ones", [0xFFFF] * ROWS, 0, True),
            ("checkerboard", CHECKERBOARD, 0, False)]


def leak_cycles():
    cycles = start()
    for name, values, word, read_back in leak_cases():
        cycles += [write(row, values[row]) for row in range(ROWS)]
        cycles += [read(word, values[word] ^ 0xFFFF)]
        cycles += [idle(men=0), idle(men=0), dict(idle(men=0), stop=name), idle(men=0)]
        cycles += [idle()]
        if read_back:
            cycles += [read(row, values[row] ^ 0xFFFF) for row in range(ROWS)]
    return cycles + [idle()]


def timeline(cycles):
    """Rising-edge time of every cycle; a cycle marked stop holds the clock low after its low phase."""
    edges, time, stops = [], FIRST_EDGE, []
    for cycle in cycles:
        edges.append(time)
        time += PERIOD
        if "stop" in cycle:
            stops.append((cycle["stop"], time, time + STANDBY_NS))
            time += STANDBY_NS
    return edges, stops, time


def levels(cycles, edges, signal):
    """Value of one control input in every cycle, launched after the previous rising edge."""
    points = []
    for index, cycle in enumerate(cycles):
        if signal.startswith("a") or signal.startswith("d"):
            bus, bit = signal[0], int(signal[1:])
            value = (cycle[bus] >> bit) & 1
        else:
            value = cycle[signal]
        launch = 0.0 if index == 0 else edges[index - 1] + LAUNCH
        points.append((launch, value))
    return points


def pwl(points, edge=EDGE):
    """PWL text of a 0/1 sequence of (time ns, level), with real edges."""
    words, last = [f"0 {{vdd*{points[0][1]}}}"], points[0][1]
    for time, value in points[1:]:
        if value != last:
            words.append(f"{time:.3f}n {{vdd*{last}}} {time + edge:.3f}n {{vdd*{value}}}")
            last = value
    return "pwl(" + " ".join(words) + ")"


def supply_pwl():
    """Linear 5 ns supply ramp from 0 V, with a breakpoint every 0.2 ns up to the first clock edge.

    The breakpoints after the ramp keep the step short while the latches settle. With the step
    grown long there, the march stopped with 'timestep too small' near 7.6 ns at sf_cold.
    """
    steps = round(RAMP_NS / RAMP_POINT_NS)
    words = [f"{RAMP_NS * k / steps:.1f}n {{vdd*{k / steps:.2f}}}" for k in range(steps + 1)]
    settle = round((FIRST_EDGE - RAMP_NS) / RAMP_POINT_NS)
    words += [f"{RAMP_NS + RAMP_POINT_NS * k:.1f}n {{vdd}}" for k in range(1, settle)]
    return "pwl(" + " ".join(words) + ")"


def read_breakpoint(which):
    """Time of one of the read's breakpoints after its rising edge, chosen by the supply."""
    start = {name: values[which] * 1e-9 for name, values in READ_BREAKPOINTS_NS.items()}
    return (f"{{vdd < 1.0 ? {start['low']:.4g} : (vdd < 1.15 ? {start['slow']:.4g} : "
            f"(vdd < 1.26 ? {start['typ']:.4g} : {start['fast']:.4g}))}}")


def read_steps_pwl(cycles, edges):
    """A level source whose corners are breakpoints where Q moves in every read."""
    words = ["0 0"]
    for index, cycle in enumerate(cycles):
        if cycle["re"] and not cycle["we"] and cycle["rst_n"] and cycle["men"]:
            words.append(f"{{{edges[index] * 1e-9:.4e}+qfirst}} 0 {{{edges[index] * 1e-9:.4e}+qbreak}} 0")
    return "pwl(" + " ".join(words) + ")"


def clock_pwl(edges, high=HIGH):
    words = ["0 0"]
    for edge in edges:
        words.append(f"{edge - EDGE / 2:.3f}n 0 {edge + EDGE / 2:.3f}n {{vdd}}")
        fall = edge + high
        words.append(f"{fall - EDGE / 2:.3f}n {{vdd}} {fall + EDGE / 2:.3f}n 0")
    return "pwl(" + " ".join(words) + ")"


def wrap(text, width=100):
    """Split a long source line into continuation lines."""
    lines, current = [], ""
    for word in text.split(" "):
        if len(current) + len(word) + 1 > width and current:
            lines.append(current)
            current = "+ " + word
        else:
            current = f"{current} {word}" if current else word
    return "\n".join(lines + [current])


def plan(cycles, edges):
    """One row for every read: when its rwlen rises, when Q is judged, and what Q must hold."""
    rows = []
    for index, cycle in enumerate(cycles):
        if cycle["re"] and cycle["rst_n"] and cycle["men"] and index + 1 < len(cycles):
            rows.append({"cycle": index, "word": cycle["a"], "expected": f"{expected(cycles, index):04x}",
                         "edge_ns": f"{edges[index]:.3f}", "sample_ns": f"{edges[index + 1] - SAMPLE_LEAD:.3f}"})
    return rows


def expected(cycles, index):
    """The word last written to the address that cycle reads."""
    word = cycles[index]["a"]
    for cycle in reversed(cycles[:index]):
        if cycle["we"] and cycle["a"] == word:
            return cycle["d"]
    raise ValueError(f"cycle {index} reads word {word} before any write")


def control_path():
    """The control's clk to rwlen path on the kit's standard cells, on its own supply."""
    return [
        "* control path from clk to rwlen on the kit's standard-cell transistors",
        "* The cells are those of the slowest OpenSTA path, with their side inputs at the levels of",
        "* a read, and the pins of a second set of line drivers load them as the core's pins do.",
        wrap(f"Vrep vdd_rep 0 {supply_pwl()}"),
        "Xrep_and rwlen_rep clk_src vdd_rep vdd_rep 0 sg13g2_and2_2",
        "Xrep_pre pre_rep clk_src vdd_rep 0 vdd_rep 0 sg13g2_a21o_1",
        "Xrep_pins 0 pre_rep rwlen_rep 0 0 rwlen_rep rep_wen rep_wen_n rep_pre_n rep_len rep_len_n rep_slp",
        "+ rep_wlen rep_rwlen vdd_rep 0 thura_line_drivers",
        "",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        "",
    ]


ROUTED_DELAYS = Path("build/control_flow/routed_delays.txt")

# The routed control has a Liberty at 1.08 V (slow) and 1.2 V (typ) only. At 0.96 V its slow
# delays are stretched by the ratio of the clk to rwlen path simulated on the kit's standard-cell
# transistors at 0.96 and 1.08 V at ss_cold in the march (0.4636 against 0.3227 ns, run E).
LOW_SUPPLY_STRETCH = 1.437


def routed_delays(path=ROUTED_DELAYS):
    """Latest rise and fall delay of each control output from its clock edge, in ns, by library."""
    if not Path(path).is_file():
        raise SystemExit(f"gen_benches: no routed delays {path}; run make control-flow")
    delays = {}
    for line in Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if line.startswith("#") or not value:
            continue
        delays[name.strip()] = float(value)
    return delays


# The kit's corner sections scale each device type's oxide thickness (toxo): 0.96 at ff, 1.00 at
# tt, 1.04 at ss, 1.02 and 0.98 at the skewed corners. A deck reads the process from them,
# because numparam can't read .temp and the supply alone takes ff_hot for tt.
LIBRARY_CONDITIONS = [
    ".param control_fast = {abs(vdd - 1.32) < 0.01 && sg13g2_lv_nmos_toxo < 0.99 && sg13g2_lv_pmos_toxo < 0.99}",
    ".param control_typ = {abs(vdd - 1.2) < 0.01 && abs(sg13g2_lv_nmos_toxo - 1) < 0.01"
    " && abs(sg13g2_lv_pmos_toxo - 1) < 0.01}",
    ".param control_slow = {abs(vdd - 1.08) < 0.01 && (sg13g2_lv_nmos_toxo > 0.99 || sg13g2_lv_pmos_toxo > 0.99)}",
]


def delay_models(delays, early=()):
    """One digital buffer a control output with its routed delays at the corner's own library.

    Each (signal, edge) in early takes its least delay and every other edge its greatest. A
    condition with no library of its own (ff at 1.08 V, ss at 1.32 V) takes the fast library's
    least delay and the slow library's greatest, which bound it on either side.
    """
    lines = LIBRARY_CONDITIONS[:]
    for signal in CONTROL_OUTPUTS:
        edges = []
        for edge in ("rise", "fall"):
            kind = "min" if (signal, edge) in early else "max"
            try:
                fast, typ, slow = (delays[f"{signal}_{edge}_{library}_{kind}_ns"] for library in ("fast", "typ", "slow"))
                bound = delays[f"{signal}_{edge}_fast_min_ns"] if kind == "min" else slow
            except KeyError as error:
                raise SystemExit(f"gen_benches: no routed delay {error.args[0]}") from None
            low = slow * LOW_SUPPLY_STRETCH
            edges.append(f"{edge}_delay={{vdd < 1.0 ? {low:.4f}e-9 : control_fast ? {fast:.4f}e-9 : "
                         f"control_typ ? {typ:.4f}e-9 : control_slow ? {slow:.4f}e-9 : {bound:.4f}e-9}}")
        lines.append(f".model delay_{signal} d_buffer({' '.join(edges)})")
    return lines


def latch_probes():
    """Nodes that the read check times each read by: len at the pin and at the columns, every read
    wordline, and the sense output and latch node of every column (extracted names)."""
    probes = ["v(len_c)", "v(xcore.len)"] + [f"v(xcore.rwl{row})" for row in range(ROWS)]
    probes += [sense_column(bit) for bit in range(BITS)]
    probes += [latch_column(bit) for bit in range(BITS)]
    return probes


def deck(title, cycles, tail, with_control_path=False, shunt=False, delays=None, high=HIGH, read_probes=False,
         max_step=10.0, early=()):
    edges, stops, end = timeline(cycles)
    lines = [title, "* Written by scripts/gen_benches.py. Edit the script, not this file.", ""]
    lines += [
        "* supplies: core vdd, which the energy and leakage rows read, and logic vddl",
        "* Both ramp over 5 ns with a breakpoint every 0.2 ns. A long time step across the",
        "* subthreshold part of the ramp stalled Newton near 0.4 V.",
        wrap(f"Vvdd vdd_src 0 {supply_pwl()}"),
        "Rvdd vdd_src vdd 0.5",
        "XCvdd vdd 0 cparasitic c=2p",
        wrap(f"Vvddl vddl_src 0 {supply_pwl()}"),
        "Rvddl vddl_src vddl 0.5",
        "XCvddl vddl 0 cparasitic c=1p",
        "",
        "* clock source behind 200 Ohm into the clock receiver",
        wrap(f"Vclk clk_src 0 {clock_pwl(edges, high)}"),
        "Rclk clk_src clk_pin 200",
        "Xclkrx clk_pin clk_a vddl 0 bench_buffer_small",
        "",
        "* control inputs behind 1 kOhm, as a datapath register drives them",
    ]
    for signal in CONTROL_INPUTS[1:]:
        lines.append(wrap(f"V{signal} {signal}_src 0 {pwl(levels(cycles, edges, signal))}"))
        lines.append(f"R{signal} {signal}_src {signal}_a 1k")
        lines.append(f"XC{signal} {signal}_a 0 cparasitic c=5f")
    lines += [
        "",
        "* access control in Verilator through d_cosim",
        ".model bench_adc adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)",
        "* The bridges' 50 ps ramps only feed the stand-ins, which shape the real edges. With 10 ps",
        "* ramps each control edge forced a run of tiny steps.",
        ".model bench_dac dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=50p t_fall=50p)",
        ".model bench_control d_cosim(simulation=\"$ROOT/build/control/thura_control.so\" delay=10p)",
        "Aadc [" + " ".join(f"{signal}_a" for signal in CONTROL_INPUTS) + "]",
        "+ [" + " ".join(f"{signal}_d" for signal in CONTROL_INPUTS) + "] bench_adc",
        "Acontrol [" + " ".join(f"{signal}_d" for signal in CONTROL_INPUTS) + "]",
        "+ [" + " ".join(f"{signal}_o" for signal in CONTROL_OUTPUTS) + "] bench_control",
    ]
    bridged = "o"
    if delays is not None:
        lines += [
            "",
            "* routed delay of each control output from its clock edge, at the corner's library",
            "* The delays are OpenSTA's on the routed control with its wires and pin loads (make",
            "* control-flow): slow at 1.08 V, typ at tt and fast at ff_hot, told apart by the supply and",
            "* the kit's process parameters. The early side of a race takes its least delay and every",
            "* other edge its greatest. They count the output stage into its pin, which the stand-ins",
            "* below model again, so each edge arrives a little late.",
        ]
        lines += delay_models(delays, early)
        lines += [f"Adelay_{signal} {signal}_o {signal}_r delay_{signal}" for signal in CONTROL_OUTPUTS]
        bridged = "r"
    lines += [
        "Adac [" + " ".join(f"{signal}_{bridged}" for signal in CONTROL_OUTPUTS) + "]",
        "+ [" + " ".join(f"{signal}_b" for signal in CONTROL_OUTPUTS) + "] bench_dac",
        "",
        "* stand-ins on vddl for the standard cells that drive the control outputs",
    ]
    for signal in CONTROL_OUTPUTS:
        lines.append(f"Xbuf_{signal} {signal}_b {signal}_c vddl 0 bench_standin_{STANDARD_CELLS[signal]}")
    lines += [
        "",
        "* macro core",
        "Xcore " + " ".join(f"a_q{bit}_c" for bit in (3, 2, 1, 0)) + " " + " ".join(f"d_q{bit}_c" for bit in range(BITS)),
        "+ wlen_c rwlen_c wen_c pre_n_c slp_c len_c " + " ".join(f"q{bit}" for bit in range(BITS)) + " vdd 0 thura_core",
        "",
        "* output loads",
    ]
    lines += [f"XCq{bit} q{bit} 0 cparasitic c=10f" for bit in range(BITS)]
    lines += [""]
    saved = "v(vdd) i(vvdd) v(vddl) i(vvddl) v(rwlen_c) " + " ".join(f"v(q{bit})" for bit in range(BITS))
    if read_probes:
        lines += [
            "* two breakpoints in every read just before Q crosses half supply",
            f".param qfirst={read_breakpoint(0)}",
            f".param qbreak={read_breakpoint(1)}",
            wrap(f"Vread_steps read_steps 0 {read_steps_pwl(cycles, edges)}"),
            "",
        ]
        saved += " " + " ".join(latch_probes())
    if with_control_path:
        lines += control_path()
        saved += " v(clk_src) v(rwlen_rep) v(vdd_rep)"
    lines += [
        "* clock receiver",
        ".subckt bench_buffer_small in out vddl vss",
        "XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
        "XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u",
        "XMP2 out mid vddl vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u",
        "XMN2 out mid vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u",
        ".ends bench_buffer_small",
        "",
        "* Each stand-in is a small inverter and then the output stage of its standard cell, with",
        "* the devices and sizes of the kit's netlist and the side inputs at their levels in an access.",
        ".subckt bench_standin_inv in out vddl vss",
        "XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
        "XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u",
        "XMP2 out mid vddl vddl sg13_lv_pmos w=1.12u l=0.13u ng=1 as=0.3808p ad=0.3808p ps=2.92u pd=2.92u",
        "XMN2 out mid vss vss sg13_lv_nmos w=0.74u l=0.13u ng=1 as=0.2516p ad=0.2516p ps=2.16u pd=2.16u",
        ".ends bench_standin_inv",
        ".subckt bench_standin_and2 in out vddl vss",
        "XMP1 mid in vddl vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u",
        "XMN1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u",
        "XMP2 out mid vddl vddl sg13_lv_pmos w=2.24u l=0.13u ng=2 as=0.7616p ad=0.4256p ps=5.84u pd=3u",
        "XMN2 out mid vss vss sg13_lv_nmos w=1.48u l=0.13u ng=2 as=0.5032p ad=0.2812p ps=4.32u pd=2.24u",
        ".ends bench_standin_and2",
        "",
        ".include $ROOT/cells/thura_core.sp",
        "",
        f"* Let the step grow to {max_step:g} ns when the clock is stopped. Edges are PWL breakpoints, so",
        "* they are still resolved, and the run takes about half as long as with a 50 ps limit.",
        "* Use KLU. The default sparse solver filled the matrix in at ss_cold, where nearly every",
        "* conductance is tiny at the start of the ramp, and took seconds on each iteration.",
        "* Keep reltol at 1e-3. At 2e-3 the whole core extracted stopped on 'timestep too small' at",
        "* ss_cold and sf_cold, after a singular matrix at the inner gate of a tail NMOS.",
        ".option method=gear reltol=1e-3 klu",
    ]
    if shunt:
        lines += [
            "* Put 1 TOhm from every node to ground. With the column extracted, the march stopped with",
            "* 'timestep too small' just after power-up at sf_cold, and each shunt carries about 1 pA.",
            ".option rshunt=1e12",
        ]
    lines += [
        ".save " + saved,
        f".tran 1n {end:.3f}n 0 {max_step:g}n",
        "",
    ]
    lines += tail(edges, stops)
    return "\n".join(lines) + "\n"


def control_start():
    """Control lines ahead of the run."""
    return [
        ".control",
        "* Keep trtol at its default of 7. ngspice drops it to 1 for the whole circuit when XSPICE",
        "* devices are present, which doubles the time points, and the bridges mark their own edges.",
        "set xtrtol=7",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        "rusage traniter tranpoints trantime",
    ]


def march_tail(cycles):
    def tail(edges, stops):
        accesses = [index for index, cycle in enumerate(cycles) if cycle["rst_n"] and (cycle["we"] or cycle["re"])]
        start, stop = edges[accesses[0]], edges[accesses[-1] + 1]
        first_read = next(index for index in accesses if cycles[index]["re"] and not cycles[index]["we"])
        return control_start() + [
            "",
            "* energy per access, core supply and logic supply apart",
            "let p_core = -v(vdd) * i(vvdd)",
            f"meas tran e_core integ p_core from={start:.3f}n to={stop:.3f}n",
            f"let energy_pj = e_core / {len(accesses)} * 1e12",
            "echo \"energy_pj = $&energy_pj\"",
            "let p_logic = -v(vddl) * i(vvddl)",
            f"meas tran e_logic integ p_logic from={start:.3f}n to={stop:.3f}n",
            f"let energy_vddl_pj = e_logic / {len(accesses)} * 1e12",
            "echo \"energy_vddl_pj = $&energy_vddl_pj\"",
            "",
            "* control delay from clk to rwlen on the standard cells, at the first read",
            "let half = 0.5 * v(vdd_rep)[length(v(vdd_rep)) - 1]",
            f"meas tran t_control_path trig v(clk_src) val=$&half rise=1 td={edges[first_read] - 1:.3f}n",
            f"+ targ v(rwlen_rep) val=$&half rise=1 td={edges[first_read] - 1:.3f}n",
            "let t_control_sim_ns = t_control_path * 1e9",
            "echo \"t_control_sim_ns = $&t_control_sim_ns\"",
            "echo \"t_control_sim_ns = $&t_control_sim_ns\" > control_path.txt",
            "",
            "* outputs for the read check",
            wrap("wrdata march_wave.txt v(vdd) v(rwlen_c) " + " ".join(f"v(q{bit})" for bit in range(BITS))
                 + " " + " ".join(latch_probes())),
            ".endc",
        ]
    return tail


def leak_tail(edges, stops):
    lines = control_start() + [""]
    for name, begin, end in stops:
        window = f"from={end - LEAK_WINDOW_NS:.3f}n to={end:.3f}n"
        before = f"from={end - 2 * LEAK_WINDOW_NS:.3f}n to={end - LEAK_WINDOW_NS:.3f}n"
        lines += [
            f"* standby after the {name} pattern, core and logic supplies over the last window",
            f"meas tran i_{name} avg i(vvdd) {window}",
            f"let leak_{name} = -i_{name} / {ROWS * BITS} * 1e9",
            f"let leak_na_per_bit = leak_{name}",
            "echo \"leak_na_per_bit = $&leak_na_per_bit\"",
            f"meas tran il_{name} avg i(vvddl) {window}",
            f"let leak_vddl_{name} = -il_{name} / {ROWS * BITS} * 1e9",
            f"let leak_vddl_na_per_bit = leak_vddl_{name}",
            "echo \"leak_vddl_na_per_bit = $&leak_vddl_na_per_bit\"",
            "",
            "* change of the core current from the window before, to show that standby has settled",
            f"meas tran ib_{name} avg i(vvdd) {before}",
            f"let leak_drift_pct = 100 * (i_{name} - ib_{name}) / i_{name}",
            "echo \"leak_drift_pct = $&leak_drift_pct\"",
            "",
        ]
    lines += [
        "* outputs for the read check after each wake",
        "wrdata leak_wave.txt v(vdd) v(rwlen_c) " + " ".join(f"v(q{bit})" for bit in range(BITS)),
        ".endc",
    ]
    return lines


def write_plan(path, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# Written by scripts/gen_benches.py. Edit the script, not this file.\n")
        writer = csv.DictWriter(handle, fieldnames=["cycle", "word", "expected", "edge_ns", "sample_ns"])
        writer.writeheader()
        writer.writerows(rows)


def main():
    # The march with the routed control's delays runs outside CI (make march-routed): its
    # staggered output edges take about 75% more time points than CI's time allows.
    # --high NS sets the clock's high time, and the core's len is kept for the latch margin.
    if len(sys.argv) in (3, 5) and sys.argv[1] == "--routed":
        high = HIGH
        if len(sys.argv) == 5:
            if sys.argv[3] != "--high":
                raise SystemExit(f"gen_benches: unknown option {sys.argv[3]}")
            high = float(sys.argv[4])
            if not 0 < high < PERIOD:
                raise SystemExit(f"gen_benches: a high time of {high} ns is not within the {PERIOD} ns period")
        cycles = march_cycles()
        target = Path(sys.argv[2])
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(deck("THURA march testbench with the routed control's delays", cycles,
                               march_tail(cycles), with_control_path=True, shunt=True, delays=routed_delays(),
                               high=high, read_probes=True))
        print(f"gen_benches: {target}, the march with routed control delays, clock high {high:.3f} ns")
        return
    folder = Path("benches")
    cycles = march_cycles()
    edges, _, _ = timeline(cycles)
    (folder / "march.sp").write_text(deck("THURA march testbench", cycles, march_tail(cycles), with_control_path=True, shunt=True,
                                          read_probes=True))
    write_plan(folder / "march_plan.csv", plan(cycles, edges))
    print(f"gen_benches: march, {len(cycles)} cycles, {len(plan(cycles, edges))} reads")

    cycles = leak_cycles()
    edges, _, _ = timeline(cycles)
    # The standby windows take 100 ns steps. With 10 ns the three of them cost 800 time points, and
    # the currents came out the same to four digits.
    (folder / "leak.sp").write_text(deck("THURA standby leakage testbench", cycles, leak_tail, max_step=100.0))
    write_plan(folder / "leak_plan.csv", plan(cycles, edges))
    print(f"gen_benches: leak, {len(cycles)} cycles, {len(plan(cycles, edges))} reads")


if __name__ == "__main__":
    main()
