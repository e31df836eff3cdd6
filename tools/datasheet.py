"""The datasheet's generated tables and curves (`make datasheet`).

    python3 tools/datasheet.py

Reads the last `signoff run signoff/matchguard.toml` (build/signoff/matchguard: spec/values.csv,
report.json and the bench folders), signoff/pending, the Touchstone files of `make touchstone`
(build/touchstone), build/gds/core.gds and the layout picture of doc/plots/layout_png.py
(build/datasheet/core_layout.png). Rewrites the regions of doc/datasheet.rst between
`.. begin NAME` and `.. end NAME` and the PNGs in doc/img. A missing or unreadable input, or a
run whose verdict on a row disagrees with its figures, stops it with an error before anything
is written.
"""
from __future__ import annotations

import csv
import datetime
import io
import json
import math
import re
import sys
import textwrap
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from matchguard import configuration, rf  # noqa: E402
from matchguard.noise import nf_db_quiet_source, read_noise  # noqa: E402
from matchguard.touchstone import TouchstoneError, read_columns, read_touchstone  # noqa: E402

CONFIG = "signoff/matchguard.toml"
RUN = ROOT / "build/signoff/matchguard"
TOUCHSTONE = ROOT / "build/touchstone"
GDS = ROOT / "build/gds/core.gds"
LAYOUT_PNG = ROOT / "build/datasheet/core_layout.png"
DOC = ROOT / "doc/datasheet.rst"
IMG = ROOT / "doc/img"
MODEL_BENCH = "model"
ESD_MODES = ("pd", "ps", "nd", "ns")
F0 = 5.8e9
NOT_RUN = "not in this run"


class DatasheetError(Exception):
    pass


def need(path: Path) -> Path:
    if not path.exists():
        shown = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
        raise DatasheetError(f"{shown} is missing")
    return path


# inputs

def load_config(name: str) -> dict[str, list]:
    need(ROOT / name)
    return configuration.load(name)


def read_values() -> dict[str, list[tuple[str, float]]]:
    values: dict[str, list[tuple[str, float]]] = {}
    with need(RUN / "spec/values.csv").open() as f:
        for r in csv.DictReader(f):
            values.setdefault(r["row"], []).append((r["where"], float(r["value"])))
    return values


def read_report() -> dict:
    report = json.loads(need(RUN / "report.json").read_text())
    if "spec" not in report.get("checks", {}):
        raise DatasheetError("report.json has no spec check: the run left the rows out")
    return report


def pending_rows() -> dict[str, str]:
    rows = {}
    for line in need(ROOT / "signoff/pending").read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        parts = key.split(":")
        if len(parts) == 3 and parts[:2] == ["matchguard", "spec"]:
            rows[parts[2]] = reason.strip()
    return rows


def printed(log: Path) -> dict[str, float]:
    """The "name = number" lines a bench printed in one run."""
    out = {}
    for m in re.finditer(r"^(\w+) = (\S+)\s*$", need(log).read_text(errors="replace"), re.M):
        try:
            out[m.group(1)] = float(m.group(2))
        except ValueError:
            pass
    return out


def bench_source(bench: str) -> str:
    if bench == MODEL_BENCH:
        return "model"
    kinds = set()
    for cells in need(RUN / "spec" / bench).glob("*/cells.spice"):
        head = cells.read_text().splitlines()[:3]
        kinds.add("extracted layout" if any("extracted" in line for line in head) else "schematic")
    if len(kinds) != 1:
        raise DatasheetError(f"bench {bench}: its runs are {sorted(kinds) or 'missing'}")
    return kinds.pop()


# rows

def margin(row: dict, v: float) -> float:
    m = []
    if "min" in row:
        m.append(v - row["min"])
    if "max" in row:
        m.append(row["max"] - v)
    return min(m)


def holds(row: dict, v: float) -> bool:
    scale = max(abs(row.get("min", 0.0)), abs(row.get("max", 0.0)), 1.0)
    return margin(row, v) >= -1e-9 * scale


def num(v: float) -> str:
    """Four significant digits, trailing zeros kept; an exponent only outside 1e-3 to 1e5."""
    if v == 0:
        return "0"
    if 1e-3 <= abs(v) < 1e5:
        return f"{v:.{max(0, 3 - math.floor(math.log10(abs(v))))}f}"
    return f"{v:.4g}"


def span(vs: list[float]) -> str:
    lo, hi = min(vs), max(vs)
    return num(lo) if num(lo) == num(hi) else f"{num(lo)} to {num(hi)}"


def limit_text(row: dict) -> str:
    parts = [f"≥ {row['min']:g}"] if "min" in row else []
    parts += [f"≤ {row['max']:g}"] if "max" in row else []
    return " and ".join(parts) + (f" {row['unit']}" if row.get("unit") else "")


def conditions(row: dict, rows: list[dict]) -> str:
    about = row.get("about")
    if not about:
        same = [r for r in rows if r["figure"] == row["figure"] and r.get("about")]
        about = same[0]["about"] if same else f"``{row['figure']}``"
    extra = []
    if row.get("at"):
        extra.append(", ".join(f"{k} = {' and '.join(map(str, v)) if isinstance(v, list) else v}"
                               for k, v in row["at"].items()))
    if row.get("corners"):
        extra.append(f"{', '.join(row['corners'])} only")
    if row.get("samples") and not row.get("about"):
        extra.append(f"{row['samples']} mismatch seeds at tt")
    text = about if about.startswith("``") else rst(about)
    return text + ("" if not extra else f" ({'; '.join(extra)})")


def typical(row: dict, found: list[tuple[str, float]]) -> str:
    if row.get("statistic"):
        return "–"
    if row.get("samples"):
        return f"{num(float(np.mean([v for _, v in found])))} (mean)"
    tt = [v for w, v in found if w.split()[0] == "tt"]
    return span(tt) if tt else "–"


def worst(row: dict, found: list[tuple[str, float]]) -> str:
    if row.get("statistic"):
        return f"{num(found[0][1])} ({row['statistic']}, {row['samples']} seeds)"
    where, v = min(found, key=lambda x: margin(row, x[1]))
    return f"{num(v)} ({where})"


def status(row: dict, found, item: dict | None, pending: dict[str, str]) -> str:
    name = row["name"]
    listed = name in pending or bool(item and item.get("pending"))
    if row.get("stretch"):
        if not found:
            return f"{NOT_RUN} (stretch)"
        return "met (stretch)" if all(holds(row, v) for _, v in found) else "missed (stretch)"
    if item is None:
        raise DatasheetError(f"report.json has no verdict on row {name}")
    if item["status"] == "pass":
        if name in pending:
            raise DatasheetError(f"signoff/pending lists row {name}, which the run passes")
        if not found or not all(holds(row, v) for _, v in found):
            raise DatasheetError(f"the run passes row {name}, but its figures in values.csv do not hold")
        return "met"
    if found and all(holds(row, v) for _, v in found) and not row.get("statistic"):
        raise DatasheetError(f"the run fails row {name}, but its figures in values.csv hold")
    state = "unmet" if found else NOT_RUN
    return state + (" (pending)" if listed else "")


def spec_rows(cfg, values, report, pending) -> list[list[str]]:
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    out = []
    for row in cfg["spec"]:
        found = values.get(row["name"], [])
        bench = row["figure"].split(".")[0]
        state = status(row, found, items.get(row["name"]), pending)
        if found:
            cells = [typical(row, found), worst(row, found), bench_source(bench)]
        else:
            cells = [NOT_RUN, NOT_RUN, "model" if bench == MODEL_BENCH else "–"]
        strong = state if state.startswith("met") else f"**{state}**"
        out.append([f"``{row['name']}``", conditions(row, cfg["spec"]), limit_text(row), *cells[:2],
                    strong, cells[2]])
    return out


def rst(text: str) -> str:
    return re.sub(r"([|*`\\])", r"\\\1", text)


def list_table(header: list[str], rows: list[list[str]], widths: list[int]) -> list[str]:
    out = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for r in [header, *rows]:
        out.append(f"   * - {r[0]}")
        out += [f"     - {c}" for c in r[1:]]
    return out


# regions

def paragraph(text: str) -> list[str]:
    return textwrap.wrap(text, width=98, break_on_hyphens=False)


def run_region(report: dict) -> list[str]:
    stamp = datetime.datetime.fromtimestamp((RUN / "report.json").stat().st_mtime)
    return paragraph(f"Figures from ``signoff run {CONFIG}`` (signoff {report['version']}), verdict "
                     f"**{report['verdict']}**, finished {stamp:%Y-%m-%d %H:%M}. Tables and curves are "
                     "written by tools/datasheet.py.")


def corners_region(cfg) -> list[str]:
    rows = [[f"``{c['name']}``", c["process"], f"{c['vdd']:g}", f"{c['temp']:g}",
             c.get("res", "typical"), c.get("cap", "typical"), c.get("hbt", "typical")] for c in cfg["corner"]]
    return list_table(["corner", "MOS", "vdd (V)", "temperature (C)", "resistors", "capacitors", "HBT"],
                      rows, [12, 8, 10, 16, 12, 12, 10])


def rows_region(cfg, values, report, pending) -> list[str]:
    return list_table(["row", "parameter and conditions", "limit", "typical (tt)", "worst (where)",
                       "status", "from"], spec_rows(cfg, values, report, pending), [12, 34, 11, 11, 14, 10, 8])


def esd_region(cfg, values) -> list[str]:
    rows = []
    by_name = {r["name"]: r for r in cfg["spec"]}
    for mode in ESD_MODES:
        row = by_name[f"esd_{mode}"]
        found = values.get(row["name"])
        if not found:
            raise DatasheetError(f"values.csv has no figure for row {row['name']}")
        runs = {c["name"]: printed(RUN / "spec" / row["name"] / c["name"] / "run.log") for c in cfg["corner"]}
        pad = max((r["pad_peak_v"], c) for c, r in runs.items())
        rail = max((r["rail_peak_v"], c) for c, r in runs.items())
        clamp = max(r["clamp_on_ns"] for r in runs.values())
        rows.append([mode.upper(), rst(row["about"].split(", ", 1)[1]), worst(row, found),
                     f"{num(pad[0])} ({pad[1]})", f"{num(rail[0])} ({rail[1]})",
                     num(clamp) if clamp > 0 else "not in the path", limit_text(row)])
    return list_table(["mode", "pulse and rails", "M1 peak Vgs, V (worst)", "pad peak, V (worst)",
                       "floating rail peak, V (worst)", "clamp on, ns (longest)", "limit on Vgs"],
                      rows, [6, 26, 14, 12, 14, 12, 10])


def hbm_region(cfg, values) -> list[str]:
    by_name = {r["name"]: r for r in cfg["spec"]}
    rows = []
    for name in ("hbm_rail", "hbm_clamp_devices", "hbm_repeat_rail", "hbm_powered_release", "hot_plug_release"):
        row = by_name[name]
        found = values.get(name)
        if not found:
            raise DatasheetError(f"values.csv has no figure for row {name}")
        rows.append([f"``{name}``", rst(row["about"]), typical(row, found), worst(row, found), limit_text(row)])
    runs = {c["name"]: printed(RUN / "spec/hbm" / c["name"] / "run.log") for c in cfg["corner"]}
    vgs = max((r["vgs_peak_v"], c) for c, r in runs.items())
    rows.append(["printed", "peak abs(Vgs) of M1 in the discharge into the unpowered IP",
                 num(runs["tt"]["vgs_peak_v"]), f"{num(vgs[0])} ({vgs[1]})", "no row"])
    return list_table(["row", "figure", "tt", "worst (where)", "limit"], rows, [16, 44, 10, 16, 10])


def esd4kv_region(cfg, values, report, pending) -> list[str]:
    items = {i["name"]: i for i in report["checks"]["spec"]["items"]}
    rows = []
    for row in cfg["spec"]:
        if not row["name"].startswith(("esd4kv_", "hbm4kv_")):
            continue
        found = values.get(row["name"], [])
        state = status(row, found, items.get(row["name"]), pending)
        cells = [typical(row, found), worst(row, found)] if found else [NOT_RUN, NOT_RUN]
        rows.append([f"``{row['name']}``", rst(row["about"]), *cells, limit_text(row),
                     state if state.startswith("met") else f"**{state}**"])
    if not rows:
        raise DatasheetError("signoff/matchguard.toml has no 2.67 A or 4 kV row")
    return list_table(["row", "figure", "tt", "worst (where)", "limit", "status"], rows, [16, 40, 9, 15, 8, 12])


def noise_region(cfg, values) -> list[str]:
    nf = dict(values.get("nf", []))
    rows = []
    for c in cfg["corner"]:
        try:
            net = read_touchstone(need(TOUCHSTONE / f"matchguard_{c['name']}.s2p"))
        except TouchstoneError as exc:
            raise DatasheetError(str(exc)) from None
        if net.noise is None:
            raise DatasheetError(f"{net.source} has no noise block")
        n = net.noise
        i = rf.index_at(n.f, F0)
        g = n.gamma_opt[i]
        bench = f"{nf[c['name']]:.3f}" if c["name"] in nf else NOT_RUN
        rows.append([f"``{c['name']}``", f"{n.nfmin_db[i]:.3f}", f"{n.rn[i]:.2f}",
                     f"{abs(g):.3f} ∠ {np.degrees(np.angle(g)):.1f}°", f"{n.nf_db(0.0, net.z0)[i]:.3f}", bench])
    return list_table(["corner", "NFmin (dB)", "Rn (ohm)", "Γopt", "NF, 50 ohm source (dB)", "NF row (dB)"],
                      rows, [12, 12, 10, 18, 18, 14])


def layout_region() -> list[str]:
    import gdstk
    lib = gdstk.read_gds(str(need(GDS)))
    tops = lib.top_level()
    if len(tops) != 1 or tops[0].name != "core":
        raise DatasheetError(f"{GDS.relative_to(ROOT)}: expected one top cell, core")
    (x0, y0), (x1, y1) = tops[0].bounding_box()
    w, h = x1 - x0, y1 - y0
    return paragraph(f"The drawn core measures {w:.1f} x {h:.1f} um ({w * h:,.0f} um²), from the bounding "
                     "box of build/gds/core.gds.")


# curves

def png(fig) -> bytes:
    raw = io.BytesIO()
    fig.savefig(raw, format="png")
    plt.close(fig)
    img = Image.open(raw).convert("RGB").quantize(colors=48, method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    img.save(out, format="PNG", optimize=True)
    return out.getvalue()


def sweep(folder: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        nets = [read_touchstone(need(folder / f"{n}.s2p")) for n in ("sp_dec", "sp_band")]
    except TouchstoneError as exc:
        raise DatasheetError(str(exc)) from None
    f = np.concatenate([n.f for n in nets])
    s = np.concatenate([n.s for n in nets])
    f, keep = np.unique(f, return_index=True)
    return f, s[keep]


def limit_of(cfg, name: str, key: str) -> float:
    return next(r[key] for r in cfg["spec"] if r["name"] == name)


def rf_curves(cfg) -> bytes:
    fig, axes = plt.subplots(2, 2, figsize=(7.2, 5.2), dpi=90, sharex=True)
    panels = [("S21 (dB)", lambda s: rf.db(s[:, 1, 0]), ("s21", "min")),
              ("S11 (dB)", lambda s: rf.db(s[:, 0, 0]), ("s11", "max")),
              ("S22 (dB)", lambda s: rf.db(s[:, 1, 1]), None),
              ("NF (dB)", None, ("nf", "max"))]
    for c in cfg["corner"]:
        f, s = sweep(RUN / "spec/sp" / c["name"])
        band = (f >= 3e9) & (f <= 9e9)
        fn, inoise = read_noise(need(RUN / "spec/noise" / c["name"] / "noise.txt"))
        for ax, (label, y, _) in zip(axes.flat, panels):
            if y is None:
                ax.plot(fn / 1e9, nf_db_quiet_source(inoise), lw=1, label=c["name"])
            else:
                ax.plot(f[band] / 1e9, y(s[band]), lw=1, label=c["name"])
    for ax, (label, _, lim) in zip(axes.flat, panels):
        ax.axvspan(5.7, 5.9, color="0.88", lw=0)
        if lim:
            ax.axhline(limit_of(cfg, *lim), color="k", lw=0.8, ls="--")
        ax.set_ylabel(label)
        ax.grid(True, lw=0.3)
        ax.set_xlim(3, 9)
    for ax in axes[1]:
        ax.set_xlabel("frequency (GHz)")
    axes[0, 0].legend(fontsize=7, ncol=2)
    fig.suptitle("extracted core, five corners (signoff run: sp and noise benches)", fontsize=9)
    fig.tight_layout()
    return png(fig)


def lg_curves(cfg) -> bytes:
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    lg = next(r for r in cfg["spec"] if r["name"] == "s11_lg_tolerance")
    scales = [1.0, *lg["at"]["lgscale"]]
    for scale, colour in zip(sorted(scales), ("C0", "C1", "C2")):
        curves = []
        for c in cfg["corner"]:
            folder = RUN / "spec/sp" / c["name"] if scale == 1.0 else RUN / f"spec/sp_lg/{c['name']}_lgscale_{scale:g}"
            f, s = sweep(folder)
            band = (f >= 5.0e9) & (f <= 6.6e9)
            curves.append(rf.db(s[band, 0, 0]))
            if c["name"] == "tt":
                ax.plot(f[band] / 1e9, curves[-1], color=colour, lw=1.2, label=f"LG x {scale:g}, tt")
        lo, hi = np.min(curves, axis=0), np.max(curves, axis=0)
        ax.fill_between(f[band] / 1e9, lo, hi, color=colour, alpha=0.2, lw=0)
    ax.axvspan(5.7, 5.9, color="0.88", lw=0)
    ax.axhline(lg["max"], color="k", lw=0.8, ls="--")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("S11 (dB)")
    ax.set_xlim(5.0, 6.6)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7)
    ax.set_title("S11 with LG off nominal; shading spans the five corners (sp, sp_lg benches)", fontsize=9)
    fig.tight_layout()
    return png(fig)


def waveform(path: Path) -> dict[str, np.ndarray]:
    try:
        data, header = read_columns(need(path), header_ok=True)
    except TouchstoneError as exc:
        raise DatasheetError(str(exc)) from None
    if header is None or len(header) != data.shape[1]:
        raise DatasheetError(f"{path}: expected one named column a vector (wr_singlescale, wr_vecnames)")
    return {h: data[:, k] for k, h in enumerate(header)}


def esd_curves(cfg, values, bench: str, row: str, t_stop: float, title: str) -> bytes:
    where = max(values[row], key=lambda x: x[1])[0].split()[0]
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for corner, style in (("tt", "-"), (where, "--")):
        w = waveform(RUN / "spec" / bench / corner / f"{bench}.txt")
        t = w["time"] * 1e9
        keep = t <= t_stop
        for name, label, colour in (("v(pad)", "pad", "C0"), ("v(vddn)", "vdd (floating)", "C1"),
                                    ("vgs", "M1 Vgs", "C3")):
            ax.plot(t[keep], w[name][keep], colour, ls=style, lw=1, label=f"{label}, {corner}")
        if corner == where:
            break
    ax.axhline(4.0, color="k", lw=0.8, ls=":")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_xlim(0, t_stop)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title(title, fontsize=9)
    fig.tight_layout()
    return png(fig)


def esd4kv_curves(cfg) -> bytes:
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=90)
    for folder, label, colour in (("tt", "1.3 A", "C0"), ("tt_ipk_2.67", "2.67 A", "C3")):
        w = waveform(RUN / "spec/esd_ps" / folder / "esd_ps.txt")
        t = w["time"] * 1e9
        keep = t <= 200
        ax.plot(t[keep], w["v(pad)"][keep], colour, ls="--", lw=1, label=f"pad, {label}")
        ax.plot(t[keep], w["vgs"][keep], colour, lw=1, label=f"M1 Vgs, {label}")
    ax.axhline(4.0, color="k", lw=0.8, ls=":")
    ax.set_xlabel("time (ns)")
    ax.set_ylabel("V")
    ax.set_xlim(0, 200)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("PS at tt: the locked 1.3 A pulse and the same shape at 2.67 A (esd_ps bench)", fontsize=9)
    fig.tight_layout()
    return png(fig)


def layout_picture() -> bytes:
    img = Image.open(need(LAYOUT_PNG)).convert("RGB").quantize(colors=32, method=Image.Quantize.MEDIANCUT)
    out = io.BytesIO()
    img.save(out, format="PNG", optimize=True)
    return out.getvalue()


# the document

def replace_regions(text: str, regions: dict[str, list[str]]) -> str:
    for name, body in regions.items():
        pattern = re.compile(rf"^(\.\. begin {name}\b[^\n]*\n)(.*?)^(\.\. end {name}[ \t]*$)", re.M | re.S)
        found = pattern.findall(text)
        if len(found) != 1:
            raise DatasheetError(f"doc/datasheet.rst: expected one '.. begin {name}' ... '.. end {name}' region, "
                                 f"found {len(found)}")
        text = pattern.sub(lambda m: m.group(1) + "\n" + "\n".join(body) + "\n\n" + m.group(3), text)
    return text


def main() -> int:
    try:
        cfg = load_config(CONFIG)
        values = read_values()
        report = read_report()
        pending = pending_rows()
        regions = {
            "run": run_region(report),
            "corners": corners_region(cfg),
            "rows": rows_region(cfg, values, report, pending),
            "esd": esd_region(cfg, values),
            "hbm": hbm_region(cfg, values),
            "esd4kv": esd4kv_region(cfg, values, report, pending),
            "noise": noise_region(cfg, values),
            "layout": layout_region(),
        }
        text = replace_regions(need(DOC).read_text(), regions)
        images = {
            "rf_corners.png": rf_curves(cfg),
            "s11_lg.png": lg_curves(cfg),
            "esd_ps.png": esd_curves(cfg, values, "esd_ps", "esd_ps", 400,
                                     "PS: 1.3 A, 100 ns into rfin, vss at 0 V (esd_ps bench)"),
            "hbm.png": esd_curves(cfg, values, "hbm", "hbm_rail", 1500,
                                  "HBM 2 kV into rfin, vss at 0 V, unpowered (hbm bench)"),
            "esd_4kv.png": esd4kv_curves(cfg),
            "core_layout.png": layout_picture(),
        }
    except (DatasheetError, KeyError, OSError, ValueError) as exc:
        print(f"datasheet: {type(exc).__name__ + ': ' if not isinstance(exc, DatasheetError) else ''}{exc}",
              file=sys.stderr)
        return 1
    DOC.write_text(text)
    for name, data in images.items():
        (IMG / name).write_bytes(data)
        print(f"wrote doc/img/{name} ({len(data) / 1024:.0f} kB)")
    print("wrote doc/datasheet.rst")
    return 0


if __name__ == "__main__":
    sys.exit(main())
