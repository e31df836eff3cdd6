"""NF from ngspice .noise: a matched resistive attenuator at 290 K has NF equal to its loss."""

import numpy as np
import pytest

from matchguard.noise import (K_BOLTZMANN, T0, NoiseError, nf_db, nf_db_at, nf_db_quiet_source, read_noise,
                             refer_to_t0)
from matchguard.touchstone import NoiseParams, TouchstoneError

Z0 = 50.0


def pi_attenuator(loss_db):
    """Shunt and series resistors of a matched pi attenuator between 50 ohm ports."""
    k = 10 ** (loss_db / 20)
    return Z0 * (k + 1) / (k - 1), Z0 * (k * k - 1) / (2 * k)


def deck(loss_db, source, circuit_temp=True):
    rsh, rse = pi_attenuator(loss_db)
    temp = ".temp 16.85\n" if circuit_temp else ""
    return f"""matched pi attenuator, {loss_db} dB
{temp}Vin src 0 dc 0 ac 1
Rs src in 50 {source}
R1 in 0 {rsh:.9g}
R2 in out {rse:.9g}
R3 out 0 {rsh:.9g}
Rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) Vin lin 3 5.7e9 5.9e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def test_formula_known_values():
    e0 = np.sqrt(4 * K_BOLTZMANN * T0 * Z0)  # a noiseless amplifier: only the source's noise
    assert nf_db(e0) == pytest.approx(0.0, abs=1e-12)
    assert nf_db(e0 * np.sqrt(2)) == pytest.approx(10 * np.log10(2), abs=1e-12)
    assert nf_db_quiet_source(e0) == pytest.approx(10 * np.log10(2), abs=1e-12)
    assert K_BOLTZMANN == 1.380649e-23 and T0 == 290.0


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_attenuator_nf_equals_loss(ngspice, loss_db):
    """Every resistor at 290 K (.temp 16.85), the load noiseless: NF = loss within 0.05 dB."""
    d = ngspice(deck(loss_db, source=""))
    nf = nf_db_at(d / "noise.txt", 5.8e9)
    assert nf == pytest.approx(loss_db, abs=0.05)
    # the tolerance catches a factor of 2 in the assumed source noise (2 k T0 Rs, not 4 k T0 Rs)
    f, v = read_noise(d / "noise.txt")
    wrong = 10 * np.log10(v[1] ** 2 / (2 * K_BOLTZMANN * T0 * Z0))
    assert abs(wrong - loss_db) > 0.05


@pytest.mark.parametrize("loss_db", [3.0, 10.0])
def test_attenuator_quiet_source(ngspice, loss_db):
    """Source noiseless, NF = 10 log10(1 + inoise^2 / 4kT0Rs): also the loss."""
    d = ngspice(deck(loss_db, source="noisy=0"))
    assert nf_db_at(d / "noise.txt", 5.8e9, quiet_source=True) == pytest.approx(loss_db, abs=0.05)


@pytest.mark.xfail(strict=True, reason=(
    "ngspice-45 gives a resistor with the instance parameter temp=16.85 the noise of 317 K "
    "(temp + 273.15 + TNOM in C), not 290 K: the source's own noise reads 0.39 dB high and this "
    "attenuator's NF 3.20 dB, so the noise bench's source is noisy=0 instead"))
def test_attenuator_source_at_temp_16_85(ngspice):
    """Source temp=16.85, load noisy=0, attenuator at 290 K."""
    d = ngspice(deck(3.0, source="temp=16.85"))
    assert nf_db_at(d / "noise.txt", 5.8e9) == pytest.approx(3.0, abs=0.05)


def _w(tmp_path, text):
    p = tmp_path / "noise.txt"
    p.write_text(text)
    return p


def test_off_grid_fails(tmp_path):
    p = _w(tmp_path, " 5.70e9 1.3e-9\n 5.79e9 1.3e-9\n 5.90e9 1.3e-9\n")
    with pytest.raises(NoiseError, match="not on the grid"):
        nf_db_at(p, 5.8e9)


def test_missing_garbled_ragged_fail(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        nf_db_at(tmp_path / "absent.txt")
    with pytest.raises(TouchstoneError, match="number"):
        nf_db_at(_w(tmp_path, " 5.8e9 1.3e-9x\n"))
    with pytest.raises(TouchstoneError, match="columns"):
        nf_db_at(_w(tmp_path, " 5.7e9 1.3e-9\n 5.8e9\n"))
    with pytest.raises(TouchstoneError, match="no data"):
        nf_db_at(_w(tmp_path, ""))


def test_non_positive_noise_fails(tmp_path):
    with pytest.raises(NoiseError):
        nf_db_at(_w(tmp_path, " 5.8e9 0\n"))
    with pytest.raises(NoiseError):
        nf_db(-1e-9)


# sp's noise parameters, referred from the circuit's temperature to T0

TWO_PORT = """R1 in a 30
C1 a 0 2p
R2 a 0 200
G1 out 0 a 0 0.05
R3 a out 2k
Ro out 0 300
"""


def sp_noise_deck(temp_c, circuit):
    return f"""sp with noise parameters
.temp {temp_c}
{circuit}Vp1 in 0 dc 0 ac 1 portnum 1 z0 50
Vp2 out 0 dc 0 ac 1 portnum 2 z0 50
.control
set num_threads=1
sp lin 3 1e9 3e9 1
wrdata sp.txt NF NFmin Rn SOpt
.endc
.end
"""


def dot_noise_deck(temp_c, circuit):
    return f"""the same two-port under .noise, source and load noiseless
.temp {temp_c}
{circuit}Vin src 0 dc 0 ac 1
Rs src in 50 noisy=0
Rl out 0 50 noisy=0
.control
set num_threads=1
noise v(out) Vin lin 3 1e9 3e9
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


def sp_noise(ngspice, temp_c, circuit):
    d = ngspice(sp_noise_deck(temp_c, circuit), "sp.sp")
    data = np.loadtxt(d / "sp.txt")
    return data[:, 0], data[:, 1], data[:, 4], data[:, 7], data[:, 10] + 1j * data[:, 11]


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_sp_noise_refers_to_the_circuit_temperature(ngspice, temp_c):
    """A 3 dB pi at T: ngspice's sp NF is the loss (its own reference is T), and referred to T0
    it is 1 + (L - 1) T / T0, as .noise with a noiseless source gives it."""
    rsh, rse = pi_attenuator(3.0)
    circuit = f"R1 in 0 {rsh:.9g}\nR2 in out {rse:.9g}\nR3 out 0 {rsh:.9g}\n"
    f, nf, nfmin, rn, _ = sp_noise(ngspice, temp_c, circuit)
    np.testing.assert_allclose(nf, 3.0, atol=0.01)
    temp_k = temp_c + 273.15
    want = 10 * np.log10(1 + (10 ** 0.3 - 1) * temp_k / T0)
    got, _ = refer_to_t0(nf, rn, temp_k)
    np.testing.assert_allclose(got, want, atol=0.01)
    d = ngspice(dot_noise_deck(temp_c, circuit), "noise.sp")
    _, inoise = read_noise(d / "noise.txt")
    np.testing.assert_allclose(got, nf_db_quiet_source(inoise), atol=0.01)


@pytest.mark.parametrize("temp_c", [-40.0, 85.0])
def test_noise_parameters_give_the_dot_noise_figure(ngspice, temp_c):
    """A mismatched, reactive two-port with gain: NFmin, Rn and SOpt referred to T0 give, for a
    50 ohm source, the NF of .noise with a noiseless source (which refers to T0 by itself)."""
    f, nf, nfmin, rn, sopt = sp_noise(ngspice, temp_c, TWO_PORT)
    nfmin0, rn0 = refer_to_t0(nfmin, rn, temp_c + 273.15)
    params = NoiseParams(f, nfmin0, sopt, rn0)
    d = ngspice(dot_noise_deck(temp_c, TWO_PORT), "noise.sp")
    _, inoise = read_noise(d / "noise.txt")
    np.testing.assert_allclose(params.nf_db(0.0, Z0), nf_db_quiet_source(inoise), atol=1e-3)
    assert np.all(np.abs(sopt) > 0.1)  # Rn matters: the 50 ohm source is off the optimum
    # unreferred, the 85 C case reads about 0.5 dB low
    if temp_c > 20:
        assert np.all(nf_db_quiet_source(inoise) - nf > 0.3)


def test_refer_to_t0_rejects_bad_input():
    with pytest.raises(NoiseError):
        refer_to_t0(1.0, 10.0, 0.0)
    with pytest.raises(NoiseError):
        refer_to_t0(-0.5, 10.0, 300.0)
    with pytest.raises(NoiseError):
        refer_to_t0(1.0, -1.0, 300.0)
    nf, rn = refer_to_t0(3.0, 40.0, T0)
    assert nf == pytest.approx(3.0) and rn == pytest.approx(40.0)
