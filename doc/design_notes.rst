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

Lock point moved with the time step
   Cause: the pump moves about 0.1 fC per ps of phase error into a node that holds about
   1 pC, so the relative truncation error never shortens the step during a pump pulse, and
   the maximum step decides how well each 200 ps pulse is integrated. Gear integration also
   lengthens the line at a coarse step (16 cells, 7.6 ps longer at 20 ps than at 10 ps at
   ss_cold). Trapezoidal integration left the closed loop resting at two points, 26 ps apart
   at 40 ps with the old pump and 8.8 ps apart at 20 ps with the new one. Fix: every deck
   whose figure rests on the charge balance states its method and maximum step. The model's
   balance and loop decks run gear at 10 ps and pfd_cp gear at 5 ps. At ss_cold the model's
   balance static error reads -9.53, -14.15 and -14.40 ps at gear 20, 10 and 5 ps, and
   pfd_cp's static offset -11.22 ps at 5 ps, -12.19 at 2.5 ps and -12.03 with trapezoidal
   integration (model and pfd_cp benches, schematic blocks with the extracted core,
   runs/convergence_ss_cold.md at commit 4b3ded7, and one balance run at gear 5 ps).
   ``make convergence`` reruns these decks at half the step and with the other method.

Charge tolerance and the lock point
   The step halving of the convergence run was checked against the other lever on the same
   error, the charge tolerance. In the model's closed-loop deck at ss_cold (new pump,
   released 15 mV below the lock), gear at 40 ps with the default chgtol of 10 fC rested at
   -21.0 ps, while with chgtol = 1e-16 the loop kept approaching and reached -3.2 ps after
   110 cycles. With chgtol = 1e-16 a 20 ps step followed the 40 ps trace within 0.2 ps at
   every cycle, and chgtol = 1e-15 stayed within 0.7 ps of it at cycle 60 with 1.95 times the
   time points of the default. The model's open-loop balance run at ss_cold read -13.93 ps
   at gear, 40 ps and chgtol = 1e-15, against -14.15 ps at gear, 10 ps and the default
   chgtol (model bench on the tree of commit 3fad02d, nominal sample, schematic blocks with
   the extracted core). Both settings therefore settle the lock point, at about the same
   CPU time a simulated ns in the loop deck (5.1 s). Every charge-balance deck keeps the one
   setting of the convergence record, gear at 10 ps. The closed-loop decks behind these
   figures were one-off runs and are not kept in the project.

Wrong-period detector fires at ss_cold with the faster feedback buffer
   Cause: a setup violation in the detector flop. rakto_ctrl sampled tap5_clk on the rising
   edge of ref_clk, and both come through fbbufs whose falling output lags the rising one by
   about 170 ps at ss_cold (high for about 800 of the 1250 ps). The sample therefore sat
   T/2 - 5T/16 - 170 ps, about 64 ps, after the falling edge of tap5_clk at lock, and 106 to
   127 ps after it while the line crept toward one period. In the clean-clone CI run of
   commit 1717655 (run E) the ss_cold tdc run released the loop at 43.75 ns, and a copy of
   its deck that saves the flop's inner nodes shows the master latch of the dfrtp_1 left at
   0.55 V at the 74.95 ns edge, 111 ps after tap5_clk fell. It resolved to 1 about 700 ps
   later, the slave passed it at the next falling clock, and wrong_period rose at 75.7 ns
   and reasserted lf_rst, ten times in the run. An earlier one-off deck that inverted the
   sample through an and3b_1 fired as well, because the gate's own delay put the data edge
   back into the setup window.
   Fix: the tap 5 buffer takes its inputs crossed (tap5n_clk), and the flop samples it
   directly as period_ok, set while run is low, so the sample follows an edge of the same
   type as the clock and the buffer's duty cycle no longer moves it. The same ss_cold deck
   of run E with this change (one-off copy, 200 ns) samples 224 ps after the rising edge of
   tap5n_clk and 523 ps before its falling edge at lock, and never reasserts lf_rst.
   At two periods the same edge delays put the sample about 156 ps before the rising edge
   and 300 ps after the falling edge of tap5n_clk (worked out from the figures above, not
   simulated), so the flop reads low and the loop restarts. The restart bench checks
   that case at ss_hot and ss_cold. With the fix at commit fe7dac7 (schematic blocks,
   extracted core) the tdc bench at ss_cold made no restart, locked in 51 cycles with a
   wrap bin of 0.949 LSB and read 32 codes with no backward step, and the restart bench at
   ss_cold made no restart and read one period after the ramp and after the EN pulse, lock
   in 65 cycles, relock in 78, the two lock points 0.0003 LSB apart (signoff sim of each
   bench at ss_cold).

Integration error of about 1 ps with the narrower pump switches
   Cause: after the source switches of the charge pump went to 7.5 um, ``make convergence``
   (commit 81fcb94) moved the model's static error and closed-loop lock points at ss_cold by
   +0.96 to +1.02 ps at a 5 ps step and by +1.31 to +1.48 ps with trapezoidal integration,
   against the 1 ps that settles the integration (0.90 ps at commit 6cd8cca). One-off model
   runs at 9 and 4.5 ps moved by 1.28 to 1.42 ps against each other, and 4.5 and 5 ps agreed
   within 0.06 ps, so the error does not fall evenly with the step above 5 ps. Still open:
   a 5 ps step for the model, tdc and restart decks costs about 1.5 times their CPU time,
   which CI's 60 minutes cannot hold now. The miss stands on signoff/pending.

Half-step model run over the ngspice limit
   Cause: ``make -j3 convergence`` ran beside a clean-clone CI run on the same eight cores,
   and the model's closed-loop deck at gear, 5 ps passed the 600 s limit that the model
   sets on one ngspice run, so runs/convergence_ss_cold.md (commit 67ca37a) has no figure
   for the half step. Its log holds the balance run that finished before: -12.98 ps of
   static error against -13.32 ps at the chosen gear, 10 ps (+0.34 ps). The other method
   (trapezoidal, 10 ps) moved every model figure by at most 0.93 ps, and pfd_cp held at
   half its step. Fix: ngspice runs of the project carry no limit in seconds, because a
   wall-clock limit depends on the load of the machine. Every deck ends at a fixed
   simulated time or stop count, and a signoff bench is bounded by its minutes setting.

Sense sources stalled the whole circuit
   Cause: to print the current of each part, the tdc bench first put a 0 V source in series
   with the supply of each block of rakto_top. With those sources the operating point of the
   whole circuit failed gmin stepping, and after source stepping the first gear step failed
   with "timestep too small" on the capture array's source. Fix: the bench's copy of
   rakto_top feeds each part from a source of its own at the supply value, from the part's
   supply net to VSS, and the macro current is the sum of the parts.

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

Bias start-up slowed by a smaller amplifier output
   Cause: to save 120 uA the amplifier's output mirrors were cut from x6 to x3, and vbn then
   settled to 1 % in 67.7 ns at tt and 73.4 ns at ss_hot after EN (bias_startup, commit
   5ab6325, limit 50), because the output stage slews the gates of all 19 tails. Fix: the
   output is back at x6, which reads 30.1 ns at tt, 36.1 ns at ss_hot and 27.8 ns at ss_cold
   (commit d6bc110, extracted core).

Even and odd bins alternate by a quarter LSB
   Cause: each tap settles slowly after its zero crossing and leaves its starting level
   late, so the sum of two tap edges 78 ps apart crosses after their midpoint. The odd
   phases, which average two taps, came 4.7 ps late, while the even phases follow one tap.
   In a one-off deck (the line deck at its lock vctrl of 0.832 V with every phase crossing
   measured, extracted core of commit a699fb9, tt) the even bins read 1.117 LSB and the odd
   bins 0.876 LSB on average, an alternation of 0.242 LSB. Fix: the odd phase is weighted
   toward the earlier tap, with the resistor from the earlier tap shorter than the one from
   the later tap, at a weight of about 0.6. In the same deck a weight of 0.549 left 0.068 LSB,
   0.600 gave -0.124 LSB and 0.568 with both phases behind R/2 gave 0.005 LSB. The layout
   draws the even phase and earlier-tap resistors in one array and the later-tap resistors in
   a second array beside it, because one generated array has one length. The even phases
   then sit behind a slightly lower resistance than the odd ones, which the weight of 0.6
   absorbs. The line bench prints the alternation and the midpoint error (line_midpoint_error,
   at most 2 ps either way): 0.0046 LSB at tt and 0.0044 LSB at ss_hot with 6.6 and 10 um
   resistors (commit 826e8a9), -0.0129 LSB (-0.25 ps) at tt with 3.3 and 5 um (commit
   d6bc110) and -0.0021 LSB (-0.04 ps) at tt with 2 and 3 um (commit e3dcea0), all
   extracted. The tdc run at tt reads 0.983 LSB for the even bins and 1.011 LSB for the odd
   bins on average with 3.3 and 5 um (commit 5ab6325), and 0.994 and 1.012 LSB with 2 and
   3 um (commit e3dcea0), where run D read about 0.2 LSB apart.
   The 15.2 um slice uses 0.69 um wide resistors of 0.6 um from the earlier tap and 1.14 um
   from the later one, a weight of 0.568, and with its p and n resistors grouped apart the
   line bench read 0.65 ps at tt (commit dbe2a27), 0.51 to 0.58 ps at the other corners. A
   later-tap resistor of 1.25 um (weight 0.580) reads 0.06 ps at tt, -0.03 ps at ss_hot,
   -0.21 ps at ss_cold and -0.36 ps at ff_cold (line bench, commit 7ae3df1, extracted), and
   0.06, -0.04, -0.20 and -0.36 ps with the jumpers of commit 2d9d934.

DRC errors in the first draft of the 15.2 um slice
   Cause: three slips of the narrower floorplan. The kit's generator draws a 0.69 um
   res_high_po of 0.5 um length with a 0.01 um xhrpoly sliver, which Magic reports as P+
   poly.1a (108 errors, six a slice); lengths of 0.6 to 1.0 um are clean. The output-tap head
   of the later-tap resistor landed its via 0.175 um from the drain via of the input pair on
   the same bus (KLayout via.2, 18 errors). The guard rings of the tail and the input pair
   stood 0.4 um apart, closer than the tap spacing (diff/tap.3). Fix: resistors of at least
   0.6 um, the input pair moved so that its drain riser and the head riser share one via, and
   the tail moved 0.25 um left so that the rings stand 0.67 um apart.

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

Feedback buffer half a period slow
   Cause: the buffer put its trim on a node driven by a skewed inverter with a 0.6 um NMOS,
   behind four inverters, and the MOS trim caps kept about two thirds of their capacitance
   with the bit clear, so the fbbuf bench read 638 ps at ss_cold at mid code (commit
   a699fb9, 400 MHz input). Fix: the mirror amplifier drives one trim inverter with a
   strong NMOS (tn falls as soon as amp rises) and one output driver for the PFD. The trim
   caps are 1 x 1 um cap_mim_m3_1 with their bottom plates switched to VSS, and a cleared
   plate floats, so a cleared bit adds only a switch junction. The bench now drives the
   buffer at 800 MHz into the PFD and 22 fF of wire. At ss_cold it reads 249 ps at code 0
   with an 83 ps rising edge, 3.24 ps a step on average and 101 ps of range (fbbuf bench,
   schematic). Still open: 150 ps at code 0. Attempts, in a one-buffer deck at ss_cold:

   1. Two inverters after the amplifier with MOS trim caps: 216 ps at code 0, and the caps
      that give 124 ps of range cost about 80 ps at code 0 even with the bits clear.
   2. A resistor-loaded input pair: the amplifier crosses mid-rail 17 ps after the input,
      but its low level stays near 0.48 V, so the trim node cannot recover within the half
      period at high codes.
   3. One inverter after the amplifier with the trim on out: 180 to 197 ps, but edges of
      148 to 172 ps into the PFD.
   4. Two to three times the tail current: the amplifier still needs 75 to 100 ps to cross
      mid-rail, because the input pair (0.84/0.15 um, fixed by the gate-only replicas on
      taps 1 to 15) sits at 1.17 V of common mode and sees 90 ps input edges. An lvt pair
      saved 11 ps and was not kept, because it would change the tap load that the replicas
      copy.

   The step shrinks from about 4.3 ps at low codes to 2.5 ps at the top, because tn does not
   fully recover within the half period at 800 MHz with most of the caps switched in. At the
   fast corner the strong trim driver leaves a small range.

   A second round took the delay at code 0 from 281 to 238 ps at ss_hot and from 181 to
   162 ps at tt. The trim inverter's NMOS MN1 is now lvt, so tn starts to fall while amp is
   still low, the mirror uses 0.15 um standard PMOS (1.5 um) with about a third of the gate
   of the lvt pair, and the tail is 7 um. In a copy with the 1.5 um MN2 of attempt 10, the
   time at ss_hot split into about 95 ps from the input crossing to amp at mid-rail, 60 ps
   from amp to tn and 45 ps from tn to out, with amp slewing at about 9 mV/ps into the
   gates of the trim inverter. Attempts, in copies of the fbbuf bench of commit 8b7c63b
   with the buffer edited, figures at ss_hot unless named (schematic):

   5. lvt MN1 with MP1 at 2 um, for a lower trip point: 230 ps, but the trim went
      non-monotonic, because MP1 no longer recovers tn with the caps switched in.
   6. lvt MN1 and a 1.5 um MN2: 259 ps. With a 9 um tail 246 ps, and with the 0.15 um
      mirror as well 228 ps, at 268 uA at tt.
   7. The input pair swapped inside the buffer, so amp falls through its own input device
      without the mirror's delay, and a third inverter for the polarity: 241 ps with a
      6 um tail, 218 ps with 9 um, 215 ps with 12 um and 208 ps with 9 um and lvt MN1
      (151, 202 and 113 ps at tt, ss_cold and ff_cold). Not kept, because it drew 285 uA
      at tt, held the output high for 894 to 903 ps at the slow corners and went
      non-monotonic at ss_cold. Each inverter at ss_hot costs about 50 ps with these loads.
   8. One inverter after the swapped pair, with the trim caps on amp: 255 ps and a 141 ps
      edge at code 0, and the trim went non-monotonic.
   9. 1.1 x 1.1 um trim units, to restore 3 ps a step at tt: non-monotonic at ss_cold.
   10. MN2 at 1.5 um with a 7.5 um tail: 4 to 6 ps faster than the kept design, but the
       output then reached only 0.64 V before the next rising input at code 31 and
       ss_cold, against 0.15 V with MN2 at 2.5 um and 0.73 V for the design of commit
       8b7c63b.

   11. The kept design with every trim cap and switch removed: 212.5 ps, and 201.2 and
       198.0 ps with twice and three times the tail. The trim costs about 25 ps at code
       0, and the amplifier is not limited by its tail current beyond twice the present.

   12. The kept design with the 6 um tail of commit 8b7c63b: 165, 243, 251 and 120 ps at
       tt, ss_hot, ss_cold and ff_cold, and 252 uA at tt, so ss_cold gained nothing. The
       7 um tail is kept. In the tdc bench at tt (commit 0d0a309) the three buffers draw
       0.802 mA, against 0.78 mA in run E.

   Still open: 150 ps at code 0. With the input pair fixed by the replicas, the amplifier
   and two inverters alone take about 200 ps at ss_hot, so the row needs another input
   stage (and the same change in the replicas) or a different place for the trim.

   The kept design reads as follows (fbbuf bench, schematic, 800 MHz, the crossed corner
   from signoff/crossed/crossed.toml):

   ==========================  =======  =======  ========  =======  ==============
   Figure                      tt       ss_hot   ss_cold   ff_cold  ss_hot_rc_low
   ==========================  =======  =======  ========  =======  ==============
   delay at code 0 (ps)        162.4    237.9    246.0     120.1    233.1
   delay at code 16 (ps)       206.3    308.4    317.0     147.3    276.2
   rising edge at code 0 (ps)  61.3     79.7     82.5      49.4     78.9
   mean trim step (ps)         2.47     3.33     3.18      1.57     2.45
   current at code 16 (uA)     260      222      215       320      198
   high time at code 16 (ps)   700      725      731       680      686
   ==========================  =======  =======  ========  =======  ==============

   Most of the current switches the trim caps and the 22 fF of wire. The high time is half
   the period plus the falling delay less the rising delay. On the falling input, amp falls
   through MIN2 within about 55 ps, but MP1 then has to recharge tn and the set trim caps,
   and out follows that slow ramp. At ss_cold and code 16 tn crosses mid-rail 285 ps and
   out 456 ps after the falling input (a copy of the bench with the 1.5 um MN2 of attempt
   10), against 312 ps for the rising output, so the output stays high for 769 ps. The
   REF-side and tap 5 copies run at code 16, so the same holds for ref_clk and tap5_clk.
   The design of commit 8b7c63b read 730, 733, 781 and 719 ps at the four corners.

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

Pump current followed the supply and the poly corner
   Cause: icp from rakto_bias is a copy of the reference current (VDD - Vgs) / R, which a
   DC deck of rakto_bias with rakto_cp reads as 4.14 uA at ss_cold, 4.82 at ss_hot, 6.45 at
   tt and 8.68 at ff_cold (schematic). The x10 pump therefore ran at about 40 uA at
   ss_cold, the loop corrected only about 0.035 of its error a cycle, and no mirror ratio
   fits 100 uA within +-30 % over a spread of 2.1. The source half also gave a third of the
   sink half's incremental gain there (0.023 against 0.069 fC/ps). Fix: rakto_cp makes its
   own reference from icp. icp biases a wide lvt NMOS (MN1, 4/1 um) near weak inversion,
   whose Vgs a follower (MN2) forces across an 18 um res_high_po (RS), and a copy of 1.5 icp
   is taken off that current in the diode node pref. The Vgs of MN1 falls where the poly
   resistance falls, and the subtraction removes most of the supply term, so the diode
   current spreads by about +-16 % where icp spreads by 2.1. The pump mirrors are lvt PMOS,
   because a regular PMOS diode left MN2 with 0.1 V of drain voltage at ss_cold. The sink
   is 17.5 units against 18 for the source: 18 gave -21 ps of static offset at the ss_cold
   lock vctrl and 17 gave +50 ps at V_floor at ss_hot, where the charge then kept its sign
   past +50 ps. pfd_cp (pump biased by rakto_bias, pump of commit 720c552, schematic) reads
   at the lock vctrl:

   ========  ===========  =============  ==============  ============  ===========
   Corner    Sink (uA)    Source (uA)    Gain lead,      Static        Reset
                                         lag (fC/ps)     offset (ps)   width (ps)
   ========  ===========  =============  ==============  ============  ===========
   tt        96.2         92.4           0.100, 0.099    -8.0          146.9
   ss_hot    78.2         78.5           0.078, 0.073    -3.3          199.3
   ss_cold   100.2        97.4           0.098, 0.093    -11.2         194.8
   ff_cold   116.2        108.1          0.113, 0.118    -8.5          109.4
   ========  ===========  =============  ==============  ============  ===========

pfd_cp charge curve rippled at the lock vctrl
   Cause: a second rakto_bias in the bench, added to feed the other pump copies, read the
   lock copy's vctrl with its vbn unloaded, and its replica loop kicked that node. The charge
   per step at ss_cold alternated between 0.04 and 0.8 fC for 5 ps steps (gain ratio 0.37).
   Fix: the bench bias reads the held level, and every vbn in the bench carries the gates
   of 20 cell tails. The same curve then falls by 0.45 to 0.5 fC per 5 ps step.

Charge kept its sign beyond 50 ps at the usable top at ff, 1.62 V, 105 C
   Cause: at this crossing the usable top is 1.371 V, only 0.25 V under VDD. A DC deck of
   the pump with vctrl held there read a source current of 69 uA against a sink of 94 uA,
   and the idle pump dumped that difference into vrep. The dump-node follower could not
   carry it, because its upper-half load (MPAM, lvt, L=1 W=8) went into triode, so vrep sat
   at 1.297 V, 74 mV under vctrl. psrc follows vrep while the pump is idle, so it jumped by
   about 60 mV at every switching, and its charge was taken from vctrl. pfd_cp at this
   crossing read a static offset of -68 ps at the top, and the charge at 50 ps of lead
   already had the sink's sign (pfd_charge_monotonic, runs/crossed.md before this fix).
   The shortest run that shows it is the top copy of pfd_cp alone (22 s). In that deck an
   ideal copy of vctrl on the dump switches, tried only as a diagnosis, moved the offset from
   -64 to -19 ps. Wider source mirrors (W = 8 to 32 per unit, L = 1 to 2) lowered the
   current deficit to 8 % but added junction charge on psrc, and the offset grew to -101 ps.
   Fix: a short, wide follower load (MPAD and MPAM at L=0.5 W=32), twice the upper-half
   tail (80 uA) and dump and output switches of W = 15 um on the source side. The top-only
   deck then reads -10.3 ps. pfd_cp at commit 6cd8cca, schematic:

   ========  ================  ============  ===========  ===========  =========
   Corner    Gain lead, lag    Offset at     Offset at    Offset at    Reset
             (fC/ps)           V_floor (ps)  lock (ps)    top (ps)     width (ps)
   ========  ================  ============  ===========  ===========  =========
   tt        0.113, 0.099      14.5          -14.2        -4.7         141.9
   ss_hot    0.087, 0.077      23.1          -10.7        -12.3        192.8
   ss_cold   0.102, 0.095      7.4           -17.2        -21.6        188.8
   ff_cold   0.125, 0.115      7.5           -10.7        1.5          105.4
   ========  ================  ============  ===========  ===========  =========

   The wider PMOS switches move the offset at the lock vctrl by about -5 ps at every corner
   against the pump of commit 720c552. Every charge curve falls at every step.

Reset pulse at the edge of its range at ss_hot
   Cause: the reset path reached 199.3 ps at ss_hot against a limit of 200 ps. Fix: RRST
   at L = 5.6 um. The RC part of the reset is largest where the poly resistance is high, so
   a shorter resistor takes more off the slow corner (193 ps at ss_hot) than off the fast
   one (105 ps at ff_cold).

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
   2.72 to 2.51 ps. In a deck of the tree alone at ss_cold, a 32 um root with branches of
   N 8 and P 24 um gave 0.84 to 1.29 ps over 8 samples, and branches of N 12 and P 32 um
   0.78 to 1.21 ps with 20 ps more delay, because the branch PMOS mismatch still sets the
   skew. Fix: a metal2 strap (res_generic_m2, 0.5 um wide) ties the far ends of the eight
   branches, so the drivers average. hit_skew reads 0.03 to 0.12 ps over 8 samples at the
   four corners (signoff sim at commit 768cda9, schematic).

Supply detector never ready at ss, 105 C with low poly resistance
   Cause: the comparator's current comes from the reference resistor, so its threshold, and
   with it both trips, move with the poly corner. The threshold is the gate voltage of MS1 at
   a current of (VDD - Vgs) / RREF, and MS1 sits near its zero temperature coefficient, so
   its overdrive (about 0.3 V) turns every per cent of resistance into about 0.15 % of trip
   voltage. After the detector was centred between the locked rows, the rising trip at ss,
   1.62 V, 105 C with low resistance lay above 1.62 V, and bias_startup at that crossing found
   no rising bias_ready at all (make crossed, runs/crossed.md, commit d9d0e40). The same
   deck with the supply held at 1.95 V read a rising trip of 1.644 V for sample 1, about
   110 mV above ss_hot with high poly resistance.

   Partial fix: RS1 at 87 um moves every trip down by about 60 mV. The window between the
   falling-trip row at ss_cold (1.41 V) and a rising trip under 1.62 V at the low-poly
   crossing is then shared, with about 14 mV left on the first and 12 mV on the second.
   bias_trip with 8 samples (commit 881a186, schematic):

   ================  ==============  ==============  ================
   Corner            Rising (V)      Falling (V)     Falling-trip row
   ================  ==============  ==============  ================
   tt                1.435 to 1.468  1.384 to 1.421  1.28
   ss_hot            1.435 to 1.470  1.390 to 1.428  1.34
   ss_cold           1.477 to 1.506  1.425 to 1.460  1.41
   ff_cold           1.428 to 1.461  1.371 to 1.410  1.22
   ss_hot_rc_low     1.567 to 1.608  1.530 to 1.572  none
   ff_hot_1v62       1.399 to 1.436  1.362 to 1.400  none
   ss_cold_1v98      1.485 to 1.514  1.415 to 1.450  none
   ff_cold_rc_high   1.352 to 1.383  1.248 to 1.311  none
   ================  ==============  ==============  ================

   bias_ready reads 24.7 ns from EN at tt, 32.7 ns at ss_hot, 31.1 ns at ss_cold and
   18.1 ns at ff_cold, and 24.3 to 25.3 ns at the four crossed corners. bias_startup at the
   low-poly crossing finds ready at 1.608 V of the ramp. Four of the eight samples there
   still lie above the 1.59 V rising-trip row. The detector draws 94 uA at tt (mirror 58,
   comparator 29 and divider 7 uA, bias_ready deck with series probes, schematic).

   Still open: a threshold set by a ratio of like resistors. Attempts, each in a DC and
   transient deck of the detector alone:

   1. An NMOS pair at unequal current densities (one unit against eight, the wide side
      degenerated by RSP, both on a shared RSC) with a PMOS mirror as load, so the trip is
      Vgs + 2 (RSC / RSP) n Ut ln 8 scaled by the divider. At about 0.4 uA a side the trips
      at ss_hot moved by 39 mV between the two poly corners (against 110 mV). With a pair of
      W = 8 um, L = 2 um and a 16 x 8 um mirror, the rising trip spread by 7.6 mV sigma over
      8 mismatch samples at ss_cold, but the mirror output did not rise within 390 ns after
      the reference switched on at 1.62 V, against about 25 ns that ready_time leaves.
   2. The same pair at about 5 uA a side (W = 25 um, L = 0.5 um, lvt mirror of L = 0.5 um)
      and a divider four times lower in resistance: 38 to 44 mV between the poly corners,
      but the output still rose 41 ns (ff_cold) to 92 ns (ss_cold) after the reference.
   3. A PMOS pair with its own wells and poly loads, read by a second differential stage:
      the regular PMOS needed about 1.25 V of gate drive at the trip, above what the supply
      leaves at 1.5 V, and the lvt PMOS put ss_cold 240 mV above the other corners.
   4. The NMOS pair of attempt 2 with diode loads and a second stage: fast, but the loads
      left only about 10 mV between the two sides per 100 mV of supply, so the second
      stage's own offset moved the trips by up to 150 mV.

   A pair in weak inversion is as fast as its current density allows, and the density that
   keeps the trip independent of the poly corner leaves the output node too slow for
   ready_time. A reference that stays on while EN is low would meet ready_time, but it would
   draw current while the bias is off.

Supply detector slow after EN
   Cause: the detector mirror (MS8 into the wide diode MS9 and MS2, about 0.8 pF of gate)
   was charged by 20 uA, and the 14 ns filter on the divider let dv approach its final
   value, only a few per cent above the threshold at 1.62 V, over about 100 ns. bias_ready
   came 54 ns after EN at tt and 99 ns at ss_hot (bias_ready deck, schematic, commit
   6c5701a). Fix: MS8 three times wider (60 uA) with MS1 at W/L = 3/2 for the same current
   density, and a 6 x 6 um filter cap (about 4 ns). A start delay that follows the replica
   (an RC from rdb into an inverter whose threshold sits near VDD - abs(Vtp)) keeps ready
   low until vctrl has reached V_floor, because the faster detector alone would release
   the loop before the floor follower settles at ff_cold. RS1 moves to 94 um to centre the
   trips again. bias_ready now comes 18.4, 24.8, 33.5 and 33.1 ns after EN at ff_cold, tt,
   ss_hot and ss_cold (bias_ready deck), and the floor still settles first (bias_startup
   floor margin 0.7 ns at ff_cold, 9.9 ns at ss_cold and 10.9 ns at ss_hot). The hysteresis
   is 44 to 53 mV against 62 to 94 mV before. With 8 mismatch samples (bias_trip,
   schematic):

   ========  ==============  ==============  ========
   Corner    Rising (V)      Falling (V)     Row
   ========  ==============  ==============  ========
   tt        1.498 to 1.533  1.449 to 1.485  1.28
   ss_hot    1.501 to 1.539  1.456 to 1.494  1.34
   ss_cold   1.536 to 1.566  1.486 to 1.521  1.41
   ff_cold   1.491 to 1.522  1.438 to 1.474  1.22
   ========  ==============  ==============  ========

Ringing vbn in a one-latch deck
   Cause: a latch-offset deck biased a single preamplifier from a replica bias with almost
   no load on vbn, and vbn rang between 0.58 and 0.93 V with a period of about 1 ns, which
   gave up to 40 decisions that flipped back as the input rose. Fix: every deck that biases
   the capture array from rakto_bias loads vbn with the gates of the 19 tails of the line,
   as the circuit does. The 36-latch capture bench at ss_cold held vbn within 0.862 to
   0.868 V. Since the array has its own bias (see Capture array off its tuning on the
   extracted core), the capture and hit_skew benches no longer use rakto_bias.

Slow Q at ss_cold
   Cause: at 1.62 V and -40 C the StrongARM regenerated with a time constant of about 66 ps,
   so a latch with a small input held both outputs near 0.75 V for 800 ps and Q came 1220 ps
   after HIT. Low-threshold cross-coupled devices changed nothing (412 to 498 ps against 416
   to 503 ps at 3 mV of input in a regeneration deck). Fix: preamplifier gain raised from 1.6
   to 2.7 at tt (3.8 at ss_cold) with a 4 um tail and 16 um loads, and the StrongARM's tail,
   input pair and cross-coupled pairs doubled, which brings the time constant to about 30 ps
   and the capture bench to 590 ps at ss_cold and 557 ps at ss_hot. A larger output SR stage
   saved only 10 to 16 ps and was not kept. The latches that were slow then are
   those whose phase crosses 20 to 60 ps after HIT, because the preamplifier output reverses
   while the StrongARM regenerates and its input pair, still connected, pulls against the
   decision. Since then the preamplifiers have a bias of their own, the HIT tree is skewed
   for its rising edge and the latch pair is smaller, and the capture bench reads 489 ps at
   ss_cold (run H, see Late phase reverses a decision at ss_cold).

Wrong bits at ss, 1.98 V, -40 C
   Cause: the capture bench took its vctrl from the supply alone, 1.15 V at 1.98 V, while the
   loop locks near 0.90 V at this crossing (bias_loop), so the preamplifiers ran at a current
   that the circuit never sees and sampled more than 1 LSB early. Fix: the capture and
   hit_skew benches took vctrl_lock as a parameter, which this crossed corner set to 0.90 V;
   the bench then read 0 wrong bits and 348 ps from HIT to Q (signoff sim of
   signoff/crossed/crossed.toml, commit 682dd1f, schematic). With the array's own bias the
   preamplifier current no longer depends on vctrl, and the parameter is gone.

Model and trim
--------------

Static phase error beyond the trim range
   Cause: the fbbufs, PFD and charge pump settle with tap 16 early by 14 ps at tt (nominal),
   and by -80 to +30 ps over mismatch samples, against the ±30 ps of the plan. Trim below
   mid code reaches only about -58 ps, so ss_cold sample 1 of the model cannot be trimmed
   (single shot 0.460 LSB). Less pump and fbbuf mismatch (separate instances, longer
   mirror devices) or more trim range was needed; the range came later (see Static error
   beyond the trim range at ff_cold). With the pump reference and
   the balance runs (model bench, ss_cold, commit e02cc02) the static error reads -78.1 ps
   at sample 1 and +45.7 ps at sample 2, against -14.2 ps nominal and a trim range of -112
   to +99 ps there, so both samples trim (codes 6 and 23). The pump's own offset at the
   lock vctrl is only -3 to -11 ps over the corners (pfd_cp, nominal), so most of the spread
   lies in the feedback path, which was not split by block over mismatch.

Static error beyond the trim range at ff_cold
   Cause: the faster feedback buffer (R27) trims in 1.57 ps steps at ff_cold, so TRIM
   covered only -27 to +21 ps there, while the static error spreads by about 15 ps sigma
   over mismatch at every corner. In the clean-clone CI run of commit 56cfa35 (run F) the
   model's ff_cold sample 8 read +42.3 ps, beyond the range, and printed no DNL, INL or
   single shot (the other 31 runs did). The spread does not come from the buffers or the
   pump alone: a deck of two fbbufs at code 0 read 3.6 ps sigma of delay difference over 16
   mismatch seeds at ff_cold (3.9 ps with the mirror of commit 8b7c63b), and pfd_cp with
   mismatch read -7.6 to -12.6 ps of static offset over 6 seeds there (one-off decks, not
   kept). Fix: the REF-side buffer takes the complement of TRIM through five inverters in
   rakto_top, so each code moves the two buffers opposite ways and the trim spans twice the
   range of one buffer, about -50 to +45 ps at ff_cold and -110 to +95 ps at ss_cold, in
   steps of 3.1 to 6.4 ps (0.08 to 0.16 LSB). The model takes the shift of each code from
   both buffers (rakto.model.trim_shift).

Trim search read codes past the overlap
   Cause: with the wider trim of the complemented REF-side buffer, a code step moves the
   lock by up to 8.5 ps at ss_hot, so the binary search's second read (code 7, eight
   codes from its first) lay more than one LSB past the lock. There the last phase
   overlaps the next REF edge and the wrap width no longer follows the code. In the
   clean-clone CI run of commit 059d149 (run G) the model's trim search stopped with a
   reversal at ss_hot samples 3, 7 and 8 and ss_cold sample 7 (for example 0.507 LSB at
   code 7 and 0.297 LSB at code 11), although the static error lay within the range at
   each (-5.8 to -22.0 ps). Fix: rakto.trim walks one code at a time from code 15 toward
   1 LSB and reads one code past the crossing, so every code it reads lies within about a
   code of the lock, and a reversal beside the chosen code still fails the search.

Model's closed loop crept without settling
   Cause: with about 40 uA of pump current the loop removed only about 0.035 of its error a
   cycle, and trapezoidal integration at 40 ps left a band in which it rested anywhere, so
   40 free cycles often ended still drifting (7 of the 32 model runs of the last CI run
   printed no figure). Fix: the model takes the static error from two balance runs instead.
   The pump drives the line's own vctrl, held 5 mV either side of the one-period vctrl
   through 300 ohm, and the span at which the net charge per cycle is zero is the lock point.
   rakto_ctrl stays in those runs as the load on the REF-side buffer: without it the
   balance read -17.0 ps at ss_cold against -0.64 ps in the closed loop, and with it -3.4 ps
   (model bench, schematic blocks with the extracted core, commit 4b3ded7 and the pump of
   commit ff78bd8). The remaining 2.8 ps is not explained. The balance runs also give the
   loop gain per cycle, 0.083 at ss_cold. ``make convergence`` closes the loop from 15 mV
   either side of the balance point and prints both lock points.

Latch offsets three to four times the budget
   Cause: the preamplifier gain is only about 1.7 (0.35 um res_high_po loads, a small tail on
   vbn), so the StrongARM's own offset comes through. The model measures 17 to 25 mV sigma
   against the 6 mV budget, with one sample past 90 mV at ff_cold, beyond the range of the
   model's offset measurement, so that sample gives no figure. Fix: the preamplifier gain and
   StrongARM above (see Slow Q at ss_cold), with the preamplifier pair narrowed and lengthened
   to 1.6/0.375 um so its gate area, and the charge it takes from a phase node (2.91 and
   3.05 fF rising and falling at tt, against 2.97 and 2.99 fF before), stays the same. A
   one-latch deck reads 12 mV sigma over 8 samples at tt and at ff_cold, all within +-20 mV.
   A gain of 4.7 to 6 gave 10.5 to 11.8 mV, and two or three times the StrongARM area changed
   nothing at a gain of 3, so the preamplifier pair (about 9 mV sigma in the array) is now the
   limit. The 6 mV budget needs more gate area on the phase nodes, which the line would pay
   for in current.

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
   Cause: the model took the feedback-path offset from an open-loop deck that drives the
   fbbufs from piecewise-linear taps, while the closed loop settles where it does for
   reasons that deck leaves out. Three attempts:

   1. A closed-loop run of rakto_top with its reset driven by the deck, rakto_ctrl as the
      load on ref_clk and tap5_clk, and vctrl held until the PFD has armed. At ss_cold it
      settled at -14.9 ps from a held vctrl and at -5.4 ps from EN rising, while the whole
      circuit of run B settled at +12.4 ps, so the lock point depends on how the loop
      started by up to about 27 ps. The pump bias icp, which drives about 1.1 pF of mirror
      gates from about 15 uA, still slews 100 ns after EN.
   2. Trim plates tied when cleared (see Floating trim plates) and the delay of every trim
      code measured from its own operating point: the old trim table's 1.0 ps step at code
      0 to 1 and 7.1 ps at 15 to 16 were artefacts of changing the code during the run. The
      tdc run at tt then read a window error of -9.25 ps against the model's -9.84 ps and a
      wrap bin of 1.086 LSB against the model's 1.111 (working tree of the model changes,
      schematic core).
   3. A settling rule for a loop that creeps or sits in a limit cycle: the mean of the last
      16 cycles when the error drifts by less than 0.2 ps a cycle, otherwise a first-order
      fit over pairs of cycles, refused beyond a ratio of 0.985 a cycle or a reach of 30 ps.
      At ss_cold the nominal loop still crept by 0.7 ps a cycle after 24 cycles, so the
      loop now runs 40 free cycles.

   Still open: the loop itself has no unique lock point (see Two lock points at ss_cold and
   Limit cycle at lock), so the model can only be as close as the loop is repeatable.

Model runs without a figure
   Cause: in run A 11 of the 32 model runs printed no DNL, INL or single shot. Three
   attempts:

   1. The latch offset is found by a search over +-254 mV, one HIT event a step, instead of
      a fixed ladder of +-90 mV, which removes the runs whose offset lay beyond the ladder.
      The wrap bin that moved against the trim at ss_hot samples 3 and 4 and ss_cold sample 3
      came from the old trim table, whose steps were read on the first edge after a code
      change.
   2. A rule for a latch whose decision flips back: the first reading only clears the
      operating point and is discarded, and the offset is the middle between the highest
      level read 0 and the lowest read 1, which may overlap by up to 16 mV (about 2 ps),
      because the latch remembers its last decision. A larger overlap fails the run.
   3. A wider trim: 5.3 to 7.7 ps a step, covering about -92 to +81 ps at tt and -115 to
      +105 ps at ss_cold. Over mismatch the static error spreads by about 33 ps sigma at tt
      and 41 ps at ss_cold, so 3 sigma is still not covered.

   In run C 25 of the 32 runs print figures (DNL 0.17 to 0.32 LSB, INL 0.14 to 0.30, single
   shot 0.30 to 0.34), and 7 print none: the model's closed loop creeps without settling at
   tt samples 1, 4 and 6 and ss_cold sample 5, settles beyond the reach of the fit at ss_hot
   sample 3, and the wrap bin moves against the trim at ss_hot and ss_cold sample 2. Still
   open, with the loop's limit cycle and the spread of the static error.

Capture array off its tuning on the extracted core
   Cause: each preamplifier tail was a W = 4 um copy on vbn of the cell tail, and its loads
   are 16 um res_high_po, so the load drop followed the line's current and the poly corner.
   When the replica's loads grew from 4.5 to 5.5 um for the extracted core, the latch inputs
   fell low enough at the slow corners that the capture bench read 8 wrong bits at ss_hot and
   992 and 1053 ps from HIT to Q at ss_hot and ss_cold (run C). Fix: the preamplifier tails
   take their own bias from rakto_capbias, an amplifier that holds a replica preamplifier
   (two loads in parallel, a pair device and a tail copy) at a drop of 13 % of VDD set by a
   divider of like resistors. The array no longer loads vbn, and its port takes EN in place
   of vbn. The capture bench prints the latch input common mode.

Target drop of the capture bias
   The drop trades preamplifier gain against the latch input common mode, and the two slow
   corners pull in opposite directions. Capture bench, schematic, HIT to Q:

   ============================  ========  =========  =========  ===========
   Target                        ss_hot    ss_cold    tt         current, tt
   ============================  ========  =========  =========  ===========
   17 % of VDD                   528 ps                          2.43 mA
   13 % of VDD                   476 ps    513 ps     322 ps     2.14 mA
   11 % of VDD                             535 ps     1 bit off  2.00 mA
   0.3 of a PMOS Vsg             531 ps    525 ps
   ============================  ========  =========  =========  ===========

   The measured drop is about a third above the target (0.305 V at tt for 0.234 V), because
   the average of the latch inputs also carries the StrongARM kickback. At tt the array
   draws 1.37 mA with HIT idle (the 36 preamplifiers and rakto_capbias) and 2.14 mA with
   HIT at 200 MHz, where the HIT tree and the latch nodes take the rest.

   The rows above are from the latch of commit 8b7c63b. With the tree, output latch and
   2.5 um latch pair of the next entry, the target is 10 % of VDD (see Capture array over
   its current share). At 11 % the bench read 301, 431 and 609 ps at tt, ss_hot and
   ss_cold, with 0 wrong bits (copies of the capture bench at commit aa4fbc2).

Late phase reverses a decision at ss_cold
   Cause: the latches that set the HIT to Q figure are those whose phase crosses just after
   the effective sampling instant, so the figure moves by tens of ps with any change of the
   latch (M1 at 3, 4 and 6 um gave 708, 513 and 590 ps at ss_cold, M4 and M5 at 3 um
   539 and 574 ps, M6 and M7 at 3 um 630 ps, a target drop of 15 % of VDD 566 ps, output
   precharge M8 and M9 at 0.42 um 522 ps, input pair M2 and M3 at 2 um 516 ps). Tried: PMOS
   hold switches between the preamplifier outputs and the latch pair, opened by the latch
   clock (23 wrong bits at ss_hot, 947 ps, because the latch then samples the preamplifier
   output about 2 LSB early), and the same switches opened one gate delay later (6 wrong
   bits and 609 ps at ss_cold). Neither was kept.

   Copies of the capture bench at ss_cold (commit 8b7c63b, and the same with the tree and
   output latch below) that save the nodes of the slow latches show why the input
   reverses. When the clock rises, the StrongARM input pair pulls both preamplifier
   outputs down through its gate capacitance, and the 15 kohm loads take more than 100 ps
   to recover.
   The device with the higher gate is pulled harder, so the 0.35 V difference at the clock
   edge fell to -0.03 V within 70 ps, and the late phase then decided the latch. Every
   other latch resolves 250 to 270 ps after its clock. Of that, the StrongARM takes about
   80 ps, the isolation inverter 55 ps, the set device 32 ps and the q driver 87 ps, and
   the HIT tree adds 204 ps ahead of it.

   Fix, in three parts:

   * The HIT tree is skewed for the rising edge. The root PMOS is 14 um (was 40) and the
     branch NMOS 2 um (was 6), which lightens the HIT pin and lowers the root threshold.
     The tree takes 150 ps at ss_cold (was 204).
   * The set, reset and q driver devices M16, M17 and M18 grow by half (1.5, 2.25 and
     3 um), which saves 13 ps.
   * The StrongARM input pair shrinks from 4 to 2.5 um, so it kicks the preamplifier
     outputs less. Its larger offset is divided by the preamplifier gain. The model's
     latch offsets were not taken again for this change.

   Capture bench, schematic, commit aa4fbc2:

   ==============================  ======  =======  ========  =======  ==============
   Figure                          tt      ss_hot   ss_cold   ff_cold  ss_hot_rc_low
   ==============================  ======  =======  ========  =======  ==============
   HIT to Q (ps)                   290.5   473.6    476.3     187.5    385.8
   wrong bits                      0       0        0         0        0
   latch input common mode (V)     1.506   1.360    1.369     1.638    1.354
   array current (mA)              2.033   1.693    1.668     2.536    2.055
   ==============================  ======  =======  ========  =======  ==============

   hit_skew reads at most 0.13 ps over 8 samples at the four corners, and capture_start
   at most 28.5 ns (commit aa4fbc2, hit_skew at 0a9b4b3). The ss_cold figure still depends
   on where the bench's events fall against the latch's sampling instant. Moving every
   HIT event by -0.5, -0.25, +0.25 and +0.5 LSB in copies of the bench at 0a9b4b3 gave
   435, 421, 496 and 436 ps at ss_cold. In the runs whose nodes were saved, the latch that
   sets the figure is the one whose phase crosses within the first 80 ps of its
   integration. Nothing in the latch bounds that case, because an event that lands
   exactly on a crossing makes the latch metastable.

Capture array over its current share
   With the 13 % target the capture bench read 2.03 mA at tt with HIT at 200 MHz (commit
   aa4fbc2), where the array's share of the 13 mA macro is about 1.6 mA. A copy of the
   bench at tt with the supplies of the tree, the bias and two latches split out (design
   of commit 0a9b4b3)
   read 248 uA in the HIT tree, 75 uA in rakto_capbias, 50.7 uA in a clocked latch, of
   which its preamplifier draws 35.7 uA, and 35.7 uA in a dummy latch. The 36
   preamplifiers draw 1.29 mA, and their current is the target drop over the load.
   Fix so far: the capbias amplifier runs at 10 uA (55 uA less at tt), and the target drop
   is 10 % of VDD in place of 13 %, which keeps the load and so the time constant of the
   preamplifier outputs. Capture bench, schematic, commit c9047fc
   (RT1 20 um, RT2 180 um):

   ==============================  ======  =======  ========  =======  ==============
   Figure                          tt      ss_hot   ss_cold   ff_cold  ss_hot_rc_low
   ==============================  ======  =======  ========  =======  ==============
   HIT to Q (ps)                   309.3   462.6    489.2     187.2    396.7
   wrong bits                      0       0        0         0        0
   latch input common mode (V)     1.545   1.404    1.416     1.661    1.400
   array current (mA)              1.866   1.521    1.478     2.423    1.825
   ==============================  ======  =======  ========  =======  ==============

   The tdc bench at tt (commit 0d0a309, trim code 18) reads 1.708 mA for the array in a
   total of 14.72 mA, a wrap bin of 0.937 LSB and 32 codes with no reversal. With the 10 %
   target, capture_start reads at most 26.0 ns (ss_cold) and hit_skew at most 0.13 ps
   over 8 samples at the four corners. Moving every HIT event by -0.5, -0.25, +0.25 and
   +0.5 LSB read 409, 496, 424 and 408 ps at ss_cold, so about 10 ps of margin is left at
   that corner, and less than that near the metastable point. Attempts, in copies of the
   capture bench with the tree, output latch and 2.5 um pair of commit 0a9b4b3 and the
   13 % target:

   =======================================  ======  ===========  ==========
   Attempt                                  mA, tt  ps, ss_cold  wrong bits
   =======================================  ======  ===========  ==========
   none (commit 0a9b4b3)                    2.088   459          0
   loads 18 um, capbias amplifier at 10 uA          663          0
   loads 19 um                                      629          0
   loads 21 um                              1.795   519          0
   loads 20 um, latch pair 1.5 um                   599          0
   latch pair 1.5 um                                475          4
   replica with one load and half its tail  2.182                0 at tt
   =======================================  ======  ===========  ==========

   A longer load raises the time constant of the preamplifier outputs, so they recover
   more slowly from the kickback. With 19 um loads the four event shifts of the entry
   above read 424, 476, 471 and 424 ps, so the 629 ps unshifted is a bench event that
   lands near that latch's metastable point. Capacitance against the kickback did not
   help. A 1.5 or 2.5 um MIM capacitor between the preamplifier outputs (21 um loads) gave
   16 and 30 wrong bits, because the latch then samples too early. Neutralizing
   capacitors from each preamplifier output to the opposite latch node (19 um loads)
   gave 621 ps with 1 x 1 um MIM and 766 ps with 1.5 um NMOS gates. Still open: 1.708 mA
   in the tdc bench against about 1.6 mA. A preamplifier with less current needs a latch
   input that is not loaded by the kickback, for example a source follower or a
   double-tail latch.

Limit cycle at lock
   Cause: not found. Near zero error the closed loop sits in a periodic pattern: 6 cycles
   of +-0.01 LSB at tt and 5 cycles of +-0.02 LSB at ff_cold on the schematic core (run A),
   and 9 cycles of a sawtooth from +0.12 to +0.22 LSB at tt on the extracted core (tdc run
   at commit 1782afe), where vctrl falls by about 0.2 mV a cycle for six cycles and then
   rises by 0.6 mV in two. On the extracted core the 8-cycle lock window of cycles 200 to
   208 then reads a drift of 0.012 LSB a cycle, over the 0.01 of the lock rule, although the
   next windows read -0.0003 and -0.0017. The open-loop pfd_cp bench shows no dead zone at
   any corner, so the pump's charge near zero error depends on a state of the running loop
   that the bench does not reproduce. This is the part of R13 still open.

Model stopped at fast transistors, 1.62 V, 105 C
   Cause: the first two line runs took their vctrl from a guess of each process alone (1.08
   and 1.16 V at ff). At 1.62 V and 105 C the lock lies near 0.93 V, the run at 1.16 V gave no
   tap 16 crossing in its window, and the secant step had no span to work from. In
   signoff/rakto_fast_hot.toml on commit 8576d31 all eight samples at this corner failed in
   the line runs. Fix: the guess is taken below VDD (0.86 V at ff, 0.94 V at tt and 1.13 V at
   ss), which gives the same first runs as before at the four locked corners.

Trim search stopped on a folded wrap bin at ff, 1.98 V, 105 C
   Cause: the static error at mid code reached +43.4 and +34.4 ps in samples 1 and 7, so
   codes 15 and 16 lay past the lock. There the last phase crosses after the next REF edge,
   the bubble rule reads the overlap as code 31, and the wrap bin shrinks as the code rises
   toward the lock (0.380 then 0.182 LSB, and 0.064 then 0.042 LSB), which the walk took for
   a reversed trim (signoff/rakto_fast_hot.toml on commit 8576d31). Fix: the search walks
   first on the span's wrap, 32 LSB less 31 times the mean width of codes 2 to 27, which
   follows the span through the fold, and then on the wrap bin from the code it reaches.
   The span's wrap differs from the wrap bin by the INL of the inner bins (0.1 to 0.2 LSB
   in the model at ff_cold), so the second walk still sets the code.

Static phase error drifted with temperature at ff, 1.98 V
   Cause: the static error at mid code read +34.7 ps at ff, 1.98 V, 105 C against +4.2 ps at
   ff_cold (model, nominal sample). The model's balance deck at both corners, rerun with one
   change each (one-off runs, not kept), put the drift in the source-side switches of the
   charge pump:

   ==================================  ===============  =========
   Change                              ff, 1.98 V,      ff_cold
                                       105 C (ps)       (ps)
   ==================================  ===============  =========
   none (source switches W = 15 um)    +34.2            +3.8
   source switches W = 7.5 um          +15.3            +7.0
   source switches W = 30 um           +19.0            -8.3
   sink switches W = 5 um              +32.0            +4.4
   sink of 18 units                    +29.6            +0.9
   dump capacitor of four times        +22.1            +2.1
   rakto_ctrl off ref_clk              +33.1
   ==================================  ===============  =========

   A pulse deck of the pump alone at vctrl 1.36 V read 8.2 fC for a 110 ps sink pulse at
   105 C against 12.9 fC at ff_cold, where the sink currents are 89 and 117 uA, while the
   source pulses gave 13.1 and 13.9 fC. The mechanism inside the switch was not isolated
   further. Fix: MPDON and MPDOFF at W = 7.5 um. pfd_cp then meets every row at the four
   corners and at ff, 105 C at both supplies, with a static offset at the lock level of
   -9.4 to +5.6 ps, and charge errors of zero at the usable top of ff, 1.62 V, 105 C, where
   the 15 um switches had been chosen (pfd_cp in copies of commit c9f0a41). The model's
   static error at mid code (nominal) moved to +1.8, -8.5, -18.5, +7.7, +15.8 and +8.9 ps at
   tt, ss_hot, ss_cold, ff_cold and ff, 105 C at 1.98 and 1.62 V.

Balance operating point failed at ss_cold sample 1
   Cause: with the narrower pump switches, the second balance run of this sample found no
   operating point (gmin and source stepping failed, trouble at the supply detector node
   fa) after the first had converged, so the model printed no figure and the rows dnl, inl
   and single_shot failed in the clean-clone CI run of commit cd65c98. The deck reruns alone
   with the same failure under signoff's start-up file. Fix: the balance deck shunts every
   node with 1 Tohm (at most 2 pA). The first level's charge moved by 0.001 fC, and all eight
   samples at ss_cold and the nominal run at tt then print figures (model bench).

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
   lock in a window 120 to 128 cycles after its release (200 to 208 since; see Restart lock
   judged inside the loop's slow tail). A run took 16.7 and 16.9 CPU minutes at ss_hot and
   ss_cold in the CI run of commit c240666.

Drawn tap wiring five times the estimate
   Cause: each tap of the drawn core spans one 18.5 um bus, four resistor heads, metal3
   jumpers and risers across a tail row 9 to 11 um tall, so it extracts 23 to 26 fF against
   the 5 fF of the schematic estimate, 4.3 fF of it between p and n of the same tap. The
   first draft at a 22 um pitch read 81 ps of tau(V_floor) at tt; compacting it to an
   18.5 um pitch with p and n apart and the jumpers on metal3 brought that to 58.6 ps (line
   bench in a trial tree, committed cell). With the resized cell the extracted core reads
   69.2 to 69.4 ps at the slow corners (limit 66) and draws about 16 mA at tt.

   A diagnostic extraction with the tap vias cut, so that each wire piece is a net of its
   own, split the 25 fF of tap p: metal2 bus 5.0 fF, four resistor heads with risers 4.9,
   input-pair drain risers 3.8, metal3 jumpers 3.5, load drain strips 2.9 (2.6 of it to
   VPWR), input gate risers 2.5, straps and tracks about 3, and the fbbuf replica gate 0.7.
   Magic charges about 40 aF/um of fringe on every wire edge whatever its layer, so only a
   shorter wire helps; moving a bus up or shielding it does not. Fixes, in order:
   input tracks lowered next to the pair (gate risers 8.7 to 1.8 um), load drains dropped
   on metal3 to the output track, tap routes 0, 5 and 16 taken from the next slice's input
   bus: 25.2 to 22.3 fF. A VSS shield between the p and n buses cut their coupling from
   4.17 to 3.62 fF but added 1.15 fF to VSS, so it was removed. Reordering the heads to part
   p from n breaks the common-centroid phase pairs. Loads widened from 9 to 11 um (replica
   5.5 um) bring tau(V_floor) to 60.2 ps at ss_hot and 59.2 ps at ss_cold (core_tau_floor,
   signoff run of signoff/rakto_core.toml at commit 1782afe). Every bench of
   signoff/rakto.toml now simulates this extraction.

Supply current over its limit on the extracted core
   Cause: at lock the cell current is about the tap capacitance times the swing over the
   cell delay, and 22 to 23 fF of drawn wiring on about 57 fF of devices needs about 45 %
   more current than the schematic estimate. Attempts: the wiring cut above (core and bias
   on the line bench at tt 15.42 mA), loads W = 11 um (15.28 mA), an input pair of W = 6 um
   (15.04 mA, but tau at the floor rose from 41.1 to 43.0 ps at tt, not kept). The whole
   circuit draws about 17.0 mA at tt in a tdc run at commit 1782afe (limit 14).

   A second round cut what sets no delay, then the load that the interpolator puts on the
   taps (line bench at tt, extracted, core and bias supplies, 15.15 mA at commit a699fb9):

   ================================================  ================  ======================
   Change                                            Core and bias mA  Run
   ================================================  ================  ======================
   cell 18 unpowered, quarter replica, x3 output     13.87             tree of 91cc9d1
   odd phase weighted, 6.6 and 10 um resistors       14.22             826e8a9
   loads of 14 um, replica 3.5 um                    14.20             one-off deck
   resistors at 1.5 times their length               14.84             one-off deck
   resistors at 0.7 times                            13.71             one-off deck
   resistors at 0.6 times                            13.49             one-off deck
   resistors at 0.5 times                            13.24             one-off deck
   3.3 and 5 um resistors, follower at 150 uA        13.17             5ab6325
   amplifier output back at x6                       13.30             d6bc110
   2 and 3 um resistors                              12.61             e3dcea0
   ================================================  ================  ======================

   The first row also held the follower at 70 uA. The one-off decks are the line deck of
   commit 826e8a9 with the device sizes edited in its extracted netlist. The follower went
   back to its old size, because at 70 uA it held V_floor at 0.225 V instead of 0.241 V at tt
   and at 0.182 V instead of 0.203 V at ss_hot. Wider loads gain nothing, because the load
   gate grows with the load's gain. The resistor bodies load the taps, so shorter resistors
   draw less current. With the amplifier output back at x6 (commit
   d6bc110) the line bench reads 13.30 mA at tt: the 19 powered cells draw 12.64 mA (665 uA
   a tail) and the bias 0.66 mA, of which the replica takes 169 uA, the follower 173 uA and
   the amplifier 237 uA. The tdc run at tt (commit 5ab6325, amplifier output at x3) reads
   16.20 mA for the whole circuit against 18.55 mA in run D. With 2 and 3 um resistors
   (commit e3dcea0) the line bench reads 12.61 mA at tt: 11.96 mA in the cells (629 uA a
   tail) and 0.65 mA in the bias, the replica down to 161 uA, and the tdc run at tt reads
   15.18 mA for the whole circuit (trim code 15, wrap bin 0.923 LSB, lock in 80 cycles).
   At that point 10.3 mA for core and bias at tt needed about 10 % less tap capacitance.

   A third round narrowed the slice and then the cell itself. The 18.5 um pitch was set by
   the resistor row (eight 1.41 um resistors) and by the NMOS row, where the two fbbuf
   replica gates stood beside the tail. Two one-off decks on the line deck of commit 8b7c63b
   (12.67 mA, 629 uA a tail) sized the levers first. Moving the 4.28 fF between p and n of
   each tap to VSS, which removes its doubling by the differential swing, read 11.59 mA, so
   coupling between the two sides of a tap costs about twice its value. Swapping the
   resistors for 0.69 um ones of nearly the same resistance (0.5 and 1.0 um long) read
   12.27 mA, because their bodies and heads are a quarter of the area. The drawn changes:

   ================================================  ================  ======================
   Change                                            Core and bias mA  Run
   ================================================  ================  ======================
   none (18.5 um slice)                              12.67             8b7c63b
   15.2 um slice, 0.69 um resistors, heads grouped   11.22             dbe2a27
   input pair and replica device on nfet_01v8_lvt    10.61             7ae3df1
   lvt input pair of 6 um, replica device 1.5 um     10.31             one-off deck
   output jumpers between their own side's risers    10.55             2d9d934
   ================================================  ================  ======================

   The 6 um pair is the line deck of commit 7ae3df1 with the pair and the replica device
   edited, and it was not kept (see Delay headroom at ss_hot on the extracted core). In the
   last row each output jumper runs down between the drain risers of its own side instead of
   over the other side's, the loads stand n n p p so that each gate track still reaches its
   jumper, and the input jumpers swap places so that the in_p jumper no longer crosses the
   inn track. The lvt input pair reaches the same delay with a lower tail current, because at
   the same gate area it steers the tail at a lower overdrive.

   The extraction of the 15.2 um slice (commit 2d9d934) puts 20.5 fF of wiring on each side
   of taps 1 to 15 on average (20.2 to 20.9 fF, 3.4 fF of it between p and n), against
   22.4 fF (21.9 to 23.0 fF, 4.2 fF between p and n) at 18.5 um (commit 8b7c63b). Taps 0, 5
   and 16, which also carry the metal3 routes to the top edge, read 22.8 and 23.4 fF (p and n)
   against 25.3 and 23.9 fF. Grouping the p and n heads alone cut 0.5 fF of the coupling, and
   the jumper moves another 0.2 fF. At commit 2d9d934 the line bench reads 10.55 mA at tt
   (520 uA a tail, 9.88 mA in the 19 powered cells and 0.67 mA in the bias), 12.04 mA at
   ss_hot, 11.65 mA at ss_cold and 9.73 mA at ff_cold. In the clean-clone CI run of commit
   b647114 (run H) the tdc bench reads 12.81 mA for the whole circuit at tt, 8.95 mA of it in
   the cells and 0.66 mA in the bias, within the 14 mA limit and the 13 mA target.

Delay headroom at ss_hot on the extracted core
   Cause: the heavier taps need more current at low vctrl, so the replica's tail and pair
   leave regulation earlier. bias_headroom fell from 0.261 to 0.100 at ss_hot (bias_loop,
   regulated edge at 0.411 V with 70.3 ps of cell delay). Attempts in a working tree: loads 14
   and tail 56 um (0.163); loads 14, pair 12, tail 56 um (0.219, with 16.79 mA of core current
   at tt); loads 14, pair 12, tail 72 um (0.230). None was kept, because each adds current to
   a row that is already 3 mA over. The limit is the loop gain, not vbn: as vctrl falls, the
   low level of the replica (equal to vctrl) leaves its input device and tail too little
   drain voltage, and their output resistance sets the 20 dB edge. An lvt tail in the cells
   and the replica (one-off deck on the extraction of the tree of 91cc9d1, ss_hot) moved the
   edge up from 0.418 to 0.437 V (0.075 against 0.099), so it was not kept. With the lighter
   taps of commit 5ab6325 the row reads 0.121 at ss_hot and 0.238 at ss_cold, and with the
   2 and 3 um resistors of commit e3dcea0 0.144 at ss_hot and 0.258 at ss_cold (bias_loop,
   extracted). The attempts on the 15.2 um slice (bias_loop at ss_hot, extracted):

   ================================================  ========  ==========  ================
   Change                                            Headroom  Edge (V)    Run
   ================================================  ========  ==========  ================
   15.2 um slice, 0.69 um resistors                  0.202     0.413       dbe2a27
   cell tails of 48 um, replica tail 12 um           0.213     0.402       one-off deck
   input pair and replica device on nfet_01v8_lvt    0.273     0.390       one-off deck
   the same, drawn                                   0.273     0.389       7ae3df1
   lvt input pair of 6 um, replica device 1.5 um     0.216     0.450       one-off deck
   ================================================  ========  ==========  ================

   The one-off decks are the bias_loop deck of commit dbe2a27, and of commit 7ae3df1 for the
   6 um pair, with the devices edited in the extracted netlist and in rakto_bias. The 6 um pair
   saves 3 % of the current but gives the headroom back, so the pair stays at 8 um. Fix: the lvt input pair, in the cells and as the
   replica's input device. Its lower threshold leaves the tail more drain voltage when the low
   level (vctrl) is low, and it also makes the cell faster at a given vctrl, so the lock moves
   up from 0.629 to 0.655 V at ss_hot. bias_loop at commit 7ae3df1 reads 0.488 at tt, 0.273 at
   ss_hot, 0.379 at ss_cold and 0.626 at ff_cold, with a phase margin of at least
   69.0 degrees (ss_hot), and 0.280 at the crossed corner of slow transistors, 1.62 V, 105 C
   and low poly resistance (0.161 in runs/crossed.md). With the jumpers moved (commit
   2d9d934) it reads 0.492, 0.275, 0.381 and 0.628, with a phase margin of at least 69.1
   degrees, and 0.285 at the crossed corner.

Loop reset released after the tdc schedule at the slow corners
   Cause: the supply detector's own mirror (MS8 into the wide diode MS9 and the comparator
   device MS2, about 0.8 pF of gate) is charged by 20 uA after EN, so bias_ready, and with
   it the release of lf_rst, came 24 ns later at tt (64.7 ns) and at 102.5 and 110.1 ns at
   ss_cold and ss_hot, past the 75 ns that the tdc schedule accepted (CI run of commit
   db42566). The ss runs printed no figure. Fix: the schedule plans the release at 85 ns and
   accepts one from 5 to 135 ns, which adds about 60 ns to every tdc run. Since then the
   supply detector starts faster (bias_ready 18 to 34 ns after EN, bias_ready deck), and the
   tdc and restart decks no longer guess the release: each stops at the release, sets the
   start of the HIT burst and sweep, or of the EN pulse, from the release time with ngspice's
   alter, and resumes. The tdc bench prints release_ns, the time from EN to the release,
   held to 40 ns by the project row loop_release.

Restart lock judged inside the loop's slow tail
   Cause: at ss_hot the loop, released during the supply ramp, still drifted by 0.033 LSB a
   cycle 120 to 128 cycles after its release, so no lock point after the ramp was printed.
   The supply detector of commit b817251 releases the loop at 1.599 V, 7 ns before the ramp
   ends, and the loop still drifted by 0.021 LSB a cycle in that window, because the loop
   approaches its lock with a time constant of about 30 cycles at ss_hot. Fix: the restart
   windows lie 200 to 208 cycles after each release, the same window and lock budget as the
   tdc bench. At ss_hot the two lock points then agree within 0.038 LSB (restart on the tree
   of commit 9bc6f52 without its trim plate change), and within 0.0016 LSB at commit 9bc6f52
   (ramp lock 151 cycles, relock 104). A run takes 20 to 21 CPU
   minutes against the 20 of the plan.

Two lock points at ss_cold
   Cause: not found. With the 200-cycle window the ss_cold loop locks at +0.016 LSB after the
   ramp and +0.235 LSB after the EN pulse (restart on the tree of commit 9bc6f52 without its
   trim plate change), and at -0.560 and +0.201 LSB at commit 9bc6f52, each flat for more than 100
   cycles. A copy of that run which saves the pump nodes shows REF and feedback 29.4 ps apart
   at the PFD after the ramp, with up and dn pulses of 178 and 216 ps, and 2.8 ps apart after
   the pulse, with 189 and 191 ps, while vctrl (0.542 and 0.552 V), the dump node, the pump
   sources, vfloor, vbn and icp differ by 10 mV or less. The open-loop pfd_cp bench finds no
   dead zone at this corner (gain ratio 1.01 to 1.09), so the pump's charge for a given pair
   of pulse widths must depend on a state that this run did not save. The cause was the
   integration (see Lock point moved with the time step): on the settled decks the two lock
   points agree within 0.0067 LSB at ss_hot and ss_cold (restart bench, run H).

Floating trim plates
   Cause: a trim capacitor whose bit is clear had its bottom plate floating, so its charge,
   and the delay of the feedback buffer, depended on the history of the node (see Trim step
   read on the first edge after a code change). Fix: a minimum PMOS ties each bottom plate to
   VDD while its bit is clear.

Loop reset released after the tdc schedule at ss_hot
   Cause: the 10 ns filter on the supply divider and the slower bias start-up moved the
   release of lf_rst at ss_hot to 61.4 ns, past the 50 ns that the tdc schedule accepted,
   so the whole ss_hot run (29.9 CPU minutes) printed no figure. Fix: the schedule accepts a
   release up to 75 ns after time zero (28 cycles after the planned 40 ns), which adds 25 ns
   of simulation; the windows and the sweep still count from the actual release.
