"""The README's results table: every row, its limit, and the figures on the extracted core and on
the schematic, typical and worst corner.

    python3 tools/results.py [RUN_VALUES_CSV]

Extracted figures come from the sign-off run's values.csv (default
build/signoff/matchguard/spec/values.csv), schematic ones from `make schematic`
(build/signoff/matchguard.sim.BENCH/spec/values.csv, written by `signoff sim --schematic`).
A row with no figure in either is printed as such; nothing is filled in.
"""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def rows(config):
    data = tomllib.loads((ROOT / config).read_text())
    includes = data.get("include", [])
    out = []
    for inc in [includes] if isinstance(includes, str) else includes:
        out += rows(inc)
    return out + data.get("spec", [])


def read(path, netlist):
    values = {}
    if path.exists():
        for r in csv.DictReader(path.open()):
            if r["netlist"] == netlist:
                values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return values


def cell(row, found):
    if not found:
        return "not run", ""
    tt = [v for w, v in found if w.split()[0] == "tt" and "seed" not in w]
    if row.get("samples"):
        lo, hi = min(v for _, v in found), max(v for _, v in found)
        return f"{lo:.4g} to {hi:.4g} ({len(found)} seeds)", ""
    if "min" in row and "max" in row:
        lo, hi = min(found, key=lambda x: x[1]), max(found, key=lambda x: x[1])
        return (f"{tt[0]:.4g}" if tt else ""), f"{lo[1]:.4g} to {hi[1]:.4g}"
    worst = min(found, key=lambda x: x[1]) if "min" in row else max(found, key=lambda x: x[1])
    return (f"{tt[0]:.4g}" if tt else ""), f"{worst[1]:.4g} ({worst[0]})"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/matchguard/spec/values.csv"
    extracted = read(run, "extracted")
    print("| row | limit | extracted, tt | extracted, worst | schematic, tt | schematic, worst |")
    print("|---|---|---|---|---|---|")
    for row in rows("signoff/matchguard.toml"):
        bench = row["figure"].split(".")[0]
        schematic = read(ROOT / f"build/signoff/matchguard.sim.{bench}/spec/values.csv", "schematic")
        limit = " and ".join(f"{'>=' if k == 'min' else '<='} {row[k]}" for k in ("min", "max") if k in row)
        limit += f" {row.get('unit', '')}".rstrip() + (" (stretch)" if row.get("stretch") else "")
        e_tt, e_worst = cell(row, extracted.get(row["name"]))
        s_tt, s_worst = cell(row, schematic.get(row["name"]))
        print(f"| {row['name']} | {limit} | {e_tt} | {e_worst} | {s_tt} | {s_worst} |")


if __name__ == "__main__":
    main()
