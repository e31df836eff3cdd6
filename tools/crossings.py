"""Markdown table of the crossing runs of `make crossings`, from build/crossings/BENCH.txt."""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["ss_cold_hv", "ff_hot_lv", "ss_bcs_cold", "ss_bcs_hot", "ff_wcs_cold", "ff_wcs_hot"]

# block, bench.figure, min, max
FIGURES = [
    ("esd_pair", "esd_ps.vgs_peak_v", None, 4.0),
    ("esd_pair", "esd_nd.vgs_peak_v", None, 4.0),
    ("cascode", "sp.s21_db", 11, None),
    ("cascode", "sp.s11_max_db", None, -9),
    ("cascode", "sp.k_min", 1, None),
    ("cascode", "sp.delta_max", None, 1),
    ("cascode", "noise.nf_db", None, 4.3),
    ("bias", "mirror.ratio", 0.97, 1.03),
    ("bias", "startup.settle_us", None, 2),
    ("clamp", "leakage.clamp_ua", None, 10),
    ("clamp", "ramp.clamp_peak_ma", None, 1),
    ("clamp", "hbm.rail_peak_v", None, 2.0),
    ("clamp", "hbm.clamp_dev_peak_v", None, 4.0),
    ("clamp", "hbm.vgs_peak_v", None, 4.0),
    ("clamp", "hbm_powered.rail_peak_v", None, 2.0),
    ("clamp", "hbm_powered.clamp_dev_peak_v", None, 4.0),
    ("clamp", "hbm_powered.vgs_peak_v", None, 4.0),
    ("clamp", "supply_edge.clamp_on_us", None, 1),
    ("clamp", "supply_edge.vdd_min_v", 1.0, None),
    ("esd_pair", "esd_powered.vgs_pd_v", None, 4.0),
    ("esd_pair", "esd_powered.vgs_ps_v", None, 4.0),
    ("esd_pair", "esd_powered.vgs_nd_v", None, 4.0),
    ("esd_pair", "esd_powered.vgs_ns_v", None, 4.0),
    ("decap", "pdn.zvdd_max_ohm", None, 15),
]

# a bench whose rows set parameters prints one line a combination, "bench corner name=value: ..."
LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")


def read(bench):
    path = ROOT / f"build/crossings/{bench}.txt"
    values = {}
    if not path.exists():
        return values
    for line in path.read_text().splitlines():
        m = LINE.match(line)
        if m and m.group(1) == bench:
            values.setdefault(m.group(2), []).append(dict(kv.split("=", 1) for kv in m.group(3).split(", ") if "=" in kv))
    return values


def main():
    """A figure outside its limit is marked MISS; one not printed is MISSING and fails the run."""
    missing = 0
    print("| block | figure | limit | " + " | ".join(CORNERS) + " |")
    print("|---|---|---|" + "---|" * len(CORNERS))
    cache = {}
    for block, figure, low, high in FIGURES:
        bench, name = figure.split(".")
        values = cache.setdefault(bench, read(bench))
        limit = f">= {low}" if high is None else f"<= {high}" if low is None else f"{low} to {high}"
        cells = []
        for corner in CORNERS:
            found = [float(v[name]) for v in values.get(corner, []) if name in v]
            if not found:
                missing += 1
                cells.append("MISSING")
                continue
            # the worst of the parameter combinations
            value = min(found) if high is None else max(found)
            bad = (low is not None and value < low) or (high is not None and value > high)
            cells.append(f"{value:.4g}" + (" MISS" if bad else ""))
        print(f"| {block} | {figure} | {limit} | " + " | ".join(cells) + " |")
    return 1 if missing else 0


if __name__ == "__main__":
    sys.exit(main())
