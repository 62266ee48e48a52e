"""TDC model from block simulations"""

import os
import resource
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rakto import bench, measure, trim
from rakto.bench import BenchError, log
from rakto.measure import LSB_PS, PERIOD_PS, PHASES, MeasureError

HITS = 1 << 20
SEED = 19
CHUNK = 1 << 17
MID_CODE = trim.MID_CODE
TRIM_CODES = trim.CODES


class ModelError(Exception):
    """The model cannot give a figure."""


@dataclass
class LineRun:
    """One open-loop line simulation at a fixed vctrl and TRIM at mid code."""
    vctrl: float
    span_ps: float           # tap 16 minus tap 0, the delay that the PFD compares with T
    phases_ps: np.ndarray    # rising crossings of phases 0 to 31 after phase 0
    high_ps: np.ndarray      # time each phase stays positive
    slopes: np.ndarray       # differential slope at each crossing, mV/ps
    tap_slope: float         # differential slope of tap 16 at its crossing, V/ps
    phase_common_v: float    # common mode of the phase nodes at their crossings
    tap_common_v: float
    tap_swing_v: float       # single-ended swing of tap 16


@dataclass
class Blocks:
    """Everything the model takes from the block simulations."""
    runs: list
    feedback_offset_ps: float     # tap 16 lag behind the next tap 0 where the loop settles
    trim_delay_ps: np.ndarray     # fbbuf delay at each trim code
    arrival_ps: np.ndarray        # HIT arrival at each latch, less the mean
    offset_mv: np.ndarray         # latch input offsets, differential
    jitter: "Jitter" = None
    loop_gain: float = None       # fraction of the phase error corrected each REF cycle


# Lock and phases

def lock_span(offset_ps, shift_ps=0.0):
    """Line span of the locked loop.

    The pump compares tap 16 through the line-side buffer with tap 0 of the next
    REF edge through the other one, and it delivers no charge when tap 16 lags
    by offset_ps. Extra line-side delay shift_ps makes the loop settle with a
    span that much shorter.
    """
    return PERIOD_PS + offset_ps - shift_ps


def trim_shift(delays_ps):
    """Feedback delay that each trim code adds against mid code.

    The line-side buffer takes TRIM and the REF-side buffer its complement, so a
    code c moves the line side by d(c) - d(MID_CODE) and the REF side the other way,
    by d(31 - c) - d(31 - MID_CODE).
    """
    delays = np.asarray(delays_ps, dtype=float)
    top = len(delays) - 1
    return (delays - delays[MID_CODE]) - (delays[::-1] - delays[top - MID_CODE])


def fit_in_span(runs, values, span_ps):
    """Value at span_ps of a quantity known at each run, by a fit of up to second order
    through the three runs nearest to it."""
    spans = np.array([run.span_ps for run in runs])
    values = np.asarray(values, dtype=float)
    nearest = np.argsort(np.abs(spans - span_ps))[:3]
    spans, values = spans[nearest], values[nearest]
    order = min(2, len(spans) - 1)
    coefficients = np.polyfit(spans - PERIOD_PS, values, order)
    return np.polyval(coefficients, span_ps - PERIOD_PS)


def locked_line(runs, span_ps):
    """Phase crossings, high times and slopes of the line locked with span_ps."""
    phases = np.array([fit_in_span(runs, [run.phases_ps[index] for run in runs], span_ps)
                       for index in range(PHASES)])
    high = np.array([fit_in_span(runs, [run.high_ps[index] for run in runs], span_ps)
                     for index in range(PHASES)])
    slopes = np.array([fit_in_span(runs, [run.slopes[index] for run in runs], span_ps)
                       for index in range(PHASES)])
    return phases, high, slopes


def boundaries(phases_ps, arrival_ps, offset_mv, slopes_mv_per_ps):
    """HIT time at which each latch turns from 0 to 1, relative to phase 0.

    Latch i reads 1 once its phase is above its offset, at t_i + Vos_i / slope_i,
    and it samples a_i after HIT, so a late latch turns over that much earlier.
    """
    return (np.asarray(phases_ps) + np.asarray(offset_mv) / np.asarray(slopes_mv_per_ps)
            - np.asarray(arrival_ps))


def bin_widths_ps(edges_ps, period_ps=PERIOD_PS):
    """Bin i from boundary i to i+1, the wrap bin to boundary 0 one period later."""
    edges = np.asarray(edges_ps, dtype=float)
    return np.append(np.diff(edges), edges[0] + period_ps - edges[-1])


# Code density

@dataclass
class Jitter:
    """Timing noise in ps rms, each an estimate from .noise."""
    common_ps: float = 0.0     # REF path and HIT path, shared by every latch of a hit
    cell_ps: float = 0.0       # each delay cell of the line, accumulating along it
    latch_ps: np.ndarray = None  # each latch input, its own

    def total(self):
        latch = np.zeros(PHASES) if self.latch_ps is None else np.asarray(self.latch_ps)
        return np.sqrt(self.common_ps ** 2 + self.cell_ps ** 2 * np.arange(PHASES) / 2
                       + latch ** 2)


def line_noise(rng, count, jitter):
    """Noise of each latch's boundary for count hits: shared, along the line, own."""
    noise = np.zeros((count, PHASES), dtype=np.float32)
    if jitter.common_ps > 0:
        noise += jitter.common_ps * rng.standard_normal((count, 1), dtype=np.float32)
    if jitter.cell_ps > 0:
        # taps walk cell by cell, and each odd phase is the midpoint of two taps
        steps = jitter.cell_ps * rng.standard_normal((count, PHASES // 2), dtype=np.float32)
        taps = np.concatenate([np.zeros((count, 1), np.float32), np.cumsum(steps, axis=1)], axis=1)
        noise[:, 0::2] += taps[:, :-1]
        noise[:, 1::2] += 0.5 * (taps[:, :-1] + taps[:, 1:])
    if jitter.latch_ps is not None and np.any(np.asarray(jitter.latch_ps) > 0):
        noise += (np.asarray(jitter.latch_ps, dtype=np.float32)
                  * rng.standard_normal((count, PHASES), dtype=np.float32))
    return noise


def decode_words(words):
    """Codes of packed 32-bit words by the encoder's rule; -1 for a word with no code."""
    unique, inverse = np.unique(words, return_inverse=True)
    codes = np.empty(unique.size, dtype=np.int64)
    for index, word in enumerate(unique):
        bits = [(int(word) >> bit) & 1 for bit in range(PHASES)]
        code = measure.decode(bits)
        codes[index] = -1 if code is None else code
    return codes[inverse]


def draw_hits(jitter=None, hits=HITS, seed=SEED, period_ps=PERIOD_PS):
    """Uniform asynchronous HIT times and the noise of every latch, in chunks."""
    jitter = jitter or Jitter()
    rng = np.random.default_rng(seed)
    chunks = []
    for start in range(0, hits, CHUNK):
        count = min(CHUNK, hits - start)
        chunks.append((rng.uniform(0.0, period_ps, count), line_noise(rng, count, jitter)))
    return chunks


def code_density(edges_ps, high_ps, jitter=None, hits=HITS, seed=SEED, period_ps=PERIOD_PS,
                 samples=None):
    """Histogram of codes and single-shot error for uniform asynchronous hits.

    Returns (counts of codes 0 to 31, invalid words, rms error in LSB), the error
    being the bin centre read minus the true HIT time. samples from draw_hits
    lets several calls share one set of hits.
    """
    edges = np.asarray(edges_ps, dtype=np.float64)
    high = np.asarray(high_ps, dtype=np.float64)
    if edges.shape != (PHASES,) or high.shape != (PHASES,):
        raise ModelError(f"expected {PHASES} boundaries and high times")
    if not (np.all(np.isfinite(edges)) and np.all(np.isfinite(high))):
        raise ModelError("a boundary or high time is not finite")
    if samples is None:
        samples = draw_hits(jitter, hits, seed, period_ps)
    lsb = period_ps / PHASES
    counts = np.zeros(PHASES, dtype=np.int64)
    invalid = 0
    squares = 0.0
    edges32 = edges.astype(np.float32)[None, :]
    high32 = high.astype(np.float32)[None, :]
    period32 = np.float32(period_ps)

    for hit, noise in samples:

        # sample every latch at its own noisy boundary
        since_rise = np.mod(hit[:, None].astype(np.float32) - edges32 - noise, period32)
        bits = since_rise < high32
        words = np.packbits(bits, axis=1, bitorder="little").view("<u4")[:, 0]

        # decode the words and accumulate
        codes = decode_words(words)
        valid = codes >= 0
        invalid += int(np.count_nonzero(~valid))
        counts += np.bincount(codes[valid], minlength=PHASES)
        error = np.mod((codes[valid] + 0.5) * lsb - hit[valid] + period_ps / 2, period_ps) \
            - period_ps / 2
        squares += float(np.sum((error / lsb) ** 2))

    if counts.sum() == 0:
        raise ModelError("no hit gave a valid code")
    return counts, invalid, float(np.sqrt(squares / counts.sum()))


def linearity(counts):
    """DNL of each code and INL of each code boundary, in LSB, from a histogram.

    The LSB is the mean bin, and the INL is anchored at boundary 0, the REF edge,
    which the wrap bin closes one period later.
    """
    counts = np.asarray(counts, dtype=float)
    if counts.shape != (PHASES,) or counts.sum() <= 0:
        raise ModelError("a histogram needs 32 counts and at least one hit")
    widths = counts * PHASES / counts.sum()
    dnl = widths - 1.0
    inl = np.concatenate([[0.0], np.cumsum(dnl)[:-1]])
    return widths, dnl, inl


# Figures

def estimate_jitter(noise, tap_slope_v_per_ps, phase_slopes_mv_per_ps):
    """Jitter in ps rms from output noise over the slope at the crossing.

    This is an estimate: ngspice devices are silent in transient and it has no
    periodic noise analysis, so the noise of a balanced stage stands in for the
    noise of a switching one. Cell A and the cell of dummy slice 0 lie between
    REF and tap 0, so they add to every latch alike.
    """
    cell = noise["cell_noise_v"] / abs(tap_slope_v_per_ps)
    latch_input_v = noise["latch_noise_v"] / noise["latch_gain"]
    latch = latch_input_v * 1e3 / np.abs(phase_slopes_mv_per_ps)
    return Jitter(common_ps=cell * np.sqrt(2.0), cell_ps=cell, latch_ps=latch)


def model_figures(blocks, seed=SEED, hits=HITS, folder=None):
    """Trim search, code density before and after trim, and the printed figures."""
    runs = blocks.runs
    shift = trim_shift(blocks.trim_delay_ps)
    histograms = {}
    samples = draw_hits(blocks.jitter, hits, seed)

    def at_code(code):
        span = lock_span(blocks.feedback_offset_ps, shift[code])
        phases, high, slopes = locked_line(runs, span)
        edges = boundaries(phases, blocks.arrival_ps, blocks.offset_mv, slopes)
        return span, edges, high

    def histogram(code):
        if code not in histograms:
            _, edges, high = at_code(code)
            histograms[code] = code_density(edges, high, samples=samples)
            if folder is not None:
                (Path(folder) / f"code_{code:02d}.txt").write_text(
                    "\n".join(str(int(count)) for count in histograms[code][0]) + "\n")
        return [int(count) for count in histograms[code][0]]

    def trace(code, width, span):
        log(f"trim search: code {code:2d}, wrap {width:.4f} LSB, span's wrap {span:.4f} LSB")

    trim_code = trim.search(histogram, trace)
    histogram(MID_CODE)

    figures = {}
    for label, code in [("", trim_code), ("_untrimmed", MID_CODE)]:
        counts, invalid, single_shot = histograms[code]
        widths, dnl, inl = linearity(counts)
        figures[f"dnl{label}_lsb"] = abs(measure.worst(dnl))
        figures[f"inl{label}_lsb"] = abs(measure.worst(inl))
        log(f"code {code}: worst DNL {measure.worst(dnl):+.4f} LSB at bin {int(np.argmax(np.abs(dnl)))}, "
            f"worst INL {measure.worst(inl):+.4f} LSB at boundary {int(np.argmax(np.abs(inl)))}")
        figures[f"single_shot{label}_lsb"] = single_shot
        figures[f"invalid_words{label}"] = invalid
        if not label:
            figures["widths"] = widths
            figures["wrap_lsb"] = widths[-1]
            span, edges, _ = at_code(code)
            figures["span_ps"] = span
            figures["crossing_widths"] = bin_widths_ps(edges) / LSB_PS
    figures["trim_code"] = trim_code
    return figures


def print_figures(figures, jitter):
    print(f"dnl_lsb = {figures['dnl_lsb']:.4f}")
    print(f"inl_lsb = {figures['inl_lsb']:.4f}")
    print(f"single_shot_lsb = {figures['single_shot_lsb']:.4f}")
    print(f"dnl_untrimmed_lsb = {figures['dnl_untrimmed_lsb']:.4f}")
    print(f"inl_untrimmed_lsb = {figures['inl_untrimmed_lsb']:.4f}")
    print(f"single_shot_untrimmed_lsb = {figures['single_shot_untrimmed_lsb']:.4f}")
    print(f"trim_code = {figures['trim_code']}")
    print(f"wrap_lsb = {figures['wrap_lsb']:.4f}")
    print(f"invalid_words = {figures['invalid_words']}")
    print(f"jitter_ps = {float(np.max(jitter.total())):.3f}")
    for index, width in enumerate(figures["widths"]):
        print(f"bin{index:02d}_lsb = {width:.4f}")


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def simulate_blocks(header, netlist, folder, vdd, process):
    """Block simulations of this corner and sample (rakto.blocks)."""
    from rakto import blocks
    return blocks.simulate_blocks(header, netlist, folder, vdd, process)


def main():
    bench.PREFIX[0] = "model"
    try:
        header, netlist, folder, vdd = bench.environment()
        corner = os.environ["SIGNOFF_CORNER"]
        process = os.environ.get("SIGNOFF_PROCESS", "tt")
        seed = os.environ.get("SIGNOFF_SEED", "")
        log(f"corner {corner}, VDD {vdd} V, sample {seed or 'nominal'}")
        blocks = simulate_blocks(header, netlist, folder, vdd, process)
        histograms = folder / "histograms"
        histograms.mkdir(exist_ok=True)
        figures = model_figures(blocks, folder=histograms)
        print_figures(figures, blocks.jitter)
        print(f"static_error_ps = {blocks.feedback_offset_ps:.3f}")
        print(f"loop_gain = {blocks.loop_gain:.4f}")
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    except (BenchError, MeasureError, ModelError, trim.TrimError,
            subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
