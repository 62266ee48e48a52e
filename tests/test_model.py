"""Model known answers"""

import numpy as np
import pytest

from rakto import blocks, model, tdc, trim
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


def test_trim_shift_moves_both_buffers():
    print("4 ps a step on each buffer, opposite ways")
    shift = model.trim_shift(500.0 + 4.0 * np.arange(trim.CODES))
    assert shift == pytest.approx(8.0 * (np.arange(trim.CODES) - trim.MID_CODE))
    print("unequal steps: the line side alone at the top, the REF side alone at the bottom")
    delays = np.zeros(trim.CODES)
    delays[31] = 10.0
    assert model.trim_shift(delays)[31] == pytest.approx(10.0)
    assert model.trim_shift(delays)[0] == pytest.approx(-10.0)


def test_trim_search_on_model_histograms(tmp_path):
    print("24 ps of feedback offset, 4 ps a trim step on each buffer")
    figures = model.model_figures(blocks_with(4.0, offset_ps=24.0), hits=1 << 18, folder=tmp_path)

    # the wrap bin is 1 LSB less 24 ps before trim; 3 codes above mid code cancel it
    assert figures["trim_code"] == 19
    assert figures["wrap_lsb"] == pytest.approx(1.0, abs=0.06)
    assert figures["dnl_untrimmed_lsb"] == pytest.approx(24.0 / LSB_PS * 33 / 32, abs=0.05)
    assert figures["dnl_lsb"] >= 0 and figures["inl_lsb"] >= 0
    assert (tmp_path / "code_19.txt").is_file()
    assert trim.main([str(tmp_path)]) == 0


def test_reversed_trim_in_the_model_fails():
    with pytest.raises(trim.TrimError, match="against the design's sign"):
        model.model_figures(blocks_with(-4.0), hits=1 << 16)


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
        blocks.noise_result("cell_noise_v 0.001\nlatch_noise_v abc\n")
    with pytest.raises(ModelError):
        blocks.noise_result("")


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


def test_feedback_wires_come_from_the_top_level():
    loads = blocks.top_loads(["ref_clk", "fb_clk"])
    assert len(loads.splitlines()) == 2
    with pytest.raises(model.BenchError, match="no_such_node"):
        blocks.top_loads(["no_such_node"])
