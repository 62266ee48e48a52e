"""Supply ramp and EN pulse restart bench"""

import os
import re
import subprocess
import sys
import time

import numpy as np

from rakto import bench, measure
from rakto.blocks import CHARGE_SETTINGS as CHARGE
from rakto.bench import (EDGE_PS, LEVELS, ROOT, BenchError, environment, log, phase_chain,
                         phase_differences, phase_saves, run_ngspice)
from rakto.measure import PERIOD_PS, PHASES, MeasureError
from pathlib import Path

from rakto.rawfile import RawFileError, read_raw

RAMP_NS = 1000.0
RELEASE_WAIT_NS = 300.0
LOCK_WINDOW = measure.LOCK_WINDOW
PULSE_AFTER_CYCLES = LOCK_WINDOW[1] + 4
PULSE_NS = 1.0
RELOCK_WAIT_NS = 300.0
RELOCK_CYCLES = LOCK_WINDOW[1] + 4
TRIM_CODE = 16
PUMP_BIAS = "xcp.nbias"
PHASE_NET = re.compile(r"^(ph\d+|dm\d|d3[23])_[pn]$", re.IGNORECASE)


def preamplifier(netlist):
    """The preamplifier at the front of rakto_saff, as a subcircuit of its own.

    The devices are read from the simulated netlist, so the copy follows the cell. A
    device belongs to the preamplifier when every node it touches is one of the inputs,
    vbn, the supplies or the preamplifier's own nodes.
    """
    text = re.sub(r"\n\+", " ", Path(netlist).read_text())
    match = re.search(r"^\.subckt\s+rakto_saff\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise BenchError("rakto_saff is not in the netlist")
    ports = match.group(1).split()
    if ports[:4] != ["inp", "inn", "clk", "nbias"] or ports[-2:] != ["VDD", "VSS"]:
        raise BenchError(f"unexpected rakto_saff ports: {' '.join(ports)}")
    front = {"inp", "inn", "nbias", "ap", "an", "pt", "VDD", "VSS"}
    devices = []
    for line in match.group(2).splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        nodes = fields[1:5] if fields[0][1:2].upper() == "M" else fields[1:4]
        if set(nodes) <= front:
            devices.append(line)
    gates = [line for line in devices if line.split()[2] in ("inp", "inn")]
    if len(gates) != 2:
        raise BenchError(f"found {len(gates)} preamplifier input devices in rakto_saff, expected 2")
    return ".subckt restart_preamp inp inn nbias VDD VSS\n" + "\n".join(devices) + "\n.ends restart_preamp\n"


def phase_load(netlist):
    """rakto_capture cut down to the line's real next stage: its phase wires and preamplifiers.

    HIT stays low through the whole run, so the latches and the HIT tree only cost time
    (about half of it). Each rakto_saff becomes the preamplifier at its front, the
    preamplifiers keep their own bias, and any line that touches neither a phase node nor
    that bias is dropped.
    """
    text = re.sub(r"\n\+", " ", (ROOT / "spice/rakto_capture.spice").read_text())
    kept = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or line.startswith("*") or fields[0].lower().startswith(".ends"):
            continue
        if fields[0].lower() == ".subckt":
            kept.append(line)
        elif fields[-1] == "rakto_saff":
            name, inp, inn, _, nbias, _, _, supply, ground, _ = fields
            kept.append(f"{name} {inp} {inn} {nbias} {supply} {ground} restart_preamp")
        elif fields[-1] == "rakto_capbias" or "nbias" in fields[1:3] or \
                any(PHASE_NET.match(node) for node in fields[1:3]):
            kept.append(line)
    if sum(1 for line in kept if line.endswith("restart_preamp")) != PHASES + 4:
        raise BenchError("rakto_capture does not hold one rakto_saff on each of the 36 phase nodes")

    # hold the outputs of the left-out latches and HIT tree low
    outputs = [f"q{index}" for index in range(PHASES)] + ["hit_late"]
    kept += [f"rhold_{net} {net} VSS 1meg" for net in outputs]
    return preamplifier(netlist) + "\n".join(kept) + "\n.ends rakto_capture\n"


def deck_text(header, netlist, vdd, raw_name):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS
                         if level != "spice/rakto_capture.spice")
    trim = "\n".join(
        f"vtrim{bit} trim{bit} 0 {vdd if (TRIM_CODE >> bit) & 1 else 0}" for bit in range(5))
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    ramp = RAMP_NS * 1000.0
    pulse = f"0 {vdd} {{}} {EDGE_PS}p {EDGE_PS}p {PULSE_NS * 1000 - EDGE_PS}p 1 1"
    wait = ramp + (RELEASE_WAIT_NS + RELOCK_WAIT_NS) * 1000.0 + \
        (PULSE_AFTER_CYCLES + RELOCK_CYCLES) * PERIOD_PS
    saves = f"{phase_saves()} v(xtop.lf_rst) v(xtop.vctrl) v(xtop.bias_ready) v(vmacro) " \
        f"v(xtop.icp) v(xtop.{PUMP_BIAS})"
    return f"""restart after a supply ramp and an EN pulse
.include {header}
.include {netlist}
{includes}

* supply ramp, the bench drivers ride on it
* A node named vdd would clash with the parameter vdd inside nested subcircuits.
vmacro vmacro 0 pwl(0 0 {ramp}p {vdd})
vbench vbench 0 pwl(0 0 {ramp}p {vdd})

* REF running from the start, HIT idle, EN high but for one pulse
* The pulse source waits until the loop has been released after the ramp; the
* control block then places it from the release time.
vrefsource refsource 0 pulse(0 {vdd} 200p {EDGE_PS}p {EDGE_PS}p {PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)
xrefdriver refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
* The pulse source is turned round, so that it subtracts from the ramp (ngspice reads
* "0 -1.62" in a vector as one difference).
vensource ensource enpulse pwl(0 0 {ramp}p {vdd})
venpulse 0 enpulse pulse({pulse.format(1)})
xendriver ensource 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_4
vhit hit 0 0
{trim}

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 rakto_top

* line load: phase wires and preamplifier inputs of the capture array
{phase_load(netlist)}

* KLU runs this circuit about twice as fast as the default sparse solver. The lock
* point rests on the pump's charge balance, so the integration is the one that the
* convergence run settled for the model's charge-balance decks.
{CHARGE.options()}

.control
set num_threads=1
save {saves}

* run to the first release after the ramp
stop when time > 10n when v(xtop.bias_ready) > {vdd / 2} when v(xtop.lf_rst) < {vdd / 4}
{CHARGE.tran(wait)}
delete all
let release = time[length(time) - 1]
echo "ramp_release_s $&release"

* EN pulse after the lock window, then run to the next release
let pulse = release + {PULSE_AFTER_CYCLES * PERIOD_PS}e-12
echo "pulse_s $&pulse"
compose pulsewave values {pulse.format("$&pulse")}
alter @venpulse[pulse] = pulsewave
let back = pulse + {PULSE_NS * 1000 + 2000}e-12
stop when time > $&back when v(xtop.lf_rst) < {vdd / 4}
resume
delete all
let relock = time[length(time) - 1]
echo "pulse_release_s $&relock"

* stop after the relock window
let finish = relock + {RELOCK_CYCLES * PERIOD_PS}e-12
stop when time > $&finish
resume

{phase_differences()}
write {raw_name} {" ".join(f"dph{index}" for index in range(PHASES + 1))} v(xtop.lf_rst) v(xtop.vctrl) v(xtop.bias_ready) v(vmacro) v(xtop.icp) v(xtop.{PUMP_BIAS})
rusage all
.endc
.end
"""


def lock_after(chain, release_ps, limit_ps, label):
    """Periods spanned, lock cycles and window-mean loop error of the loop released at release_ps."""
    starts = chain[0][(chain[0] > release_ps) & (chain[0] < limit_ps)]
    table = measure.follow_wavefront(chain, starts)
    errors = measure.loop_errors(table[:, PHASES] - table[:, 0])
    first, last = LOCK_WINDOW
    if errors.size < last or not np.all(np.isfinite(errors[first:last])):
        log(f"{label}: no figure, an edge is missing or the run is short "
            f"({errors.size} wavefronts)")
        return None, None, None
    mean = float(np.mean(errors[first:last]))
    try:
        cycles = measure.lock_cycles(errors, window=LOCK_WINDOW)
    except MeasureError as error:
        log(f"{label}: no lock figure: {error}")
        return measure.line_periods(mean), None, None
    log(f"{label}: window-mean loop error {mean:+.3f} LSB")
    return measure.line_periods(mean), cycles, mean


def main():
    bench.PREFIX[0] = "restart"
    try:
        header, netlist, folder, vdd = environment()
        log(f"corner {os.environ['SIGNOFF_CORNER']}, VDD {vdd} V, TRIM {TRIM_CODE}")
        started = time.time()

        # ramp, pulse and relock, each planned from the release before it
        deck = folder / "restart.sp"
        deck.write_text(deck_text(header, netlist, vdd, "restart.raw"))
        log(f"simulating the {RAMP_NS:.0f} ns ramp, a pulse {PULSE_AFTER_CYCLES} cycles after the "
            f"release and {RELOCK_CYCLES} cycles after the relock")
        cpu = run_ngspice(deck, folder / "restart.log", stops=3)
        log(f"{cpu / 60:.1f} CPU minutes")
        pulse_ps = bench.logged_value(folder / "restart.log", "pulse_s") * 1e12
        try:
            vectors = read_raw(folder / "restart.raw")
        except RawFileError as error:
            raise BenchError(str(error)) from None
        stop_ps = vectors["time"][-1] * 1e12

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

        # pump bias at each release
        for label, when in (("ramp", before[-1]), ("pulse", after[0])):
            icp = float(np.interp(when, time_ps, vectors["v(xtop.icp)"]))
            nbias = float(np.interp(when, time_ps, vectors[f"v(xtop.{PUMP_BIAS})"]))
            print(f"icp_{label}_v = {icp:.4f}")
            print(f"nbias_{label}_v = {nbias:.4f}")

        # lock after the ramp, judged on the last release before the pulse
        chain = phase_chain(vectors, time_ps)
        periods, cycles, ramp_error = lock_after(chain, before[-1], pulse_ps, "ramp")
        if periods is not None:
            print(f"periods = {periods}")
        if cycles is not None:
            print(f"ramp_lock_cycles = {cycles}")

        # relock after the EN pulse
        periods, cycles, pulse_error = lock_after(chain, after[0], stop_ps, "pulse")
        if periods is not None:
            print(f"periods = {periods}")
        if cycles is not None:
            print(f"relock_cycles = {cycles}")

        # lock point after the pulse against the one after the ramp
        if ramp_error is not None and pulse_error is not None:
            print(f"lock_shift_lsb = {abs(pulse_error - ramp_error):.4f}")
        print(f"cpu_minutes = {cpu / 60:.2f}")
        log(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")
    except (BenchError, MeasureError, subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
