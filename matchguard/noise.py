"""Noise figure from ngspice .noise output (inoise_spectrum, V/sqrt(Hz), referred to the source)."""

from __future__ import annotations

import numpy as np

from .rf import RfError, index_at
from .touchstone import TouchstoneError, read_columns

__all__ = ["K_BOLTZMANN", "T0", "NoiseError", "nf_db", "nf_db_quiet_source", "read_noise", "nf_db_at",
           "refer_to_t0"]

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


def refer_to_t0(nf_db_t, rn_t, temp_k: float):
    """NF (dB) and Rn (ohm) that ngspice referred to a source at temp_k, referred to T0 instead."""
    # the excess noise is (F_T - 1) k T, so F = 1 + (F_T - 1) T / T0 and Rn scales by T / T0;
    # the optimum source reflection does not move
    if not temp_k > 0:
        raise NoiseError(f"circuit temperature must be positive, got {temp_k} K")
    f_t = 10.0 ** (np.asarray(nf_db_t, dtype=float) / 10.0)
    rn = np.asarray(rn_t, dtype=float)
    if np.any(f_t < 1.0 - 1e-9) or np.any(rn < 0):
        raise NoiseError("noise figure below 0 dB or negative noise resistance")
    scale = temp_k / T0
    return 10.0 * np.log10(1.0 + (f_t - 1.0) * scale), rn * scale
