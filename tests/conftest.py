"""Shared helpers for the matchguard tests."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))


@pytest.fixture
def ngspice(tmp_path):
    """Run a deck (text) with ngspice in tmp_path; return tmp_path.  Fails, not skips, without ngspice."""
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the tests that run it cannot run, so they fail")

    def run(deck: str, name: str = "deck.sp") -> Path:
        (tmp_path / name).write_text(deck)
        r = subprocess.run([exe, "-b", name], cwd=tmp_path, capture_output=True, text=True,
                           timeout=120)
        if r.returncode != 0:
            pytest.fail(f"ngspice failed ({r.returncode}):\n{r.stdout[-2000:]}\n{r.stderr[-2000:]}")
        return tmp_path

    return run


SP_FILES = ("sp_dec", "sp_fine", "sp_band")


def sp_case(name, folder):
    """Copy tests/cases/NAME.sp_dec.s2p etc. into folder under the names the sp post reads."""
    import shutil
    for n in SP_FILES:
        shutil.copy(CASES / f"{name}.{n}.s2p", Path(folder) / f"{n}.s2p")
    return Path(folder)


def run_post(kind, signoff_dir):
    """python -m matchguard.post KIND from the project root, as signoff runs it."""
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if signoff_dir is not None:
        env["SIGNOFF_DIR"] = str(signoff_dir)
    return subprocess.run([sys.executable, "-m", "matchguard.post", kind], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


# known two-ports from scikit-rf, the reference

def _freq():
    import skrf as rf
    return rf.Frequency(1.0, 10.0, 19, "GHz")


def attenuator(loss_db):
    """A matched attenuator: S11 = S22 = 0, S21 = S12 = 10^(-loss/20)."""
    import numpy as np
    import skrf as rf
    fr = _freq()
    a = 10 ** (-loss_db / 20)
    s = np.zeros((len(fr), 2, 2), complex)
    s[:, 0, 1] = s[:, 1, 0] = a
    return rf.Network(frequency=fr, s=s, z0=50, name=f"atten{loss_db:g}dB")


def lossy_line():
    """A 70 ohm line, 0.8 dB/cm-ish loss, 3 cm, between 50 ohm ports (mismatched, so S11 != 0)."""
    import numpy as np
    import skrf as rf
    fr = _freq()
    beta = 2 * np.pi * fr.f / 1.5e8
    alpha = 0.1 * np.sqrt(fr.f / 1e9)
    med = rf.media.DefinedGammaZ0(fr, z0_port=50, z0=70, gamma=alpha + 1j * beta)
    n = med.line(0.03, unit="m")
    n.name = "lossy_line"
    return n


def unilateral_amp():
    """S12 = 0: K is infinite, |delta| = |S11 S22|."""
    import numpy as np
    import skrf as rf
    fr = _freq()
    w = 2 * np.pi * fr.f
    s = np.zeros((len(fr), 2, 2), complex)
    s[:, 0, 0] = 0.3 * np.exp(-1j * w * 20e-12)
    s[:, 1, 0] = 3.5 * np.exp(-1j * w * 60e-12)
    s[:, 1, 1] = 0.45 * np.exp(1j * (0.5 - w * 10e-12))
    return rf.Network(frequency=fr, s=s, z0=50, name="unilateral_amp")


def feedback_amp():
    """A non-reciprocal amplifier with some reverse transfer: S21 != S12, S11 != S22, K finite."""
    import numpy as np
    import skrf as rf
    fr = _freq()
    w = 2 * np.pi * fr.f
    s = np.zeros((len(fr), 2, 2), complex)
    s[:, 0, 0] = 0.6 * np.exp(-1j * w * 30e-12)
    s[:, 0, 1] = 0.08 * np.exp(1j * (1.0 - w * 20e-12))
    s[:, 1, 0] = 4.0 * np.exp(1j * (2.5 - w * 50e-12))
    s[:, 1, 1] = 0.35 * np.exp(-1j * w * 15e-12)
    return rf.Network(frequency=fr, s=s, z0=50, name="feedback_amp")


def built_two_ports():
    return [attenuator(3), attenuator(10), lossy_line(), unilateral_amp(), feedback_amp()]


def shipped_two_ports():
    """scikit-rf's own example networks, loaded from the installed package (not copied)."""
    import skrf as rf
    return [rf.data.ring_slot, rf.data.line, rf.data.ntwk1, rf.data.wr2p2_line]


def write_ts(net, folder, form="ri", name=None):
    """Write net with scikit-rf as Touchstone v1 in the given form; return the path."""
    from pathlib import Path
    import numpy as np
    name = name or (net.name or "net").replace(" ", "_")
    path = Path(folder) / f"{name}_{form}.s{net.nports}p"
    with np.errstate(divide="ignore"):  # a zero magnitude is written as -inf dB
        path.write_text(net.write_touchstone(return_string=True, form=form))
    return path
