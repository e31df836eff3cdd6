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
    assert "X$1 vdd_esd rfin_esd vss_esd diodevdd_4kv m=1" in text
    assert "X$2 vdd_esd rfin_esd vss_esd diodevss_4kv m=1" in text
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
    # rfin alone, the vdd star as a triangle, the two vss straps; no inner node is left
    assert len(rs) == 6
    assert rs[frozenset(("rfin", "rfin_esd"))] == pytest.approx(0.02)
    g_esd, g_clamp, g_port = 1 / 0.03, 1 / 0.04, 1 / 0.5
    total = g_esd + g_clamp + g_port
    assert rs[frozenset(("vdd_esd", "vdd_clamp"))] == pytest.approx(total / (g_esd * g_clamp))
    assert rs[frozenset(("vdd", "vdd_esd"))] == pytest.approx(total / (g_esd * g_port))
    assert rs[frozenset(("vss_clamp", "vss"))] == pytest.approx(0.03)
    assert frozenset(("vss_clamp", "vss_esd")) not in rs


def test_series_inner_nodes_add_and_islands_drop():
    straps = (CASES / "straps.spice").read_text().replace(
        "Rext_1 rfin rfin_esd 0.02", "Rext_1 rfin \\$1 0.005\nRext_7 \\$1 rfin_esd 0.015\nRext_8 \\$5 \\$6 1")
    rs = resistors(merged(straps=straps))
    assert rs[frozenset(("rfin", "rfin_esd"))] == pytest.approx(0.02)
    assert len(rs) == 6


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
        "C$6 g1", "X$8 \\$7 g1 vss vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=1\n"
        "X$9 \\$7 g1 vss vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=1\nC$6 g1")
    text = merged(cap=cap)
    m1 = [l for l in text.splitlines() if "\\$7 g1 vss vss" in l]
    assert len(m1) == 1 and m1[0].startswith("X$5 ") and m1[0].endswith("pre_layout=0 m=3")
    # the two clamp fingers differ in orientation, so they stay apart
    assert lines_of(text, "X$3 ") and lines_of(text, "X$4 ")
