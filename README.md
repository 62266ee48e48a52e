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

## Trim

The loop locks with a static phase error that the charge pump, the phase detector and the two feedback buffers set, and TRIM[4:0] cancels it by adding 3.5 to 4 ps a step to the line-side feedback buffer. A higher code adds feedback delay, so the line locks shorter and the wrap bin (code 31) grows. The production trim is a binary search on the width of the wrap bin in code-density histograms, one histogram a trim code:

```
python3 -m rakto.trim FOLDER
```

FOLDER holds code_NN.txt (NN from 00 to 31), each 32 lines with the count of output codes 0 to 31 at trim code NN. The search reads only the codes that it tries, prints each with its wrap width, and ends with `trim_code = N`. It stops with a one-line reason on a missing or truncated file, a count that is not a non-negative integer, an empty histogram, or a wrap bin that moves against the trim.

The model (`python3 -m rakto.model`, the model bench) feeds the same search. At its corner and mismatch sample it simulates the loaded line at its lock point, the capture array (latch offsets and HIT arrival at each latch), the trim step, the feedback path and a .noise estimate of the cell jitter, then runs a code-density test of 2^20 hits at each trim code it needs. The tdc bench calls the model at its corner (nominal sample) and runs the whole circuit at the trim code that the model finds.

## Layout

rakto_core, the delay line with its interpolator, is drawn by `layout/rakto_core.tcl` in Magic with the PDK's device generators: cell A, dummy slice 0, slices 1 to 16, dummy slice 17 and the load-only cell 18 in one row at an 18.5 um pitch, 407.0 x 43.6 um in all. Each slice holds one delay cell (input pair drawn ABBA) and its eight interpolator resistors in common-centroid order. vctrl, vbn and the supplies run through the row on metal2, the phase pins leave on metal1 at the bottom edge toward the capture array, and taps 0, 5 and 16 leave on identical metal3 routes at the top edge.

![Core layout](doc/core_layout.png)

The plot is drawn by `scripts/plot_layout.py` from the GDS that `make layout` writes. signoff/rakto_core.toml is the configuration of kind analog for the drawn core: zero DRC errors, an LVS match against the core without its estimated wire capacitors, and the core bench (benches/core.sp) on the extracted netlist at the four corners. The models configuration still simulates the schematic core, because the drawn taps carry about 25 fF of wiring against the 5 fF estimate and the cell must be resized first (signoff/pending).

## Using the project

You need the tools of the machine image: ngspice, xschem, Magic, Yosys, Icarus Verilog, Python 3 with the packages in requirements.txt, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command that judges every figure against the locked limits. Only a `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending.

Run the tests of the measurement code, the model and the trim search:

```
make test
```

Run the main job, the whole-circuit bench at the typical corner:

```
make sim-tdc
```

`make all` netlists the xschem leaf cells, synthesises rakto_ctrl and draws the core, and `make signoff` runs every check at every corner. CI runs `.ci/run`, which installs the Python packages, runs `make test`, builds, prints signoff/pending, runs `signoff run` on signoff/rakto.toml and signoff/rakto_core.toml, and prints the wall time of every bench run.

`make crossed` runs the block benches outside CI at four crossings of the supply, temperature and process ranges that the locked corners leave out (signoff/crossed/crossed.toml) and records every result, failures too, in runs/crossed.md.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem | leaf cells, one block a file |
| spice | hand-written levels above the leaves: rakto_slice, rakto_core, rakto_capture, rakto_top |
| rtl | rakto_ctrl in SystemVerilog |
| layout | the Magic script that draws rakto_core |
| benches | plain ngspice decks of the block benches |
| rakto | measurement code, the model, the trim search and the whole-circuit and restart benches |
| scripts | synthesis, netlist conversion, the logic bench, tables and plots |
| signoff | the sign-off configurations, the locked limits, the crossed corners and the pending list |
| tests | unit tests, their cases, and the planted faults |
| runs | records of make targets that run outside CI |
| doc | design review, design notes, results and plots |
