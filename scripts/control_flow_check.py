#!/usr/bin/env python3
"""Routing violations, slack and output delays of the routed control."""

import argparse
import hashlib
import math
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sta_delay import ReportError as UnitError, time_unit_ns  # noqa: E402

DESIGN = "thura_control"
PLATFORM = "ihp-sg13g2"
SDC = "flow/control/constraint.sdc"
LOADS = "scripts/control_loads.tcl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The typical library only gives the output delays that the march applies at 1.2 and 1.32 V.
DELAY_CORNERS = {"typ": "sg13g2_stdcell_typ_1p20V_25C.lib"}
LIBRARIES = {**CORNERS, **DELAY_CORNERS}
ADDRESS = [f"a_q[{bit}]" for bit in range(4)]
DATA = [f"d_q[{bit}]" for bit in range(16)]
OUTPUTS = ADDRESS + DATA + ["slp", "wlen", "wen", "rwlen", "len", "pre_n"]
WORDLINE_ENABLES = ["wlen", "rwlen"]


class CheckError(Exception):
    """A report is missing, stale or can't be read."""


def progress(message):
    print(f"control_flow_check: {message}", file=sys.stderr, flush=True)


# Flow products

def flow_paths(flow):
    orfs = Path(flow) / "orfs"
    return {
        "results": orfs / "results" / PLATFORM / DESIGN / "base",
        "reports": orfs / "reports" / PLATFORM / DESIGN / "base",
        "logs": orfs / "logs" / PLATFORM / DESIGN / "base",
        "stamp": Path(flow) / "routed.sha256",
    }


def check_stamp(stamp):
    """Refuse a layout routed from other sources than the ones in the tree."""
    if not stamp.is_file():
        raise CheckError(f"no {stamp}; run make control-flow")
    lines = [line for line in stamp.read_text().splitlines() if line.strip()]
    if not lines:
        raise CheckError(f"{stamp} is empty")
    for line in lines:
        match = re.fullmatch(r"([0-9a-f]{64})\s+\*?(\S+)", line.strip())
        if match is None:
            raise CheckError(f"unreadable line in {stamp}: {line!r}")
        source = Path(match.group(2))
        if not source.is_file():
            raise CheckError(f"{source}, routed earlier, is missing")
        if hashlib.sha256(source.read_bytes()).hexdigest() != match.group(1):
            raise CheckError(f"{source} changed after the flow ran; run make control-flow")


def drc_count(report_text, log_text):
    """Detailed-route violations, from the router's report and its log, which must agree."""
    in_report = len(re.findall(r"^\s*violation type:", report_text, re.MULTILINE))
    found = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log_text)
    if not found:
        raise CheckError("the detailed-route log gives no number of violations")
    in_log = int(found[-1])
    if in_log != in_report:
        raise CheckError(f"the route log ends with {in_log} violations but its report lists {in_report}")
    return in_report


def unrouted_nets(def_text):
    """Signal nets with two or more connections and no routing in the DEF."""
    match = re.search(r"^NETS\s+(\d+)\s*;(.*?)^END NETS", def_text, re.MULTILINE | re.DOTALL)
    if match is None:
        raise CheckError("the DEF has no NETS section")
    statements = [text.strip() for text in match.group(2).split(";") if text.strip()]
    if len(statements) != int(match.group(1)):
        raise CheckError(f"the DEF declares {match.group(1)} nets but holds {len(statements)}")
    unrouted = []
    for statement in statements:
        if not statement.startswith("-"):
            raise CheckError(f"unreadable net in the DEF: {statement[:60]!r}")
        head, _, tail = statement.partition("+")
        name = head.split()[1]
        connections = re.findall(r"\(\s*\S+\s+\S+\s*\)", head)
        if len(connections) >= 2 and not re.search(r"\+\s*(ROUTED|FIXED|COVER)\b", "+" + tail):
            unrouted.append(name)
    return unrouted


# OpenSTA reports

def sections(text):
    """The report split at each 'control_sta: section NAME' line."""
    parts = re.split(r"^control_sta: section (.+)$", text, flags=re.MULTILINE)
    found = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        name = name.strip()
        if name in found:
            raise CheckError(f"section {name!r} appears twice")
        found[name] = body
    if "end" not in found:
        raise CheckError("the timing report stops before its end")
    return found


def check_clean(text):
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise CheckError("OpenSTA reported an error")
    match = re.search(r"^control_sta: check_setup\n(.*?)^control_sta: check_setup done", text,
                      re.MULTILINE | re.DOTALL)
    if match is None:
        raise CheckError("the timing report has no check_setup result")
    if match.group(1).strip():
        raise CheckError(f"check_setup is not clean: {match.group(1).strip().splitlines()[0]}")


def worst_slack(body, kind):
    found = re.findall(rf"^worst slack {kind}\s+(\S+)\s*$", body, re.MULTILINE)
    if len(found) != 1:
        raise CheckError(f"expected one worst {kind} slack, found {len(found)}")
    return number(found[0])


def number(word):
    try:
        value = float(word)
    except ValueError:
        raise CheckError(f"unreadable number {word!r}") from None
    if not math.isfinite(value):
        raise CheckError(f"number {word!r} is not finite")
    return value


def path_delay(body, port, kind, edge=None):
    """Time from the launching clk edge to the port's edge, in report units."""
    if body.count("Startpoint:") != 1:
        raise CheckError(f"expected one path to {port}, found {body.count('Startpoint:')}")
    if not re.search(rf"^Endpoint:\s+{re.escape(port)}\s+\(output port", body, re.MULTILINE):
        raise CheckError(f"the path does not end at {port}")
    if not re.search(rf"^Path Type:\s+{kind}\s*$", body, re.MULTILINE):
        raise CheckError(f"the path to {port} is not a {kind} path")
    if edge is not None:
        mark = "\\^" if edge == "rise" else "v"
        if not re.search(rf"\s{mark}\s+{re.escape(port)}\s+\(out\)\s*$", body, re.MULTILINE):
            raise CheckError(f"{port} does not {edge} at the end of the path")
    launch = re.search(r"^\s*\S+\s+(\S+)\s+clock clk \((rise|fall) edge\)\s*$", body, re.MULTILINE)
    if launch is None:
        raise CheckError(f"the path to {port} has no launching clk edge")
    # The slack summary repeats the arrival with a minus sign
    arrival = re.findall(r"^\s*(-?)(\S+)\s+data arrival time\s*$", body, re.MULTILINE)
    if [sign for sign, _ in arrival] != ["", "-"] or arrival[0][1] != arrival[1][1]:
        raise CheckError(f"expected one arrival time at {port} and its slack summary")
    delay = number(arrival[0][1]) - number(launch.group(1))
    if delay <= 0:
        raise CheckError(f"the delay to {port} is not positive")
    return delay


def corner_figures(text):
    """Slack, output delays and the two falling-edge races of one corner, in ns."""
    check_clean(text)
    try:
        scale = time_unit_ns(text)
    except UnitError as error:
        raise CheckError(str(error)) from None
    found = sections(text)

    def body(name):
        if name not in found:
            raise CheckError(f"the timing report has no section {name!r}")
        return found[name]

    figures = {
        "setup": worst_slack(body("slack setup"), "max") * scale,
        "hold": worst_slack(body("slack hold"), "min") * scale,
    }
    delays = {}
    for port in OUTPUTS:
        for edge in ("rise", "fall"):
            for kind in ("max", "min"):
                delays[(port, edge, kind)] = path_delay(body(f"delay {port} {edge} {kind}"), port, kind, edge) * scale
    figures["delays"] = delays

    # The address moves after every wordline enable has fallen
    address = min(path_delay(body(f"race {port} min"), port, "min") for port in ADDRESS)
    enables = max(path_delay(body(f"race {port} fall max"), port, "max", "fall") for port in WORDLINE_ENABLES)
    figures["address_margin"] = (address - enables) * scale

    # The sense latch closes before the precharge starts
    latch = path_delay(body("race len fall max"), "len", "max", "fall")
    precharge = path_delay(body("race pre_n fall min"), "pre_n", "min", "fall")
    figures["precharge_race"] = (latch - precharge) * scale
    return figures


def run_sta(corner, netlist, spef, out):
    liberty = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib" / LIBRARIES[corner]
    if not os.environ.get("PDK_ROOT") or not liberty.is_file():
        raise CheckError(f"no library {liberty}; PDK_ROOT must name the kit's folder")
    env = dict(os.environ, CONTROL_CORNER=corner, CONTROL_LIBERTY=str(liberty), CONTROL_NETLIST=str(netlist),
               CONTROL_SPEF=str(spef), CONTROL_SDC=SDC, CONTROL_LOADS=LOADS)
    report = out / f"sta_{corner}.rpt"
    progress(f"timing the routed netlist at {corner}; report in {report}")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", "scripts/control_sta.tcl"],
                                env=env, capture_output=True, text=True)
    except OSError as error:
        raise CheckError(f"can't run sta: {error}") from None
    report.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise CheckError(f"sta stopped at {corner} with status {result.returncode}")
    return report.read_text()


def delay_lines(corners):
    lines = ["# Routed control output delays in ns from the clk edge that moves each output,",
             "# written by scripts/control_flow_check.py from OpenSTA on the routed netlist and SPEF."]
    for corner, figures in corners.items():
        for (port, edge, kind), value in figures["delays"].items():
            name = re.sub(r"\[(\d+)\]", r"\1", port)
            lines.append(f"{name}_{edge}_{corner}_{kind}_ns = {value:.4f}")
        lines.append(f"address_margin_{corner}_ns = {figures['address_margin']:.4f}")
        lines.append(f"precharge_race_{corner}_ns = {figures['precharge_race']:.4f}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow", default="build/control_flow", help="folder of make control-flow")
    parser.add_argument("--out", default=None, help="folder for the timing reports (default $SIGNOFF_DIR or --flow)")
    parser.add_argument("--delays", default=None, help="file that receives the routed output delays")
    args = parser.parse_args(argv)
    out = Path(args.out or os.environ.get("SIGNOFF_DIR") or args.flow)

    try:
        paths = flow_paths(args.flow)
        check_stamp(paths["stamp"])
        needed = {
            "netlist": paths["results"] / "6_final.v",
            "spef": paths["results"] / "6_final.spef",
            "def": paths["results"] / "6_final.def",
            "drc": paths["reports"] / "5_route_drc.rpt",
            "route log": paths["logs"] / "5_2_route.log",
        }
        for name, path in needed.items():
            if not path.is_file():
                raise CheckError(f"no {name} at {path}; run make control-flow")

        # Routing
        drc = drc_count(needed["drc"].read_text(), needed["route log"].read_text())
        unrouted = unrouted_nets(needed["def"].read_text())
        progress(f"{drc} detailed-route violations, {len(unrouted)} unrouted nets {' '.join(unrouted)}")

        # Timing at each corner
        out.mkdir(parents=True, exist_ok=True)
        corners = {}
        for corner in CORNERS:
            text = run_sta(corner, needed["netlist"], needed["spef"], out)
            corners[corner] = corner_figures(text)
        delays = dict(corners)
        if args.delays:
            for corner in DELAY_CORNERS:
                text = run_sta(corner, needed["netlist"], needed["spef"], out)
                delays[corner] = corner_figures(text)
    except CheckError as error:
        progress(f"FAILED: {error}")
        return 1

    if args.delays:
        Path(args.delays).write_text(delay_lines(delays))
        progress(f"routed delays written to {args.delays}")

    slacks = {f"slack_{check}_{corner}_ns": corners[corner][check] for corner in CORNERS for check in ("setup", "hold")}
    print(f"violations = {drc + len(unrouted)}")
    print(f"slack_ns = {min(slacks.values()):.4f}")
    for name, value in slacks.items():
        print(f"{name} = {value:.4f}")
    for corner in CORNERS:
        print(f"address_margin_{corner}_ns = {corners[corner]['address_margin']:.4f}")
        print(f"precharge_race_{corner}_ns = {corners[corner]['precharge_race']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
