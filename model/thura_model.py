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
# share of the drop below the trip that the capacitance ramps go past it
CAP_OVERSHOOT = 0.1
# the state before the edge must be this close to the rails
RAIL_SHARE = 0.1
POINTS = 201

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
            "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)
FAILURES = re.compile(r"^\s*error|timestep too small|singular matrix|simulation\(s\) aborted|"
                      r"simulation interrupted|no simulations run|unable to find definition", re.IGNORECASE)

FIGURES = ["t_model_ns", "t_ref_ns", "t_rwl_ns", "i_read_ua", "i_leak15_na", "i_keep_na", "v_drop_v",
           "c_rbl_ff", "t_sense_ns", "keeper_hold_ratio", "t_read_error_pct"]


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


def wiring_capacitance(netlist_text, net="rbl"):
    """Sum of the extracted capacitors on one net of the column, in farads, and their count."""
    total, count = 0.0, 0
    for line in decks.subckt(netlist_text, "thura_column")[1:-1]:
        words = line.split()
        if not words or words[0][0].lower() != "c":
            continue
        if len(words) < 4:
            raise ModelError(f"capacitor line {line!r} has no value")
        nodes = [word.lower() for word in words[1:3]]
        if net in nodes and nodes[0] != nodes[1]:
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


def read_time(t_ctl, t_rwl, c_rbl, v_drop, i_read, i_leak15, i_keep, t_sense):
    """Modelled access in seconds, or None when the keeper holds RBL against the read."""
    current = i_read + i_leak15 - i_keep
    if current <= 0:
        return None
    return t_ctl + t_rwl + c_rbl * v_drop / current + t_sense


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


def device_capacitance(table, v_pre, trip, v_low, ramps_ns):
    """Capacitance on RBL between the precharged level and the trip, from two ramps.

    The charge of a ramp at slope s is Q = Q_cap + D / s, where D integrates the DC currents over
    the drop, so two slopes give Q_cap = (s1 Q1 - s2 Q2) / (s1 - s2).
    """
    if len(ramps_ns) != 2 or ramps_ns[0] == ramps_ns[1]:
        raise ModelError("two different ramp times are needed")
    times, current = table["scale"], table["i(vrbl)"]
    starts, _ = decks.cap_schedule(ramps_ns)
    slopes, charges = [], []
    for start, ramp in zip(starts, ramps_ns):
        slope = (v_pre - v_low) / (ramp * 1e-9)
        begin, end = start * 1e-9, start * 1e-9 + (v_pre - trip) / slope
        if end > times[-1]:
            raise ModelError("the capacitance run ends before a ramp reaches the trip")
        grid = np.linspace(begin, end, POINTS)
        charges.append(np.trapezoid(np.interp(grid, times, current), grid))
        slopes.append(slope)
    charge = (slopes[0] * charges[0] - slopes[1] * charges[1]) / (slopes[0] - slopes[1])
    capacitance = charge / (v_pre - trip)
    if capacitance <= 0:
        raise ModelError(f"device capacitance {capacitance:.3e} F is not positive")
    return capacitance


def sense_delay(table, trip, vdd):
    """RBL at the trip to Q at half supply, in seconds."""
    times = table["scale"]
    start = crossing(times, table["v(xcol.rbl)"], trip, times[0], rising=False)
    if start is None:
        raise ModelError("RBL never falls through the trip in the sense run")
    if table["v(q)"][0] > RAIL_SHARE * vdd:
        raise ModelError(f"Q starts at {table['v(q)'][0]:.3f} V in the sense run, not low")
    arrival = crossing(times, table["v(q)"], vdd / 2, start, rising=True)
    if arrival is None:
        raise ModelError("Q never rises in the sense run")
    return arrival - start


def reference_figures(table, vdd, separator, row=decks.READ_ROW, column=decks.BITS - 1):
    """State before the edge, then rwlen_b to RWL and to the slowest Q, in seconds."""
    times = table["scale"]
    probe = f"xcore.xarray.xcol{column}"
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
        if level(f"v({probe}.xcell{cell}{separator}q)") < (1 - RAIL_SHARE) * vdd:
            wrong.append(f"cell {cell} q")
        if level(f"v({probe}.xcell{cell}{separator}qb)") > RAIL_SHARE * vdd:
            wrong.append(f"cell {cell} qb")
    wrong += [f"q{bit}" for bit in range(decks.BITS) if level(f"v(q{bit})") > RAIL_SHARE * vdd]
    if level(f"v({probe}.rbl)") < (1 - RAIL_SHARE) * vdd:
        wrong.append("rbl")
    if level(f"v(xcore.rwl{row})") > RAIL_SHARE * vdd:
        wrong.append(f"rwl{row}")
    if wrong:
        raise ModelError("the reference read starts from the wrong state: " + ", ".join(wrong))

    # time the read from the bridge edge
    start = crossing(times, table["v(rwlen_b)"], vdd / 2, before, rising=True)
    if start is None:
        raise ModelError("rwlen_b never rises in the reference run")
    wordline = crossing(times, table[f"v(xcore.rwl{row})"], vdd / 2, start, rising=True)
    if wordline is None:
        raise ModelError(f"RWL{row} never rises in the reference run")
    arrivals = []
    for bit in range(decks.BITS):
        arrival = crossing(times, table[f"v(q{bit})"], vdd / 2, start, rising=True)
        if arrival is None:
            raise ModelError(f"Q{bit} never rises within the reference run")
        arrivals.append(arrival)
    return {"t_rwl": wordline - start, "t_read": max(arrivals) - start, "slowest_bit": int(np.argmax(arrivals))}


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


def run_deck(folder, name, text, output, names):
    """Run one deck in batch and return its table; any error of ngspice fails the model."""
    folder = Path(folder)
    deck, log, table = folder / f"{name}.sp", folder / f"{name}.log", folder / output
    deck.write_text(text)
    table.unlink(missing_ok=True)
    before = child_cpu()
    with open(log, "w") as handle:
        status = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT).returncode
    spent = child_cpu() - before
    failures = [line.strip() for line in log.read_text(errors="replace").splitlines() if FAILURES.search(line)]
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
    if count == 0:
        say("the column has no extracted capacitors, so RBL has no wiring load (schematic)")
    say(f"RBL wiring {wiring * 1e15:.3f} fF from {count} capacitors")

    # read ports, keeper, trip and precharged level
    names = ["i(vmsel)", "i(vmleak)", "i(vmoff)", "i(vmkeep)", "v(sns)", "v(npre)"]
    table, spent = run_deck(folder, "blocks", decks.blocks_deck(header, netlist, vdd), "blocks.txt", names)
    cpu += spent
    blocks = block_figures(table, vdd)
    v_drop = blocks["v_pre"] - blocks["trip"]
    say(f"trip {blocks['trip']:.4f} V, precharged RBL {blocks['v_pre']:.4f} V")

    # device capacitance on RBL
    v_low = blocks["trip"] - CAP_OVERSHOOT * v_drop
    text = decks.cap_deck(header, netlist, decks.devices_only_column(netlist_text), separator, vdd,
                          blocks["v_pre"], v_low, CAP_RAMPS_NS)
    table, spent = run_deck(folder, "cap", text, "cap.txt", ["v(xcol.rbl)", "i(vrbl)"])
    cpu += spent
    devices = device_capacitance(table, blocks["v_pre"], blocks["trip"], v_low, CAP_RAMPS_NS)
    c_rbl = wiring + devices
    say(f"RBL devices {devices * 1e15:.3f} fF, total {c_rbl * 1e15:.3f} fF")

    figures = {"i_read_ua": blocks["i_read"] * 1e6, "i_leak15_na": blocks["i_leak15"] * 1e9,
               "i_keep_na": blocks["i_keep"] * 1e9, "v_drop_v": v_drop, "c_rbl_ff": c_rbl * 1e15,
               "keeper_hold_ratio": hold_ratio(blocks["i_keep"], blocks["i_leak15"], blocks["i_off"])}
    say(f"selected port holding the other value leaks {blocks['i_off'] * 1e9:.3f} nA")
    current = blocks["i_read"] + blocks["i_leak15"] - blocks["i_keep"]
    if current <= 0:
        print_figures(figures)
        say(f"the read fails: the keeper's {blocks['i_keep'] * 1e9:.1f} nA holds RBL against the "
            f"read port's {blocks['i_read'] * 1e9:.1f} nA and the leakage's {blocks['i_leak15'] * 1e9:.1f} nA")
        return 1

    # sense and latch at the modelled slope
    slope = current / c_rbl
    text = decks.sense_deck(header, netlist, separator, vdd, blocks["v_pre"], slope * 1e-9)
    table, spent = run_deck(folder, "sense", text, "sense.txt", ["v(xcol.rbl)", "v(xcol.sns)", "v(q)"])
    cpu += spent
    t_sense = sense_delay(table, blocks["trip"], vdd)

    # one read on the transistors of the whole core
    march = (ROOT / "benches" / "march.sp").read_text()
    text = decks.reference_deck(header, netlist, march, separator, vdd)
    vectors = re.search(r"^wrdata reference\.txt (.*)$", text, re.MULTILINE).group(1).split()
    table, spent = run_deck(folder, "reference", text, "reference.txt", vectors)
    cpu += spent
    reference = reference_figures(table, vdd, separator)
    say(f"slowest Q is bit {reference['slowest_bit']}")

    # control delay as the march takes it
    try:
        t_ctl = read_check.sta_delay_ns(vdd) * 1e-9
    except read_check.CheckError as error:
        raise ModelError(str(error)) from None

    t_model = read_time(t_ctl, reference["t_rwl"], c_rbl, v_drop, blocks["i_read"], blocks["i_leak15"],
                        blocks["i_keep"], t_sense)
    t_ref = t_ctl + reference["t_read"]
    say(f"discharge {c_rbl * v_drop / current * 1e9:.4f} ns, control {t_ctl * 1e9:.4f} ns")
    figures.update({"t_model_ns": t_model * 1e9, "t_ref_ns": t_ref * 1e9, "t_rwl_ns": reference["t_rwl"] * 1e9,
                    "t_sense_ns": t_sense * 1e9, "t_read_error_pct": error_pct(t_model, t_ref)})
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
