"""The figures of the last `make sim` runs at tt beside their limits, for display only."""
import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def main() -> int:
    """Row, figure, limit and margin (positive inside); a missing value is MISSING and fails."""
    limits = tomllib.loads((ROOT / "signoff/matchguard.limits.toml").read_text())
    missing = 0
    print(f"{'row':<18} {'figure':<24} {'value':>10} {'limit':>10} {'margin':>9}  note")
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        if row.get("samples"):
            continue
        vals = ROOT / f"build/signoff/matchguard.sim.{bench}/spec/values.csv"
        value = None
        if vals.exists():
            for r in csv.DictReader(vals.open()):
                if r["row"] == row["name"] and r["where"].split()[0] == "tt":
                    value = float(r["value"])
        lim = row.get("min", row.get("max"))
        kind = "min" if "min" in row else "max"
        if value is None:
            missing += 1
            print(f"{row['name']:<18} {row['figure']:<24} {'MISSING':>10} {kind} {lim:>6}")
            continue
        margin = value - lim if kind == "min" else lim - value
        note = "stretch" if row.get("stretch") else ""
        print(f"{row['name']:<18} {row['figure']:<24} {value:>10.4g} {kind} {lim:>6} {margin:>9.3g}  {note}")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
