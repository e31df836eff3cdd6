"""The kit's PCells as gdstk cells, made by layout/kit_cells.py under a Python that has klayout."""
import json
import os
import shutil
import subprocess
import sys
import tempfile

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def kit_cells(requests):
    """requests: [name, pcell, parameters]; returns the cells by name"""
    python = sys.executable
    try:
        import pya  # noqa: F401
    except ImportError:
        python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")
    work = tempfile.mkdtemp()
    try:
        with open(os.path.join(work, "requests.json"), "w") as handle:
            json.dump(requests, handle)
        gds = os.path.join(work, "kit.gds")
        # the kit's PCell library writes and deletes a module in the temporary folder as it loads,
        # under a fixed name, so two builds at once (signoff's faults) break each other: give
        # each build its own
        subprocess.run([python, os.path.join(ROOT, "layout", "kit_cells.py"), handle.name, gds], check=True,
                       env=dict(os.environ, TMPDIR=work))
        return {c.name: c for c in gdstk.read_gds(gds).cells}
    finally:
        shutil.rmtree(work)
