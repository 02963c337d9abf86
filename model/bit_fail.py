#!/usr/bin/env python3
"""THURA bit-fail probability against supply"""

import argparse
import datetime
import math
import re
import sys
from pathlib import Path

import numpy as np
from scipy.special import logsumexp
from scipy.stats import norm

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import column_spread  # noqa: E402
import read_check  # noqa: E402
import spice_output  # noqa: E402

BITS = 256
REFERENCE_VDD = 1.08
LOW_VDD = 0.9
SUPPLIES = [0.9, 0.96, 1.02, 1.04, 1.06, 1.08, 1.2, 1.32]
CORNERS = ["ss_cold", "sf_cold", "fs_hot"]

# read window
# A read fails when the latch input has not crossed half supply by the time the output latch
# closes, which is when len falls after the falling edge (clock high half at 200 MHz). len's fall
# is OpenSTA's on the routed control at the slow library, the later of the two library corners.
CLOCK_HIGH_NS = 2.5

CELL_FIGURES = ["hold_snm", "write_wl"]
# reads to Q, which place RWL against the march's access
READ_FIGURES = ["t_read1_ns", "t_read0_ns"]
# reads to the latch decision, which are judged against the window
DECIDE_FIGURES = ["t_decide1_ns", "t_decide0_ns"]
SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_vdd_(?P<vdd>[0-9.]+)_sample_(?P<sample>\d+)$")
CORNER_SAMPLE_FOLDER = re.compile(r"^(?P<corner>[a-z0-9_]+?)_sample_(?P<sample>\d+)$")


class ModelError(Exception):
    """A sample or nominal run that the model can't use."""


def say(message):
    print(f"bit_fail: {message}", flush=True)


# Readers

def read_printed(log, names):
    """Figures printed as 'name = value' in a run or post log; every name must be there."""
    return spice_output.printed(log, names, error=ModelError)


def read_column_log(log):
    """Read and decision times of one column_tb run, through the column spread's own reader."""
    try:
        figures = column_spread.read_figures(Path(log))
    except column_spread.SpreadError as error:
        raise ModelError(str(error)) from None
    return {name: figures[name] for name in READ_FIGURES + DECIDE_FIGURES}


def check_numbering(where, corner, numbers):
    """Samples must run 1..N without a gap, so a lost run folder is caught."""
    if sorted(numbers) != list(range(1, len(numbers) + 1)):
        absent = sorted(set(range(1, max(numbers) + 1)) - set(numbers))
        raise ModelError(f"{where}: {corner} lacks sample {', '.join(map(str, absent[:5]))}")
    if len(numbers) < 10:
        raise ModelError(f"{where}: {corner} has {len(numbers)} samples, too few to fit")


def cell_samples(folder):
    """Hold margin and write voltage of every cell sample at 1.08 V: {corner: {figure: array}}."""
    runs = Path(folder) / "thura" / "spec" / "cell"
    if not runs.is_dir():
        raise ModelError(f"no cell runs under {folder}")
    corners, numbers = {}, {}
    for run in sorted(runs.iterdir()):
        match = SAMPLE_FOLDER.match(run.name)
        if not match or float(match["vdd"]) != REFERENCE_VDD:
            continue
        figures = read_printed(run / "post.log", CELL_FIGURES)
        values = corners.setdefault(match["corner"], {name: [] for name in CELL_FIGURES})
        for name in CELL_FIGURES:
            values[name].append(figures[name])
        numbers.setdefault(match["corner"], []).append(int(match["sample"]))
    if not corners:
        raise ModelError(f"no cell samples at {REFERENCE_VDD} V under {runs}")
    for corner in corners:
        check_numbering(runs, corner, numbers[corner])
    return {corner: {name: np.array(values) for name, values in figures.items()}
            for corner, figures in corners.items()}


def column_samples(runs, vdd=None):
    """Decision times of every column sample in a column_tb folder: {corner: {figure: array}}.

    A sign-off run names its sample folders by corner alone, a run at a set supply adds it.
    """
    runs = Path(runs)
    if not runs.is_dir():
        raise ModelError(f"no column_tb runs in {runs}")
    corners, numbers = {}, {}
    for run in sorted(runs.iterdir()):
        match = (SAMPLE_FOLDER if vdd else CORNER_SAMPLE_FOLDER).match(run.name)
        if not match or (vdd and float(match["vdd"]) != vdd):
            continue
        figures = read_column_log(run / "run.log")
        values = corners.setdefault(match["corner"], {name: [] for name in DECIDE_FIGURES})
        for name in DECIDE_FIGURES:
            values[name].append(figures[name])
        numbers.setdefault(match["corner"], []).append(int(match["sample"]))
    if not corners:
        raise ModelError(f"no column samples{f' at {vdd} V' if vdd else ''} in {runs}")
    for corner in corners:
        check_numbering(runs, corner, numbers[corner])
    return {corner: {name: np.array(values) for name, values in figures.items()}
            for corner, figures in corners.items()}


def march_access(folder, corner):
    """Clock to Q of the slowest read in the nominal march at 1.08 V (transistors plus OpenSTA)."""
    return read_printed(Path(folder) / "thura" / "spec" / "march" / corner / "post.log", ["t_access_ns"])["t_access_ns"]


def nominal_runs(folder, bench, corner, names, supplies, reader=None):
    """One figure set per supply from a nominal sweep: {vdd: {figure: value}}."""
    runs = Path(folder) / "spec" / bench
    found = {}
    for vdd in supplies:
        log = runs / f"{corner}_vdd_{vdd:g}" / ("post.log" if bench == "cell" else "run.log")
        found[vdd] = reader(log) if reader else read_printed(log, names)
    return found


# Statistics

def gaussian_fit(values):
    """Mean and sample standard deviation."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ModelError("a fit needs at least two finite samples")
    return float(values.mean()), float(values.std(ddof=1))


def log_tail_above(limit, mean, sigma):
    """ln P(x > limit) for x ~ N(mean, sigma), exact far out in the tail."""
    return float(norm.logsf(limit, loc=mean, scale=sigma))


def log_tail_below(limit, mean, sigma):
    """ln P(x < limit) for x ~ N(mean, sigma)."""
    return float(norm.logcdf(limit, loc=mean, scale=sigma))


def log_any_fails(log_probabilities, copies=1):
    """ln P(at least one of independent events), each event repeated copies times.

    Far in the tail the union bound is exact to within the probability itself, and it is the
    only form that survives below the smallest double. Above that the product of passes is taken.
    """
    log_probabilities = np.asarray(log_probabilities, dtype=float)
    union = logsumexp(log_probabilities) + math.log(copies)
    if union < math.log(1e-12):
        return float(union)
    with np.errstate(divide="ignore"):
        log_pass = copies * np.sum(np.log1p(-np.exp(log_probabilities)))
    if log_pass == 0.0:
        return float(union)
    return float(np.log(-np.expm1(log_pass)))


def worst(named_values):
    """Name and value of the largest value, the first named on a tie."""
    name = max(named_values, key=lambda key: named_values[key])
    return name, named_values[name]


def log10(value):
    return value / math.log(10)


# Model

def read_sigma(sigma_at_reference, sigma_at_low, vdd):
    """Read-time sigma, log-linear between the two sampled supplies and held above the reference.

    The spread of a read grows fast as the supply falls (about 2.8 times from 1.08 to 0.90 V at
    sf_cold), so the sigma at 1.08 V would be far too small at low supply.
    """
    if vdd >= REFERENCE_VDD:
        return sigma_at_reference
    share = (REFERENCE_VDD - vdd) / (REFERENCE_VDD - LOW_VDD)
    return sigma_at_reference * (sigma_at_low / sigma_at_reference) ** share


def shifted_mean(mean_at_reference, nominal, vdd):
    """Sample mean moved with supply as the nominal figure moves."""
    return mean_at_reference + nominal[vdd] - nominal[REFERENCE_VDD]


def front_delay(access_at_reference, read_nominal, decoder_nominal, vdd):
    """Clock to RWL: the nominal march minus the column's slower read, scaled with the decoder.

    The column bench times a read from RWL. What comes before it (control, line driver,
    decoder and the RWL of sixteen columns) is taken from the march at 1.08 V and scaled with
    supply as the decoder's rwlen to RWL delay scales.
    """
    _name, slower = worst({name: read_nominal[REFERENCE_VDD][name] for name in READ_FIGURES})
    at_reference = access_at_reference - slower
    if at_reference <= 0:
        raise ModelError(f"the march access {access_at_reference} ns is not longer than the column read {slower} ns")
    return at_reference * decoder_nominal[vdd]["t_rwl_ns"] / decoder_nominal[REFERENCE_VDD]["t_rwl_ns"]


def read_window(len_fall):
    """Clock edge to the close of the output latch, in ns."""
    return CLOCK_HIGH_NS + len_fall


def bit_fail(cell_fit, read_fit, low_read_fit, cell_nominal, read_nominal, decoder_nominal, access_at_reference, vdd,
             len_fall):
    """Fail probability of one bit at a supply, as ln, with each mechanism's own.

    read_fit and low_read_fit hold the decision times, read_nominal both the read and decision times.
    """
    hold_mean = shifted_mean(cell_fit["hold_snm"][0], {v: f["hold_snm"] for v, f in cell_nominal.items()}, vdd)
    write_mean = shifted_mean(cell_fit["write_wl"][0], {v: f["write_wl"] for v, f in cell_nominal.items()}, vdd)
    front = front_delay(access_at_reference, read_nominal, decoder_nominal, vdd)
    window = read_window(len_fall)

    row = {"vdd": vdd, "window_ns": window, "front_ns": front,
           "hold_mean_v": hold_mean, "hold_sigma_v": cell_fit["hold_snm"][1],
           "write_mean_v": write_mean, "write_sigma_v": cell_fit["write_wl"][1]}
    logs = {"hold": log_tail_below(0.0, hold_mean, cell_fit["hold_snm"][1]),
            "write": log_tail_above(vdd, write_mean, cell_fit["write_wl"][1])}
    read_logs, margins = [], []
    for name in DECIDE_FIGURES:
        mean = front + shifted_mean(read_fit[name][0], {v: f[name] for v, f in read_nominal.items()}, vdd)
        sigma = read_sigma(read_fit[name][1], low_read_fit[name][1], vdd)
        label = "clock_to_" + name.removeprefix("t_").removesuffix("_ns")
        row[f"{label}_mean_ns"] = mean
        row[f"{label}_sigma_ns"] = sigma
        read_logs.append(log_tail_above(window, mean, sigma))
        margins.append((window - mean) / sigma)
    row["read_margin_sigma"] = min(margins)
    logs["read"] = log_any_fails(read_logs)

    for mechanism, value in logs.items():
        row[f"log10_p_{mechanism}"] = log10(value)
    log_bit = log_any_fails(list(logs.values()))
    row["log10_p_bit"] = log10(log_bit)
    row["log10_p_macro"] = log10(log_any_fails([log_bit], copies=BITS))
    row["dominant"] = worst(logs)[0]
    return row


def farthest_sample(figures):
    """Largest distance of any decision-time sample above its own mean, in its own sigma."""
    distances = []
    for name in DECIDE_FIGURES:
        mean, sigma = gaussian_fit(figures[name])
        distances.append(float(np.max((np.asarray(figures[name]) - mean) / sigma)))
    return max(distances)


def lowest_passing_supply(rows, target):
    """Least supply above which every simulated point meets the target, interpolated in log P."""
    rows = sorted(rows, key=lambda row: row["vdd"])
    goal = math.log10(target)
    if rows[-1]["log10_p_macro"] >= goal:
        return None
    lowest = rows[0]["vdd"]
    for below, above in zip(rows[:-1], rows[1:]):
        if below["log10_p_macro"] >= goal > above["log10_p_macro"]:
            share = (below["log10_p_macro"] - goal) / (below["log10_p_macro"] - above["log10_p_macro"])
            lowest = below["vdd"] + share * (above["vdd"] - below["vdd"])
    return lowest


# Record

def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}" if math.isfinite(value) else ('-inf' if value < 0 else 'inf')


def write_record(path, run, fits, rows, results):
    lines = ["# THURA bit-fail probability against supply",
             "# Written by model/bit_fail.py (make bitfail); edit the model, not this file.",
             "# Probabilities are log10. The model combines schematic cell samples, extracted column samples",
             "# and nominal runs, as named under [run].", "", "[run]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in run.items()]
    for fit in fits:
        lines += ["", "[[fit]]"] + [f"{key} = {toml_value(value)}" for key, value in fit.items()]
    for row in rows:
        lines += ["", "[[sweep]]"] + [f"{key} = {toml_value(value)}" for key, value in row.items()]
    for result in results:
        lines += ["", "[[result]]"] + [f"{key} = {toml_value(value)}" for key, value in result.items()]
    partial = Path(str(path) + ".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def table(rows):
    lines = ["| Corner | VDD (V) | log10 P hold | log10 P write | log10 P read | log10 P bit | log10 P macro | Dominant |",
             "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['vdd']:.2f} | {row['log10_p_hold']:.1f} | {row['log10_p_write']:.1f} | "
                     f"{row['log10_p_read']:.2f} | {row['log10_p_bit']:.2f} | {row['log10_p_macro']:.2f} | {row['dominant']} |")
    return "\n".join(lines)


def routed_len_fall(path):
    """len's fall after the falling clock edge on the routed control at the slow library, in ns."""
    try:
        return read_check.sta_len_fall_ns(REFERENCE_VDD, path=path)
    except read_check.CheckError as error:
        raise ModelError(str(error)) from None


def run_model(samples, nominal, out, target, run_name, supplies, routed=read_check.ROUTED_DELAYS):
    len_fall = routed_len_fall(routed)
    say(f"len falls {len_fall:.4f} ns after the falling edge on the routed control (least delay at the slow library), {routed}")
    say(f"reading cell samples under {samples}")
    cells = cell_samples(samples)
    say(", ".join(f"{corner} {len(figures['hold_snm'])}" for corner, figures in cells.items()) + " cell samples")
    say(f"reading column samples under {samples}")
    columns = column_samples(Path(samples) / "column" / "spec" / "column_tb")
    say(", ".join(f"{corner} {len(figures['t_decide1_ns'])}" for corner, figures in columns.items()) + " column samples")
    say(f"reading column samples at {LOW_VDD} V under {nominal}")
    low_columns = column_samples(Path(nominal) / "column_low" / "spec" / "column_tb", LOW_VDD)

    fits = []
    for corner, figures in cells.items():
        for name, limit, beyond in (("hold_snm", 0.0, lambda v: v < 0.0), ("write_wl", REFERENCE_VDD, lambda v: v > REFERENCE_VDD)):
            mean, sigma = gaussian_fit(figures[name])
            fits.append({"corner": corner, "figure": name, "unit": "V", "vdd": REFERENCE_VDD,
                         "samples": len(figures[name]), "mean": mean, "sigma": sigma,
                         "failed_samples": int(np.count_nonzero(beyond(figures[name])))})
    for vdd, sampled in ((REFERENCE_VDD, columns), (LOW_VDD, low_columns)):
        for corner, figures in sampled.items():
            for name in DECIDE_FIGURES:
                mean, sigma = gaussian_fit(figures[name])
                fits.append({"corner": corner, "figure": name, "unit": "ns", "vdd": vdd,
                             "samples": len(figures[name]), "mean": mean, "sigma": sigma})
    for fit in fits:
        say(f"fit {fit['corner']} {fit['vdd']:g} V {fit['figure']}: mean {fit['mean']:.5g} sigma {fit['sigma']:.4g} {fit['unit']} "
            f"over {fit['samples']} samples")

    rows, results = [], []
    for corner in CORNERS:
        if corner not in cells or corner not in columns or corner not in low_columns:
            raise ModelError(f"no {corner} samples among cell {sorted(cells)}, column {sorted(columns)} "
                             f"and column at {LOW_VDD} V {sorted(low_columns)}")
        say(f"reading nominal runs of {corner} under {nominal}")
        cell_nominal = nominal_runs(Path(nominal) / "cell", "cell", corner, CELL_FIGURES, supplies)
        read_nominal = nominal_runs(Path(nominal) / "column", "column_tb", corner, READ_FIGURES, supplies, read_column_log)
        decoder_nominal = nominal_runs(Path(nominal) / "decoder", "decoder_tb", corner, ["t_rwl_ns"], supplies)
        access = march_access(samples, corner)
        cell_fit = {name: gaussian_fit(cells[corner][name]) for name in CELL_FIGURES}
        read_fit = {name: gaussian_fit(columns[corner][name]) for name in DECIDE_FIGURES}
        low_read_fit = {name: gaussian_fit(low_columns[corner][name]) for name in DECIDE_FIGURES}
        sampled = farthest_sample(columns[corner])
        corner_rows = []
        for vdd in supplies:
            row = {"corner": corner}
            row.update(bit_fail(cell_fit, read_fit, low_read_fit, cell_nominal, read_nominal, decoder_nominal, access, vdd,
                                len_fall))
            corner_rows.append(row)
            say(f"{corner} {vdd:.2f} V: log10 P_bit {row['log10_p_bit']:.2f}, log10 P_macro {row['log10_p_macro']:.2f} "
                f"({row['dominant']})")
        lowest = lowest_passing_supply(corner_rows, target)
        reference_row = next(row for row in corner_rows if row["vdd"] == REFERENCE_VDD)
        needed = float(norm.isf(-math.expm1(math.log1p(-target) / BITS)))
        results.append({"corner": corner, "target_p_macro": target,
                        "lowest_vdd": lowest if lowest is not None else float("inf"),
                        "read_margin_sigma_at_reference": reference_row["read_margin_sigma"],
                        "farthest_sample_sigma": sampled, "sigma_for_target": needed,
                        "sigma_beyond_samples": needed - sampled})
        rows += corner_rows

    governing, lowest = worst({result["corner"]: result["lowest_vdd"] for result in results})
    extrapolated = max(result["sigma_beyond_samples"] for result in results)
    results.append({"corner": "all", "target_p_macro": target, "lowest_vdd": lowest, "governing_corner": governing,
                    "sigma_beyond_samples": extrapolated})
    run = {"name": run_name or str(samples), "samples": str(samples), "nominal": str(nominal), "date": datetime.date.today().isoformat(),
           "bits": BITS, "reference_vdd": REFERENCE_VDD, "clock_high_ns": CLOCK_HIGH_NS, "len_fall_ns": len_fall,
           "read_judged": "latch input at half supply before len falls",
           "cell_sigma": "as sampled at 1.08 V, at every supply",
           "read_sigma": "log-linear between the samples at 0.90 and 1.08 V, as at 1.08 V above it"}
    write_record(out, run, fits, rows, results)
    print(table(rows))
    for result in results:
        where = "nowhere from 0.90 to 1.32 V" if not math.isfinite(result["lowest_vdd"]) else f"above {result['lowest_vdd']:.3f} V"
        say(f"P_macro < {target:g} at {result['corner']}: {where}")
        if result["corner"] != "all":
            say(f"{result['corner']}: the target needs a read margin of {result['sigma_for_target']:.2f} sigma, "
                f"the farthest of the column samples lies {result['farthest_sample_sigma']:.2f} sigma out, so the "
                f"Gaussian tail is extrapolated {result['sigma_beyond_samples']:.2f} sigma beyond them "
                f"(margin at {REFERENCE_VDD} V: {result['read_margin_sigma_at_reference']:.2f} sigma)")
    say(f"wrote {out}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--samples", required=True, help="output folder of a CI sign-off run (thura/ and column/ under it)")
    parser.add_argument("--nominal", required=True, help="folder of the nominal cell, column and decoder sweeps")
    parser.add_argument("--out", required=True, help="record to write")
    parser.add_argument("--target", type=float, default=1e-6, help="macro fail probability to meet")
    parser.add_argument("--name", default="", help="name of the sign-off run for the record and the plots")
    parser.add_argument("--routed", default=str(read_check.ROUTED_DELAYS),
                        help="routed control delays, for len's fall (make control-flow)")
    parser.add_argument("--supplies", default=",".join(f"{vdd:g}" for vdd in SUPPLIES),
                        help="supplies of the nominal runs, with commas between them")
    args = parser.parse_args(argv)
    try:
        supplies = sorted(float(word) for word in args.supplies.split(","))
    except ValueError:
        print(f"bit_fail: unreadable supplies {args.supplies!r}", file=sys.stderr)
        return 1
    for needed in (REFERENCE_VDD, LOW_VDD):
        if needed not in supplies:
            print(f"bit_fail: the supplies must include {needed} V", file=sys.stderr)
            return 1
    try:
        run_model(args.samples, args.nominal, args.out, args.target, args.name, supplies, args.routed)
    except ModelError as error:
        print(f"bit_fail: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
