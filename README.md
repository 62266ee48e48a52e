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

RESULTS_TABLE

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
