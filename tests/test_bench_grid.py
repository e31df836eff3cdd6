"""The sweeps of benches/sp.sp (the deck itself, not a copy) hold the frequencies its rows name."""
import math
import re
from pathlib import Path

import numpy as np
import pytest

DECK = Path(__file__).resolve().parent.parent / "benches/sp.sp"
SP = re.compile(r"^\s*sp\s+(lin|dec)\s+(\S+)\s+(\S+)\s+(\S+)\s*$", re.I)
TOL = 1e3  # Hz


def sweeps(text: str):
    out = []
    for line in text.splitlines():
        m = SP.match(line)
        if m:
            out.append((m.group(1).lower(), int(m.group(2)), float(m.group(3)), float(m.group(4))))
    return out


def grid(kind, n, f1, f2):
    if kind == "lin":
        return np.linspace(f1, f2, n)
    decades = math.log10(f2 / f1)
    return f1 * 10 ** (np.arange(int(n * decades) + 1) / n)


def band_errors(text: str) -> list[str]:
    s = [w for w in sweeps(text) if w[0] == "lin" and abs(w[2] - 5.7e9) < 1e7 and abs(w[3] - 5.9e9) < 1e7]
    if not s:
        return ["no linear sweep from 5.7 to 5.9 GHz in the sp bench"]
    f = grid(*s[0])
    errs = [f"{f0 / 1e9:g} GHz is not on the band sweep's grid"
            for f0 in (5.7e9, 5.8e9, 5.9e9) if np.min(np.abs(f - f0)) > TOL]
    if np.max(np.diff(f)) > 10e6 + TOL:
        errs.append(f"band sweep step {np.max(np.diff(f)) / 1e6:.3g} MHz is over 10 MHz")
    return errs


def test_band_sweep_holds_edges_and_centre():
    errs = band_errors(DECK.read_text())
    assert not errs, "; ".join(errs)


def test_fine_sweep_2mhz():
    s = [w for w in sweeps(DECK.read_text()) if w[0] == "lin" and abs(w[2] - 0.5e9) < 1e6]
    assert s, "no linear sweep from 0.5 GHz"
    f = grid(*s[0])
    assert f[-1] >= 3e9 - TOL and np.max(np.diff(f)) <= 2e6 + TOL


def test_decade_sweep_covers_k_band():
    s = [w for w in sweeps(DECK.read_text()) if w[0] == "dec"]
    assert s, "no decade sweep"
    kind, n, f1, f2 = s[0]
    assert n >= 100 and f1 <= 0.1e9 + TOL
    assert grid(kind, n, f1, f2)[-1] >= 20e9 - TOL


# the checker itself, on decks with a known answer, both ways
@pytest.mark.parametrize("line,ok", [
    ("sp lin 21 5.7e9 5.9e9", True),
    ("sp lin 41 5.7e9 5.9e9", True),
    ("sp lin 20 5.7e9 5.9e9", False),    # 10.5 MHz grid: 5.8 GHz missing
    ("sp lin 11 5.7e9 5.9e9", False),    # 20 MHz steps
    ("sp lin 21 5.71e9 5.9e9", False),   # 5.7 GHz edge missing
    ("sp dec 100 1e8 2e10", False),      # no band sweep at all
])
def test_band_checker_known_answers(line, ok):
    assert (not band_errors(line + "\n")) == ok
