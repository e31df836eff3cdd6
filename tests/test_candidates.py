"""tools/candidates.py reads the candidates' run folders and refuses what it cannot read."""

import sys

import pytest

from conftest import ROOT

sys.path.insert(0, str(ROOT / "tools"))
import candidates  # noqa: E402

CONFIG = """kind = "models"
kit = "ihp-sg13g2"
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 25
[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -40
"""


def pair_log(n_t, n_b, volts=3.0, c_ff=350.0):
    names = candidates.FIGURES["pair"]
    values = {name: volts for name in names}
    values.update(c_ff=c_ff + 40 * (n_t - 5) + 70 * (n_b - 2), g_ms=0.08, n_t=n_t, n_b=n_b)
    return "Circuit: * run\n" + "".join(f"{name} = {values[name]}\n" for name in names)


def npn_log(bench, takeover=True):
    lines = [f"{name} = 1.5" for name in candidates.FIGURES[bench] if name != "takeover_found"]
    lines.append(f"takeover_found = {1 if takeover else 0}")
    if takeover:
        lines += [f"{name} = 2.0" for name in candidates.TAKEOVER]
    return "\n".join(lines) + "\n"


def write(root, group, bench, run, text):
    folder = root / group / "spec" / bench / run
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "run.log").write_text(text)
    return folder


@pytest.fixture
def project(tmp_path):
    config = tmp_path / "candidates.toml"
    config.write_text(CONFIG)
    out = tmp_path / "out"
    for corner in ("tt", "ss_cold"):
        for n_t, n_b in ((5, 2), (5, 3)):
            write(out, "pair", "pair", f"{corner}_n_b_{n_b}.0_n_t_{n_t}.0", pair_log(n_t, n_b))
        for bench in ("npn_ps", "npn_pd"):
            write(out, "npn", bench, f"{corner}_chain_1.0_npn_m_2.0_rb_sq_4.0", npn_log(bench))
    return config, out


def test_folder_names_with_underscores():
    corner, params = candidates.split_name("ss_cold_chain_2.0_npn_m_5.0_rb_sq_20.0", ["tt", "ss", "ss_cold"])
    assert corner == "ss_cold"
    assert params == {"chain": 2.0, "npn_m": 5.0, "rb_sq": 20.0}


def test_reads_every_point(project):
    full, short, curve, failures = candidates.summarise(*project)
    assert failures == []
    pair = {p: v for b, p, v in curve if b == "pair"}
    assert pair[(5.0, 3.0)]["c_over"] == pytest.approx(70.0)
    assert pair[(5.0, 2.0)]["ns"] == pytest.approx(3.0)
    npn = [v for b, p, v in curve if b == "npn"]
    assert npn[0]["c_path"] == pytest.approx(1.5)


def test_aborted_run_is_kept_and_fails(project):
    config, out = project
    log = out / "npn" / "spec" / "npn_ps" / "tt_chain_1.0_npn_m_2.0_rb_sq_4.0" / "run.log"
    log.write_text("The temperature limiting function received NaN.\n"
                   "doAnalyses: TRAN:  Timestep too small; time = 1.06e-08\n"
                   "tran simulation(s) aborted\n" + npn_log("npn_ps"))
    full, short, curve, failures = candidates.summarise(config, out)
    assert len(failures) == 1 and "Timestep too small" in failures[0]
    assert [v for b, p, v in curve if b == "npn"] == [None]
    assert "aborted: doAnalyses" in "".join(full)
    assert candidates.main([str(config), str(out)]) == 1


def test_nan_warning_of_a_converged_run_is_no_abort(project):
    config, out = project
    log = out / "pair" / "spec" / "pair" / "tt_n_b_3.0_n_t_5.0" / "run.log"
    log.write_text("The temperature limiting function received NaN.\n" + pair_log(5, 3))
    full, short, curve, failures = candidates.summarise(config, out)
    assert failures == []


def test_signoff_reported_failure_voids_the_run(project):
    config, out = project
    (out / "pair.txt").write_text(
        "pair tt n_b=2.0 n_t=5.0: c_ff=350, g_ms=0.08\n"
        "pair tt n_b=3.0 n_t=5.0: ngspice: Error: something\n"
        "pair ss_cold n_b=2.0 n_t=5.0: c_ff=350, g_ms=0.08\n"
        "pair ss_cold n_b=3.0 n_t=5.0: c_ff=420, g_ms=0.09\n")
    full, short, curve, failures = candidates.summarise(config, out)
    assert len(failures) == 1 and "ngspice: Error" in failures[0]


@pytest.mark.parametrize("text, says", [
    (None, "aborted"),
    ("c_ff = 1..2\n", "unparsed"),
    ("c_ff = nan\n", "is nan"),
    ("c_ff = 300\n", "missing figures"),
])
def test_unreadable_runs(project, text, says):
    config, out = project
    folder = out / "pair" / "spec" / "pair" / "tt_n_b_3.0_n_t_5.0"
    (folder / "run.log").unlink()
    if text is not None:
        (folder / "run.log").write_text(text)
        with pytest.raises(candidates.Failure, match=says):
            candidates.summarise(config, out)
    else:
        full, short, curve, failures = candidates.summarise(config, out)
        assert "no run.log" in failures[0]


def test_missing_corner_fails(project):
    config, out = project
    folder = out / "npn" / "spec" / "npn_pd" / "ss_cold_chain_1.0_npn_m_2.0_rb_sq_4.0"
    (folder / "run.log").unlink()
    folder.rmdir()
    with pytest.raises(candidates.Failure, match="no run at ss_cold"):
        candidates.summarise(config, out)


def test_reference_pair_must_be_there(project):
    config, out = project
    for corner in ("tt", "ss_cold"):
        folder = out / "pair" / "spec" / "pair" / f"{corner}_n_b_2.0_n_t_5.0"
        (folder / "run.log").unlink()
        folder.rmdir()
    with pytest.raises(candidates.Failure, match="today's"):
        candidates.summarise(config, out)
