"""THURA read model decks"""

from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
ROWS = 16
BITS = 16

# row read by the reference, address 1111
READ_ROW = 15
# bridge edge of the reference read, and the window after it
EDGE_NS = 0.5
WINDOW_NS = 3.0
MAX_STEP_PS = 25
RAMP_NS = 0.05
# top of the RBL sweeps against the supply, above the precharge release's overshoot
SWEEP_TOP = 1.2
# source impedance of every driven input, as a small gate's output
SOURCE_OHMS = 200
Q_LOAD = "10f"
# largest step from a wave to its PWL, in volts
PWL_TOLERANCE = 0.5e-3

# stand-in of the standard cell that drives each control output, as in the march
STANDINS = {"wlen": "and2", "rwlen": "and2", "wen": "and2", "len": "and2", "pre_n": "inv", "slp": "inv"}
STANDINS.update({f"a_q{bit}": "inv" for bit in range(4)})
STANDINS.update({f"d_q{bit}": "inv" for bit in range(BITS)})

# port order of the column, the extracted one and the schematic alike
COLUMN_PORTS = ([f"wl{row}" for row in range(ROWS)] + [f"rwl{row}" for row in range(ROWS)]
                + ["pre_n", "slp", "wen", "wen_n", "d", "len", "len_n", "q", "vdd", "vss"])


class DeckError(Exception):
    """A deck can't be written from what was given."""


def spice_lines(text):
    """Logical SPICE lines, with continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.rstrip())
    return lines


def subckt(text, name):
    """Lines of one subcircuit, from its .subckt line to its .ends line."""
    lines, inside = [], False
    for line in spice_lines(text):
        words = line.split()
        if not words:
            continue
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if inside or lines:
                raise DeckError(f"subcircuit {name} is defined twice")
            inside = True
        if inside:
            lines.append(line)
            if head == ".ends":
                inside = False
    if not lines:
        raise DeckError(f"no subcircuit {name}")
    if inside:
        raise DeckError(f"subcircuit {name} has no .ends")
    return lines


def column_naming(netlist_text):
    """Separator between a cell's instance and its node inside the column: '_' once extracted."""
    body = " ".join(subckt(netlist_text, "thura_column")).lower().split()
    if "xcell0_q" in body:
        return "_"
    if any(word.startswith("xcell0") for word in body):
        return "."
    raise DeckError("the column holds no cell xcell0")


def devices_only_column(netlist_text, name="thura_column_devices"):
    """The column with every capacitor taken out and the subcircuit renamed."""
    lines = subckt(netlist_text, "thura_column")
    words = lines[0].split()
    ports = [word.lower() for word in words[2:]]
    if ports != COLUMN_PORTS:
        raise DeckError(f"the column's ports are {' '.join(ports)}, not {' '.join(COLUMN_PORTS)}")
    kept = [" ".join([words[0], name] + words[2:])]
    kept += [line for line in lines[1:-1] if line.split() and line.split()[0][0].lower() != "c"]
    return kept + [f".ends {name}"]


def standins(march_text):
    """Stand-in subcircuits of the march deck."""
    lines = []
    for kind in sorted(set(STANDINS.values())):
        lines += subckt(march_text, f"bench_standin_{kind}")
    return lines


def head(title, header, netlist):
    return [title, f".include {header}", f".include {netlist}", ""]


def control_tail(run_lines, output, vectors):
    return [
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        *run_lines,
        f"wrdata {output} " + " ".join(vectors),
        ".endc",
        ".end",
    ]


def forced_cell(name, rbl, rwl, value, vdd):
    """One cell with its storage nodes held by sources, write port closed."""
    high, low = (vdd, 0) if value else (0, vdd)
    return [
        f"X{name} vdd vdd {rbl} 0 {rwl} vdd 0 thura_cell",
        f"Vq_{name} x{name}.q 0 {high}",
        f"Vqb_{name} x{name}.qb 0 {low}",
    ]


def blocks_deck(header, netlist, vdd, points=400):
    """Read ports, keeper and sense inverter on one swept RBL, and the precharged level.

    RBL is swept past the supply by the precharge release's overshoot.
    """
    lines = head("* THURA model blocks: read ports, keeper, sense trip, precharge level", header, netlist)
    lines += [
        f"Vvdd vdd 0 {vdd}",
        f"Vrwl rwl_on 0 {vdd}",
        "Vrbl nrbl 0 0",
        "",
        "* selected port, driver on, RWL high",
        "Vmsel nrbl nsel 0",
        *forced_cell("sel", "nsel", "rwl_on", 1, vdd),
        "",
        "* fifteen unselected ports, drivers on, RWL low",
        "Vmleak nrbl nleak 0",
    ]
    for row in range(1, ROWS):
        lines += forced_cell(f"leak{row}", "nleak", "0", 1, vdd)
    lines += [
        "",
        "* selected port holding the other value, RWL high",
        "Vmoff nrbl noff 0",
        *forced_cell("off", "noff", "rwl_on", 0, vdd),
        "",
        "* sense and latch, transparent, with the keeper gated by its output",
        "Vmsense nrbl nsense 0",
        "Xsense nsense vdd 0 sns qs vdd 0 thura_read_sense",
        f"XCqs qs 0 cparasitic c={Q_LOAD}",
        "Vmkeep nrbl nkeep 0",
        "Xpre nkeep vdd 0 sns vdd 0 thura_precharge",
        "",
        "* precharged RBL against sixteen leaking ports",
        "Xprecharge npre 0 0 0 vdd 0 thura_precharge",
    ]
    for row in range(ROWS):
        lines += forced_cell(f"hold{row}", "npre", "0", 1, vdd)
    lines += ["", f".dc Vrbl 0 {vdd * SWEEP_TOP:.6g} {vdd / points:.6g}", ""]
    lines += control_tail(["run"], "blocks.txt",
                          ["i(vmsel)", "i(vmleak)", "i(vmoff)", "i(vmkeep)", "v(sns)", "v(npre)"])
    return "\n".join(lines) + "\n"


def ports_deck(header, netlist, vdd, rbl_points=400, rwl_points=24):
    """Selected read port on a swept RBL, for each level of its RWL."""
    lines = head("* THURA model: read port against RBL and RWL", header, netlist)
    lines += [
        f"Vvdd vdd 0 {vdd}",
        "Vrwl rwl 0 0",
        "Vrbl nrbl 0 0",
        "Vmsel nrbl nsel 0",
        *forced_cell("sel", "nsel", "rwl", 1, vdd),
        "",
        "* RBL inside, RWL outside",
        f".dc Vrbl 0 {vdd * SWEEP_TOP:.6g} {vdd / rbl_points:.6g} Vrwl 0 {vdd:.6g} {vdd / rwl_points:.6g}",
        "",
    ]
    lines += control_tail(["run"], "ports.txt", ["i(vmsel)"])
    return "\n".join(lines) + "\n"


def corners(times, values, tolerance=PWL_TOLERANCE):
    """Indices of the points that a PWL needs to follow values within tolerance, ends included."""
    kept, first = [0], 0
    while first < len(times) - 1:
        last = first + 1
        while last + 1 < len(times):
            span = slice(first + 1, last + 1)
            line = values[first] + (values[last + 1] - values[first]) * (
                (times[span] - times[first]) / (times[last + 1] - times[first]))
            if np.max(np.abs(values[span] - line)) > tolerance:
                break
            last += 1
        kept.append(last)
        first = last
    return kept


def pwl(name, plus, minus, times, values):
    """A PWL source on continuation lines, times in seconds.

    Only the corners of the wave are written, because every PWL point is a breakpoint of the run.
    """
    pairs = [f"{times[index]:.6e} {values[index]:.6f}" for index in corners(times, values)]
    lines = [f"{name} {plus} {minus} pwl("]
    lines += ["+ " + " ".join(pairs[index:index + 6]) for index in range(0, len(pairs), 6)]
    return lines + ["+ )"]


def tie_nodes(driven=()):
    """Node of each column port at the levels of a read, every RWL low; driven ports on their own."""
    ports = {name: "0" for name in COLUMN_PORTS}
    ports.update({"pre_n": "vdd", "wen_n": "vdd", "len": "vdd", "vdd": "vdd", "q": "q"})
    ports.update({name: name for name in driven})
    return ports


def column_ties(instance, subckt_name, rbl_free=True, driven=()):
    """One column with its controls held at the levels of a read, every RWL low, Q loaded.

    A port named in driven is left on its own node, for a source of the bench.
    """
    ports = tie_nodes(driven)
    return [
        f"X{instance} " + " ".join(ports[name] for name in COLUMN_PORTS) + f" {subckt_name}",
        f"XCq q 0 cparasitic c={Q_LOAD}",
    ]


def cell_states(prefix, separator, vdd, rows=range(ROWS), value=1):
    """.ic lines that store value in the given cells of one column."""
    high, low = (vdd, 0) if value else (0, vdd)
    words = []
    for row in rows:
        words.append(f"v({prefix}xcell{row}{separator}q)={high}")
        words.append(f"v({prefix}xcell{row}{separator}qb)={low}")
    return [".ic " + " ".join(words[index:index + 8]) for index in range(0, len(words), 8)]


HOLD_NS = 0.5
RESTORE_NS = 0.2


def cap_schedule(ramps_ns):
    """Start of each falling ramp, and the end of the run, in ns."""
    starts, time = [], HOLD_NS
    for ramp in ramps_ns:
        starts.append(time)
        time += ramp + HOLD_NS + RESTORE_NS + HOLD_NS
    return starts, time


def cap_deck(header, netlist, devices, separator, vdd, v_pre, v_low, ramps_ns):
    """RBL of the column without wiring, pulled down from v_pre to v_low once for each ramp time."""
    starts, time = cap_schedule(ramps_ns)
    points = [f"0 {v_pre}"]
    for start, ramp in zip(starts, ramps_ns):
        low_until = start + ramp + HOLD_NS
        points.append(f"{start:.4f}n {v_pre} {start + ramp:.4f}n {v_low}")
        points.append(f"{low_until:.4f}n {v_low} {low_until + RESTORE_NS:.4f}n {v_pre}")
    lines = head("* THURA model: device capacitance on RBL", header, netlist)
    lines += devices + [""]
    lines += [f"Vvdd vdd 0 {vdd}", *column_ties("col", "thura_column_devices")]
    lines += ["", "* RBL forced by the measuring source itself, which reads the charge it takes",
              f"Vrbl xcol.rbl 0 pwl({' '.join(points)})"]
    lines += cell_states("xcol.", separator, vdd)
    lines += [".option method=gear reltol=1e-4", f".tran 1p {time:.4f}n 0 5p", ""]
    lines += control_tail(["run"], "cap.txt", ["v(xcol.rbl)", "i(vrbl)"])
    return "\n".join(lines) + "\n"


def latch_states(prefix, separator, vdd):
    """.ic of a precharged RBL and a latch holding a zero."""
    return [f".ic v({prefix}xsense{separator}x)={vdd} v({prefix}xsense{separator}y)=0 "
            f"v({prefix}rbl)={vdd} v({prefix}sns)=0"]


def release_deck(header, netlist, separator, vdd, times, controls):
    """Extracted column with every RWL low, pre_n, len and len_n as the reference drives them."""
    lines = head("* THURA model: precharge release on the extracted RBL", header, netlist)
    lines += [f"Vvdd vdd 0 {vdd}", *column_ties("col", "thura_column", driven=controls), ""]
    for name, values in controls.items():
        lines += pwl(f"V{name}", name, "0", times, values)
    lines += cell_states("xcol.", separator, vdd) + latch_states("xcol.", separator, vdd)
    lines += [".option method=gear reltol=1e-4", f".tran 1p {times[-1]:.6e} 0 5p", ""]
    lines += control_tail(["run"], "release.txt", ["v(xcol.rbl)"])
    return "\n".join(lines) + "\n"


def sense_deck(header, netlist, march_text, core_lines, load, held, separator, vdd, times, rbl, row=READ_ROW):
    """Extracted column's sense and latch on the modelled RBL, with the enables from their line drivers.

    The column takes pre_n, len and len_n from the lines of the reduced core, whose sixteen loads
    hold their nets where this column has its own, so every latch couples onto len and len_n as
    this one does.
    """
    moving = ["pre_n", "len", "len_n"]
    lines = head("* THURA model: sense and latch on the modelled RBL", header, netlist)
    lines += load + [""] + core_lines + [""]
    outputs = [name for name in STANDINS if not name.startswith("d_q")]
    lines += read_stimulus(march_text, vdd, row, LINES_CORE, outputs)
    ports = tie_nodes(moving)
    lines += ["* the column that senses, and the lines as the core drives them",
              f"Xcol {' '.join(ports[name] for name in COLUMN_PORTS)} thura_column",
              f"XCq {ports['q']} 0 cparasitic c={Q_LOAD}"]
    lines += [f"E{name} {name} 0 xcore.{name} 0 1" for name in moving]
    lines += ["", "* every load's held nets follow the column's own"]
    for index, net in enumerate(held):
        node = ports[net] if net in COLUMN_PORTS else f"xcol.{net}"
        lines.append(f"Eheld{index} xcore.held{index} 0 {node} 0 1")
    lines += ["", "* RBL as the discharge integral predicts it"]
    lines += pwl("Vrbl", "xcol.rbl", "0", times, rbl)
    lines += cell_states("xcol.", separator, vdd) + latch_states("xcol.", separator, vdd)
    lines += [".option method=gear reltol=1e-4", f".tran 1p {times[-1]:.6e} 0 5p", ""]
    vectors = ["v(xcol.rbl)", "v(xcol.sns)", f"v(xcol.xsense{separator}x)", "v(q)", "v(len)", "v(len_n)"]
    # end the run once Q is up, which halves it
    lines += control_tail([f"stop when v(q) > {STOP_SHARE * vdd:.4f}", "run"], "sense.txt", vectors)
    return "\n".join(lines) + "\n", vectors


def level_pwl(name, level, rise, vdd):
    """A control output from the bridge: level before, and after the edge when rise is set."""
    if not rise:
        return f"V{name} {name}_src 0 {vdd * level}"
    start, end = EDGE_NS, EDGE_NS + RAMP_NS
    return f"V{name} {name}_src 0 pwl(0 0 {start}n 0 {end}n {vdd})"


def read_stimulus(march_text, vdd, row, core, outputs=STANDINS):
    """Supplies, the control outputs of one read through their stand-ins, and the core instance.

    Only the outputs named in outputs get a source and a stand-in.
    """
    levels = {f"a_q{bit}": (row >> bit) & 1 for bit in range(4)}
    levels.update({f"d_q{bit}": 0 for bit in range(BITS)})
    levels.update({"wlen": 0, "wen": 0, "slp": 0, "rwlen": 0, "pre_n": 0, "len": 0})
    rising = {"rwlen", "pre_n", "len"}
    lines = standins(march_text) + [""]
    lines += [
        "* core and logic supplies as in the march",
        f"Vvdd vdd_src 0 {vdd}",
        "Rvdd vdd_src vdd 0.5",
        "XCvdd vdd 0 cparasitic c=2p",
        f"Vvddl vddl_src 0 {vdd}",
        "Rvddl vddl_src vddl 0.5",
        "XCvddl vddl 0 cparasitic c=1p",
        "",
        "* control outputs with the bridges' 50 ps edges, through their stand-ins",
    ]
    for name in outputs:
        lines += [
            level_pwl(name, levels[name], name in rising, vdd),
            f"R{name} {name}_src {name}_b {SOURCE_OHMS}",
            f"Xbuf_{name} {name}_b {name}_c vddl 0 bench_standin_{STANDINS[name]}",
        ]
    lines += [
        "",
        "Xcore " + " ".join(f"a_q{bit}_c" for bit in (3, 2, 1, 0)) + " "
        + " ".join(f"d_q{bit}_c" for bit in range(BITS)),
        "+ wlen_c rwlen_c wen_c pre_n_c slp_c len_c " + " ".join(f"q{bit}" for bit in range(BITS))
        + f" vdd 0 {core}",
        "",
    ]
    return lines


def core_column(bit):
    """Prefix of the nets inside one column of the drawn core, whose extracted netlist is flat."""
    return f"xcore.xarray_xcol{bit}_"


def reference_deck(header, netlist, march_text, vdd, row=READ_ROW, column=BITS - 1):
    """One read of row on the whole extracted core, from the control outputs' bridge edge to Q, timed from rwlen_c."""
    end = EDGE_NS + WINDOW_NS
    lines = head("* THURA model: reference read through the core", header, netlist)
    lines += read_stimulus(march_text, vdd, row, "thura_core")
    lines += [f"XCq{bit} q{bit} 0 cparasitic c={Q_LOAD}" for bit in range(BITS)]
    lines += ["", "* every cell holds a one, so each RBL discharges and every unselected port leaks,",
              "* and every latch holds a zero behind a precharged RBL"]
    for bit in range(BITS):
        prefix = core_column(bit)
        lines += cell_states(prefix, "_", vdd)
        lines += latch_states(prefix, "_", vdd)
        lines.append(f".ic v({prefix}wbl)={vdd} v({prefix}wblb)={vdd}")
    lines += [
        "",
        "* Skip the plain Newton start, which never converges on this core, and go straight to gmin",
        "* stepping. The .ic clamps hold through it, where .nodeset values were lost and left the cells",
        "* metastable.",
        ".option method=gear reltol=2e-3 klu rshunt=1e12 noopiter",
        f".tran 1p {end:.4f}n 0 {MAX_STEP_PS}p",
        "",
    ]
    probe = core_column(column)
    vectors = ["v(vdd)", "v(rwlen_c)", f"v(xcore.rwl{row})", "v(xcore.pre_n)", "v(xcore.len)", "v(xcore.len_n)",
               f"v({probe}rbl)", f"v({probe}sns)", f"v({probe}xsense_x)"]
    vectors += [f"v(q{bit})" for bit in range(BITS)]
    vectors += [f"v({probe}xcell{cell}_q)" for cell in range(ROWS)]
    vectors += [f"v({probe}xcell{cell}_qb)" for cell in range(ROWS)]
    lines += [".save " + " ".join(vectors), ""]
    lines += control_tail(["run", "rusage traniter tranpoints trantime"], "reference.txt", vectors)
    return "\n".join(lines) + "\n"


# Q's share of the supply that ends the sense run
STOP_SHARE = 0.95
# column ports that move in a read of READ_ROW, whose loads the line deck carries
MOVING_PORTS = [f"rwl{READ_ROW}", "pre_n", "len", "len_n"]
# column ports held high before the read's edge, the rest are low
IDLE_HIGH = {"len_n", "wen_n", "vdd"}
LOAD_NAME = "thura_column_lines"
LINES_CORE = "thura_core_lines"
TWO_NODES = {"c", "r", "l"}


def element_nodes(words):
    """Nodes of one element line and the subcircuit it instantiates, if any."""
    letter = words[0][0].lower()
    if letter in TWO_NODES:
        return words[1:3], None
    if letter != "x":
        raise DeckError(f"element {words[0]} is of a kind that the line load can't take")
    plain = [index for index, word in enumerate(words) if "=" not in word]
    last = plain[-1]
    return words[1:last], words[last].lower()


def subckt_ports(text, name):
    """Port names of one subcircuit, parameters left out."""
    return [word.lower() for word in subckt(text, name)[0].split()[2:] if "=" not in word]


def flat_elements(text, name):
    """Leaf elements of one subcircuit, as (name, nodes, rest) with inner nodes named as ngspice does.

    Instances of subcircuits defined in text are expanded, every other element is a leaf.
    """
    defined = {words[1].lower() for words in (line.split() for line in spice_lines(text))
               if len(words) > 1 and words[0].lower() == ".subckt"}

    def expand(subckt_name, mapping, path):
        lines = subckt(text, subckt_name)
        ports = subckt_ports(text, subckt_name)
        leaves = []
        for line in lines[1:-1]:
            words = line.split()
            if not words or words[0].startswith("*") or words[0].startswith("."):
                continue
            nodes, child = element_nodes(words)
            named = []
            for node in (node.lower() for node in nodes):
                if node in ports:
                    named.append(mapping[node])
                elif node in ("0", "gnd"):
                    named.append("0")
                else:
                    named.append(".".join(path + [node]))
            if child in defined:
                child_ports = subckt_ports(text, child)
                if len(child_ports) != len(named):
                    raise DeckError(f"{words[0]} has {len(named)} nodes for the {len(child_ports)} ports of {child}")
                leaves += expand(child, dict(zip(child_ports, named)), path + [words[0].lower()])
            else:
                leaf = words[0] if not path else words[0][0] + "_".join(path + [words[0]])
                leaves.append((leaf, named, words[1 + len(nodes):]))
        return leaves

    return expand(name, {port: port for port in subckt_ports(text, name)}, [])


def line_load(netlist_text, moving=MOVING_PORTS):
    """The column's load on its moving ports: every element on one of them, from the column's netlist.

    Every other net of those elements is held, so it becomes a port after the moving ones and
    before vdd and vss. Returns the subcircuit's lines and the held nets.
    """
    supplies = ["vdd", "vss"]
    kept, held = [], []
    for leaf, nodes, rest in flat_elements(netlist_text, "thura_column"):
        if not set(nodes) & set(moving):
            continue
        kept.append((leaf, nodes, rest))
        held += [node for node in nodes if node not in moving + supplies + ["0"] and node not in held]
    missing = [port for port in moving if not any(port in nodes for _, nodes, _ in kept)]
    if missing:
        raise DeckError(f"no element of the column is on {' '.join(missing)}")
    alias = {net: f"held{index}" for index, net in enumerate(held)}
    lines = [f".subckt {LOAD_NAME} " + " ".join(moving + [alias[net] for net in held] + supplies)]
    for leaf, nodes, rest in kept:
        lines.append(" ".join([leaf] + [alias.get(node, node) for node in nodes] + rest))
    return lines + [f".ends {LOAD_NAME}"], held


def instance_ports(text, parent, child):
    """For each instance of child inside parent, its ports against the parent's nets."""
    ports = subckt_ports(text, child)
    found = []
    for line in subckt(text, parent)[1:-1]:
        words = line.split()
        if not words or words[0][0].lower() != "x":
            continue
        nodes, name = element_nodes(words)
        if name == child:
            if len(nodes) != len(ports):
                raise DeckError(f"{words[0]} has {len(nodes)} nodes for the {len(ports)} ports of {child}")
            found.append((words[0], dict(zip(ports, (node.lower() for node in nodes)))))
    if not found:
        raise DeckError(f"{parent} holds no {child}")
    return found


def lines_core(core_text, held, levels=None, moving=MOVING_PORTS):
    """The core with its array reduced to each column's load on the moving lines.

    The line drivers, the decoder and the core's own wires stay as they are. The held nets of
    every column meet on one node each, held at its level when levels are given and left to the
    bench otherwise.
    """
    (array_instance, array_ports), = instance_ports(core_text, "thura_core", "thura_array")
    columns = instance_ports(core_text, "thura_array", "thura_column")
    core = subckt(core_text, "thura_core")
    lines = [core[0].replace("thura_core", LINES_CORE, 1)]
    lines += [line for line in core[1:-1] if line.split()[:1] != [array_instance]]
    vss = array_ports[columns[0][1]["vss"]]
    lines += ["", "* every column's load on the lines that move in a read"]
    if levels is not None:
        lines += [f"Vheld{index} held{index} {vss} {level:.6f}" for index, level in enumerate(levels)]
    for instance, ports in columns:
        nets = [array_ports[ports[port]] for port in moving]
        nets += [f"held{index}" for index in range(len(held))]
        nets += [array_ports[ports["vdd"]], array_ports[ports["vss"]]]
        lines.append(f"Xload_{instance[1:].lower()} " + " ".join(nets) + f" {LOAD_NAME}")
    return lines + [f".ends {LINES_CORE}"]


def idle_deck(header, netlist, separator, vdd, held):
    """One column as it stands before the read's edge, with the level of each held net at the end."""
    lines = head("* THURA model: column before the read", header, netlist)
    driven = [port for port in COLUMN_PORTS if port not in ("vdd", "vss", "q")]
    lines += [f"Vvdd vdd 0 {vdd}", *column_ties("col", "thura_column", driven=driven), ""]
    lines += [f"V{port} {port} 0 {vdd if port in IDLE_HIGH else 0}" for port in driven]
    lines += cell_states("xcol.", separator, vdd) + latch_states("xcol.", separator, vdd)
    lines += [".option method=gear reltol=1e-4", f".tran 1p {EDGE_NS}n 0 5p", ""]
    vectors = [f"v({net})" if net in COLUMN_PORTS else f"v(xcol.{net})" for net in held]
    lines += control_tail(["run"], "idle.txt", vectors)
    return "\n".join(lines) + "\n", vectors


def lines_deck(header, netlist, march_text, core_lines, load, vdd, row=READ_ROW):
    """The read's edges through the line drivers and the decoder into the columns' line loads."""
    end = EDGE_NS + WINDOW_NS
    lines = head("* THURA model: line drivers and decoder into the extracted line loads", header, netlist)
    lines += load + [""] + core_lines + [""]
    outputs = [name for name in STANDINS if not name.startswith("d_q")]
    lines += read_stimulus(march_text, vdd, row, LINES_CORE, outputs)
    lines += [".option method=gear reltol=1e-4", f".tran 1p {end:.4f}n 0 {MAX_STEP_PS}p", ""]
    vectors = ["v(rwlen_c)", "v(xcore.rwlen)", f"v(xcore.rwl{row})", "v(xcore.pre_n)", "v(xcore.len)",
               "v(xcore.len_n)"]
    lines += [".save " + " ".join(vectors), ""]
    lines += control_tail(["run"], "lines.txt", vectors)
    return "\n".join(lines) + "\n", vectors
