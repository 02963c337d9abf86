#!/usr/bin/env python3
"""Type out the THURA array and core netlists, which are regular."""

import sys
from pathlib import Path

ROWS = 16
BITS = 16

HEADER = """\
* THURA array and core
* Written by scripts/gen_core.py from its own tables. Edit the script, not this file.
"""


def words(prefix, count):
    return " ".join(f"{prefix}{index}" for index in range(count))


def array():
    lines = [
        f".subckt thura_array {words('wl', ROWS)}",
        f"+ {words('rwl', ROWS)}",
        f"+ pre_n slp wen wen_n len len_n {words('d', BITS)}",
        f"+ {words('q', BITS)} vdd vss",
    ]
    for bit in range(BITS):
        lines.append(f"Xcol{bit} {words('wl', ROWS)}")
        lines.append(f"+ {words('rwl', ROWS)}")
        lines.append(f"+ pre_n slp wen wen_n d{bit} len len_n q{bit} vdd vss thura_column")
    lines.append(".ends thura_array")
    return lines


def core():
    lines = [
        f".subckt thura_core a3 a2 a1 a0 {words('d', BITS)}",
        f"+ wlen_c rwlen_c wen_c pre_c slp_c len_c {words('q', BITS)} vdd vss",
        "",
        "* line drivers",
        "Xlines wen_c pre_c len_c slp_c wlen_c rwlen_c wen wen_n pre_n len len_n slp wlen rwlen vdd vss",
        "+ thura_line_drivers",
        "",
        "* row decoder",
        "Xdec a3 a2 a1 a0 wlen rwlen slp",
        f"+ {words('wl', ROWS)}",
        f"+ {words('rwl', ROWS)} vdd vss thura_decoder",
        "",
        "* array",
        f"Xarray {words('wl', ROWS)}",
        f"+ {words('rwl', ROWS)}",
        f"+ pre_n slp wen wen_n len len_n {words('d', BITS)}",
        f"+ {words('q', BITS)} vdd vss thura_array",
        ".ends thura_core",
    ]
    return lines


def main():
    target = Path(sys.argv[1] if len(sys.argv) > 1 else "cells/thura_core.sp")
    text = HEADER + "\n" + "\n".join(array()) + "\n\n" + "\n".join(core()) + "\n"
    target.write_text(text)
    print(f"gen_core: wrote {target}")


if __name__ == "__main__":
    main()
