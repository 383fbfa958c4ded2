#!/usr/bin/env python3
# ==================================================================================================
# devcount.py
# Transistor count under a subcircuit, by block
# ==================================================================================================

import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
PRIMITIVE = ("cparasitic", "cap_cmim", "rppd", "rhigh", "rsil")


def read_lines(path):
    """SPICE lines with continuations joined and comments dropped."""
    out = []
    for raw in Path(path).read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and out:
            out[-1] += " " + line[1:].strip()
        else:
            out.append(line)
    return out


def subckts(paths):
    """name -> list of (instance name, subcircuit called) for each X line."""
    table = {}
    for path in paths:
        cur = None
        for line in read_lines(path):
            words = line.split()
            key = words[0].lower()
            if key == ".subckt":
                cur = words[1]
                table[cur] = []
            elif key == ".ends":
                cur = None
            elif cur is not None and key.startswith("x"):
                called = [w for w in words[1:] if "=" not in w][-1]
                table[cur].append((words[0], called))
    return table


def count(table, top):
    """Counter of MOS devices under top, keyed by the block directly under top."""
    memo = {}

    def mos(name):
        if name in MOS:
            return 1
        if name in PRIMITIVE:
            return 0
        if name not in table:
            sys.exit(f"devcount: subcircuit {name} is not defined")
        if name not in memo:
            memo[name] = sum(mos(c) for _, c in table[name])
        return memo[name]

    by_block = Counter()
    for inst, called in table[top]:
        by_block[called] += mos(called)
    return by_block


def main():
    # usage: python3 tests/devcount.py [TOP]
    top = sys.argv[1] if len(sys.argv) > 1 else "maprf_slice"
    paths = sorted((ROOT / "circuits").glob("*.sp")) + [ROOT / "build/rtl/rf_ctrl.sp", KIT_CELLS]
    missing = [str(p) for p in paths if not p.exists()]
    if missing:
        sys.exit("devcount: missing " + ", ".join(missing))
    by_block = count(subckts(paths), top)
    for block, n in sorted(by_block.items(), key=lambda kv: -kv[1]):
        print(f"{block:24s} {n:6d}")
    print(f"{'total':24s} {sum(by_block.values()):6d}")


if __name__ == "__main__":
    main()
