"""TDC model from block simulations"""

import os
import re
import resource
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rakto import bench, measure, trim
from rakto.bench import EDGE_PS, LEVELS, ROOT, BenchError, log, run_ngspice
from rakto.measure import LSB_PS, PERIOD_PS, PHASES, MeasureError
from rakto.rawfile import RawFileError, read_raw

HITS = 1 << 20
SEED = 19
CHUNK = 1 << 17
MID_CODE = trim.MID_CODE
TRIM_CODES = trim.CODES
NGSPICE_LIMIT_S = 600
PARALLEL_RUNS = 3

# line runs: first guess of the lock vctrl and the step of the second run
VCTRL_GUESS = {"ss": 0.49, "tt": 0.86, "ff": 1.12, "sf": 0.86, "fs": 0.86}
VCTRL_STEP = 0.08
LINE_RUNS = 5
SECANT_RUNS = 2
SECANT_CLOSE_PS = 10.0
LOCK_NEAR_PS = 60.0
RELEASE_PS = 1300.0
LINE_STOP_PS = 6200.0
MEASURED_WAVEFRONT = 2

# closed-loop run: hold time after the loop reset, free cycles, and the settling fit
LOOP_HOLD_PS = 4375.0
LOOP_CYCLES = 40
LOOP_FIT_CYCLES = 16
LOOP_DRIFT_PS = 0.2
LOOP_SWING_PS = 12.0
LOOP_RATIO_MAX = 0.985
LOOP_REACH_PS = 30.0

# input edges for each trim code, the last one timed
TRIM_PERIOD_PS = 2000.0
TRIM_EDGES = 2

# latch offset search, differential mV, one HIT event a step, then two checks
# HIT keeps the port's 1 ns high and low, because a shorter reset leaves the
# StrongARM with memory of its last decision.
SEARCH_EVENTS = 7
SEARCH_FIRST_STEP_MV = 128.0
VERIFY_MV = 24.0
MEMORY_MV = 16.0
LEVEL_CHANGE_PS = 400.0
EVENT_PS = 2000.0
HIT_HIGH_PS = 1000.0
FIRST_EVENT_PS = 1000.0
PHASE_SOURCE_OHM = 1000.0

# noise band of the jitter estimate
NOISE_BAND_HZ = (1e7, 1e11)


class ModelError(Exception):
    """The model cannot give a figure."""


# Block results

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
    trim_delay_ps: np.ndarray     # line-side fbbuf delay at each trim code
    arrival_ps: np.ndarray        # HIT arrival at each latch, less the mean
    offset_mv: np.ndarray         # latch input offsets, differential
    jitter: "Jitter" = None


# Lock and phases

def lock_span(offset_ps, shift_ps=0.0):
    """Line span of the locked loop.

    The pump compares tap 16 through the line-side buffer with tap 0 of the next
    REF edge through the other one, and it delivers no charge when tap 16 lags
    by offset_ps. Extra line-side delay shift_ps makes the loop settle with a
    span that much shorter.
    """
    return PERIOD_PS + offset_ps - shift_ps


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


# Decks

def includes(header, netlist):
    lines = [f".include {header}", f".include {netlist}"]
    lines += [f".include {ROOT / level}" for level in LEVELS]
    return "\n".join(lines)


def subckt_ports(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*)$", joined, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise BenchError(f"subcircuit {name} not found")
    return match.group(1).split()


def open_loop_top(netlist, closed=False):
    """rakto_top with the loop reset and vctrl as ports.

    Open, the pump drives its own node vcp, which the bench holds, so the line
    runs at the vctrl that the bench sets while the pump charge can still be
    measured, and rakto_ctrl is left out. Closed, the pump drives vctrl and
    rakto_ctrl stays as the load on ref_clk and tap5_clk, its own reset output
    on a node of its own.
    """
    text = (ROOT / "spice/rakto_top.spice").read_text()
    joined = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+rakto_top\s+(.*?)$(.*?)^\.ends", joined,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("rakto_top not found in spice/rakto_top.spice")
    pump_ports = [port.lower() for port in subckt_ports(Path(netlist).read_text(), "rakto_cp")]
    control_ports = [port.lower() for port in
                     subckt_ports((ROOT / LEVELS[-1]).read_text(), "rakto_ctrl")]
    output = pump_ports.index("vctrl")
    lines = []
    pumps = controls = 0
    for line in body.group(2).splitlines():
        fields = line.split()
        if fields and fields[-1].lower() == "rakto_ctrl":
            controls += 1
            if not closed:
                continue
            fields[1 + control_ports.index("lf_rst")] = "ctrl_rst"
            line = " ".join(fields)
        if fields and fields[-1].lower() == "rakto_cp":
            if not closed:
                fields[1 + output] = "vcp"
                line = " ".join(fields)
            pumps += 1
        lines.append(line)
    if pumps != 1 or controls != 1:
        raise BenchError("rakto_top must hold one rakto_cp and one rakto_ctrl")
    name = "rakto_loop" if closed else "rakto_open"
    ports = body.group(1).split() + (["vctrl", "lf_rst"] if closed else ["vctrl", "vcp", "lf_rst"])
    return f".subckt {name} {' '.join(ports)}\n" + "\n".join(lines) + f"\n.ends {name}\n"


def top_loads(nodes):
    """Capacitor lines of rakto_top on the given nodes, so a block deck carries the
    same estimated wires as the macro."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice/rakto_top.spice").read_text())
    body = re.search(r"^\.subckt\s+rakto_top\b(.*?)^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not body:
        raise BenchError("rakto_top not found in spice/rakto_top.spice")
    lines = []
    for line in body.group(1).splitlines():
        fields = line.split()
        if len(fields) >= 4 and fields[0].lower().startswith("c") and fields[1] in nodes \
                and fields[2].lower() in ("vss", "0"):
            lines.append(f"{fields[0]}_top {fields[1]} 0 {' '.join(fields[3:])}")
    missing = set(nodes) - {line.split()[1] for line in lines}
    if missing:
        raise BenchError(f"rakto_top has no wire load on {', '.join(sorted(missing))}")
    return "\n".join(lines)


def trim_sources(code, vdd):
    return "\n".join(f"vtrim{bit} trim{bit} 0 {vdd if (code >> bit) & 1 else 0}"
                     for bit in range(5))


MEASURE_BLOCK = """setplot tran{plot}
meas tran ta when dtap0=0 rise={first_ref} > /dev/null
let tc = ta + {half_period}e-12
meas tran tb when dtap16=0 rise=1 td=$&tc > /dev/null
let span = tb - ta
set span{index} = "$&span"
"""


def drivers(vdd, release_ps):
    """REF, HIT, EN and the loop reset through kit buffers, HIT held low."""
    return f"""* REF through a kit buffer with 100 ps source edges; HIT held low
vrefsource refsource 0 pulse(0 {vdd} 200p {EDGE_PS}p {EDGE_PS}p {PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)
xrefdriver refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vhitsource hitsource 0 0
xhitdriver hitsource 0 0 vbench vbench hit sky130_fd_sc_hd__clkbuf_4
vensource ensource 0 {vdd}
xendriver ensource 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_4
vrstsource rstsource 0 pwl(0 {vdd} {release_ps}p {vdd} {release_ps + EDGE_PS}p 0)
xrstdriver rstsource 0 0 vbench vbench lf_rst sky130_fd_sc_hd__clkbuf_4"""


def line_deck(header, netlist, vdd, levels, name, secant=True):
    """Open-loop line at each vctrl of levels, one transient each in one process.

    With secant, a last run follows at the vctrl where the pump charge of the
    first two crosses zero, or where their span reaches one period.
    """
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    differences = bench.phase_differences()
    nodes = bench.PHASE_NODES
    saves = bench.phase_saves() + " v(xtop.tap0_p) v(xtop.tap0_n) v(xtop.tap16_p)" \
        " v(xtop.tap16_n) v(xtop.ref_clk) i(vpump)"
    written = " ".join(f"dph{index}" for index in range(PHASES + 1))
    written += " cm0 tapcm dtap0 dtap16 v(xtop.ref_clk) i(vpump)"
    first_ref = MEASURED_WAVEFRONT + 1

    def transient(index, level):
        return f"""
* run {index}
let level = {level}
set level{index} = "$&level"
alter vset dc = $&level
alter vpump dc = $&level
tran 10p {LINE_STOP_PS}p 0 40p
{differences}
let cm0 = (v({nodes[0]}p) + v({nodes[0]}n)) / 2
let tapcm = (v(xtop.tap16_p) + v(xtop.tap16_n)) / 2
let dtap0 = v(xtop.tap0_p) - v(xtop.tap0_n)
let dtap16 = v(xtop.tap16_p) - v(xtop.tap16_n)
write {name}_{index}.raw {written}
echo "progress: run {index} at vctrl $&level V written"
"""

    runs = [transient(index, f"{level:.5f}") for index, level in enumerate(levels)]
    if secant:
        for step in range(SECANT_RUNS):
            # secant on the reciprocal span, which is nearly linear in vctrl, through the
            # last two runs toward one period; the second one only when the first has
            # missed by more than SECANT_CLOSE_PS
            last = len(levels) + step
            runs.append("".join(MEASURE_BLOCK.format(plot=index + 1, index=index,
                                                     first_ref=first_ref,
                                                     half_period=PERIOD_PS / 2)
                                for index in (last - 2, last - 1)) + f"""
setplot tran{last}
let vnext = $level{last - 2} + ($level{last - 1} - $level{last - 2}) * (1 / {PERIOD_PS}e-12 - 1 / $span{last - 2}) / (1 / $span{last - 1} - 1 / $span{last - 2})
if vnext < 0.1
  let vnext = 0.1
end
if vnext > {vdd - 0.2}
  let vnext = {vdd - 0.2}
end
echo "progress: spans $span{last - 2} $span{last - 1} s, next vctrl $&vnext V"
let miss = abs($span{last - 1} - {PERIOD_PS}e-12)
if {1 if step == 0 else 0} or miss > {SECANT_CLOSE_PS}e-12
""" + transient(last, "vnext") + "end\n")
    release = RELEASE_PS
    return f"""model line
{includes(header, netlist)}
{open_loop_top(netlist)}
vmacro vmacro 0 {vdd}
vbench vbench 0 {vdd}

{drivers(vdd, release)}
{trim_sources(MID_CODE, vdd)}

* vctrl held by the bench on the loop capacitor
* The 10 ohm source keeps the mean vctrl at its set value while the line kicks it.
vset vset 0 {levels[0]}
rset vset vctrl 10
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1

* pump output on its own held node, so its charge is measured without moving vctrl
vpump vpumpset 0 {levels[0]}
rpump vpumpset vcp 100

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 vctrl vcp lf_rst rakto_open

.option klu

.control
set num_threads=1
save {saves}
{"".join(runs)}
rusage all
.endc
.end
"""


def slope_at(time_ps, value, when, half_width=5.0):
    return float((np.interp(when + half_width, time_ps, value)
                  - np.interp(when - half_width, time_ps, value)) / (2 * half_width))


def line_result(vectors, vctrl, vdd):
    """Crossings of one wavefront, its tap span and the levels of a line run."""
    time_ps = vectors["time"] * 1e12
    rises = [measure.crossings(time_ps, vectors[f"dph{index}"]) for index in range(PHASES + 1)]
    falls = [measure.crossings(time_ps, vectors[f"dph{index}"], rising=False)
             for index in range(PHASES)]
    tap0 = measure.crossings(time_ps, vectors["dtap0"])
    tap16 = measure.crossings(time_ps, vectors["dtap16"])
    references = measure.crossings(time_ps, vectors["v(xtop.ref_clk)"], level=vdd / 2)
    if min(rises[0].size, tap0.size, references.size) <= MEASURED_WAVEFRONT:
        raise ModelError(f"line at vctrl {vctrl:.3f} V: too few edges")

    # follow one wavefront from phase 0 to phase 31
    later = rises[0][rises[0] >= tap0[MEASURED_WAVEFRONT]]
    if later.size == 0:
        raise ModelError(f"line at vctrl {vctrl:.3f} V: phase 0 stops after tap 0")
    start = later[0]
    table = measure.follow_wavefront(rises, [start])[0]
    if not np.all(np.isfinite(table)):
        raise ModelError(f"line at vctrl {vctrl:.3f} V: a phase edge is missing")
    phases = table[:PHASES] - start
    # take the high time from the fall before each rise, the line being periodic
    high = []
    for index in range(PHASES):
        earlier = falls[index][falls[index] < table[index]]
        if earlier.size == 0:
            raise ModelError(f"line at vctrl {vctrl:.3f} V: phase {index} has no earlier fall")
        high.append(PERIOD_PS - (table[index] - earlier[-1]))
    slopes = np.array([slope_at(time_ps, vectors[f"dph{index}"], table[index]) * 1e3
                       for index in range(PHASES)])

    # measure the span between the taps that the feedback buffers see
    first_tap = tap0[MEASURED_WAVEFRONT]
    later = tap16[tap16 > table[PHASES - 1]]
    if later.size == 0:
        raise ModelError(f"line at vctrl {vctrl:.3f} V: tap 16 never rises")
    last_tap = later[0]
    span = last_tap - first_tap

    swing = float(np.max(np.abs(vectors["dtap16"][time_ps > first_tap])))

    return LineRun(vctrl=vctrl, span_ps=span, phases_ps=phases, high_ps=np.array(high),
                   slopes=slopes, tap_slope=slope_at(time_ps, vectors["dtap16"], last_tap),
                   phase_common_v=float(np.interp(table[0], time_ps, vectors["cm0"])),
                   tap_common_v=float(np.interp(last_tap, time_ps, vectors["tapcm"])),
                   tap_swing_v=swing)


def trim_deck(header, netlist, vdd, swing=0.9):
    """Line-side fbbuf at every trim code, each code a transient of its own.

    Every code starts from its own operating point, as a static TRIM word does
    in the macro, so no code inherits the capacitor charge of the one before.
    The second of two input edges is timed.
    """
    first = 400.0
    period = TRIM_PERIOD_PS
    stop = first + TRIM_EDGES * period
    runs = []
    for code in range(TRIM_CODES):
        bits = "\n".join(f"alter vtrim{bit} dc = {vdd if (code >> bit) & 1 else 0}"
                         for bit in range(5))
        runs.append(f"""{bits}
tran 5p {stop}p 0 10p
meas tran input when v(inp)=v(inn) rise={TRIM_EDGES}
meas tran output when v(fb_clk)={vdd / 2} rise={TRIM_EDGES}
let delay = (output - input) * 1e12
echo "trim: code {code} delay $&delay ps"
""")
    return f"""model trim step
{includes(header, netlist)}
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

* tap-like input, 90 ps edges through 1 kohm
vinp inp_src 0 pulse({vdd - swing} {vdd} {first}p 90p 90p {period / 2 - 90}p {period}p)
vinn inn_src 0 pulse({vdd} {vdd - swing} {first}p 90p 90p {period / 2 - 90}p {period}p)
rinp inp_src inp 1k
rinn inn_src inn 1k
{chr(10).join(f"vtrim{bit} trim{bit} 0 dc 0" for bit in range(5))}

* line-side buffer with its wire and the PFD input as load
xdut inp inn trim0 trim1 trim2 trim3 trim4 fb_clk vdut 0 rakto_fbbuf
{top_loads(["fb_clk"])}
xload 0 fb_clk vbench up upb dn dnb vbench 0 rakto_pfd

.control
set num_threads=1
save inp inn fb_clk
{"".join(runs)}
rusage all
.endc
.end
"""


def trim_result(text):
    """Delay of the line-side buffer at every code, from the trim log."""
    found = re.findall(r"^trim: code (\d+) delay ([-0-9.e+]+) ps\s*$", text, re.MULTILINE)
    delays = {int(code): float(delay) for code, delay in found}
    if len(found) != TRIM_CODES or sorted(delays) != list(range(TRIM_CODES)):
        raise ModelError(f"trim run: {len(found)} codes timed, expected {TRIM_CODES}")
    delays = np.array([delays[code] for code in range(TRIM_CODES)])
    if np.any(delays <= 0) or np.any(delays >= TRIM_PERIOD_PS / 2):
        raise ModelError("trim run: a buffer delay lies outside 0 to half the input period")
    return delays


def loop_deck(header, netlist, vdd, vctrl, code, raw_name):
    """The loop closed on its own line from a vctrl held near lock, TRIM at code.

    The bench holds vctrl through a transmission gate while the loop reset ends
    and the PFD arms, then lets go, so the loop settles from close to its lock
    point in a few tens of cycles instead of the full lock from V_floor.
    """
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    free = RELEASE_PS + LOOP_HOLD_PS
    stop = free + LOOP_CYCLES * PERIOD_PS
    return f"""model closed loop
{includes(header, netlist)}
{open_loop_top(netlist, closed=True)}
vmacro vmacro 0 {vdd}
vbench vbench 0 {vdd}

{drivers(vdd, RELEASE_PS)}
{trim_sources(code, vdd)}

* hold vctrl near lock, then open the gate mid-cycle
vstart vstart 0 {vctrl:.5f}
vholdn holdn 0 pwl(0 {vdd} {free}p {vdd} {free + EDGE_PS}p 0)
vholdp holdp 0 pwl(0 0 {free}p 0 {free + EDGE_PS}p {vdd})
xholdn vstart holdn vctrl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdp vstart holdp vctrl vbench sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 vctrl lf_rst rakto_loop

.option klu

.control
set num_threads=1
save v(xtop.tap0_p) v(xtop.tap0_n) v(xtop.tap16_p) v(xtop.tap16_n) v(vctrl)
tran 10p {stop}p 0 40p
let dtap0 = v(xtop.tap0_p) - v(xtop.tap0_n)
let dtap16 = v(xtop.tap16_p) - v(xtop.tap16_n)
write {raw_name} dtap0 dtap16 v(vctrl)
rusage all
.endc
.end
"""


def loop_errors(time_ps, tap0, tap16, after_ps):
    """Lag of each tap 16 crossing behind the nearest tap 0 crossing, from after_ps on."""
    first = measure.crossings(time_ps, tap0)
    last = measure.crossings(time_ps, tap16)
    last = last[last > after_ps]
    if first.size < 2 or last.size < LOOP_FIT_CYCLES + 1:
        raise ModelError(f"loop run: {last.size} tap 16 edges after the hold, expected at least "
                         f"{LOOP_FIT_CYCLES + 1}")
    nearest = np.abs(last[:, None] - first[None, :]).argmin(axis=1)
    errors = last - first[nearest]
    if np.any(np.abs(errors) > PERIOD_PS / 4):
        raise ModelError("loop run: tap 16 is more than a quarter period from every tap 0 edge")
    return errors


def settled_error(errors):
    """Error that the loop settles to, from its last LOOP_FIT_CYCLES cycles.

    A loop whose error no longer drifts (a straight line through the cycles
    rises or falls by less than LOOP_DRIFT_PS a cycle) has settled, possibly
    into a small limit cycle, and its mean is taken. Otherwise it is still
    approaching, and pairs of cycles are averaged, because the pump alternates
    slightly; each pair then removes the same fraction of what is left,
    m[k+1] = r m[k] + (1 - r) m_inf, so a straight line through the pairs
    (m[k], m[k+1]) gives r and m_inf.
    """
    errors = np.asarray(errors, dtype=float)[-LOOP_FIT_CYCLES:]
    if errors.size < LOOP_FIT_CYCLES or not np.all(np.isfinite(errors)):
        raise ModelError(f"loop run: {errors.size} cycles to fit, expected {LOOP_FIT_CYCLES}")
    drift = np.polyfit(np.arange(errors.size), errors, 1)[0]
    pairs = errors.reshape(-1, 2).mean(axis=1)
    if abs(drift) < LOOP_DRIFT_PS or np.ptp(pairs) < LOOP_DRIFT_PS:
        if np.ptp(errors) > LOOP_SWING_PS:
            raise ModelError(f"loop run: the error swings over {np.ptp(errors):.1f} ps, "
                             f"more than {LOOP_SWING_PS:.0f} ps")
        return float(np.mean(errors)), 0.0
    ratio, intercept = np.polyfit(pairs[:-1], pairs[1:], 1)
    if not 0.0 <= ratio < LOOP_RATIO_MAX ** 2:
        raise ModelError(f"loop run: the error drifts by {drift:+.2f} ps a cycle and shrinks by "
                         f"a ratio of {ratio:.3f} every two cycles, not a settling loop")
    settled = intercept / (1.0 - ratio)
    if abs(settled - pairs[-1]) > LOOP_REACH_PS:
        raise ModelError(f"loop run: the error would settle {settled - pairs[-1]:+.1f} ps "
                         f"from its last value, more than {LOOP_REACH_PS:.0f} ps")
    return float(settled), float(np.sqrt(ratio))


def loop_result(vectors):
    time_ps = vectors["time"] * 1e12
    errors = loop_errors(time_ps, vectors["dtap0"], vectors["dtap16"],
                         RELEASE_PS + LOOP_HOLD_PS + EDGE_PS)
    settled, ratio = settled_error(errors)
    log("loop: tap 16 lag (ps) " + " ".join(f"{error:+.2f}" for error in errors))
    log(f"loop: settles at {settled:+.2f} ps, ratio {ratio:.3f} a cycle")
    return settled


def clock_nodes():
    """Node at the clock pin of each latch of rakto_capture, as the deck names it."""
    text = re.sub(r"\n\+", " ", (ROOT / "spice/rakto_capture.spice").read_text())
    ports = [port.lower() for port in subckt_ports(text, "rakto_capture")]
    nodes = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[-1].lower() == "rakto_saff":
            match = re.fullmatch(r"xs(\d+)", fields[0].lower())
            if match:
                clock = fields[3].lower()
                nodes[int(match.group(1))] = clock if clock in ports else f"xcapture.{clock}"
    if sorted(nodes) != list(range(PHASES)):
        raise BenchError("rakto_capture must hold latches xs0 to xs31")
    return [nodes[index] for index in range(PHASES)]


def search_levels():
    """Steps of the offset search in mV, the first level being 0."""
    return [SEARCH_FIRST_STEP_MV / 2 ** index for index in range(SEARCH_EVENTS)]


def capture_deck(header, netlist, vdd, vctrl, common_v, raw_name):
    """Capture array with held phases, searching each latch's offset one HIT event at a time.

    A first event at the bottom of the range leaves every latch in a known
    state, whatever its operating point was. After each event the deck stops, reads each Q and moves
    that latch's input down if it read 1 and up if it read 0, by a step that
    halves each time. Two last events check the result VERIFY_MV below and above.
    """
    events = [FIRST_EVENT_PS + index * EVENT_PS for index in range(SEARCH_EVENTS + 3)]
    stop = events[-1] + EVENT_PS

    # drive HIT through a kit buffer, one pulse an event
    hit = [(0.0, 0.0)]
    for edge in events:
        hit += [(edge, 0.0), (edge + EDGE_PS, vdd), (edge + HIT_HIGH_PS, vdd),
                (edge + HIT_HIGH_PS + EDGE_PS, 0.0)]
    hit_text = " ".join(f"{when:.1f}p {level}" for when, level in hit)

    # phase sources, moved by the search while HIT is low
    sources = []
    for index in range(PHASES):
        sources.append(f"vp{index} sp{index} 0 dc {common_v:.5f}\nrp{index} sp{index} pp{index} "
                       f"{PHASE_SOURCE_OHM}\nvn{index} sn{index} 0 dc {common_v:.5f}\n"
                       f"rn{index} sn{index} pn{index} {PHASE_SOURCE_OHM}")
    for name in ["dm2", "dm1", "d32", "d33"]:
        sources.append(f"vp{name} pp{name} 0 {common_v:.5f}\nvn{name} pn{name} 0 {common_v:.5f}")
    phase_ports = " ".join(f"pp{index} pn{index}" for index in range(PHASES))
    dummy_ports = " ".join(f"pp{name} pn{name}" for name in ["dm2", "dm1", "d32", "d33"])
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    clocks = sorted(set(clock_nodes()))
    saves = " ".join(f"v({node})" for node in clocks) + " " + \
        " ".join(f"v(q{index})" for index in range(PHASES))

    # one stop before each next event: read Q, report, and set the next level
    # Readings are kept in vectors and printed at the end, because ngspice writes its
    # breakpoint messages into the log while the run goes on. A bare > in a let line
    # would redirect the output, so the comparison is gt.
    steps = search_levels()
    bottom = -2 * SEARCH_FIRST_STEP_MV
    control = [f"let level{index} = {bottom}" for index in range(PHASES)]
    control += [f"alter vp{index} dc = {common_v + bottom / 2000:.5f}\n"
                f"alter vn{index} dc = {common_v - bottom / 2000:.5f}" for index in range(PHASES)]
    control += [f"let levels{index} = vector({len(events)})\nlet reads{index} = vector({len(events)})"
                for index in range(PHASES)]
    control += [f"stop when time = {edge + EVENT_PS - LEVEL_CHANGE_PS:.1f}p" for edge in events[:-1]]
    control.append(f"stop when time = {events[-1] + EVENT_PS - LEVEL_CHANGE_PS:.1f}p")
    control.append(f"tran 10p {stop}p 0 20p")
    for event in range(len(events)):
        for index in range(PHASES):
            control.append(f"let read = v(q{index})[length(v(q{index})) - 1] gt {vdd / 2}")
            control.append(f"let levels{index}[{event}] = level{index}")
            control.append(f"let reads{index}[{event}] = read")
            step = event - 1
            if event == 0:
                control.append(f"let level{index} = 0")
            elif step < SEARCH_EVENTS:
                control.append(f"let estimate{index} = level{index} + {steps[step]} * (1 - 2 * read)")
                if step == SEARCH_EVENTS - 1:
                    control.append(f"let level{index} = estimate{index} - {VERIFY_MV}")
                else:
                    control.append(f"let level{index} = estimate{index}")
            elif step == SEARCH_EVENTS:
                control.append(f"let level{index} = estimate{index} + {VERIFY_MV}")
            if event < len(events) - 1:
                control.append(f"let plus = {common_v:.5f} + level{index} / 2000")
                control.append(f"let minus = {common_v:.5f} - level{index} / 2000")
                control.append(f"alter vp{index} dc = $&plus")
                control.append(f"alter vn{index} dc = $&minus")
        control.append("resume")
    for event in range(len(events)):
        for index in range(PHASES):
            control.append(f"let level = levels{index}[{event}]\nlet read = reads{index}[{event}]")
            control.append(f'echo "search: event {event} latch {index} level $&level reads $&read"')
    control_text = "\n".join(control)
    return f"""model capture offsets and HIT arrival
{includes(header, netlist)}
vdut vdut 0 {vdd}
vbench vbench 0 {vdd}

vhitsource hitsource 0 pwl({hit_text})
xhitdriver hitsource 0 0 vbench vbench hit sky130_fd_sc_hd__clkbuf_4

* phases held at the crossing common mode, through the interpolator impedance
{chr(10).join(sources)}

* preamplifier tails from the replica bias at the lock vctrl
ven en 0 {vdd}
vset vset 0 {vctrl}
rset vset vctrl 1k
xbias en vctrl vbn vbn vfloor icp ready vbench 0 rakto_bias
xcpdiode icp icp vbench vbench sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Q drives only its wire inside rakto_capture, because the D pins do not move the decision
xcapture hit vbn {phase_ports} {dummy_ports} {q_ports} hit_late vdut 0 rakto_capture

.option klu

.control
set num_threads=1
save {saves}
{control_text}
write {raw_name} {saves}
rusage all
.endc
.end
"""


def search_readings(text):
    """Level and reading of every latch at every event, from the capture log."""
    found = re.findall(r"^search: event (\d+) latch (\d+) level ([-0-9.e+]+) reads ([-0-9.e+]+)\s*$",
                       text, re.MULTILINE)
    events = SEARCH_EVENTS + 3
    levels = np.full((events, PHASES), np.nan)
    reads = np.full((events, PHASES), -1, dtype=int)
    for event, latch, level, read in found:
        levels[int(event), int(latch)] = float(level)
        reads[int(event), int(latch)] = int(round(float(read)))
    if len(found) != events * PHASES or np.any(np.isnan(levels)) or np.any(reads < 0):
        raise ModelError(f"capture run: {len(found)} latch readings, expected {events * PHASES}")
    return levels, reads


def latch_offset(levels, reads, index=0):
    """Offset of one latch from all its readings.

    A latch reads 1 above its offset and 0 below. The first reading only clears
    the state that the operating point left, so it is not used, and the search
    must have followed its own steps. The offset lies between the highest level
    read 0 and the lowest level read 1. A StrongARM with a 1 ns reset keeps
    some memory of its last decision, so these two may overlap, and the middle
    of the overlap is then taken when it is at most MEMORY_MV wide (about 2 ps
    at the phase slope). A latch whose readings overlap by more cannot be given
    an offset and fails the run.
    """
    steps = search_levels()
    if abs(levels[0] + 2 * SEARCH_FIRST_STEP_MV) > 1e-6:
        raise ModelError(f"latch {index}: first level {levels[0]:.1f} mV is not the bottom "
                         f"of the search")
    estimate = 0.0
    for step, size in enumerate(steps):
        if abs(levels[step + 1] - estimate) > 1e-6:
            raise ModelError(f"latch {index}: level {levels[step + 1]:.1f} mV at event {step + 1} "
                             f"is not the search's {estimate:.1f} mV")
        estimate += size * (1 - 2 * reads[step + 1])
    if abs(estimate) >= 2 * SEARCH_FIRST_STEP_MV - steps[-1]:
        raise ModelError(f"latch {index}: offset at the end of the search range, "
                         f"{estimate:+.0f} mV")
    zeros = levels[1:][reads[1:] == 0]
    ones = levels[1:][reads[1:] == 1]
    below, above = float(np.max(zeros)), float(np.min(ones))
    if below - above > MEMORY_MV + 1e-6:
        raise ModelError(f"latch {index} flips back: reads 0 at {below:+.1f} mV and 1 at "
                         f"{above:+.1f} mV, more than {MEMORY_MV:.0f} mV apart")
    return (below + above) / 2


def capture_result(vectors, vdd, text):
    time_ps = vectors["time"] * 1e12
    events = [FIRST_EVENT_PS + index * EVENT_PS for index in range(SEARCH_EVENTS + 3)]

    # average the HIT arrival at each latch clock over the events
    clocks = clock_nodes()
    arrival = []
    for node in clocks:
        rises = measure.crossings(time_ps, vectors[f"v({node})"], level=vdd / 2)
        if rises.size != len(events):
            raise ModelError(f"capture run: {rises.size} clock edges at {node}, "
                             f"expected {len(events)}")
        arrival.append(np.mean(rises - np.array(events)))
    arrival = np.array(arrival)

    # offsets from the search of each latch
    levels, reads = search_readings(text)
    offsets = [latch_offset(levels[:, index], reads[:, index], index) for index in range(PHASES)]
    return arrival - arrival.mean(), np.array(offsets)


def noise_deck(header, netlist, vdd, vctrl, tap_common_v, phase_common_v):
    """Output noise of one loaded delay cell and one latch preamplifier at balance.

    No KLU here, because it breaks .noise.
    """
    low, high = NOISE_BAND_HZ
    return f"""model noise of a delay cell and a preamplifier
{includes(header, netlist)}
vsupply vsupply 0 {vdd}

* bias at the lock vctrl, held on the loop capacitor
ven en 0 {vdd}
vset vset 0 {vctrl}
rset vset vctrl 10
xloop vctrl 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
xbias en vctrl vbn vbn vfloor icp ready vsupply 0 rakto_bias
xcpdiode icp icp vsupply vsupply sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cell at its crossing, loaded by the next cell, the interpolator and two latches
vcell incm 0 {tap_common_v:.5f}
vdiff inp incm dc 0 ac 1
rdiff inn incm 1
xcell inp inn tp tn vctrl vbn vsupply 0 rakto_dcell
xnext tp tn np nn vctrl vbn vsupply 0 rakto_dcell
xinterp tp tn np nn pep pen pop pon 0 rakto_interp
xeven pep pen 0 vbn qe qbe vsupply 0 rakto_saff
xodd pop pon 0 vbn qo qbo vsupply 0 rakto_saff
cnext_p np 0 40f
cnext_n nn 0 40f

* preamplifier at zero input
vlatch lcm 0 {phase_common_v:.5f}
vldiff lp lcm dc 0 ac 1
rldiff ln lcm 1
xlatch lp ln 0 vbn lq lqb vsupply 0 rakto_saff

.control
set num_threads=1
noise v(tp,tn) vdiff dec 20 {low:g} {high:g} 1
setplot noise2
let cell_v = sqrt(onoise_total^2)
echo "cell_noise_v $&cell_v"
noise v(xlatch.ap,xlatch.an) vldiff dec 20 {low:g} {high:g} 1
setplot noise4
let latch_v = sqrt(onoise_total^2)
echo "latch_noise_v $&latch_v"
ac lin 1 1e6 1e6
let gain = abs(v(xlatch.ap) - v(xlatch.an))
echo "latch_gain $&gain"
rusage all
.endc
.end
"""


def noise_result(text):
    found = {}
    for name in ["cell_noise_v", "latch_noise_v", "latch_gain"]:
        match = re.search(rf"^{name}\s+([-0-9.e+]+)\s*$", text, re.MULTILINE)
        if not match:
            raise ModelError(f"noise run printed no {name}")
        found[name] = float(match.group(1))
    return found


# Running the blocks

def run_with_stops(deck_path, log_path, cpu_seconds):
    """Run a deck that pauses at breakpoints of its own.

    ngspice reports every pause at a breakpoint as an interrupted simulation,
    so exactly one such line is accepted after each met breakpoint, and any
    other error fails as in run_ngspice.
    """
    with open(log_path, "w") as handle:
        result = subprocess.run(["ngspice", "-b", str(deck_path)], stdout=handle,
                                stderr=subprocess.STDOUT, cwd=deck_path.parent,
                                timeout=cpu_seconds)
    text = Path(log_path).read_text(errors="replace")
    met = len(re.findall(r"condition met: stop", text))
    paused = len(re.findall(r"^\s*(?:tran )?simulation interrupted\s*$", text, re.MULTILINE))
    rest = re.sub(r"^\s*(?:tran )?simulation interrupted\s*$", "", text, flags=re.MULTILINE)
    if result.returncode != 0 or paused != met or \
            re.search(r"^\s*Error|simulation interrupted|aborted", rest, re.IGNORECASE | re.MULTILINE):
        raise BenchError(f"ngspice failed on {deck_path.name}, see {log_path}")


class Runner:
    def __init__(self, header, netlist, folder, vdd):
        self.header, self.netlist, self.folder, self.vdd = header, netlist, folder, vdd
        # RAKTO_PARALLEL_RUNS lowers the number of ngspice runs at once on a shared machine
        parallel = int(os.environ.get("RAKTO_PARALLEL_RUNS", PARALLEL_RUNS))
        self.pool = ThreadPoolExecutor(max_workers=max(1, min(parallel, PARALLEL_RUNS)))
        self.line_batches = 0

    def simulate(self, name, text, raw=True, stops=False):
        deck = self.folder / f"{name}.sp"
        deck.write_text(text)
        started = time.time()
        if stops:
            run_with_stops(deck, self.folder / f"{name}.log", NGSPICE_LIMIT_S)
        else:
            run_ngspice(deck, self.folder / f"{name}.log", NGSPICE_LIMIT_S)
        log(f"{name}: done in {time.time() - started:.0f} s")
        if not raw:
            return (self.folder / f"{name}.log").read_text(errors="replace")
        try:
            return read_raw(self.folder / f"{name}.raw")
        except RawFileError as error:
            raise ModelError(str(error)) from None

    def lines(self, levels, secant):
        self.line_batches += 1
        name = f"line{self.line_batches}"
        deck = line_deck(self.header, self.netlist, self.vdd, levels, name, secant)
        text = self.simulate(name, deck, raw=False)
        found = re.findall(r"^progress: run (\d+) at vctrl ([-0-9.e+]+) V written", text,
                           re.MULTILINE)
        least = len(levels) + (1 if secant else 0)
        most = len(levels) + (SECANT_RUNS if secant else 0)
        if not least <= len(found) <= most:
            raise ModelError(f"{name}: {len(found)} line runs written, expected {least} to {most}")
        runs = []
        for index, level in found:
            try:
                vectors = read_raw(self.folder / f"{name}_{index}.raw")
            except RawFileError as error:
                raise ModelError(str(error)) from None
            run = line_result(vectors, float(level), self.vdd)
            log(f"{name} run {index}: vctrl {run.vctrl:.4f} V, span {run.span_ps:.1f} ps")
            runs.append(run)
        return runs

    # Every simulation goes through the pool, so RAKTO_PARALLEL_RUNS bounds them all.
    def submit(self, function, *arguments):
        return self.pool.submit(function, *arguments)


def next_vctrl(runs, target_span):
    """Secant on the reciprocal span against vctrl toward target_span."""
    first, second = sorted(runs, key=lambda run: abs(run.span_ps - target_span))[:2]
    if first.span_ps == second.span_ps:
        raise ModelError("two line runs gave the same span")
    slope = (second.vctrl - first.vctrl) / (1 / second.span_ps - 1 / first.span_ps)
    return first.vctrl + slope * (1 / target_span - 1 / first.span_ps)


def check_runs(runs):
    """The span must rise with vctrl, or a run settled at another operating point."""
    ordered = sorted(runs, key=lambda run: run.vctrl)
    for lower, higher in zip(ordered, ordered[1:]):
        if higher.vctrl > lower.vctrl and higher.span_ps <= lower.span_ps:
            raise ModelError(f"line span {higher.span_ps:.1f} ps at vctrl {higher.vctrl:.4f} V is no "
                             f"longer than {lower.span_ps:.1f} ps at {lower.vctrl:.4f} V")
    return runs


def refine_lock(runner, runs, span):
    """A further run when no run lies within LOCK_NEAR_PS of the locked span."""
    while min(abs(run.span_ps - span) for run in runs) > LOCK_NEAR_PS:
        if len(runs) >= LINE_RUNS:
            log(f"lock at {span:.1f} ps is not within {LOCK_NEAR_PS} ps of a line run")
            break
        vctrl = float(np.clip(next_vctrl(runs, span), 0.1, runner.vdd - 0.2))
        runs = check_runs(runs + runner.submit(runner.lines, [vctrl], False).result())
    return runs


# Model figures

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
    shift = blocks.trim_delay_ps - blocks.trim_delay_ps[MID_CODE]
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

    def trace(code, width):
        log(f"trim search: code {code:2d}, wrap {width:.4f} LSB")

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
    """Block simulations of this corner and sample, at most three at a time."""
    runner = Runner(header, netlist, folder, vdd)

    # run the trim step alongside the first line runs
    trim_job = runner.submit(lambda: trim_result(
        runner.simulate("trim", trim_deck(header, netlist, vdd), raw=False)))
    guess = VCTRL_GUESS.get(process, 0.9)
    runs = check_runs(runner.submit(runner.lines, [guess - VCTRL_STEP / 2, guess + VCTRL_STEP / 2],
                                    True).result())

    # run capture, noise and the closed loop from the vctrl of one period
    vctrl = float(fit_in_span(runs, [run.vctrl for run in runs], PERIOD_PS))
    common = float(fit_in_span(runs, [run.phase_common_v for run in runs], PERIOD_PS))
    tap_common = float(fit_in_span(runs, [run.tap_common_v for run in runs], PERIOD_PS))
    swing = float(fit_in_span(runs, [run.tap_swing_v for run in runs], PERIOD_PS))
    tap_slope = float(fit_in_span(runs, [run.tap_slope for run in runs], PERIOD_PS))
    log(f"blocks at vctrl {vctrl:.3f} V, tap swing {swing:.3f} V, slope {tap_slope * 1e3:.1f} mV/ps")
    loop_job = runner.submit(lambda: loop_result(runner.simulate(
        "loop", loop_deck(header, netlist, vdd, vctrl, MID_CODE, "loop.raw"))))
    capture_job = runner.submit(lambda: capture_result(runner.simulate(
        "capture", capture_deck(header, netlist, vdd, vctrl, common, "capture.raw"), stops=True),
        vdd, (folder / "capture.log").read_text(errors="replace")))
    noise_job = runner.submit(lambda: noise_result(runner.simulate(
        "noise", noise_deck(header, netlist, vdd, vctrl, tap_common, common), raw=False)))
    delays = trim_job.result()

    # add a closer line run if the lock lies far from the runs
    offset = loop_job.result()
    span = lock_span(offset)
    runs = refine_lock(runner, runs, span)
    arrival, offsets = capture_job.result()
    noise = noise_job.result()
    runner.pool.shutdown()

    _, _, slopes = locked_line(runs, span)
    tap_slope = float(fit_in_span(runs, [run.tap_slope for run in runs], span))
    jitter = estimate_jitter(noise, tap_slope, slopes)
    log(f"lock: span {span:.1f} ps at vctrl "
        f"{float(fit_in_span(runs, [run.vctrl for run in runs], span)):.4f} V")
    log(f"trim: {delays[0]:.1f} to {delays[-1]:.1f} ps, step {(delays[-1] - delays[0]) / 31:.2f} ps")
    log("trim delay less code 16 (ps): " + " ".join(f"{value - delays[MID_CODE]:+.1f}"
                                                     for value in delays))
    log("HIT arrival (ps): " + " ".join(f"{value:+.2f}" for value in arrival))
    log("latch offsets (mV): " + " ".join(f"{value:+.0f}" for value in offsets))
    log(f"jitter estimate from .noise at balance (ngspice devices are silent in transient): "
        f"cell {jitter.cell_ps:.3f} ps, shared {jitter.common_ps:.3f} ps, "
        f"latch input up to {np.max(jitter.latch_ps):.3f} ps rms")
    log(f"closed-loop offset at mid code {offset:+.2f} ps")
    return Blocks(runs=runs, feedback_offset_ps=offset, trim_delay_ps=delays, arrival_ps=arrival, offset_mv=offsets,
                  jitter=jitter)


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
        print(f"cpu_minutes = {cpu_seconds() / 60:.2f}")
    except (BenchError, MeasureError, ModelError, trim.TrimError,
            subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
