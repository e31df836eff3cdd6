"""Readers for the S-parameter files the benches write, and a 2-port Touchstone writer.

Two formats:

* Touchstone version 1 (``.s1p``, ``.s2p``, ``.s3p``), as written by ngspice's ``wrs2p`` and by
  scikit-rf.  Option line ``# <unit> S <RI|MA|DB> R <z0>``; ``!`` starts a comment.  A 1- or
  2-port record is one line (2-port order S11 S21 S12 S22, the format's own quirk); a record of
  3 or more ports is row-major (S11 S12 S13, S21 ...), each matrix row on its own line(s) with at
  most 4 pairs a line.  A 2-port file may end with a noise block: its first line is the first
  whose frequency is not above the last S-parameter record's, and each of its lines holds
  frequency, NFmin (dB), the magnitude and angle (degrees) of the optimum source reflection and
  Rn / z0.
* ngspice ``wrdata`` of the N*N vectors S_1_1 S_1_2 ... S_N_N in row-major order: each complex
  vector is written as the three columns "freq re im"; with ``set wr_singlescale`` one frequency
  column leads instead; with ``set wr_vecnames`` a first line names the columns.

Every reader raises :class:`TouchstoneError` (a ``ValueError``) with the file name and line on
anything it cannot read in full: a missing file, no or a bad option line, a garbled number, a
record cut short, frequencies that do not increase.  Nothing is guessed or interpolated.
"""

from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

__all__ = ["TouchstoneError", "NoiseParams", "SParams", "read_touchstone", "write_s2p",
           "read_wrdata_sparams", "read_columns"]


class TouchstoneError(ValueError):
    """A measurement input file is missing, truncated, garbled or not what was expected."""


@dataclass(frozen=True)
class NoiseParams:
    """A 2-port's noise parameters at port 1: f in Hz, NFmin in dB, the optimum source
    reflection (complex, to z0) and the noise resistance Rn in ohm, all referred to 290 K."""

    f: np.ndarray
    nfmin_db: np.ndarray
    gamma_opt: np.ndarray
    rn: np.ndarray

    def nf_db(self, gamma_s: complex, z0: float) -> np.ndarray:
        """NF for a source of reflection gamma_s (to z0)."""
        fmin = 10.0 ** (self.nfmin_db / 10.0)
        d = np.abs(gamma_s - self.gamma_opt) ** 2
        f = fmin + 4.0 * self.rn / z0 * d / ((1.0 - abs(gamma_s) ** 2) * np.abs(1.0 + self.gamma_opt) ** 2)
        return 10.0 * np.log10(f)


@dataclass(frozen=True)
class SParams:
    """S-parameters on a frequency grid: f in Hz (n,), s complex (n, N, N), one real z0 in ohm,
    and a 2-port's noise parameters if its file had them."""

    f: np.ndarray
    s: np.ndarray
    z0: float
    source: str = ""
    noise: NoiseParams | None = None

    @property
    def nports(self) -> int:
        return self.s.shape[1]

    def swapped(self, p: int = 0, q: int = 1) -> "SParams":
        """The same network with ports p and q exchanged (S21 <-> S12, S11 <-> S22 for 0, 1).

        Noise parameters belong to port 1 as the network was, so they are dropped."""
        order = list(range(self.nports))
        order[p], order[q] = order[q], order[p]
        return SParams(self.f, self.s[:, order][:, :, order], self.z0, self.source)


_UNITS = {"HZ": 1.0, "KHZ": 1e3, "MHZ": 1e6, "GHZ": 1e9}
_FORMATS = ("RI", "MA", "DB")


def _open_lines(path) -> list[str]:
    p = Path(path)
    try:
        text = p.read_text(encoding="latin-1")
    except FileNotFoundError:
        raise TouchstoneError(f"{p}: no such file") from None
    except OSError as exc:
        raise TouchstoneError(f"{p}: cannot read: {exc}") from None
    return text.splitlines()


def _float(tok: str, where: str, neg_inf_ok: bool = False) -> float:
    try:
        v = float(tok)
    except ValueError:
        raise TouchstoneError(f"{where}: not a number: {tok!r}") from None
    if not math.isfinite(v) and not (neg_inf_ok and v == -math.inf):
        raise TouchstoneError(f"{where}: not a finite number: {tok!r}")
    return v


def _parse_option_line(line: str, where: str) -> tuple[float, str, float]:
    """Return (Hz per unit, format, z0) from a '#' line; unknown or repeated keywords fail."""
    toks = line[1:].split()
    unit, param, fmt, z0 = None, None, None, None
    i = 0
    while i < len(toks):
        t = toks[i].upper()
        if t in _UNITS and unit is None:
            unit = _UNITS[t]
        elif t in ("S", "Y", "Z", "G", "H") and param is None:
            param = t
        elif t in _FORMATS and fmt is None:
            fmt = t
        elif t == "R" and z0 is None:
            if i + 1 >= len(toks):
                raise TouchstoneError(f"{where}: option line has R with no reference impedance")
            z0 = _float(toks[i + 1], where)
            i += 1
        else:
            raise TouchstoneError(f"{where}: bad option line token {toks[i]!r} in {line.strip()!r}")
        i += 1
    # Touchstone v1 defaults for omitted keywords: GHz, S, MA, R 50
    param = param or "S"
    if param != "S":
        raise TouchstoneError(f"{where}: only S-parameters are read, option line gives {param}")
    z0 = 50.0 if z0 is None else z0
    if z0 <= 0:
        raise TouchstoneError(f"{where}: reference impedance must be positive, got {z0}")
    return (unit if unit is not None else 1e9), (fmt or "MA"), z0


def _to_complex(a: np.ndarray, b: np.ndarray, fmt: str) -> np.ndarray:
    if fmt == "RI":
        return a + 1j * b
    mag = a if fmt == "MA" else 10.0 ** (a / 20.0)
    return mag * np.exp(1j * np.deg2rad(b))


def _ports_from_name(path) -> int | None:
    m = re.search(r"\.s(\d+)p$", str(path), re.IGNORECASE)
    return int(m.group(1)) if m else None


def read_touchstone(path, nports: int | None = None) -> SParams:
    """Read a Touchstone v1 S-parameter file.

    The port count comes from the extension (``.s2p``) or from ``nports``; if both are given they
    must agree.
    """
    from_name = _ports_from_name(path)
    if nports is None:
        nports = from_name
    if nports is None:
        raise TouchstoneError(f"{path}: port count unknown (no .sNp extension and no nports)")
    if from_name is not None and from_name != nports:
        raise TouchstoneError(f"{path}: file name says {from_name} ports, caller says {nports}")
    if nports < 1:
        raise TouchstoneError(f"{path}: bad port count {nports}")

    lines = _open_lines(path)
    n = nports
    per_record = 1 + 2 * n * n
    # values expected on each line of one record (v1: a 1- or 2-port record is one line;
    # 3 or more ports: each matrix row on its own lines, at most 4 pairs a line)
    if n <= 2:
        layout = [per_record]
    else:
        layout = []
        for _row in range(n):
            left = n
            while left > 0:
                k = min(left, 4)
                layout.append(2 * k)
                left -= k
        layout[0] += 1

    option = None
    records: list[list[float]] = []
    noise: list[list[float]] = []
    current: list[float] = []
    line_in_record = 0
    record_start = 0
    for lineno, raw in enumerate(lines, start=1):
        where = f"{path}:{lineno}"
        body = raw.split("!", 1)[0].strip()
        if not body:
            continue
        if body.startswith("["):
            raise TouchstoneError(f"{where}: Touchstone v2 keyword {body.split()[0]!r}; only v1 is read")
        if body.startswith("#"):
            if option is None:
                option = _parse_option_line(body, where)
            elif records or current:
                raise TouchstoneError(f"{where}: second option line after data")
            else:
                raise TouchstoneError(f"{where}: second option line")
            continue
        if option is None:
            raise TouchstoneError(f"{where}: data before the option line ('# <unit> S <fmt> R <z0>')")
        # in DB format a zero magnitude is written as -inf dB (scikit-rf does): allowed there only
        vals = [_float(t, where, neg_inf_ok=option[1] == "DB" and not noise) for t in body.split()]
        if n == 2 and records and (noise or (len(vals) == 5 and vals[0] <= records[-1][0])):
            if len(vals) != 5:
                raise TouchstoneError(
                    f"{where}: {len(vals)} values on a line of the noise block, which needs 5 "
                    f"(frequency, NFmin, |Gopt|, angle, Rn/z0)")
            if not all(math.isfinite(v) for v in vals):
                raise TouchstoneError(f"{where}: not a finite number in the noise block")
            noise.append(vals)
            continue
        if not current:
            record_start = lineno
            line_in_record = 0
        want = layout[line_in_record]
        if len(vals) != want:
            raise TouchstoneError(
                f"{where}: {len(vals)} values on this line, a {n}-port record needs {want} here "
                f"(record starting at line {record_start})")
        current.extend(vals)
        line_in_record += 1
        if line_in_record == len(layout):
            records.append(current)
            current = []
    if option is None:
        raise TouchstoneError(f"{path}: no option line ('# <unit> S <fmt> R <z0>')")
    if current:
        raise TouchstoneError(
            f"{path}: truncated: last record (line {record_start}) has {len(current)} of "
            f"{per_record} values")
    if not records:
        raise TouchstoneError(f"{path}: no data records")

    unit, fmt, z0 = option
    noise_params = _noise_params(noise, unit, z0, path) if noise else None
    data = np.array(records, dtype=float)
    bad = ~np.isfinite(data)
    if fmt == "DB":
        bad[:, 1::2] = False  # -inf dB magnitudes only (the frequency column is 0)
    if bad.any():
        r = int(np.nonzero(bad.any(axis=1))[0][0])
        raise TouchstoneError(f"{path}: -inf outside a dB magnitude in record {r + 1}")
    f = data[:, 0] * unit
    _check_increasing(f, path)
    a = data[:, 1::2]
    b = data[:, 2::2]
    s = _to_complex(a, b, fmt).reshape(len(f), n, n)
    if n == 2:
        # v1 2-port order is S11 S21 S12 S22: the reshape put S21 at [0, 1]; transpose it back
        s = s.transpose(0, 2, 1)
    return SParams(f, s, z0, str(path), noise_params)


def _noise_params(rows: list[list[float]], unit: float, z0: float, path) -> NoiseParams:
    data = np.array(rows, dtype=float)
    f = data[:, 0] * unit
    _check_increasing(f, f"{path} (noise block)")
    nfmin, mag, ang, rn = data[:, 1], data[:, 2], data[:, 3], data[:, 4]
    for bad, what in ((nfmin < 0, "a negative NFmin"), (mag >= 1, "an optimum reflection of 1 or more"),
                      (mag < 0, "a negative |Gopt|"), (rn < 0, "a negative Rn")):
        if bad.any():
            r = int(np.nonzero(bad)[0][0])
            raise TouchstoneError(f"{path}: noise block line {r + 1} has {what}")
    return NoiseParams(f, nfmin, mag * np.exp(1j * np.deg2rad(ang)), rn * z0)


def write_s2p(path, net: SParams, comments: list[str] = ()) -> Path:
    """Write a 2-port as Touchstone v1 (Hz, RI), with its noise block if it has one."""
    if net.nports != 2:
        raise TouchstoneError(f"{path}: write_s2p writes 2-ports, this has {net.nports}")
    lines = [f"! {c}" for c in comments]
    lines.append(f"# Hz S RI R {net.z0:g}")
    for f, s in zip(net.f, net.s):
        pairs = (s[0, 0], s[1, 0], s[0, 1], s[1, 1])
        lines.append(f"{f:.10g} " + " ".join(f"{v.real:.9e} {v.imag:.9e}" for v in pairs))
    if net.noise is not None:
        n = net.noise
        if n.f.size and net.f.size and n.f[0] > net.f[-1]:
            raise TouchstoneError(f"{path}: the noise block must start at or below the last S frequency")
        lines.append("! noise: frequency, NFmin (dB), |Gopt|, angle of Gopt (deg), Rn / z0")
        for f, nf, g, rn in zip(n.f, n.nfmin_db, n.gamma_opt, n.rn):
            lines.append(f"{f:.10g} {nf:.9g} {abs(g):.9g} {np.degrees(np.angle(g)):.9g} {rn / net.z0:.9g}")
    p = Path(path)
    p.write_text("\n".join(lines) + "\n")
    return p


def _check_increasing(f: np.ndarray, path) -> None:
    if f.size and np.any(f < 0):
        raise TouchstoneError(f"{path}: negative frequency")
    bad = np.nonzero(np.diff(f) <= 0)[0]
    if bad.size:
        i = int(bad[0])
        raise TouchstoneError(
            f"{path}: frequencies do not increase: {f[i]:.9g} Hz then {f[i + 1]:.9g} Hz "
            f"(records {i + 1} and {i + 2})")


def read_columns(path, ncols: int | None = None, header_ok: bool = False) -> tuple[np.ndarray, list[str] | None]:
    """Read a whitespace table of numbers as written by ngspice ``wrdata``.

    Returns (data of shape (rows, cols), header names or None).  Every row must have the same
    number of columns (``ncols`` if given); a garbled number, a ragged row or no rows fails.
    A first line of names (``set wr_vecnames``) is accepted only if ``header_ok``.
    """
    lines = _open_lines(path)
    rows: list[list[float]] = []
    header = None
    width = ncols
    for lineno, raw in enumerate(lines, start=1):
        where = f"{path}:{lineno}"
        toks = raw.split()
        if not toks:
            continue
        if not rows and header is None and header_ok and not _is_number(toks[0]):
            header = toks
            continue
        vals = [_float(t, where) for t in toks]
        if width is None:
            width = len(vals)
        if len(vals) != width:
            raise TouchstoneError(f"{where}: {len(vals)} columns, expected {width} (truncated or ragged)")
        rows.append(vals)
    if not rows:
        raise TouchstoneError(f"{path}: no data rows")
    return np.array(rows, dtype=float), header


def _is_number(tok: str) -> bool:
    try:
        float(tok)
    except ValueError:
        return False
    return True


def read_wrdata_sparams(path, nports: int, z0: float = 50.0) -> SParams:
    """Read ngspice ``wrdata FILE S_1_1 S_1_2 ... S_N_N`` (row-major) into an N-port.

    Accepts the default layout (``freq re im`` for each vector) and ``wr_singlescale``
    (``freq`` then ``re im`` for each vector).  With a header line, the vector names must be
    S_1_1 ... S_N_N in row-major order.
    """
    n = nports
    nn = n * n
    data, header = read_columns(path, header_ok=True)
    cols = data.shape[1]
    if cols == 3 * nn:
        f = data[:, 0]
        for k in range(1, nn):
            if not np.array_equal(data[:, 3 * k], f):
                raise TouchstoneError(f"{path}: frequency column of vector {k + 1} differs from the first")
        re_ = data[:, 1::3]
        im_ = data[:, 2::3]
    elif cols == 1 + 2 * nn:
        f = data[:, 0]
        re_ = data[:, 1::2]
        im_ = data[:, 2::2]
    else:
        raise TouchstoneError(
            f"{path}: {cols} columns; {n} ports need {3 * nn} (freq re im per vector) "
            f"or {1 + 2 * nn} (single scale)")
    if header is not None:
        names = [h for h in header if h.lower() != "frequency"]
        want = [f"S_{i}_{j}" for i in range(1, n + 1) for j in range(1, n + 1)]
        # each complex vector is named twice (re and im columns)
        got = names[::2]
        if [g.upper() for g in got] != [w.upper() for w in want] or names[1::2] != got:
            raise TouchstoneError(f"{path}: vectors are {got}, expected {want} in this order")
    _check_increasing(f, path)
    s = (re_ + 1j * im_).reshape(len(f), n, n)
    return SParams(f, s, float(z0), str(path))
