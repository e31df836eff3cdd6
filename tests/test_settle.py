"""Start-up settle time from matchguard.settle."""

import numpy as np
import pytest

from matchguard.settle import SettleError, final_value, settle_time, settle_us
from matchguard.touchstone import TouchstoneError

LN100 = np.log(100.0)


def grid(t_end=12e-6):
    """An uneven time grid like a transient's: dense early, sparse late."""
    t = np.concatenate([np.linspace(0, 4e-6, 4001), np.linspace(4e-6, t_end, 801)[1:]])
    return t


def step(t, t0, tau, a=1.0, start=0.0):
    x = np.clip(t - t0, 0, None)
    return a + (start - a) * np.exp(-x / tau)


@pytest.mark.parametrize("t0,tau", [(0.3e-6, 0.25e-6), (1.0e-6, 0.12e-6), (0.0, 0.4e-6)])
def test_rising_step(t0, tau):
    t = grid()
    got = settle_time(t, step(t, t0, tau, a=5e-3))
    assert got == pytest.approx(t0 + tau * LN100, abs=2e-9)


def test_falling_and_negative():
    """From above, and a negative current (ngspice's sign for current into a source)."""
    t = grid()
    # from 3 down to 1: the error 2 exp(-x/tau) falls to 0.01 at x = tau ln(200)
    down = 0.5e-6 + 0.2e-6 * np.log(200.0)
    assert settle_time(t, step(t, 0.5e-6, 0.2e-6, a=1.0, start=3.0)) == pytest.approx(down, abs=2e-9)
    up = 0.5e-6 + 0.2e-6 * LN100
    assert settle_time(t, -step(t, 0.5e-6, 0.2e-6, a=1.0)) == pytest.approx(up, abs=2e-9)


def test_last_exit_not_first_entry():
    """A late excursion beyond 1% sets the time; one inside 1% does not."""
    t = grid()
    y = step(t, 0.2e-6, 0.1e-6)
    glitch = (t >= 5.0e-6) & (t <= 5.2e-6)
    big = y.copy()
    big[glitch] *= 1.03
    assert settle_time(t, big) == pytest.approx(5.2e-6, abs=0.02e-6)
    small = y.copy()
    small[glitch] *= 1.009
    assert settle_time(t, small) == pytest.approx(0.2e-6 + 0.1e-6 * LN100, abs=2e-9)


def test_final_value_is_time_weighted_mean_of_last_us():
    t = np.array([0, 5e-6, 10e-6, 10.5e-6, 10.9e-6, 10.95e-6, 11e-6])
    y = np.array([0, 1.0, 1.0, 1.0, 1.0, 3.0, 3.0])
    # 0.9 us at 1.0 and 0.1 us ramping to 3 then 0.05 us at 3: (0.9*1 + 0.05*2 + 0.05*3)/1
    assert final_value(t, y) == pytest.approx(1.15, abs=1e-12)


def test_never_leaves_band():
    t = grid()
    assert settle_time(t, np.full(t.size, 2.0)) == 0.0


def test_still_moving_at_the_end():
    t = grid()
    y = t.copy() + 1e-6
    assert settle_time(t, y) == pytest.approx(t[-1])


def test_early_ended_run_fails():
    t = grid(9.9e-6)
    with pytest.raises(SettleError, match="ended"):
        settle_time(t, step(t, 0.3e-6, 0.25e-6))
    t10 = grid(10e-6)
    assert settle_time(t10, step(t10, 0.3e-6, 0.25e-6)) == pytest.approx(0.3e-6 + 0.25e-6 * LN100, abs=2e-9)


def test_zero_final_fails():
    t = grid()
    with pytest.raises(SettleError, match="zero"):
        settle_time(t, np.zeros(t.size))


def test_time_must_start_at_zero_and_increase():
    t = grid()
    y = step(t, 0.3e-6, 0.25e-6)
    with pytest.raises(SettleError, match="starts"):
        settle_time(t + 1e-7, y)
    t2 = t.copy()
    t2[100], t2[101] = t2[101], t2[100]
    with pytest.raises(SettleError, match="backwards"):
        settle_time(t2, y)


def _w(tmp_path, t, y):
    p = tmp_path / "startup.txt"
    p.write_text("".join(f" {a:.8e} {b:.8e}\n" for a, b in zip(t, y)))
    return p


def test_file_round_trip_in_us(tmp_path):
    t = grid()
    p = _w(tmp_path, t, step(t, 0.3e-6, 0.25e-6, a=5e-3))
    assert settle_us(p) == pytest.approx(0.3 + 0.25 * LN100, abs=2e-3)


def test_file_errors(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        settle_us(tmp_path / "absent.txt")
    t = grid()
    p = _w(tmp_path, t, step(t, 0.3e-6, 0.25e-6))
    p.write_text(p.read_text().replace("e-0", "e-O", 1))
    with pytest.raises(TouchstoneError, match="number"):
        settle_us(p)
    p = _w(tmp_path, t, step(t, 0.3e-6, 0.25e-6))
    lines = p.read_text().splitlines()
    p.write_text("\n".join(lines[:-1] + [lines[-1].split()[0]]) + "\n")
    with pytest.raises(TouchstoneError, match="columns"):
        settle_us(p)
    p.write_text("")
    with pytest.raises(TouchstoneError, match="no data"):
        settle_us(p)
