"""Block decks of the TDC model"""

import os
import re
import subprocess
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from rakto import bench, measure
from rakto.bench import EDGE_PS, LEVELS, ROOT, BenchError, log, run_ngspice
from rakto.measure import PERIOD_PS, PHASES
from rakto.model import (MID_CODE, TRIM_CODES, Blocks, LineRun, ModelError, estimate_jitter,
                         fit_in_span, lock_span, locked_line, trim_shift)
from rakto.rawfile import RawFileError, read_raw

# charge-balance decks, chosen by the convergence run
CHARGE_METHOD = "gear"
CHARGE_MAX_STEP_PS = 10.0
PARALLEL_RUNS = 1

# line runs: first guess of the lock vctrl below VDD, and the step of the second run
# The load PMOS sets the cell current from VDD - vctrl, so the guess follows the supply.
VCTRL_BELOW_VDD = {"ss": 1.13, "tt": 0.94, "ff": 0.86, "sf": 0.94, "fs": 0.94}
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

# balance runs: vctrl either side of one period, pump charge over the last cycles
BALANCE_STEP_V = 0.005
BALANCE_CYCLES = 8
BALANCE_AVERAGE = 3
BALANCE_REACH_PS = 40.0
BALANCE_HOLD_OHM = 300
# loop capacitor and the load PMOS gates on vctrl, for the loop gain estimate
LOOP_CAPACITANCE_PF = 2.3

# closed-loop check of the convergence run, started either side of the lock
LOOP_CHECK_V = 0.015
LOOP_CHECK_CYCLES = 45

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




@dataclass
class Integration:
    """Integration method and largest time step of a transient."""
    method: str = "trap"
    max_step_ps: float = 40.0

    def options(self):
        method = "" if self.method == "trap" else f" method={self.method}"
        return f".option klu{method}"

    def tran(self, stop_ps):
        return f"tran 10p {stop_ps:.0f}p 0 {self.max_step_ps:g}p"


def charge_settings():
    """Settings of the decks whose figure rests on the pump's charge balance.

    The convergence run moves them through SIGNOFF_GEAR and SIGNOFF_MAX_STEP_PS.
    """
    gear = os.environ.get("SIGNOFF_GEAR", "")
    step = os.environ.get("SIGNOFF_MAX_STEP_PS", "")
    method = CHARGE_METHOD if gear == "" else ("gear" if float(gear) else "trap")
    return Integration(method, float(step) if step else CHARGE_MAX_STEP_PS)


# The phase crossings need no charge balance, so the line runs keep the cheaper settings.
LINE_SETTINGS = Integration("trap", 40.0)
CHARGE_SETTINGS = charge_settings()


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
    measured. Closed, the pump drives vctrl. Either way rakto_ctrl stays as the
    load on ref_clk and tap5n_clk, its own reset output on a node of its own,
    because that load moves the REF-side buffer's edge and so the balance point.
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
{LINE_SETTINGS.tran(LINE_STOP_PS)}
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

{LINE_SETTINGS.options()}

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


def balance_result(vectors, vctrl, vdd):
    """Tap span and net pump charge per cycle of one run at held vctrl, over its last cycles."""
    time_ps = vectors["time"] * 1e12
    tap0 = measure.crossings(time_ps, vectors["dtap0"])
    tap16 = measure.crossings(time_ps, vectors["dtap16"])
    references = measure.crossings(time_ps, vectors["v(xtop.ref_clk)"], level=vdd / 2)
    if references.size < BALANCE_AVERAGE + 2 or tap16.size == 0:
        raise ModelError(f"balance at vctrl {vctrl:.4f} V: too few edges")

    # span of the last wavefronts whose tap 16 edge lies inside the run
    starts = tap0[tap0 + 1.25 * PERIOD_PS < time_ps[-1]][-BALANCE_AVERAGE:]
    nearest = np.abs(tap16[None, :] - (starts[:, None] + PERIOD_PS)).argmin(axis=1)
    spans = tap16[nearest] - starts
    if starts.size < BALANCE_AVERAGE or np.any(np.abs(spans - PERIOD_PS) > PERIOD_PS / 4):
        raise ModelError(f"balance at vctrl {vctrl:.4f} V: no tap 16 edge near one period")

    # integrate the pump current over whole REF cycles
    first, last = references[-BALANCE_AVERAGE - 1], references[-1]
    inside = (time_ps >= first) & (time_ps <= last)
    current = np.interp(np.concatenate([[first], time_ps[inside], [last]]), time_ps,
                        vectors["i(vhold)"])
    times = np.concatenate([[first], time_ps[inside], [last]])
    charge_fc = float(np.trapezoid(current, times) * 1e3 / BALANCE_AVERAGE)
    return float(np.mean(spans)), charge_fc


def balance_offset(points):
    """Tap span less one period where the pump's net charge per cycle is zero.

    points holds (span, charge) of runs at held vctrl. The charge falls as the
    span grows (a slow line lets REF lead), and it is taken as linear between
    the runs, which lie a few ps either side of the zero.
    """
    span, gain = charge_zero(points)
    spans = np.array([point[0] for point in points], dtype=float)
    if np.min(np.abs(spans - span)) > BALANCE_REACH_PS:
        raise ModelError(f"balance: the charge crosses zero at a span of {span:.1f} ps, more than "
                         f"{BALANCE_REACH_PS:.0f} ps from every run")
    return float(span - PERIOD_PS), gain


def charge_zero(points):
    """Span and falling charge gain of the straight line through (span, charge) points."""
    spans, charges = np.array(points, dtype=float).T
    slope, intercept = np.polyfit(spans, charges, 1)
    if not slope < 0:
        raise ModelError(f"balance: the pump charge does not fall as the span grows "
                         f"({slope:+.4f} fC/ps)")
    return float(-intercept / slope), float(-slope)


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


def loop_head(header, netlist, vdd, code):
    """Line, feedback path and pump of the closed-loop decks, driven and trimmed at code."""
    return f"""{includes(header, netlist)}
{open_loop_top(netlist, closed=True)}
vmacro vmacro 0 {vdd}
vbench vbench 0 {vdd}

{drivers(vdd, RELEASE_PS)}
{trim_sources(code, vdd)}"""


def loop_deck(header, netlist, vdd, vctrl, code, raw_name, cycles=LOOP_CYCLES):
    """The loop closed on its own line from a vctrl held near lock, TRIM at code.

    The bench holds vctrl through a transmission gate while the loop reset ends
    and the PFD arms, then lets go, so the loop settles from close to its lock
    point in a few tens of cycles instead of the full lock from V_floor.
    """
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    free = RELEASE_PS + LOOP_HOLD_PS
    stop = free + cycles * PERIOD_PS
    return f"""model closed loop
{loop_head(header, netlist, vdd, code)}

* hold vctrl near lock, then open the gate mid-cycle
vstart vstart 0 {vctrl:.5f}
vholdn holdn 0 pwl(0 {vdd} {free}p {vdd} {free + EDGE_PS}p 0)
vholdp holdp 0 pwl(0 0 {free}p 0 {free + EDGE_PS}p {vdd})
xholdn vstart holdn vctrl 0 sky130_fd_pr__nfet_01v8 L=0.15 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xholdp vstart holdp vctrl vbench sky130_fd_pr__pfet_01v8 L=0.15 W=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 vctrl lf_rst rakto_loop

{CHARGE_SETTINGS.options()}

.control
set num_threads=1
save v(xtop.tap0_p) v(xtop.tap0_n) v(xtop.tap16_p) v(xtop.tap16_n) v(vctrl)
{CHARGE_SETTINGS.tran(stop)}
let dtap0 = v(xtop.tap0_p) - v(xtop.tap0_n)
let dtap16 = v(xtop.tap16_p) - v(xtop.tap16_n)
write {raw_name} dtap0 dtap16 v(vctrl)
rusage all
.endc
.end
"""


def balance_deck(header, netlist, vdd, levels, name):
    """The pump on the line's own vctrl, held at each level of levels through a resistor.

    The resistor leaves vctrl part of the ripple that it has in the closed loop,
    while the mean current through it over whole cycles is the pump's net charge.
    The reset clamp pulls vctrl toward V_floor until the release, and 300 ohm on
    2.3 pF lets it recover within the first five of the eight cycles.
    """
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    stop = RELEASE_PS + BALANCE_CYCLES * PERIOD_PS
    runs = []
    for index, level in enumerate(levels):
        runs.append(f"""
alter vhold dc = {level:.5f}
{CHARGE_SETTINGS.tran(stop)}
let dtap0 = v(xtop.tap0_p) - v(xtop.tap0_n)
let dtap16 = v(xtop.tap16_p) - v(xtop.tap16_n)
write {name}_{index}.raw dtap0 dtap16 v(xtop.ref_clk) i(vhold)
echo "progress: run {index} at vctrl {level:.5f} V written"
""")
    return f"""model balance
{loop_head(header, netlist, vdd, MID_CODE)}

vhold hold 0 {levels[0]:.5f}
rhold hold vctrl {BALANCE_HOLD_OHM}

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 vctrl lf_rst rakto_loop

{CHARGE_SETTINGS.options()}
* Shunt every node with 1 Tohm (at most 2 pA), because the second level's operating point
* found no solution at ss_cold sample 1, where the first level's converged.
.option rshunt=1e12

.control
set num_threads=1
save v(xtop.tap0_p) v(xtop.tap0_n) v(xtop.tap16_p) v(xtop.tap16_n) v(xtop.ref_clk) i(vhold)
{"".join(runs)}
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


def capture_deck(header, netlist, vdd, common_v, raw_name):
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

* preamplifier tails on the array's own bias
ven en 0 {vdd}

* Q drives only its wire inside rakto_capture, because the D pins do not move the decision
xcapture hit en {phase_ports} {dummy_ports} {q_ports} hit_late vdut 0 rakto_capture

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
xcapbias en nbias vsupply 0 rakto_capbias
xeven pep pen 0 nbias qe qbe vsupply 0 rakto_saff
xodd pop pon 0 nbias qo qbo vsupply 0 rakto_saff
cnext_p np 0 40f
cnext_n nn 0 40f

* preamplifier at zero input
vlatch lcm 0 {phase_common_v:.5f}
vldiff lp lcm dc 0 ac 1
rldiff ln lcm 1
xlatch lp ln 0 nbias lq lqb vsupply 0 rakto_saff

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
            run_ngspice(deck, self.folder / f"{name}.log", stops=None)
        else:
            run_ngspice(deck, self.folder / f"{name}.log")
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

    def balance_runs(self, levels, name):
        deck = balance_deck(self.header, self.netlist, self.vdd, levels, name)
        text = self.simulate(name, deck, raw=False)
        found = re.findall(r"^progress: run (\d+) at vctrl ([-0-9.e+]+) V written", text, re.MULTILINE)
        if len(found) != len(levels):
            raise ModelError(f"{name}: {len(found)} runs written, expected {len(levels)}")
        points = []
        for index, level in found:
            try:
                vectors = read_raw(self.folder / f"{name}_{index}.raw")
            except RawFileError as error:
                raise ModelError(str(error)) from None
            span, charge = balance_result(vectors, float(level), self.vdd)
            log(f"{name} run {index}: vctrl {float(level):.4f} V, span {span:.2f} ps, "
                f"pump charge {charge:+.3f} fC a cycle")
            points.append((float(level), span, charge))
        return points

    def balance(self, levels):
        points = self.balance_runs(levels, "balance")
        (first, span0, _), (last, span1, _) = points[0], points[-1]
        delay_slope = (span1 - span0) / (last - first)

        # a static error far beyond the first pair gets one more run at its zero
        span, _ = charge_zero([point[1:] for point in points])
        if min(abs(point[1] - span) for point in points) > BALANCE_REACH_PS:
            level = first + (span - span0) / delay_slope
            log(f"balance: zero near {span - PERIOD_PS:+.1f} ps, one more run at {level:.4f} V")
            points += self.balance_runs([level], "balance_far")
            points = sorted(points, key=lambda point: abs(point[1] - span))[:2]

        offset, gain = balance_offset([point[1:] for point in points])
        loop_gain = gain * 1e-15 * delay_slope / (LOOP_CAPACITANCE_PF * 1e-12)
        log(f"balance: zero charge at {offset:+.2f} ps of static error, {gain:.4f} fC/ps, "
            f"{delay_slope / 1e3:.2f} ps/mV of span, loop gain {loop_gain:.3f} a cycle")
        return offset, loop_gain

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


def check_loop(runner, runs, span):
    """Close the loop from vctrl held LOOP_CHECK_V either side of the lock and print where
    it settles, against the balance runs' lock point."""
    vctrl = float(fit_in_span(runs, [run.vctrl for run in runs], span))
    jobs = {}
    for label, level in [("below", vctrl - LOOP_CHECK_V), ("above", vctrl + LOOP_CHECK_V)]:
        deck = loop_deck(runner.header, runner.netlist, runner.vdd, level, MID_CODE,
                         f"loop_{label}.raw", cycles=LOOP_CHECK_CYCLES)
        jobs[label] = runner.submit(runner.simulate, f"loop_{label}", deck)
    for label, job in jobs.items():
        vectors = job.result()
        errors = loop_errors(vectors["time"] * 1e12, vectors["dtap0"], vectors["dtap16"],
                             RELEASE_PS + LOOP_HOLD_PS + EDGE_PS)
        log(f"loop from {label}: tap 16 lag (ps) " + " ".join(f"{error:+.2f}" for error in errors))
        log(f"loop from {label}: last {LOOP_FIT_CYCLES} cycles {np.mean(errors[-LOOP_FIT_CYCLES:]):+.2f} "
            f"ps mean, {np.ptp(errors[-LOOP_FIT_CYCLES:]):.2f} ps peak to peak")
        try:
            settled, _ = settled_error(errors)
        except ModelError as error:
            log(f"loop from {label}: {error}")
            continue
        print(f"loop_lock_{label}_ps = {settled:.3f}", flush=True)


def simulate_blocks(header, netlist, folder, vdd, process):
    """Block simulations of this corner and sample, at most three at a time."""
    runner = Runner(header, netlist, folder, vdd)
    log(f"charge-balance decks: {CHARGE_SETTINGS.method}, maximum step "
        f"{CHARGE_SETTINGS.max_step_ps:g} ps")

    # run the trim step alongside the first line runs
    trim_job = runner.submit(lambda: trim_result(
        runner.simulate("trim", trim_deck(header, netlist, vdd), raw=False)))
    guess = vdd - VCTRL_BELOW_VDD.get(process, 0.94)
    runs = check_runs(runner.submit(runner.lines, [guess - VCTRL_STEP / 2, guess + VCTRL_STEP / 2],
                                    True).result())

    # run capture, noise and the closed loop from the vctrl of one period
    vctrl = float(fit_in_span(runs, [run.vctrl for run in runs], PERIOD_PS))
    common = float(fit_in_span(runs, [run.phase_common_v for run in runs], PERIOD_PS))
    tap_common = float(fit_in_span(runs, [run.tap_common_v for run in runs], PERIOD_PS))
    swing = float(fit_in_span(runs, [run.tap_swing_v for run in runs], PERIOD_PS))
    tap_slope = float(fit_in_span(runs, [run.tap_slope for run in runs], PERIOD_PS))
    log(f"blocks at vctrl {vctrl:.3f} V, tap swing {swing:.3f} V, slope {tap_slope * 1e3:.1f} mV/ps")
    levels = [vctrl - BALANCE_STEP_V, vctrl + BALANCE_STEP_V]
    balance_job = runner.submit(runner.balance, levels)
    capture_job = runner.submit(lambda: capture_result(runner.simulate(
        "capture", capture_deck(header, netlist, vdd, common, "capture.raw"), stops=True),
        vdd, (folder / "capture.log").read_text(errors="replace")))
    noise_job = runner.submit(lambda: noise_result(runner.simulate(
        "noise", noise_deck(header, netlist, vdd, vctrl, tap_common, common), raw=False)))
    delays = trim_job.result()

    # add a closer line run if the lock lies far from the runs
    offset, loop_gain = balance_job.result()
    span = lock_span(offset)
    runs = refine_lock(runner, runs, span)
    if float(os.environ.get("SIGNOFF_LOOP_CHECK") or 0):
        check_loop(runner, runs, span)
    arrival, offsets = capture_job.result()
    noise = noise_job.result()
    runner.pool.shutdown()

    _, _, slopes = locked_line(runs, span)
    tap_slope = float(fit_in_span(runs, [run.tap_slope for run in runs], span))
    jitter = estimate_jitter(noise, tap_slope, slopes)
    log(f"lock: span {span:.1f} ps at vctrl "
        f"{float(fit_in_span(runs, [run.vctrl for run in runs], span)):.4f} V")
    log(f"trim: one buffer {delays[0]:.1f} to {delays[-1]:.1f} ps, "
        f"step {(delays[-1] - delays[0]) / 31:.2f} ps")
    log("trim, feedback delay against code 16 (ps): "
        + " ".join(f"{value:+.1f}" for value in trim_shift(delays)))
    log("HIT arrival (ps): " + " ".join(f"{value:+.2f}" for value in arrival))
    log("latch offsets (mV): " + " ".join(f"{value:+.0f}" for value in offsets))
    log(f"jitter estimate from .noise at balance (ngspice devices are silent in transient): "
        f"cell {jitter.cell_ps:.3f} ps, shared {jitter.common_ps:.3f} ps, "
        f"latch input up to {np.max(jitter.latch_ps):.3f} ps rms")
    log(f"static error at mid code {offset:+.2f} ps, from the balance runs")
    return Blocks(runs=runs, feedback_offset_ps=offset, trim_delay_ps=delays, arrival_ps=arrival,
                  offset_mv=offsets, jitter=jitter, loop_gain=loop_gain)
