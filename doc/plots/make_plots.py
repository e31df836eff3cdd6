"""Generator of doc/img/rf_tt.png: S21, S11 and NF against frequency at tt (`make plots`).

Reads the sp bench's Touchstone files from its last `signoff sim ... sp --corner tt` run, and
reruns that run's noise deck (the netlist signoff wrote, with the kit's models) with the .noise
line widened from 5.8 GHz alone to 4 to 8 GHz; NF as the noise bench takes it (noiseless
source, NF = 10 log10(1 + inoise^2 / 4 k T0 Rs)). The figure is from the schematic with
estimated wire loads; the plot's title says so. A missing run folder or a failed rerun stops it
with an error and no plot.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from matchguard import rf  # noqa: E402
from matchguard.noise import nf_db_quiet_source, read_noise  # noqa: E402
from matchguard.touchstone import read_touchstone  # noqa: E402

SIM = ROOT / "build/signoff"
OUT = ROOT / "doc/img/rf_tt.png"


def noise_sweep(work: Path) -> tuple[np.ndarray, np.ndarray]:
    src = SIM / "matchguard.sim.noise/spec/noise/tt"
    deck = (src / "run.sp").read_text()
    deck, n = re.subn(r"^noise v\(rfout\) Vin lin 1 5\.8e9 5\.8e9$",
                      "noise v(rfout) Vin lin 81 4e9 8e9", deck, flags=re.M)
    if n != 1:
        sys.exit("make_plots: the noise deck's .noise line was not found")
    work.mkdir(parents=True, exist_ok=True)
    (work / "run.sp").write_text(deck)
    shutil.copy(src / "cells.spice", work / "cells.spice")
    shutil.copy(SIM / "matchguard.sim.noise/spice/.spiceinit", work / ".spiceinit")
    r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, capture_output=True, text=True,
                       timeout=600)
    if r.returncode != 0 or not (work / "noise.txt").exists():
        sys.exit(f"make_plots: the noise sweep failed; see {work}")
    f, inoise = read_noise(work / "noise.txt")
    return f, nf_db_quiet_source(inoise)


def main() -> int:
    run = SIM / "matchguard.sim.sp/spec/sp/tt"
    if not run.is_dir():
        sys.exit(f"make_plots: no sp run at tt in {run}; run `make plots`")
    nets = [read_touchstone(run / n) for n in ("sp_dec.s2p", "sp_fine.s2p", "sp_band.s2p")]
    f = np.concatenate([n.f for n in nets])
    s = np.concatenate([n.s for n in nets])
    order = np.argsort(f)
    f, s = f[order], s[order]
    keep = (f >= 3e9) & (f <= 9e9)
    fn, nf = noise_sweep(ROOT / "build/plots")
    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    ax.plot(f[keep] / 1e9, rf.db(s[keep, 1, 0]), label="S21")
    ax.plot(f[keep] / 1e9, rf.db(s[keep, 0, 0]), label="S11")
    ax.plot(fn / 1e9, nf, label="NF")
    ax.axvspan(5.7, 5.9, color="0.9")
    ax.axhline(-9, color="0.6", lw=0.8, ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("dB")
    ax.set_xlim(3, 9)
    ax.grid(True, lw=0.4)
    ax.legend(loc="lower left")
    ax.set_title("matchguard at tt (1.2 V, 25 C): schematic, estimated wire loads", fontsize=9)
    fig.tight_layout()
    OUT.parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(OUT)
    print(f"wrote {OUT.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
