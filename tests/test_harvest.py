import os
from concurrent.futures import ThreadPoolExecutor
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import harvest  # noqa: E402
import macro_runs  # noqa: E402


def period(**changes):
    values = {"esto_nj": 40.0, "ectl_nj": 3.0, "esrc_nj": 60.0, "window_us": 3500.0,
              "clocks": 200.0, "openings": 2.0, "zcs_worst_pct": 4.0, "pad_low_v": -0.1,
              "pad_over_v": 0.05, "precharge_v": 1.2, "pb_peak_v": 2.2, "idle_ctl_na": 150.0}
    values.update(changes)
    return values


SEQUENCER = {"clock_pj": 0.85, "static_na": 20.0}


def test_sequencer_energy_scales_with_clocks_and_window():
    # 200 clocks of 0.85 pJ and 20 nA at 1.2 V over 3.5 ms
    assert harvest.sequencer_nj(period(), SEQUENCER, 1.2) == pytest.approx(0.17 + 0.084)
    doubled = harvest.sequencer_nj(period(clocks=400.0), SEQUENCER, 1.2)
    assert doubled == pytest.approx(0.34 + 0.084)


def test_net_energy_gain_efficiency_and_power():
    plain = period(esto_nj=20.0, ectl_nj=2.0, clocks=100.0)
    invest = period(esto_nj=40.0, ectl_nj=3.0)
    result = harvest.combine(plain, invest, SEQUENCER, 1.2)
    net_plain = 20.0 - 2.0 - (0.085 + 0.084)
    net_invest = 40.0 - 3.0 - (0.17 + 0.084)
    assert result["net_plain_nj"] == pytest.approx(net_plain)
    assert result["net_invest_nj"] == pytest.approx(net_invest)
    assert result["invest_gain"] == pytest.approx(net_invest/net_plain)
    assert result["efficiency_pct"] == pytest.approx(100*net_invest/60.0)
    # 3.254 nJ over 3.5 ms
    assert result["controller_power_uw"] == pytest.approx(3.254/3500*1e3)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_of_both_periods(swap):
    first = period(zcs_worst_pct=3.0, pad_low_v=-0.2, pad_over_v=0.1)
    second = period(zcs_worst_pct=7.0, pad_low_v=-0.05, pad_over_v=0.25)
    plain, invest = (second, first) if swap else (first, second)
    result = harvest.combine(plain, invest, SEQUENCER, 1.2)
    assert result["zcs_residual_pct"] == 7.0
    assert result["pad_low_v"] == -0.2
    assert result["pad_over_v"] == 0.25


def test_figures_are_read():
    log = "opening 1 at 2e-3 s\nesto_nj = 41.5\nclock_pj = 0.85\nstatic_na = 2.1e1\n"
    assert macro_runs.figures(log, ("clock_pj", "static_na")) == {"clock_pj": 0.85, "static_na": 21.0}


@pytest.mark.parametrize("log", [
    "clock_pj = 0.85\n",
    "clock_pj = 0.85\nstatic_na = \n",
    "clock_pj = 0.85\nstatic_na = 20\nstatic_na = 21\n",
    "clock_pj = 0.85\nstatic_na = 20\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\n",
    "Error: no such vector\nclock_pj = 0.85\nstatic_na = 20\n",
])
def test_missing_or_failed_figures_fail(log):
    with pytest.raises(ValueError):
        macro_runs.figures(log, ("clock_pj", "static_na"))


def project_with_image(tmp_path):
    """A project root whose deck benches/top.sp loads build/logic_image, and a run folder."""
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    (root / "build" / "logic_image").write_text("image")
    (root / "benches" / "view.sp").write_text(
        '.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_image"]\n')
    (root / "benches" / "top.sp").write_text("top title\n.include benches/view.sp\nr1 a 0 1k\n")
    folder = tmp_path / "run"
    folder.mkdir()
    return root, folder


def test_deck_inlines_includes_and_links_the_icarus_image(tmp_path):
    root, folder = project_with_image(tmp_path)
    text = macro_runs.deck("benches/top.sp", "/h.spice", "/n.spice", ".param x=1", folder, root)
    lines = text.splitlines()
    assert lines[:4] == ["top title", ".include /h.spice", ".include /n.spice", ".param x=1"]
    assert 'sim_args=["logic_image"]' in text
    assert "$ROOT" not in text
    assert (folder / "logic_image").resolve() == root / "build" / "logic_image"


def test_deck_fails_without_the_image(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "top.sp").write_text(
        'title\n.model logic d_cosim sim_args=["$ROOT/build/missing"]\n')
    with pytest.raises(FileNotFoundError):
        macro_runs.deck("benches/top.sp", "/h", "/n", "", tmp_path, root)


def test_a_stop_at_the_window_is_no_failure():
    log = "tran simulation interrupted\nsimulation interrupted\nclock_pj = 0.8\nstatic_na = 20\n"
    assert macro_runs.figures(log, ("clock_pj", "static_na"))["static_na"] == 20.0


def test_an_aborted_run_fails():
    log = "simulation aborted\nclock_pj = 0.8\nstatic_na = 20\n"
    with pytest.raises(ValueError):
        macro_runs.figures(log, ("clock_pj", "static_na"))


def test_a_stopped_run_is_repeated_with_the_next_settings(tmp_path, monkeypatch):
    # a stand-in ngspice that stops on its first deck and finishes the second
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "ngspice").write_text(
        "#!/bin/sh\n"
        "if grep -q 'step_cap=2u' \"$2\"; then echo 'doAnalyses: TRAN:  Timestep too small'; "
        "else echo 'clock_pj = 0.8'; echo 'static_na = 20'; fi\n")
    (tools / "ngspice").chmod(0o755)
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "benches" / "one.sp").write_text("one\nr1 a 0 1k\n")
    folder = tmp_path / "run"
    folder.mkdir()
    monkeypatch.setenv("PATH", f"{tools}:{os.environ['PATH']}")
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_HEADER", "/h.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/n.spice")
    monkeypatch.setattr(macro_runs, "ROOT", root)
    monkeypatch.setattr(macro_runs, "deck", lambda path, h, n, params, f: f"one\n{params}\n")
    logs = macro_runs.run({"one": ("benches/one.sp", "")},
                          (".param step_cap=2u", ".param step_cap=1.6u", ".param step_cap=1.1u"))
    assert macro_runs.figures(logs["one"], ("clock_pj", "static_na"))["clock_pj"] == 0.8
    assert (folder / "one.try1.log").exists() and (folder / "one.try2.log").exists()
    assert not (folder / "one.try3.log").exists()


def test_decks_written_at_once_share_one_link(tmp_path):
    root, folder = project_with_image(tmp_path)
    with ThreadPoolExecutor(max_workers=8) as pool:
        decks = list(pool.map(lambda k: macro_runs.deck("benches/top.sp", "/h", "/n", "", folder, root),
                              range(32)))
    assert all('sim_args=["logic_image"]' in text for text in decks)
    assert (folder / "logic_image").resolve() == root / "build" / "logic_image"
    assert sorted(path.name for path in folder.iterdir()) == ["logic_image"]
