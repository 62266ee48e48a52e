"""TDC waveform measurements"""

import numpy as np

PERIOD_PS = 1250.0
PHASES = 32
LSB_PS = PERIOD_PS / PHASES


class MeasureError(Exception):
    """A figure cannot be taken from the waveforms."""


# cycles after the loop reset release over which a lock is judged
LOCK_WINDOW = (120, 128)

def crossings(time, value, rising=True, level=0.0):
    """Times at which value crosses level in one direction, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float) - level
    if time.shape != value.shape or time.ndim != 1:
        raise MeasureError("time and value must be one-dimensional and of equal length")
    if time.size < 2:
        raise MeasureError("a waveform needs at least two points")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time is not monotonic")

    before = value[:-1]
    after = value[1:]
    if rising:
        index = np.nonzero((before < 0) & (after >= 0))[0]
    else:
        index = np.nonzero((before > 0) & (after <= 0))[0]
    fraction = before[index] / (before[index] - after[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def follow_wavefront(phase_crossings, start_times):
    """Crossing times of each phase for the wavefronts that leave phase 0 at start_times.

    Phase i+1 of a wavefront is the first crossing of phase i+1 after phase i's
    crossing, so a line slower than one period is followed edge by edge and is
    never paired with a later REF edge. Returns an array (wavefronts, phases)
    with NaN where an edge is missing.
    """
    start_times = np.asarray(start_times, dtype=float)
    table = np.full((start_times.size, len(phase_crossings)), np.nan)
    table[:, 0] = start_times
    for phase in range(1, len(phase_crossings)):
        times = np.asarray(phase_crossings[phase], dtype=float)
        previous = table[:, phase - 1]
        slot = np.searchsorted(times, previous, side="left")
        found = (slot < times.size) & np.isfinite(previous)
        table[found, phase] = times[slot[found]]
    return table


def bin_widths(wavefronts, next_start):
    """Bin widths in LSB from a wavefront table of the 32 phases.

    Bin i runs from phase i to phase i+1, and the wrap bin 31 from phase 31 to
    phase 0 of the next wavefront (next_start). Widths are averaged over the
    wavefronts, and the LSB is the mean period over 32.
    """
    wavefronts = np.asarray(wavefronts, dtype=float)
    next_start = np.asarray(next_start, dtype=float)
    if wavefronts.ndim != 2 or wavefronts.shape[1] != PHASES:
        raise MeasureError(f"expected a table of {PHASES} phases")
    if wavefronts.shape[0] != next_start.size or next_start.size == 0:
        raise MeasureError("each wavefront needs the next phase 0 crossing")
    if not (np.all(np.isfinite(wavefronts)) and np.all(np.isfinite(next_start))):
        raise MeasureError("a phase edge is missing in the window")

    widths = np.empty_like(wavefronts)
    widths[:, :-1] = np.diff(wavefronts, axis=1)
    widths[:, -1] = next_start - wavefronts[:, -1]
    period = np.mean(next_start - wavefronts[:, 0])
    lsb = period / PHASES
    mean = widths.mean(axis=0) / lsb
    if np.any(mean < 0):
        raise MeasureError("a bin is negative, so the phases are out of order")
    return mean


def loop_errors(line_delays, period=PERIOD_PS):
    """Loop error of each cycle in LSB: line delay of one wavefront minus the period."""
    return (np.asarray(line_delays, dtype=float) - period) / (period / PHASES)


def lock_cycles(errors, window=LOCK_WINDOW, tolerance=0.1, drift=0.01):
    """First cycle after which the loop error stays within tolerance of its window mean.

    errors[n] is the loop error in LSB of cycle n after the loop reset is
    released. Raises MeasureError for a missing edge, a run too short for the
    window, a lock to the wrong period (the rounded mean line delay over the
    window is not one period), a loop still drifting by drift LSB a cycle or
    more over the window, or a loop that was not settled by the start of the
    window. A static error within the trim range is a valid lock.
    """
    errors = np.asarray(errors, dtype=float)
    first, last = window
    if errors.size < last:
        raise MeasureError(f"only {errors.size} cycles after release, the window ends at {last}")
    span = errors[:last]
    if not np.all(np.isfinite(span)):
        missing = int(np.nonzero(~np.isfinite(span))[0][0])
        raise MeasureError(f"an edge is missing in cycle {missing}")

    # line delay over the window in periods
    mean = span[first:last].mean()
    periods = line_periods(mean)
    if periods != 1:
        raise MeasureError(f"window mean error {mean:.2f} LSB is a line of {periods} periods: wrong lock")

    # drift over the window, least-squares slope
    slope = np.polyfit(np.arange(first, last), span[first:last], 1)[0]
    if abs(slope) >= drift:
        raise MeasureError(f"loop still drifting by {slope:+.3f} LSB a cycle in the window")

    outside = np.nonzero(np.abs(span - mean) > tolerance)[0]
    settled = 0 if outside.size == 0 else int(outside[-1]) + 1
    if settled > first:
        raise MeasureError(f"loop not settled by cycle {first} (last excursion at {settled - 1})")
    return settled


def line_periods(mean_error):
    """Rounded line delay in periods for a mean loop error in LSB."""
    return int(np.round(1.0 + mean_error / PHASES))


def majority(word):
    """Bubble filter of the encoder: each bit becomes the majority of itself and its two
    cyclic neighbours."""
    bits = [1 if bit else 0 for bit in word]
    if len(bits) != PHASES:
        raise MeasureError(f"a word has {len(bits)} bits, expected {PHASES}")
    return [1 if bits[index - 1] + bits[index] + bits[(index + 1) % PHASES] >= 2 else 0
            for index in range(PHASES)]


def transitions(bits):
    """Indices c with bits[c] = 1 and bits[c+1] = 0, cyclic."""
    return [index for index in range(PHASES)
            if bits[index] == 1 and bits[(index + 1) % PHASES] == 0]


def decode(word):
    """Code of a cyclic thermometer word by the bubble rule of rakto_encode.

    The word is passed through the majority filter, and the code is the lowest
    index c with Q[c] = 1 and Q[c+1] = 0 in the filtered word. Returns None when
    the filtered word has no such transition (a stuck word).
    """
    edges = transitions(majority(word))
    return edges[0] if edges else None


def has_bubble(word):
    """True when the raw word has other than exactly one 1-to-0 transition."""
    bits = [1 if bit else 0 for bit in word]
    if len(bits) != PHASES:
        raise MeasureError(f"a word has {len(bits)} bits, expected {PHASES}")
    return len(transitions(bits)) != 1


def sweep_figures(codes):
    """Distinct codes, reversals, missed-code steps and invalid words of a HIT sweep.

    A step between valid codes counts as a reversal when (c[n+1] - c[n]) mod 32
    lies in 16 to 31, and as a missed code when it lies in 2 to 15, so the wrap
    from 31 to 0 is a forward step.
    """
    valid = [code for code in codes if code is not None]
    if not valid:
        raise MeasureError("the sweep gave no valid code")
    steps = [(after - before) % PHASES for before, after in zip(valid, valid[1:])]
    return {
        "codes": len(set(valid)),
        "reversals": sum(1 for step in steps if step >= PHASES // 2),
        "missed_steps": sum(1 for step in steps if 2 <= step < PHASES // 2),
        "invalid_words": len(codes) - len(valid),
    }


def worst(values):
    """The value of largest magnitude, sign kept."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick a worst from")
    return float(values[np.argmax(np.abs(values))])
