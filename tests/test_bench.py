"""Whole-circuit bench helpers"""

import shutil

import pytest

from rakto import bench, tdc
from rakto.bench import BenchError
from rakto.measure import LSB_PS, PERIOD_PS

TOP = """* two-part top
.subckt rakto_top A B VPWR VSS
xcore A mid VPWR VSS rakto_core
xcp mid
+ B VPWR VSS rakto_cp
cw_mid mid VSS 3f
.ends rakto_top
"""


def test_sensed_top_splits_the_supply_by_part(monkeypatch):
    print("sense sources of a two-part top")
    monkeypatch.setattr(bench, "PARTS", {"xcore": "cells", "xcp": "pump"})
    text = bench.sensed_top(TOP, 1.8)
    lines = text.splitlines()
    assert "xcore A mid vpwr_cells VSS rakto_core" in lines
    assert "xcp mid B vpwr_pump VSS rakto_cp" in lines
    assert lines.index("vsense_cells vpwr_cells VSS 1.8") < lines.index(".ends rakto_top")
    assert "vsense_pump vpwr_pump VSS 1.8" in lines
    assert "cw_mid mid VSS 3f" in lines
    assert text.count("VPWR") == 1


def test_sensed_top_fails_on_an_unknown_or_missing_part(monkeypatch):
    monkeypatch.setattr(bench, "PARTS", {"xcore": "cells"})
    with pytest.raises(BenchError, match="xcp"):
        bench.sensed_top(TOP, 1.8)
    monkeypatch.setattr(bench, "PARTS", {"xcore": "cells", "xcp": "pump", "xbias": "bias"})
    with pytest.raises(BenchError, match="bias"):
        bench.sensed_top(TOP, 1.8)


def test_logged_value(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("note\nrelease_s 4.5125E-08\nother_s 1\n")
    assert bench.logged_value(log, "release_s") == pytest.approx(45.125e-9)
    for text in ["note\n", "release_s 1\nrelease_s 2\n", "release_s x\n"]:
        log.write_text(text)
        with pytest.raises(BenchError):
            bench.logged_value(log, "release_s")


@pytest.fixture(scope="module")
def stop_deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("stop")
    deck = folder / "tiny_stop.sp"
    shutil.copy(bench.ROOT / "tests" / "cases" / "tiny_stop.sp", deck)
    return deck


def test_deck_with_its_breakpoint_runs(stop_deck):
    print("running ngspice on the tiny stop deck")
    bench.run_ngspice(stop_deck, stop_deck.parent / "run.log", stops=1)
    pause = bench.logged_value(stop_deck.parent / "run.log", "pause_s")
    assert 2.2e-9 < pause < 2.4e-9


def test_unexpected_breakpoint_fails(stop_deck):
    with pytest.raises(BenchError):
        bench.run_ngspice(stop_deck, stop_deck.parent / "run.log", stops=0)


def test_tdc_schedule_follows_the_release():
    print("HIT schedule from two releases")
    early = tdc.schedule(40e3)
    late = tdc.schedule(52.5e3)
    assert [b - a for a, b in zip(early, late)] == pytest.approx([12.5e3] * 3)
    burst, sweep, end = early
    assert burst >= 40e3 + tdc.CROSSING_WINDOW[1] * PERIOD_PS
    assert sweep >= burst + 4 * tdc.BURST_PULSES * PERIOD_PS
    times = tdc.sample_times(40e3)
    assert len(times) == 128
    assert times[0] > sweep and times[-1] < end
    steps = [b - a for a, b in zip(times, times[1:])]
    assert steps == pytest.approx([2 * PERIOD_PS + LSB_PS / 4] * 127)


def test_deck_whose_breakpoints_follow_the_run(stop_deck):
    bench.run_ngspice(stop_deck, stop_deck.parent / "any.log", stops=None)
    assert bench.logged_value(stop_deck.parent / "any.log", "pause_s") > 2e-9
