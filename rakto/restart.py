"""Supply ramp and EN pulse restart bench"""

import os
import subprocess
import sys
import time

import numpy as np

from rakto import bench, measure
from rakto.bench import (EDGE_PS, LEVELS, ROOT, BenchError, environment, log, phase_chain,
                         phase_differences, phase_saves, run_ngspice)
from rakto.measure import PERIOD_PS, PHASES, MeasureError
from rakto.rawfile import RawFileError, read_raw

RAMP_NS = 1000.0
RELEASE_GUESS_NS = 1040.0
LOCK_WINDOW = (200, 208)
PULSE_AFTER_CYCLES = 212
PULSE_NS = 1.0
RELOCK_CYCLES = 212
RELEASE_AFTER_PULSE_NS = 45.0
TRIM_CODE = 16


def deck_text(header, netlist, vdd, pulse_ps, stop_ps, raw_name):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    trim = "\n".join(
        f"vtrim{bit} trim{bit} 0 {vdd if (TRIM_CODE >> bit) & 1 else 0}" for bit in range(5))
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    ramp = RAMP_NS * 1000.0
    return f"""restart after a supply ramp and an EN pulse
.include {header}
.include {netlist}
{includes}

* supply ramp, the bench drivers ride on it
* A node named vdd would clash with the parameter vdd inside nested subcircuits.
vmacro vmacro 0 pwl(0 0 {ramp}p {vdd})
vbench vbench 0 pwl(0 0 {ramp}p {vdd})

* REF running from the start, EN high but for one pulse, HIT idle
vrefsource refsource 0 pulse(0 {vdd} 200p {EDGE_PS}p {EDGE_PS}p {PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)
xrefdriver refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vensource ensource 0 pwl(0 0 {ramp}p {vdd} {pulse_ps}p {vdd} {pulse_ps + EDGE_PS}p 0 {pulse_ps + PULSE_NS * 1000}p 0 {pulse_ps + PULSE_NS * 1000 + EDGE_PS}p {vdd})
xendriver ensource 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_4
vhit hit 0 0
{trim}

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 rakto_top

* KLU runs this circuit about twice as fast as the default sparse solver
.option klu

.control
set num_threads=1
save {phase_saves()} v(xtop.lf_rst) v(xtop.vctrl) v(xtop.bias_ready) v(vmacro)
tran 10p {stop_ps}p 0 40p
{phase_differences()}
write {raw_name} {" ".join(f"dph{index}" for index in range(PHASES + 1))} v(xtop.lf_rst) v(xtop.vctrl) v(xtop.bias_ready) v(vmacro)
rusage all
.endc
.end
"""


def lock_after(chain, release_ps, limit_ps, label):
    """Periods spanned and lock cycles of the loop released at release_ps."""
    starts = chain[0][(chain[0] > release_ps) & (chain[0] < limit_ps)]
    table = measure.follow_wavefront(chain, starts)
    delays = table[:, PHASES] - table[:, 0]
    first, last = LOCK_WINDOW
    if delays.size < last or not np.all(np.isfinite(delays[first:last])):
        log(f"{label}: no figure, an edge is missing or the run is short "
            f"({delays.size} wavefronts)")
        return None, None
    periods = int(round(float(np.mean(delays[first:last])) / PERIOD_PS))
    try:
        cycles = measure.lock_cycles(measure.loop_errors(delays), window=LOCK_WINDOW)
    except MeasureError as error:
        log(f"{label}: no lock figure: {error}")
        cycles = None
    return periods, cycles


def main():
    bench.PREFIX[0] = "restart"
    try:
        header, netlist, folder, vdd = environment()
        log(f"corner {os.environ['SIGNOFF_CORNER']}, VDD {vdd} V, TRIM {TRIM_CODE}")
        started = time.time()

        # plan the pulse after the expected lock
        pulse_ps = (RELEASE_GUESS_NS * 1000.0) + PULSE_AFTER_CYCLES * PERIOD_PS
        stop_ps = pulse_ps + RELEASE_AFTER_PULSE_NS * 1000.0 + RELOCK_CYCLES * PERIOD_PS
        deck = folder / "restart.sp"
        deck.write_text(deck_text(header, netlist, vdd, pulse_ps, stop_ps, "restart.raw"))
        log(f"simulating {stop_ps / 1000:.0f} ns")
        cpu = run_ngspice(deck, folder / "restart.log", 4 * 3600)
        log(f"{cpu / 60:.1f} CPU minutes")
        try:
            vectors = read_raw(folder / "restart.raw")
        except RawFileError as error:
            raise BenchError(str(error)) from None

        # releases of the loop reset
        time_ps = vectors["time"] * 1e12
        falls = measure.crossings(time_ps, vectors["v(xtop.lf_rst)"], rising=False,
                                  level=vdd / 2)
        rises = measure.crossings(time_ps, vectors["v(xtop.lf_rst)"], rising=True,
                                  level=vdd / 2)
        log("lf_rst falls at " + ", ".join(f"{edge / 1000:.1f}" for edge in falls) + " ns")
        before = falls[falls < pulse_ps]
        after = falls[falls > pulse_ps]
        if before.size == 0 or after.size == 0:
            raise BenchError("the loop reset was not released both after the ramp and after "
                             "the pulse")
        ready = measure.crossings(time_ps, vectors["v(xtop.bias_ready)"], level=vdd / 2)
        if ready.size:
            supply = float(np.interp(ready[0], time_ps, vectors["v(vmacro)"]))
            log(f"bias_ready first rises at {ready[0] / 1000:.1f} ns, VDD {supply:.3f} V")
        print(f"restarts = {int(np.count_nonzero((rises > before[0]) & (rises < pulse_ps)))}")

        # lock after the ramp, judged on the last release before the pulse
        chain = phase_chain(vectors, time_ps)
        periods, cycles = lock_after(chain, before[-1], pulse_ps, "ramp")
        if periods is not None:
            print(f"periods = {periods}")
        if cycles is not None:
            print(f"ramp_lock_cycles = {cycles}")

        # relock after the EN pulse
        periods, cycles = lock_after(chain, after[0], stop_ps, "pulse")
        if periods is not None:
            print(f"periods = {periods}")
        if cycles is not None:
            print(f"relock_cycles = {cycles}")
        print(f"cpu_minutes = {cpu / 60:.2f}")
        log(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
