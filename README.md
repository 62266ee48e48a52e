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

Every figure below was simulated with the drawn core extracted (layout/rakto_core.tcl, Magic extraction with wiring capacitance) and every other block from its schematic (xschem leaf cells with junction areas, 15 um phase runs in rakto_capture, and rakto_ctrl as kit transistor cells). Run C is `.ci/run` on a clean clone of commit db42566 (`signoff run` on signoff/rakto.toml and signoff/rakto_core.toml). In run C the tdc bench at ss_hot and ss_cold stopped without figures, because the loop reset was released at 110.1 and 102.5 ns, after the 75 ns that its schedule then accepted. Run D is `signoff sim signoff/rakto.toml tdc --corner C` at each corner on the widened schedule of commit 4e52bdc (release accepted from 5 to 135 ns; the simulated circuit is that of db42566); its figures replace run C's for the tdc bench. Every other figure is from run C. The whole table of run C is doc/results.md, and every row that missed stands on signoff/pending.

Whole circuit (tdc bench, run D, at the trim code that the model finds at each corner):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| trim code | | 16 | 15 | 18 | 16 |
| loop reset released (ns after time zero) | | 64.7 | 110.1 | 102.5 | 43.2 |
| lock cycles | at most 200 | 80 | 157 | 111 | 71 |
| wrap bin (LSB) | 0.7 to 1.3 | **1.338** | 0.904 | 0.975 | 1.158 |
| model's wrap bin (LSB) | | 1.111 | 0.912 | 0.995 | 1.068 |
| vctrl at lock (V) | at least 0.25 | 0.837 | 0.531 | 0.469 | 1.130 |
| VDD minus vctrl (V) | at least 0.30 | 0.963 | 1.089 | 1.151 | 0.851 |
| codes in the HIT sweep | 32 | 32 | 32 | 32 | 32 |
| backward steps | 0 | 0 | 0 | 0 | 0 |
| supply current (mA) | at most 14 at tt | **18.55** | 21.76 | 20.54 | 16.70 |
| agreement (LSB) | at most 0.15 at tt | 0.019 | 0.008 | 0.007 | 0.011 |
| CPU minutes of the run | plan: 30 | 37.9 | 32.8 | 35.4 | 60.3 |

The loop locks within the 200-cycle budget at every corner. At tt the wrap bin is 0.038 LSB over its limit at the trim code that the model found (code 16), because the model predicted 1.111 LSB and the closed loop, which has no unique lock point near zero error, settled 0.23 LSB away from it (about 9 ps). The supply current is over its limit at every corner, because the drawn taps carry 22 to 23 fF of wiring against the 5 fF that the cell was first sized for (doc/design_notes.rst, Supply current over its limit on the extracted core).

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of run D) shows the 32 crossing-time bin widths at each corner. Even and odd bins alternate by about 0.2 LSB, which is the midpoint error of the interpolator.

Model (run C, from the model's command logs, 8 mismatch samples at each corner, after trim):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| runs with figures | 8 | 5 | 6 | 6 | 8 |
| DNL (LSB) | at most 0.6 | 0.21 to 0.28 | 0.17 to 0.23 | 0.17 to 0.22 | 0.24 to 0.32 |
| INL (LSB) | at most 1.0 | 0.15 to 0.23 | 0.16 to 0.23 | 0.14 to 0.23 | 0.19 to 0.30 |
| single shot (LSB rms) | at most 0.45 | 0.30 to 0.31 | 0.30 to 0.31 | 0.30 to 0.31 | 0.30 to 0.34 |
| DNL before trim (LSB) | | 0.26 to 1.19 | 0.23 to 1.68 | 0.24 to 2.19 | 0.28 to 0.90 |
| jitter estimate from .noise (ps rms) | | 1.05 to 1.65 | 0.65 to 0.87 | 0.67 to 1.14 | 0.89 to 1.62 |

The jitter is an estimate from .noise, because ngspice devices are silent in transient. Seven of the 32 model runs printed no figure: the model's closed loop crept without settling at tt samples 1, 4 and 6 and ss_cold sample 5, it settled beyond the reach of the fit at ss_hot sample 3, and the wrap bin moved against the trim at ss_hot and ss_cold sample 2.

Restart (run C, line loaded by the preamplifiers of the capture array, TRIM 16):

| Figure | Limit | ss_hot | ss_cold |
|---|---|---|---|
| periods after the ramp and after the EN pulse | exactly 1 | 1, 1 | 1, 1 |
| lock cycles after the ramp | | 189 | 133 |
| relock cycles after the EN pulse | at most 200 | 106 | 65 |
| lock-point shift, pulse against ramp (LSB) | at most 0.15 | **0.180** | **0.648** |
| CPU minutes | plan: 20 | 23.5 | 24.0 |

The loop settles at two lock points after the ramp and after the EN pulse, each flat for more than 100 cycles; the cause is not found (doc/design_notes.rst, Two lock points at ss_cold).

Blocks (run C):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pfd_dead_zone, floor, lock and top | at least 0.5 | 1.04 to 1.11 | 1.00 to 1.11 | 1.01 to 1.09 | 1.09 to 1.11 |
| pfd_static_offset at lock (ps) | -25 to 25 | -7.6 | -4.5 | -2.5 | -8.5 |
| pfd_charge_lead, lag at 620 ps (fC) | at least 31 | 53.6, 49.8 | 55.8, 48.0 | 53.2, 49.6 | 53.4, 50.2 |
| pfd_reset_width (ps) | 100 to 200 | 146.9 | 198.8 | 194.3 | 108.9 |
| bias_stability, worst (deg) | at least 60 | 80.2 | 75.6 | 76.8 | 79.4 |
| bias_headroom | at least 0.25 | 0.389 | **0.104** | **0.218** | 0.589 |
| bias_startup (ns) | at most 50 | 32.6 | 38.0 | 30.8 | 30.6 |
| floor_before_release (ns) | at least 0 | 36.5 | 79.1 | 71.3 | 16.9 |
| line_tau_floor (ps) | at most 66 | 40.9 | 59.8 | 58.8 | 27.9 |
| line_lock_margin (V) | at least 0 | 0.521 | 0.680 | 0.496 | 0.391 |
| ready_trip_rise, 8 samples (V) | at most 1.59 | 1.50 to 1.54 | 1.52 to 1.55 | 1.53 to 1.56 | 1.49 to 1.53 |
| ready_trip_fall, 8 samples (V) | per corner | 1.397 to 1.435 (1.28) | 1.408 to 1.447 (1.34) | 1.433 to 1.469 (1.41) | 1.387 to 1.424 (1.22) |
| hit_skew, 8 samples (ps) | at most 2 | 0.05 to 0.09 | 0.08 to 0.15 | 0.05 to 0.11 | 0.03 to 0.05 |
| capture_code_errors (bits) | 0 | 0 | **8** | 0 | 0 |
| capture_clk_to_q (ps) | at most 500 | 336 | **992** | **1053** | 225 |
| core_tau_floor, rakto_core alone (ps) | at most 66 | 40.9 | 59.8 | 58.8 | 27.9 |

logic_bench and logic_reset read 0 and 0. The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault fails LVS (signoff/rakto_core.toml ends SIGNOFF PASS in run C). The capture array was tuned at the bias of the replica before its loads grew to 5.5 um for the extracted core; at the new bias it reads 8 wrong bits at ss_hot and over 1 ns from HIT to Q at the slow corners, where the same circuit read 0 bits and 557 to 590 ps before.

`make crossed` (runs/crossed.md, commit d9d0e40 and the capture rerun of the next commit) ran the seven block benches at four crossings of the specified ranges: slow transistors at -40 C and 1.98 V, fast transistors at 105 C and 1.62 V, and fast transistors with slow passives and slow transistors with fast passives. 25 of the 28 runs met their rows. At slow transistors, 105 C and 1.62 V with low poly resistance, bias_ready never rises, the delay headroom is 0.128 and the capture bench reads 515 ps from HIT to Q; these three stand on signoff/pending.

## CPU time

The whole-circuit transient sets the CI time. .ci/run prints the wall time of every bench run after sign-off, and the tdc, model and restart benches print their own CPU minutes. In run C the bench runs took 522 minutes of wall time in all, with at most eight at once on the eight cores (and, for part of the run, four tdc runs of run D beside them), and run C took 86 minutes of wall time.

| Bench | Runs | CPU minutes a run (run C, tdc from run D) | Plan |
|---|---|---|---|
| tdc (model and trim search included) | 4 | 37.9, 32.8, 35.4 and 60.3 at tt, ss_hot, ss_cold and ff_cold | 30 |
| model | 32 | 4.0 to 7.9 | 3 |
| restart | 2 | 23.5 and 24.0 | 20 |
| all bench runs | | 522 minutes of wall time | 270 CPU minutes |

The tdc, model and restart runs are over the plan's budgets, and so is all of CI, which stands on signoff/pending as cpu_budget. The model runs three block simulations at once, so its CPU time can exceed its wall time. The tdc bench's time-out is 100 minutes.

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

The loop locks with a static phase error that the charge pump, the phase detector and the two feedback buffers set, and TRIM[4:0] cancels it by adding about 5.3 ps a step at tt (6.8 ps at ss_cold, fbbuf bench) to the line-side feedback buffer. A trim capacitor whose bit is clear has its bottom plate held at VDD. A higher code adds feedback delay, so the line locks shorter and the wrap bin (code 31) grows. The production trim is a binary search on the width of the wrap bin in code-density histograms, one histogram a trim code:

```
python3 -m rakto.trim FOLDER
```

FOLDER holds code_NN.txt (NN from 00 to 31), each 32 lines with the count of output codes 0 to 31 at trim code NN. The search reads only the codes that it tries, prints each with its wrap width, and ends with `trim_code = N`. It stops with a one-line reason on a missing or truncated file, a count that is not a non-negative integer, an empty histogram, or a wrap bin that moves against the trim.

The model (`python3 -m rakto.model`, the model bench) feeds the same search. At its corner and mismatch sample it simulates the loaded line at its lock point, the closed loop for the static phase error that it settles to, the capture array (latch offsets by a search, and HIT arrival at each latch), the delay of every trim code, and a .noise estimate of the cell jitter, then runs a code-density test of 2^20 hits at each trim code it needs. The tdc bench calls the model at its corner (nominal sample) and runs the whole circuit at the trim code that the model finds.

## Layout

rakto_core, the delay line with its interpolator, is drawn by `layout/rakto_core.tcl` in Magic with the PDK's device generators: cell A, dummy slice 0, slices 1 to 16, dummy slice 17 and the load-only cell 18 in one row at an 18.5 um pitch, 407.0 x 42.3 um in all. Each slice holds one delay cell (input pair drawn ABBA) and its eight interpolator resistors in common-centroid order. vctrl, vbn and the supplies run through the row on metal2, the phase pins leave on metal1 at the bottom edge toward the capture array, and taps 0, 5 and 16 leave on identical metal3 routes at the top edge.

![Core layout](doc/core_layout.png)

The plot is drawn by `scripts/plot_layout.py` from the GDS that `make layout` writes. signoff/rakto_core.toml is the configuration of kind analog for the drawn core: zero DRC errors, an LVS match against the core without wire capacitors, and the core bench (benches/core.sp) on the extracted netlist at the four corners. The models configuration gives rakto_core its layout, so every bench that contains the core simulates its extraction. Each drawn tap carries 22 to 23 fF of wiring (25.2 fF on taps 0 and 16), against the 5 fF that the schematic estimated, so the delay cell has 11 um loads, and the supply current is over its limit (see Results).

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
