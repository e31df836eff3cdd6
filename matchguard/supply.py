"""Supply rejection from one 3-port S-parameter run."""

from __future__ import annotations

import numpy as np

from .rf import RfError, db, index_at
from .touchstone import SParams

__all__ = ["F0_HZ", "rejection_db"]

F0_HZ = 5.8e9


def rejection_db(net: SParams, f0: float = F0_HZ) -> float:
    """20 log|S21| - 20 log|S23| at the grid point f0 of a 3-port (1 rfin, 2 rfout, 3 supply).

    It is how far the supply-to-output transfer lies below the gain.
    """
    if net.nports != 3:
        raise RfError(f"supply rejection needs a 3-port, got {net.nports} ports")
    i = index_at(net.f, f0)
    s21 = net.s[i, 1, 0]
    s23 = net.s[i, 1, 2]
    if s21 == 0 or s23 == 0:
        raise RfError(f"S21 or S23 is exactly zero at {f0 / 1e9:.6g} GHz")
    r = float(db(s21) - db(s23))
    if not np.isfinite(r):
        raise RfError("rejection is not finite")
    return r
