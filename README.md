# RAKTO

RAKTO is a hard-macro fine time-to-digital converter for the all-digital PLL of a 2.4 GHz radio in SKY130. A delay-locked loop stretches one 800 MHz REF period (1250 ps) over 16 differential delay cells, and a res_high_po interpolator places a midpoint between each pair of taps, so 32 phases lie one LSB (39.06 ps) apart. On the rising edge of HIT, 32 StrongARM flip-flops sample every phase at once and hold a cyclic thermometer word Q[31:0] with half ones, whose single rising transition gives the code.

```
REF ─▶ refin ─▶ cell A ─▶ slice0 ─▶ slice1 … slice16 ─▶ slice17 ─▶ cell 18 (input load only)
                          (dummy)    │ tap0      │ tap16 (dummy)
                 fbbuf(TRIM=16) ◀────┘           └────▶ fbbuf(TRIM)     equal wires to the PFD
                         └──────────▶ pfd ◀──────────────────┘
                                       └─▶ cp ─▶ vctrl (cap_mim_m3_1) ─▶ bias ─▶ vbn to every cell
HIT ─▶ hitbuf tree ─▶ 32 saff ◀── ph[31:0] (P and N) ──▶ Q[31:0] ─▶ sky130_fd_sc_hd D pins
EN, bias_ready, tap 5 ─▶ ctrl (REF domain, sky130_fd_sc_hd) ─▶ lf_rst
```

## Results

Every figure below is from the CI run of commit 1847c0e (`.ci/run` on a clean clone, `signoff run signoff/rakto.toml`), simulated on the schematic: xschem leaf cells with junction areas and estimated wire loads, and rakto_ctrl as kit transistor cells. The whole table of that run is doc/results.md. The run ended SIGNOFF FAIL only because the pending list did not yet name the rows that miss at tt. Those rows now stand on signoff/pending.

Whole circuit (tdc bench, TRIM at mid code 16, figures from the run's tdc command logs):

| Figure | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| codes in the HIT sweep | 32 | 32 | 32 | 32 | 32 |
| backward steps | 0 | **2** | 0 | 0 | 0 |
| lock cycles | at most 200 | **none** | 172 | 82 | 118 |
| wrap bin (LSB) | 0.7 to 1.3 | **none** | 0.795 | 1.027 | 0.716 |
| vctrl at lock (V) | at least 0.25 | **none** | 0.521 | 0.469 | 1.159 |
| VDD minus vctrl (V) | at least 0.30 | **none** | 1.099 | 1.151 | 0.822 |
| supply current (mA) | at most 14 at tt | **none** | 11.14 | 11.21 | 8.61 |
| CPU minutes of the run | plan: 30 | 26.4 | 21.9 | 24.5 | 39.5 |

At tt the loop settles with a static error of +0.73 LSB (28 ps) at TRIM 16, above the 0.5 LSB beyond which the bench prints no lock figure and no window figure. Once HIT runs, the kickback of the StrongARM latches moves the loop (vctrl falls by about 80 mV), and the phases drift during the sweep, which gives two backward steps. Both are open and are described in doc/design_notes.rst.

![Bin widths](doc/bins.png)

The plot (doc/bins.png, drawn by `scripts/plot_bins.py` from the tdc command logs of the same run, schematic) shows the 32 crossing-time bin widths at the corners where the loop settled. Even and odd bins alternate by about 0.1 LSB, which is the midpoint error of the resistive interpolation (about 4 ps against the 2 ps budget).

Blocks (schematic, same run):

| Row | Limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|
| bias_stability, lock and top (deg) | at least 60 | 72.5, 73.6 | 92.4, 71.6 | 81.0, 74.8 | 70.3, 76.0 |
| bias_startup (ns) | at most 50 | 25.8 | 30.9 | 32.2 | 21.7 |
| line_tau_floor (ps) | at most 66 | 42.2 | 62.2 | 57.3 | 29.6 |
| line_lock_margin (V) | at least 0 | 0.478 | 0.686 | 0.482 | 0.354 |
| hit_skew (ps) | at most 2 | 0.07 | 0.12 | 0.14 | 0.04 |
| pfd_static_offset, worst (ps) | -25 to 25 | 13.2 | -20.5 | -11.6 | -22.5 |
| pfd_reset_width (ps) | 100 to 200 | 143.5 | 195.5 | 190.5 | 106.5 |
| logic_bench, logic_reset | 0 | 0, 0 | | | |

The restart bench (`make restart` at commit 1847c0e, schematic, not in CI) locked to one period after the 1 us supply ramp and after the 1 ns EN pulse at ss_cold and ff_cold, and relocked in 27 and 71 cycles. After the ramp the static error was -0.59 and -0.76 LSB at TRIM 16, so no lock figure was printed there. runs/restart.txt records each run, failures too.

## CPU time

The whole-circuit transient sets the CI time. A tdc run took 22 to 40 CPU minutes in that run (ff_cold being the longest), against 30 minutes in the plan, and signoff runs the four corners in parallel. A later clean-clone run of the same circuits on the same machine was past 37 CPU minutes at every corner and still running, so the time depends on the machine, and the bench's time-out is 100 minutes. The levers left are the 32 kit dfxtp_1 loads on Q, which cost about a third of every run (measured on a 40 ns window: 79 s with them, 54 s without), and the 2 minutes that ngspice spends expanding the kit's subcircuits. The block benches, measured with `/usr/bin/time` on `signoff sim` at each corner, take:

| Bench | CPU seconds a corner |
|---|---|
| line | 56 to 78 |
| bias_loop | 53 to 73 |
| bias_startup | 20 to 25 |
| capture | 95 to 104 |
| pfd_cp | 112 to 124 |
| fbbuf | about 15 |
| restart (not in CI) | 1423 at ss_cold, 2120 at ff_cold |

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
