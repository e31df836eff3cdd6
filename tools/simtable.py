"""The figures of the last `make sim` run at tt beside their limits, judged as `signoff run` judges them.

    python3 tools/simtable.py [VALUES_CSV [LOG [CONFIG]]]

VALUES_CSV is signoff sim's spec/values.csv (default build/sim/spec/values.csv), LOG its printed
output (default build/sim.txt). Every row of CONFIG (default signoff/matchguard.toml) and its
includes is printed, one line for each value at tt, with its limit and margin (positive inside,
against the nearer limit). A miss that signoff/pending lists (NAME:spec:ROW, * allowed in NAME
and ROW) is pending; an unlisted miss, a missing value, a run that printed no figures or a garbled
file fails (exit 1). Stretch rows never fail. Rows with samples are not run by `make sim` (--samples 0).
"""
import csv
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from matchguard import configuration  # noqa: E402

CONFIG = "signoff/matchguard.toml"


def matches(pattern, name):
    """signoff's rule for pending keys: only * is special."""
    return re.fullmatch(".*".join(map(re.escape, pattern.split("*"))), name) is not None


def pending(path, config):
    """The row patterns that the pending file holds open for the configuration's spec check."""
    found = []
    for line in path.read_text().splitlines() if path.exists() else []:
        if line.strip() and not line.lstrip().startswith("#"):
            name, check, item = (line.split()[0].split(":", 2) + ["", ""])[:3]
            if check == "spec" and matches(name, Path(config).stem):
                found.append(item or "*")
    return found


def read(path):
    """{row: [(where, value)]} of the values at tt; ValueError on a garbled file."""
    values = {}
    if not path.exists():
        return values
    with path.open(newline="") as f:
        table = csv.DictReader(f)
        if not {"row", "where", "value"} <= set(table.fieldnames or []):
            raise ValueError(f"{path}: no header with row, where and value")
        for r in table:
            try:
                value = float(r["value"])
            except (TypeError, ValueError):
                value = math.nan
            if None in r or None in r.values() or not math.isfinite(value):
                raise ValueError(f"{path}, line {table.line_num}: not a row, where and finite value")
            if r["where"].split()[:1] == ["tt"]:
                values.setdefault(r["row"], []).append((r["where"], value))
    return values


def broken_runs(log):
    """signoff sim's lines that give a reason in place of 'BENCH POINT: name=value, ...'."""
    lines = log.read_text().splitlines() if log and log.exists() else []
    return [line for line in lines if ": " in line and not line.startswith(("row ", "Not a sign-off"))
            and not re.match(r"[^:]*: \w+=", line)]


def margin(row, value):
    return min((s * (value - row[k]) for s, k in ((1, "min"), (-1, "max")) if k in row), default=0.0)


def show(*columns):
    name, where, value, limit, left, note = columns
    print(f"{name:<20} {where:<22} {value:>10}  {limit:<20} {left:>9}  {note}")


def table(values, log=None, config=CONFIG, pending_file=ROOT / "signoff/pending"):
    """Print the table and the last line; return the exit status."""
    open_rows = pending(pending_file, config)
    count = {"met": 0, "pending": 0, "failed": 0, "stretch missed": 0, "not run": 0}
    show("row", "where", "value", "limit", "margin", "note")
    for row in configuration.load(config, ("spec",))["spec"]:
        limit = " ".join([f"{k} {row[k]:g}" for k in ("min", "max") if k in row] + [row.get("unit", "")]).strip()
        if row.get("samples"):
            count["not run"] += 1
            show(row["name"], "", "", limit, "", "not run (mismatch, make check runs them)")
            continue
        found = values.get(row["name"], [])
        stretch = row.get("stretch", False)
        if found and min(margin(row, v) for _, v in found) >= 0:
            word = "met"
        elif stretch:
            word = "stretch missed"
        elif found and any(matches(p, row["name"]) for p in open_rows):
            word = "pending"
        else:
            word = "failed"
        count[word] += 1
        missed = {"stretch missed": "missed", "pending": "missed, pending (signoff/pending)"}.get(word, "FAIL")
        for where, v in found or [("tt", None)]:
            shown, left = ("MISSING", "") if v is None else (f"{v:.4g}", f"{margin(row, v):.4g}")
            note = ("met" if v is not None and margin(row, v) >= 0 else missed) + " (stretch)" * stretch
            show(row["name"], where, shown, limit, left, note)
    for line in broken_runs(log):
        count["failed"] += 1
        print(f"run failed: {line}")
    print(f"make sim: {count['met']} rows met, {count['pending']} pending, {count['failed']} failed, "
          f"{count['stretch missed']} stretch missed, {count['not run']} not run (mismatch)")
    return 1 if count["failed"] else 0


def main(argv):
    csv_path = Path(argv[0]) if argv else ROOT / "build/sim/spec/values.csv"
    log = Path(argv[1]) if len(argv) > 1 else ROOT / "build/sim.txt"
    try:
        values = read(csv_path)
    except ValueError as error:
        print(f"make sim: garbled values: {error}")
        return 1
    return table(values, log, argv[2] if len(argv) > 2 else CONFIG)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
