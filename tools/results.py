"""The README's results table: every row, its limit, and the figures on the extracted core and on
the schematic, typical and worst corner.

    python3 tools/results.py [RUN_VALUES_CSV]

Extracted figures come from the sign-off run's values.csv (default
build/signoff/matchguard/spec/values.csv), in which the core is its own extraction and the decap
and coils are schematic and models (signoff's own table calls such rows "on the schematic",
because decap is not drawn); schematic ones come from `make schematic`
(build/schematic/spec/values.csv, written by `signoff sim --schematic`).
A row with no figure in either is printed as such; nothing is filled in.
"""
import csv
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from matchguard import configuration  # noqa: E402


def rows(config):
    return configuration.load(config, ("spec",))["spec"]


def read(path):
    values = {}
    if path.exists():
        for r in csv.DictReader(path.open()):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return values


def span(values):
    lo, hi = min(values), max(values)
    return f"{lo:.4g}" if lo == hi else f"{lo:.4g} to {hi:.4g}"


def cell(row, found):
    if not found:
        return "not run", ""
    if row.get("statistic"):
        return f"{found[0][1]:.4g} ({row['statistic']}, {row['samples']} seeds)", ""
    if row.get("samples"):
        return f"{span([v for _, v in found])} ({len(found)} seeds)", ""
    tt = span([v for w, v in found if w.split()[0] == "tt"]) if any(w.split()[0] == "tt" for w, _ in found) else ""
    if "min" in row and "max" in row:
        return tt, span([v for _, v in found])
    worst = min(found, key=lambda x: x[1]) if "min" in row else max(found, key=lambda x: x[1])
    return tt, f"{worst[1]:.4g} ({worst[0]})"


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build/signoff/matchguard/spec/values.csv"
    extracted = read(run)
    print("| row | limit | extracted, tt | extracted, worst | schematic, tt | schematic, worst |")
    print("|---|---|---|---|---|---|")
    schematic = read(ROOT / "build/schematic/spec/values.csv")
    for row in rows("signoff/matchguard.toml"):
        limit = " and ".join(f"{'>=' if k == 'min' else '<='} {row[k]}" for k in ("min", "max") if k in row)
        limit += f" {row.get('unit', '')}".rstrip() + (" (stretch)" if row.get("stretch") else "")
        e_tt, e_worst = cell(row, extracted.get(row["name"]))
        s_tt, s_worst = cell(row, schematic.get(row["name"]))
        print(f"| {row['name']} | {limit} | {e_tt} | {e_worst} | {s_tt} | {s_worst} |")


if __name__ == "__main__":
    main()
