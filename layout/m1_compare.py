"""kpex's wiring capacitance of M1 against Magic's, on a cell holding M1 alone (make m1-compare).

Draws the cell (python3 layout/core.py --m1), extracts it with Magic through `signoff extract
layout/m1.toml m1` and with kpex (2.5D, one thread), and prints the capacitance of each of M1's
nets in both. Either extraction failing stops it.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETS = ("g1", "d", "s")
UNITS = {"f": 1.0, "p": 1e3, "a": 1e-3}


def run(cmd, **kw):
    done = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, **kw)
    if done.returncode != 0:
        sys.exit(f"m1_compare: {' '.join(cmd[:3])} failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")


def femto(value):
    m = re.fullmatch(r"([0-9.eE+-]+)([fpa]?)", value)
    if not m:
        sys.exit(f"m1_compare: cannot read capacitance {value}")
    number = float(m.group(1))
    return number * UNITS[m.group(2)] if m.group(2) else number * 1e15


def per_net(path):
    totals = dict.fromkeys(NETS, 0.0)
    lines = [l.split() for l in path.read_text().splitlines() if l and l[0] in "Cc"]
    if not lines:
        sys.exit(f"m1_compare: no capacitor in {path}")
    for _, a, b, value, *_ in lines:
        for net in NETS:
            if net in (a, b):
                totals[net] += femto(value)
    return totals


def main():
    kpex = os.environ.get("KPEX", str(ROOT / ".venv-pex/bin/kpex"))
    run([sys.executable, "layout/core.py", "--m1"])
    run(["signoff", "extract", "layout/m1.toml", "m1"])
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    run([kpex, "extract", "--pdk", "ihp-sg13g2", "--gds", "build/gds/m1.gds", "--schematic", "layout/m1.sp",
         "--cell", "m1", "--2.5D", "--threads", "1", "--out-dir", "build/m1_kpex"], env=env)
    magic = per_net(ROOT / "build/extracted/m1.spice")
    pex = per_net(ROOT / "build/m1_kpex/m1__m1/m1_k25d_pex_netlist.spice")
    print("| net | Magic (fF) | kpex (fF) | kpex / Magic |")
    print("|---|---|---|---|")
    for net in NETS:
        print(f"| {net} | {magic[net]:.1f} | {pex[net]:.1f} | {pex[net] / magic[net]:.2f} |")


if __name__ == "__main__":
    main()
