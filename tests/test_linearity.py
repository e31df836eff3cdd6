"""Two-tone and compression figures on synthetic waveforms of a known cubic amplifier."""

import math
import os
import subprocess
import sys

import numpy as np
import pytest

from matchguard import linearity as lin
from matchguard.linearity import LinearityError, Waveform

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STEP = 4e-12


def emf_amplitude(dbm):
    return np.sqrt(8 * lin.R0 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


def cubic(emf, g1, g3):
    """A matched input (half the EMF at the device) and a memoryless cubic: transducer gain g1^2."""
    v = emf / 2
    return g1 * v + g3 * v ** 3


def cubic_iip3_dbm(g1, g3):
    """IIP3 of the cubic: device amplitude^2 = 4 g1 / (3 |g3|), EMF twice that."""
    device = math.sqrt(4 * g1 / (3 * abs(g3)))
    return 10 * math.log10((2 * device) ** 2 / (8 * lin.R0) / 1e-3)


def two_tone_run(g1=5.0, g3=-50.0, levels=(-38.0, -33.0), windows=lin.TWO_TONE_WINDOWS, noise=0.0):
    start, stop = windows[0][0], windows[-1][1]
    t = start + STEP * np.arange(round((stop - start) / STEP) + 1)
    a = np.where(t < windows[1][0] - 100e-9, emf_amplitude(levels[0]), emf_amplitude(levels[1]))
    emf = a * sum(np.sin(2 * np.pi * f * (t - 3e-6)) for f in lin.TONES)
    out = cubic(emf, g1, g3) + noise * np.random.default_rng(1).standard_normal(t.size)
    return Waveform(t, out, emf)


def test_two_tone_cubic():
    g1, g3 = 5.0, -50.0
    got = lin.figures_two_tone(two_tone_run(g1, g3))
    assert got["pin_dbm"] == pytest.approx(-38, abs=1e-6)
    assert got["gain_db"] == pytest.approx(20 * math.log10(g1), abs=0.01)
    assert got["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(g1, g3), abs=0.01)
    assert got["iip3_lower_dbm"] == pytest.approx(got["iip3_upper_dbm"], abs=1e-6)
    assert got["iip3_high_dbm"] == pytest.approx(cubic_iip3_dbm(g1, g3), abs=0.02)
    assert got["im3_slope"] == pytest.approx(3.0, abs=0.01)


def test_iip3_scales_with_g3():
    """A third-order term 10 times stronger lowers IIP3 by 10 dB."""
    weak = lin.figures_two_tone(two_tone_run(g3=-5.0))["iip3_dbm"]
    strong = lin.figures_two_tone(two_tone_run(g3=-50.0))["iip3_dbm"]
    assert weak - strong == pytest.approx(10.0, abs=0.02)


def test_expansive_cubic():
    """The sign of g3 does not change IIP3."""
    got = lin.figures_two_tone(two_tone_run(g3=+50.0))
    assert got["iip3_dbm"] == pytest.approx(cubic_iip3_dbm(5.0, 50.0), abs=0.01)


def test_known_products():
    """Tones and products written by hand, with unequal IM3 sides."""
    start, stop = lin.TWO_TONE_WINDOWS[0]
    t = start + STEP * np.arange(round((stop - start) / STEP) + 1)
    f1, f2 = lin.TONES
    emf = emf_amplitude(-40) * (np.cos(2 * np.pi * f1 * t) + np.cos(2 * np.pi * f2 * t))
    out = (0.1 * (np.cos(2 * np.pi * f1 * t) + np.sin(2 * np.pi * f2 * t))
           + 1e-4 * np.cos(2 * np.pi * (2 * f1 - f2) * t) + 1e-5 * np.cos(2 * np.pi * (2 * f2 - f1) * t))
    tone = lin.two_tone(Waveform(t, out, emf), start, stop)
    assert tone.pin_dbm == pytest.approx(-40, abs=1e-9)
    assert tone.fund_dbm == pytest.approx(10 * math.log10(0.01 / 100 / 1e-3), abs=1e-9)
    assert tone.im3_dbm[0] - tone.im3_dbm[1] == pytest.approx(20, abs=1e-6)
    assert lin.iip3_dbm(tone, 0) == pytest.approx(-40 + 60 / 2, abs=1e-6)
    assert lin.iip3_dbm(tone, 1) == pytest.approx(-40 + 80 / 2, abs=1e-6)


def test_floor_refused():
    """Noise as strong as the IM3 products leaves nothing to measure."""
    with pytest.raises(LinearityError, match="numerical floor"):
        lin.figures_two_tone(two_tone_run(noise=1e-4))


def test_uneven_grid_refused():
    w = two_tone_run()
    w.time[1000] += 0.5 * STEP
    with pytest.raises(LinearityError, match="uniform grid"):
        lin.figures_two_tone(w)


def test_short_run_refused():
    w = two_tone_run()
    keep = w.time < 4.0e-6
    with pytest.raises(LinearityError, match="window needs"):
        lin.figures_two_tone(Waveform(w.time[keep], w.out[keep], w.emf[keep]))


def staircase(g1, g3):
    stop = lin.STAIR_START + lin.STAIR_LEVELS * lin.STAIR_DWELL
    t = lin.STAIR_START + STEP * np.arange(round((stop - lin.STAIR_START) / STEP) + 1)
    level = np.minimum(np.floor((t - lin.STAIR_START) / lin.STAIR_DWELL + 1e-9), lin.STAIR_LEVELS - 1)
    emf = emf_amplitude(-30 + level) * np.sin(2 * np.pi * lin.TONE * (t - lin.STAIR_START))
    return Waveform(t, cubic(emf, g1, g3), emf)


def cubic_p1db_dbm(g1, g3):
    """Single tone: gain g1 (1 + (3/4) (g3/g1) a^2); 1 dB below its value at -30 dBm."""
    c = 0.75 * g3 / g1
    a0 = emf_amplitude(-30) / 2
    target = (1 + c * a0 ** 2) * 10 ** (-1 / 20)
    a = math.sqrt((target - 1) / c)
    return 10 * math.log10((2 * a) ** 2 / (8 * lin.R0) / 1e-3)


def test_compression_cubic():
    g1, g3 = 5.0, -120.0
    pin, gain = lin.gain_steps(staircase(g1, g3))
    assert pin == pytest.approx(-30 + np.arange(lin.STAIR_LEVELS), abs=1e-6)
    got = lin.figures_compression(staircase(g1, g3))
    a0 = emf_amplitude(-30) / 2
    assert got["gain_db"] == pytest.approx(20 * math.log10(g1 * (1 + 0.75 * g3 / g1 * a0 ** 2)), abs=1e-3)
    # straight lines between 1 dB steps on a curve: within 0.05 dB
    assert got["p1db_dbm"] == pytest.approx(cubic_p1db_dbm(g1, g3), abs=0.05)
    assert got["op1db_dbm"] == pytest.approx(got["p1db_dbm"] + got["gain_db"] - 1, abs=1e-9)


def test_no_compression_refused():
    with pytest.raises(LinearityError, match="falls by only"):
        lin.figures_compression(staircase(5.0, -0.1))


def test_main_reads_the_deck_file(tmp_path):
    w = two_tone_run()
    with (tmp_path / "linearity.txt").open("w") as f:
        f.write(" time                    v(rfout)                v(src)\n")
        np.savetxt(f, np.column_stack([w.time, w.out, w.emf]), fmt="%.15e")
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "matchguard.linearity", "two_tone"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr
    printed = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert float(printed["iip3_dbm"]) == pytest.approx(cubic_iip3_dbm(5.0, -50.0), abs=0.01)


def test_main_without_file(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    done = subprocess.run([sys.executable, "-m", "matchguard.linearity", "compression"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 1
    assert "not written" in done.stderr
    assert " = " not in done.stdout
