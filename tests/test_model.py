"""Model known answers"""

import numpy as np
import pytest

from rakto import model, tdc, trim
from rakto.measure import LSB_PS, PERIOD_PS, PHASES
from rakto.model import Jitter, LineRun, ModelError

HALF = np.full(PHASES, PERIOD_PS / 2)


def ideal_edges():
    return np.arange(PHASES) * LSB_PS


def line_run(span, vctrl=0.8, midpoint_error=0.0):
    """A line whose phases spread evenly over span, odd phases shifted by midpoint_error."""
    phases = np.arange(PHASES) * span / PHASES
    phases[1::2] += midpoint_error
    return LineRun(vctrl=vctrl, span_ps=span, phases_ps=phases, high_ps=HALF.copy(),
                   slopes=np.full(PHASES, 13.0), tap_slope=0.007, phase_common_v=1.3,
                   tap_common_v=1.3, tap_swing_v=0.9)


def test_equal_bins_give_zero_dnl_and_uniform_quantization():
    print("code density of 32 equal bins, no jitter")
    counts, invalid, single_shot = model.code_density(ideal_edges(), HALF)
    widths, dnl, inl = model.linearity(counts)
    assert invalid == 0
    assert np.max(np.abs(dnl)) < 0.025
    assert np.max(np.abs(inl)) < 0.05
    assert single_shot == pytest.approx(1 / np.sqrt(12), abs=0.002)


def test_jitter_adds_in_quadrature_to_quantization():
    print("single shot with 0.3 LSB of shared jitter")
    jitter = Jitter(common_ps=0.3 * LSB_PS)
    _, _, single_shot = model.code_density(ideal_edges(), HALF, jitter, hits=1 << 18)
    assert single_shot == pytest.approx(np.sqrt(1 / 12 + 0.09), abs=0.004)


@pytest.mark.parametrize("wider", [5, 6])
def test_widened_bin_gives_its_dnl(wider):
    print(f"bin {wider} widened by 0.4 LSB at the cost of its neighbour")
    edges = ideal_edges()
    if wider == 5:
        edges[6] += 0.4 * LSB_PS
    else:
        edges[6] -= 0.4 * LSB_PS
    counts, _, _ = model.code_density(edges, HALF, hits=1 << 19)
    _, dnl, inl = model.linearity(counts)
    other = 11 - wider
    assert dnl[wider] == pytest.approx(0.4, abs=0.02)
    assert dnl[other] == pytest.approx(-0.4, abs=0.02)
    assert abs(inl[6]) == pytest.approx(0.4, abs=0.03)
    assert np.sign(inl[6]) == (1 if wider == 5 else -1)


def test_late_hit_branch_moves_its_boundaries_early():
    print("latches 8 to 15 clocked 25 ps late")
    arrival = np.zeros(PHASES)
    arrival[8:16] = 25.0
    edges = model.boundaries(ideal_edges(), arrival, np.zeros(PHASES), np.full(PHASES, 13.0))
    widths = model.bin_widths_ps(edges)
    assert widths[7] == pytest.approx(LSB_PS - 25.0)
    assert widths[15] == pytest.approx(LSB_PS + 25.0)
    counts, _, _ = model.code_density(edges, HALF, hits=1 << 19)
    _, dnl, _ = model.linearity(counts)
    assert dnl[7] == pytest.approx(-0.64, abs=0.02)
    assert dnl[15] == pytest.approx(0.64, abs=0.02)


def test_latch_offset_turns_into_time_by_its_slope():
    offsets = np.zeros(PHASES)
    offsets[3] = 13.0
    offsets[4] = -6.5
    edges = model.boundaries(ideal_edges(), np.zeros(PHASES), offsets, np.full(PHASES, 13.0))
    assert edges[3] - ideal_edges()[3] == pytest.approx(1.0)
    assert edges[4] - ideal_edges()[4] == pytest.approx(-0.5)


def test_wrap_bin_closes_the_period():
    edges = ideal_edges()
    edges[31] -= 10.0
    widths = model.bin_widths_ps(edges)
    assert widths[31] == pytest.approx(LSB_PS + 10.0)
    assert widths.sum() == pytest.approx(PERIOD_PS)


def test_lock_shortens_the_line_by_the_extra_feedback_delay():
    assert model.lock_span(20.0) == pytest.approx(PERIOD_PS + 20.0)
    assert model.lock_span(20.0, shift_ps=12.0) == pytest.approx(PERIOD_PS + 8.0)


def test_locked_line_follows_the_span():
    print("phases interpolated between runs")
    runs = [line_run(span, 0.7 + span / 10000) for span in (1200.0, 1260.0, 1350.0)]
    phases, _, slopes = model.locked_line(runs, 1250.0)
    assert phases == pytest.approx(np.arange(PHASES) * 1250.0 / PHASES, abs=1e-6)
    assert slopes == pytest.approx(13.0)


def blocks_with(trim_step_ps, offset_ps=20.0):
    runs = [line_run(span) for span in (1180.0, 1250.0, 1330.0)]
    delays = 500.0 + trim_step_ps * np.arange(trim.CODES)
    return model.Blocks(runs=runs, feedback_offset_ps=offset_ps, trim_delay_ps=delays,
                        arrival_ps=np.zeros(PHASES), offset_mv=np.zeros(PHASES),
                        jitter=Jitter())


def test_trim_search_on_model_histograms(tmp_path):
    print("20 ps of feedback offset, 4 ps a trim step")
    figures = model.model_figures(blocks_with(4.0), hits=1 << 18, folder=tmp_path)

    # the wrap bin is 1 LSB less 20 ps before trim; 5 steps above mid code cancel it
    assert figures["trim_code"] == 21
    assert figures["wrap_lsb"] == pytest.approx(1.0, abs=0.06)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(20.0 / LSB_PS * 33 / 32, abs=0.05)
    assert figures["dnl_lsb"] >= 0 and figures["inl_lsb"] >= 0
    assert (tmp_path / "code_21.txt").is_file()
    assert trim.main([str(tmp_path)]) == 0


def test_reversed_trim_in_the_model_fails():
    with pytest.raises(trim.TrimError, match="against the design's sign"):
        model.model_figures(blocks_with(-4.0), hits=1 << 16)


def first_order_trace(start, settled, ratio, cycles=24):
    errors = [start]
    for _ in range(cycles - 1):
        errors.append(ratio * errors[-1] + (1 - ratio) * settled)
    return np.array(errors)


@pytest.mark.parametrize("start, settled", [(-20.0, 7.5), (30.0, -12.0)])
def test_settled_error_of_a_first_order_loop(start, settled):
    print(f"loop error from {start} ps settling toward {settled} ps")
    found, ratio = model.settled_error(first_order_trace(start, settled, 0.9))
    assert found == pytest.approx(settled, abs=0.01)
    assert ratio == pytest.approx(0.9, abs=1e-6)


def test_settled_error_of_a_still_loop_is_its_mean():
    errors = np.full(24, 3.0)
    errors[::2] += 0.1
    assert model.settled_error(errors)[0] == pytest.approx(3.05, abs=1e-6)


def test_limit_cycle_gives_its_mean():
    print("loop in a five-cycle limit cycle around -10 ps")
    errors = np.tile([-7.7, -10.2, -14.4, -8.5, -9.2], 5)[:24]
    found, ratio = model.settled_error(errors)
    assert found == pytest.approx(np.mean(errors[-model.LOOP_FIT_CYCLES:]), abs=1e-9)
    assert ratio == 0.0
    with pytest.raises(ModelError, match="swings"):
        model.settled_error(np.tile([-20.0, 0.0], 12))


def test_alternating_pump_is_averaged_over_pairs():
    print("loop settling toward -27 ps with a 0.7 ps alternation")
    errors = first_order_trace(-4.0, -27.0, 0.8)
    errors[1::2] += 0.7
    found, ratio = model.settled_error(errors)
    assert found == pytest.approx(-27.0 + 0.35, abs=0.05)
    assert ratio == pytest.approx(0.8, abs=0.01)


def test_loop_that_does_not_settle_fails():
    growing = first_order_trace(5.0, 0.0, 1.05)
    with pytest.raises(ModelError, match="not a settling"):
        model.settled_error(growing)
    slow = first_order_trace(-60.0, 40.0, 0.975)
    with pytest.raises(ModelError, match="more than"):
        model.settled_error(slow)
    with pytest.raises(ModelError, match="cycles to fit"):
        model.settled_error(first_order_trace(-20.0, 0.0, 0.9, cycles=10))


def test_loop_errors_pair_each_tap_16_with_the_nearest_tap_0():
    print("tap 16 lags the next tap 0 by 12 ps")
    time = np.arange(0.0, 40000.0, 1.0)
    tap0 = np.sin(2 * np.pi * (time - 300.0) / PERIOD_PS)
    tap16 = np.sin(2 * np.pi * (time - 300.0 - 12.0) / PERIOD_PS)
    errors = model.loop_errors(time, tap0, tap16, 5000.0)
    assert errors.size >= model.LOOP_FIT_CYCLES
    assert errors == pytest.approx(12.0, abs=0.05)
    errors = model.loop_errors(time, tap16, tap0, 5000.0)
    assert errors == pytest.approx(-12.0, abs=0.05)
    with pytest.raises(ModelError, match="tap 16 edges"):
        model.loop_errors(time, tap0, np.full(time.size, -1.0), 5000.0)


def test_trim_log_gives_every_code():
    lines = "\n".join(f"trim: code {code} delay {500 + 3.7 * code:.2f} ps" for code in range(32))
    delays = model.trim_result(lines)
    assert delays[16] - delays[15] == pytest.approx(3.7, abs=0.01)
    with pytest.raises(ModelError, match="31 codes"):
        model.trim_result("\n".join(lines.splitlines()[:-1]))
    with pytest.raises(ModelError, match="outside"):
        model.trim_result(lines.replace("delay 500.00", "delay -5.00"))


def test_garbled_inputs_fail():
    print("missing and garbled block results")
    edges = ideal_edges()
    edges[4] = np.nan
    with pytest.raises(ModelError):
        model.code_density(edges, HALF, hits=1024)
    with pytest.raises(ModelError):
        model.code_density(ideal_edges()[:31], HALF[:31], hits=1024)
    with pytest.raises(ModelError):
        model.linearity(np.zeros(PHASES))
    with pytest.raises(ModelError):
        model.noise_result("cell_noise_v 0.001\nlatch_noise_v abc\n")
    with pytest.raises(ModelError):
        model.noise_result("")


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
        model.line_result(vectors, 0.8, 1.8)


def test_model_without_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert model.main() == 1


def test_agreement_is_the_mean_absolute_difference():
    model_widths = np.ones(PHASES)
    crossing = np.ones(PHASES)
    crossing[0] = 1.32
    crossing[1] = 0.68
    assert tdc.agreement(model_widths, crossing) == pytest.approx(0.64 / PHASES)
    assert tdc.agreement(crossing, model_widths) == pytest.approx(0.64 / PHASES)
    with pytest.raises(tdc.MeasureError):
        tdc.agreement(model_widths[:31], crossing)
    crossing[5] = np.nan
    with pytest.raises(tdc.MeasureError):
        tdc.agreement(model_widths, crossing)


def test_line_runs_out_of_order_fail():
    runs = [line_run(1200.0, 0.70), line_run(1300.0, 0.80), line_run(1250.0, 0.85)]
    with pytest.raises(ModelError, match="no longer"):
        model.check_runs(runs)
    assert len(model.check_runs(runs[:2])) == 2


def search_text(offsets, reader=None):
    """Log lines of the offset search for latches with the given offsets in mV.

    reader(index, event, level, read) may replace the ideal reading, level > offset.
    """
    steps = model.search_levels()
    levels = np.full(PHASES, -2 * model.SEARCH_FIRST_STEP_MV)
    estimates = np.zeros(PHASES)
    lines = []
    for event in range(model.SEARCH_EVENTS + 3):
        for index in range(PHASES):
            level = levels[index]
            read = int(level > offsets[index])
            if reader is not None:
                read = reader(index, event, level, read)
            lines.append(f"search: event {event} latch {index} level {level:g} reads {read}")
            step = event - 1
            if event == 0:
                levels[index] = 0.0
            elif step < model.SEARCH_EVENTS:
                estimates[index] = level + steps[step] * (1 - 2 * read)
                last = step == model.SEARCH_EVENTS - 1
                levels[index] = estimates[index] - (model.VERIFY_MV if last else 0.0)
            else:
                levels[index] = estimates[index] + model.VERIFY_MV
    return "\n".join(lines) + "\n"


def clock_vectors(late_latch=None, late_ps=0.0, vdd=1.8):
    """Clock waveforms of the capture run, one node of them late_ps late."""
    events = model.FIRST_EVENT_PS + model.EVENT_PS * np.arange(model.SEARCH_EVENTS + 3)
    time = np.arange(0.0, events[-1] + model.EVENT_PS, 1.0)
    vectors = {"time": time * 1e-12}
    for node in model.clock_nodes():
        delay = 50.0 + (late_ps if node == late_latch else 0.0)
        clock = np.zeros(time.size)
        for edge in events:
            clock[(time >= edge + delay) & (time < edge + delay + 300.0)] = vdd
        vectors[f"v({node})"] = clock
    return vectors


def test_offset_search_finds_known_offsets_in_both_directions():
    print("latch offsets of -200 to +200 mV found by the search")
    offsets = np.linspace(-200.0, 200.0, PHASES) + 0.3
    late = model.clock_nodes()[8]
    arrival, found = model.capture_result(clock_vectors(late, 25.0), 1.8, search_text(offsets))
    assert found == pytest.approx(offsets, abs=2.0)
    assert found[0] < -197 and found[-1] > 197
    branch = [index for index, node in enumerate(model.clock_nodes()) if node == late]
    assert arrival[branch] - arrival[0] == pytest.approx(25.0, abs=0.01)


def test_offset_beyond_the_search_range_fails():
    offsets = np.zeros(PHASES)
    offsets[5] = 300.0
    with pytest.raises(ModelError, match="latch 5: offset at the end"):
        model.capture_result(clock_vectors(), 1.8, search_text(offsets))
    offsets[5] = -300.0
    with pytest.raises(ModelError, match="latch 5: offset at the end"):
        model.capture_result(clock_vectors(), 1.8, search_text(offsets))


def test_latch_memory_up_to_its_limit_is_accepted():
    print("latch 4 repeats its last decision within 2 mV of its offset")
    offsets = np.full(PHASES, 7.4)
    last = {}

    def sticky(index, event, level, read):
        if index == 4 and abs(level - offsets[index]) < 2.0 and index in last:
            read = last[index]
        last[index] = read
        return read

    _, found = model.capture_result(clock_vectors(), 1.8, search_text(offsets, sticky))
    assert found[4] == pytest.approx(7.4, abs=2.0)


def test_offset_is_the_middle_of_an_overlap():
    print("latch reads 1 at -12 mV and 0 at -10 mV")
    levels = np.array([-256.0, 0, -128, -64, -32, -16, -8, -12, -10, -2])
    reads = np.array([0, 1, 0, 0, 0, 0, 1, 1, 0, 1])
    assert model.latch_offset(levels, reads) == pytest.approx(-11.0)
    levels[8] = -26.0
    assert model.latch_offset(levels, reads) == pytest.approx(-14.0)
    levels[8] = 5.0
    with pytest.raises(ModelError, match="more than 16 mV"):
        model.latch_offset(levels, reads)


def test_decision_that_flips_back_fails():
    print("latch 7 reads 0 at its upper check, 24 mV above its offset")
    offsets = np.full(PHASES, -20.0)

    def fails_check(index, event, level, read):
        return 0 if index == 7 and event == model.SEARCH_EVENTS + 2 else read

    offsets[7] = -30.0
    with pytest.raises(ModelError, match="latch 7 flips back"):
        model.capture_result(clock_vectors(), 1.8, search_text(offsets, fails_check))

    def reads_far_below(index, event, level, read):
        return 1 if index == 7 and event == 2 else read

    offsets[7] = -3.0
    with pytest.raises(ModelError, match="latch 7 flips back"):
        model.capture_result(clock_vectors(), 1.8, search_text(offsets, reads_far_below))


def test_first_reading_after_the_operating_point_is_not_used():
    print("latch 9 comes out of its operating point reading 1 at the bottom level")
    offsets = np.full(PHASES, -62.3)

    def sticky_start(index, event, level, read):
        return 1 if index == 9 and event == 0 else read

    _, found = model.capture_result(clock_vectors(), 1.8, search_text(offsets, sticky_start))
    assert found[9] == pytest.approx(-62.3, abs=2.0)


def test_missing_or_garbled_search_lines_fail():
    text = search_text(np.zeros(PHASES))
    with pytest.raises(ModelError, match="latch readings"):
        model.search_readings("\n".join(text.splitlines()[:-1]))
    with pytest.raises(ModelError, match="latch readings"):
        model.search_readings(text.replace("reads 1", "reads x", 1))
    with pytest.raises(ModelError, match="latch readings"):
        model.search_readings("")


def test_search_that_strays_from_its_steps_fails():
    text = search_text(np.zeros(PHASES))
    text = text.replace("event 2 latch 3 level 128", "event 2 latch 3 level 100")
    with pytest.raises(ModelError, match="latch 3: level"):
        model.capture_result(clock_vectors(), 1.8, text)


def test_secant_lands_on_a_reciprocal_law():
    runs = [line_run(1e5 / (1.5 - vctrl), vctrl) for vctrl in (0.70, 0.76)]
    vctrl = model.next_vctrl(runs, PERIOD_PS)
    assert 1e5 / (1.5 - vctrl) == pytest.approx(PERIOD_PS, abs=0.01)


def test_feedback_wires_come_from_the_top_level():
    loads = model.top_loads(["ref_clk", "fb_clk"])
    assert len(loads.splitlines()) == 2
    with pytest.raises(model.BenchError, match="no_such_node"):
        model.top_loads(["no_such_node"])
