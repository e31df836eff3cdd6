"""kpex's wiring capacitance of M1 against Magic's, on a cell holding M1 alone (make m1-compare)."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from extract import kpex, kpex_exe  # noqa: E402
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
    exe = kpex_exe()
    run([sys.executable, "layout/core.py", "--m1"])
    run(["signoff", "extract", "layout/m1.toml", "m1"])
    magic = per_net(ROOT / "build/extracted/m1.spice")
    pex = per_net(kpex(exe, ROOT / "build/gds/m1.gds", "m1", ROOT / "build/m1_kpex",
                       ["--schematic", str(ROOT / "layout/m1.sp")]))
    print("| net | Magic (fF) | kpex (fF) | kpex / Magic |")
    print("|---|---|---|---|")
    for net in NETS:
        print(f"| {net} | {magic[net]:.1f} | {pex[net]:.1f} | {pex[net] / magic[net]:.2f} |")


if __name__ == "__main__":
    main()
