# RAKTO

RAKTO is a hard-macro fine time-to-digital converter for the all-digital PLL of a 2.4 GHz radio in SKY130. A delay-locked loop stretches one 800 MHz REF period (1250 ps) over 16 differential delay cells, and a res_high_po interpolator places a midpoint between each pair of taps, so 32 phases lie one LSB (39.06 ps) apart. On the rising edge of HIT, 32 StrongARM flip-flops sample every phase at once and hold a cyclic thermometer word Q[31:0] with half ones, whose single rising transition gives the code. Each flip-flop sits behind a small preamplifier, so the delay line sees the same load whether HIT is high or low.

```
REF ─▶ refin ─▶ cell A ─▶ slice0 ─▶ slice1 … slice16 ─▶ slice17 ─▶ cell 18 (unpowered gate load)
                          (dummy)    │ tap0      │ tap16 (dummy)
                 fbbuf(~TRIM)   ◀────┘           └────▶ fbbuf(TRIM)     equal wires to the PFD
                         └──────────▶ pfd ◀──────────────────┘
                                       └─▶ cp ─▶ vctrl (cap_mim_m3_1) ─▶ bias ─▶ vbn to every cell
HIT ─▶ hitbuf tree ─▶ 32 saff (preamp, StrongARM, SR) ◀── ph[31:0] (P and N); Q[31:0] ─▶ D pins
EN, bias_ready, tap 5 (fbbuf, inputs crossed) ─▶ ctrl (sky130_fd_sc_hd) ─▶ lf_rst
```

## Results

Every figure below comes from run J, `.ci/run` on a clean clone of commit 81fcb94 (`signoff run` on signoff/rakto.toml, signoff/rakto_core.toml and signoff/rakto_fast_hot.toml), and was read from its spec/values.csv and bench logs. The drawn core is simulated as extracted (layout/rakto_core.tcl, Magic extraction with wiring capacitance) and every other block from its schematic (xschem leaf cells with junction areas, 15 um phase runs in rakto_capture, and rakto_ctrl as kit transistor cells), so the figures of the whole circuit are extracted-core figures. The model figures are model figures on the same netlists. The whole table of run J is doc/results.md, and every row that missed stands on signoff/pending: fbbuf_delay at tt, ss_hot and ss_cold, and the three flow rows of the logic flow that is not built yet. The lock-point figures carry about 1 ps (0.026 LSB) of integration error, one of the pending items (see `make convergence` below).

Whole circuit (tdc bench, at the trim code that the model finds at each corner):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| trim code |  | 16 | 15 | 14 | 19 |
| loop reset released after EN (ns) | at most 40 | 29.7 | 38.9 | 37.5 | 23.2 |
| restarts of the loop after the first release |  | 0 | 0 | 0 | 0 |
| lock cycles | at most 200 | 56 | 44 | 32 | 52 |
| wrap bin (LSB) | 0.7 to 1.3 | 0.840 | 0.784 | 0.927 | 0.991 |
| model's wrap bin (LSB) |  | 0.936 | 1.021 | 1.054 | 1.025 |
| vctrl at lock (V) | at least 0.25 | 0.946 | 0.688 | 0.577 | 1.204 |
| VDD minus vctrl (V) | at least 0.30 | 0.854 | 0.932 | 1.043 | 0.776 |
| mean even minus mean odd bin (LSB) |  | 0.007 | 0.005 | -0.007 | -0.019 |
| codes in the HIT sweep | 32 | 32 | 32 | 32 | 32 |
| backward steps | 0 | 0 | 0 | 0 | 0 |
| supply current (mA) | at most 14 at tt | 12.75 | 13.44 | 13.11 | 12.98 |
| agreement (LSB) | at most 0.15 at tt | 0.013 | 0.020 | 0.014 | 0.012 |
| CPU minutes of the run | plan: 35 | 21.0 | 21.0 | 21.5 | 22.9 |

The loop releases within 39 ns of EN, locks within 56 cycles without a restart, and reads 32 codes with no backward step at every corner, with the wrap bin inside its limits at the model's trim code. The whole circuit reads a wrap bin 0.10 to 0.24 LSB narrower than the model predicts at tt and ss_hot, so ss_hot has the least margin (0.784 LSB against 0.7). The supply current at tt is 12.75 mA, against the limit of 14 mA and the project's target of 13 mA.

Supply current of each part at tt, HIT at 200 MHz (tdc bench, each part fed from a source of its own in the bench's copy of rakto_top):

| Part | mA |
|---|---|
| delay line cells (rakto_core) | 8.90 |
| capture array with its own bias and HIT tree | 1.70 |
| three feedback buffers | 0.80 |
| replica bias, floor follower and supply detector | 0.66 |
| charge pump with its reference | 0.29 |
| phase detector | 0.29 |
| REF input | 0.07 |
| loop control logic and trim inverters | 0.05 |
| macro | 12.75 |

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of run J) shows the 32 crossing-time bin widths at each corner.

Model (8 mismatch samples at each corner, after trim):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| runs with figures | 8 | 8 | 8 | 8 | 8 |
| DNL (LSB) | at most 0.6 | 0.10 to 0.22 | 0.12 to 0.22 | 0.11 to 0.18 | 0.13 to 0.21 |
| INL (LSB) | at most 1.0 | 0.15 to 0.28 | 0.12 to 0.25 | 0.14 to 0.26 | 0.16 to 0.30 |
| single shot (LSB rms) | at most 0.45 | 0.29 to 0.32 | 0.29 to 0.33 | 0.29 to 0.32 | 0.30 to 0.32 |
| DNL untrimmed (LSB) |  | 0.13 to 0.92 | 0.12 to 1.11 | 0.12 to 1.31 | 0.19 to 0.78 |
| static error at mid code (ps) |  | -37.9 to 9.9 | -43.7 to 9.9 | -52.9 to 10.3 | -32.8 to 15.6 |
| trim codes found |  | 9 to 18 | 11 to 17 | 10 to 17 | 6 to 21 |
| CPU minutes a run | plan: 4 | 1.8 to 2.5 | 1.6 to 2.1 | 1.8 to 3.4 | 2.6 to 3.6 |

The static error at mid code spreads from -53 to +16 ps over the samples, and the trim, which moves the two feedback buffers opposite ways, covers it at every sample. The jitter from .noise is an estimate, because ngspice devices are silent in transient. DNL meets the 0.3 LSB stretch row at every corner.

Restart (line loaded by the preamplifiers of the capture array, TRIM 16; a 1 us supply ramp with EN high, then a 1 ns EN-low pulse 132 cycles after the release):

| Figure | Limit | ss_hot | ss_cold |
|---|---|---|---|
| periods at lock, after the ramp and after the pulse | exactly 1 | 1, 1 | 1, 1 |
| restarts of the loop after the ramp | | 0 | 0 |
| lock cycles after the ramp | | 104 | 66 |
| relock cycles after the EN pulse | at most 200 | 99 | 54 |
| lock-point shift, pulse against ramp (LSB) | at most 0.15 | 0.0134 | 0.0000 |
| icp and pump bias at the ramp release (V) | | 0.482, 0.646 | 0.309, 0.734 |
| icp and pump bias at the pulse release (V) | | 0.958, 0.448 | 0.440, 0.485 |
| CPU minutes | plan: 20 | 13.9 | 13.6 |

Blocks: every block row is met at every corner except fbbuf_delay (162, 238, 246 and 120 ps at tt, ss_hot, ss_cold and ff_cold, at most 150), and the figures of each row at each corner are in the first table of doc/results.md. The closest to their limits are capture_clk_to_q (489 ps at ss_cold, at most 500), pfd_reset_width (193 ps at ss_hot, at most 200), bias_headroom (0.275 at ss_hot, at least 0.25) and floor_before_release (0.83 ns at ff_cold). pfd_static_offset reads -5.7, +2.1, -9.4 and -6.1 ps (limit ±25). logic_bench and logic_reset read 0 and 0. The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault fails LVS (signoff/rakto_core.toml ends SIGNOFF PASS in run J).

At fast transistors and 105 C the static phase error is largest. signoff/rakto_fast_hot.toml, which CI runs, takes the model with its eight mismatch samples to ff, low poly resistance and low MIM capacitance, 105 C, at 1.98 and 1.62 V. In run J (and before it on commit c9f0a41, with the same figures) the search found a code for every sample (codes 9 to 23 at 1.98 V and 7 to 20 at 1.62 V, from static errors of -20.8 to +22.9 ps and -33.7 to +17.5 ps at mid code), with DNL of 0.15 to 0.34 LSB, INL of 0.15 to 0.43 LSB and single shot of 0.30 to 0.34 LSB rms after trim (model). `make fast-hot` (runs/fast_hot.md, commit 4d5fdd5) ran the whole circuit at the model's code there: codes 21 and 18, lock in 81 and 62 cycles with no restart, a wrap bin of 1.065 and 0.903 LSB, and 32 codes with no backward step at each (extracted core).

`make crossed` (runs/crossed.md, commit 4d5fdd5, whose circuits are those of this landing) ran the block benches, with the supply detector's trip and ready benches, at five corners that the locked corners leave out: slow transistors at -40 C and 1.98 V, fast transistors at 105 C and 1.62 V, fast transistors at 105 C and 1.98 V, fast transistors with slow passives and slow transistors with fast passives. Every run met its rows except the feedback buffer's 150 ps at three of them (as at the locked corners) and the supply detector's rising trip at slow transistors, 105 C and 1.62 V with low poly resistance (1.593 V against 1.59 V in one sample). The falling trips there are printed against the start limits of the locked corners, which do not apply, so they are not judged. These stand on signoff/pending. pfd_cp meets every row at all five, with a static offset at its lock level of -9.4 to +5.6 ps.

`make convergence` (runs/convergence_ss_cold.md, commit 81fcb94) reran the model's balance and loop decks and pfd_cp at ss_cold at half their maximum step and with the other method. pfd_cp moved by at most 0.63 ps. The model's lock-point figures moved by +0.96 to +1.02 ps at half the step and by +1.31 to +1.48 ps with trapezoidal integration, just over the 1 ps that settles the integration (0.90 ps before the narrower pump switches). One-off model runs at 4.5 and 5 ps agreed within 0.06 ps, so the chosen gear at 10 ps, which the model, tdc and restart decks share, carries about 1 ps (0.026 LSB) of integration error on the lock point. A 5 ps step costs about 1.5 times the CPU time of those runs, more than CI's time allows, so the miss stands on signoff/pending.

## CPU time

The whole-circuit transient sets the CI time. .ci/run prints the wall time of every bench run and of the whole run, and the tdc, model and restart benches print their own CPU minutes. Run K, `.ci/run` on a clean clone of commit 32d4ef1, which changes only documents, records and one project row of the pending list against run J, took 39 minutes of wall time on the eight cores, its bench runs added up to 266 minutes, and its spec/values.csv gives doc/results.md line for line. Run J took 44 minutes while `make convergence` ran on two of the cores beside it.

| Bench | Runs | CPU minutes a run (run K) | Plan |
|---|---|---|---|
| tdc (model and trim search included) | 4 | 22.9, 22.1, 22.6 and 23.8 at tt, ss_hot, ss_cold and ff_cold | 35 |
| model, locked corners | 32 | 1.8 to 3.8 | 4 |
| model, fast transistors and 105 C | 16 | 1.8 to 2.5 | 4 |
| restart | 2 | 13.3 and 13.2 at ss_hot and ss_cold | 20 |

The restart runs start last, because signoff takes the locked rows first, so they set the end of the signoff/rakto.toml run. signoff/rakto_fast_hot.toml runs after it and adds about 5 minutes.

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

The loop locks with a static phase error that the charge pump, the phase detector and the two feedback buffers set, and TRIM[4:0] cancels it. The line-side feedback buffer takes TRIM and the REF-side buffer its complement, so a step of TRIM adds about 2.5 ps to one buffer and takes about as much off the other (one buffer: 2.47 ps a step at tt, 3.18 ps at ss_cold and 1.57 ps at ff_cold, fbbuf bench, schematic, commit 952f029; 1.59 and 1.91 ps at ff, 105 C at 1.98 and 1.62 V, runs/crossed.md). The trim capacitors are MIM capacitors with a floating plate at the output of each buffer's trim inverter. A higher code adds feedback delay, so the line locks shorter and the wrap bin (code 31) grows. The production trim is a walk over the trim codes on code-density histograms, one histogram a trim code. Take the histograms at the supply and temperature of use. The static phase error moves with both, so a code holds only where it was found, and the walk must be run again when either changes.

Past the lock the last phase crosses after the next REF edge. The bubble rule then reads that overlap as code 31 and takes it from codes 30 and 0, so the wrap bin holds only the overlap and shrinks as the code rises toward the lock. The walk therefore reads two widths from each histogram: the wrap bin itself, and the span's wrap, 32 LSB less 31 times the mean width of codes 2 to 27, which follows the line's span through that fold. It starts at code 15 and steps one code at a time on the span's wrap toward 1 LSB, to the nearer of the two codes beside the crossing. From there it steps on the wrap bin toward 1 LSB, reads one code past the crossing, and takes the nearer code:

```
python3 -m rakto.trim FOLDER
```

FOLDER holds code_NN.txt (NN from 00 to 31), each 32 lines with the count of output codes 0 to 31 at trim code NN. The search reads only the codes on its way, prints each with its two widths, and ends with `trim_code = N`. It stops with a one-line reason on a missing or truncated file, a count that is not a non-negative integer, an empty histogram, or a width that moves against the trim within one walk.

The model (`python3 -m rakto.model`, the model bench) feeds the same search. At its corner and mismatch sample it simulates the loaded line at its lock point, two balance runs of the pump on the line's own vctrl for the static phase error (the span at which the net pump charge a cycle is zero), the capture array (latch offsets by a search, and HIT arrival at each latch), the delay of every trim code, and a .noise estimate of the cell jitter, then runs a code-density test of 2^20 hits at each trim code it needs. The tdc bench calls the model at its corner (nominal sample) and runs the whole circuit at the trim code that the model finds.

## Layout

rakto_core, the delay line with its interpolator, is drawn by `layout/rakto_core.tcl` in Magic with the PDK's device generators: cell A, dummy slice 0, slices 1 to 16, dummy slice 17 and cell 18, the unpowered gate pair of a next cell, in one row at a 15.2 um pitch, 295.3 x 35.3 um in all. Each slice holds one delay cell (lvt input pair drawn ABBA) and its interpolator resistors, res_high_po 0.69 um wide, with the p and n heads in groups of their own: 0.6 um for the even phase and the earlier tap of the odd phase and 1.25 um for the later tap, so the odd phase weights the earlier tap by about 0.58. The gate replicas of the feedback buffers sit beside the resistors on the output taps. vctrl, vbn and the supplies run through the row on metal2, the phase pins leave on metal1 at the bottom edge toward the capture array, and taps 0, 5 and 16 leave on identical metal3 routes at the top edge.

![Core layout](doc/core_layout.png)

The plot is drawn by `scripts/plot_layout.py` from the GDS that `make layout` writes. signoff/rakto_core.toml is the configuration of kind analog for the drawn core: zero DRC errors, an LVS match against the core without wire capacitors, and the core bench (benches/core.sp) on the extracted netlist at the four corners. The models configuration gives rakto_core its layout, so every bench that contains the core simulates its extraction. Each drawn tap carries 20.2 to 20.9 fF of wiring on each side (22.8 and 23.4 fF on taps 0, 5 and 16), against 21.9 to 23.0 fF in the 18.5 um slice before it, with 3.4 fF between the p and n taps (extraction of commit 2d9d934).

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

`make all` netlists the xschem leaf cells, synthesises rakto_ctrl and draws the core, and `make signoff` runs every check at every corner. CI runs `.ci/run`, which installs the Python packages, runs `make test`, builds, prints signoff/pending, runs `signoff run` on signoff/rakto.toml, signoff/rakto_core.toml and signoff/rakto_fast_hot.toml, and prints the wall time of every bench run.

`make fast-hot` runs the whole-circuit bench outside CI at fast transistors and 105 C at 1.98 and 1.62 V, whose model rows signoff/rakto_fast_hot.toml holds in CI, and records every result, failures too, in runs/fast_hot.md. `make crossed` runs the block benches outside CI at five corners of the supply, temperature and process ranges that the locked corners leave out (signoff/crossed/crossed.toml) and records every result, failures too, in runs/crossed.md. `make convergence` reruns the model's balance and loop decks and pfd_cp at ss_cold at their chosen integration, at half the maximum step and with the other method, and records the shift of each lock-point figure in runs/convergence_ss_cold.md, failures too.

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
