"""Extraction of the drawn core into build/extract/core.spice, the netlist signoff simulates."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
from pexmerge import merge, schematic_ports  # noqa: E402

GDS = ROOT / "build/gds/core.gds"
STRAPS = ROOT / "build/gds/core_straps.gds"
INPUTS = ROOT / "build/gds/core_input.gds"
SCHEMATIC = ROOT / "circuit/core.sp"
OUT = ROOT / "build/extract"


def kpex(exe, gds, cell, out_dir, extra):
    if out_dir.exists():
        shutil.rmtree(out_dir)
    cmd = [exe, "extract", "--pdk", "ihp-sg13g2", "--gds", str(gds), "--cell", cell, "--2.5D",
           "--threads", "1", "--out-dir", str(out_dir)] + extra
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), PDK="ihp-sg13g2")
    log = out_dir.with_suffix(".log")
    out_dir.parent.mkdir(parents=True, exist_ok=True)
    with log.open("w") as handle:
        done = subprocess.run(cmd, stdout=handle, stderr=subprocess.STDOUT, env=env, cwd=ROOT)
    netlist = out_dir / f"{cell}__{cell}" / f"{cell}_k25d_pex_netlist.spice"
    if done.returncode != 0 or not netlist.exists():
        sys.exit(f"extract: kpex failed on {gds.name} (exit {done.returncode}); see {log}")
    return netlist


def kpex_exe():
    """kpex from --kpex PATH, else $KPEX, else .venv-pex/bin/kpex."""
    exe = (sys.argv[sys.argv.index("--kpex") + 1] if "--kpex" in sys.argv
           else os.environ.get("KPEX", str(ROOT / ".venv-pex/bin/kpex")))
    if not Path(exe).exists() and not shutil.which(exe):
        sys.exit(f"extract: no kpex at {exe}; .ci/run makes .venv-pex")
    return exe


def main():
    for path in (GDS, STRAPS, INPUTS):
        if not path.exists():
            sys.exit(f"extract: {path} is missing; run make layout")
    exe = kpex_exe()
    # kpex's RC mode does not finish on the clamp's 480 fingers, so the capacitance of the whole
    # cell and the resistance of two views (the esd straps, the input pair) are extracted apart
    # and merged
    caps = kpex(exe, GDS, "core", OUT / "c", ["--schematic", str(SCHEMATIC), "--blackbox", "True"])
    straps = kpex(exe, STRAPS, "core_straps", OUT / "r", ["--mode", "R"])
    inputs = kpex(exe, INPUTS, "core_input", OUT / "i", ["--mode", "R"])
    text = merge(caps.read_text(), straps.read_text(), schematic_ports(SCHEMATIC, "core"), inputs.read_text())
    (OUT / "core.spice").write_text(text)
    print(f"extract: wrote {OUT / 'core.spice'}")


if __name__ == "__main__":
    main()
