"""Block deck results with known answers"""

import numpy as np
import pytest

from rakto import blocks
from rakto.measure import LSB_PS, PERIOD_PS, PHASES
from rakto.model import ModelError
from test_model import line_run

VDD = 1.8


def held_run(span_ps, charge_fc, cycles=8, pulse_ps=100.0):
    """Taps and REF of a line at held vctrl, and a pump pulse of charge_fc at every REF edge."""
    time_ps = np.arange(0.0, 1300.0 + cycles * PERIOD_PS, 1.0)
    first = 1400.0
    tap0 = np.sin(2 * np.pi * (time_ps - first) / PERIOD_PS)
    tap16 = np.sin(2 * np.pi * (time_ps - first - span_ps) / PERIOD_PS)
    reference = VDD * (np.mod(time_ps - first + 300.0, PERIOD_PS) < PERIOD_PS / 2)
    current = np.where(np.mod(time_ps - first + 300.0, PERIOD_PS) < pulse_ps,
                       charge_fc * 1e-3 / pulse_ps, 0.0)
    return {"time": time_ps * 1e-12, "dtap0": tap0, "dtap16": tap16,
            "v(xtop.ref_clk)": reference, "i(vhold)": current}


@pytest.mark.parametrize("span, charge", [(1262.0, 4.5), (1238.0, -3.0)])
def test_balance_run_gives_span_and_charge_per_cycle(span, charge):
    print(f"held run with a {span} ps span and {charge} fC a cycle")
    measured_span, measured_charge = blocks.balance_result(held_run(span, charge), 0.5, VDD)
    assert measured_span == pytest.approx(span, abs=0.05)
    assert measured_charge == pytest.approx(charge, rel=0.02)


def test_balance_run_without_edges_fails():
    print("held run whose line never switches")
    run = held_run(1250.0, 1.0)
    run["dtap16"] = np.full_like(run["dtap16"], -0.5)
    with pytest.raises(ModelError):
        blocks.balance_result(run, 0.5, VDD)


@pytest.mark.parametrize("order", [1, -1])
def test_balance_offset_is_the_zero_of_the_charge(order):
    print("charge falling by 0.1 fC/ps through zero at 1264 ps, runs in both orders")
    points = [(1260.0, 0.4), (1280.0, -1.6)][::order]
    offset, gain = blocks.balance_offset(points)
    assert offset == pytest.approx(14.0, abs=1e-6)
    assert gain == pytest.approx(0.1, rel=1e-6)


def test_charge_rising_with_span_fails():
    print("a pump whose charge rises with the span, a reversed sign")
    with pytest.raises(ModelError, match="does not fall"):
        blocks.balance_offset([(1240.0, -1.0), (1260.0, 1.0)])


def test_zero_far_from_the_runs_fails():
    print("runs that leave the zero 90 ps away")
    with pytest.raises(ModelError, match="from every run"):
        blocks.balance_offset([(1240.0, 10.0), (1250.0, 9.0)])


def test_deck_settings_state_method_and_step(monkeypatch):
    print("charge-balance settings from the convergence run's parameters")
    monkeypatch.setenv("SIGNOFF_GEAR", "0")
    monkeypatch.setenv("SIGNOFF_MAX_STEP_PS", "10")
    settings = blocks.charge_settings()
    assert settings.options() == ".option klu"
    assert settings.tran(5000.0) == "tran 10p 5000p 0 10p"
    monkeypatch.setenv("SIGNOFF_GEAR", "1")
    monkeypatch.delenv("SIGNOFF_MAX_STEP_PS")
    settings = blocks.charge_settings()
    assert settings.options() == ".option klu method=gear"
    assert settings.max_step_ps == blocks.CHARGE_MAX_STEP_PS


def first_order_trace(start, settled, ratio, cycles=24):
    errors = [start]
    for _ in range(cycles - 1):
        errors.append(ratio * errors[-1] + (1 - ratio) * settled)
    return np.array(errors)


@pytest.mark.parametrize("start, settled", [(-20.0, 7.5), (30.0, -12.0)])
def test_settled_error_of_a_first_order_loop(start, settled):
    print(f"loop error from {start} ps settling toward {settled} ps")
    found, ratio = blocks.settled_error(first_order_trace(start, settled, 0.9))
    assert found == pytest.approx(settled, abs=0.01)
    assert ratio == pytest.approx(0.9, abs=1e-6)


def test_settled_error_of_a_still_loop_is_its_mean():
    errors = np.full(24, 3.0)
    errors[::2] += 0.1
    assert blocks.settled_error(errors)[0] == pytest.approx(3.05, abs=1e-6)


def test_limit_cycle_gives_its_mean():
    print("loop in a five-cycle limit cycle around -10 ps")
    errors = np.tile([-7.7, -10.2, -14.4, -8.5, -9.2], 5)[:24]
    found, ratio = blocks.settled_error(errors)
    assert found == pytest.approx(np.mean(errors[-blocks.LOOP_FIT_CYCLES:]), abs=1e-9)
    assert ratio == 0.0
    with pytest.raises(ModelError, match="swings"):
        blocks.settled_error(np.tile([-20.0, 0.0], 12))


def test_alternating_pump_is_averaged_over_pairs():
    print("loop settling toward -27 ps with a 0.7 ps alternation")
    errors = first_order_trace(-4.0, -27.0, 0.8)
    errors[1::2] += 0.7
    found, ratio = blocks.settled_error(errors)
    assert found == pytest.approx(-27.0 + 0.35, abs=0.05)
    assert ratio == pytest.approx(0.8, abs=0.01)


def test_loop_that_does_not_settle_fails():
    growing = first_order_trace(5.0, 0.0, 1.05)
    with pytest.raises(ModelError, match="not a settling"):
        blocks.settled_error(growing)
    slow = first_order_trace(-60.0, 40.0, 0.975)
    with pytest.raises(ModelError, match="more than"):
        blocks.settled_error(slow)
    with pytest.raises(ModelError, match="cycles to fit"):
        blocks.settled_error(first_order_trace(-20.0, 0.0, 0.9, cycles=10))


def test_loop_errors_pair_each_tap_16_with_the_nearest_tap_0():
    print("tap 16 lags the next tap 0 by 12 ps")
    time = np.arange(0.0, 40000.0, 1.0)
    tap0 = np.sin(2 * np.pi * (time - 300.0) / PERIOD_PS)
    tap16 = np.sin(2 * np.pi * (time - 300.0 - 12.0) / PERIOD_PS)
    errors = blocks.loop_errors(time, tap0, tap16, 5000.0)
    assert errors.size >= blocks.LOOP_FIT_CYCLES
    assert errors == pytest.approx(12.0, abs=0.05)
    errors = blocks.loop_errors(time, tap16, tap0, 5000.0)
    assert errors == pytest.approx(-12.0, abs=0.05)
    with pytest.raises(ModelError, match="tap 16 edges"):
        blocks.loop_errors(time, tap0, np.full(time.size, -1.0), 5000.0)


def test_trim_log_gives_every_code():
    lines = "\n".join(f"trim: code {code} delay {500 + 3.7 * code:.2f} ps" for code in range(32))
    delays = blocks.trim_result(lines)
    assert delays[16] - delays[15] == pytest.approx(3.7, abs=0.01)
    with pytest.raises(ModelError, match="31 codes"):
        blocks.trim_result("\n".join(lines.splitlines()[:-1]))
    with pytest.raises(ModelError, match="outside"):
        blocks.trim_result(lines.replace("delay 500.00", "delay -5.00"))


def test_missing_phase_edge_fails():
    time = np.arange(0.0, 5000.0, 1.0)
    vectors = {"time": time * 1e-12}
    for index in range(PHASES + 1):
        vectors[f"dph{index}"] = np.sin(2 * np.pi * (time - index * LSB_PS) / PERIOD_PS)
    vectors["dph17"] = np.full(time.size, -1.0)
    vectors["dtap0"] = vectors["dph0"]
    vectors["dtap16"] = vectors["dph32"]
    vectors["v(xtop.ref_clk)"] = 1.8 * (vectors["dph0"] > 0)
    vectors["cm0"] = vectors["tapcm"] = np.full(time.size, 1.3)
    with pytest.raises(ModelError, match="missing"):
        blocks.line_result(vectors, 0.8, 1.8)


def test_line_runs_out_of_order_fail():
    runs = [line_run(1200.0, 0.70), line_run(1300.0, 0.80), line_run(1250.0, 0.85)]
    with pytest.raises(ModelError, match="no longer"):
        blocks.check_runs(runs)
    assert len(blocks.check_runs(runs[:2])) == 2


def search_text(offsets, reader=None):
    """Log lines of the offset search for latches with the given offsets in mV.

    reader(index, event, level, read) may replace the ideal reading, level > offset.
    """
    steps = blocks.search_levels()
    levels = np.full(PHASES, -2 * blocks.SEARCH_FIRST_STEP_MV)
    estimates = np.zeros(PHASES)
    lines = []
    for event in range(blocks.SEARCH_EVENTS + 3):
        for index in range(PHASES):
            level = levels[index]
            read = int(level > offsets[index])
            if reader is not None:
                read = reader(index, event, level, read)
            lines.append(f"search: event {event} latch {index} level {level:g} reads {read}")
            step = event - 1
            if event == 0:
                levels[index] = 0.0
            elif step < blocks.SEARCH_EVENTS:
                estimates[index] = level + steps[step] * (1 - 2 * read)
                last = step == blocks.SEARCH_EVENTS - 1
                levels[index] = estimates[index] - (blocks.VERIFY_MV if last else 0.0)
            else:
                levels[index] = estimates[index] + blocks.VERIFY_MV
    return "\n".join(lines) + "\n"


def clock_vectors(late_latch=None, late_ps=0.0, vdd=1.8):
    """Clock waveforms of the capture run, one node of them late_ps late."""
    events = blocks.FIRST_EVENT_PS + blocks.EVENT_PS * np.arange(blocks.SEARCH_EVENTS + 3)
    time = np.arange(0.0, events[-1] + blocks.EVENT_PS, 1.0)
    vectors = {"time": time * 1e-12}
    for node in blocks.clock_nodes():
        delay = 50.0 + (late_ps if node == late_latch else 0.0)
        clock = np.zeros(time.size)
        for edge in events:
            clock[(time >= edge + delay) & (time < edge + delay + 300.0)] = vdd
        vectors[f"v({node})"] = clock
    return vectors


def test_offset_search_finds_known_offsets_in_both_directions():
    print("latch offsets of -200 to +200 mV found by the search")
    offsets = np.linspace(-200.0, 200.0, PHASES) + 0.3
    late = blocks.clock_nodes()[8]
    arrival, found = blocks.capture_result(clock_vectors(late, 25.0), 1.8, search_text(offsets))
    assert found == pytest.approx(offsets, abs=2.0)
    assert found[0] < -197 and found[-1] > 197
    branch = [index for index, node in enumerate(blocks.clock_nodes()) if node == late]
    assert arrival[branch] - arrival[0] == pytest.approx(25.0, abs=0.01)


def test_offset_beyond_the_search_range_fails():
    offsets = np.zeros(PHASES)
    offsets[5] = 300.0
    with pytest.raises(ModelError, match="latch 5: offset at the end"):
        blocks.capture_result(clock_vectors(), 1.8, search_text(offsets))
    offsets[5] = -300.0
    with pytest.raises(ModelError, match="latch 5: offset at the end"):
        blocks.capture_result(clock_vectors(), 1.8, search_text(offsets))


def test_latch_memory_up_to_its_limit_is_accepted():
    print("latch 4 repeats its last decision within 2 mV of its offset")
    offsets = np.full(PHASES, 7.4)
    last = {}

    def sticky(index, event, level, read):
        if index == 4 and abs(level - offsets[index]) < 2.0 and index in last:
            read = last[index]
        last[index] = read
        return read

    _, found = blocks.capture_result(clock_vectors(), 1.8, search_text(offsets, sticky))
    assert found[4] == pytest.approx(7.4, abs=2.0)


def test_offset_is_the_middle_of_an_overlap():
    print("latch reads 1 at -12 mV and 0 at -10 mV")
    levels = np.array([-256.0, 0, -128, -64, -32, -16, -8, -12, -10, -2])
    reads = np.array([0, 1, 0, 0, 0, 0, 1, 1, 0, 1])
    assert blocks.latch_offset(levels, reads) == pytest.approx(-11.0)
    levels[8] = -26.0
    assert blocks.latch_offset(levels, reads) == pytest.approx(-14.0)
    levels[8] = 5.0
    with pytest.raises(ModelError, match="more than 16 mV"):
        blocks.latch_offset(levels, reads)


def test_decision_that_flips_back_fails():
    print("latch 7 reads 0 at its upper check, 24 mV above its offset")
    offsets = np.full(PHASES, -20.0)

    def fails_check(index, event, level, read):
        return 0 if index == 7 and event == blocks.SEARCH_EVENTS + 2 else read

    offsets[7] = -30.0
    with pytest.raises(ModelError, match="latch 7 flips back"):
        blocks.capture_result(clock_vectors(), 1.8, search_text(offsets, fails_check))

    def reads_far_below(index, event, level, read):
        return 1 if index == 7 and event == 2 else read

    offsets[7] = -3.0
    with pytest.raises(ModelError, match="latch 7 flips back"):
        blocks.capture_result(clock_vectors(), 1.8, search_text(offsets, reads_far_below))


def test_first_reading_after_the_operating_point_is_not_used():
    print("latch 9 comes out of its operating point reading 1 at the bottom level")
    offsets = np.full(PHASES, -62.3)

    def sticky_start(index, event, level, read):
        return 1 if index == 9 and event == 0 else read

    _, found = blocks.capture_result(clock_vectors(), 1.8, search_text(offsets, sticky_start))
    assert found[9] == pytest.approx(-62.3, abs=2.0)


def test_missing_or_garbled_search_lines_fail():
    text = search_text(np.zeros(PHASES))
    with pytest.raises(ModelError, match="latch readings"):
        blocks.search_readings("\n".join(text.splitlines()[:-1]))
    with pytest.raises(ModelError, match="latch readings"):
        blocks.search_readings(text.replace("reads 1", "reads x", 1))
    with pytest.raises(ModelError, match="latch readings"):
        blocks.search_readings("")


def test_search_that_strays_from_its_steps_fails():
    text = search_text(np.zeros(PHASES))
    text = text.replace("event 2 latch 3 level 128", "event 2 latch 3 level 100")
    with pytest.raises(ModelError, match="latch 3: level"):
        blocks.capture_result(clock_vectors(), 1.8, text)


def test_secant_lands_on_a_reciprocal_law():
    runs = [line_run(1e5 / (1.5 - vctrl), vctrl) for vctrl in (0.70, 0.76)]
    vctrl = blocks.next_vctrl(runs, PERIOD_PS)
    assert 1e5 / (1.5 - vctrl) == pytest.approx(PERIOD_PS, abs=0.01)
