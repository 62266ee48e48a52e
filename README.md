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

Every figure below comes from run E, `.ci/run` on a clean clone of commit 1717655 (`signoff run` on signoff/rakto.toml and signoff/rakto_core.toml), and was read from its spec/values.csv and bench logs. The drawn core is simulated as extracted (layout/rakto_core.tcl, Magic extraction with wiring capacitance) and every other block from its schematic (xschem leaf cells with junction areas, 15 um phase runs in rakto_capture, and rakto_ctrl as kit transistor cells), so the figures of the whole circuit are extracted-core figures. The whole table of run E is doc/results.md, and every row that missed stands on signoff/pending.

Whole circuit (tdc bench, at the trim code that the model finds at each corner):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| trim code | | 17 | 14 | 13 | 21 |
| loop reset released after EN (ns) | at most 40 | 29.7 | 38.9 | 38.8 | 23.2 |
| restarts of the loop after the first release | | 0 | 0 | **10** | 0 |
| lock cycles | at most 200 | 66 | 64 | **none** | 59 |
| wrap bin (LSB) | 0.7 to 1.3 | 0.946 | 0.810 | **none** | 0.926 |
| model's wrap bin (LSB) | | 1.023 | 0.941 | 0.962 | 0.997 |
| vctrl at lock (V) | at least 0.25 | 0.885 | 0.607 | **none** | 1.164 |
| VDD minus vctrl (V) | at least 0.30 | 0.915 | 1.013 | **none** | 0.816 |
| mean even minus mean odd bin (LSB) | | 0.000 | 0.005 | | -0.005 |
| codes in the HIT sweep | 32 | 32 | 32 | **21** | 32 |
| backward steps | 0 | 0 | 0 | **11** | 0 |
| supply current (mA) | at most 14 at tt | **15.03** | 16.32 | | 14.51 |
| agreement (LSB) | at most 0.15 at tt | 0.011 | 0.016 | | 0.012 |
| CPU minutes of the run | plan: 35 | 43.7 | 42.8 | 44.1 | 47.3 |

At ss_cold the wrong-period detector of rakto_ctrl reasserts the loop reset each time the line nears one period, and its cause is not found yet (doc/design_notes.rst, Wrong-period detector fires at ss_cold with the faster feedback buffer). The loop locks at the three other corners within 66 cycles, with the wrap bin inside its limits at the model's trim code, 32 codes and no backward step. The supply current is 1.03 mA over its limit at tt.

Supply current of each part at tt, HIT at 200 MHz (tdc bench, each part fed from a source of its own in the bench's copy of rakto_top):

| Part | mA |
|---|---|
| delay line cells (rakto_core) | 10.90 |
| capture array with its own bias and HIT tree | 2.01 |
| three feedback buffers | 0.78 |
| replica bias, floor follower and supply detector | 0.70 |
| phase detector | 0.28 |
| charge pump with its reference | 0.25 |
| REF input | 0.07 |
| loop control logic | 0.05 |
| macro | 15.03 |

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of run E) shows the 32 crossing-time bin widths at tt, ss_hot and ff_cold. The alternation of even and odd bins is gone.

Model (8 mismatch samples at each corner, after trim):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| runs with figures | 8 | 8 | 8 | 8 | 8 |
| DNL (LSB) | at most 0.6 | 0.08 to 0.18 | 0.09 to 0.18 | 0.06 to 0.15 | 0.11 to 0.22 |
| INL (LSB) | at most 1.0 | 0.15 to 0.27 | 0.15 to 0.27 | 0.13 to 0.23 | 0.18 to 0.32 |
| single shot (LSB rms) | at most 0.45 | 0.30 to 0.32 | 0.30 to 0.32 | 0.29 to 0.31 | 0.30 to 0.34 |
| trim codes found | | 10 to 19 | 11 to 17 | 9 to 16 | 7 to 25 |
| CPU minutes a run | plan: 4 | 3.9 to 5.5 | 3.5 to 4.2 | 4.1 to 5.5 | 4.3 to 5.8 |

Untrimmed, the worst sample reads a DNL of up to 0.83 LSB. The jitter from .noise is an estimate (0.5 to 3.1 ps rms), because ngspice devices are silent in transient. DNL meets the 0.3 LSB stretch row at every corner.

Restart (line loaded by the preamplifiers of the capture array, TRIM 16; a 1 us supply ramp with EN high, then a 1 ns EN-low pulse 132 cycles after the release):

| Figure | Limit | ss_hot | ss_cold |
|---|---|---|---|
| periods at lock | exactly 1 | 1, 1 | 1 (after the pulse) |
| restarts of the loop after the ramp | | 0 | **3** |
| lock cycles after the ramp | | 108 | **none** |
| relock cycles after the EN pulse | at most 200 | 108 | **none** |
| lock-point shift, pulse against ramp (LSB) | at most 0.15 | 0.003 | **none** |
| icp and pump bias at the ramp release (V) | | 0.543, 0.646 | 0.397, 0.732 |
| CPU minutes | plan: 20 | 32.9 | 32.1 |

At ss_hot the two lock points now agree within 0.003 LSB, against 0.180 LSB with the old integration. At ss_cold the wrong-period detector resets the loop as in the tdc run, so no lock figure is printed there.

Blocks:

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pfd_gain_lead, pfd_gain_lag at lock (fC/ps) | 0.07 to 0.13 | 0.100, 0.099 | 0.078, 0.073 | 0.098, 0.093 | 0.113, 0.118 |
| pfd_gain_sides at lock | at most 1.5 | 1.01 | 1.07 | 1.05 | 1.04 |
| pfd_static_offset at lock (ps) | -25 to 25 | -8.0 | -3.3 | -11.2 | -8.5 |
| pfd_charge_lead, lag, least of three vctrl (fC) | at least 31 | 44.2, 43.6 | 37.5, 35.2 | 46.5, 49.2 | 53.4, 53.6 |
| pfd_reset_width (ps) | 100 to 200 | 146.9 | 199.3 | 194.8 | 109.4 |
| bias_stability, worst (deg) | at least 60 | 73.9 | 68.9 | 76.5 | 74.6 |
| bias_headroom | at least 0.25 | 0.412 | **0.144** | 0.258 | 0.595 |
| bias_startup (ns) | at most 50 | 34.8 | 41.2 | 32.5 | 29.5 |
| floor_before_release (ns) | at least 0 | 4.7 | 11.3 | 10.5 | 0.8 |
| ready_time (ns) | at most 35 | 24.6 | 33.5 | 33.1 | 18.1 |
| line_tau_floor (ps) | at most 66 | 39.8 | 57.5 | 56.3 | 27.5 |
| line_lock_margin (V) | at least 0 | 0.491 | 0.633 | 0.461 | 0.365 |
| line_midpoint_error (ps) | -2 to 2 | -0.04 | -0.18 | -0.25 | -0.21 |
| ready_trip_rise, 8 samples (V) | at most 1.59 | 1.498 to 1.533 | 1.501 to 1.539 | 1.536 to 1.566 | 1.491 to 1.522 |
| ready_trip_fall, 8 samples (V) | per corner | 1.449 to 1.485 (1.28) | 1.456 to 1.494 (1.34) | 1.486 to 1.521 (1.41) | 1.438 to 1.474 (1.22) |
| hit_skew, 8 samples (ps) | at most 2 | 0.05 to 0.09 | 0.09 to 0.13 | 0.06 to 0.10 | 0.04 to 0.05 |
| capture_code_errors (bits) | 0 | 0 | 0 | 0 | 0 |
| capture_clk_to_q (ps) | at most 500 | 322 | 476 | **513** | 221 |
| latch input common mode (V) | | 1.495 | 1.349 | 1.356 | 1.632 |
| capture_start (ns) | at most 100 | 9.4 | 17.5 | 18.2 | 4.5 |
| fbbuf_delay at code 0 (ps) | at most 150 | **181** | **281** | **249** | 124 |
| fbbuf_edge at code 0 (ps) | at most 100 | 62 | 81 | 83 | 49 |
| trim step (ps) | | 2.72 | 3.59 | 3.24 | 1.65 |
| core_tau_floor, rakto_core alone (ps) | at most 66 | 39.8 | 57.5 | 56.3 | 27.5 |

logic_bench and logic_reset read 0 and 0, and pfd_dead_zone (0.97 to 1.15), pfd_charge_monotonic (0 steps), pfd_arming and fbbuf_trim_monotonic are met at every corner. The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault fails LVS (signoff/rakto_core.toml ends SIGNOFF PASS in run E).

`make crossed` (runs/crossed.md) ran the block benches at four crossings of the specified ranges: slow transistors at -40 C and 1.98 V, fast transistors at 105 C and 1.62 V, and fast transistors with slow passives and slow transistors with fast passives. The run of commit fd837fc, whose circuits are those of run E, met the rows of 21 of the 28 bench runs. At slow transistors, 105 C and 1.62 V with low poly resistance, bias_ready never rises, the delay headroom is 0.161 and the capture bench reads 521 ps from HIT to Q; the feedback buffer misses 150 ps at three crossings, as at the locked corners; and at fast transistors, 105 C and 1.62 V, pfd_cp reads one step of charge that does not fall with phase error. All of these stand on signoff/pending.

`make convergence` (runs/convergence_ss_cold.md, commit 6cd8cca) reran the model's balance and loop decks and pfd_cp at ss_cold at half their maximum step and with the other integration method. Every lock-point figure moved by at most 0.90 ps, within the 1 ps that settles the integration (gear at 10 ps for the model, tdc and restart decks, gear at 5 ps for pfd_cp).

## CPU time

The whole-circuit transient sets the CI time. .ci/run prints the wall time of every bench run and of the whole run, and the tdc, model and restart benches print their own CPU minutes. The settled integration of the charge-balance decks (gear at 10 ps) costs about twice the time points of the old decks, so the tdc run is over its plan even though the schedule is shorter.

| Bench | Runs | CPU minutes a run (run E) | Plan |
|---|---|---|---|
| tdc (model and trim search included) | 4 | 43.7, 42.8, 44.1 and 47.3 at tt, ss_hot, ss_cold and ff_cold | 35 |
| model | 32 | 3.5 to 5.8 | 4 |
| restart | 2 | 32.9 and 32.1 at ss_hot and ss_cold | 20 |

Run E took 86 minutes of wall time, and its bench runs added up to 512 minutes. For part of it the model's convergence runs (three at a time) and `make crossed` (five at a time) shared the eight cores with it. The plan's 60 minutes is not met (cpu_budget on signoff/pending).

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

The loop locks with a static phase error that the charge pump, the phase detector and the two feedback buffers set, and TRIM[4:0] cancels it. The line-side feedback buffer takes TRIM and the REF-side buffer its complement, so a step of TRIM adds about 2.5 ps to one buffer and takes about as much off the other (one buffer: 2.47 ps a step at tt, 3.18 ps at ss_cold and 1.57 ps at ff_cold; fbbuf bench, schematic, commit 952f029). The trim capacitors are MIM capacitors with a floating plate at the output of each buffer's trim inverter. A higher code adds feedback delay, so the line locks shorter and the wrap bin (code 31) grows. The production trim is a walk over the trim codes on the width of the wrap bin in code-density histograms, one histogram a trim code. It starts at code 15 and steps one code at a time toward a wrap width of 1 LSB, and it ends one code past the first code on the far side, so it never reads a code far past the lock, where the last phase overlaps the next REF edge and the histogram no longer follows the code:

```
python3 -m rakto.trim FOLDER
```

FOLDER holds code_NN.txt (NN from 00 to 31), each 32 lines with the count of output codes 0 to 31 at trim code NN. The search reads only the codes on its way, prints each with its wrap width, and ends with `trim_code = N`. It stops with a one-line reason on a missing or truncated file, a count that is not a non-negative integer, an empty histogram, or a wrap bin that moves against the trim.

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

`make all` netlists the xschem leaf cells, synthesises rakto_ctrl and draws the core, and `make signoff` runs every check at every corner. CI runs `.ci/run`, which installs the Python packages, runs `make test`, builds, prints signoff/pending, runs `signoff run` on signoff/rakto.toml and signoff/rakto_core.toml, and prints the wall time of every bench run.

`make crossed` runs the block benches outside CI at four crossings of the supply, temperature and process ranges that the locked corners leave out (signoff/crossed/crossed.toml) and records every result, failures too, in runs/crossed.md. `make convergence` reruns the model's balance and loop decks and pfd_cp at ss_cold at their chosen integration, at half the maximum step and with the other method, and records the shift of each lock-point figure in runs/convergence_ss_cold.md, failures too.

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
