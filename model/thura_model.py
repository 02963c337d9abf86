#!/usr/bin/env python3
"""THURA read access model"""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import decks  # noqa: E402
import read_check  # noqa: E402
import spice_output  # noqa: E402

# ramp times of the two capacitance runs, whose difference cancels the DC currents on RBL
CAP_RAMPS_NS = (0.4, 1.2)
# voltage steps of the capacitance curve, as shares of the supply
CAP_STEPS = 20
# time step of the discharge integral and of the waves handed to the block decks
STEP_S = 1e-12
WAVE_STEP_S = 5e-12
# RWL levels of the port sweep, equal steps from 0 to the supply
RWL_POINTS = 24
# the state before the edge must be this close to the rails
RAIL_SHARE = 0.1
POINTS = 201

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop", re.IGNORECASE)
FAILURES = re.compile(r"^\s*error|timestep too small|singular matrix|simulation\(s\) aborted|"
                      r"simulation interrupted|no simulations run|unable to find definition", re.IGNORECASE)

SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
STEPPING_START = re.compile(r"starting (dynamic gmin|true gmin|gmin|source) stepping", re.IGNORECASE)
STEPPING_DONE = re.compile(r"(gmin|source) stepping completed", re.IGNORECASE)

FIGURES = ["t_model_ns", "t_ref_ns", "t_ctl_ns", "t_rwl_ns", "t_rwl_ref_ns", "t_discharge_ns", "t_discharge_ref_ns",
           "t_sense_ns", "t_sense_ref_ns", "v_start_v", "v_start_ref_v", "i_read_ua", "i_leak15_na", "i_keep_na",
           "v_drop_v", "c_rbl_ff", "read_keeper_ratio", "keeper_hold_ratio", "t_read_error_pct"]


class ModelError(Exception):
    """A block or reference run that the model can't use."""


def say(message):
    print(f"model: {message}", flush=True)


def parse_value(text):
    """A SPICE number with its scale suffix."""
    match = NUMBER.match(text.strip())
    if match is None:
        raise ModelError(f"unreadable value {text!r}")
    scale = SUFFIXES.get((match.group(2) or "").lower(), 1.0)
    return float(match.group(1)) * scale


def wiring_capacitance(netlist_text, net="rbl", other=None):
    """Sum of the extracted capacitors on one net of the column, in farads, and their count.

    With other, only the capacitors between net and other are summed.
    """
    total, count = 0.0, 0
    for line in decks.subckt(netlist_text, "thura_column")[1:-1]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"capacitor line {line!r} has no value")
        nodes = [word.lower() for word in words[1:3]]
        if net in nodes and nodes[0] != nodes[1] and (other is None or other in nodes):
            total += parse_value(words[3])
            count += 1
    return total, count


def load_table(path, names):
    """Columns of a model deck's output, which must be exactly names after the scale."""
    table = spice_output.table(path, rows=3, error=ModelError)
    header = [name for name in table if name != "scale"][1:]
    if header != [name.lower() for name in names] and header != names:
        raise ModelError(f"{path}: columns {' '.join(header)}, expected {' '.join(names)}")
    result = {name: table[header_name] for name, header_name in zip(names, header)}
    result["scale"] = table["scale"]
    return result


def crossing(times, values, level, start, rising):
    """Time of the first crossing of level in the given direction after start, by interpolation."""
    above = values > level
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        if times[index + 1] < start or above[index + 1] != rising:
            continue
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        moment = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if moment >= start:
            return moment
    return None


class PortTable:
    """Read current of the selected port against RBL and RWL, from the nested sweep."""

    def __init__(self, table, vdd, rwl_points):
        sweep, current = table["scale"], table["i(vmsel)"]
        rows = rwl_points + 1
        if len(sweep) % rows:
            raise ModelError(f"the port sweep has {len(sweep)} points, not a multiple of {rows} RWL levels")
        self.rbl = sweep[:len(sweep) // rows]
        if np.any(np.diff(self.rbl) <= 0) or not np.allclose(sweep.reshape(rows, -1), self.rbl):
            raise ModelError("the port sweep's RBL levels do not repeat for each RWL level")
        self.current = current.reshape(rows, -1)
        self.rwl = np.linspace(0, vdd, rows)

    def __call__(self, rbl, rwl):
        position = np.clip(rwl, self.rwl[0], self.rwl[-1]) / (self.rwl[1] - self.rwl[0])
        index = min(int(position), len(self.rwl) - 2)
        share = position - index
        lower = np.interp(rbl, self.rbl, self.current[index])
        upper = np.interp(rbl, self.rbl, self.current[index + 1])
        return lower + share * (upper - lower)


def discharge(times, release, rwl, capacitance, read, other, coupling):
    """RBL during the read, on the grid of times, from the precharge release's own wave.

    The release run holds every RWL low, so RBL follows its slope, less the extra current that the
    read draws beyond the release: read(V, RWL) plus the DC currents other(V) (leakage less
    keeper) against their values on the release wave. RWL rising couples coupling farads onto RBL.
    """
    dt = times[1] - times[0]
    slope_release = np.gradient(release, dt)
    slope_rwl = np.gradient(rwl, dt)
    base = np.array([read(level, 0.0) for level in release]) + other(release)
    volts = np.empty_like(times)
    volts[0] = release[0]

    def slope(index, level):
        total = capacitance(level)
        extra = read(level, rwl[index]) + other(level) - base[index]
        return slope_release[index] - extra / total + coupling / total * slope_rwl[index]

    for index in range(len(times) - 1):
        first = slope(index, volts[index])
        guess = volts[index] + dt * first
        volts[index + 1] = volts[index] + dt * (first + slope(index + 1, guess)) / 2
    return volts


def keeper_ratio(i_read, i_keep):
    """Read port current against the keeper's, both averaged over the drop."""
    if i_keep <= 0:
        raise ModelError(f"the keeper carries {i_keep:.3e} A, so there is no read to keeper ratio")
    return i_read / i_keep


def hold_ratio(i_keep, i_leak15, i_off):
    """Keeper current against the fifteen leaking ports and the selected port holding the other value."""
    leak = i_leak15 + i_off
    if leak <= 0:
        raise ModelError(f"the ports leak {leak:.3e} A, so there is no hold ratio")
    return i_keep / leak


def error_pct(model, reference):
    if reference <= 0:
        raise ModelError(f"reference access {reference:.3e} s is not a positive time")
    return 100 * abs(model - reference) / reference


def block_figures(table, vdd):
    """Trip, precharged level and the currents averaged over the drop between them."""
    sweep, sense = table["scale"], table["v(sns)"]
    if np.any(np.diff(sweep) <= 0):
        raise ModelError("the RBL sweep does not rise")
    if not (sense[0] > vdd / 2 > sense[-1]):
        raise ModelError(f"the sense output runs from {sense[0]:.3f} to {sense[-1]:.3f} V and never "
                         f"crosses {vdd / 2:.3f} V")
    trip = crossing(sweep, sense, vdd / 2, sweep[0], rising=False)
    v_pre = float(np.median(table["v(npre)"]))
    if not trip < v_pre <= vdd * 1.01:
        raise ModelError(f"precharged RBL {v_pre:.3f} V is not between the trip {trip:.3f} V and the supply")
    window = np.linspace(trip, v_pre, POINTS)

    def average(name, sign=1.0):
        return float(np.mean(sign * np.interp(window, sweep, table[name])))

    figures = {"trip": trip, "v_pre": v_pre, "i_read": average("i(vmsel)"),
               "i_leak15": average("i(vmleak)"), "i_off": average("i(vmoff)"), "i_keep": average("i(vmkeep)", -1.0)}
    if figures["i_read"] <= 0:
        raise ModelError(f"the selected port draws {figures['i_read']:.3e} A from RBL")
    if figures["i_keep"] < 0 or figures["i_leak15"] < 0 or figures["i_off"] < 0:
        raise ModelError("a keeper or leakage current has the wrong sign")
    return figures


def capacitance_curve(table, v_top, v_low, ramps_ns, steps):
    """Device capacitance on RBL against its voltage, from the charge of two ramps.

    The same cancellation as device_capacitance, taken for the charge from v_top down to each
    level, so that C(V) is the slope of that charge over each of steps equal intervals.
    """
    if len(ramps_ns) != 2 or ramps_ns[0] == ramps_ns[1]:
        raise ModelError("two different ramp times are needed")
    times, current = table["scale"], table["i(vrbl)"]
    starts, _ = decks.cap_schedule(ramps_ns)
    levels = np.linspace(v_top, v_low, steps + 1)
    slopes, charges = [], []
    for start, ramp in zip(starts, ramps_ns):
        slope = (v_top - v_low) / (ramp * 1e-9)
        begin = start * 1e-9
        if begin + (v_top - v_low) / slope > times[-1]:
            raise ModelError("the capacitance run ends before a ramp reaches its bottom")
        grid = np.linspace(begin, begin + (v_top - v_low) / slope, POINTS * steps)
        cumulative = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (np.interp(grid[1:], times, current)
                                                                       + np.interp(grid[:-1], times, current)) / 2)])
        charges.append(np.interp(begin + (v_top - levels) / slope, grid, cumulative))
        slopes.append(slope)
    charge = (slopes[0] * charges[0] - slopes[1] * charges[1]) / (slopes[0] - slopes[1])
    values = np.diff(charge) / (v_top - v_low) * steps
    if np.any(values <= 0):
        raise ModelError(f"device capacitance on RBL is not positive between {v_low:.3f} and {v_top:.3f} V")
    middles = (levels[1:] + levels[:-1]) / 2
    return middles[::-1], values[::-1]


def reference_figures(table, vdd, trip, row=decks.READ_ROW, column=decks.BITS - 1):
    """State before the edge, then rwlen_c to RWL, to RBL at the trip and to the slowest Q, in seconds.

    A Q that never rises leaves t_read as None and names the bit in unfinished.
    """
    times = table["scale"]
    probe = decks.core_column(column)
    before = (decks.EDGE_NS - 0.01) * 1e-9
    if not times[0] <= before <= times[-1]:
        raise ModelError("the reference run does not cover the time before its edge")

    def level(name):
        if name not in table:
            raise ModelError(f"the reference run has no {name}")
        return float(np.interp(before, times, table[name]))

    # check the stored state and the idle lines
    wrong = []
    for cell in range(decks.ROWS):
        if level(f"v({probe}xcell{cell}_q)") < (1 - RAIL_SHARE) * vdd:
            wrong.append(f"cell {cell} q")
        if level(f"v({probe}xcell{cell}_qb)") > RAIL_SHARE * vdd:
            wrong.append(f"cell {cell} qb")
    wrong += [f"q{bit}" for bit in range(decks.BITS) if level(f"v(q{bit})") > RAIL_SHARE * vdd]
    if level(f"v({probe}rbl)") < (1 - RAIL_SHARE) * vdd:
        wrong.append("rbl")
    if level(f"v(xcore.rwl{row})") > RAIL_SHARE * vdd:
        wrong.append(f"rwl{row}")
    if wrong:
        raise ModelError("the reference read starts from the wrong state: " + ", ".join(wrong))

    # time the read from the core's enable pin
    start = crossing(times, table["v(rwlen_c)"], vdd / 2, before, rising=True)
    if start is None:
        raise ModelError("rwlen_c never rises in the reference run")
    wordline = crossing(times, table[f"v(xcore.rwl{row})"], vdd / 2, start, rising=True)
    if wordline is None:
        raise ModelError(f"RWL{row} never rises in the reference run")
    rbl = table[f"v({probe}rbl)"]
    tripped = crossing(times, rbl, trip, start, rising=False)
    until = tripped if tripped is not None else times[-1]
    arrivals, unfinished = [], []
    for bit in range(decks.BITS):
        arrival = crossing(times, table[f"v(q{bit})"], vdd / 2, start, rising=True)
        if arrival is None:
            unfinished.append(bit)
        else:
            arrivals.append(arrival)
    figures = {"start": start, "t_rwl": wordline - start, "unfinished": unfinished,
               "v_start": float(np.max(rbl[(times >= start) & (times <= until)])),
               "t_trip": None if tripped is None else tripped - start, "t_read": None, "slowest_bit": None}
    if not unfinished:
        figures["t_read"] = max(arrivals) - start
        figures["slowest_bit"] = int(np.argmax(arrivals))
    return figures


def line_figures(table, vdd):
    """rwlen_c's rise after the edge, and the delays from it to rwlen and to the read row's RWL, in seconds."""
    times = table["scale"]
    before = (decks.EDGE_NS - 0.01) * 1e-9
    if not times[0] <= before <= times[-1]:
        raise ModelError("the line run does not cover the time before its edge")
    row = f"v(xcore.rwl{decks.READ_ROW})"
    for name in ("v(rwlen_c)", "v(xcore.rwlen)", row):
        if np.interp(before, times, table[name]) > RAIL_SHARE * vdd:
            raise ModelError(f"{name} is not low before the edge in the line run")
    start = crossing(times, table["v(rwlen_c)"], vdd / 2, before, rising=True)
    if start is None:
        raise ModelError("rwlen_c never rises in the line run")
    enable = crossing(times, table["v(xcore.rwlen)"], vdd / 2, start, rising=True)
    wordline = crossing(times, table[row], vdd / 2, start, rising=True)
    if enable is None or wordline is None:
        raise ModelError(f"rwlen or RWL{decks.READ_ROW} never rises in the line run")
    return {"start": start, "t_rwlen": enable - start, "t_rwl": wordline - start}


def wave_grid(table, start, step):
    """Uniform times from zero to the end of a run, through start."""
    end = table["scale"][-1]
    return np.concatenate([np.arange(start, 0, -step)[::-1][:-1], np.arange(start, end, step)])


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_spiceinit(folder):
    """Start-up file of every run: one thread and the kit's compiled device models."""
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise ModelError("PDK_ROOT is not set")
    models = sorted(Path(kit, "ihp-sg13g2/libs.tech/ngspice/osdi").glob("*.osdi"))
    if not models:
        raise ModelError(f"no compiled device models under {kit}/ihp-sg13g2/libs.tech/ngspice/osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck"] + [f"osdi {path}" for path in models]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def log_failures(lines):
    """Lines of an ngspice log that mark a failed run.

    A singular matrix met inside a gmin or source stepping that ngspice then reports completed is
    the stepping at work, not a failure: a read stack's inner node floats between two off devices
    at the operating point.
    """
    failures, stepping = [], []
    for line in lines:
        text = line.strip()
        if STEPPING_START.search(text):
            stepping = stepping or []
            continue
        if STEPPING_DONE.search(text):
            stepping = None
            continue
        if not FAILURES.search(text):
            continue
        if SINGULAR.search(text) and stepping is not None:
            stepping.append(text)
            continue
        failures.append(text)
    return failures + (stepping or [])


def run_deck(folder, name, text, output, names, stop=False):
    """Run one deck in batch and return its table; any error of ngspice fails the model.

    With stop, the run may end early on its own stop condition, and only then.
    """
    folder = Path(folder)
    deck, log, table = folder / f"{name}.sp", folder / f"{name}.log", folder / output
    deck.write_text(text)
    table.unlink(missing_ok=True)
    before = child_cpu()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    spent = child_cpu() - before
    lines = log.read_text(errors="replace").splitlines()
    stopped = stop and any(STOPPED.search(line) for line in lines)
    failures = [line for line in log_failures(lines)
                if not (stopped and "simulation interrupted" in line.lower())]
    if status != 0 or failures:
        detail = failures[0] if failures else f"exit status {status}"
        raise ModelError(f"{name}: ngspice failed ({detail}), see {log}")
    say(f"{name} ran in {spent:.1f} s of CPU")
    return load_table(table, names), spent


def environment():
    values = {}
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.environ.get(key):
            raise ModelError(f"{key} is not set")
        values[key] = os.environ[key]
    try:
        values["vdd"] = float(values["SIGNOFF_VDD"])
    except ValueError:
        raise ModelError(f"SIGNOFF_VDD {values['SIGNOFF_VDD']!r} is not a supply") from None
    if not 0 < values["vdd"] < 2:
        raise ModelError(f"SIGNOFF_VDD {values['vdd']} V is not a supply of this kit")
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(values[key]).exists():
            raise ModelError(f"{key} {values[key]} does not exist")
    return values


def print_figures(figures):
    for name in FIGURES:
        if name in figures:
            print(f"{name} = {figures[name]:.4f}", flush=True)


def model_run(env):
    folder, vdd = Path(env["SIGNOFF_DIR"]), env["vdd"]
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    netlist_text = Path(netlist).read_text()
    separator = decks.column_naming(netlist_text)
    write_spiceinit(folder)
    say(f"corner {env['SIGNOFF_CORNER']} at {vdd} V, runs in {folder}")
    cpu = 0.0

    # wiring on RBL from the column's netlist
    wiring, count = wiring_capacitance(netlist_text)
    coupling, _ = wiring_capacitance(netlist_text, net="rbl", other=f"rwl{decks.READ_ROW}")
    if count == 0:
        say("the column has no extracted capacitors, so RBL has no wiring load (schematic)")
    say(f"RBL wiring {wiring * 1e15:.3f} fF from {count} capacitors, {coupling * 1e15:.3f} fF of it to RWL{decks.READ_ROW}")

    # read ports, keeper, trip and precharged level
    names = ["i(vmsel)", "i(vmleak)", "i(vmoff)", "i(vmkeep)", "v(sns)", "v(npre)"]
    blocks_table, spent = run_deck(folder, "blocks", decks.blocks_deck(header, netlist, vdd), "blocks.txt", names)
    cpu += spent
    blocks = block_figures(blocks_table, vdd)
    v_drop = blocks["v_pre"] - blocks["trip"]
    say(f"trip {blocks['trip']:.4f} V, precharged RBL {blocks['v_pre']:.4f} V")
    figures = {"i_read_ua": blocks["i_read"] * 1e6, "i_leak15_na": blocks["i_leak15"] * 1e9,
               "i_keep_na": blocks["i_keep"] * 1e9, "v_drop_v": v_drop,
               "read_keeper_ratio": keeper_ratio(blocks["i_read"], blocks["i_keep"]),
               "keeper_hold_ratio": hold_ratio(blocks["i_keep"], blocks["i_leak15"], blocks["i_off"])}
    say(f"selected port holding the other value leaks {blocks['i_off'] * 1e9:.3f} nA")

    # read port against RBL and RWL
    table, spent = run_deck(folder, "ports", decks.ports_deck(header, netlist, vdd, rwl_points=RWL_POINTS),
                            "ports.txt", ["i(vmsel)"])
    cpu += spent
    ports = PortTable(table, vdd, RWL_POINTS)

    # levels before the edge of every net that the line loads hold
    load, held = decks.line_load(netlist_text)
    text, vectors = decks.idle_deck(header, netlist, separator, vdd, held)
    table, spent = run_deck(folder, "idle", text, "idle.txt", vectors)
    cpu += spent
    held_levels = [float(table[vector][-1]) for vector in vectors]
    say(f"{len(load) - 2} elements of the column on {' '.join(decks.MOVING_PORTS)}, {len(held)} nets held")

    # control edges through the line drivers and the decoder into the line loads
    march = (ROOT / "benches" / "march.sp").read_text()
    # The core's schematic gives the wiring of the blocks, because the drawn core's netlist is flat.
    core_text = (ROOT / "cells" / "thura_core.sp").read_text() + "\n".join(decks.subckt(netlist_text, "thura_column"))
    core_lines = decks.lines_core(core_text, held, held_levels)
    text, vectors = decks.lines_deck(header, netlist, march, core_lines, load, vdd)
    table, spent = run_deck(folder, "lines", text, "lines.txt", vectors)
    cpu += spent
    edges = line_figures(table, vdd)
    say(f"rwlen {edges['t_rwlen'] * 1e9:.4f} ns and RWL{decks.READ_ROW} {edges['t_rwl'] * 1e9:.4f} ns after rwlen_c")
    times = wave_grid(table, edges["start"], WAVE_STEP_S)
    controls = {name: np.interp(times, table["scale"], table[f"v(xcore.{name})"]) for name in ("pre_n", "len", "len_n")}
    rwl = np.interp(times, table["scale"], table[f"v(xcore.rwl{decks.READ_ROW})"])

    # precharge release on the extracted RBL, no read
    text = decks.release_deck(header, netlist, separator, vdd, times, controls)
    release_table, spent = run_deck(folder, "release", text, "release.txt", ["v(xcol.rbl)"])
    cpu += spent
    release = np.interp(times, release_table["scale"], release_table["v(xcol.rbl)"])
    v_top = float(np.max(release))
    say(f"RBL after the precharge release peaks at {v_top:.4f} V")

    # device capacitance on RBL against its level
    text = decks.cap_deck(header, netlist, decks.devices_only_column(netlist_text), separator, vdd,
                          v_top, 0.0, CAP_RAMPS_NS)
    table, spent = run_deck(folder, "cap", text, "cap.txt", ["v(xcol.rbl)", "i(vrbl)"])
    cpu += spent
    levels, devices = capacitance_curve(table, v_top, 0.0, CAP_RAMPS_NS, CAP_STEPS)
    window = np.linspace(blocks["trip"], blocks["v_pre"], POINTS)
    c_rbl = wiring + float(np.mean(np.interp(window, levels, devices)))
    figures["c_rbl_ff"] = c_rbl * 1e15
    say(f"RBL devices {(c_rbl - wiring) * 1e15:.3f} fF over the drop, total {c_rbl * 1e15:.3f} fF")

    # discharge integral from the core's enable pin
    sweep = blocks_table["scale"]
    leak, keep = blocks_table["i(vmleak)"], -blocks_table["i(vmkeep)"]
    fine = np.arange(edges["start"], times[-1], STEP_S)
    rbl = discharge(fine, np.interp(fine, times, release), np.interp(fine, times, rwl),
                    lambda level: wiring + np.interp(level, levels, devices), ports,
                    lambda level: np.interp(level, sweep, leak) - np.interp(level, sweep, keep), coupling)
    wave = np.where(times < edges["start"], release, np.interp(times, fine, rbl))
    tripped = crossing(fine, rbl, blocks["trip"], fine[0], rising=False)
    figures.update({"t_rwl_ns": edges["t_rwl"] * 1e9, "v_start_v": v_top})

    # control delay as the march takes it
    try:
        t_ctl = read_check.sta_delay_ns(vdd) * 1e-9
    except read_check.CheckError as error:
        raise ModelError(str(error)) from None
    figures["t_ctl_ns"] = t_ctl * 1e9

    if tripped is None:
        print_figures(figures)
        say(f"the read fails: the modelled RBL never falls through the trip {blocks['trip']:.4f} V within "
            f"{(fine[-1] - fine[0]) * 1e9:.2f} ns, with the keeper's {blocks['i_keep'] * 1e9:.1f} nA against "
            f"the read port's {blocks['i_read'] * 1e9:.1f} nA")
        return 0
    figures["t_discharge_ns"] = (tripped - edges["start"] - edges["t_rwl"]) * 1e9
    say(f"modelled RBL falls through the trip {(tripped - edges['start']) * 1e9:.4f} ns after rwlen_c")

    # sense and latch on the modelled RBL, with the enables' line drivers and loads
    text, vectors = decks.sense_deck(header, netlist, march, decks.lines_core(core_text, held), load, held,
                                     separator, vdd, times, wave)
    table, spent = run_deck(folder, "sense", text, "sense.txt", vectors, stop=True)
    cpu += spent
    arrival = crossing(table["scale"], table["v(q)"], vdd / 2, tripped, rising=True)
    if arrival is not None:
        figures["t_sense_ns"] = (arrival - tripped) * 1e9
        figures["t_model_ns"] = (t_ctl + arrival - edges["start"]) * 1e9

    # one read on the transistors of the whole core, compared with and feeding nothing
    text = decks.reference_deck(header, netlist, march, vdd)
    vectors = re.search(r"^wrdata reference\.txt (.*)$", text, re.MULTILINE).group(1).split()
    table, spent = run_deck(folder, "reference", text, "reference.txt", vectors)
    cpu += spent
    reference = reference_figures(table, vdd, blocks["trip"])
    figures.update({"t_rwl_ref_ns": reference["t_rwl"] * 1e9, "v_start_ref_v": reference["v_start"]})
    if reference["t_trip"] is not None:
        figures["t_discharge_ref_ns"] = (reference["t_trip"] - reference["t_rwl"]) * 1e9
        if reference["t_read"] is not None:
            figures["t_sense_ref_ns"] = (reference["t_read"] - reference["t_trip"]) * 1e9

    # agreement, or why there is none
    finished = True
    if reference["t_read"] is None:
        say(f"the reference read did not finish: Q{', Q'.join(map(str, reference['unfinished']))} never "
            f"rose within {decks.WINDOW_NS} ns of the edge, so there is no t_read_error_pct")
        finished = False
    else:
        figures["t_ref_ns"] = (t_ctl + reference["t_read"]) * 1e9
        say(f"slowest Q is bit {reference['slowest_bit']}")
    if arrival is None:
        say("the modelled read did not finish: Q never rose in the sense run, so there is no t_read_error_pct")
        finished = False
    if finished:
        figures["t_read_error_pct"] = error_pct(figures["t_model_ns"], figures["t_ref_ns"])
    print_figures(figures)
    say(f"{cpu:.1f} s of CPU in ngspice")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(description="THURA read access model against one transistor read, "
                                                 "at the corner that signoff sets in the environment")
    parser.parse_args(argv)
    try:
        return model_run(environment())
    except (ModelError, decks.DeckError) as error:
        print(f"model: {error}", file=sys.stderr, flush=True)
        return 1


if __name__ == "__main__":
    sys.exit(main())
