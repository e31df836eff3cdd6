"""Touchstone files of the whole IP with noise parameters, one a corner (`make touchstone`).

Runs the bench touchstone with `signoff sim` at each corner in turn (the extracted core must be
built), copies its matchguard.s2p to build/touchstone/matchguard_CORNER.s2p, reads each back and
prints its noise parameters at 5.8 GHz, referred to 290 K. A failed run, a missing file or a
file without its noise block stops it with an error.
"""
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from matchguard import rf  # noqa: E402
from matchguard.touchstone import TouchstoneError, read_touchstone  # noqa: E402

CONFIG = "signoff/matchguard.toml"
RUN = ROOT / "build/signoff/matchguard.sim.touchstone/spec/touchstone"
OUT = ROOT / "build/touchstone"
F0 = 5.8e9


def corners() -> list[str]:
    limits = tomllib.loads((ROOT / "signoff/matchguard.limits.toml").read_text())
    return [c["name"] for c in limits["corner"]]


def simulate(corner: str) -> Path:
    # one corner a call: signoff sim runs the corners it is given at once, and empties its folder
    log = OUT / f"{corner}.txt"
    with log.open("w") as f:
        done = subprocess.run(["signoff", "sim", CONFIG, "touchstone", "--corner", corner, "--samples", "0"],
                              cwd=ROOT, stdout=f, stderr=subprocess.STDOUT, timeout=1800)
    # Exit 1 is also a missed row, such as nf_gap on this bench; a failed run leaves no file, since
    # signoff sim empties the folder first.
    src = RUN / corner / "matchguard.s2p"
    if done.returncode not in (0, 1) or not src.exists():
        sys.exit(f"touchstone: signoff sim failed at {corner} (exit {done.returncode}); see {log}")
    dst = OUT / f"matchguard_{corner}.s2p"
    shutil.copyfile(src, dst)
    return dst


def main() -> int:
    OUT.mkdir(parents=True, exist_ok=True)
    rows = []
    for corner in corners():
        path = simulate(corner)
        try:
            net = read_touchstone(path)
        except TouchstoneError as exc:
            sys.exit(f"touchstone: {exc}")
        if net.noise is None:
            sys.exit(f"touchstone: {path} has no noise block")
        n = net.noise
        i = rf.index_at(n.f, F0)
        g = n.gamma_opt[i]
        s21 = rf.db(net.s[rf.index_at(net.f, F0), 1, 0])
        rows.append(f"{corner:<8} {n.nfmin_db[i]:9.3f} {n.rn[i]:8.2f} {abs(g):7.3f} "
                    f"{np.degrees(np.angle(g)):7.1f} {n.nf_db(0.0, net.z0)[i]:10.3f} {s21:7.2f}")
    print(f"{'corner':<8} {'NFmin dB':>9} {'Rn ohm':>8} {'|Gopt|':>7} {'angle':>7} {'NF(50) dB':>10} {'S21 dB':>7}")
    print("\n".join(rows))
    print(f"at 5.8 GHz, 290 K; wrote {OUT.relative_to(ROOT)}/matchguard_CORNER.s2p")
    return 0


if __name__ == "__main__":
    sys.exit(main())
