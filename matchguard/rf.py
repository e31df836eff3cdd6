"""Two-port figures from S-parameters: Rollett K, |delta|, dB and picks on the grid."""

from __future__ import annotations

import numpy as np

__all__ = ["RfError", "rollett", "db", "index_at", "value_at", "band_mask",
           "worst_min", "worst_max", "k_min", "delta_max", "s11_max_db", "FTOL_HZ"]

FTOL_HZ = 1e3  # a grid point within 1 kHz is the frequency asked for


class RfError(ValueError):
    """A figure cannot be taken from the data given (frequency off grid, empty band, NaN)."""


def _two_port(s: np.ndarray) -> np.ndarray:
    s = np.asarray(s)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise RfError(f"need S of shape (n, 2, 2), got {s.shape}")
    return s


def rollett(s: np.ndarray) -> tuple[np.ndarray, np.ndarray]:
    """Return (K, |delta|) for each frequency of a 2-port S array (n, 2, 2).

        K = (1 - |S11|^2 - |S22|^2 + |delta|^2) / (2 |S12 S21|),  delta = S11 S22 - S12 S21

    A unilateral point (S12 S21 = 0) has K = +inf.
    """
    s = _two_port(s)
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    num = 1.0 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + np.abs(delta) ** 2
    den = 2.0 * np.abs(s12 * s21)
    k = np.full(num.shape, np.inf)
    np.divide(num, den, out=k, where=den != 0)
    return k, np.abs(delta)


def db(x) -> np.ndarray:
    """20 log10 |x|; an exact zero gives -inf."""
    with np.errstate(divide="ignore"):
        return 20.0 * np.log10(np.abs(np.asarray(x)))


def index_at(f: np.ndarray, f0: float, tol: float = FTOL_HZ) -> int:
    """Index of the grid point within tol of f0; fails if there is none (no interpolation)."""
    f = np.asarray(f, dtype=float)
    if f.size == 0:
        raise RfError("empty frequency grid")
    i = int(np.argmin(np.abs(f - f0)))
    if abs(f[i] - f0) > tol:
        raise RfError(f"{f0 / 1e9:.6g} GHz is not on the grid (nearest {f[i] / 1e9:.9g} GHz)")
    return i


def value_at(f: np.ndarray, y: np.ndarray, f0: float, tol: float = FTOL_HZ):
    """y at the grid point f0 (within tol)."""
    return np.asarray(y)[index_at(f, f0, tol)]


def band_mask(f: np.ndarray, fmin: float, fmax: float, require_edges: bool = False,
              tol: float = FTOL_HZ) -> np.ndarray:
    """Points with fmin - tol <= f <= fmax + tol; with require_edges both edges must be on the grid."""
    f = np.asarray(f, dtype=float)
    if fmax < fmin:
        raise RfError(f"band {fmin} to {fmax} Hz is reversed")
    if require_edges:
        index_at(f, fmin, tol)
        index_at(f, fmax, tol)
    m = (f >= fmin - tol) & (f <= fmax + tol)
    if not m.any():
        raise RfError(f"no points from {fmin / 1e9:.6g} to {fmax / 1e9:.6g} GHz")
    return m


def _pick(f, y, fmin, fmax, require_edges, largest):
    f = np.asarray(f, dtype=float)
    y = np.asarray(y, dtype=float)
    if f.shape != y.shape:
        raise RfError(f"frequency and values differ in shape: {f.shape} vs {y.shape}")
    m = np.ones(f.shape, bool) if fmin is None else band_mask(f, fmin, fmax, require_edges)
    fb, yb = f[m], y[m]
    if fb.size == 0:
        raise RfError("no points to pick from")
    if np.any(np.isnan(yb)):
        raise RfError(f"NaN in the values at {fb[np.isnan(yb)][0] / 1e9:.6g} GHz")
    i = int(np.argmax(yb) if largest else np.argmin(yb))
    return float(yb[i]), float(fb[i])


def worst_min(f, y, fmin=None, fmax=None, require_edges=False) -> tuple[float, float]:
    """(smallest y, its frequency) over [fmin, fmax] (or all points)."""
    return _pick(f, y, fmin, fmax, require_edges, largest=False)


def worst_max(f, y, fmin=None, fmax=None, require_edges=False) -> tuple[float, float]:
    """(largest y, its frequency) over [fmin, fmax] (or all points)."""
    return _pick(f, y, fmin, fmax, require_edges, largest=True)


def k_min(f, s, fmin=None, fmax=None, require_edges=False) -> tuple[float, float]:
    """Smallest Rollett K and the frequency where it is least."""
    return worst_min(f, rollett(s)[0], fmin, fmax, require_edges)


def delta_max(f, s, fmin=None, fmax=None, require_edges=False) -> tuple[float, float]:
    """Largest |delta| and its frequency."""
    return worst_max(f, rollett(s)[1], fmin, fmax, require_edges)


def s11_max_db(f, s, fmin, fmax, require_edges=True) -> tuple[float, float]:
    """Largest |S11| in dB over [fmin, fmax] and its frequency; both edges must be grid points."""
    s = np.asarray(s)
    return worst_max(f, db(s[:, 0, 0]), fmin, fmax, require_edges)
