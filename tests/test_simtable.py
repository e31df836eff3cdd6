"""tools/simtable.py on small values.csv files (tests/cases/simtable): known margins, pending, failures."""

import subprocess
import sys

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "tools"))
import simtable  # noqa: E402

HERE = CASES / "simtable"
CONFIG = "tests/cases/simtable/small.toml"


def run(csv, capsys, pending="pending", log=None):
    status = simtable.table(simtable.read(HERE / csv), log and HERE / log, CONFIG, HERE / pending)
    lines = capsys.readouterr().out.splitlines()
    # {(row, where): (value, limit, margin, note)} from the fixed columns
    cut = [0, 20, 43, 54, 76, 86, None]
    fields = [[line[a:b].strip() for a, b in zip(cut, cut[1:])] for line in lines[1:-1]]
    rows = {(f[0], f[1]): tuple(f[2:]) for f in fields}
    return status, rows, lines[-1]


def test_known_margins(capsys):
    status, rows, last = run("met.csv", capsys)
    assert status == 0
    assert last == "make sim: 5 rows met, 0 pending, 0 failed, 0 stretch missed, 1 not run (mismatch)"
    assert {key: float(margin) for key, (_, _, margin, note) in rows.items() if note == "met"} == {
        ("gain", "tt"): 5.5, ("noise", "tt"): 1.8, ("ratio", "tt vdd=1.08"): 0.02, ("ratio", "tt vdd=1.32"): 0.01,
        ("match", "tt lgscale=0.85"): 3, ("match", "tt lgscale=1.15"): 0.5}
    assert rows["reach", "tt"] == ("-3.4", "min -10 dBm", "6.6", "met (stretch)")
    assert rows["spread", ""] == ("", "max 0.05", "", "not run (mismatch, make check runs them)")


def test_each_side_of_the_limits(capsys):
    status, rows, last = run("missed.csv", capsys)
    assert status == 1
    assert last == "make sim: 0 rows met, 1 pending, 3 failed, 1 stretch missed, 1 not run (mismatch)"
    assert rows["gain", "tt"] == ("10.5", "min 11 dB", "-0.5", "FAIL")
    assert rows["noise", "tt"] == ("4.4", "max 4.3 dB", "-0.1", "FAIL")
    assert rows["ratio", "tt vdd=1.08"] == ("0.96", "min 0.97 max 1.03", "-0.01", "FAIL")
    assert rows["match", "tt lgscale=1.15"] == ("-7.5", "max -9 dB", "-1.5", "missed, pending (signoff/pending)")
    assert rows["reach", "tt"] == ("-12", "min -10 dBm", "-2", "missed (stretch)")


def test_a_listed_miss_is_pending(capsys):
    for pending in ("pending", "pending_wild"):
        status, _, last = run("match_missed.csv", capsys, pending)
        assert status == 0, pending
        assert last.startswith("make sim: 4 rows met, 1 pending, 0 failed")


def test_an_unlisted_miss_fails(capsys):
    status, _, last = run("match_missed.csv", capsys, "no_such_pending")
    assert status == 1
    assert last.startswith("make sim: 4 rows met, 0 pending, 1 failed")


def test_a_missing_value_fails(capsys):
    status, rows, last = run("no_noise.csv", capsys)
    assert status == 1
    assert rows["noise", "tt"] == ("MISSING", "max 4.3 dB", "", "FAIL")
    assert last.startswith("make sim: 4 rows met, 0 pending, 1 failed")


def test_a_failed_run_fails(capsys):
    assert run("met.csv", capsys, log="sim_ok.txt")[0] == 0
    status, _, last = run("met.csv", capsys, log="sim_broken.txt")
    assert status == 1
    assert last.startswith("make sim: 5 rows met, 0 pending, 1 failed")


def test_a_garbled_csv_fails():
    for csv in ("garbled.csv", "short.csv"):
        done = subprocess.run([sys.executable, "tools/simtable.py", str(HERE / csv), "/dev/null"],
                              cwd=ROOT, capture_output=True, text=True, timeout=60)
        assert done.returncode == 1, csv
        assert done.stdout.startswith("make sim: garbled values"), done.stdout
