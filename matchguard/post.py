"""The benches' post step, run by signoff after each deck: ``python3 -m matchguard.post KIND``."""

from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import rf
from .noise import NoiseError, T0, nf_db_at, refer_to_t0
from .settle import SettleError, settle_us
from .supply import rejection_db
from .touchstone import (NoiseParams, SParams, TouchstoneError, read_columns, read_touchstone,
                         read_wrdata_sparams, write_s2p)

F0 = 5.8e9                 # Hz: the operating frequency
S11_BAND = (5.7e9, 5.9e9)  # Hz: the S11 row's band; both edges and f0 must be grid points
K_BAND = (0.1e9, 20e9)     # Hz: the K and |delta| rows' band


class PostError(Exception):
    """The post step cannot give its figures."""


def _dir() -> Path:
    d = os.environ.get("SIGNOFF_DIR")
    if not d:
        raise PostError("SIGNOFF_DIR is not set: it must name the folder the deck wrote its files in")
    p = Path(d)
    if not p.is_dir():
        raise PostError(f"SIGNOFF_DIR={d} is not a folder")
    return p


def figures_sp(d: Path) -> dict[str, float]:
    dec = read_touchstone(d / "sp_dec.s2p")
    fine = read_touchstone(d / "sp_fine.s2p")
    band = read_touchstone(d / "sp_band.s2p")
    for n in (dec, fine, band):
        if n.nports != 2:
            raise PostError(f"{n.source}: expected a 2-port")
    s21 = float(rf.value_at(band.f, rf.db(band.s[:, 1, 0]), F0))
    rf.index_at(band.f, F0)  # the band file must hold 5.8 GHz itself
    s11, _ = rf.s11_max_db(band.f, band.s, *S11_BAND, require_edges=True)
    f = np.concatenate([dec.f, fine.f, band.f])
    s = np.concatenate([dec.s, fine.s, band.s])
    lo, hi = K_BAND
    if f.min() > lo + rf.FTOL_HZ or f.max() < hi - rf.FTOL_HZ:
        raise PostError(
            f"the sweeps span {f.min() / 1e9:.6g} to {f.max() / 1e9:.6g} GHz; K and |delta| need "
            f"{lo / 1e9:g} to {hi / 1e9:g} GHz")
    kmin, kf = rf.k_min(f, s, lo, hi)
    dmax, _ = rf.delta_max(f, s, lo, hi)
    return {"s21_db": s21, "s11_max_db": s11, "k_min": kmin, "k_min_ghz": kf / 1e9,
            "delta_max": dmax}


def figures_supply(d: Path) -> dict[str, float]:
    net = read_wrdata_sparams(d / "supply_s.txt", nports=3)
    return {"rejection_db": rejection_db(net, F0)}


def figures_noise(d: Path) -> dict[str, float]:
    return {"nf_db": nf_db_at(d / "noise.txt", F0)}


def figures_noise_quiet(d: Path) -> dict[str, float]:
    return {"nf_db": nf_db_at(d / "noise.txt", F0, quiet_source=True)}


def figures_startup(d: Path) -> dict[str, float]:
    return {"settle_us": settle_us(d / "startup.txt")}


TOUCHSTONE_VECTORS = ("S_1_1", "S_1_2", "S_2_1", "S_2_2", "NFmin", "Rn", "SOpt")
TEMP_LINE = re.compile(r"Doing analysis at TEMP = (\S+)")


def circuit_temp_k(d: Path) -> float:
    """The temperature ngspice ran the deck at, from its log."""
    try:
        text = (d / "run.log").read_text(errors="replace")
    except OSError as exc:
        raise PostError(f"cannot read the run's log: {exc}") from None
    temps = set(TEMP_LINE.findall(text))
    if len(temps) != 1:
        raise PostError(f"{d / 'run.log'}: expected one 'Doing analysis at TEMP' value, found {sorted(temps)}")
    try:
        return float(temps.pop()) + 273.15
    except ValueError as exc:
        raise PostError(f"{d / 'run.log'}: {exc}") from None


def figures_touchstone(d: Path) -> dict[str, float]:
    data, header = read_columns(d / "touchstone.txt", header_ok=True)
    want = ["frequency"] + [n for v in TOUCHSTONE_VECTORS for n in (v, v)]
    if header is None or [h.lower() for h in header] != [w.lower() for w in want]:
        raise PostError(f"touchstone.txt: columns {header}, expected {want} (set wr_singlescale, wr_vecnames)")
    f = data[:, 0]
    col = {v: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, v in enumerate(TOUCHSTONE_VECTORS)}
    for v in ("NFmin", "Rn"):
        if np.any(np.abs(col[v].imag) > 1e-9 * np.maximum(1.0, np.abs(col[v].real))):
            raise PostError(f"touchstone.txt: {v} is not real")
    s = np.stack([np.stack([col["S_1_1"], col["S_1_2"]], -1), np.stack([col["S_2_1"], col["S_2_2"]], -1)], -2)
    temp_k = circuit_temp_k(d)
    nfmin, rn = refer_to_t0(col["NFmin"].real, col["Rn"].real, temp_k)
    noise = NoiseParams(f, nfmin, col["SOpt"], rn)
    net = SParams(f, s, 50.0, str(d / "touchstone.txt"), noise)
    corner = os.environ.get("SIGNOFF_CORNER", "unknown corner")
    cells = (d / "cells.spice").read_text().splitlines()[1:2] if (d / "cells.spice").exists() else []
    comments = [f"matchguard at {corner}, {os.environ.get('SIGNOFF_VDD', '?')} V, {temp_k - 273.15:g} C",
                *(c.lstrip("* ").strip() for c in cells),
                "port 1: rfin behind an ideal 100 nF DC block; port 2: rfout; 50 ohm",
                "supply through a 1 nH, 0.1 ohm bond wire; iref from an ideal 200 uA source",
                f"noise parameters referred to {T0:g} K (ngspice gave them at {temp_k:g} K)",
                "written by python3 -m matchguard.post touchstone (benches/touchstone.sp)"]
    write_s2p(d / "matchguard.s2p", net, comments)
    i = rf.index_at(f, F0)
    check = read_touchstone(d / "matchguard.s2p")
    if check.noise is None or check.noise.f.size != f.size:
        raise PostError("matchguard.s2p does not read back with its noise block")
    g = noise.gamma_opt[i]
    return {"nfmin_db": float(nfmin[i]), "rn_ohm": float(rn[i]), "gopt_mag": float(abs(g)),
            "gopt_deg": float(np.degrees(np.angle(g))), "nf50_db": float(noise.nf_db(0.0, 50.0)[i]),
            "nf_gap_db": float(noise.nf_db(0.0, 50.0)[i] - nfmin[i]),
            "s21_db": float(rf.db(s[i, 1, 0])), "temp_k": temp_k}


KINDS = {"sp": figures_sp, "supply": figures_supply, "noise": figures_noise,
         "noise_quiet": figures_noise_quiet, "startup": figures_startup, "touchstone": figures_touchstone}


USAGE = """usage: python3 -m matchguard.post KIND, in the folder named by $SIGNOFF_DIR

KIND         reads                                   prints
sp           sp_dec.s2p sp_fine.s2p sp_band.s2p      s21_db, s11_max_db, k_min, k_min_ghz, delta_max
supply       supply_s.txt (wrdata, 3 ports)          rejection_db
noise        noise.txt, source noisy at 290 K        nf_db
noise_quiet  noise.txt, source noisy=0               nf_db
startup      startup.txt (wrdata time, current)      settle_us
touchstone   touchstone.txt and run.log              nfmin_db, rn_ohm, gopt_mag, gopt_deg, nf50_db, nf_gap_db,
                                                     s21_db, temp_k; writes matchguard.s2p, noise at 290 K"""


def main(argv: list[str] | None = None) -> int:
    """Print the figures as "name = number" lines, or none at all and exit 1 on any error."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(USAGE, file=sys.stderr)
        return 1
    kind = argv[0]
    # every figure is computed before any is printed
    try:
        figs = KINDS[kind](_dir())
        for name, v in figs.items():
            if not math.isfinite(v):
                raise PostError(f"{name} is not finite ({v})")
    except (PostError, TouchstoneError, rf.RfError, NoiseError, SettleError, OSError) as exc:
        print(f"matchguard.post {kind}: error: {exc}", file=sys.stderr)
        return 1
    for name, v in figs.items():
        print(f"{name} = {v:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
