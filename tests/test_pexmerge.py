import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
from pexmerge import MergeError, merge, schematic_ports  # noqa: E402

CASES = ROOT / "tests/cases/pex"


def merged(cap=None, straps=None):
    cap = cap if cap is not None else (CASES / "cap.spice").read_text()
    straps = straps if straps is not None else (CASES / "straps.spice").read_text()
    return merge(cap, straps, schematic_ports(CASES / "core.sp", "core"))


def lines_of(text, start):
    return [l for l in text.splitlines() if l.startswith(start)]


def test_ports_in_schematic_order():
    assert ".subckt core rfin vdd vss gc g1" in merged().splitlines()


def test_esd_pins_and_clamp_fingers_move_to_strap_ends():
    text = merged()
    assert "X$1 vdd_esd rfin_dt vss_esd diodevdd_4kv m=1" in text
    assert "X$2 vdd_esd rfin_db vss_esd diodevss_4kv m=1" in text
    assert lines_of(text, "X$3 ")[0].startswith("X$3 vdd_clamp gc vss_clamp vss sg13_lv_nmos")
    # a finger drawn the other way round keeps its own orientation
    assert lines_of(text, "X$4 ")[0].startswith("X$4 vss_clamp gc vdd_clamp vss sg13_lv_nmos")
    # a MOS off the clamp's gate, or on it but off the rails (the keeper), stays where it was
    assert lines_of(text, "X$7 ")[0].startswith("X$7 \\$8 gc \\$9 vss sg13_lv_nmos")
    assert lines_of(text, "X$5 ")[0].startswith("X$5 \\$7 g1 vss vss")


def test_every_mos_gets_pre_layout_0_once():
    text = merged()
    for line in lines_of(text, "X$3 ") + lines_of(text, "X$4 ") + lines_of(text, "X$5 "):
        assert line.count("pre_layout=") == 1 and line.endswith("pre_layout=0")


def resistors(text):
    return {frozenset(l.split()[1:3]): float(l.split()[3]) for l in lines_of(text, "Rstrap")}


def test_network_is_reduced_to_its_strap_ends():
    rs = resistors(merged())
    # the pad bar's two ends, the vdd star as a triangle, the two vss straps; no inner node is left
    assert len(rs) == 7
    assert rs[frozenset(("rfin", "rfin_dt"))] == pytest.approx(0.02)
    assert rs[frozenset(("rfin_dt", "rfin_db"))] == pytest.approx(0.01)
    g_esd, g_clamp, g_port = 1 / 0.03, 1 / 0.04, 1 / 0.5
    total = g_esd + g_clamp + g_port
    assert rs[frozenset(("vdd_esd", "vdd_clamp"))] == pytest.approx(total / (g_esd * g_clamp))
    assert rs[frozenset(("vdd", "vdd_esd"))] == pytest.approx(total / (g_esd * g_port))
    assert rs[frozenset(("vss_clamp", "vss"))] == pytest.approx(0.03)
    assert frozenset(("vss_clamp", "vss_esd")) not in rs


def test_series_inner_nodes_add_and_islands_drop():
    straps = (CASES / "straps.spice").read_text().replace(
        "Rext_1 rfin rfin_dt 0.02", "Rext_1 rfin \\$1 0.005\nRext_8 \\$1 rfin_dt 0.015\nRext_9 \\$5 \\$6 1")
    rs = resistors(merged(straps=straps))
    assert rs[frozenset(("rfin", "rfin_dt"))] == pytest.approx(0.02)
    assert len(rs) == 7


def test_capacitors_and_mim_kept_and_stub_dropped():
    text = merged()
    assert "Cext_1 vdd vss 375.8f" in text and "C$6 g1 vss cap_cmim w=20u l=20u" in text
    assert ".SUBCKT diodevdd_4kv" not in text


def test_strap_view_missing_an_end_fails():
    straps = (CASES / "straps.spice").read_text().replace("Rext_5 vss_clamp vss 0.03\n", "")
    straps = straps.replace(" vss_clamp\n", "\n", 1)
    with pytest.raises(MergeError, match="vss_clamp"):
        merged(straps=straps)


def test_strap_view_with_a_device_fails():
    straps = (CASES / "straps.spice").read_text().replace(".ENDS", "C1 vdd vss 1p\n.ENDS")
    with pytest.raises(MergeError, match="more than resistors"):
        merged(straps=straps)


def test_garbled_or_truncated_netlists_fail():
    cap = (CASES / "cap.spice").read_text()
    with pytest.raises(MergeError):
        merged(cap=cap.replace(".ENDS core", ""))
    with pytest.raises(MergeError):
        merged(cap=cap.replace(".SUBCKT core", ".SUBCKT other"))
    with pytest.raises(MergeError, match="ports differ"):
        merged(cap=cap.replace("vss gc rfin vdd g1", "vss gc rfin vdd"))
    with pytest.raises(MergeError):
        merged(straps="")


def test_esd_cell_on_an_unexpected_net_fails():
    cap = (CASES / "cap.spice").read_text().replace("X$1 vdd rfin vss", "X$1 vdd g1 vss")
    with pytest.raises(MergeError, match="expected rfin"):
        merged(cap=cap)


def test_parallel_fingers_become_one_instance_with_m():
    cap = (CASES / "cap.spice").read_text().replace(
        "C$6 g1", "X$8 \\$8 gc \\$9 vss sg13_lv_nmos w=4e-06 l=1.3e-07\n"
        "X$9 \\$8 gc \\$9 vss sg13_lv_nmos w=4e-06 l=1.3e-07\nC$6 g1")
    text = merged(cap=cap)
    keeper = [l for l in text.splitlines() if "\\$8 gc \\$9 vss" in l]
    assert len(keeper) == 1 and keeper[0].startswith("X$7 ") and keeper[0].endswith("pre_layout=0 m=3")
    # the two clamp fingers differ in orientation, so they stay apart
    assert lines_of(text, "X$3 ") and lines_of(text, "X$4 ")


def merged_input(cap=None, inputs=None):
    cap = cap if cap is not None else (CASES / "cap_in.spice").read_text()
    inputs = inputs if inputs is not None else (CASES / "input.spice").read_text()
    return merge(cap, (CASES / "straps.spice").read_text(), schematic_ports(CASES / "core_in.sp", "core"), inputs)


def test_input_view_fingers_replace_the_pair():
    text = merged_input()
    fingers = lines_of(text, "Xin")
    assert len(fingers) == 3
    assert not [l for l in lines_of(text, "X$") if " g1 " in l and "sg13_lv_nmos" in l]
    # every finger hangs on its net's shared node, on vss
    assert {l.split()[2] for l in fingers} == {"g1_f", "vg2_f"}
    assert all(l.split()[4] == "vss" for l in fingers)
    assert all(l.endswith("pre_layout=0") for l in fingers)


def test_cascode_net_and_cdc_move_to_the_input_view_ends():
    text = merged_input()
    assert "Cext_3 xc vss 12.5f" in text
    assert "X$15 g1 g_cdc cap_cmim w=7e-05 l=7e-05 m=1" in text
    assert "Cext_4 g vss 40f" in text


def test_each_net_is_its_power_equivalent_resistance():
    rs = {tuple(l.split()[1:3]): float(l.split()[3]) for l in lines_of(merged_input(), "Rin_")}
    # g1: 1 A through 0.2 + 0.3 + 0.5 ohm, then half an ampere through 10 and 20 ohm: drops of 6
    # and 11 V, 8.5 V on average
    assert rs[("g1", "g1_f")] == pytest.approx(8.5)
    assert rs[("xc", "xc_f")] == pytest.approx(0.01 + (0.02 + 0.03) / 4)
    assert rs[("s", "s_f")] == pytest.approx(0.15)
    assert rs[("d", "d_f")] == pytest.approx(0.4) and rs[("vg2", "vg2_f")] == pytest.approx(5)
    # an end to end strap with no device is one resistor
    assert rs[("g", "g_cdc")] == pytest.approx(0.01)
    assert len(rs) == 6
    text = merged_input()
    # the island that reaches no end is dropped, and no kpex node name is left
    assert "$99" not in text and "|" not in text and ".P0" not in text


def test_m1_fingers_go_four_to_an_instance():
    cap = (CASES / "cap_in.spice").read_text()
    inputs = (CASES / "input.spice").read_text()
    extra_cap, extra_in = [], []
    for k in range(9):
        extra_cap.append(f"X$3{k} \\$11 g1 s vss sg13_lv_nmos w=1.83e-06 l=1.3e-07 as=3.477e-13")
        extra_in.append(f"X$3{k} xc.P0.nSD g1.P0.GatPoly s.P0.nSD sub! sg13_lv_nmos w=1.83e-06 l=1.3e-07 as=3.477e-13")
    cap = cap.replace("X$12 ", "\n".join(extra_cap) + "\nX$12 ")
    inputs = inputs.replace("X$3 ", "\n".join(extra_in) + "\nX$3 ")
    text = merged_input(cap=cap, inputs=inputs)
    m1 = [l for l in lines_of(text, "Xin") if " g1_f " in l]
    counts = sorted(int(l.split("m=")[1]) if "m=" in l else 1 for l in m1)
    # ten alike go 4, 4 and 2, the one drawn the other way round alone: eleven fingers in all
    assert sum(counts) == 11 and max(counts) == 4


def test_replica_fingers_stay_apart():
    text = merged_input()
    assert lines_of(text, "X$13 ") and lines_of(text, "X$14 ")
    assert not [l for l in lines_of(text, "X$13 ") if "m=" in l]


def test_input_view_and_capacitance_netlist_must_agree():
    cap = (CASES / "cap_in.spice").read_text()
    with pytest.raises(MergeError, match="fingers"):
        merged_input(cap=cap.replace("X$11 s g1", "X$11 s vg1"))
    inputs = (CASES / "input.spice").read_text()
    with pytest.raises(MergeError, match="lacks the ends"):
        merged_input(inputs=inputs.replace(" g g_cdc", " g"))
    with pytest.raises(MergeError, match="on no end's network"):
        merged_input(inputs=inputs.replace("Rext_12 d d.P0.nSD 0.4\n", ""))
    with pytest.raises(MergeError, match="more than MOS"):
        merged_input(inputs=inputs.replace(".ENDS", "C1 d s 1f\n.ENDS"))
