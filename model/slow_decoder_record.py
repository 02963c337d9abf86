#!/usr/bin/env python3
"""THURA read model on the slowed decoder"""

import argparse
import datetime
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
sys.path.insert(0, str(ROOT / "model"))
import spice_output  # noqa: E402
from bit_fail import toml_value  # noqa: E402

FIGURES = ["t_model_ns", "t_ref_ns", "t_ctl_ns", "t_rwl_ns", "t_rwl_ref_ns", "t_discharge_ns", "t_discharge_ref_ns",
           "t_sense_ns", "t_sense_ref_ns", "t_read_error_pct"]
# the model must follow the slowdown this closely on the copy
LIMIT_PCT = 5.0


class RecordError(Exception):
    """A model log that the record can't use."""


def case_figures(log):
    """Figures of one model run, from its command log."""
    return spice_output.printed(log, FIGURES, error=RecordError)


def slowdown(design, slowed):
    """Rise of the model and of the transistors from the design to the slowed copy, in percent."""
    rises = {}
    for name in ("t_model_ns", "t_ref_ns", "t_rwl_ns", "t_rwl_ref_ns"):
        if design[name] <= 0:
            raise RecordError(f"{name} = {design[name]} of the design is not a positive time")
        rises[name.replace("_ns", "_rise_pct")] = 100 * (slowed[name] / design[name] - 1)
    return rises


def write_record(path, run, cases, result):
    lines = ["# THURA read model on the slowed decoder",
             "# Written by model/slow_decoder_record.py (make model-slow-decoder); edit the script, not this file.",
             "# Times in ns, the design's and the copy's runs at one corner. t_model_ns and t_ref_ns run from",
             "# the control's clock edge, and the other times are single terms of the read.",
             "", "[run]"]
    lines += [f"{key} = {toml_value(value)}" for key, value in run.items()]
    for case in cases:
        lines += ["", "[[case]]"] + [f"{key} = {toml_value(value)}" for key, value in case.items()]
    lines += ["", "[result]"] + [f"{key} = {toml_value(value)}" for key, value in result.items()]
    partial = Path(str(path) + ".part")
    partial.write_text("\n".join(lines) + "\n")
    partial.replace(path)


def commit():
    """The project's commit, marked when the tree holds changes."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return head.stdout.strip() + (" with changes" if dirty else "")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", required=True, help="command log of the model on the design")
    parser.add_argument("--slowed", required=True, help="command log of the model on the patched copy")
    parser.add_argument("--patch", required=True, help="patch applied to the copy")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--out", required=True, help="record to write")
    args = parser.parse_args(argv)
    try:
        design, slowed = case_figures(args.design), case_figures(args.slowed)
        result = slowdown(design, slowed)
    except RecordError as error:
        print(f"slow_decoder: {error}", file=sys.stderr)
        return 1
    result["t_read_error_pct"] = slowed["t_read_error_pct"]
    run = {"corner": args.corner, "patch": args.patch, "commit": commit(),
           "date": datetime.date.today().isoformat(), "limit_pct": LIMIT_PCT}
    cases = [{"case": "design", **design}, {"case": "slowed", **slowed}]
    write_record(args.out, run, cases, result)

    # report against the limit
    print(f"slow_decoder: transistors {design['t_ref_ns']:.4f} -> {slowed['t_ref_ns']:.4f} ns "
          f"({result['t_ref_rise_pct']:+.1f}%), model {design['t_model_ns']:.4f} -> {slowed['t_model_ns']:.4f} ns "
          f"({result['t_model_rise_pct']:+.1f}%), wrote {args.out}")
    if slowed["t_read_error_pct"] > LIMIT_PCT:
        print(f"slow_decoder: the model misses the slowed read by {slowed['t_read_error_pct']:.2f}%, "
              f"more than {LIMIT_PCT:g}%", file=sys.stderr)
        return 1
    print(f"slow_decoder: the model follows the slowed read within {slowed['t_read_error_pct']:.2f}%")
    return 0


if __name__ == "__main__":
    sys.exit(main())
