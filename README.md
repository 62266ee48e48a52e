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

The figures below come from two runs, both simulated on the schematic (xschem leaf cells with junction areas, estimated wire loads and 15 um phase runs, and rakto_ctrl as kit transistor cells). Run A is `.ci/run` on a clean clone of commit c240666 (`signoff run` on signoff/rakto.toml and signoff/rakto_core.toml). In run A the tdc bench at ss_hot and ss_cold stopped without figures, because the loop reset was released at 61.4 and 62.5 ns, after the 50 ns that its schedule accepted. Run B is `signoff sim signoff/rakto.toml tdc --corner ss_hot` and `--corner ss_cold` at commit 24a6b86, whose schedule accepts a release up to 75 ns. The rakto_core rows are on the extracted core. The whole table of run A is doc/results.md, and every row that either run missed stands on signoff/pending.

Whole circuit (tdc bench, at the trim code that the model finds at each corner):

| Figure | Limit | tt (A) | ss_hot (B) | ss_cold (B) | ff_cold (A) |
|---|---|---|---|---|---|
| trim code | | 15 | 15 | 15 | 15 |
| lock cycles | at most 200 | 81 | 112 | 117 | 72 |
| wrap bin (LSB) | 0.7 to 1.3 | **1.313** | 0.850 | **0.549** | 0.979 |
| model's wrap bin (LSB) | | 0.938 | 0.895 | 0.927 | 1.038 |
| vctrl at lock (V) | at least 0.25 | 0.917 | 0.661 | 0.554 | 1.193 |
| VDD minus vctrl (V) | at least 0.30 | 0.883 | 0.959 | 1.066 | 0.787 |
| codes in the HIT sweep | 32 | 32 | 32 | 32 | 32 |
| backward steps | 0 | 0 | 0 | 0 | **1** |
| supply current (mA) | at most 14 at tt | 11.47 | 12.45 | 12.13 | 10.54 |
| agreement (LSB) | at most 0.15 at tt | 0.026 | 0.022 | 0.026 | 0.010 |
| CPU minutes of the run | plan: 30 | 38.9 | 28.4 | 28.4 | 54.7 |

The loop locks from V_floor in 72 to 117 cycles. At tt the wrap bin is 0.013 LSB over its limit and at ss_cold 0.151 LSB under it, because the model's wrap bin, from which the trim code comes, misses the transistors' by 0.38 LSB either way (up to 15 ps of static phase error). At ff_cold the sweep steps back once next to a code boundary (codes 24 24 24 25 24 25 at its start in run A, and 19 21 19 20 in a rerun on the final schedule at commit 4fda93b, whose other figures matched run A). Even and odd bins alternate by about 0.27 LSB, which is the midpoint error of the interpolator (about 5 ps against the 2 ps budget).

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of runs A and B, schematic) shows the 32 crossing-time bin widths at each corner.

Model (run A, from the model's command logs, 8 mismatch samples at each corner, after trim):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| runs with figures | 8 | 6 | 5 | 6 | 4 |
| DNL (LSB) | at most 0.6 | 0.34 to 0.50 | 0.30 to 0.38 | 0.25 to **0.90** | 0.39 to 0.54 |
| INL (LSB) | at most 1.0 | 0.34 to 0.49 | 0.30 to 0.39 | 0.23 to **1.005** | 0.46 to 0.53 |
| single shot (LSB rms) | at most 0.45 | 0.33 to 0.37 | 0.32 to 0.34 | 0.31 to **0.66** | 0.35 to 0.38 |
| DNL before trim (LSB) | | 0.34 to 0.98 | 0.37 to 1.59 | 0.35 to 2.41 | 0.39 to 0.54 |
| jitter estimate from .noise (ps rms) | | 0.86 to 1.39 | 1.02 to 1.97 | 0.59 to 0.95 | 1.18 to 1.28 |

The jitter is an estimate from .noise, because ngspice devices are silent in transient. Eleven of the 32 model runs printed no figure: five samples have a latch whose offset lies beyond the ±90 mV that the model's offset measurement covers, three a latch that reads non-monotonically over its input levels, and three a wrap bin that moves against the trim. ss_cold samples 1 and 4 need a trim below code 0, because their static phase error lies beyond the trim range. The latch offsets (17 to 25 mV sigma against the 6 mV budget) are the largest term after trim.

Restart (run A, line loaded by the preamplifiers of the capture array, TRIM 16):

| Figure | Limit | ss_hot | ss_cold |
|---|---|---|---|
| periods after the ramp and after the EN pulse | exactly 1 | 1, 1 | 1, 1 |
| relock cycles after the EN pulse | at most 200 | 111 | 105 |
| lock-point shift, pulse against ramp (LSB) | at most 0.15 | **none** | 0.003 |
| CPU minutes | plan: 20 | 16.7 | 16.9 |

At ss_hot the loop is released 77 ns before the supply ramp ends and still drifts by 0.033 LSB a cycle in the window 120 to 128 cycles after its release, so no lock point after the ramp is printed.

Blocks (run A):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| pfd_dead_zone, floor, lock and top | at least 0.5 | 1.04 to 1.11 | 1.00 to 1.11 | 1.01 to 1.09 | 1.09 to 1.11 |
| pfd_static_offset at lock (ps) | -25 to 25 | -7.6 | -4.5 | -2.5 | -8.5 |
| pfd_charge_lead, lag at 620 ps (fC) | at least 31 | 53.6, 49.8 | 54.6, 48.0 | 53.2, 49.6 | 53.4, 50.2 |
| pfd_reset_width (ps) | 100 to 200 | 146.9 | 198.8 | 194.3 | 108.9 |
| bias_stability, worst (deg) | at least 60 | 77.2 | 72.0 | 73.8 | 75.8 |
| bias_headroom | at least 0.25 | 0.495 | 0.261 | 0.350 | 0.657 |
| bias_startup (ns) | at most 50 | 22.5 | 37.2 | 20.9 | 25.2 |
| floor_before_release (ns) | at least 0 | 15.5 | 33.7 | 34.5 | 6.0 |
| line_tau_floor (ps) | at most 66 | 35.2 | 51.6 | 50.7 | 23.9 |
| line_lock_margin (V) | at least 0 | 0.459 | 0.577 | 0.434 | 0.345 |
| ready_trip_rise, 8 samples (V) | at most 1.59 | 1.40 to 1.49 | 1.38 to 1.48 | 1.46 to 1.54 | 1.37 to 1.48 |
| ready_trip_fall, 8 samples (V) | per corner | 1.31 to 1.42 (1.28) | **1.32** to 1.42 (1.34) | **1.37** to 1.47 (1.41) | **1.17** to 1.39 (1.22) |
| hit_skew, 8 samples (ps) | at most 2 | 0.28 to 1.17 | 0.43 to 1.93 | 0.48 to **2.51** | 0.21 to 0.68 |
| capture_code_errors (bits) | 0 | 0 | 0 | 0 | 0 |
| core_tau_floor, extracted core (ps) | at most 66 | 46.7 | **69.4** | **69.2** | 31.3 |

logic_bench and logic_reset read 0 and 0. The drawn core passes DRC with zero errors and matches its schematic in LVS, and the planted layout fault fails LVS.

`make crossed` (commit 24a6b86, schematic, runs/crossed.md) ran the seven block benches at four crossings of the specified ranges: slow transistors at -40 C and 1.98 V, fast transistors at 105 C and 1.62 V, and fast transistors with slow passives and slow transistors with fast passives. 27 of the 28 runs met their rows. The capture bench read 10 wrong bits at slow, cold and 1.98 V, which stands on signoff/pending.

## CPU time

The whole-circuit transient sets the CI time. .ci/run prints the wall time of every bench run after sign-off, and the tdc, model and restart benches print their own CPU minutes. In run A the bench runs took the wall times below, with at most eight at once on the eight cores, and run A took 70 minutes of wall time in all.

| Bench | Runs | Minutes of wall time in all | Plan |
|---|---|---|---|
| tdc (model and trim search included) | 4 | 194.3 (40.2 to 62.8 a run; CPU 38.9 at tt, 54.7 at ff_cold) | 30 CPU minutes a run |
| model | 32 | 105.3 (2.6 to 4.4 a run) | 3 CPU minutes a run |
| restart | 2 | 34.7 (CPU 16.7 and 16.9) | 20 CPU minutes a run |
| hit_skew, bias_trip | 64 | 23.4 | |
| line, bias_loop, bias_startup, capture, pfd_cp, fbbuf | 24 | 53.4 | |
| rakto_core core bench (extracted) | 4 | 1.7 | |
| all | | about 414 | 270 CPU minutes |

The tdc runs are over the plan's 30 CPU minutes (28.4 at ss_hot in run B, on an idle machine), and all of CI is over the plan's 270, which stands on signoff/pending as cpu_budget. The model runs three block simulations at once, so its CPU time can exceed its wall time. The tdc bench's time-out is 100 minutes.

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
