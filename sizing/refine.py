"""The core's sizes tuned on whole-circuit ngspice runs, after size.py's first cut.

The top is copied here with an ideal replica bias and a simple rail, so the result is a sizing
aid and the benches on the real cells give the figures.
"""
from __future__ import annotations

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from kit import write_spiceinit

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(ROOT))
from matchguard.noise import nf_db_quiet_source  # noqa: E402  (the noise bench's own NF)
OUT = Path(os.environ.get("REFINE_DIR", ROOT / "build/refine"))

START = dict(w1="300u", ng1=60, w2="160u", ng2=32, cdcw="30u", coutw="14.5u", lg="2.83n",
             ls="0.144n", ld="2.11n", ibias="7m", rt="3k", rb="57k")
CORNERS = [("tt", "tt", 25, 1.2, "typ"), ("ss_hot", "ss", 85, 1.08, "wcs"),
           ("ss_cold", "ss", -40, 1.08, "wcs"), ("ff_cold", "ff", -40, 1.32, "bcs"),
           ("ff_hot", "ff", 85, 1.32, "bcs")]

CORE = """
.include {root}/circuit/coil.sp
.include {root}/circuit/esd_pair.sp
.include {root}/benches/parts/bondwire.sp
.subckt pcore g s d out vg1 vg2 vss
XCdc g g1 cap_cmim w={{cdcw}} l={{cdcw}}
XRB  vg1 g1 vss rppd w=0.5u l=40u b=0
XM1  x g1 s vss sg13_lv_nmos w={{w1}} l=0.13u ng={{ng1}} rfmode=0
XM2  d vg2 x vss sg13_lv_nmos w={{w2}} l=0.13u ng={{ng2}} rfmode=0
XCout d out cap_cmim w={{coutw}} l={{coutw}}
XCg2 vg2 vss cap_cmim w=40u l=40u
.ends
.subckt ptop rfin rfout vdd vss
Xesd rfin vdd vss esd_pair
Xlg rfin g coil l={{lg}}
Xls s vss coil l={{ls}}
Xld vddc d coil l={{ld}}
Xc g s d rfout vg1 vg2 vss pcore
Rf vdd vddc 2
Cvddc vddc vss 20p
XMR1 vg1r vg1r vss vss sg13_lv_nmos w={{w1/ng1}} l=0.13u ng=1 rfmode=0
Ir vddc vg1r {{ibias/ng1}}
Rvg vg1r vg1 1k
Rt vddc vg2 {{rt}}
Rb vg2 vss {{rb}}
Cw1 rfin vss 40f
Cw2 g vss 10f
Cw3 s vss 15f
Cw4 d vss 15f
Cw5 rfout vss 40f
.ends
Vsup sup 0 {{vsup}}
Xbw sup vdd bondwire
Cdec vdd 0 100p
Xdut rfin rfout vdd 0 ptop
Cb2 p2 rfout 100p
Cb1 p1 rfin 100p
"""

SP = """.control
set num_threads=1
sp lin 21 5.7e9 5.9e9
let s11 = db(s_1_1)
let s21 = db(s_2_1)
let s11m = vecmax(s11)
let s21c = s21[10]
echo "s11_max = $&s11m"
echo "s21 = $&s21c"
.endc
"""
NOISE = """.control
set num_threads=1
noise v(p2) V1 lin 1 5.8e9 5.8e9
setplot noise1
let inz = inoise_spectrum
echo "inoise = $&inz"
.endc
"""


def _deck(p: dict, corner: str, temp: float, vsup: float, rc: str, body: str, ports: str) -> str:
    params = "\n".join(f".param {k}={v}" for k, v in {**p, "vsup": vsup}.items())
    return (f"refine run\n.lib cornerMOSlv.lib mos_{corner}\n.lib cornerRES.lib res_{rc}\n"
            f".lib cornerCAP.lib cap_{rc}\n.lib cornerDIO.lib dio_{corner}\n.temp {temp}\n{params}\n"
            + CORE.format(root=ROOT) + ports + body + ".end\n")


def evaluate(p: dict, corner="tt", temp=25, vsup=1.2, rc="typ") -> dict[str, float]:
    OUT.mkdir(parents=True, exist_ok=True)
    write_spiceinit(OUT)
    sp_ports = ("V1 p1 0 dc 0 ac 1 portnum 1 z0 50\nV2 p2 0 dc 0 ac 0 portnum 2 z0 50\n")
    nz_ports = "V1 p0 0 dc 0 ac 1\nRs p0 p1 50 noisy=0\nRl p2 0 50 noisy=0\n"
    out = ""
    for name, body, ports in (("sp", SP, sp_ports), ("noise", NOISE, nz_ports)):
        f = OUT / f"{name}.sp"
        f.write_text(_deck(p, corner, temp, vsup, rc, body, ports))
        r = subprocess.run(["ngspice", "-b", f.name], cwd=OUT, capture_output=True, text=True,
                           timeout=300)
        out += r.stdout
    res = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+) = (\S+)$", out, re.M)}
    if set(res) != {"s11_max", "s21", "inoise"}:
        raise RuntimeError(f"refine: a run gave no figure; see {OUT}")
    res["nf"] = float(nf_db_quiet_source(res.pop("inoise")))
    return res


NAMES = ["w1", "lg", "ls", "ld", "coutw", "w2"]
UNITS = ["u", "n", "n", "n", "u", "u"]


def params(x: np.ndarray) -> dict:
    v = np.exp(x)
    p = dict(START)
    p.update({n: f"{val:.4g}{u}" for n, u, val in zip(NAMES, UNITS, v)})
    p["ng2"] = max(2, 2 * int(round(v[5] / 10)))  # even finger counts of 5 um
    p["w2"] = f"{p['ng2'] * 5}u"
    return p


def search() -> int:
    """Nelder-Mead on NF + 0.4 dB per dB of S21 under 18.5 dB + 1 per dB of S11 over -16 dB, at tt."""
    from scipy.optimize import minimize
    x0 = np.log([float(START[n][:-1]) for n in NAMES])
    best: dict = {}

    def cost(x):
        p = params(x)
        try:
            r = evaluate(p)
        except RuntimeError:
            return 100.0
        c = r["nf"] + 0.4 * max(0, 18.5 - r["s21"]) + max(0, r["s11_max"] + 16)
        if c < best.get("c", 1e9):
            best.update(c=c, p=p, r=r)
            print(f"{c:.3f} {json.dumps(p)} {json.dumps(r)}", flush=True)
        return c

    minimize(cost, x0, method="Nelder-Mead", options=dict(maxfev=250, xatol=0.01, fatol=0.005))
    print("best:", json.dumps(best))
    return 0


def check(args: list[str]) -> int:
    p = dict(START)
    p.update(a.split("=", 1) for a in args)
    for name, c, t, v, rc in CORNERS:
        r = evaluate(p, c, t, v, rc)
        print(f"{name:8} NF {r['nf']:.2f} dB  S21 {r['s21']:.2f} dB  S11 max {r['s11_max']:.2f} dB")
    return 0


if __name__ == "__main__":
    # python3 refine.py searches from the first cut; --check NAME=VALUE ... runs five corners once
    a = sys.argv[1:]
    sys.exit(check(a[1:]) if a and a[0] == "--check" else search())
