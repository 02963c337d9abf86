#!/usr/bin/env python3
"""Standby current of the routed control on the kit's standard-cell transistors."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

NETLIST = "build/control_flow/orfs/results/ihp-sg13g2/thura_control/base/6_final.v"
STDCELL_SPICE = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib"
OSDI = "ihp-sg13g2/libs.tech/ngspice/osdi"
INPUTS = ["clk", "men", "we", "re"] + [f"a_{bit}_" for bit in range(4)] + [f"d_{bit}_" for bit in range(16)]


class LeakError(Exception):
    """The netlist or the run can't give a standby current."""


def cell_ports(spice_text):
    ports = {}
    for line in spice_text.splitlines():
        if line.lower().startswith(".subckt"):
            words = line.split()
            ports[words[1]] = words[2:]
    return ports


def net_name(name):
    name = name.strip().lstrip("\\")
    return re.sub(r"[\[\]]", "_", name).replace("$", "_")


def instances(verilog_text, ports):
    """SPICE lines of every standard cell of the module, its assigns as wires."""
    module = re.search(r"module thura_control\s*\((.*?)\);(.*?)endmodule", verilog_text, re.S)
    if module is None:
        raise LeakError("no module thura_control in the netlist")
    lines = []
    for index, (cell, _name, connections) in enumerate(
            re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", module.group(2), re.S | re.M)):
        if cell not in ports:
            raise LeakError(f"cell {cell} has no transistor netlist")
        pins = {pin: net_name(net) for pin, net in re.findall(r"\.(\w+)\(([^()]*)\)", connections)}
        nodes = []
        for pin in ports[cell]:
            if pin == "VDD":
                nodes.append("vdd")
            elif pin == "VSS":
                nodes.append("0")
            else:
                nodes.append(pins.get(pin, f"open_{index}_{pin}"))
        lines.append(f"X{index} {' '.join(nodes)} {cell}")

    # Join each assign's two nets with a 1 mOhm wire
    for index, (left, right) in enumerate(re.findall(r"assign\s+(\S+)\s*=\s*(\S+)\s*;", module.group(2))):
        lines.append(f"Rwire{index} {net_name(left)} {net_name(right)} 1m")
    if not lines:
        raise LeakError("the netlist holds no standard cell")
    return lines


def deck(pdk, cells):
    lines = [
        "THURA control standby current, routed netlist, ff 1.32 V 105 C",
        f".lib {pdk}/{MODELS} mos_ff",
        f".include {pdk}/{STDCELL_SPICE}",
        ".temp 105",
        ".options method=gear reltol=1e-4",
        "Vdd vdd 0 1.32",
        "",
        "* reset pulse, then standby with MEN low and the clock stopped low",
        "Vrst rst_n 0 pwl(0 0 2n 0 2.1n 1.32)",
    ]
    lines += [f"V{name} {name} 0 0" for name in INPUTS]
    lines += [""] + cells + [
        "",
        ".control",
        "set num_threads=1",
        f"pre_osdi {pdk}/{OSDI}/psp103.osdi",
        f"pre_osdi {pdk}/{OSDI}/psp103_nqs.osdi",
        "save vdd#branch slp pre_n",
        "tran 10p 40n",
        "meas tran i_last avg vdd#branch from=30n to=40n",
        "meas tran i_before avg vdd#branch from=20n to=30n",
        "meas tran slp_v find v(slp) at=39n",
        "let leak_ua = -i_last * 1e6",
        "let drift_pct = 100 * (i_last - i_before) / i_last",
        'echo "leak_ua = $&leak_ua"',
        'echo "leak_drift_pct = $&drift_pct"',
        'echo "slp_v = $&slp_v"',
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--out", default="build/control_leak")
    args = parser.parse_args(argv)
    try:
        pdk = os.environ.get("PDK_ROOT")
        if not pdk:
            raise LeakError("PDK_ROOT is not set")
        netlist = Path(args.netlist)
        if not netlist.is_file():
            raise LeakError(f"no routed netlist {netlist}; run make control-flow")
        spice = Path(pdk) / STDCELL_SPICE
        cells = instances(netlist.read_text(), cell_ports(spice.read_text()))
        out = Path(args.out)
        out.mkdir(parents=True, exist_ok=True)
        (out / "leak.sp").write_text(deck(pdk, cells))
        print(f"control_leak: {len(cells)} lines from {netlist}, running ngspice in {out}")
        run = subprocess.run(["ngspice", "-b", "leak.sp"], cwd=out, capture_output=True, text=True)
        (out / "run.log").write_text(run.stdout + run.stderr)
        figures = dict(re.findall(r"^(leak_ua|leak_drift_pct|slp_v) = (\S+)\s*$", run.stdout, re.M))
        if run.returncode != 0 or len(figures) != 3:
            raise LeakError(f"ngspice failed or printed no figures; see {out / 'run.log'}")
        if float(figures["slp_v"]) < 1.2:
            raise LeakError(f"slp is {figures['slp_v']} V, so the control is not in standby")
        for name, value in figures.items():
            print(f"{name} = {value}")
    except LeakError as error:
        print(f"control_leak: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
