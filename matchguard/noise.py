"""Noise figure from ngspice .noise output (inoise_spectrum, V/sqrt(Hz), referred to the source)."""

from __future__ import annotations

import numpy as np

from .rf import RfError, index_at
from .touchstone import TouchstoneError, read_columns

__all__ = ["K_BOLTZMANN", "T0", "NoiseError", "nf_db", "nf_db_quiet_source", "read_noise", "nf_db_at"]

K_BOLTZMANN = 1.380649e-23  # J/K, exact (SI 2019)
T0 = 290.0                  # K, the standard noise temperature


class NoiseError(ValueError):
    """The noise data cannot give a noise figure."""


def _check(inoise, rs):
    v = np.asarray(inoise, dtype=float)
    if rs <= 0:
        raise NoiseError(f"source resistance must be positive, got {rs}")
    if np.any(~np.isfinite(v)) or np.any(v <= 0):
        raise NoiseError("input-referred noise must be finite and positive")
    return v


def nf_db(inoise, rs: float = 50.0):
    """NF in dB from inoise_spectrum (V/sqrt(Hz)) with the source resistor noisy at 290 K.

    inoise then holds the source's own noise and all the amplifier adds, with a noiseless load:

        F = inoise^2 / (4 k T0 Rs)
    """
    v = _check(inoise, rs)
    return 10.0 * np.log10(v * v / (4.0 * K_BOLTZMANN * T0 * rs))


def nf_db_quiet_source(inoise, rs: float = 50.0):
    """NF in dB from inoise_spectrum (V/sqrt(Hz)) with the source resistor noiseless (noisy=0).

    inoise is then the amplifier's part alone, whatever temperature ngspice gives the source:

        F = 1 + inoise^2 / (4 k T0 Rs)
    """
    v = _check(inoise, rs)
    return 10.0 * np.log10(1.0 + v * v / (4.0 * K_BOLTZMANN * T0 * rs))


def read_noise(path) -> tuple[np.ndarray, np.ndarray]:
    """Read ``wrdata FILE inoise_spectrum``: columns freq (Hz) and value (V/sqrt(Hz))."""
    data, _ = read_columns(path, ncols=2)
    f, v = data[:, 0], data[:, 1]
    if np.any(np.diff(f) <= 0):
        raise TouchstoneError(f"{path}: frequencies do not increase")
    return f, v


def nf_db_at(path, f0: float = 5.8e9, rs: float = 50.0, quiet_source: bool = False) -> float:
    """NF in dB at the grid point f0 (within 1 kHz) of a wrdata noise file."""
    f, v = read_noise(path)
    try:
        i = index_at(f, f0)
    except RfError as exc:
        raise NoiseError(f"{path}: {exc}") from None
    fn = nf_db_quiet_source if quiet_source else nf_db
    return float(fn(v[i], rs))
