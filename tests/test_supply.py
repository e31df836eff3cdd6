"""Supply rejection: 20 log|S21| - 20 log|S23| at 5.8 GHz of a 3-port (1 rfin, 2 rfout, 3 supply)."""

import numpy as np
import pytest
import skrf as rf

from conftest import CASES, write_ts
from matchguard.rf import RfError
from matchguard.supply import rejection_db
from matchguard.touchstone import SParams, read_touchstone, read_wrdata_sparams

F = np.array([5.7e9, 5.8e9, 5.9e9])


def three_port(s21=10.0, s23=0.01, s12=0.05, s32=0.5):
    s = np.zeros((3, 3, 3), complex)
    s[:, 1, 0] = s21
    s[:, 1, 2] = s23 * 1j
    s[:, 0, 1] = s12
    s[:, 2, 1] = s32
    s[:, 0, 0] = s[:, 1, 1] = s[:, 2, 2] = 0.2
    return SParams(F, s, 50.0)


def test_known_value():
    assert rejection_db(three_port()) == pytest.approx(20 + 40, abs=1e-12)


def test_transposed_matrix_gives_other_answer():
    """S12 and S32 in place of S21 and S23 would give 20 log(0.05/0.5) = -20 dB, not 60 dB."""
    net = three_port()
    t = SParams(net.f, net.s.transpose(0, 2, 1), 50.0)
    assert rejection_db(t) == pytest.approx(-20.0, abs=1e-12)


def test_swapped_ports_file(tmp_path):
    """A file with rfin and rfout swapped gives the reversed answer; swapping back restores it."""
    net = three_port()
    sk = rf.Network(frequency=rf.Frequency.from_f(F, unit="Hz"), s=net.s, z0=50, name="sup")
    fwd = read_touchstone(write_ts(sk, tmp_path, "ma", "fwd"))
    sw = sk.renumbered([0, 1], [1, 0])
    rev = read_touchstone(write_ts(sw, tmp_path, "ma", "rev"))
    assert rejection_db(fwd) == pytest.approx(60.0, abs=1e-9)
    # in the swapped file port 1 is rfout: its S21 is the old S12, its S13 the old S23
    np.testing.assert_allclose(rev.s[:, 1, 0], net.s[:, 0, 1])
    np.testing.assert_allclose(rev.s[:, 0, 2], net.s[:, 1, 2])
    assert rejection_db(rev.swapped(0, 1)) == pytest.approx(60.0, abs=1e-9)


def test_committed_case_matches_ngspice():
    """tests/cases/supply3.sp: ngspice's own db(S_2_1) - db(S_2_3) at 5.8 GHz printed 45.3422."""
    net = read_wrdata_sparams(CASES / "supply_ok" / "supply_s.txt", 3)
    assert rejection_db(net) == pytest.approx(45.3422, abs=1e-3)
    # and its transpose printed -46.0639: the order of the vectors matters
    t = SParams(net.f, net.s.transpose(0, 2, 1), 50.0)
    assert rejection_db(t) == pytest.approx(-46.0639, abs=1e-3)


def test_needs_three_ports_and_the_grid_point():
    net = three_port()
    with pytest.raises(RfError, match="3-port"):
        rejection_db(SParams(F, net.s[:, :2, :2], 50.0))
    with pytest.raises(RfError, match="not on the grid"):
        rejection_db(SParams(F + 5e6, net.s, 50.0))
    with pytest.raises(RfError, match="zero"):
        rejection_db(three_port(s23=0.0))
