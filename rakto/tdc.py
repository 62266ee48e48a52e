"""Whole-circuit TDC bench"""

import os
import subprocess
import sys
import time

import numpy as np

from rakto import bench, measure, model, trim
from rakto.bench import (EDGE_PS, LEVELS, ROOT, TOP_MARGIN_V, BenchError, environment, log,
                         load_threshold, phase_chain, phase_differences, phase_saves, pwl,
                         release_time, run_ngspice)
from rakto.measure import LSB_PS, PERIOD_PS, PHASES, MeasureError
from rakto.rawfile import RawFileError, read_raw

EN_RISE_NS = 5.0
RELEASE_GUESS_NS = 80.0
EARLY_CYCLES = 64
LATE_CYCLES = 40
CROSSING_WINDOW = measure.LOCK_WINDOW
CURRENT_CYCLES = 16
BURST_CYCLES = 20
SWEEP_START = 232
SWEEP_POINTS = 128
SWEEP_STEP_PS = LSB_PS / 4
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
    """Start times of the 200 MHz burst and of the sweep, planned from the expected release.

    The burst starts once the crossing window has ended for any release up to
    LATE_CYCLES after the guess, and the sweep starts at cycle SWEEP_START or later.
    """
    burst = release_ps + (CROSSING_WINDOW[1] + LATE_CYCLES) * PERIOD_PS
    sweep = release_ps + (SWEEP_START + LATE_CYCLES) * PERIOD_PS
    return burst, sweep


def hit_points(vdd, release_ps):
    """HIT at 200 MHz over the current window, then the sweep in LSB/4 steps."""
    burst, sweep = schedule(release_ps)
    points = [(0.0, 0.0)]

    # 200 MHz burst
    for pulse in range(BURST_CYCLES // 4):
        edge = burst + pulse * 4 * PERIOD_PS
        points += [(edge, 0.0), (edge + EDGE_PS, vdd),
                   (edge + 2 * PERIOD_PS, vdd), (edge + 2 * PERIOD_PS + EDGE_PS, 0.0)]

    # sweep, one point every two periods plus LSB/4
    times = []
    for step in range(SWEEP_POINTS):
        edge = sweep + step * (2 * PERIOD_PS + SWEEP_STEP_PS)
        times.append(edge + EDGE_PS / 2)
        points += [(edge, 0.0), (edge + EDGE_PS, vdd),
                   (edge + HIT_HIGH_PS, vdd), (edge + HIT_HIGH_PS + EDGE_PS, 0.0)]
    return points, times


def deck_text(header, netlist, vdd, stop_ps, hit, raw_name, trim_code):
    includes = "\n".join(f".include {ROOT / level}" for level in LEVELS)
    trim = "\n".join(
        f"vtrim{bit} trim{bit} 0 {vdd if (trim_code >> bit) & 1 else 0}" for bit in range(5))
    loads = "\n".join(D_PIN_LOAD.format(index=index) for index in range(PHASES))
    q_ports = " ".join(f"q{index}" for index in range(PHASES))
    differences = phase_differences()
    saves = phase_saves()
    saves += " " + " ".join(f"v(q{index})" for index in range(PHASES))
    written = " ".join(f"dph{index}" for index in range(PHASES + 1))
    written += " " + " ".join(f"v(q{index})" for index in range(PHASES))
    en_edge = EN_RISE_NS * 1000.0
    return f"""tdc whole circuit
.include {header}
.include {netlist}
{includes}

* supplies: the macro alone on vmacro
* A node named vdd would clash with the parameter vdd inside nested subcircuits.
vmacro vmacro 0 {vdd}
vbench vbench 0 {vdd}

* REF and HIT through kit buffers with 100 ps source edges
vrefsource refsource 0 pulse(0 {vdd} 200p {EDGE_PS}p {EDGE_PS}p {PERIOD_PS / 2 - EDGE_PS}p {PERIOD_PS}p)
xrefdriver refsource 0 0 vbench vbench ref sky130_fd_sc_hd__clkbuf_4
vhitsource hitsource 0 pwl({pwl(hit)})
xhitdriver hitsource 0 0 vbench vbench hit sky130_fd_sc_hd__clkbuf_4
vensource ensource 0 pwl(0 0 {en_edge}p 0 {en_edge + EDGE_PS}p {vdd})
xendriver ensource 0 0 vbench vbench en sky130_fd_sc_hd__clkbuf_4
{trim}

xtop ref hit en trim0 trim1 trim2 trim3 trim4 {q_ports} vmacro 0 rakto_top

* Q loads, the input inverter of a dfxtp_1 on each
{loads}

* KLU runs this circuit about twice as fast as the default sparse solver
.option klu

.control
set num_threads=1
save {saves} v(xtop.vctrl) v(xtop.lf_rst) v(hit) i(vmacro)
tran 10p {stop_ps}p 0 40p
{differences}
let idd = -i(vmacro)
write {raw_name} {written} v(xtop.lf_rst) v(xtop.vctrl) v(hit) idd
rusage all
.endc
.end
"""


def simulate(header, netlist, folder, vdd, stop_ps, release_ps, name, trim_code):
    hit, sample_times = hit_points(vdd, release_ps)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text(header, netlist, vdd, stop_ps, hit, f"{name}.raw", trim_code))
    log(f"{name}: simulating {stop_ps / 1000:.0f} ns")
    cpu = run_ngspice(deck, folder / f"{name}.log", 3 * 3600)
    log(f"{name}: {cpu / 60:.1f} CPU minutes")
    try:
        vectors = read_raw(folder / f"{name}.raw")
    except RawFileError as error:
        raise BenchError(str(error)) from None
    return vectors, sample_times, cpu


def figures(vectors, vdd, vtp, release_ps, planned_ps, sample_times, predicted):
    """Print every figure that the waveforms give; say why a figure is missing."""
    time_ps = vectors["time"] * 1e12
    chain = phase_chain(vectors, time_ps)
    burst, sweep = schedule(planned_ps)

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
        print(f"agreement_lsb = {agreement(predicted['widths'], widths):.4f}")
        vctrl = window_mean(time_ps, vectors["v(xtop.vctrl)"], starts[first], starts[last])
        print(f"vctrl_v = {vctrl:.4f}")
        top = vdd - vtp - TOP_MARGIN_V
        log(f"load |Vtp| {vtp:.3f} V, usable top {top:.3f} V")
        if vctrl <= top:
            print(f"vctrl_headroom_v = {vdd - vctrl:.4f}")
        else:
            log(f"no headroom figure: lock vctrl {vctrl:.3f} V is above the usable top {top:.3f} V")

    # current over 16 cycles with HIT at 200 MHz
    if window_ok:
        first = int(np.searchsorted(starts, burst + 2 * PERIOD_PS))
        last = first + CURRENT_CYCLES
        log(f"current window: cycles {first} to {last} after release")
        idd = window_mean(time_ps, vectors["i(idd)"], starts[first], starts[last])
        print(f"idd_ma = {idd * 1e3:.3f}")

    # HIT sweep codes
    first_sweep = int(np.searchsorted(starts, sweep))
    log(f"sweep starts at cycle {first_sweep} after release")
    if first_sweep < SWEEP_START:
        log("no sweep figures: the sweep started before its cycle")
        return
    codes = []
    bubbles = 0
    for when in sample_times:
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

        # plan the schedule from the expected release
        planned = (EN_RISE_NS + RELEASE_GUESS_NS) * 1000.0
        _, sweep = schedule(planned)
        stop_ps = sweep + SWEEP_POINTS * (2 * PERIOD_PS + SWEEP_STEP_PS) + 2000.0
        vectors, sample_times, _ = simulate(header, netlist, folder, vdd, stop_ps,
                                            planned, "tdc", trim_code)

        # check the release against the plan
        release_ps, releases = release_time(vectors, vdd)
        log(f"loop reset released at {release_ps / 1000:.2f} ns")
        print(f"restarts = {releases - 1}")
        early = planned - EARLY_CYCLES * PERIOD_PS
        late = planned + LATE_CYCLES * PERIOD_PS
        if not early <= release_ps <= late:
            raise BenchError(f"release at {release_ps / 1000:.1f} ns lies outside "
                             f"{early / 1000:.1f} to {late / 1000:.1f} ns, which the schedule assumes")
        figures(vectors, vdd, vtp, release_ps, planned, sample_times, predicted)
        print(f"cpu_minutes = {model.cpu_seconds() / 60:.2f}")
        log(f"done in {(time.time() - started) / 60:.1f} minutes of wall time")
    except (BenchError, MeasureError, model.ModelError, trim.TrimError,
            subprocess.TimeoutExpired) as error:
        log(f"failed: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
