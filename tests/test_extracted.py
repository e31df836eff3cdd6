"""The core's extracted netlist (make extract) as signoff simulates it."""
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build/extract/core.spice"


@pytest.fixture(scope="module")
def lines():
    if not NETLIST.exists():
        pytest.fail(f"{NETLIST} is missing: run make extract")
    return [l for l in NETLIST.read_text().splitlines() if l and not l.startswith("*")]


def resistors_on(lines, net):
    return [l for l in lines if l[0] in "Rr" and net in l.split()[1:3]]


@pytest.mark.parametrize("net", ["rfin", "vdd", "vss"])
def test_esd_path_nets_carry_resistance(lines, net):
    # without the straps' resistance the PS row reads the ESD path as ideal wire
    assert resistors_on(lines, net), f"no resistor on {net}"


@pytest.mark.parametrize("net", ["g", "g1", "s", "xc", "d", "vg2", "g_cdc"])
def test_input_pair_nets_carry_resistance(lines, net):
    # a gate or source resistance that the extraction hides costs NF that no row sees
    assert resistors_on(lines, net), f"no resistor on {net}"


def test_input_pair_fingers(lines):
    # one instance with m gets one draw of the kit's dl for all its fingers: M1 goes at most four
    # to an instance, the replica one
    def fingers(gate):
        # the bias foot, also on vg1, has its source on vss
        found = [l for l in lines if l[0] in "Xx" and " sg13_lv_nmos " in l and l.split()[2] == gate
                 and "vss" not in (l.split()[1], l.split()[3])]
        return [int(l.split("m=")[1].split()[0]) if " m=" in l else 1 for l in found]
    assert sum(fingers("g1_f")) == 120 and max(fingers("g1_f")) <= 4
    assert sum(fingers("vg2_f")) == 64
    assert fingers("vg1") == [1, 1, 1, 1]


@pytest.mark.parametrize("end", ["rfin_dt", "rfin_db", "vdd_esd", "vdd_clamp", "vss_clamp"])
def test_strap_ends_are_joined_to_devices_and_straps(lines, end):
    assert resistors_on(lines, end)
    assert any(l[0] in "Xx" and end in l.split()[1:] for l in lines)


def test_every_mos_has_pre_layout_0(lines):
    mos = [l for l in lines if " sg13_lv_nmos " in l or " sg13_lv_pmos " in l]
    assert mos and all("pre_layout=0" in l.split() and l.count("pre_layout=") == 1 for l in mos)


def test_mims_are_kit_devices(lines):
    # Cdc is drawn as m kit capacitors in parallel, the other six MIMs one each
    cdc = re.search(r"^XCdc .* cap_cmim .*?(?:\bm=(\d+))?\s*$", (ROOT / "circuit/cascode.sp").read_text(), re.M)
    assert cdc, "no XCdc in circuit/cascode.sp"
    assert sum(" cap_cmim " in l for l in lines) == 6 + int(cdc.group(1) or 1)
