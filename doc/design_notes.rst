Design notes
============

Each entry is a design failure met while building RAKTO, with its cause and the fix as built. Figures from a
whole-circuit or block bench name that run. Figures called open-loop or profile are
schematic figures from one-off decks run while debugging (the tt whole circuit cut to 40
or 60 ns, or rakto_core with rakto_bias, the three fbbufs and rakto_capture at a fixed
vctrl); those decks are not kept in the project, so those figures cannot be rerun from it.

Simulation
----------

Whole-circuit transient too slow by a factor of twenty
   Cause: ngspice limits the internal step to the print step when no maximum step is given, so
   ``tran 2p`` forced a 2 ps step over the whole run (40 kit flip-flops took 342 s for 50 ns).
   Fix: the print step is 10 ps and the maximum step is given explicitly, so the step follows
   the truncation error (the same 40 flip-flops took 7 s for 20 ns).

Whole-circuit run over its CPU budget
   Cause: the default sparse solver, and 32 whole sky130_fd_sc_hd__dfxtp_1 cells as Q loads
   (768 of the 2143 transistors). The tdc runs took 22 to 40 CPU minutes, and in CI, where the
   four corners share the machine with the block benches, the ff_cold run passed its
   100-minute time-out. Fix: ``.option klu`` (in profile decks, 40 ns of the tt run took 93 s against 181 s
   with the default solver, run side by side), and Q loaded by the inverter that the D pin
   of dfxtp_1 drives (60 ns took 167 s against 227 s, and crossing times after the release
   moved by at most 1.0 ps). A maximum step of 100 ps gave no fewer time points, because
   the truncation error sets the step. A relative tolerance of 2e-3 or a trtol of 10 saved
   another 11 to 15 %, but moved crossing times after the release by up to 2.9 and 2.0 ps
   (trtol by 0.7 ps on average), so the tolerances stay at their defaults.

PWL times rounded to a nanosecond
   Cause: the HIT source of the tdc bench wrote its PWL times in seconds with six digits, so
   points a few hundred nanoseconds into the run collapsed onto each other.
   Fix: PWL times are written in picoseconds with three decimals.

Delay line and replica bias
---------------------------

Bias loop could not be broken in a testbench
   Cause: the replica tail gate was tied to vbn inside rakto_bias, so the loop never passed a
   port. Fix: the replica tail gate is the port vbr, joined to vbn in rakto_top, and
   bias_loop breaks the loop there with a 1 GH inductor and a 1 F injection capacitor.

Stiff break elements stalled the lock search
   Cause: the 1 GH and 1 F break elements made the transient matrix stiff, so 8 ns took over
   70 s. Fix: they are altered to 1 pH and 1 aF during the lock search and restored for the
   AC runs.

Lock point wrong without latch loads
   Cause: with gate stand-ins on the phases, the lock search found vctrl = 0.956 V instead of
   0.876 V at tt. Fix: rakto_saff instances load every phase in line and bias_loop.

bias_ready released at 1.11 V during a supply ramp
   Cause: bias_ready only said that the replica regulates, which happens far below VDDmin, so
   the loop could be released with the line slower than one period. Fix: a supply detector
   (resistor divider into an NMOS against a mirrored current) is NANDed into bias_ready. It
   releases between 1.466 V (ff_cold) and 1.563 V (ss_cold).

Reset clamp never settled
   Cause: vfloor came from a divider of about 3 kohm, so the loop capacitor's charge lifted
   vfloor to 0.45 to 0.58 V when the clamp closed. Fix: a flipped voltage follower with a
   shunt that sinks several mA. A W = 4 um switch now settles 2.3 pF from 1.2 V in 2.2 to
   5.6 ns.

Bisection void on a slow point
   Cause: a slow vctrl point switched but never reached its third tap 16 edge, so the edge
   measure failed and voided the run. Fix: the deck counts tap 16 crossings first and marks a
   point with fewer than three as too slow.

Capture array and REF input
---------------------------

Latch held its last decision
   Cause: the SR NAND gates loaded the StrongARM outputs differently with the stored state, so
   a 2 mV input always read the previous value. Fix: isolation inverters drive NMOS set and
   reset devices of the output latch.

Slow output latch and clock tree
   Cause: 0.42 um NAND gates took 216 ps from the StrongARM output to q, and a four-stage HIT
   tree took 200 ps. Fix: a ratioed set and reset latch with a 2 um q driver, and a two-stage
   tree (113 ps at tt).

Unpowered array in a testbench
   Cause: a deck node named vdd next to `.param vdd` became `{vdd}` in the subcircuit
   expansion. Fix: bench supply nodes have other names.

REF pair skew
   Cause: equal first stages in the two REF paths gave 10.7 ps of skew at tt. Fix: the first
   NMOS of the true path is 0.75 um, which gives 1.9 ps at tt (9.2 ps remain at ss_hot).

Charge pump, phase detector and feedback buffer
-----------------------------------------------

ref is a SystemVerilog keyword
   Fix: the RTL port is the escaped identifier ``\ref``, and the SPICE port stays ref.

fbbuf tail on vbn carried almost no current
   Cause: an nfet_01v8 gives about 0.5 uA/um at the 0.6 V of vbn. Fix: the fbbuf tail is
   self-biased (a resistor into a diode with a 1:2 mirror), and its vbn port was removed.

Trim steps shrank or went non-monotonic
   Cause: the trimmed node did not recover within a half period, the trim inverter was driven
   by a slow ramp, and the NMOS switches only connect their capacitors below VDD - Vt. Fix: a
   W = 4 PMOS in the trim inverter, two buffer inverters ahead of it, and a trip point kept
   near mid-rail.

Charge pump static offset of +78 ps
   Cause: the idle PMOS steering switch could not pass 100 uA with its gate at 0 V, and both
   switches were briefly open, which dumped charge into vctrl. Fix: transmission-gate
   steering with the idle switches on a node that a five-transistor amplifier holds at vctrl.
   The offset is under 10 ps at tt.

Unequal up and dn pulses
   Cause: dn also drives the arming latch. Fix: a dummy gate load on up and identical output
   stages on both sides.

PFD reset width spread over corners
   Cause: gate delays alone spread about 2.05 times from ss_cold to ff_cold, which cannot fit
   100 to 200 ps. Fix: a poly resistor in the reset path, whose delay spreads less.

Offset from split transmission-gate drive
   Cause: the NMOS halves of the steering gates were driven from a NAND pair and the PMOS
   halves from a NOR pair with one more inverter, so the two halves had different on-times
   (30 to 60 ps of offset at tt, moving with vctrl). Fix: make-before-break drive from a
   cross-coupled NAND pair per side, with the PMOS halves on inverted copies of the same
   outputs.

Arming missed at the slow corners
   Cause: the PFD's evaluation nodes only started to precharge when lf_rst fell, so the first
   dn came 211 ps after the feedback edge at ss and the pairing slipped to REF edge k+2. Fix:
   the nodes precharge whenever their clock is low, also during reset, discharge only in a
   clock-high phase, and a series enable holds the outputs off while disarmed.

Narrow charge pump gate pulses
   Cause: a weak first inverter made the steering pulses up to 60 ps narrower than up and dn,
   which flattened the charge curve near zero offset. Fix: equal first and output inverters.

Trim non-monotonic at ss_cold
   Cause: the trim capacitors were switched at their top plate. Fix: MOS capacitors with the
   gate on the trimmed node, switched to VSS at the bottom plate.

Slow reset clamp
   Cause: a W = 2 um clamp switch took 9 ns to settle the loop capacitor. Fix: W = 8 um.

Device below the smallest model bin
   Cause: a 0.3 um wide NMOS has no model bin, and ngspice stops with "could not find a valid
   modelname". Fix: 0.42 um is the smallest width used.

Whole circuit
-------------

Capture array unpowered in the whole-circuit bench
   Cause: the bench named the macro supply node vdd, which is also the name of the supply
   parameter, and inside the nested subcircuits of rakto_capture the node was taken for the
   parameter, so every latch output stayed at 0 V while the delay line ran. Fix: the bench
   supply nodes are vmacro and vbench, and no deck uses a node named vdd.

vctrl still near 0 V when the loop reset is released
   Cause: while EN is low the charge pump holds vctrl at VSS, and the vfloor follower can
   sink several mA but source only its 15 uA bias, so the reset clamp needs about 38 ns to
   lift the loop capacitor to V_floor. The whole-circuit runs at ss_hot and ss_cold released
   the loop at vctrl = 0.013 to 0.016 V, which costs 40 to 70 cycles of lock time (ss_cold
   locked in 184 cycles). Fix: not built yet. The follower needs a source path (a larger
   pull-up current, or a class-AB output) so that the clamp settles within the bias start-up.

Lock point drifts with a large static error at the slow corners
   Cause: at ss_hot the whole-circuit run settled towards +1.5 LSB of loop error at
   vctrl = 0.35 V, below the 0.45 to 0.55 V range in which the charge pump offset was
   characterised, so the pump's up and down currents no longer match there. That run also
   had the unpowered capture array (see above), which changes the phase loads. Fix: not
   built yet. The pump must be characterised and balanced down to the lowest lock vctrl,
   and the trim search has to cancel what remains.

The vdd clash also hit the macro's own supply net
   Cause: renaming the bench node was not enough. rakto_top and rakto_capture also named their
   supply net VDD, and the latches two levels down were again left unpowered in the
   whole-circuit run (all Q at 0 V through the sweep at tt), while the same capture array
   worked in its own testbench one level up. Fix: the hand-written levels (rakto_slice,
   rakto_core, rakto_capture, rakto_top) call the supply net VPWR. A short top-level run with
   the rename gave switching Q outputs where the old names gave none.

Slow lock at tt with a 2 pF loop capacitor
   Cause: with about 2.3 pF on vctrl and the loop released from vctrl near 0 V, the tt run
   still had -0.59 LSB of mean error in the window (cycles 200 to 208). Fix: the loop
   capacitor is one 0.98 pF cap_mim_m3_1, and the same run then locked in 182 cycles with a
   wrap bin of 1.055 LSB.

Static loop error of +0.73 LSB at tt
   Cause: with the latches powered, the tt run settled at +0.73 LSB (28 ps) of loop error at
   TRIM 16 by cycle 150, above the 0.5 LSB beyond which the tdc bench gives no lock figure.
   With the preamplifier the error is +0.75 LSB, so the line spans 1279 ps, and the wrap bin
   shrinks to about 0.13 LSB. In an open-loop deck at tt (vctrl held at 0.875 V) the two
   fbbufs take 525.3 and 521.5 ps, the line side being faster, which accounts for 3.8 ps.
   About 25 ps are left for the PFD and charge pump in the loop, where the pfd_cp bench reads
   13 ps near 0.9 V. Fix: not built yet. The trim search is meant to cancel exactly this
   error, and the feedback-path offset bench of the model has to account for it.

HIT moved the loop and reversed codes at tt
   Cause: the StrongARM input pair is off while HIT is low, with its drains precharged to
   VDD, and fully inverted while HIT is high, so each phase node saw about 2 fF or about 9 fF
   of gate depending on HIT, besides the kickback at each edge. In an open-loop deck of rakto_core,
   rakto_bias, the three fbbufs and rakto_capture at tt, with vctrl held at 0.875 V and HIT
   every 2T + 2 LSB, the tap 16 crossing moved by up to 153 ps and the feedback edge by up to
   264 ps against the same deck with HIT idle. In the whole circuit, vctrl fell by 80 mV once
   HIT ran at 200 MHz, and through the sweep the loop error drifted from +2.9 to -2.1 LSB,
   which gave two backward code steps. Fix: a preamplifier ahead of each StrongARM latch, a
   saturated NMOS pair (W/L = 2.4/0.25) with 10 kohm poly loads and its tail on vbn at 1/16
   of a delay cell. The phase node sees the same gate whether HIT is high or low, and in the
   same deck HIT moves the tap 16 crossing by at most 2.0 ps and the feedback edge by at most
   2.1 ps. With HIT idle, the line keeps the timing it had with the old latch to 0.2 ps.

Preamplifier with diode loads stopped the latches at ss_cold
   Cause: PMOS diode loads held the latch inputs at VDD - abs(Vgs), about 0.8 V at 1.62 V and
   -40 C, where the StrongARM pair hardly conducts, so no latch regenerated and every Q stayed
   at 1 (the tdc run at ss_cold read no valid code in 128). The same loads let HIT move the
   feedback edge by up to 9 ps at tt. Fix: 10 kohm res_high_po loads, which hold the outputs
   one load drop below VDD (about 0.1 V at tt, with about 10 uA a side). The capture bench then
   read its four events with no wrong bit at all four corners.

Gate dummies on the latch inputs did not hold the load
   Tried: on each latch input, an NMOS of the input pair's size with source and drain on the
   latch clock, so that its channel forms while the input pair's is off. Every phase then
   carried a full channel at all times, which slowed the line by 12 ps a cell, and HIT still
   moved the feedback edge by up to 99 ps, because the two channels do not switch at the same
   instant. Not kept.

Clocking the end dummies did not help
   Tried: the four dummy latches on the end phases were clocked from branches c0 and c7, so
   that taps 0 and 16 would see the same kickback. The tt run then gave 31 codes, one missed
   code and one backward step (against 32 codes and two backward steps before), with the
   same +0.75 LSB of window error. The change was not kept, and the dummies still never
   clock. The preamplifier above fixed the cause at the latch input instead.

First capture run with the preamplifier read 27 wrong bits
   Cause: the capture bench took vbn from rakto_bias, which needs about 25 ns to start, and
   the first HIT event came at 3 ns. Fix: the bench biases the preamplifiers from a 21 uA
   reference into a diode copy of their tail, 1/16 of the 329 uA cell tail that the line
   bench reads at tt (the ratio of the two tails; an earlier 28 uA overstated it). The word is still compared with the phases at three instants 1 LSB apart, but
   from 1 LSB before the clock to 1 LSB after it rather than from the clock to 2 LSB after
   it, because the preamplifier delays what the latch sees by about 1 LSB. With
   ``signoff sim ... capture`` at each corner the four events read their codes with no wrong
   bit, matched 1 LSB before the clock at tt and ff_cold and at the clock at ss_hot and
   ss_cold (schematic).

Charge pump dead zone and start-up stall
----------------------------------------

Dead zone near zero phase error
   Cause: the steering latches of the charge pump were built from 0.84 um make-before-break
   gates that needed 150 to 230 ps to swing at ss_cold, longer than the 145 to 195 ps PFD
   pulses, so the dump switch never opened for short pulses and the charge gain within
   ±20 ps was about 15 times lower than outside (pfd_cp gain_ratio -0.16 to 0.03 at
   ss_cold). Sizing the latches up by 2 to 3 times with stronger PFD drivers was tried and
   left the dump switch on for the whole reset pulse, with an offset of +80 ps. Fix: the
   output switches are driven directly by up (sink) and dnb (source), and the dump switches
   by upb and a local inverse of dnb, one inverter later. The transmission-gate halves were
   removed. pfd_cp now reads a gain ratio of 0.997 to 1.115 at every corner and at V_floor,
   the lock vctrl and the usable top.

Dump node drifted between pulses
   Cause: a 20 uA PMOS-pair follower held the dump node with a state that drifted by 2 to
   3 fC over about 10 cycles and could not follow vctrl at the top of the range. Fix: a
   40 uA PMOS pair with a 40 uA NMOS pair for the upper range. An 80 uA version also worked
   but cost current.

Loop stalled after release
   Cause: the floor follower only sank current, so vctrl started near 0 V rather than at
   V_floor, and the pump gave little net charge at large lead. Fix: the pump fix above, and
   a floor follower that carries about 150 uA and both sources and sinks the loop capacitor's
   charge. The pump now delivers 53 to 60 fC a cycle at 620 ps of lead or lag at every
   corner, and the loop locks in 72 to 117 cycles at the four corners (tdc bench, schematic, CI run of commit c240666 and two later runs at ss_hot and ss_cold). Moving the floor
   reference device to L = 0.2 um put vfloor between 0.26 and 0.44 V across corners, so it
   stays at L = 1 um (vfloor 0.19 to 0.24 V). At ff_cold vctrl first reached the floor 1.8 ns
   after the loop reset could end; a 10 ns filter on the supply divider delays bias_ready
   enough.

Delay headroom and the supply detector
--------------------------------------

Lock near the edge of the regulated range at ss_hot
   Cause: the lower edge of the regulated range is set by the cell tail leaving saturation,
   not by the amplifier rail, and the phase runs add load. Tails of 16 or 24 um gave 0 to
   19 % of headroom at ss_hot, loads of 7.5 um about 12 %, loads of 9 um with tails of 16 to
   24 um 10 to 24.6 %. With 30 um phase runs the ss_hot lock fell to 0.28 V and tau(V_floor)
   rose to 74 to 77 ps. Fix: a tail of W = 40 um L = 0.15 um, a pair of 8 um and loads of
   9 um, with the capture array directly below the core so that the phase runs are 15 um.
   bias_loop reads 26.1 % of headroom at ss_hot.

Bias amplifier slow with the doubled vbn load
   Cause: the wider cell tails doubled the load on vbn, and start-up settled in 63 to 130 ns.
   A 6x output stage settled in 31 ns with 37 to 53 degrees of phase margin, a 3x stage
   gave 65 degrees and 57 ns, and a longer input L gave 56 degrees. Fix: lvt first-stage
   diodes with a 6x output stage at L = 0.15 um, which settles in 21 to 37 ns with 72
   degrees or more.

Supply detector trips spread over mismatch
   Cause: the comparator's reference current follows the supply through a resistor, which
   amplifies the divider step and the mismatch. The hysteresis came out at 62 to 94 mV at tt
   and the slow corners and 91 to 239 mV at ff_cold, and over 8 mismatch samples the falling
   trip spreads by about 40 mV sigma (88 mV at ff_cold), so its worst samples fall below the
   supply at which the start delay reaches one period at ss_hot, ss_cold and ff_cold. A
   larger input device (W = 4 um, L = 8 um) moved both trips down by about 200 mV and was
   not kept.

   The cause was found at 1.37 V at ss_cold: the shared PMOS diode of the bias mirrors
   (W = 4 um, L = 1 um) took 1.28 V of gate drive, which left the NMOS mirror that feeds it
   at 0.09 V of drain voltage, deep in triode. Below about 1.45 V the comparator's current
   therefore fell steeply with the supply and followed every mismatch of the mirror chain.
   Scaling MS1, the chain and the divider one at a time in a bench without the core showed
   that no single device carried the spread. Fix: the comparator has its own mirror (MS8)
   into a wide PMOS diode (MS9, W = 64 um, L = 1 um) and a wider MS2, MS1 is four times
   larger at the same W/L, RS1 moves the trips up by about 20 mV, and the divider filter
   grows to about 14 ns. A trial with L = 2 um in the PMOS mirror let the mirror starve at
   1.14 V at ff_cold, where the comparator read the low supply as good, so the mirror keeps
   L = 1 um. The falling trips now spread by 13 to 16 mV sigma and meet every row (bias_trip
   with 8 samples at each corner, schematic, commit b817251); bias_startup still settles in
   22 to 36 ns.

HIT skew over 2 ps in one mismatch sample
   Cause: the branch drivers of the HIT tree are small, so their mismatch moves one branch by
   more than 2 ps. Doubling the root and branch drivers cut the worst ss_cold sample from
   2.72 to 2.51 ps. Still open: more area or a longer L in the branches.

Model and trim
--------------

Static phase error beyond the trim range
   Cause: the fbbufs, PFD and charge pump settle with tap 16 early by 14 ps at tt (nominal),
   and by -80 to +30 ps over mismatch samples, against the ±30 ps of the plan. Trim below
   mid code reaches only about -58 ps, so ss_cold sample 1 of the model cannot be trimmed
   (single shot 0.460 LSB). Still open: less pump and fbbuf mismatch (separate instances,
   longer mirror devices) or more trim range below mid code.

Latch offsets three to four times the budget
   Cause: the preamplifier gain is only about 1.7 (0.35 um res_high_po loads, a small tail on
   vbn), so the StrongARM's own offset comes through. The model measures 17 to 25 mV sigma
   against the 6 mV budget, with one sample past 90 mV at ff_cold, beyond the range of the
   model's offset measurement, so that sample gives no figure. Still open: more preamplifier
   gain or larger latch input and cross-coupled devices.

StrongARM remembered its last decision with a short HIT
   Cause: a first capture deck of the model drove HIT high and low for 625 ps, and the
   latches read non-monotonically. HIT must stay low for the 1 ns of its port rule. Fix: the
   model's capture deck drives HIT with the port's 1 ns high and low.

Trim step read on the first edge after a code change
   Cause: the switched-off trim capacitor plates float, so the first edge after a trim change
   is up to 10 ps off. The first tdc run used a trim code from that reading and read a wrap
   of 1.44 LSB at tt. Fix: the trim deck reads the second edge after each change. The step
   at the major carry (15 to 16) is about 7 ps against 3.6 ps on average, and the bit
   capacitors are m = 2, 4, 8 and 16 copies, which share one mismatch draw each, so trim
   DNL under mismatch is understated.

Model wrap off the transistors by 0.22 to 0.39 LSB at tt
   Cause: not found yet. The model takes the feedback-path offset from an open-loop deck
   that drives the fbbufs from piecewise-linear taps, and its open-loop span still drifts by
   1 to 4 ps a cycle on the measured wavefront. Still open: measure the pump charge on the
   real taps in the line deck, or on a later wavefront.

Restart and CI time
-------------------

Restart bench over its CPU budget
   Cause: the restart bench simulated the whole macro, 1.6 us of it, in 44 CPU minutes at
   ss_cold (63 at ff_cold), and the idle latches and HIT tree cost about half of every time
   step (100 ns of the locked loop at ss_hot took 176 s with the capture array and 83 s with
   the preamplifiers alone, in one-off decks not kept in the project). ngspice's device
   bypass saved 21 % but moved crossing times by up to 4 ps, so it was not taken. Fix: the
   restart bench loads the line with the preamplifiers that rakto_capture puts on each phase
   node, copied from the simulated rakto_saff netlist, with the phase runs, and judges each
   lock in a window 120 to 128 cycles after its release. A run took 16.7 and 16.9 CPU
   minutes at ss_hot and ss_cold in the CI run of commit c240666.

Drawn tap wiring five times the estimate
   Cause: each tap of the drawn core spans one 18.5 um bus, four resistor heads, metal3
   jumpers and risers across a tail row 9 to 11 um tall, so it extracts 23 to 26 fF against
   the 5 fF of the schematic estimate, 4.3 fF of it between p and n of the same tap. The
   first draft at a 22 um pitch read 81 ps of tau(V_floor) at tt; compacting it to an
   18.5 um pitch with p and n apart and the jumpers on metal3 brought that to 58.6 ps (line
   bench in a trial tree, committed cell). With the resized cell the extracted core reads
   69.2 to 69.4 ps at the slow corners (limit 66) and draws about 16 mA at tt. Still open:
   size the cell against the extracted netlist, or cut the swing.

Loop reset released after the tdc schedule at ss_hot
   Cause: the 10 ns filter on the supply divider and the slower bias start-up moved the
   release of lf_rst at ss_hot to 61.4 ns, past the 50 ns that the tdc schedule accepted,
   so the whole ss_hot run (29.9 CPU minutes) printed no figure. Fix: the schedule accepts a
   release up to 75 ns after time zero (28 cycles after the planned 40 ns), which adds 25 ns
   of simulation; the windows and the sweep still count from the actual release.
