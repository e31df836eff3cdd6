"""Tables of the 4 kV ESD candidates from the run folders of `make candidates`.

Every run folder under OUT/GROUP/spec/BENCH/ is read from its own run.log. A run that aborted
stays in the tables as "aborted" with its message and makes the exit status 1, as does a missing
run, a missing figure or a line that does not parse.
"""
import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

# figures every completed run prints; the take-over figures only where take-over was found
FIGURES = {
    "pair": ["c_ff", "g_ms", "n_t", "n_b"]
            + [f"pad_{mode}_{amps}_v" for amps in ("267", "130") for mode in ("ps", "ns", "pd", "nd")]
            + [f"pad_vss_{mode}_{amps}_v" for amps in ("267", "130") for mode in ("pd", "nd")]
            + ["rail_ps_267_v"],
    "npn_ps": ["nx_total", "chain", "c_added_ff", "g_added_ms", "c_total_ff", "g_total_ms",
               "pad_ps_267_v", "ic_peak_per_nx_ma", "npn_share", "chain_peak_ma", "vcb_peak_v",
               "vce_peak_v", "takeover_found"],
    "npn_pd": ["nx_total", "chain", "c_added_ff", "g_added_ms", "c_total_ff", "g_total_ms",
               "pad_pd_267_v", "ic_peak_per_nx_ma", "npn_share", "chain_peak_ma", "vcb_peak_v",
               "vce_peak_v", "takeover_found"],
}
TAKEOVER = ["takeover_v", "takeover_vcb_v", "takeover_ic_ma"]
# the sweep's parameters of each bench, in table order
PARAMETERS = {"pair": ["n_t", "n_b"], "npn_ps": ["npn_m", "chain", "rb_sq"],
              "npn_pd": ["npn_m", "chain", "rb_sq"]}
# the IP's present pair, against which a pad capacitance is counted as added
TODAY = (5, 2)

FIGURE = re.compile(r"^(\w+) = (.*)$")
# ngspice's and the decks' own words for a run that did not finish
ABORT = re.compile(r"timestep too small|aborted|\berror\b|transient stopped at|no such vector|"
                   r"simulation interrupted|stepping failed", re.I)
# Newton's trial points can meet these on the way to an operating point that then converges, so
# they void a run only together with an abort.
WARNING = re.compile(r"received nan|singular matrix", re.I)
NUMBER = re.compile(r"^\d+(\.\d+)?$")


class Failure(Exception):
    pass


def corners_of(config):
    with open(config, "rb") as f:
        corners = [c["name"] for c in tomllib.load(f).get("corner", [])]
    if not corners:
        raise Failure(f"{config}: no [[corner]] blocks")
    return corners


def split_name(name, corners):
    """A run folder is named CORNER_PARAM_VALUE_..., and names and corners may hold underscores."""
    corner = max((c for c in corners if name == c or name.startswith(c + "_")), key=len, default=None)
    if corner is None:
        raise Failure(f"run folder {name}: no corner of the configuration")
    tokens = name[len(corner) + 1:].split("_") if name != corner else []
    params, words = {}, []
    for token in tokens:
        if NUMBER.match(token):
            if not words:
                raise Failure(f"run folder {name}: a value with no parameter name")
            params["_".join(words)] = float(token)
            words = []
        else:
            words.append(token)
    if words:
        raise Failure(f"run folder {name}: parameter {'_'.join(words)} has no value")
    return corner, params


def read_log(path, bench):
    """Return (figures, warning) for a completed run, or (None, message) for an aborted one."""
    if not path.exists():
        return None, "no run.log"
    figures, message, warning = {}, None, None
    for line in path.read_text(errors="replace").splitlines():
        line = line.strip()
        if message is None and ABORT.search(line):
            message = line
        if warning is None and WARNING.search(line):
            warning = line
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            value = float(m.group(2))
        except ValueError:
            raise Failure(f"{path}: unparsed figure line '{line}'")
        if not math.isfinite(value):
            raise Failure(f"{path}: {m.group(1)} is {m.group(2)}")
        if m.group(1) in figures:
            raise Failure(f"{path}: {m.group(1)} printed twice")
        figures[m.group(1)] = value
    if message is not None:
        return None, message + (f" (after: {warning})" if warning else "")
    expected = list(FIGURES[bench])
    if figures.get("takeover_found", 0) > 0.5:
        expected += TAKEOVER
    missing = [name for name in expected if name not in figures]
    if missing:
        raise Failure(f"{path}: missing figures {', '.join(missing)}")
    return figures, warning


def read_reported(text):
    """Runs that signoff itself reported as failed, and every run it printed."""
    failed, printed = {}, set()
    line_format = re.compile(r"^(\w+) (\w+)((?: \w+=[-+\d.eE]+)*): (.*)$")
    figure = re.compile(r"\w+=[-+\d.eE]+")
    for line in text.read_text().splitlines():
        m = line_format.match(line)
        if not m:
            continue
        params = tuple(sorted((k, float(v)) for k, v in (kv.split("=") for kv in m.group(3).split())))
        printed.add((m.group(1), m.group(2), params))
        if not all(figure.fullmatch(item) for item in m.group(4).split(", ")):
            failed[(m.group(1), m.group(2), params)] = m.group(4)
    return failed, printed


def collect(config, out):
    corners = corners_of(config)
    runs = {}
    for group in sorted(p for p in Path(out).iterdir() if p.is_dir()):
        spec = group / "spec"
        if not spec.is_dir():
            raise Failure(f"{group}: no spec folder, so signoff did not run there")
        text = Path(out) / f"{group.name}.txt"
        reported, printed = read_reported(text) if text.exists() else ({}, set())
        for bench_dir in sorted(p for p in spec.iterdir() if p.is_dir()):
            bench = bench_dir.name
            if bench not in FIGURES:
                raise Failure(f"{bench_dir}: bench {bench} is not one of {', '.join(FIGURES)}")
            for run in sorted(p for p in bench_dir.iterdir() if p.is_dir()):
                corner, params = split_name(run.name, corners)
                if sorted(params) != sorted(PARAMETERS[bench]):
                    raise Failure(f"{run}: parameters {sorted(params)}, expected {PARAMETERS[bench]}")
                figures, message = read_log(run / "run.log", bench)
                key = (bench, corner, tuple(sorted(params.items())))
                if figures is not None and key in reported:
                    figures, message = None, reported[key]
                if text.exists() and figures is not None and key not in printed:
                    raise Failure(f"{run}: a run that {text} does not list")
                point = tuple(params[name] for name in PARAMETERS[bench])
                runs[(bench, point, corner)] = (figures, message)
    if not runs:
        raise Failure(f"{out}: no runs")

    # every point at every corner
    for bench in {b for b, _, _ in runs}:
        for point in {p for b, p, _ in runs if b == bench}:
            for corner in corners:
                if (bench, point, corner) not in runs:
                    raise Failure(f"{bench} {point}: no run at {corner}")
    return corners, runs


def fmt(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 10 ** digits else f"{value:.0f}"


def label(bench, point):
    if bench == "pair":
        return f"D_T {point[0]:.0f}, D_B {point[1]:.0f}"
    return f"npn {point[0]:.0f} x Nx 10, chain {point[1]:.0f}, rb {point[2]:.0f} sq"


class Table:
    def __init__(self, header):
        self.width = len(header)
        self.lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]

    def row(self, cells):
        self.lines.append("| " + " | ".join(cells + [""] * (self.width - len(cells))) + " |")

    def text(self):
        return "\n".join(self.lines) + "\n"


def takeover(f, name):
    return fmt(f[name]) if f["takeover_found"] > 0.5 else "none"


def summarise(config, out):
    corners, runs = collect(config, out)
    aborted = [(b, p, c, m) for (b, p, c), (f, m) in runs.items() if f is None]
    warned = sum(1 for f, m in runs.values() if f is not None and m)
    points = {b: sorted({p for bb, p, _ in runs if bb == b}) for b in FIGURES}
    if not points["pair"]:
        raise Failure("no pair runs, so no reference for the added admittance")

    # today's pair at each corner, the reference for every added C and G
    reference = next((p for p in points["pair"] if (int(p[0]), int(p[1])) == TODAY), None)
    if reference is None:
        raise Failure(f"the pair sweep leaves out today's D_T {TODAY[0]}, D_B {TODAY[1]}")
    today = {}
    for corner in corners:
        f, message = runs[("pair", reference, corner)]
        if f is None:
            raise Failure(f"today's pair aborted at {corner} ({message}), so nothing can be counted as added")
        today[corner] = (f["c_ff"], f["g_ms"])

    def derived(f, corner):
        total = f["c_ff"] if "c_ff" in f else f["c_total_ff"]
        conductance = f["g_ms"] if "g_ms" in f else f["g_total_ms"]
        return dict(f, c_over=total - today[corner][0], g_over=conductance - today[corner][1])

    def worst_of(done, name):
        return max(done[c][name] for c in done)

    full, short, curve = [], [], []

    # candidate 1
    names = ["c_ff", "c_over", "g_over"] + [f"pad_{m}_267_v" for m in ("ps", "ns", "pd", "nd")] \
        + ["pad_vss_pd_267_v", "pad_vss_nd_267_v", "rail_ps_267_v"] + [f"pad_{m}_130_v" for m in ("ps", "ns", "pd", "nd")]
    columns = ["C fF", "C over today fF", "G over today mS", "PS", "NS", "PD", "ND", "PD to vss", "ND to vss",
               "PS rail", "PS 1.3 A", "NS 1.3 A", "PD 1.3 A", "ND 1.3 A"]
    every = Table(["D_T", "D_B", "corner"] + columns)
    worst_table = Table(["D_T", "D_B"] + columns)
    for point in points["pair"]:
        cells = [f"{point[0]:.0f}", f"{point[1]:.0f}"]
        done = {}
        for corner in corners:
            f, message = runs[("pair", point, corner)]
            if f is None:
                every.row(cells + [corner, "aborted: " + message])
                continue
            done[corner] = derived(f, corner)
            every.row(cells + [corner] + [fmt(done[corner][n]) for n in names])
        if len(done) < len(corners):
            worst_table.row(cells + ["aborted at " + ", ".join(c for c in corners if c not in done)])
            curve.append(("pair", point, None))
            continue
        worst_table.row(cells + [fmt(worst_of(done, n)) for n in names])
        values = {m: worst_of(done, f"pad_{m}_267_v") for m in ("ps", "ns", "pd", "nd")}
        values.update(c=worst_of(done, "c_ff"), c_over=worst_of(done, "c_over"), g_over=worst_of(done, "g_over"))
        curve.append(("pair", point, values))
    full += ["## Candidate 1, the double diode scaled, every corner\n",
             "Pad peaks in V at 2.67 A unless marked 1.3 A.\n", every.text()]
    short += ["## Candidate 1, worst corner\n", "Pad peaks in V at 2.67 A unless marked 1.3 A.\n", worst_table.text()]

    # candidate 2
    columns = ["path C fF", "path G mS", "pad C fF", "V pad", "ic/Nx mA", "npn share", "chain mA", "VCB V", "VCE V",
               "take-over V", "VCB at take-over V"]
    figures = ["c_added_ff", "g_added_ms", "c_total_ff", None, "ic_peak_per_nx_ma", "npn_share", "chain_peak_ma",
               "vcb_peak_v", "vce_peak_v"]
    every = Table(["npn", "chain", "rb sq", "mode", "corner"] + columns)
    worst_table = Table(["npn", "chain", "rb sq", "mode"] + columns)
    for point in sorted(set(points["npn_ps"]) | set(points["npn_pd"])):
        cells = [f"{point[0]:.0f}", f"{point[1]:.0f}", f"{point[2]:.0f}"]
        entry = {}
        for bench, mode in (("npn_ps", "ps"), ("npn_pd", "pd")):
            if point not in points[bench]:
                raise Failure(f"{label(bench, point)}: no {bench} run")
            names = [n or f"pad_{mode}_267_v" for n in figures]
            done = {}
            for corner in corners:
                f, message = runs[(bench, point, corner)]
                if f is None:
                    every.row(cells + [mode.upper(), corner, "aborted: " + message])
                    continue
                done[corner] = derived(f, corner)
                every.row(cells + [mode.upper(), corner] + [fmt(f[n]) for n in names]
                          + [takeover(f, "takeover_v"), takeover(f, "takeover_vcb_v")])
            if len(done) < len(corners):
                worst_table.row(cells + [mode.upper(), "aborted at " + ", ".join(c for c in corners if c not in done)])
                entry = None
                continue
            missed = [c for c in corners if done[c]["takeover_found"] < 0.5]
            if missed:
                take = take_vcb = "none at " + ", ".join(missed)
            else:
                take, take_vcb = fmt(worst_of(done, "takeover_v")), fmt(worst_of(done, "takeover_vcb_v"))
            worst_table.row(cells + [mode.upper()] + [fmt(worst_of(done, n)) for n in names] + [take, take_vcb])
            if entry is not None:
                entry[mode] = done
        if entry is None:
            curve.append(("npn", point, None))
            continue
        both = list(entry.values())
        curve.append(("npn", point, dict(
            ps=worst_of(entry["ps"], "pad_ps_267_v"), pd=worst_of(entry["pd"], "pad_pd_267_v"),
            c=max(worst_of(d, "c_total_ff") for d in both), c_over=max(worst_of(d, "c_over") for d in both),
            g_over=max(worst_of(d, "g_over") for d in both), c_path=max(worst_of(d, "c_added_ff") for d in both),
            g_path=max(worst_of(d, "g_added_ms") for d in both))))
    full += ["## Candidate 2, the diode-triggered npn beside D_T 5, D_B 3, every corner\n", every.text()]
    short += ["## Candidate 2, worst corner\n", worst_table.text()]

    # volts against admittance
    table = Table(["point", "PS V", "NS V", "PD V", "ND V", "pad C fF", "C over today fF",
                   "G over today mS", "path C fF", "path G mS"])
    for bench, point, values in curve:
        if values is None:
            table.row([label(bench, point), "aborted"])
            continue
        table.row([label(bench, point)] + [fmt(values[m]) if m in values else "not run" for m in ("ps", "ns", "pd", "nd")]
                  + [fmt(values["c"]), fmt(values["c_over"]), fmt(values["g_over"]),
                   fmt(values["c_path"]) if "c_path" in values else "no path",
                   fmt(values["g_path"]) if "g_path" in values else "no path"])
    curve_text = ["## Volts at 2.67 A against the added admittance at 5.8 GHz, worst corner\n", table.text()]

    counts = (f"{len(runs)} runs, {len(aborted)} aborted; {warned} completed runs logged a NaN in the "
              "self-heating or a singular matrix on the way to a converged operating point\n")
    failures = [f"{label(b, p)} {b} at {c}: {m}" for b, p, c, m in sorted(aborted)]
    return [counts] + full + curve_text, [counts] + short + curve_text, curve, failures


def plot(curve, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    fig, (left, right) = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    pair = [(p, v) for b, p, v in curve if b == "pair" and v is not None]
    npn = [(p, v) for b, p, v in curve if b == "npn" and v is not None]
    lost = len([p for b, p, v in curve if b == "npn" and v is None])
    tried = len([p for b, p, v in curve if b == "npn"])

    # NS follows D_B, PS follows D_T and the clamp
    for n_b in sorted({p[1] for p, v in pair}):
        rows = sorted(((p, v) for p, v in pair if p[1] == n_b), key=lambda r: r[1]["c_over"])
        line, = left.plot([v["c_over"] for p, v in rows], [v["ns"] for p, v in rows], "o-", label=f"NS, D_B {n_b:.0f}")
        left.plot([v["c_over"] for p, v in rows], [v["nd"] for p, v in rows], "s--", color=line.get_color(),
                  markersize=3, linewidth=0.8, label=f"ND, D_B {n_b:.0f}")
    for n_t in sorted({p[0] for p, v in pair}):
        rows = sorted(((p, v) for p, v in pair if p[0] == n_t), key=lambda r: r[1]["c_over"])
        right.plot([v["c_over"] for p, v in rows], [v["ps"] for p, v in rows], "o-", label=f"PS, D_T {n_t:.0f}")
    if npn:
        right.plot([v["c_over"] for p, v in npn], [v["ps"] for p, v in npn], "k^",
                   label="PS, npn beside D_T 5, D_B 3")
    left.set_title("negative pulses (D_T 4 to 7 along each line)", fontsize=9)
    right.set_title("positive pulses" + (f" ({lost} of {tried} npn points aborted, not shown)" if lost else ""), fontsize=9)
    for axis in (left, right):
        axis.axhline(4.0, color="grey", linestyle=":", linewidth=0.8)
        axis.set_xlabel("pad C over D_T 5, D_B 2 at 5.8 GHz (fF)")
        axis.grid(True, linewidth=0.3)
        axis.legend(fontsize=6, ncol=2)
    left.set_ylabel("pad peak at 2.67 A, worst corner (V)")
    fig.tight_layout()
    # a 32-colour palette keeps the committed picture under 40 kB
    import io
    from PIL import Image
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=90)
    image = Image.open(buffer).convert("RGB").quantize(colors=32, method=Image.Quantize.MEDIANCUT)
    image.save(path, format="PNG", optimize=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("config")
    parser.add_argument("out")
    parser.add_argument("--plot", help="PNG of pad volts at 2.67 A against added C")
    args = parser.parse_args(argv)
    try:
        full, short, curve, failures = summarise(args.config, args.out)
    except Failure as error:
        print(f"candidates: {error}", file=sys.stderr)
        return 2
    (Path(args.out) / "table.md").write_text("\n".join(full))
    print("\n".join(short))
    if args.plot:
        plot(curve, args.plot)
    for failure in failures:
        print(f"aborted: {failure}", file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
