"""python -m matchguard.post KIND end to end on the committed cases, as signoff runs it."""

import re

import numpy as np
import pytest
import skrf as rf

from conftest import CASES, SP_FILES, run_post, sp_case
from test_noise import pi_attenuator

FIG = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def figures(r):
    """The 'name = number' lines of a run's stdout; any other stdout line fails the test."""
    out = {}
    for line in r.stdout.splitlines():
        m = FIG.match(line)
        assert m, f"stray output line: {line!r}"
        out[m.group(1)] = float(m.group(2))
    return out


def assert_fails(r, msg):
    assert r.returncode == 1, r.stdout + r.stderr
    assert "=" not in r.stdout, r.stdout
    assert msg in r.stderr, r.stderr


def test_sp_against_scikit_rf(tmp_path):
    r = run_post("sp", sp_case("sp_ok", tmp_path))
    assert r.returncode == 0, r.stderr
    got = figures(r)
    assert list(got) == ["s21_db", "s11_max_db", "k_min", "k_min_ghz", "delta_max"]
    ns = [rf.Network(str(CASES / f"sp_ok.{n}.s2p")) for n in SP_FILES]
    band = ns[2]
    i58 = int(np.argmin(abs(band.f - 5.8e9)))
    assert got["s21_db"] == pytest.approx(band.s_db[i58, 1, 0], abs=1e-4)
    assert got["s11_max_db"] == pytest.approx(band.s_db[:, 0, 0].max(), abs=1e-4)
    f = np.concatenate([n.f for n in ns])
    k = np.concatenate([n.stability for n in ns])
    d = np.abs(np.linalg.det(np.concatenate([n.s for n in ns])))
    inband = (f >= 0.1e9) & (f <= 20e9)
    assert got["k_min"] == pytest.approx(k[inband].min(), rel=1e-5)
    assert got["k_min_ghz"] == pytest.approx(f[inband][np.argmin(k[inband])] / 1e9, rel=1e-5)
    assert got["k_min_ghz"] == pytest.approx(0.7)  # the case's dip lies in the 0.5 to 3 GHz sweep
    assert got["delta_max"] == pytest.approx(d[inband].max(), rel=1e-5)
    assert d.max() > d[inband].max() + 0.01  # the 22.4 GHz point is left out of the band


def test_sp_missing_band_edge_fails(tmp_path):
    assert_fails(run_post("sp", sp_case("sp_no_edge", tmp_path)), "5.9 GHz")


def test_sp_sweep_short_of_20ghz_fails(tmp_path):
    assert_fails(run_post("sp", sp_case("sp_short", tmp_path)), "20 GHz")


@pytest.mark.parametrize("gone", SP_FILES)
def test_sp_missing_file_fails(tmp_path, gone):
    sp_case("sp_ok", tmp_path)
    (tmp_path / f"{gone}.s2p").unlink()
    assert_fails(run_post("sp", tmp_path), f"{gone}.s2p")


@pytest.mark.parametrize("damage", ["truncate", "garble"])
def test_sp_damaged_file_fails(tmp_path, damage):
    sp_case("sp_ok", tmp_path)
    p = tmp_path / "sp_fine.s2p"
    text = p.read_text()
    if damage == "truncate":
        text = text[: len(text) - 40]
        msg = "values"
    else:
        text = text.replace("e-01", "e-0l", 1)
        msg = "not a number"
    p.write_text(text)
    assert_fails(run_post("sp", tmp_path), msg)


def test_sp_swapped_ports_reverse_s21(tmp_path):
    """The same case with ports swapped reports the old S12 as s21_db."""
    for n in SP_FILES:
        net = rf.Network(str(CASES / f"sp_ok.{n}.s2p")).flipped()
        (tmp_path / f"{n}.s2p").write_text(net.write_touchstone(return_string=True, form="ri"))
    got = figures(run_post("sp", tmp_path))
    band = rf.Network(str(CASES / "sp_ok.sp_band.s2p"))
    i58 = int(np.argmin(abs(band.f - 5.8e9)))
    assert got["s21_db"] == pytest.approx(band.s_db[i58, 0, 1], abs=1e-4)
    assert got["s11_max_db"] == pytest.approx(band.s_db[:, 1, 1].max(), abs=1e-4)
    assert got["s21_db"] < 0


def test_supply():
    r = run_post("supply", CASES / "supply_ok")
    assert r.returncode == 0, r.stderr
    assert figures(r) == {"rejection_db": pytest.approx(45.3422, abs=1e-3)}


def test_supply_off_grid_fails():
    assert_fails(run_post("supply", CASES / "supply_off_grid"), "not on the grid")


@pytest.mark.parametrize("kind,case", [("noise", "noise_ok"), ("noise_quiet", "noise_quiet_ok")])
def test_noise(kind, case):
    """tests/cases/atten6.sp (source noisy) and atten6q.sp (source noiseless): a 6 dB pi at 290 K;
    NF equals the loss of its rounded resistors.  Each kind on the other's file is about 1 dB off or
    more, so the two forms cannot be confused."""
    r = run_post(kind, CASES / case)
    assert r.returncode == 0, r.stderr
    other = run_post(kind, CASES / ("noise_quiet_ok" if case == "noise_ok" else "noise_ok"))
    rsh, rse = 150.48, 37.35
    zl = 1 / (1 / rsh + 1 / 50)
    zin = 1 / (1 / rsh + 1 / (rse + zl))
    vin = zin / (50 + zin)
    ga = 4 * (vin * zl / (rse + zl)) ** 2  # available gain, source and load 50 ohm
    assert pi_attenuator(6.0)[0] == pytest.approx(rsh, abs=0.01)
    assert figures(r)["nf_db"] == pytest.approx(-10 * np.log10(ga), abs=0.01)
    assert abs(figures(other)["nf_db"] + 10 * np.log10(ga)) > 0.5


def test_startup():
    """tests/cases/ramp_rc.sp: settle = T + tau ln(100 (tau/T)(1 - exp(-T/tau)))."""
    r = run_post("startup", CASES / "startup_ok")
    assert r.returncode == 0, r.stderr
    tau, T = 1e3 * 1e6 / (1e3 + 1e6) * 0.5e-9, 1e-6
    want = (T + tau * np.log(100 * tau / T * (1 - np.exp(-T / tau)))) * 1e6
    assert figures(r)["settle_us"] == pytest.approx(want, abs=0.005)


def test_startup_short_run_fails():
    assert_fails(run_post("startup", CASES / "startup_short"), "short of 10 us")


@pytest.mark.parametrize("kind", ["sp", "supply", "noise", "noise_quiet", "startup", "touchstone"])
def test_missing_files_fail(tmp_path, kind):
    assert_fails(run_post(kind, tmp_path), "no such file")


def test_no_signoff_dir_fails():
    assert_fails(run_post("noise", None), "SIGNOFF_DIR")


def test_bad_kind_fails():
    r = run_post("nope", CASES / "noise_ok")
    assert r.returncode == 1 and "=" not in r.stdout


# touchstone: S-parameters and noise parameters from sp's noise flag

def touchstone_case(tmp_path):
    """Run tests/cases/spnoise.sp in tmp_path; its stdout is the run's log, as signoff keeps it."""
    import shutil
    import subprocess
    exe = shutil.which("ngspice")
    if exe is None:
        pytest.fail("ngspice is not on PATH: the touchstone post tests cannot run, so they fail")
    shutil.copy(CASES / "spnoise.sp", tmp_path / "run.sp")
    with (tmp_path / "run.log").open("w") as log:
        r = subprocess.run([exe, "-b", "run.sp"], cwd=tmp_path, stdout=log, stderr=subprocess.STDOUT, timeout=120)
    assert r.returncode == 0, (tmp_path / "run.log").read_text()
    return tmp_path


def test_touchstone(tmp_path):
    from matchguard.noise import refer_to_t0
    d = touchstone_case(tmp_path)
    r = run_post("touchstone", d)
    assert r.returncode == 0, r.stderr
    got = figures(r)
    assert list(got) == ["nfmin_db", "rn_ohm", "gopt_mag", "gopt_deg", "nf50_db", "nf_gap_db", "s21_db", "temp_k"]
    assert got["temp_k"] == pytest.approx(358.15)
    raw = np.loadtxt(d / "touchstone.txt", skiprows=1)
    nf_raw = np.loadtxt(d / "nf.txt", skiprows=1)[:, 1]
    nfmin0, rn0 = refer_to_t0(raw[2, 9], raw[2, 11], 358.15)
    assert got["nfmin_db"] == pytest.approx(float(nfmin0), abs=1e-5)
    assert got["rn_ohm"] == pytest.approx(float(rn0), rel=1e-5)
    net = rf.Network(str(d / "matchguard.s2p"))
    assert net.noisy
    i = int(np.argmin(abs(net.f - 5.8e9)))
    assert got["nf50_db"] == pytest.approx(10 * np.log10(net.nf(50.0)[i]), abs=1e-4)
    assert got["s21_db"] == pytest.approx(net.s_db[i, 1, 0], abs=1e-4)
    # the gap from scikit-rf's NF at 50 ohm and its NFmin
    assert got["nf_gap_db"] == pytest.approx(10 * np.log10(net.nf(50.0)[i] / net.nfmin[i]), abs=1e-4)
    assert got["nf_gap_db"] > 0
    # ngspice's own NF for the 50 ohm port, referred to T0 in the same way
    assert got["nf50_db"] == pytest.approx(float(refer_to_t0(nf_raw[2], 0.0, 358.15)[0]), abs=1e-4)
    assert got["nf50_db"] - nf_raw[2] > 0.3  # unreferred, 85 C reads low


def test_touchstone_without_temperature_fails(tmp_path):
    d = touchstone_case(tmp_path)
    log = (d / "run.log").read_text()
    (d / "run.log").write_text(re.sub(r"Doing analysis at TEMP = \S+", "", log))
    assert_fails(run_post("touchstone", d), "TEMP")


def test_touchstone_columns_out_of_order_fail(tmp_path):
    d = touchstone_case(tmp_path)
    text = (d / "touchstone.txt").read_text().splitlines()
    text[0] = text[0].replace("NFmin", "Rx")
    (d / "touchstone.txt").write_text("\n".join(text) + "\n")
    assert_fails(run_post("touchstone", d), "columns")
