"""IIP3 and P1dB from the two-tone and compression transients.

Run as ``python3 -m matchguard.linearity two_tone`` (or ``compression``) after the deck, in
$SIGNOFF_DIR.  Input power is the available power of one tone, |E|^2 / (8 R0), from the source
EMF v(src); output power is |V|^2 / (2 R0) at rfout, and IIP3 = P_in + (P_fund - P_im3) / 2.
Each window holds whole periods of every tone and product and is read on the simulator's own
points, which must lie on a uniform grid.
"""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .model import TONES, Z0

R0 = Z0
# two-tone levels: (start, stop) of each window, the lower level first (benches/linearity.sp)
TWO_TONE_WINDOWS = ((3.2e-6, 3.6e-6), (3.8e-6, 4.2e-6))
# compression staircase (benches/compression.sp)
TONE = 5.8e9
STAIR_START = 3e-6
STAIR_DWELL = 100e-9
STAIR_READ = 40e-9
STAIR_LEVELS = 21
# IM3 must stand this far above the largest bin where no product can fall
FLOOR_MARGIN_DB = 20.0
GRID_TOLERANCE = 1e-3


class LinearityError(Exception):
    """The waveform cannot give the figures."""


@dataclass
class Waveform:
    time: np.ndarray
    out: np.ndarray
    emf: np.ndarray


def read_waveform(path: Path) -> Waveform:
    if not path.is_file():
        raise LinearityError(f"{path.name}: not written")
    try:
        with path.open() as f:
            names = f.readline().split()
            data = np.loadtxt(f, ndmin=2)
    except ValueError as exc:
        raise LinearityError(f"{path.name}: not a table of numbers ({exc})") from exc
    wanted = ["time", "v(rfout)", "v(src)"]
    if [n.lower() for n in names] != wanted or data.shape[1] != 3:
        raise LinearityError(f"{path.name}: expected columns {wanted}, got {names}")
    if not np.all(np.isfinite(data)):
        raise LinearityError(f"{path.name}: holds a value that is not finite")
    return Waveform(data[:, 0], data[:, 1], data[:, 2])


def window(w: Waveform, start: float, stop: float) -> tuple[np.ndarray, np.ndarray]:
    """Samples of out and emf over stop - start from the first point at or after start.

    The points must lie on a uniform grid.  The grid may begin up to one step after start (a
    fixed step need not land on the window's edge); the span stays whole periods of every tone.
    """
    span = stop - start
    inside = np.nonzero(w.time >= start - 1e-15)[0]
    if inside.size < 16:
        raise LinearityError(
            f"the run spans {w.time[0] * 1e6:.6g} to {w.time[-1] * 1e6:.6g} us; the window needs "
            f"{start * 1e6:.6g} to {stop * 1e6:.6g} us")
    first = inside[0]
    step = float(np.median(np.diff(w.time[first:first + 16])))
    count = round(span / step)
    if abs(count * step - span) > GRID_TOLERANCE * step:
        raise LinearityError(f"a step of {step * 1e12:.4g} ps does not divide the {span * 1e9:g} ns window")
    if w.time[first] - start > step * (1 + GRID_TOLERANCE) or first + count > w.time.size:
        raise LinearityError(
            f"the run spans {w.time[0] * 1e6:.6g} to {w.time[-1] * 1e6:.6g} us; the window needs "
            f"{start * 1e6:.6g} to {stop * 1e6:.6g} us")
    steps = np.diff(w.time[first:first + count])
    if np.max(np.abs(steps - step)) > GRID_TOLERANCE * step:
        raise LinearityError(
            f"the time points from {start * 1e6:.6g} to {stop * 1e6:.6g} us are not on a uniform grid "
            f"(steps {steps.min() * 1e12:.4g} to {steps.max() * 1e12:.4g} ps): the deck must fix its step")
    return w.out[first:first + count], w.emf[first:first + count]


def amplitudes(samples: np.ndarray) -> np.ndarray:
    """Peak amplitude of each FFT bin of a rectangular window of whole periods."""
    return np.abs(np.fft.rfft(samples)) * 2 / samples.size


def bin_of(frequency: float, span: float) -> int:
    k = frequency * span
    if abs(k - round(k)) > 1e-6:
        raise LinearityError(f"{frequency / 1e9:g} GHz is not a whole number of periods in {span * 1e9:g} ns")
    return round(k)


def dbm(peak_volts: np.ndarray | float, ohms: float) -> np.ndarray | float:
    return 10 * np.log10(np.asarray(peak_volts) ** 2 / (2 * ohms) / 1e-3)


@dataclass
class TwoTone:
    pin_dbm: float       # per tone, available
    fund_dbm: float      # per tone at the output, mean of the two
    im3_dbm: tuple[float, float]   # at 2 f1 - f2 and 2 f2 - f1
    floor_dbm: float     # largest bin near the tones where no odd-order product falls


def two_tone(w: Waveform, start: float, stop: float, tones=TONES) -> TwoTone:
    out, emf = window(w, start, stop)
    span = stop - start
    f1, f2 = sorted(tones)
    k1, k2 = bin_of(f1, span), bin_of(f2, span)
    spacing = k2 - k1
    k_low, k_high = k1 - spacing, k2 + spacing
    a_out, a_emf = amplitudes(out), amplitudes(emf)
    if k_high + 2 * spacing >= a_out.size:
        raise LinearityError("the tones lie above the grid's Nyquist frequency")
    e1, e2 = a_emf[k1], a_emf[k2]
    if e1 <= 0 or abs(20 * math.log10(e1 / e2)) > 0.01:
        raise LinearityError(f"the two tones differ at the source ({e1:.6g} and {e2:.6g} V)")
    pin = float(dbm((e1 + e2) / 2, 4 * R0))
    fund = mean_dbm(dbm(a_out[[k1, k2]], R0))
    im3 = tuple(float(dbm(a_out[k], R0)) for k in (k_low, k_high))
    # odd-order products fall on k1 + n spacing; the bins between them hold only error
    products = set(range(k1 - 3 * spacing, k2 + 3 * spacing + 1, spacing))
    empty = [k for k in range(k1 - 3 * spacing, k2 + 3 * spacing + 1) if k not in products]
    floor = float(dbm(max(a_out[empty].max(), 1e-30), R0))
    return TwoTone(pin, fund, im3, floor)


def iip3_dbm(t: TwoTone, side: int | None = None) -> float:
    """IIP3 from one IM3 product (0: lower, 1: upper) or from their mean power."""
    im3 = t.im3_dbm[side] if side is not None else im3_mean_dbm(t)
    return t.pin_dbm + (t.fund_dbm - im3) / 2


def im3_mean_dbm(t: TwoTone) -> float:
    return mean_dbm(t.im3_dbm)


def mean_dbm(values) -> float:
    return float(10 * np.log10(np.mean(10 ** (np.asarray(values) / 10))))


def figures_two_tone(w: Waveform, windows=TWO_TONE_WINDOWS) -> dict[str, float]:
    low, high = (two_tone(w, *span) for span in windows)
    for level in (low, high):
        if min(level.im3_dbm) < level.floor_dbm + FLOOR_MARGIN_DB:
            raise LinearityError(
                f"at {level.pin_dbm:.3g} dBm a tone an IM3 product ({min(level.im3_dbm):.4g} dBm) is within "
                f"{FLOOR_MARGIN_DB:g} dB of the numerical floor ({level.floor_dbm:.4g} dBm)")
    if high.pin_dbm - low.pin_dbm < 1:
        raise LinearityError("the two levels are less than 1 dB apart")
    slope = (im3_mean_dbm(high) - im3_mean_dbm(low)) / (high.pin_dbm - low.pin_dbm)
    return {
        "pin_dbm": low.pin_dbm,
        "gain_db": low.fund_dbm - low.pin_dbm,
        "iip3_dbm": iip3_dbm(low),
        "iip3_lower_dbm": iip3_dbm(low, 0),
        "iip3_upper_dbm": iip3_dbm(low, 1),
        "iip3_high_dbm": iip3_dbm(high),
        "im3_slope": slope,
        "floor_dbc": low.floor_dbm - low.fund_dbm,
    }


def gain_steps(w: Waveform, start=STAIR_START, dwell=STAIR_DWELL, read=STAIR_READ,
               levels=STAIR_LEVELS, tone=TONE) -> tuple[np.ndarray, np.ndarray]:
    """Available input power and transducer gain of each level of the staircase."""
    pin, gain = [], []
    for n in range(levels):
        stop = start + (n + 1) * dwell
        out, emf = window(w, stop - read, stop)
        k = bin_of(tone, read)
        e, v = amplitudes(emf)[k], amplitudes(out)[k]
        if e <= 0:
            raise LinearityError(f"level {n}: no tone at the source")
        pin.append(float(dbm(e, 4 * R0)))
        gain.append(float(dbm(v, R0)) - pin[-1])
    return np.array(pin), np.array(gain)


def p1db_dbm(pin: np.ndarray, gain: np.ndarray) -> float:
    """Input power at which the gain first falls 1 dB below the first level's, interpolated."""
    if np.any(np.diff(pin) <= 0):
        raise LinearityError("the staircase's input power does not rise at every level")
    drop = gain[0] - gain
    above = np.nonzero(drop >= 1.0)[0]
    if above.size == 0:
        raise LinearityError(f"the gain falls by only {drop.max():.3g} dB up to {pin[-1]:.3g} dBm")
    n = above[0]
    return float(np.interp(1.0, [drop[n - 1], drop[n]], [pin[n - 1], pin[n]]))


def figures_compression(w: Waveform) -> dict[str, float]:
    pin, gain = gain_steps(w)
    return {"gain_db": float(gain[0]), "p1db_dbm": p1db_dbm(pin, gain),
            "op1db_dbm": p1db_dbm(pin, gain) + float(gain[0]) - 1}


KINDS = {"two_tone": ("linearity.txt", figures_two_tone),
         "compression": ("compression.txt", figures_compression)}


def main(argv: list[str] | None = None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print(f"usage: python3 -m matchguard.linearity {{{'|'.join(KINDS)}}}", file=sys.stderr)
        return 1
    kind = argv[0]
    name, figures = KINDS[kind]
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise LinearityError("SIGNOFF_DIR is not set: it must name the folder the deck wrote its files in")
        values = figures(read_waveform(Path(folder) / name))
        for key, value in values.items():
            if not math.isfinite(value):
                raise LinearityError(f"{key} is not finite ({value})")
    except (LinearityError, OSError) as exc:
        print(f"matchguard.linearity {kind}: error: {exc}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
