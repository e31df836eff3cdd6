"""The core's extracted netlist (make extract) as signoff simulates it."""
from pathlib import Path

import pytest

NETLIST = Path(__file__).resolve().parents[1] / "build/extract/core.spice"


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


@pytest.mark.parametrize("end", ["rfin_esd", "vdd_esd", "vdd_clamp", "vss_clamp"])
def test_strap_ends_are_joined_to_devices_and_straps(lines, end):
    assert resistors_on(lines, end)
    assert any(l[0] in "Xx" and end in l.split()[1:] for l in lines)


def test_every_mos_has_pre_layout_0(lines):
    mos = [l for l in lines if " sg13_lv_nmos " in l or " sg13_lv_pmos " in l]
    assert mos and all("pre_layout=0" in l.split() and l.count("pre_layout=") == 1 for l in mos)


def test_mims_are_kit_devices(lines):
    assert sum(" cap_cmim " in l for l in lines) == 7
