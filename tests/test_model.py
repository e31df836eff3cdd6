import copy
import json
import math

import numpy as np
import pytest

from matchguard import model
from matchguard.model import F0, T0, Z0, ModelError
from matchguard.characterise import failures
from matchguard.netlist import NetlistError, flatten, read_subckts, spice_number

OPEN = {"r": 1e15}
SHORT = {"c": 1.0}
W0 = 2 * math.pi * F0

# matched input: Re(Zin) = gm LS / Cgs = 50 ohm, resonant with LG + LS at F0
CGS = 100e-15
LS = 0.5e-9
GM = Z0 * CGS / LS
LG = 1 / (W0 ** 2 * CGS) - LS


def pairs(matrix):
    return [[[complex(x).real, complex(x).imag] for x in row] for row in np.asarray(matrix)]


def device(gm, cgs=0.0, cgd=0.0, gds=0.0):
    """Terminals (g, d, s), bulk at ground, as y = g + j w c at F0."""
    g = np.array([[0, 0, 0], [gm, gds, -gm - gds], [-gm, -gds, gm + gds]], dtype=float)
    c = np.array([[cgs + cgd, -cgd, -cgs], [-cgd, cgd, 0], [-cgs, 0, cgs]], dtype=float)
    return g + 1j * W0 * c


def base_table(lg_r=0.0):
    return {
        "corner": "test",
        "temp_c": 27.0,
        "parts": {
            "lg": {"r": lg_r, "l": LG},
            "ls": {"l": LS},
            "ld": {"l": 2e-9},
            "cdc": SHORT,
            "rb": OPEN,
            "cout": SHORT,
            "bond_wire": {"l": 1e-9},
            "pad_load": OPEN,
            "out_load": OPEN,
        },
        "pad": {"f_hz": F0, "y": pairs(np.zeros((2, 2)))},
        "m1": {"f_hz": F0, "y": pairs(device(GM, CGS)), "cy": pairs(np.zeros((2, 2))),
               "series": [[3, 0, 0.0]]},
        "m2": {"f_hz": F0, "y": pairs(device(1.0)), "cy": pairs(np.zeros((2, 2))),
               "series": [[3, 0, 0.0]]},
    }


def load(table, tmp_path, name="params.json"):
    path = tmp_path / name
    path.write_text(json.dumps(table))
    return model.load_params(path)


# match and gain

def test_lossless_matched_input_gives_no_reflection_at_centre(tmp_path):
    p = load(base_table(), tmp_path)
    assert abs(model.s_params(p, F0)[0, 0]) < 1e-6
    assert abs(model.s_params(p, 5.2e9)[0, 0]) > 0.1


def test_s21_is_forward_and_s12_reverse(tmp_path):
    s = model.s_params(load(base_table(), tmp_path), F0)
    assert abs(s[1, 0]) > 1
    assert abs(s[0, 1]) < 1e-6


def test_matched_gain_follows_the_input_q(tmp_path):
    # at resonance vgs = E Q with Q = 1 / (w Cgs 2 Z0); all of i_d reaches the 50 ohm load
    p = load(base_table(), tmp_path)
    q = 1 / (W0 * CGS * 2 * Z0)
    expected = 2 * GM * q * Z0
    assert model.s21_db(p) == pytest.approx(20 * math.log10(expected), abs=0.01)


def test_a_factor_of_two_in_gm_shows(tmp_path):
    table = base_table()
    doubled = copy.deepcopy(table)
    doubled["m1"]["y"] = pairs(device(2 * GM, CGS))
    p, q = load(table, tmp_path, "a.json"), load(doubled, tmp_path, "b.json")
    assert abs(model.s21_db(q) - model.s21_db(p)) > 1
    assert 20 * math.log10(abs(model.s_params(q, F0)[0, 0])) > -20


def test_swapped_drain_and_source_of_m1_shows(tmp_path):
    table = base_table()
    swapped = copy.deepcopy(table)
    order = [0, 2, 1]
    swapped["m1"]["y"] = pairs(device(GM, CGS)[np.ix_(order, order)])
    p, q = load(table, tmp_path, "a.json"), load(swapped, tmp_path, "b.json")
    assert abs(model.s21_db(q) - model.s21_db(p)) > 3
    assert 20 * math.log10(abs(model.s_params(q, F0)[0, 0])) > -3


# noise

def test_noiseless_devices_leave_the_coil_loss_alone(tmp_path):
    r = W0 * LG / 10
    p = load(base_table(lg_r=r), tmp_path)
    expected = 10 * math.log10(1 + r * p.temp_k / (Z0 * T0))
    assert model.nf_db(p) == pytest.approx(expected, abs=1e-6)


def test_lossless_noiseless_network_has_no_noise_figure(tmp_path):
    assert model.nf_db(load(base_table(), tmp_path)) == pytest.approx(0.0, abs=1e-6)


TWO_PORT_Y = np.array([[2e-3 + 8e-3j, -1e-4j], [0.06 - 0.01j, 2e-3 + 3e-3j]])


def test_noise_parameters_round_trip():
    fmin, rn, yopt = 10 ** (1.3 / 10), 12.0, 0.012 - 0.009j
    cy = model.ca_to_cy(TWO_PORT_Y, fmin, rn, yopt, 310.0)
    back = model.noise_parameters(TWO_PORT_Y, cy, 310.0)
    assert back[0] == pytest.approx(fmin, rel=1e-9)
    assert back[1] == pytest.approx(rn, rel=1e-9)
    assert back[2] == pytest.approx(yopt, rel=1e-9)


@pytest.mark.parametrize("ys", [0.02, 0.012 - 0.009j, 0.005 + 0.01j, 0.05 - 0.03j])
def test_nodal_noise_figure_matches_the_noise_parameters(ys):
    fmin, rn, yopt = 10 ** (1.3 / 10), 12.0, 0.012 - 0.009j
    cy = model.ca_to_cy(TWO_PORT_Y, fmin, rn, yopt, T0)
    y3 = np.zeros((3, 3), dtype=complex)
    y3[:2, :2] = TWO_PORT_Y
    y3[:2, 2] = -TWO_PORT_Y.sum(axis=1)
    y3[2, :] = -y3[:2, :].sum(axis=0)

    net = model.Network()
    net.admittance("in", "0", ys, T0, "source")
    net.admittance("out", "0", 1 / Z0, None, "load")
    net.device("in", "out", "0", y3, cy, "dut")
    z = net.impedance()
    row = z[net.index["out"]]
    power = {}
    for node_pairs, cov, label in net.noise:
        h = row @ net.incidence(node_pairs)
        power[label] = float(np.real(h @ cov @ h.conj()))
    f = 1 + power["dut"] / power["source"]
    expected = fmin + rn / ys.real * abs(ys - yopt) ** 2
    assert f == pytest.approx(expected, rel=1e-9)


# IIP3

def iip3_table(m1_series, ls=1e-15, gm2=1.0, m2_series=((3, 0, 0.0),), gds1=0.0):
    # gate open behind a short LG, no degeneration: vgs = EMF, and the drain current reaches
    # the load whole, so IIP3 is the classical A^2 = 4 g1 / (3 g3) at the gate
    table = base_table()
    table["parts"]["lg"] = {"l": 1e-15}
    table["parts"]["ls"] = {"l": ls}
    table["m1"]["y"] = pairs(device(0.05, gds=gds1))
    table["m1"]["series"] = [list(t) for t in m1_series]
    table["m2"]["y"] = pairs(device(gm2))
    table["m2"]["series"] = [list(t) for t in m2_series]
    return table


CUBIC = [(3, 0, 0.05)]


def iip3(tmp_path, name, *args, **kwargs):
    return model.iip3_dbm(load(iip3_table(*args, **kwargs), tmp_path, name))


def test_iip3_of_a_memoryless_cubic(tmp_path):
    expected = 10 * math.log10(4 * 0.05 / (3 * 0.05) / (8 * Z0) / 1e-3)
    assert iip3(tmp_path, "a.json", CUBIC) == pytest.approx(expected, abs=0.01)


def test_iip3_second_order_returns_only_through_feedback(tmp_path):
    plain = iip3(tmp_path, "a.json", CUBIC)
    assert iip3(tmp_path, "b.json", CUBIC + [(2, 0, 0.2)]) == pytest.approx(plain, abs=1e-6)
    degenerated = iip3(tmp_path, "c.json", CUBIC + [(2, 0, 0.2)], ls=0.5e-9)
    reference = iip3(tmp_path, "d.json", CUBIC, ls=0.5e-9)
    assert abs(degenerated - reference) > 0.5


def test_iip3_drain_terms_show_only_where_the_drain_swings(tmp_path):
    cross = CUBIC + [(2, 1, 0.5)]
    held = iip3(tmp_path, "a.json", CUBIC)
    assert iip3(tmp_path, "b.json", cross, gm2=1e6) == pytest.approx(held, abs=1e-3)
    assert abs(iip3(tmp_path, "c.json", cross, gm2=0.02) - iip3(tmp_path, "d.json", CUBIC, gm2=0.02)) > 0.5


def test_iip3_follows_the_cascode_device(tmp_path):
    # M2's own IM3 current returns through M2 unless M1's drain offers it another path
    m2 = [(3, 0, 0.05)]
    assert iip3(tmp_path, "a.json", CUBIC, m2_series=m2) == pytest.approx(iip3(tmp_path, "b.json", CUBIC), abs=1e-6)
    leaky = iip3(tmp_path, "c.json", CUBIC, gm2=0.05, gds1=0.05)
    assert abs(iip3(tmp_path, "d.json", CUBIC, gm2=0.05, gds1=0.05, m2_series=m2) - leaky) > 0.1


def test_gate_conductance_scales_with_frequency():
    y = device(GM, CGS)
    y[0] += [1e-4, 0, -1e-4]
    y[2] -= [1e-4, 0, -1e-4]
    d = model.Device(y.real.copy(), y.imag / W0, np.zeros((2, 2)), F0)
    assert d.y(F0 / 10)[0, 0].real == pytest.approx(1e-6)
    assert d.y(F0)[0, 0].real == pytest.approx(1e-4)
    assert np.allclose(d.y(F0 / 10).sum(axis=0), 0)


# parameter file

def test_missing_file_fails(tmp_path):
    with pytest.raises(ModelError, match="no parameter file"):
        model.load_params(tmp_path / "none.json")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "params.json"
    path.write_text('{"parts": {"lg": ')
    with pytest.raises(ModelError, match="not JSON"):
        model.load_params(path)


@pytest.mark.parametrize("edit, message", [
    (lambda t: t["parts"].pop("ls"), "no part 'ls'"),
    (lambda t: t["parts"]["lg"].update(l="two nH"), "not a number"),
    (lambda t: t["parts"]["ld"].update(l=-1e-9), "none negative"),
    (lambda t: t.pop("temp_c"), "no 'temp_c'"),
    (lambda t: t["m1"].pop("series"), "no series"),
    (lambda t: t["m2"].update(series=[[1, 0, 0.05]]), "order 2 or 3"),
    (lambda t: t["m2"].update(series=[[2, "x", 0.05]]), "not rows"),
    (lambda t: t["m1"].update(y=[[1, 2]]), "expected"),
    (lambda t: t.pop("pad"), "no pad"),
])
def test_incomplete_parameters_fail(tmp_path, edit, message):
    table = base_table()
    edit(table)
    with pytest.raises(ModelError, match=message):
        load(table, tmp_path)


def test_no_supply_path_fails(tmp_path):
    with pytest.raises(ModelError, match="supply"):
        model.rejection_db(load(base_table(), tmp_path))


def test_main_reports_a_bad_file(tmp_path, capsys):
    assert model.main([str(tmp_path / "none.json")]) == 1
    assert "no parameter file" in capsys.readouterr().err


def test_main_prints_every_figure(tmp_path, capsys):
    path = tmp_path / "params.json"
    table = base_table(lg_r=W0 * LG / 10)
    table["m1"]["series"] = [[3, 0, 0.05]]
    table["decap"] = [{"a": "vdd", "b": "vddc", "r": 2.0}]
    path.write_text(json.dumps(table))
    assert model.main([str(path)]) == 0
    names = [line.split(" = ")[0] for line in capsys.readouterr().out.splitlines()]
    assert names == ["nf_model_db", "s21_model_db", "s11_max_db", "rejection_model_db", "iip3_dbm"]


# netlist

NETLIST = """\
* two levels
.subckt pair a b vss w=2u
R1 a mid 10k
Xm mid b vss vss sg13_lv_nmos w={w} l=0.13u
+ ng=2
.ends
.subckt top in out vss
Xp in n1 vss pair
C1 n1 out 1p ; coupling
.ends
"""


def test_flatten_names_and_maps_nets(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST)
    elements = flatten(read_subckts(path), "top")
    assert [e.name for e in elements] == ["xp.r1", "xp.xm", "c1"]
    assert elements[0].nodes == ["in", "xp.mid"]
    assert elements[1].nodes == ["xp.mid", "n1", "0", "0"]
    assert elements[1].params == "w={w} l=0.13u ng=2"
    assert elements[2].model == "1p"


def test_flatten_rejects_a_port_count_mismatch(tmp_path):
    path = tmp_path / "net.spice"
    path.write_text(NETLIST.replace("Xp in n1 vss pair", "Xp in n1 pair"))
    with pytest.raises(NetlistError, match="ports"):
        flatten(read_subckts(path), "top")


@pytest.mark.parametrize("text, value", [("10k", 1e4), ("1.5meg", 1.5e6), ("2u", 2e-6), ("3.3pF", 3.3e-12), ("1e-9", 1e-9)])
def test_spice_number(text, value):
    assert spice_number(text) == pytest.approx(value)


def test_spice_number_rejects_words():
    with pytest.raises(NetlistError):
        spice_number("{w}")


# block simulations

def test_gmin_stepping_is_not_a_failure():
    log = ("Warning: singular matrix:  check node xdut.g1\n\nNote: Starting dynamic gmin stepping\n"
           "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 1\n")
    assert failures(log) == []


@pytest.mark.parametrize("line", [
    "Error: no such vector nfmin",
    "doAnalyses: TRAN:  Timestep too small; time = 1e-09, timestep = 1e-21: trouble with node",
    "op simulation(s) aborted",
    "Warning: Dynamic gmin stepping failed\nError: dc operating point did not converge",
])
def test_failed_analyses_are_found(line):
    assert failures("Circuit: x\n" + line + "\n")
