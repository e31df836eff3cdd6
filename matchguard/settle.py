"""Start-up settle time of a bias current, from a transient that starts the supply ramp at t = 0."""

from __future__ import annotations

import numpy as np

from .touchstone import read_columns

__all__ = ["SettleError", "MIN_RUN_S", "WINDOW_S", "BAND", "final_value", "settle_time", "settle_us"]

MIN_RUN_S = 10e-6  # shortest run that gives a figure
WINDOW_S = 1e-6    # final value: mean over the last 1 us
BAND = 0.01        # +/-1% of the final value
_T_EPS = 1e-15     # s; time stamps closer than this count as equal


class SettleError(ValueError):
    """The waveform cannot give a settle time (short run, bad time axis, zero final value)."""


def _check_wave(t, y):
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if t.ndim != 1 or t.shape != y.shape or t.size < 2:
        raise SettleError("need matching time and value columns with at least two samples")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(y))):
        raise SettleError("non-finite sample in the waveform")
    if abs(t[0]) > _T_EPS:
        raise SettleError(f"the run starts at {t[0]:.6g} s, not at the ramp's start t = 0")
    if np.any(np.diff(t) < 0):
        raise SettleError("time goes backwards")
    if t[-1] < MIN_RUN_S - _T_EPS:
        raise SettleError(f"the run ended at {t[-1] * 1e6:.6g} us, short of {MIN_RUN_S * 1e6:.0f} us")
    return t, y


def final_value(t, y) -> float:
    """Time-weighted mean of y over the last WINDOW_S of the run.

    ngspice's steps are uneven, so a plain mean of the samples would lean on the busy stretches.
    """
    t, y = _check_wave(t, y)
    t1 = t[-1]
    t0 = t1 - WINDOW_S
    inside = t > t0
    tw = np.concatenate(([t0], t[inside]))
    yw = np.concatenate(([np.interp(t0, t, y)], y[inside]))
    return float(np.trapezoid(yw, tw) / WINDOW_S)


def settle_time(t, y, band: float = BAND) -> float:
    """Last time (s) y is outside final*(1 +/- band); 0 if it never leaves the band.

    The crossing is placed by linear interpolation between the two samples around it.
    """
    t, y = _check_wave(t, y)
    yf = final_value(t, y)
    if yf == 0:
        raise SettleError("final value is zero: a relative band is undefined")
    tol = band * abs(yf)
    out = np.abs(y - yf) > tol
    if not out.any():
        return 0.0
    i = int(np.nonzero(out)[0][-1])
    if i == t.size - 1:
        return float(t[-1])
    # y leaves the band for the last time between samples i (out) and i+1 (in): find the edge
    edge = yf + np.sign(y[i] - yf) * tol
    dy = y[i + 1] - y[i]
    frac = 1.0 if dy == 0 else float(np.clip((edge - y[i]) / dy, 0.0, 1.0))
    return float(t[i] + frac * (t[i + 1] - t[i]))


def settle_us(path) -> float:
    """Settle time in us from ``wrdata startup.txt <current>`` (columns time and value)."""
    data, _ = read_columns(path, ncols=2)
    try:
        return settle_time(data[:, 0], data[:, 1]) * 1e6
    except SettleError as exc:
        raise SettleError(f"{path}: {exc}") from None
