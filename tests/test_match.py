"""sizing/match.py: its copy of the extracted core, and a failed run."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "sizing"))
import match  # noqa: E402

CORE = r""".subckt core rfin g s d rfout vdd vddc vss iref g1 gc vg1 vg2 x y r k f
X$1 g g1 cap_cmim w=3.45e-05 l=3.45e-05 m=1
X$17 d rfout cap_cmim w=1.18e-05 l=1.18e-05 m=1
X$38 \$10 vg1 \$8 vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=0
X$47 g1 vg1 vss rppd w=5e-07 l=4e-05 ps=0 b=0 m=1
X$81 \$11 g1 s vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=0
X$82 s g1 \$11 vss sg13_lv_nmos w=3.66e-06 l=1.3e-07 pre_layout=0 m=29
Cext_35 g g1 2.6795f
.ends core
"""


def point(**change):
    return match.realise({**match.START, **change})


def test_cdc_splits_at_the_pcell_limit():
    assert match.cap_devices(7.9) == (1, 72.09)
    count, side = match.cap_devices(12.0)
    assert count == 2 and side < match.CMIM_MAX_SIDE
    assert count * match.CMIM_DENSITY * side ** 2 == pytest.approx(12.0, rel=1e-3)


def test_core_copy_sets_the_input_network():
    q = point(cdc=12.0, cout=0.3, rb=23.04, m1_scale=1.5)
    lines = match.core_copy(CORE, q).splitlines()
    side = q["cdc_side"]
    assert lines[1] == f"X$1 g g1 cap_cmim w={side}u l={side}u m=2"
    assert lines[2] == "X$17 d rfout cap_cmim w=14.05u l=14.05u m=1"
    assert lines[4] == "X$47 g1 vg1 vss rppd w=5e-07 l=23.0u ps=0 b=0 m=1"
    # M1's fingers scale, the replica's do not
    assert lines[3].endswith("pre_layout=0")
    assert lines[5].endswith("m=1.5") and lines[6].endswith("m=43.5")
    assert lines[-2:] == [match.PAD_DC, ".ends core"]


def test_pad_path_added_once():
    once = match.core_copy(CORE, point())
    assert match.core_copy(once, point()).count("rppd w=0.5u l=40u") == 1


def test_missing_cdc_fails():
    with pytest.raises(match.SimulationError, match="Cdc"):
        match.core_copy(CORE.replace("X$1 g g1", "X$1 g x9"), point())


def test_failed_run_raises(tmp_path, monkeypatch):
    monkeypatch.setattr(match, "OUT", tmp_path)
    deck = ("broken\nR1 a 0 1k\nV1 a 0 1\n.control\nop\nlet x = nosuchvector\n"
            'echo "inoise = $&x"\n.endc\n.end\n')
    with pytest.raises(match.SimulationError, match="nosuchvector"):
        match.run_job(("tt", "noise", deck, "", ""))
