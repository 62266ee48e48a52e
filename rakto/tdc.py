"""Whole-circuit TDC bench"""

import os
import subprocess
import sys
import time

import numpy as np

from rakto import bench, measure, model, trim
from rakto.blocks import CHARGE_SETTINGS as CHARGE
from rakto.bench import (EDGE_PS, LEVELS, ROOT, TOP_MARGIN_V, BenchError, environment, log,
                         load_threshold, phase_chain, phase_differences, phase_saves,
                         release_time, run_ngspice)
from rakto.measure import LSB_PS, PERIOD_PS, PHASES, MeasureError
from rakto.rawfile import RawFileError, read_raw

EN_RISE_NS = 5.0
RELEASE_WAIT_NS = 150.0
# The loop settles within 66 cycles at tt, ss_hot and ff_cold (run E), so the tdc judges its
# lock from cycle 88 on. The restart bench keeps the later window of its slower relock.
CROSSING_WINDOW = (88, 96)
BURST_AFTER_CYCLES = 2
BURST_PULSES = 5
CURRENT_SKIP_CYCLES = 2
CURRENT_CYCLES = 16
SWEEP_AFTER_CYCLES = 2
SWEEP_POINTS = 128
SWEEP_STEP_PS = LSB_PS / 4
SWEEP_PERIOD_PS = 2 * PERIOD_PS + SWEEP_STEP_PS
HIT_HIGH_PS = 1250.0
SAMPLE_AFTER_HIT_PS = 1500.0

# The D pin of sky130_fd_sc_hd__dfxtp_1 drives one inverter (X5 and X21 of the kit netlist).
# Loading Q with that inverter gives the gate load of the pin with 2 of the 24 devices.
D_PIN_LOAD = (
    "xqdn{index} qd{index} q{index} 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1"
    " ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69\n"
    "xqdp{index} qd{index} q{index} vbench vbench sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1"
    " ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69")


def schedule(release_ps):
    """Start of the 200 MHz burst, of the sweep and end of the run, from the release.

    The burst starts once the crossing window has ended, and the sweep once the
    current window has ended.
    """
    burst = release_ps + (CROSSING_WINDOW[1] + BURST_AFTER_CYCLES) * PERIOD_PS
    sweep = burst + (4 * BURST_PULSES + SWEEP_AFTER_CYCLES) * PERIOD_PS
    end = sweep + SWEEP_POINTS * SWEEP_PERIOD_PS + SAMPLE_AFTER_HIT_PS + 500.0
    return burst, sweep, end


def sample_times(release_ps):
    """Mid-swing times of the HIT source edges of the sweep."""
    _, sweep, _ = schedule(release_ps)
    return [sweep + step * SWEEP_PERIOD_PS + EDGE_PS / 2 for step in range(SWEEP_POINTS)]


def deck_text(header, netlist, top, vdd, raw_name, trim_code):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS
                         if level != "spice/rakto_top.spice")
    trim = "\n".join(
        f"vtrim{bit} trim{bit} 0 {vdd if (trim_code >> bit) & 1 else 0}" for bit in range(5))
    loads = "\n".join(D_PIN_LOAD.format(index=index) for index in range(PHASES))
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    currents = " ".join(f"i(v.xtop.vsense_{part})" for part in bench.part_names())
    total = " + ".join(f"i(v.xtop.vsense_{part})" for part in bench.part_names())
    saves = phase_saves() + " " + " ".join(f"v(q{index})" for index in range(PHASES))
    written = " ".join(f"dph{index}" for index in range(PHASES + 1))
    written += " " + " ".join(f"v(q{index})" for index in range(PHASES))
    en_edge = EN_RISE_NS * 1000.0
    burst, sweep, end = schedule(0.0)
    wait = en_edge + RELEASE_WAIT_NS * 1000.0 + end
    high = HIT_HIGH_PS - EDGE_PS
    return f"""tdc whole circuit
.include {header}
.include {netlist}
{includes}
.include {top}

* supplies: the macro alone on vmacro, split by part inside the sensed top
* A node named vdd would clash with the parameter vdd inside nested subcircuits.
vmacro vmacro 0 {vdd}
vbench vbench 0 {vdd}

* REF, EN and HIT through kit buffers with 100 ps source edges
* The HIT burst and sweep sources wait until the loop reset is released, then the
* control block sets their start from the release time.
vrefsource refsource 0 pulse(0 {vdd} 200p {EDGE_PS}p {EDGE_PS}p {PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)
xrefdriver refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vburst hitsource hitsweep pulse(0 {vdd} 1 {EDGE_PS}p {EDGE_PS}p {2 * PERIOD_PS - EDGE_PS}p {4 * PERIOD_PS}p {BURST_PULSES})
vsweep hitsweep 0 pulse(0 {vdd} 1 {EDGE_PS}p {EDGE_PS}p {high}p {SWEEP_PERIOD_PS}p {SWEEP_POINTS})
xhitdriver hitsource 0 0 vbench vbench hit sky130_fd_sc_hd__clkbuf_4
vensource ensource 0 pwl(0 0 {en_edge}p 0 {en_edge + EDGE_PS}p {vdd})
xendriver ensource 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_4
{trim}

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 rakto_top

* Q loads, the input inverter of a dfxtp_1 on each
{loads}

* KLU runs this circuit about twice as fast as the default sparse solver. The lock
* point rests on the pump's charge balance, so the integration is the one that the
* convergence run settled for the model's charge-balance decks.
{CHARGE.options()}

.control
set num_threads=1
save {saves} v(xtop.vctrl) v(xtop.lf_rst) v(hit) i(vmacro) {currents}

* run to the loop reset release
stop when time > {en_edge}p when v(xtop.lf_rst) < {vdd / 2}
{CHARGE.tran(wait)}
delete all
let release = time[length(time) - 1]
echo "release_s $&release"

* start HIT from the release, and stop after the sweep
let burst = release + {burst}e-12
compose burstpulse values 0 {vdd} $&burst {EDGE_PS}p {EDGE_PS}p {2 * PERIOD_PS - EDGE_PS}p {4 * PERIOD_PS}p {BURST_PULSES}
alter @vburst[pulse] = burstpulse
let sweep = release + {sweep}e-12
compose sweeppulse values 0 {vdd} $&sweep {EDGE_PS}p {EDGE_PS}p {high}p {SWEEP_PERIOD_PS}p {SWEEP_POINTS}
alter @vsweep[pulse] = sweeppulse
let finish = release + {end}e-12
stop when time > $&finish
resume

{phase_differences()}
* the parts draw from sources of their own, so the macro current is their sum
let idd = -i(vmacro) - ({total})
write {raw_name} {written} v(xtop.lf_rst) v(xtop.vctrl) v(hit) idd {currents}
rusage all
.endc
.end
"""


def simulate(header, netlist, folder, vdd, name, trim_code):
    """Run the whole circuit; return its waveforms, the release time the deck used and CPU s."""
    top = folder / "rakto_top_sensed.spice"
    top.write_text(bench.sensed_top((ROOT / "spice/rakto_top.spice").read_text(), vdd))
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, top, vdd, f"{name}.raw", trim_code))
    log(f"{name}: simulating to {(EN_RISE_NS + RELEASE_WAIT_NS) :.0f} ns or the release, "
        f"then {schedule(0.0)[2] / 1000:.0f} ns")
    cpu = run_ngspice(deck, folder / f"{name}.log", stops=2)
    log(f"{name}: {cpu / 60:.1f} CPU minutes")
    release_ps = bench.logged_value(folder / f"{name}.log", "release_s") * 1e12
    try:
        vectors = read_raw(folder / f"{name}.raw")
    except RawFileError as error:
        raise BenchError(str(error)) from None
    return vectors, release_ps, cpu


def figures(vectors, vdd, vtp, release_ps, scheduled_ps, predicted):
    """Print every figure that the waveforms give; say why a figure is missing."""
    time_ps = vectors["time"] * 1e12
    chain = phase_chain(vectors, time_ps)
    burst, sweep, end = schedule(scheduled_ps)
    if time_ps[-1] < end - 1.0:
        raise BenchError(f"the run ended at {time_ps[-1] / 1000:.1f} ns, before its schedule "
                         f"({end / 1000:.1f} ns)")

    # wavefronts launched after the release
    starts = chain[0][chain[0] > release_ps]
    table = measure.follow_wavefront(chain, starts)
    delays = table[:, PHASES] - table[:, 0]
    errors = measure.loop_errors(delays)
    window_ok = False
    try:
        cycles = measure.lock_cycles(errors, window=CROSSING_WINDOW)
        print(f"lock_cycles = {cycles}")
        window_ok = True
    except MeasureError as error:
        log(f"no lock figure: {error}")
    if starts.size > CROSSING_WINDOW[1] and starts[CROSSING_WINDOW[1]] > burst:
        log("no window figures: HIT was already running in the crossing window")
        window_ok = False

    # crossing times and vctrl in the window
    if window_ok:
        first, last = CROSSING_WINDOW
        widths = measure.bin_widths(table[first:last, :PHASES], starts[first + 1:last + 1])
        for index, width in enumerate(widths):
            print(f"bin{index:02d}_lsb = {width:.4f}")
        print(f"wrap_lsb = {widths[-1]:.4f}")
        print(f"even_odd_lsb = {np.mean(widths[0::2]) - np.mean(widths[1::2]):.4f}")
        print(f"agreement_lsb = {agreement(predicted['widths'], widths):.4f}")
        vctrl = window_mean(time_ps, vectors["v(xtop.vctrl)"], starts[first], starts[last])
        print(f"vctrl_v = {vctrl:.4f}")
        top = vdd - vtp - TOP_MARGIN_V
        log(f"load |Vtp| {vtp:.3f} V, usable top {top:.3f} V")
        if vctrl <= top:
            print(f"vctrl_headroom_v = {vdd - vctrl:.4f}")
        else:
            log(f"no headroom figure: lock vctrl {vctrl:.3f} V is above the usable top {top:.3f} V")

    # current over 16 cycles with HIT at 200 MHz, and of each part
    if window_ok:
        first = int(np.searchsorted(starts, burst)) + CURRENT_SKIP_CYCLES
        last = first + CURRENT_CYCLES
        log(f"current window: cycles {first} to {last} after release")
        idd = window_mean(time_ps, vectors["idd"], starts[first], starts[last])
        print(f"idd_ma = {idd * 1e3:.3f}")
        for part in bench.part_names():
            current = -window_mean(time_ps, vectors[f"i(v.xtop.vsense_{part})"],
                                   starts[first], starts[last])
            print(f"idd_{part}_ma = {current * 1e3:.3f}")

    # HIT sweep codes
    log(f"sweep starts at cycle {int(np.searchsorted(starts, sweep))} after release")
    codes = []
    bubbles = 0
    for when in sample_times(scheduled_ps):
        sample = when + SAMPLE_AFTER_HIT_PS
        word = [np.interp(sample, time_ps, vectors[f"v(q{index})"]) > vdd / 2
                for index in range(PHASES)]
        codes.append(measure.decode(word))
        bubbles += measure.has_bubble(word)
    log("sweep codes: " + " ".join("-" if code is None else str(code) for code in codes))
    try:
        sweep_result = measure.sweep_figures(codes)
    except MeasureError as error:
        # a stuck capture array is a result: no code, and no step to judge
        log(f"no reversal figure: {error}")
        print("codes = 0")
        print(f"invalid_words = {len(codes)}")
        return
    for name in ["codes", "reversals", "missed_steps", "invalid_words"]:
        print(f"{name} = {sweep_result[name]}")
    print(f"bubble_words = {bubbles}")


def agreement(model_widths, crossing_widths):
    """Mean absolute difference of the model's and the crossing-time bin widths."""
    model_widths = np.asarray(model_widths, dtype=float)
    crossing_widths = np.asarray(crossing_widths, dtype=float)
    if model_widths.shape != (PHASES,) or crossing_widths.shape != (PHASES,):
        raise MeasureError(f"agreement needs {PHASES} bin widths from each side")
    if not (np.all(np.isfinite(model_widths)) and np.all(np.isfinite(crossing_widths))):
        raise MeasureError("a bin width is not finite")
    return float(np.mean(np.abs(model_widths - crossing_widths)))


def predict(header, netlist, folder, vdd):
    """Trim code and bin widths of the model at this corner, nominal sample."""
    model_folder = folder / "model"
    histograms = model_folder / "histograms"
    histograms.mkdir(parents=True, exist_ok=True)
    process = os.environ.get("SIGNOFF_PROCESS", "tt")
    blocks = model.simulate_blocks(header, netlist, model_folder, vdd, process)
    predicted = model.model_figures(blocks, folder=histograms)
    log("model bins (LSB): " + " ".join(f"{width:.3f}" for width in predicted["widths"]))
    return predicted


def window_mean(time_ps, values, start, stop):
    inside = (time_ps >= start) & (time_ps <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("too few points in a window")
    return float(np.trapezoid(values[inside], time_ps[inside])
                 / (time_ps[inside][-1] - time_ps[inside][0]))


def main():
    bench.PREFIX[0] = "tdc"
    try:
        header, netlist, folder, vdd = environment()
        corner = os.environ["SIGNOFF_CORNER"]
        log(f"corner {corner}, VDD {vdd} V")
        vtp = load_threshold(header, netlist, folder, vdd)
        started = time.time()

        # find the trim code by the model's search at this corner
        predicted = predict(header, netlist, folder, vdd)
        trim_code = predicted["trim_code"]
        print(f"trim_code = {trim_code}")
        print(f"model_wrap_lsb = {predicted['wrap_lsb']:.4f}")
        log(f"model: trim code {trim_code}, {model.cpu_seconds() / 60:.2f} CPU minutes so far")

        # whole circuit, HIT planned from the release
        vectors, scheduled, _ = simulate(header, netlist, folder, vdd, "tdc", trim_code)
        release_ps, releases = release_time(vectors, vdd)
        log(f"loop reset released at {release_ps / 1000:.2f} ns (HIT planned from "
            f"{scheduled / 1000:.2f} ns)")
        print(f"restarts = {releases - 1}")
        print(f"release_ns = {(release_ps - EN_RISE_NS * 1000.0) / 1000:.2f}")
        figures(vectors, vdd, vtp, release_ps, scheduled, predicted)
        print(f"cpu_minutes = {model.cpu_seconds() / 60:.2f}")
        log(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")
    except (BenchError, MeasureError, model.ModelError, trim.TrimError,
            subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
