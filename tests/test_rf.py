"""K, |delta|, dB and the picks: against scikit-rf and against hand-worked two-ports."""

import numpy as np
import pytest

from conftest import attenuator, built_two_ports, feedback_amp, shipped_two_ports, write_ts
from matchguard import rf
from matchguard.touchstone import read_touchstone


@pytest.mark.parametrize("form", ["ri", "ma", "db"])
@pytest.mark.parametrize("net", built_two_ports() + shipped_two_ports(), ids=lambda n: n.name)
def test_k_and_delta_match_scikit_rf(tmp_path, net, form):
    got = read_touchstone(write_ts(net, tmp_path, form))
    k, d = rf.rollett(got.s)
    k_ref = net.stability
    d_ref = np.abs(np.linalg.det(net.s))  # delta = det(S) for a 2-port
    fin = np.isfinite(k_ref)
    np.testing.assert_array_equal(np.isfinite(k), fin)
    np.testing.assert_allclose(k[fin], k_ref[fin], rtol=1e-8)
    np.testing.assert_allclose(d, d_ref, rtol=1e-8, atol=1e-14)


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_attenuator_by_hand(loss_db):
    """Matched attenuator, a = 10^(L/20): K = (a^2 + a^-2)/2, |delta| = a^-2."""
    s = attenuator(loss_db).s
    a = 10 ** (loss_db / 20)
    k, d = rf.rollett(s)
    np.testing.assert_allclose(k, (a**2 + a**-2) / 2, rtol=1e-12)
    np.testing.assert_allclose(d, a**-2, rtol=1e-12)
    np.testing.assert_allclose(rf.db(s[:, 1, 0]), -loss_db, atol=1e-12)


def test_unilateral_is_infinite_k():
    s = np.array([[[0.3, 0.0], [3.0, 0.4]]])
    k, d = rf.rollett(s)
    assert k[0] == np.inf
    assert d[0] == pytest.approx(0.12)


def test_k_unchanged_delta_unchanged_when_ports_swapped(tmp_path):
    """K and |delta| are symmetric in the ports; S21 in dB is not."""
    net = feedback_amp()
    fwd = read_touchstone(write_ts(net, tmp_path, "ri", "f"))
    rev = read_touchstone(write_ts(net.flipped(), tmp_path, "ri", "r"))
    np.testing.assert_allclose(rf.rollett(fwd.s)[0], rf.rollett(rev.s)[0], rtol=1e-12)
    np.testing.assert_allclose(rf.db(rev.s[:, 1, 0]), rf.db(fwd.s[:, 0, 1]))
    assert rf.db(rev.s[0, 1, 0]) < rf.db(fwd.s[0, 1, 0]) - 20


def test_db():
    assert rf.db(0.5) == pytest.approx(-6.020599913, abs=1e-9)
    assert rf.db(-10) == pytest.approx(20.0)
    assert rf.db(3 + 4j) == pytest.approx(20 * np.log10(5))


F = np.array([5.7e9, 5.75e9, 5.8e9, 5.85e9, 5.9e9])


def test_value_at_exact_and_within_1khz():
    y = np.arange(5.0)
    assert rf.value_at(F, y, 5.8e9) == 2.0
    assert rf.value_at(F + 999.0, y, 5.8e9) == 2.0
    with pytest.raises(rf.RfError, match="not on the grid"):
        rf.value_at(F + 1500.0, y, 5.8e9)
    with pytest.raises(rf.RfError, match="not on the grid"):
        rf.value_at(F, y, 5.825e9)  # between points: no interpolation


@pytest.mark.parametrize("order", [1, -1])
def test_worst_min_max_both_orders(order):
    f = np.array([1e9, 2e9, 3e9])[::order]
    y = np.array([3.0, 1.2, 2.0])[::order]
    assert rf.worst_min(f, y) == (1.2, 2e9)
    assert rf.worst_max(f, y) == (3.0, 1e9)


def _two_port_with_k(ks):
    """One frequency a K: a matched reciprocal attenuator of the loss that gives that K."""
    s = []
    for k in ks:
        a2 = k + np.sqrt(k * k - 1)  # a^2 from K = (a^2 + a^-2)/2
        g = 1 / np.sqrt(a2)
        s.append([[0, g], [g, 0]])
    return np.array(s, complex)


@pytest.mark.parametrize("order", [1, -1])
def test_k_min_and_delta_max_both_orders(order):
    f = np.array([1e9, 2e9, 3e9])[::order]
    s = _two_port_with_k([1.5, 1.1, 3.0])[::order]
    kmin, fk = rf.k_min(f, s)
    assert kmin == pytest.approx(1.1) and fk == 2e9
    # |delta| = a^-2 is largest where K is least for these
    dmax, fd = rf.delta_max(f, s)
    assert dmax == pytest.approx(1.1 - np.sqrt(1.1**2 - 1)) and fd == 2e9


@pytest.mark.parametrize("order", [1, -1])
def test_s11_max_both_orders_and_band(order):
    f = np.array([5.6e9, 5.7e9, 5.8e9, 5.9e9, 6.0e9])[::order]
    s11 = np.array([0.9, 0.1, 0.3, 0.2, 0.8])[::order]  # the big ones lie outside the band
    s = np.zeros((5, 2, 2), complex)
    s[:, 0, 0] = s11
    v, fv = rf.s11_max_db(f, s, 5.7e9, 5.9e9)
    assert v == pytest.approx(rf.db(0.3)) and fv == 5.8e9


def test_s11_max_needs_band_edges():
    f = np.array([5.7e9, 5.8e9, 5.88e9])
    s = np.zeros((3, 2, 2), complex)
    s[:, 0, 0] = 0.1
    with pytest.raises(rf.RfError, match="5.9 GHz"):
        rf.s11_max_db(f, s, 5.7e9, 5.9e9)


def test_band_limits_k_min():
    f = np.array([0.05e9, 0.1e9, 10e9, 20e9, 22e9])
    s = _two_port_with_k([1.01, 2.0, 1.5, 3.0, 1.02])
    assert rf.k_min(f, s, 0.1e9, 20e9) == (pytest.approx(1.5), 10e9)


def test_nan_fails():
    with pytest.raises(rf.RfError, match="NaN"):
        rf.worst_min(np.array([1.0, 2.0]), np.array([1.0, np.nan]))


def test_bad_shape_fails():
    with pytest.raises(rf.RfError):
        rf.rollett(np.zeros((3, 3, 3)))
