"""First-cut sizes of matchguard's core from ngspice device tables (make sizing)."""
from __future__ import annotations

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from kit import write_spiceinit

HERE = Path(__file__).resolve().parent
F0 = 5.8e9
W0 = 2 * math.pi * F0
RS = 50.0
Q_COIL = 10.0
ID = 6e-3            # A: M1's current, from the power budget (11 mW at 1.2 V with bias and iref)
CDC = 1.35e-12       # F: cap_cmim 30 x 30 um; k about 0.8 also divides the ESD step on M1's gate
RB = 21e3            # ohm: rppd 0.5 x 40 um; >= 17 kohm for its noise term (about 860 ohm/RB)
R_D = 200.0          # ohm: what the Cout-LD L-section presents to the drain
C_DRAIN = 0.12e-12   # F: estimated M2 drain and wiring capacitance that LD also resonates
R_GATE = 1.0         # ohm: drawn gate resistance, estimated for 3.66 um fingers (rfmode = 0)
# ESD pad capacitance: 5 x diodevdd_4kv (43 fF at 1.2 V reverse) + 2 x diodevss_4kv (66 fF at 0 V)
# + 40 fF bond pad and strap (the top's estimated wire load)
CP = 5 * 43e-15 + 2 * 66e-15 + 40e-15
GAMMA, ALPHA, DELTA, C_CORR = 2.0 / 3.0 * 1.5, 0.85, 4.0 / 3.0 * 1.5, 0.395
GAIN_MIN_DB = 17.0


def sweep(folder: Path) -> dict[str, np.ndarray]:
    """Run nmos_sweep.sp in `folder` and read its table (per metre of width)."""
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    shutil.copy(HERE / "nmos_sweep.sp", folder / "nmos_sweep.sp")
    run = subprocess.run(["ngspice", "-b", "nmos_sweep.sp"], cwd=folder, capture_output=True,
                         text=True, timeout=600)
    table = folder / "nmos_table.txt"
    if run.returncode != 0 or not table.exists():
        sys.exit(f"size.py: the device sweep failed; see {folder}:\n{run.stdout[-2000:]}")
    rows = [line.split() for line in table.read_text().splitlines()[1:] if line.strip()]
    if len(rows) < 20:
        sys.exit(f"size.py: the device table has {len(rows)} rows; the sweep ended early")
    a = np.array(rows, dtype=float)
    w = 10e-6
    return {"vgs": a[:, 0], "j": a[:, 1] / w, "gm": a[:, 2] / w, "gds": a[:, 3] / w,
            "cgg": a[:, 4] / w, "cgd": a[:, 5] / w}


def design(t: dict[str, np.ndarray], width: float) -> dict[str, float] | None:
    """The cascode at M1 width `width` with the pad capacitance Cp in the input network.

    source seen by the series branch:  Rs || Cp  ->  R' = Rs / (1 + (w Cp Rs)^2),
                                                     X' = w Cp Rs R'   (the branch presents R' + jX')
    real part:    R' = gm LS / Cgg + R_LG + R_LS + r_g      (coils with Q = 10: R = w L / 10)
    reactance:    w (LG + LS) = 1/(w Cdc) + 1/(w Cgg) + X'
    noise factor: F = 1 + (R_LG + R_LS + r_g)/R' + 860 ohm/RB
                      + (gamma/alpha) chi (w/wT)^2 gm R'         (Shaeffer and Lee, 1997, with R')
                  chi = 1 - 2|c| sqrt(delta alpha^2/(5 gamma)) + delta alpha^2/(5 gamma) (1 + Q_L^2),
                  Q_L = 1/(2 w Cgg R')
    gain:         |Vgs| = |V'| / (2 R' w Cgg), |V'| = Vs sqrt(R'/Rs); i_d = gm |Vgs|;
                  the drain sees R_D in parallel with LD's loss Q w LD; G_T = P_load / (Vs^2 / 8 Rs)

    gamma, alpha, delta and c are long-channel textbook values, so the NF is an estimate; the
    noise bench gives the figure. None if the width's current density is off the table or LS
    comes out negative.
    """
    j = ID / width
    if not t["j"][0] <= j <= t["j"][-1]:
        return None
    lj = np.log(t["j"])
    gm = float(np.interp(math.log(j), lj, t["gm"])) * width
    cgg = float(np.interp(math.log(j), lj, t["cgg"])) * width
    wt = gm / cgg
    r_p = RS / (1 + (W0 * CP * RS) ** 2)
    x_p = W0 * CP * RS * r_p
    l_tot = (1 / (W0 * CDC) + 1 / (W0 * cgg) + x_p) / W0
    r_coils_tot = W0 * l_tot / Q_COIL
    ls = (r_p - r_coils_tot - R_GATE) * cgg / gm
    if ls <= 0:
        return None
    lg = l_tot - ls
    q_l = 1 / (2 * W0 * cgg * r_p)
    d = DELTA * ALPHA ** 2 / (5 * GAMMA)
    chi = 1 - 2 * C_CORR * math.sqrt(d) + d * (1 + q_l ** 2)
    f = (1 + (r_coils_tot + R_GATE) / r_p + 860.0 / RB
         + GAMMA / ALPHA * chi * (W0 / wt) ** 2 * gm * r_p)
    # output L-section from 50 ohm to R_D: Cout in series, LD in shunt (with the drain's C)
    q_m = math.sqrt(R_D / RS - 1)
    cout = 1 / (W0 * q_m * RS)
    ld = 1 / (W0 * (q_m / R_D + W0 * C_DRAIN))
    r_loss = Q_COIL * W0 * ld
    r_par = R_D * r_loss / (R_D + r_loss)
    vs = 1.0
    vgs = vs * math.sqrt(r_p / RS) / (2 * r_p * W0 * cgg)
    i_d = gm * vgs
    p_load = i_d ** 2 / 2 * r_par ** 2 / R_D
    g_t = p_load / (vs ** 2 / (8 * RS))
    return {"width": width, "j": j, "gm": gm, "cgg": cgg, "ft": wt / (2 * math.pi),
            "r_p": r_p, "x_p": x_p, "lg": lg, "ls": ls, "nf_db": 10 * math.log10(f),
            "s21_db": 10 * math.log10(g_t), "k": CDC / (CDC + cgg), "tau_rb": RB * (CDC + cgg),
            "cout": cout, "ld": ld}


def main() -> int:
    t = sweep(Path(os.environ.get("SIZING_DIR", HERE.parent / "build/sizing")))
    print("sg13_lv_nmos, L = 0.13 um, Vds = 0.45 V, tt, 25 C (nmos_sweep.sp)")
    print(f"{'J uA/um':>8} {'gm/ID 1/V':>9} {'fT GHz':>7} {'Cgg fF/um':>9}")
    for i in range(0, len(t["j"]), 3):
        print(f"{t['j'][i]:8.2f} {t['gm'][i] / t['j'][i]:9.2f} "
              f"{t['gm'][i] / t['cgg'][i] / 2 / math.pi / 1e9:7.1f} {t['cgg'][i] * 1e9:9.3f}")
    print(f"\nCp = {CP * 1e15:.0f} fF (5 x diodevdd_4kv, 2 x diodevss_4kv, pad): "
          f"the branch must present R' + jX'")
    rows = [d for d in (design(t, w * 1e-6) for w in np.arange(60, 601, 20)) if d]
    print(f"{'W um':>6} {'J uA/um':>8} {'fT GHz':>7} {'LG nH':>6} {'LS nH':>6} {'NF dB':>6} {'S21 dB':>7}")
    for d in rows:
        print(f"{d['width'] * 1e6:6.0f} {d['j'] * 1e6 / 1e6:8.1f} {d['ft'] / 1e9:7.1f} {d['lg'] * 1e9:6.2f} "
              f"{d['ls'] * 1e9:6.3f} {d['nf_db']:6.2f} {d['s21_db']:7.2f}")
    ok = [d for d in rows if d["s21_db"] >= GAIN_MIN_DB]
    if not ok:
        print(f"no width reaches the predicted {GAIN_MIN_DB} dB", file=sys.stderr)
        return 1
    # least predicted NF with at least the predicted gain
    b = min(ok, key=lambda d: d["nf_db"])
    print("\nFirst cut (the netlist holds refine.py's values; see doc/notes/core-sizing.md):")
    print(f"  M1 W  = {b['width'] * 1e6:.0f} um at {ID * 1e3:.0f} mA: least predicted NF with S21 >= {GAIN_MIN_DB} dB")
    print(f"  R'    = {b['r_p']:.1f} ohm, X' = {b['x_p']:.1f} ohm: Rs || Cp seen by the series branch")
    print(f"  LS    = {b['ls'] * 1e9:.3f} nH: gm LS / Cgg + coil and gate losses = R'")
    print(f"  LG    = {b['lg'] * 1e9:.2f} nH: w (LG + LS) = 1/(w Cdc) + 1/(w Cgg) + X'")
    print(f"  Cdc   = {CDC * 1e12:.2f} pF: k = Cdc/(Cdc + Cgg) = {b['k']:.2f} (gain, and the ESD gate divider)")
    print(f"  RB    = {RB / 1e3:.0f} kohm: RB (Cdc + Cgg) = {b['tau_rb'] * 1e9:.0f} ns (<= 110 ns for start-up)")
    print(f"  Cout  = {b['cout'] * 1e15:.0f} fF, LD = {b['ld'] * 1e9:.2f} nH: the drain sees {R_D:.0f} ohm")
    print(f"  predicted NF = {b['nf_db']:.2f} dB, S21 = {b['s21_db']:.1f} dB, S11 matched at 5.8 GHz by construction")
    return 0


if __name__ == "__main__":
    sys.exit(main())
