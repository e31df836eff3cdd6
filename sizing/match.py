"""LG, LS, LD, Cout, Cdc and RB searched for noise and match together on the extracted core."""
from __future__ import annotations

import argparse
import math
import multiprocessing
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from matchguard.noise import nf_db_quiet_source, refer_to_t0  # noqa: E402

OUT = ROOT / "build/match"
CONFIG = "signoff/matchguard.toml"
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot")
WORKERS = 3

CMIM_DENSITY = 1.52e-3   # pF/um^2, measured
CMIM_MAX_SIDE = 72.5     # um, 7.99 pF at that density: the kit's PCell stops at 8 pF
RPPD_SQUARE = 260.0      # ohm per square, w = 0.5 um
PAD_DC = "Xpad_dc g vss vss rppd w=0.5u l=40u b=0"

NAMES = ("lg", "ls", "ld", "cout", "cdc", "rb")
BOUNDS = {"lg": (1.0, 5.0), "ls": (0.03, 0.6), "ld": (1.0, 4.0), "cout": (0.08, 1.0),
          "cdc": (1.0, 24.0), "rb": (4.0, 120.0)}
# attempt 4 of doc/notes/match-centring.md
START = {"lg": 2.33, "ls": 0.191, "ld": 2.05, "cout": 0.212, "cdc": 8.1, "rb": 24.0}

# limit, sense and weight of each target, the weights falling in the targets' order
TARGETS = {
    "s11_tol": (-9.5, "max", 100.0),
    "s11_nom": (-12.0, "max", 30.0),
    "nf_tt": (2.2, "max", 10.0),
    "nf_worst": (2.7, "max", 10.0),
    "nf_gap": (0.35, "max", 5.0),
    "s21_tt": (16.5, "min", 3.0),
    "s21_worst": (15.5, "min", 3.0),
    "tau_ns": (100.0, "max", 10.0),
}


class SimulationError(RuntimeError):
    """An ngspice run failed or left a figure out."""


# corner headers

def corner_headers() -> tuple[dict[str, str], str]:
    """Each corner's model, option and temperature lines, and the .spiceinit, as signoff writes them."""
    out = OUT / "signoff"
    cmd = ["signoff", "sim", CONFIG, "noise", "--corner", ",".join(CORNERS), "--samples", "0",
           "--out", str(out.relative_to(ROOT)), "-j", str(WORKERS)]
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=600)
    # exit 1 is a missed row, which still leaves its decks
    if r.returncode not in (0, 1):
        raise SimulationError(f"{' '.join(cmd)} exited {r.returncode}:\n{r.stdout[-2000:]}{r.stderr[-2000:]}")
    headers = {}
    for corner in CORNERS:
        deck = out / "spec/noise" / corner / "run.sp"
        if not deck.exists():
            raise SimulationError(f"signoff left no deck at {deck}")
        lines = deck.read_text().splitlines()
        try:
            first = next(i for i, s in enumerate(lines) if s.startswith("* run at"))
            last = next(i for i, s in enumerate(lines) if s.strip() == ".include cells.spice")
        except StopIteration:
            raise SimulationError(f"{deck}: no '* run at' header ahead of '.include cells.spice'") from None
        header = lines[first:last]
        if not any(s.startswith(".temp") for s in header) or not any(s.startswith(".lib") for s in header):
            raise SimulationError(f"{deck}: the header has no .temp or no .lib line")
        headers[corner] = "\n".join(header)
    spiceinit = (out / "spice/.spiceinit").read_text()
    return headers, spiceinit


# netlists

def cap_devices(c_pf: float) -> tuple[int, float]:
    """Number of cap_cmim devices and the side of each (um) for c_pf, one device up to the PCell's limit."""
    count = max(1, math.ceil(c_pf / (CMIM_DENSITY * CMIM_MAX_SIDE ** 2) - 1e-9))
    return count, round(math.sqrt(c_pf / (count * CMIM_DENSITY)), 2)


def realise(p: dict) -> dict:
    """The values as the netlist will hold them, so that what is printed is what was simulated."""
    q = {k: round(float(p[k]), 3) for k in ("lg", "ls", "ld")}
    q["cdc_count"], q["cdc_side"] = cap_devices(p["cdc"])
    q["cdc"] = q["cdc_count"] * CMIM_DENSITY * q["cdc_side"] ** 2
    q["cout_side"] = round(math.sqrt(p["cout"] / CMIM_DENSITY), 2)
    q["cout"] = CMIM_DENSITY * q["cout_side"] ** 2
    q["rb"] = round(float(p["rb"]), 1)
    q["m1_scale"] = float(p.get("m1_scale", 1.0))
    return q


def one_line(lines: list[str], pattern: str, what: str) -> int:
    hits = [i for i, s in enumerate(lines) if re.match(pattern, s)]
    if len(hits) != 1:
        raise SimulationError(f"the netlist holds {len(hits)} lines for {what}, expected one")
    return hits[0]


def set_values(line: str, **values: str) -> str:
    for key, value in values.items():
        line, n = re.subn(rf"\b{key}=\S+", f"{key}={value}", line)
        if n == 0:
            line = f"{line} {key}={value}"
    return line


def core_copy(netlist: str, q: dict) -> str:
    """The extracted core with Cdc, RB and Cout set, the pad's DC path added and M1 scaled."""
    lines = netlist.splitlines()
    # Cdc is drawn as one or more kit cells: the first takes the value, the others go
    cdc = [i for i, s in enumerate(lines) if re.match(r"X\S+\s+(g(_cdc)?\s+g1|g1\s+g(_cdc)?)\s+cap_cmim\b", s)]
    if not cdc:
        raise SimulationError("the netlist holds no Cdc (cap_cmim from g to g1)")
    lines[cdc[0]] = set_values(lines[cdc[0]], w=f"{q['cdc_side']}u", l=f"{q['cdc_side']}u", m=str(q["cdc_count"]))
    for i in reversed(cdc[1:]):
        del lines[i]
    i = one_line(lines, r"X\S+\s+(g1\s+vg1|vg1\s+g1)\s+\S+\s+rppd\b", "RB (rppd from g1 to vg1)")
    lines[i] = set_values(lines[i], l=f"{q['rb']}u")
    i = one_line(lines, r"X\S+\s+(d\s+rfout|rfout\s+d)\s+cap_cmim\b", "Cout (cap_cmim from d to rfout)")
    lines[i] = set_values(lines[i], w=f"{q['cout_side']}u", l=f"{q['cout_side']}u")

    # M1's fingers hang on g1_f, behind the gate's extracted resistance
    m1 = [i for i, s in enumerate(lines) if re.match(r"X\S+\s+\S+\s+g1(_f)?\s+\S+\s+\S+\s+sg13_lv_nmos\b", s)]
    if not m1:
        raise SimulationError("the netlist holds no sg13_lv_nmos with its gate on g1 (M1)")
    for i in m1:
        m = re.search(r"\bm=(\S+)", lines[i])
        count = float(m.group(1)) if m else 1.0
        lines[i] = set_values(lines[i], m=f"{count * q['m1_scale']:.6g}")

    # the pad's DC path, unless the extraction already holds it
    if not any(re.match(r"X\S+\s+(g\s+vss|vss\s+g)\s+\S+\s+rppd\b", s) for s in lines):
        end = one_line(lines, r"\.ends\b", ".ends")
        lines.insert(end, PAD_DC)
    return "\n".join(lines) + "\n"


def strip_deck(path: Path, title: bool = False) -> list[str]:
    """A deck's or a cell file's element lines: no title, .include, .control block or .end."""
    lines, keep, control = path.read_text().splitlines(), [], False
    for s in lines[1:] if title else lines:
        low = s.strip().lower()
        if low.startswith(".control"):
            control = True
        if not control and not low.startswith(".include") and low != ".end":
            keep.append(s)
        if low.startswith(".endc"):
            control = False
    return keep


def top_copy(q: dict) -> str:
    """circuit/matchguard.sp with LG, LS and LD set and a probe current source on g1."""
    lines = strip_deck(ROOT / "circuit/matchguard.sp")
    i = one_line(lines, r"\.subckt\s+matchguard\b", "the matchguard subckt")
    lines[i] = set_values(lines[i], lg=f"{q['lg']}n")
    i = one_line(lines, r"Xls\s", "LS")
    lines[i] = set_values(lines[i], l=f"{q['ls']}n")
    i = one_line(lines, r"Xld\s", "LD")
    lines[i] = set_values(lines[i], l=f"{q['ld']}n")
    end = one_line(lines, r"\.ends\s+matchguard", ".ends matchguard")
    # 1 A at 1 MHz into g1 for its capacitance, zero in every other analysis
    lines.insert(end, "Itau vss g1 dc 0 ac {taup}")
    return "\n".join(lines) + "\n"


def bench_lines(name: str) -> str:
    return "\n".join(strip_deck(ROOT / f"benches/{name}.sp", title=True)) + "\n"


SP_CONTROL = """.control
set num_threads=1
op
let rb_ohm = 0.1 / abs(i(vrbt))
let m1_a = abs(i(v.xdut.xls.vsense))
echo "rb_ohm = $&rb_ohm"
echo "m1_a = $&m1_a"
* The ports are AC sources too, so they are zeroed for the probe at g1.
alter @vp1[acmag] = 0
alter @vp2[acmag] = 0
ac lin 1 1e6 1e6
let cg1 = imag(1 / v(xdut.g1)) / (2 * pi * 1e6)
echo "cg1_f = $&cg1"
alterparam taup=0
reset
sp lin 21 5.7e9 5.9e9 {noise}
let s11 = vecmax(db(S_1_1))
let s21 = db(S_2_1[10])
echo "s11_100 = $&s11"
echo "s21 = $&s21"
{nfmin}
alterparam lgscale=0.85
reset
sp lin 21 5.7e9 5.9e9
let s11 = vecmax(db(S_1_1))
echo "s11_085 = $&s11"
alterparam lgscale=1.15
reset
sp lin 21 5.7e9 5.9e9
let s11 = vecmax(db(S_1_1))
echo "s11_115 = $&s11"
.endc
.end
"""
NFMIN = """let nfmin = real(NFmin[10])
let rn = real(Rn[10])
let gopt_re = real(SOpt[10])
let gopt_im = imag(SOpt[10])
echo "nfmin_db = $&nfmin"
echo "rn_ohm = $&rn"
echo "gopt_re = $&gopt_re"
echo "gopt_im = $&gopt_im"
"""
NOISE_CONTROL = """.control
set num_threads=1
noise v(rfout) Vin lin 1 5.8e9 5.8e9
setplot noise1
let inz = inoise_spectrum
echo "inoise = $&inz"
.endc
.end
"""


def decks(q: dict, header: str, corner: str) -> dict[str, str]:
    common = (f"{header}\n.include cells.spice\n" + "\n".join(strip_deck(ROOT / "circuit/coil.sp"))
              + "\n" + "\n".join(strip_deck(ROOT / "benches/parts/bondwire.sp")) + "\n" + top_copy(q))
    tt = corner == "tt"
    sp = (f"match {corner}: S-parameters at LG x 0.85, 1 and 1.15, and the capacitance at g1\n"
          + common + ".param taup=1\n" + bench_lines("sp")
          + "* RB alone, for its resistance at the corner\n"
          + f"Vrbt rbt 0 0.1\nXrbt rbt 0 0 rppd w=0.5u l={q['rb']}u b=0\n"
          + SP_CONTROL.format(noise="1" if tt else "", nfmin=NFMIN if tt else ""))
    noise = (f"match {corner}: noise figure at 5.8 GHz\n" + common + ".param taup=0\n"
             + bench_lines("noise") + NOISE_CONTROL)
    return {"sp": sp, "noise": noise}


# runs

FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)
# A singular matrix in the first op is a warning: gmin stepping follows and every figure is checked.
ERROR = re.compile(r"^.*(\berror\b|\baborted\b|timestep too small).*$", re.I | re.M)
TEMP = re.compile(r"Doing analysis at TEMP = (\S+)")
WANT = {"sp": {"rb_ohm", "m1_a", "cg1_f", "s11_100", "s21", "s11_085", "s11_115"},
        "sp_tt": {"nfmin_db", "rn_ohm", "gopt_re", "gopt_im"},
        "noise": {"inoise"}}


def run_job(job: tuple) -> tuple[str, str, dict]:
    corner, kind, deck, cells, spiceinit = job
    folder = OUT / "runs" / f"{corner}_{kind}"
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.iterdir():
        old.unlink()
    (folder / ".spiceinit").write_text(spiceinit)
    (folder / "cells.spice").write_text(cells)
    (folder / "run.sp").write_text(deck)
    try:
        r = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                           timeout=300)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{folder}: ngspice timed out") from None
    log = r.stdout + r.stderr
    (folder / "run.log").write_text(log)
    error = ERROR.search(log)
    if error:
        raise SimulationError(f"{folder}: {error.group(0).strip()}")
    if r.returncode != 0:
        raise SimulationError(f"{folder}: ngspice exited {r.returncode}")
    figs = {}
    for name, value in FIGURE.findall(log):
        try:
            figs[name] = float(value)
        except ValueError:
            raise SimulationError(f"{folder}: {name} = {value} is not a number") from None
    want = WANT[kind] | (WANT["sp_tt"] if corner == "tt" and kind == "sp" else set())
    missing = want - set(figs)
    if missing or not all(math.isfinite(figs[k]) for k in want):
        raise SimulationError(f"{folder}: no figure for {', '.join(sorted(missing)) or 'a non-finite value'}")
    temps = set(TEMP.findall(log))
    if len(temps) != 1:
        raise SimulationError(f"{folder}: expected one analysis temperature, found {sorted(temps)}")
    figs["temp_k"] = float(temps.pop()) + 273.15
    return corner, kind, figs


class Evaluator:
    def __init__(self, netlist: Path, pool, headers: dict[str, str], spiceinit: str):
        self.netlist = netlist.read_text()
        self.pool, self.headers, self.spiceinit = pool, headers, spiceinit
        self.count, self.seconds = 0, 0.0

    def __call__(self, p: dict) -> dict:
        t0 = time.monotonic()
        q = realise(p)
        cells = core_copy(self.netlist, q) + "\n" + "\n".join(strip_deck(ROOT / "circuit/decap.sp")) + "\n"
        jobs = []
        for corner in CORNERS:
            for kind, deck in decks(q, self.headers[corner], corner).items():
                jobs.append((corner, kind, deck, cells, self.spiceinit))
        # the tt sp run is the longest, so it goes first
        jobs.sort(key=lambda j: (j[1] != "sp", j[0] != "tt"))
        raw = {(c, k): f for c, k, f in self.pool.map(run_job, jobs, chunksize=1)}
        self.count += 1
        self.seconds += time.monotonic() - t0
        return {"q": q, **figures(raw)}


def figures(raw: dict) -> dict:
    per = {}
    for c in CORNERS:
        sp, nz = raw[(c, "sp")], raw[(c, "noise")]
        per[c] = {"s11_085": sp["s11_085"], "s11_100": sp["s11_100"], "s11_115": sp["s11_115"],
                  "s21": sp["s21"], "nf": float(nf_db_quiet_source(nz["inoise"]))}
    tt = raw[("tt", "sp")]
    nfmin, rn = refer_to_t0(tt["nfmin_db"], tt["rn_ohm"], tt["temp_k"])
    tol = max(((per[c][k], c, k) for c in CORNERS for k in ("s11_085", "s11_115")))
    nom = max((per[c]["s11_100"], c) for c in CORNERS)
    s21 = min((per[c]["s21"], c) for c in CORNERS)
    nf = max((per[c]["nf"], c) for c in CORNERS)
    f = {"per": per,
         "s11_tol": tol[0], "s11_tol_at": f"{tol[1]}, LG x {tol[2][4]}.{tol[2][5:]}",
         "s11_nom": nom[0], "s11_nom_at": nom[1],
         "nf_tt": per["tt"]["nf"], "nf_worst": nf[0], "nf_worst_at": nf[1],
         "nfmin_tt": float(nfmin), "rn_tt": float(rn), "gopt_tt": complex(tt["gopt_re"], tt["gopt_im"]),
         "s21_tt": per["tt"]["s21"], "s21_worst": s21[0], "s21_worst_at": s21[1],
         "rb_kohm": tt["rb_ohm"] / 1e3, "cg1_pf": tt["cg1_f"] * 1e12, "m1_ma": tt["m1_a"] * 1e3,
         "tau_ns": tt["rb_ohm"] * tt["cg1_f"] * 1e9}
    f["nf_gap"] = f["nf_tt"] - f["nfmin_tt"]
    return f


def misses(f: dict) -> dict[str, float]:
    """How far each target is missed (0 where it is met), in the target's unit."""
    out = {}
    for name, (limit, sense, _) in TARGETS.items():
        out[name] = max(0.0, f[name] - limit if sense == "max" else limit - f[name])
    return out


def cost(f: dict) -> float:
    m = misses(f)
    # tau is counted in tens of ns; NF and S11 margin settle the ties once every target holds
    c = sum(TARGETS[k][2] * (v / 10 if k == "tau_ns" else v) for k, v in m.items())
    return c + 0.5 * f["nf_tt"] + 0.2 * f["s11_tol"]


# search

def search(evaluate, start: dict, evals: int, m1_scale: float = 1.0, free: tuple = NAMES) -> dict:
    """Nelder-Mead on the logarithms of the free values, then a restart from the best point; the
    others stay at the start."""
    from scipy.optimize import minimize
    best = {"cost": math.inf}
    x0 = np.log([start[n] for n in free])
    lo = np.log([BOUNDS[n][0] for n in free])
    hi = np.log([BOUNDS[n][1] for n in free])

    def objective(x):
        p = {**start, **dict(zip(free, np.exp(np.clip(x, lo, hi)))), "m1_scale": m1_scale}
        f = evaluate(p)
        c = cost(f)
        if c < best["cost"]:
            best.update(cost=c, p=p, f=f)
            q = f["q"]
            print(f"{evaluate.count:4d}  cost {c:8.3f}  " + " ".join(f"{n} {q[n]:.4g}" for n in NAMES)
                  + f"  | S11 tol {f['s11_tol']:.2f} nom {f['s11_nom']:.2f}  NF {f['nf_tt']:.2f}/"
                  f"{f['nf_worst']:.2f}  gap {f['nf_gap']:.2f}  S21 {f['s21_tt']:.2f}/{f['s21_worst']:.2f}"
                  f"  tau {f['tau_ns']:.0f} ns", flush=True)
        return c

    for step in (0.12, 0.05):
        x = np.log([best["p"][n] for n in free]) if "p" in best else x0
        simplex = np.vstack([x] + [x + step * e for e in np.eye(len(free))])
        budget = evals - evaluate.count
        if budget <= len(free) + 1:
            break
        minimize(objective, x, method="Nelder-Mead",
                 options={"initial_simplex": simplex, "maxfev": budget // 2 if step > 0.1 else budget,
                          "xatol": 0.003, "fatol": 0.005})
    return best["f"]


# report

def report(f: dict) -> None:
    q = f["q"]
    print("\nvalue  setting")
    print(f"LG     {q['lg']:.3f} nH")
    print(f"LS     {q['ls']:.3f} nH")
    print(f"LD     {q['ld']:.3f} nH")
    print(f"Cout   {q['cout']:.3f} pF, one cap_cmim of {q['cout_side']} um square")
    print(f"Cdc    {q['cdc']:.2f} pF, {q['cdc_count']} cap_cmim of {q['cdc_side']} um square")
    print(f"RB     rppd w=0.5u l={q['rb']}u, {f['rb_kohm']:.2f} kohm at tt"
          f" ({RPPD_SQUARE * q['rb'] / 0.5 / 1e3:.1f} kohm at {RPPD_SQUARE:g} ohm per square)")
    print(f"M1     {f['m1_ma']:.2f} mA at tt" + (f", width x {q['m1_scale']:g}" if q["m1_scale"] != 1.0 else ""))

    print("\ncorner    S11 LG x0.85  S11 LG x1  S11 LG x1.15  S21 (dB)  NF (dB)")
    for c in CORNERS:
        r = f["per"][c]
        print(f"{c:8}  {r['s11_085']:12.2f}  {r['s11_100']:9.2f}  {r['s11_115']:12.2f}  {r['s21']:8.2f}"
              f"  {r['nf']:7.3f}")

    rows = [("s11_tol", "S11 with LG at 0.85 and 1.15, worst", "dB", f["s11_tol_at"]),
            ("s11_nom", "S11 with LG nominal, worst", "dB", f["s11_nom_at"]),
            ("nf_tt", "NF at tt", "dB", "tt"),
            ("nf_worst", "NF, worst", "dB", f["nf_worst_at"]),
            ("nf_gap", f"NF - NFmin at tt (NFmin {f['nfmin_tt']:.3f} dB)", "dB", "tt"),
            ("s21_tt", "S21 at tt", "dB", "tt"),
            ("s21_worst", "S21, worst", "dB", f["s21_worst_at"]),
            ("tau_ns", f"RB x C(g1) at tt, C(g1) {f['cg1_pf']:.2f} pF", "ns", "tt")]
    m = misses(f)
    g = f["gopt_tt"]
    print(f"\nnoise parameters at tt, 5.8 GHz, 290 K: NFmin {f['nfmin_tt']:.3f} dB, Rn {f['rn_tt']:.2f} ohm,"
          f" optimum source reflection {abs(g):.3f} at {math.degrees(math.atan2(g.imag, g.real)):.1f} deg"
          f" ({50 * (1 + g) / (1 - g):.1f} ohm)")
    print(f"\n{'figure':44}  {'value':>8}  target      status")
    for key, label, unit, where in rows:
        limit, sense, _ = TARGETS[key]
        bound = f"{'<=' if sense == 'max' else '>='} {limit:g}"
        status = "met" if m[key] == 0 else f"missed by {m[key]:.3g} {unit}"
        print(f"{label:44}  {f[key]:8.3f}  {bound:10}  {status} ({where})")


def parse_point(text: str | None) -> dict:
    p = dict(START)
    if not text:
        return p
    for item in text.split(","):
        name, _, value = item.partition("=")
        name = name.strip().lower()
        if name not in NAMES:
            raise SystemExit(f"match: unknown value {name!r}; the values are {', '.join(NAMES)}")
        p[name] = float(value)
    return p


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__)
    ap.add_argument("--netlist", type=Path, default=ROOT / "build/extract/core.spice")
    ap.add_argument("--start", help="lg=NH,ls=NH,ld=NH,cout=PF,cdc=PF,rb=UM; the rest from attempt 4")
    ap.add_argument("--check", nargs="?", const="", help="evaluate this point alone (same form as --start)")
    ap.add_argument("--m1-scale", type=float, default=1.0,
                    help="M1's width times this; its current follows through the replica mirror")
    ap.add_argument("--evals", type=int, default=400, help="evaluations for the search")
    ap.add_argument("--free", default=",".join(NAMES),
                    help="the values searched, e.g. lg,ls,ld for the coils alone; the rest stay at the start")
    a = ap.parse_args(argv)
    free = tuple(n.strip().lower() for n in a.free.split(","))
    unknown = [n for n in free if n not in NAMES]
    if unknown or not free:
        print(f"match: unknown value in --free: {', '.join(unknown) or 'none given'}", file=sys.stderr)
        return 2
    if not a.netlist.exists():
        print(f"match: no netlist at {a.netlist}", file=sys.stderr)
        return 2

    t0 = time.monotonic()
    try:
        headers, spiceinit = corner_headers()
        with multiprocessing.Pool(WORKERS) as pool:
            evaluate = Evaluator(a.netlist, pool, headers, spiceinit)
            if a.check is not None:
                f = evaluate({**parse_point(a.check), "m1_scale": a.m1_scale})
            else:
                print(f"search from {a.start or 'attempt 4'}, at most {a.evals} evaluations", flush=True)
                f = search(evaluate, parse_point(a.start), a.evals, a.m1_scale, free)
            report(f)
            if a.check is None:
                print("\nrerun: python3 sizing/match.py --check "
                      + ",".join(f"{n}={f['q'][n]:.6g}" for n in NAMES)
                      + (f" --m1-scale {a.m1_scale:g}" if a.m1_scale != 1.0 else ""))
    except SimulationError as exc:
        print(f"match: {exc}", file=sys.stderr)
        return 1
    print(f"\n{evaluate.count} evaluations, {evaluate.seconds / max(1, evaluate.count):.1f} s each, "
          f"{time.monotonic() - t0:.0f} s in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
