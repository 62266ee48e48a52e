"""Measurement known answers"""

import numpy as np
import pytest

from rakto import measure
from rakto.measure import LSB_PS, PERIOD_PS, PHASES, MeasureError

# the traces below are laid out for a window of cycles 200 to 208
WINDOW = (200, 208)


def differential_square(time, delay, period=PERIOD_PS, edge=80.0):
    """p - n of a 50 % square wave whose rising zero crossings fall at delay + k period."""
    phase = np.mod(time - delay + period / 4, period) - period / 4
    rising = np.clip(2 * phase / edge, -1.0, 1.0)
    falling = np.clip(-2 * (phase - period / 2) / edge, -1.0, 1.0)
    return np.where(phase < period / 4, rising, falling)


def phase_waveforms(delays, cycles=12, step=0.5):
    time = np.arange(0.0, cycles * PERIOD_PS, step)
    return time, [differential_square(time, delay) for delay in delays]


def phase_table(delays, cycles=12, first_cycle=2, count=8):
    time, waves = phase_waveforms(delays, cycles)
    crossing = [measure.crossings(time, wave) for wave in waves]
    starts = crossing[0][first_cycle:first_cycle + count]
    table = measure.follow_wavefront(crossing, starts)
    next_start = crossing[0][first_cycle + 1:first_cycle + count + 1]
    return table, next_start


def test_crossing_times_known_answer():
    print("crossings of a known square wave")
    time = np.arange(0.0, 5000.0, 1.0)
    wave = differential_square(time, 300.0)
    rising = measure.crossings(time, wave, rising=True)
    falling = measure.crossings(time, wave, rising=False)
    assert np.allclose(rising, 300.0 + PERIOD_PS * np.arange(rising.size), atol=0.01)
    assert np.allclose(falling, 925.0 + PERIOD_PS * np.arange(falling.size), atol=0.01)


def test_crossing_between_samples_is_interpolated():
    time = np.array([0.0, 10.0, 20.0])
    value = np.array([-3.0, 1.0, 2.0])
    assert measure.crossings(time, value) == pytest.approx([7.5])
    assert measure.crossings(time, -value, rising=False) == pytest.approx([7.5])


def test_uniform_phases_give_one_lsb_bins():
    print("bins of ideal phases")
    table, next_start = phase_table([100.0 + LSB_PS * index for index in range(PHASES)])
    widths = measure.bin_widths(table, next_start)
    assert np.allclose(widths, 1.0, atol=0.002)


def test_wrap_bin_from_lagging_phases_is_one_lsb():
    # every phase node lags its taps by 20 ps (R/2 C), taps are never used
    taps = [100.0 + 2 * LSB_PS * index for index in range(PHASES // 2)]
    phases = []
    for index in range(PHASES):
        tap = taps[index // 2]
        phases.append(tap + (LSB_PS if index % 2 else 0.0) + 20.0)
    table, next_start = phase_table(phases)
    widths = measure.bin_widths(table, next_start)
    assert widths[-1] == pytest.approx(1.00, abs=0.005)


def test_factor_of_two_and_swapped_bins_are_seen():
    delays = [100.0 + LSB_PS * index for index in range(PHASES)]

    # bin 5 nearly twice as wide, bin 6 nearly gone
    delays[6] = delays[5] + 1.9 * LSB_PS
    table, next_start = phase_table(delays)
    widths = measure.bin_widths(table, next_start)
    assert widths[5] == pytest.approx(1.9, abs=0.01)
    assert widths[6] == pytest.approx(0.1, abs=0.01)
    assert widths[0] == pytest.approx(1.0, abs=0.01)

    # swap the crossings of phases 9 and 10
    delays = [100.0 + LSB_PS * index for index in range(PHASES)]
    delays[9], delays[10] = delays[10], delays[9]
    table, next_start = phase_table(delays)
    with pytest.raises(MeasureError):
        measure.bin_widths(table, next_start)


def test_falling_edges_are_not_taken_for_rising():
    delays = [100.0 + LSB_PS * index for index in range(PHASES)]
    time, waves = phase_waveforms(delays)
    rising = measure.crossings(time, waves[3])
    falling = measure.crossings(time, -waves[3])
    assert rising[0] == pytest.approx(delays[3], abs=0.05)
    assert falling[0] == pytest.approx(delays[3] + PERIOD_PS / 2, abs=0.05)


def test_missing_edge_fails():
    delays = [100.0 + LSB_PS * index for index in range(PHASES)]
    time, waves = phase_waveforms(delays)
    crossing = [measure.crossings(time, wave) for wave in waves]
    crossing[17] = crossing[17][:4]
    table = measure.follow_wavefront(crossing, crossing[0][2:10])
    with pytest.raises(MeasureError, match="missing"):
        measure.bin_widths(table, crossing[0][3:11])


def test_lock_cycles_known_answer():
    print("lock from a decaying error")
    cycles = np.arange(240)
    errors = 0.05 + 8.0 * np.exp(-cycles / 12.0)
    expected = int(np.ceil(12.0 * np.log(8.0 / 0.1)))
    assert measure.lock_cycles(errors, window=WINDOW) == pytest.approx(expected, abs=1)

    # a slower loop takes about twice as long
    slow = 0.05 + 8.0 * np.exp(-cycles / 24.0)
    assert measure.lock_cycles(slow, window=WINDOW) == pytest.approx(2 * expected, abs=2)


def test_lock_sign_does_not_matter():
    cycles = np.arange(240)
    up = measure.lock_cycles(0.02 + 6.0 * np.exp(-cycles / 10.0), window=WINDOW)
    down = measure.lock_cycles(0.02 - 6.0 * np.exp(-cycles / 10.0), window=WINDOW)
    assert up == down


def test_lock_to_two_periods_gives_no_figure():
    # the line spans two periods: every wavefront is a whole period late
    delays = np.full(240, 2 * PERIOD_PS)
    errors = measure.loop_errors(delays)
    assert errors[0] == pytest.approx(PHASES)
    with pytest.raises(MeasureError, match="wrong lock"):
        measure.lock_cycles(errors, window=WINDOW)


def test_lock_with_missing_edge_gives_no_figure():
    errors = np.zeros(240)
    errors[150] = np.nan
    with pytest.raises(MeasureError, match="missing"):
        measure.lock_cycles(errors, window=WINDOW)


def test_lock_not_settled_by_window_gives_no_figure():
    errors = np.zeros(240)
    errors[203] = 0.4
    with pytest.raises(MeasureError, match="not settled"):
        measure.lock_cycles(errors, window=WINDOW)


def test_static_error_inside_trim_range_is_a_lock():
    print("lock with +0.75 LSB of static error")
    cycles = np.arange(240)
    errors = 0.75 + 8.0 * np.exp(-cycles / 12.0)
    expected = int(np.ceil(12.0 * np.log(8.0 / 0.1)))
    assert measure.lock_cycles(errors, window=WINDOW) == pytest.approx(expected, abs=1)


def test_lock_to_two_periods_by_error_trace():
    cycles = np.arange(240)
    errors = 32.0 + 8.0 * np.exp(-cycles / 12.0)
    with pytest.raises(MeasureError, match="2 periods"):
        measure.lock_cycles(errors, window=WINDOW)
    assert measure.line_periods(-31.0) == 0


def test_drifting_loop_gives_no_figure():
    print("loop creeping by 0.02 LSB a cycle through the window")
    errors = np.zeros(240)
    errors[150:] = 0.02 * np.arange(90)
    errors -= errors[204]
    with pytest.raises(MeasureError, match="drifting"):
        measure.lock_cycles(errors, window=WINDOW)

    # the same creep downwards, and a slower one that passes
    with pytest.raises(MeasureError, match="drifting"):
        measure.lock_cycles(-errors, window=WINDOW)
    slow = np.zeros(240)
    slow[150:] = 0.005 * np.arange(90)
    slow -= slow[204]
    assert measure.lock_cycles(slow, window=WINDOW) <= 200


def test_short_run_gives_no_lock_figure():
    with pytest.raises(MeasureError, match="window"):
        measure.lock_cycles(np.zeros(150), window=WINDOW)


def thermometer(code):
    return [1 if (code - index) % PHASES < PHASES // 2 else 0 for index in range(PHASES)]


def test_decode_thermometer_words():
    for code in range(PHASES):
        assert measure.decode(thermometer(code)) == code
        assert not measure.has_bubble(thermometer(code))
    assert measure.decode([0] * PHASES) is None
    assert measure.decode([1] * PHASES) is None
    with pytest.raises(MeasureError):
        measure.decode([1, 0, 1])


def test_single_bubbles_decode_by_the_majority_rule():
    print("single bubbles inside the ones and inside the zeros")
    for code in [0, 10, 31]:
        for position in [code - 8, code - 3, code + 3, code + 9]:
            word = thermometer(code)
            word[position % PHASES] ^= 1
            assert measure.has_bubble(word)
            assert measure.decode(word) == code

    # a bubble beside the transition moves the code by one LSB, either way
    word = thermometer(10)
    word[9] = 0
    assert measure.decode(word) == 9
    word = thermometer(10)
    word[12] = 1
    assert measure.decode(word) == 11


def test_double_bubble_takes_the_lowest_transition():
    # two adjacent zeros inside the ones survive the filter, so the word has two
    # transitions and the rule takes the lower index
    word = thermometer(20)
    word[10] = word[11] = 0
    assert measure.has_bubble(word)
    assert measure.transitions(measure.majority(word)) == [9, 20]
    assert measure.decode(word) == 9


def test_sweep_with_wrap_in_middle():
    print("sweep of 128 steps with the wrap in the middle")
    codes = [(16 + step // 4) % PHASES for step in range(128)]
    figures = measure.sweep_figures(codes)
    assert figures == {"codes": 32, "reversals": 0, "missed_steps": 0, "invalid_words": 0}


def test_sweep_with_one_backward_step():
    codes = [(16 + step // 4) % PHASES for step in range(128)]
    codes[41] = codes[40] - 1
    figures = measure.sweep_figures(codes)
    assert figures["reversals"] == 1


def test_sweep_with_missed_code_and_bubble():
    codes = [(step // 4) % PHASES for step in range(128)]
    codes = [code for code in codes if code != 7]
    codes[20] = None
    figures = measure.sweep_figures(codes)
    assert figures["codes"] == 31
    assert figures["missed_steps"] == 1
    assert figures["reversals"] == 0
    assert figures["invalid_words"] == 1


def test_sweep_without_valid_code_fails():
    with pytest.raises(MeasureError):
        measure.sweep_figures([None] * 10)


def test_worst_keeps_sign_in_both_orders():
    assert measure.worst([0.2, -0.5, 0.3]) == -0.5
    assert measure.worst([0.3, -0.5, 0.2]) == -0.5
    assert measure.worst([0.5, -0.2]) == 0.5
    assert measure.worst([-0.2, 0.5]) == 0.5
    with pytest.raises(MeasureError):
        measure.worst([])
