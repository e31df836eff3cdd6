"""The Touchstone and wrdata readers against scikit-rf and against what ngspice writes."""

from pathlib import Path

import numpy as np
import pytest
import skrf as rf

from conftest import CASES, built_two_ports, feedback_amp, shipped_two_ports, write_ts
from matchguard.touchstone import TouchstoneError, read_touchstone, read_wrdata_sparams, write_s2p

SKRF_DATA = Path(rf.data.__file__).parent

AMP_DECK = """amp: a non-reciprocal two-port for the reader tests
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
Rin in 0 60
Cin in 0 0.3p
G1 out 0 in 0 0.08
Rout out 0 200
Cf in out 30f
.csparam Rbase=50
.control
set num_threads=1
sp lin 5 1e9 5e9
wrs2p amp.s2p
.endc
.end
"""

THREE_PORT_DECK = """three-port: a non-reciprocal three-port for the wrdata reader
V1 in 0 dc 0 ac 1 portnum 1 z0 50
V2 out 0 dc 0 ac 1 portnum 2 z0 50
V3 sup 0 dc 0 ac 1 portnum 3 z0 50
Rin in 0 50
G1 out 0 in 0 0.05
Rout out 0 100
Rso sup out 2k
Rsi sup in 5k
Rsup sup 0 60
.control
set num_threads=1
sp lin 3 1e9 2e9
wrdata plain.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
set wr_vecnames
wrdata named.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
wrdata misordered.txt S_1_1 S_2_1 S_1_3 S_1_2 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
set wr_singlescale
wrdata single.txt S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
"""


# good files

@pytest.mark.parametrize("form", ["ri", "ma", "db"])
@pytest.mark.parametrize("net", built_two_ports() + shipped_two_ports(), ids=lambda n: n.name)
def test_two_port_matches_scikit_rf(tmp_path, net, form):
    got = read_touchstone(write_ts(net, tmp_path, form))
    np.testing.assert_allclose(got.f, net.f, rtol=1e-12)
    np.testing.assert_allclose(got.s, net.s, rtol=1e-9, atol=1e-12)
    assert got.z0 == 50.0


def test_shipped_files_read_in_place():
    """scikit-rf's example files, read where the package installed them (not copied)."""
    for name, ref in [("ring slot.s2p", rf.data.ring_slot), ("tee.s3p", rf.data.tee),
                      ("ring slot measured.s1p", rf.data.ring_slot_meas)]:
        got = read_touchstone(SKRF_DATA / name)
        np.testing.assert_allclose(got.f, ref.f, rtol=1e-12)
        np.testing.assert_allclose(got.s, ref.s, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("form", ["ri", "ma", "db"])
def test_three_port_non_reciprocal(tmp_path, form):
    """Row-major 3-port records over three lines; S13 and S31 differ, so order matters."""
    fr = rf.Frequency(1, 3, 5, "GHz")
    rng = np.random.default_rng(7)
    s = rng.normal(size=(5, 3, 3)) + 1j * rng.normal(size=(5, 3, 3))
    net = rf.Network(frequency=fr, s=s, z0=50, name="n3")
    got = read_touchstone(write_ts(net, tmp_path, form))
    np.testing.assert_allclose(got.s, s, rtol=1e-9)
    assert got.s[0, 0, 2] != got.s[0, 2, 0]


@pytest.mark.parametrize("unit,scale", [("Hz", 1.0), ("kHz", 1e3), ("MHz", 1e6), ("GHz", 1e9)])
def test_frequency_units(tmp_path, unit, scale):
    p = tmp_path / "u.s2p"
    p.write_text(f"# {unit} S RI R 50\n1.5 0.1 0 0.9 0 0.2 0 0.3 0\n2.5 0.1 0 0.9 0 0.2 0 0.3 0\n")
    got = read_touchstone(p)
    np.testing.assert_array_equal(got.f, [1.5 * scale, 2.5 * scale])
    assert got.s[0, 1, 0] == 0.9 and got.s[0, 0, 1] == 0.2  # v1 2-port order S11 S21 S12 S22


def test_option_line_case_and_z0(tmp_path):
    p = tmp_path / "c.s2p"
    p.write_text("! comment\n# ghz s ma r 75 ! trailing comment\n1 0.5 90 1 0 1 0 0.5 -90\n")
    got = read_touchstone(p)
    assert got.z0 == 75.0
    np.testing.assert_allclose(got.s[0, 0, 0], 0.5j, atol=1e-15)


def test_ngspice_wrs2p(ngspice):
    """What ngspice's wrs2p writes reads back, and agrees with scikit-rf's reader."""
    d = ngspice(AMP_DECK)
    got = read_touchstone(d / "amp.s2p")
    ref = rf.Network(str(d / "amp.s2p"))
    np.testing.assert_allclose(got.f, ref.f)
    np.testing.assert_allclose(got.s, ref.s, rtol=1e-12)
    assert abs(got.s[0, 1, 0]) > 2 * abs(got.s[0, 0, 1])  # really non-reciprocal


def test_ngspice_wrdata_layouts(ngspice):
    """wrdata as plain, with vector names, and single-scale: the same 3-port, row-major."""
    d = ngspice(THREE_PORT_DECK)
    plain = read_wrdata_sparams(d / "plain.txt", 3)
    named = read_wrdata_sparams(d / "named.txt", 3)
    single = read_wrdata_sparams(d / "single.txt", 3)
    np.testing.assert_array_equal(plain.s, named.s)
    np.testing.assert_array_equal(plain.s, single.s)
    raw = np.loadtxt(d / "plain.txt")
    # S_2_1 is the 4th vector (columns 9..11), S_1_2 the 2nd (3..5)
    np.testing.assert_array_equal(plain.s[:, 1, 0], raw[:, 10] + 1j * raw[:, 11])
    np.testing.assert_array_equal(plain.s[:, 0, 1], raw[:, 4] + 1j * raw[:, 5])
    assert abs(plain.s[0, 1, 0]) > 10 * abs(plain.s[0, 0, 1])
    with pytest.raises(TouchstoneError, match="order"):
        read_wrdata_sparams(d / "misordered.txt", 3)


def test_wrdata_case_agrees_with_scikit_rf_touchstone(tmp_path):
    """The committed supply case, rewritten by scikit-rf as .s3p, reads the same both ways."""
    w = read_wrdata_sparams(CASES / "supply_ok" / "supply_s.txt", 3)
    net = rf.Network(frequency=rf.Frequency.from_f(w.f, unit="Hz"), s=w.s, z0=50, name="sup")
    t = read_touchstone(write_ts(net, tmp_path, "ri"))
    np.testing.assert_allclose(t.s, w.s, rtol=1e-12)


# ports swapped

def test_swapped_ports_give_reversed_answer(tmp_path):
    net = feedback_amp()
    fwd = read_touchstone(write_ts(net, tmp_path, "ri", "fwd"))
    rev = read_touchstone(write_ts(net.flipped(), tmp_path, "ri", "rev"))
    np.testing.assert_allclose(rev.s[:, 1, 0], fwd.s[:, 0, 1])  # S21 <-> S12
    np.testing.assert_allclose(rev.s[:, 0, 1], fwd.s[:, 1, 0])
    np.testing.assert_allclose(rev.s[:, 0, 0], fwd.s[:, 1, 1])  # S11 <-> S22
    np.testing.assert_allclose(rev.s[:, 1, 1], fwd.s[:, 0, 0])
    assert not np.allclose(rev.s[:, 1, 0], fwd.s[:, 1, 0])
    np.testing.assert_allclose(fwd.swapped().s, rev.s)


# bad files

GOOD2 = "# GHz S RI R 50\n1 0.1 0 0.9 0 0.2 0 0.3 0\n2 0.1 0 0.9 0 0.2 0 0.3 0\n"


def _w(tmp_path, text, name="bad.s2p"):
    p = tmp_path / name
    p.write_text(text)
    return p


def test_good2_reads(tmp_path):
    assert read_touchstone(_w(tmp_path, GOOD2)).f.size == 2


def test_missing_file(tmp_path):
    with pytest.raises(TouchstoneError, match="no such file"):
        read_touchstone(tmp_path / "absent.s2p")


def test_truncated_last_line(tmp_path):
    with pytest.raises(TouchstoneError, match="7 values"):
        read_touchstone(_w(tmp_path, GOOD2[: GOOD2.rindex(" 0.3")] + "\n"))


def test_short_line_mid_file(tmp_path):
    text = "# GHz S RI R 50\n1 0.1 0 0.9 0 0.2 0 0.3\n2 0.1 0 0.9 0 0.2 0 0.3 0\n"
    with pytest.raises(TouchstoneError, match="8 values"):
        read_touchstone(_w(tmp_path, text))


def test_truncated_three_port_record(tmp_path):
    text = (SKRF_DATA / "tee.s3p").read_text().splitlines()
    cut = "\n".join(text[:-1]) + "\n"  # drop the last matrix row of the last record
    with pytest.raises(TouchstoneError, match="truncated"):
        read_touchstone(_w(tmp_path, cut, "tee_cut.s3p"))


def test_three_port_short_row(tmp_path):
    text = (SKRF_DATA / "tee.s3p").read_text().splitlines()
    i = next(k for k, l in enumerate(text) if l.startswith(" ") and len(l.split()) == 6)
    text[i] = " ".join(text[i].split()[:4])
    with pytest.raises(TouchstoneError, match="4 values"):
        read_touchstone(_w(tmp_path, "\n".join(text) + "\n", "tee_short.s3p"))


@pytest.mark.parametrize("tok", ["0.9x", "0..9", "nan", "inf", "--1"])
def test_garbled_number(tmp_path, tok):
    with pytest.raises(TouchstoneError, match="number"):
        read_touchstone(_w(tmp_path, GOOD2.replace("0.9", tok, 1)))


def test_neg_inf_only_as_db_magnitude(tmp_path):
    ok = "# GHz S DB R 50\n1 -inf 0 -3 0 -3 0 -inf 0\n"
    assert read_touchstone(_w(tmp_path, ok)).s[0, 0, 0] == 0
    with pytest.raises(TouchstoneError):
        read_touchstone(_w(tmp_path, "# GHz S DB R 50\n1 -20 -inf -3 0 -3 0 -20 0\n"))
    with pytest.raises(TouchstoneError):
        read_touchstone(_w(tmp_path, "# GHz S RI R 50\n1 -inf 0 0.5 0 0.5 0 0 0\n"))


@pytest.mark.parametrize("opt,msg", [
    (None, "option line"),
    ("# GHz S XX R 50", "bad option line"),
    ("# GHz S RI R", "R with no"),
    ("# GHz S RI R -50", "positive"),
    ("# GHz Z RI R 50", "only S"),
    ("# GHz GHz S RI R 50", "bad option line"),
])
def test_bad_option_line(tmp_path, opt, msg):
    body = GOOD2.split("\n", 1)[1]
    text = body if opt is None else opt + "\n" + body
    with pytest.raises(TouchstoneError, match=msg):
        read_touchstone(_w(tmp_path, text))


def test_second_option_line(tmp_path):
    with pytest.raises(TouchstoneError, match="second option"):
        read_touchstone(_w(tmp_path, GOOD2 + "# MHz S RI R 50\n"))


@pytest.mark.parametrize("f2", ["1", "0.5"])
def test_frequencies_must_increase(tmp_path, f2):
    text = GOOD2.replace("\n2 ", f"\n{f2} ")
    with pytest.raises(TouchstoneError, match="do not increase"):
        read_touchstone(_w(tmp_path, text))


def test_no_data(tmp_path):
    with pytest.raises(TouchstoneError, match="no data"):
        read_touchstone(_w(tmp_path, "# GHz S RI R 50\n! nothing\n"))


def test_version2_refused(tmp_path):
    with pytest.raises(TouchstoneError, match="v2"):
        read_touchstone(_w(tmp_path, "[Version] 2.0\n" + GOOD2))


def test_port_count_must_agree(tmp_path):
    with pytest.raises(TouchstoneError, match="ports"):
        read_touchstone(_w(tmp_path, GOOD2), nports=3)
    with pytest.raises(TouchstoneError, match="port count"):
        read_touchstone(_w(tmp_path, GOOD2, "noext.txt"))


def test_wrong_port_count_for_file(tmp_path):
    """A 2-port file named .s3p has too few values a line for 3 ports."""
    with pytest.raises(TouchstoneError, match="values"):
        read_touchstone(_w(tmp_path, GOOD2, "two.s3p"))


def test_wrdata_bad(tmp_path):
    good = (CASES / "supply_ok" / "supply_s.txt").read_text()
    with pytest.raises(TouchstoneError, match="no such file"):
        read_wrdata_sparams(tmp_path / "absent.txt", 3)
    lines = good.splitlines()
    cut = "\n".join(lines[:-1] + [" ".join(lines[-1].split()[:20])]) + "\n"
    with pytest.raises(TouchstoneError, match="columns"):
        read_wrdata_sparams(_w(tmp_path, cut, "cut.txt"), 3)
    with pytest.raises(TouchstoneError, match="number"):
        read_wrdata_sparams(_w(tmp_path, good.replace("e-0", "e-O", 1), "garbled.txt"), 3)
    with pytest.raises(TouchstoneError, match="columns"):
        read_wrdata_sparams(_w(tmp_path, good, "ok.txt"), 2)  # a 3-port read as a 2-port
    with pytest.raises(TouchstoneError, match="no data"):
        read_wrdata_sparams(_w(tmp_path, "\n", "empty.txt"), 3)


# noise block

def noisy_amp():
    """feedback_amp with noise parameters that vary over frequency."""
    net = feedback_amp()
    f = net.frequency
    nfmin = np.linspace(0.8, 2.5, len(f))
    gopt = 0.4 * np.exp(1j * np.deg2rad(np.linspace(60, 140, len(f))))
    rn = np.linspace(8, 25, len(f))
    net.set_noise_a(f, nfmin_db=nfmin, gamma_opt=gopt, rn=rn)
    return net, nfmin, gopt, rn


def test_noise_block_from_scikit_rf(tmp_path):
    net, nfmin, gopt, rn = noisy_amp()
    got = read_touchstone(write_ts(net, tmp_path, "ri"))
    np.testing.assert_allclose(got.s, net.s, rtol=1e-9, atol=1e-12)
    n = got.noise
    np.testing.assert_allclose(n.f, net.f, rtol=1e-12)
    np.testing.assert_allclose(n.nfmin_db, nfmin, rtol=1e-9)
    np.testing.assert_allclose(n.gamma_opt, gopt, rtol=1e-9)
    np.testing.assert_allclose(n.rn, rn, rtol=1e-9)
    # NF for a 50 ohm source and for a reactive one, against scikit-rf's own
    np.testing.assert_allclose(n.nf_db(0.0, 50.0), 10 * np.log10(net.nf(50.0)), atol=1e-9)
    zs = 30 + 20j
    gs = (zs - 50) / (zs + 50)
    np.testing.assert_allclose(n.nf_db(gs, 50.0), 10 * np.log10(net.nf(zs)), atol=1e-9)


def test_write_s2p_reads_in_scikit_rf(tmp_path):
    net, nfmin, gopt, rn = noisy_amp()
    ours = read_touchstone(write_ts(net, tmp_path, "ma"))
    path = write_s2p(tmp_path / "out.s2p", ours, ["a comment"])
    ref = rf.Network(str(path))
    np.testing.assert_allclose(ref.s, net.s, rtol=1e-8)
    assert ref.noisy
    np.testing.assert_allclose(ref.nfmin_db, nfmin, atol=1e-6)
    np.testing.assert_allclose(ref.g_opt, gopt, atol=1e-5)
    np.testing.assert_allclose(ref.rn, rn, rtol=1e-6)
    back = read_touchstone(path)
    np.testing.assert_allclose(back.noise.rn, rn, rtol=1e-6)


def test_file_without_noise_has_none(tmp_path):
    assert read_touchstone(_w(tmp_path, GOOD2)).noise is None


def test_swapped_drops_noise(tmp_path):
    net, *_ = noisy_amp()
    got = read_touchstone(write_ts(net, tmp_path, "ri"))
    assert got.noise is not None and got.swapped().noise is None


NOISY2 = GOOD2 + "! noise\n1 1.5 0.3 45 0.4\n2 1.7 0.35 50 0.5\n"


def test_noise_block_minimal(tmp_path):
    n = read_touchstone(_w(tmp_path, NOISY2)).noise
    np.testing.assert_array_equal(n.f, [1e9, 2e9])
    np.testing.assert_allclose(n.rn, [20.0, 25.0])
    np.testing.assert_allclose(n.gamma_opt[0], 0.3 * np.exp(1j * np.pi / 4))


def test_noise_block_may_start_below_the_last_s_frequency(tmp_path):
    n = read_touchstone(_w(tmp_path, GOOD2 + "1.5 1.5 0.3 45 0.4\n")).noise
    np.testing.assert_array_equal(n.f, [1.5e9])


@pytest.mark.parametrize("tail,msg", [
    ("1 1.5 0.3 45\n", "4 values"),                         # a noise line cut short
    ("1 1.5 0.3 45 0.4\n2 1.5 0.3 45\n", "4 values"),
    ("1 1.5 0.3 45 0.4\n3 0.1 0 0.9 0 0.2 0 0.3 0\n", "9 values"),  # S data after the noise block
    ("2 1.5 0.3 45 0.4\n1 1.7 0.3 45 0.4\n", "do not increase"),
    ("1 1.5 1.0 45 0.4\n", "optimum reflection"),
    ("1 1.5 0.3 45 -0.4\n", "negative Rn"),
    ("1 -0.1 0.3 45 0.4\n", "negative NFmin"),
    ("1 1.5 0.3 nan 0.4\n", "number"),
])
def test_bad_noise_block(tmp_path, tail, msg):
    with pytest.raises(TouchstoneError, match=msg):
        read_touchstone(_w(tmp_path, GOOD2 + tail))


def test_five_values_above_the_last_frequency_are_a_short_record(tmp_path):
    """A cut S record is not taken for a noise line: its frequency is above the last one."""
    with pytest.raises(TouchstoneError, match="5 values"):
        read_touchstone(_w(tmp_path, GOOD2 + "3 0.1 0 0.9 0\n"))
