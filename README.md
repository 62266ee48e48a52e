# RAKTO

RAKTO is a hard-macro fine time-to-digital converter for the all-digital PLL of a 2.4 GHz radio in SKY130. A delay-locked loop stretches one 800 MHz REF period (1250 ps) over 16 differential delay cells, and a res_high_po interpolator places a midpoint between each pair of taps, so 32 phases lie one LSB (39.06 ps) apart. On the rising edge of HIT, 32 StrongARM flip-flops sample every phase at once and hold a cyclic thermometer word Q[31:0] with half ones, whose single rising transition gives the code. Each flip-flop sits behind a small preamplifier, so the delay line sees the same load whether HIT is high or low.

```
REF ─▶ refin ─▶ cell A ─▶ slice0 ─▶ slice1 … slice16 ─▶ slice17 ─▶ cell 18 (input load only)
                          (dummy)    │ tap0      │ tap16 (dummy)
                 fbbuf(TRIM=16) ◀────┘           └────▶ fbbuf(TRIM)     equal wires to the PFD
                         └──────────▶ pfd ◀──────────────────┘
                                       └─▶ cp ─▶ vctrl (cap_mim_m3_1) ─▶ bias ─▶ vbn to every cell
HIT ─▶ hitbuf tree ─▶ 32 saff (preamp, StrongARM, SR) ◀── ph[31:0] (P and N); Q[31:0] ─▶ D pins
EN, bias_ready, tap 5 ─▶ ctrl (REF domain, sky130_fd_sc_hd) ─▶ lf_rst
```

## Results

Every figure below is from the CI run of commit 9e68e86 (`.ci/run` on a clean clone, `signoff run signoff/rakto.toml`), simulated on the schematic: xschem leaf cells with junction areas and estimated wire loads, and rakto_ctrl as kit transistor cells. The whole table of that run is doc/results.md. The run ended SIGNOFF OPEN, with 15 of 28 rows passed and every other one on signoff/pending. Its tdc runs took 33.2 (tt), 27.3 (ss_hot), 30.1 (ss_cold) and 45.2 (ff_cold) CPU minutes, and `.ci/run` took 46 minutes of wall time. A clean-clone run of the commit before it (09ff0c7, same circuits and benches) gave the same figures with tdc runs of 28.0, 22.7, 24.7 and 38.7 CPU minutes.

Whole circuit (tdc bench, TRIM at mid code 16, figures from the run's tdc command logs):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| codes in the HIT sweep | 32 | 32 | 32 | 32 | 32 |
| backward steps | 0 | 0 | 0 | 0 | **2** |
| lock cycles | at most 200 | **none** | 168 | 80 | 158 |
| wrap bin (LSB) | 0.7 to 1.3 | **none** | 0.741 | 1.109 | **0.658** |
| vctrl at lock (V) | at least 0.25 | **none** | 0.517 | 0.471 | 1.159 |
| VDD minus vctrl (V) | at least 0.30 | **none** | 1.103 | 1.149 | 0.821 |
| supply current (mA) | at most 14 at tt | **none** | 12.03 | 11.45 | 8.19 |
| CPU minutes of the run | plan: 30 | 33.2 | 27.3 | 30.1 | 45.2 |

At tt the sweep is monotonic over all 32 codes. The loop settles with a static error of +0.75 LSB (29 ps) at TRIM 16, above the 0.5 LSB beyond which the bench prints no lock figure and no window figure, and one word of the sweep is invalid. Q15 and Q31 sample the same differential signal half a period apart, and with the line spanning 1279 ps rather than 1250 ps both read 1 for a few sweep steps near code 16. An open-loop deck at tt (schematic, run once while debugging and not kept in the project, see doc/design_notes.rst) puts 3.8 ps of that error on the two feedback buffers and the rest on the phase detector and charge pump. The trim search is meant to cancel it and is not built yet. At ff_cold the wrap bin is 0.658 LSB, and the sweep steps back twice and misses one code, all at the 31 to 0 wrap. These rows stand on signoff/pending.

The preamplifier ahead of each latch was added because the bare StrongARM input pair switched between off (HIT low) and fully inverted (HIT high), so the phase nodes saw about 2 fF or 9 fF of gate, and in an open-loop deck at tt (schematic, not kept in the project) HIT moved the feedback edge by up to 264 ps. It now moves it by at most 2.1 ps in the same deck, and the tt sweep, which stepped back twice before, is monotonic. doc/design_notes.rst tells the whole story.

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of the same run, schematic) shows the 32 crossing-time bin widths at the corners where the loop settled. Even and odd bins alternate by about 0.1 LSB, which is the midpoint error of the resistive interpolation (about 4 ps against the 2 ps budget).

Blocks (schematic, same run):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bias_stability, lock and top (deg) | at least 60 | 73.9, 75.0 | 94.0, 73.2 | 81.3, 76.1 | 71.9, 77.2 |
| bias_startup (ns) | at most 50 | 25.8 | 30.9 | 32.2 | 21.7 |
| line_tau_floor (ps) | at most 66 | 43.5 | 63.4 | 57.9 | 31.1 |
| line_lock_margin (V) | at least 0 | 0.477 | 0.692 | 0.478 | 0.354 |
| hit_skew (ps) | at most 2 | 0.05 | 0.08 | 0.11 | 0.03 |
| capture_code_errors (bits) | 0 | 0 | 0 | 0 | 0 |
| pfd_static_offset, worst (ps) | -25 to 25 | 13.2 | -20.5 | -11.6 | -22.5 |
| pfd_reset_width (ps) | 100 to 200 | 143.5 | 195.5 | 190.5 | 106.5 |
| logic_bench, logic_reset | 0 | 0, 0 | | | |

The capture bench biases each preamplifier tail at 21 uA, the tt current that the line bench implies, and checks each latch at 1 LSB before, at and 1 LSB after the clock.

The restart bench (`make restart` on the circuits of commit 0a21bdc, which later commits leave unchanged, schematic, not in CI) locked to one period after the 1 us supply ramp and after the 1 ns EN pulse at ss_cold and ff_cold, and relocked in 30 and 48 cycles. After the ramp the static error was -0.62 and -0.78 LSB at TRIM 16, so no lock figure was printed there. runs/restart.txt records each run, failures too.

## CPU time

The whole-circuit transient sets the CI time, and signoff runs the four corners in parallel. In the run above a tdc run took 27.3 to 45.2 CPU minutes (ff_cold being the longest), against 30 minutes in the plan. Two levers have been taken. ngspice's KLU solver replaces the default sparse solver (in profile decks of the tt circuit, not kept in the project, 40 ns took 93 s against 181 s, run side by side), and Q drives the input inverter that the D pin of sky130_fd_sc_hd__dfxtp_1 connects to, rather than 32 whole flops (60 ns took 167 s against 227 s, and crossing times moved by at most 1.0 ps). The preamplifiers added 108 transistors and 72 poly resistors. CPU time on this machine varies by up to a factor of two from day to day, so the table gives what each run printed. The bench's time-out is 100 minutes. Looser simulator tolerances were tried and not taken, because they moved crossing times by 2 to 3 ps. The tt, ss_cold and ff_cold runs are over the plan in that run. The lever left is a shorter run: a vfloor follower that can source current would release the loop from V_floor rather than from near 0 V, which saves 40 to 70 cycles of lock, and a revised plan could then move the windows and the sweep earlier. It costs no accuracy, but it changes the plan's schedule.

The block benches of the same CI run took the wall times below, read from the times of the files in each run folder. Each run is one ngspice thread, and signoff ran at most eight at once on the eight cores, so the CPU time of a run is at most its wall time. The block benches add up to 64 minutes over the four corners and the tdc runs to 136 CPU minutes, so CI needed about 200 CPU minutes in all, inside the plan's 270.

| Bench | Seconds a corner (tt, ss_hot, ss_cold, ff_cold) |
|---|---|
| line | 149, 128, 157, 154 |
| bias_loop | 176, 127, 218, 164 |
| bias_startup | 73, 75, 72, 69 |
| capture | 282, 276, 293, 314 |
| pfd_cp | 261, 254, 240, 247 |
| fbbuf | 25, 28, 25, 26 |
| restart (not in CI, `make restart` at commit 0a21bdc, CPU seconds) | 2638 at ss_cold, 3786 at ff_cold |

## Ports

| Pin | Direction | Description |
|---|---|---|
| VPWR, VSS | supply | VDD of 1.62 to 1.98 V (the net is not called vdd, because ngspice takes a net of that name inside nested subcircuits for the supply parameter) |
| REF | input | 800 MHz reference, CMOS, 50 % ± 5 % duty |
| HIT | input | event, the rising edge samples; at most 400 MHz, high and low for at least 1 ns each |
| EN | input | low: bias off, vctrl at VSS, loop held in reset |
| TRIM[4:0] | input | feedback delay trim, binary, 16 is mid code |
| Q[31:0] | output | thermometer word, valid from 0.5 ns after HIT rises until the next HIT rises |

## Using the project

You need the tools of the machine image: ngspice, xschem, Yosys, Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

Run the tests of the measurement code:

```
make test
```

Run the main job, the whole-circuit bench at the typical corner:

```
make sim-tdc
```

`make all` netlists the xschem leaf cells and synthesises rakto_ctrl, and `make signoff` runs every check at every corner. CI runs `.ci/run`, which installs the Python packages, runs `make test`, builds, prints signoff/pending and runs `signoff run signoff/rakto.toml`.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a file |
| spice | hand-written levels above the leaves: rakto_slice, rakto_core, rakto_capture, rakto_top |
| rtl | rakto_ctrl in SystemVerilog |
| benches | plain ngspice decks of the block benches |
| rakto | measurement code and the whole-circuit bench (`python3 -m rakto.tdc`) |
| scripts | synthesis, netlist conversion and the logic bench |
| signoff | the sign-off configuration, the locked limits and the pending list |
| doc | design review and design notes |
