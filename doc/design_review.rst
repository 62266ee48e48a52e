Design review
=============

The plan of RAKTO was reviewed before any circuit existed, by reviewers who had no part in it
and read only the specification, the locked limits and the plan. Each finding below has a
failing case, a severity, the fix as it is built now, and the test or run that covers it. A
second reading of the plan added cases C1 to C4. "Not built yet" means the part that would
carry the fix does not exist, and the case stands on signoff/pending. Run C is ``.ci/run`` on
a clean clone of commit db42566, run D the tdc bench at each corner on commit 4e52bdc, run E
``.ci/run`` on a clean clone of commit 1717655, and runs F, G, H and J ``.ci/run`` on clean
clones of commits 56cfa35, 059d149, b647114 and 81fcb94.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R1
     - The wrap bin taken from phase 31 to the bare tap 0 reads 0.46 to 0.74 LSB with perfect
       trim, because every phase node lags its taps by R/2 C.
     - critical
     - rakto.measure takes every bin, the wrap bin included, between differential zero
       crossings of the phase nodes at the latch inputs. Tap nodes are never used.
       Each phase node drives a preamplifier pair ahead of its latch (1.6/0.375 um, W*L =
       0.6 um2, about 3 fF of charge per edge whatever HIT does). The preamplifier gain is
       2.7 at tt and the StrongARM twice its first size, so a one-latch deck reads 12 mV
       sigma of latch offset over 8 samples at tt and ff_cold, against 32 to 38 mV before and
       the 6 mV of the plan. The preamplifier pair is now the limit (see the design notes).
     - tests/test_measure.py (phases lagging their taps by 20 ps give a wrap of 1.00 LSB);
       row wrap_bin from the tdc bench.
   * - R2
     - With tau = 66 ps at vctrl = 0 the loop locks below the floor or needs over 200 cycles.
     - critical
     - The line is sized so that tau(V_floor = 0.25 V) stays under 66 ps with full load on the
       extracted core (loads W = 11 um; 60.2 ps at ss_hot, 59.2 ps at ss_cold), and lf_rst
       clamps vctrl to vfloor from rakto_bias.
     - line bench (tau_floor_ps, project row line_tau_floor); rows lock_cycles and
       lock_vctrl_low.
   * - R3
     - A range top of VDD - 0.30 V lies beyond the load cut-off, so bias_loop measured a loop
       with no current there.
     - critical
     - The usable top is VDD - abs(Vtp) - 0.15 V with abs(Vtp) of the load PMOS found at each
       corner by a constant-current run. bias_loop runs at V_floor, at the lock vctrl and at
       the usable top.
     - line bench (lock_margin_v, project row line_lock_margin); row bias_stability.
   * - R4
     - Power-up with EN high released lf_rst on a timer at low supply, and the loop locked to
       two periods.
     - critical
     - rakto_bias gives bias_ready, and rakto_ctrl holds lf_rst at once while EN or
       bias_ready is low and releases it through four REF flops.
     - logic bench and reset test in Icarus (rows logic_bench and logic_reset); restart
       bench at ss_hot and ss_cold (rows restart_periods and restart_relock).
   * - R5
     - A 64-cycle counter at 800 MHz misses setup at the slow corner.
     - major
     - rakto_ctrl has no counter, only a four-flop shift chain and a detector flop.
     - Row flow_setup, pending until the flow is built.
   * - R6
     - An encoder registered on the HIT falling edge has too little time at 1 ns HIT pulses.
     - major
     - Not built yet. rakto_hitbuf already provides hit_late for the encoder register.
     - Pending with rakto_encode.
   * - R7
     - The tdc schedule overlapped its windows, ran over time, and counted the 31 to 0 wrap as
       a reversal.
     - major
     - Windows at cycles 200 to 208 and a 16-cycle current window in a HIT burst that starts
       after the crossing window, the sweep from cycle 232 or later, reversals counted modulo
       32, no lock figure for a wrong-period lock or a missing edge.
     - tests/test_measure.py (a wrap mid-sweep gives 32 codes and 0 reversals, one backward
       step gives 1, a lock to two periods and a missing edge give no figure). The CPU time
       of every tdc run is printed as cpu_minutes.
   * - R8
     - The model left out the feedback-path offset, so the trimmed wrap bin can land near 0.5
       or 1.5 LSB unnoticed.
     - major
     - The model runs the closed loop of rakto_top (rakto_ctrl as the load on ref_clk and
       tap5_clk, vctrl held until the PFD has armed, then 40 free cycles) and takes the static
       phase error it settles to, and it measures the delay of every trim code from its own
       operating point. Taps 0, 5 and 16 leave the drawn core on identical metal3 routes. The
       tdc bench prints model_wrap_lsb beside wrap_lsb; in run D they agree within 0.01 to
       0.02 LSB at ss_hot and ss_cold and differ by 0.23 LSB at tt, where the whole circuit
       reads 1.338 LSB. Since R21 the model takes the static error from balance runs on
       the settled integration, and in run H the wrap bin reads 0.81 to 1.01 LSB at the
       model's trim code at every corner, 0.04 to 0.17 LSB from the model's own figure.
     - tdc bench (model_wrap_lsb against wrap_lsb); row wrap_bin at every corner.
   * - R9
     - A core budget of 0.35 mA a cell ignored the real tap load.
     - major
     - The cell is sized from the tap load with the latch preamplifier inputs, four resistors, next cell,
       fbbuf replica and wire estimates, with pfet_01v8_lvt loads. Every bench now simulates
       the extracted core, whose taps carry 22 to 23 fF of drawn wiring against the 5 fF
       estimate, so the whole circuit drew about 17 mA at tt against the 14 mA limit. The
       narrower slice and lvt input pair of R23 bring it to 12.81 mA (run H).
     - line bench (tail_ua, core_ma); row supply_current; core bench of rakto_core
       (row core_tau_floor).
   * - R10
     - One tdc run over 30 CPU minutes, and a fault aimed at a tdc row, bring CI near its
       limit.
     - major
     - The tdc bench runs as one transient with no pre-run, with ngspice's KLU solver, and
       loads Q with the input inverter that the D pin of sky130_fd_sc_hd__dfxtp_1 drives
       rather than the whole flop. The one planted fault so far (the layout fault) is
       caught by LVS of rakto_core, which takes seconds.
     - cpu_minutes of each tdc run in the CI log.
   * - R11
     - End effects in bins 30, 31 and 0 from missing fbbuf and cell loads.
     - minor
     - Gate-only fbbuf input replicas on taps 1 to 15 (a real fbbuf on tap 5), dummy slices
       0 and 17, and a load-only cell 18 with its resistor and gate loads, in the schematic
       and in the drawn core, where taps 1 to 15 extract equal to within 0.1 fF and taps 0 and
       16 carry equal routes of 25.2 fF.
     - Bin widths bin00_lsb to bin31_lsb of the tdc bench against the model's bins (row
       agreement at tt); LVS of rakto_core.
   * - R12
     - Rows with samples and no corners run at the typical corner alone.
     - critical
     - The locked mismatch rows list all four corners, and the model bench runs each sample
       at each of them.
     - The sign-off report lists 32 model runs (8 samples at 4 corners).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - ID
     - Failing case
     - Fix as built
     - Covered by
   * - C1
     - A supply ramp with EN high lets bias_ready rise near 1.1 V, where the line is slower
       than one period, so the loop can lock to two periods.
     - rakto_bias gates bias_ready with a supply detector with hysteresis, and rakto_ctrl
       samples tap 5 on the rising edge of the tap 0 buffer and restarts the loop when the
       line spans two periods. Already handled by the circuit. Tap 5 comes through a third
       fbbuf with crossed inputs, so the sample follows an edge of the same type as the
       clock. With the inputs in order, the buffer's duty cycle put the sample in the flop's
       setup window at ss_cold, and the detector fired as the line neared one period (run E,
       design notes). In run H the tdc bench made no restart at any corner. The restart
       bench runs in CI at ss_hot and ss_cold and judges the period count after a 1 us ramp
       with EN high.
     - Row restart_periods (ss_hot, ss_cold); logic bench (wrong-period events).
   * - C2
     - HIT skew between latches changes DNL, but no judged figure sees it.
     - The model measures the HIT arrival at each latch's clock node on rakto_capture with
       its wire loads, at its corner and mismatch sample, and subtracts each latch's skew from
       that latch's code boundary. The hit_skew bench takes the skew over 8 mismatch samples.
     - tests/test_model.py (branch 8 to 15 late by 25 ps gives bins of 14.06 and 64.06 ps
       and a DNL of 0.64 LSB); rows dnl and inl; row hit_skew with 8 samples at four corners.
   * - C3
     - The restart bench has no limits, so a relock to two periods passes.
     - The restart bench runs in CI at ss_hot and ss_cold, loaded by the preamplifiers of the
       capture array. It prints the period count after the ramp and after the EN pulse (no
       value for a missing edge), relock_cycles and the shift between the two lock points.
     - Rows restart_periods (exactly 1), restart_relock (at most 200) and
       restart_lock_repeat (at most 0.15 LSB) at ss_hot and ss_cold.
   * - C4
     - The lock_vctrl_high row passes a lock above the usable top at ff_cold.
     - Already handled. The tdc bench finds abs(Vtp) of the load PMOS at each corner and
       prints no vctrl_headroom_v when the lock vctrl is above VDD - abs(Vtp) - 0.15 V.
     - tdc bench (vctrl_headroom_v is missing in that case, so the row fails); row
       line_lock_margin.

Findings of the review of the first whole circuit
-------------------------------------------------

These findings came from a reading of the landed circuit and its CI logs (schematic). Each row
gives the fix as built and the row or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R13
     - The phase detector and charge pump give about 15 times less charge gain within
       ±20 ps than at ±100 ps at ss_cold, so the loop parks anywhere inside that zone and the
       lock point depends on the start.
     - critical
     - The steering latches of the pump needed 150 to 230 ps to swing at ss_cold, longer than
       the PFD pulses, so the dump switch never opened for short pulses. The output switches
       are now driven directly by up and dnb, the dump switches one inverter later, and the
       dump node follows vctrl through complementary 40 uA pairs. The open-loop bench finds no
       dead zone now, but the closed loop still sits in a limit cycle near zero error (6 to 9
       cycles, up to 0.1 LSB) and settled at two lock points up to 0.65 LSB apart after a
       ramp and after an EN pulse. With the settled integration of R21 the two lock points
       agree within 0.0067 LSB at ss_hot and ss_cold (restart bench, run H).
     - pfd_cp in 5 ps steps over ±40 ps at V_floor, the lock vctrl and the usable top (row
       pfd_dead_zone, at least 0.5, and pfd_static_offset); restart bench (row
       restart_lock_repeat, the lock points after the ramp and after the EN pulse).
   * - R14
     - The lock figure calls any window-mean error beyond 0.5 LSB a wrong-period lock, so the
       valid tt lock with +0.75 LSB of static error prints no lock or window figure. Lock is
       judged against the window mean without a drift bound, invalid words are dropped before
       reversals are counted, and the ff_cold restart window falls inside the ramp.
     - major
     - rakto.measure.lock_cycles calls a lock wrong only when the rounded mean line delay over
       the window is not one period, refuses a window whose least-squares drift is 0.01 LSB a
       cycle or more, and keeps the 0.1 LSB settling rule. decode applies the bubble rule
       that rakto_encode will implement (a majority of three neighbours, then the lowest 1 to
       0 transition), and has_bubble marks the words that needed it. The restart windows
       lie 200 to 208 cycles after each release, which is after the ramp at the corners where
       the restart bench runs (release at 992.6 and 995.0 ns, ramp end at 1000 ns).
     - tests/test_measure.py: a trace that settles at +0.75 LSB gives its lock cycle, one at
       +32 LSB and a line of two periods give none, a creep of 0.02 LSB a cycle gives none in
       either direction while 0.005 passes, single bubbles inside the ones and zeros decode
       to the true code, a bubble beside the transition moves it by one, and a double bubble
       takes the lower transition.
   * - R15
     - The phase runs from the interpolator to the latches are in no netlist, and the ss_hot
       lock sits near the edge of the range where the replica bias regulates. bias_loop cannot
       judge the V_floor point, where the amplifier sits at its rail.
     - critical once drawn
     - The capture array is placed directly below the core, one 11 um column a phase, and
       rakto_capture carries a 15 um run (2.25 fF) on every phase node. The delay cell has a
       tail of W = 40 um L = 0.15 um, a pair of 8 um and loads of 11 um. On the schematic this
       kept 26 % of delay headroom at ss_hot; on the extracted core the heavier taps leave
       regulation at 0.411 V and the headroom fell to 0.100. The lvt input pair of R23 in
       the cells and the replica leaves the tail more drain voltage, and bias_headroom reads
       0.275 at ss_hot (run H). bias_loop prints the lower edge of the regulated range (20 dB
       of loop gain) and names the V_floor point it cannot judge in its log.
     - Row bias_headroom (at least 0.25) at every corner.
   * - R16
     - The restart bench runs only as a make target (44 and 63 CPU minutes), so a relock to
       two periods passes CI.
     - major
     - The restart bench loads the line with its real next stage, the preamplifiers of the
       capture array with their phase runs (the latches and HIT tree, idle with HIT low, cost
       half the run), and judges each lock in a window 200 to 208 cycles after its release,
       then 120 to 128 cycles after it (R25). The two lock points at ss_cold came from the
       integration (R21), and in run H they agree within 0.0067 LSB at ss_hot and ss_cold,
       with relock in 93 and 52 cycles and 15.8 to 16.2 CPU minutes a run.
     - Rows restart_periods, restart_relock and restart_lock_repeat at ss_hot and ss_cold.
   * - R17
     - Model runs, the trim search, restart rows and the extracted core would take CI past
       250 CPU minutes.
     - major
     - The floor follower now sources and sinks the loop capacitor's charge (about 150 uA),
       so the loop starts from V_floor and locks within the 200-cycle budget at the four
       corners (71 to 157 cycles in run D). Every tdc, model and restart run prints
       cpu_minutes, and .ci/run prints the wall time of every bench run. In run H a tdc run
       took 19.1 to 21.1 CPU minutes with its trim search, a model run 1.5 to 3.3 and a
       restart run 15.8 and 16.2, and the whole run 35 minutes of wall time (see R25).
     - Row floor_before_release; cpu_minutes and wall times in the CI log.
   * - R18
     - The supply detector in bias_ready has no hysteresis and trips 57 mV below the lowest
       supply at ss_cold, with about 4 sigma of mismatch margin.
     - major
     - The detector has 80 to 105 mV of hysteresis (a divider resistor shorted while the
       supply is low) and a 14 ns filter on the divider. Its comparator is fed by its own
       mirror with a wide PMOS diode, which stays saturated down to 1.1 V, and its matched
       devices are four times larger, so the trips spread by 13 to 16 mV sigma over mismatch.
       The falling trip is 1.397 V or higher at tt, 1.414 V at ss_hot, 1.433 V at ss_cold and
       1.392 V at ff_cold, and the rising trip at most 1.558 V (signoff sim of bias_trip with
       8 samples at each corner, schematic, commit b817251).
     - bias_trip with 8 mismatch samples at every corner (rows ready_trip_rise and
       ready_trip_fall at each corner).
   * - R19
     - hit_skew cannot fail because no mismatch is drawn, and the capture bench biases the
       preamplifiers at a fixed current.
     - minor
     - The capture and hit_skew benches take vbn from rakto_bias at their corner, loaded by
       the gates of the line's 19 tails, and vctrl from the corner (vctrl_lock), and hit_skew
       and the preamplifier offsets are taken with 8 mismatch samples. A metal2 strap ties the
       ends of the eight HIT branches, so their drivers average. The model takes the latch
       offsets and HIT arrivals from rakto_capture at its own sample.
     - Row hit_skew with 8 samples at four corners.
   * - R20
     - After release vctrl stays near 0.04 to 0.15 V for 15 to 45 cycles with the feedback
       edge 8 to 20 LSB ahead, before the pump drives it up.
     - major
     - The pump fix of R13 and the sourcing floor follower. The pump delivers 53 to 60 fC a
       cycle at 620 ps of lead or lag at every corner and vctrl level, with no sign error
       from -T/2 to +T/2.
     - Rows pfd_charge_monotonic, pfd_charge_lead and pfd_charge_lag at every corner;
       lock_cycles with the drift rule of R14.

Findings of the review of the drawn core
----------------------------------------

These findings came from a reading of the circuit with its drawn core extracted, its CI logs
and reruns of its decks. Figures marked run E come from the clean-clone CI run named in the
README; the others name the bench run that made them.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - R21
     - Trapezoidal integration at a 40 ps maximum step leaves a 26 ps band in which the loop
       rests anywhere, so the two lock points, the sawtooth at tt and the model's creeping
       loop runs are artefacts of the deck.
     - critical
     - Every deck whose figure rests on the charge balance states its integration. The
       model's balance and loop decks, and the tdc and restart decks, run gear at a 10 ps
       maximum step, and pfd_cp gear at 5 ps. At ss_cold the model's balance static error
       read -9.53 ps at gear 20 ps, -14.15 ps at gear 10 ps and -14.40 ps at gear 5 ps, and
       -13.93 ps at gear 40 ps with a charge tolerance of 1e-15 C, so the step and the charge
       tolerance settle the same point. Trapezoidal integration at 20 ps still leaves the
       closed loop 8.8 ps apart from the two starts.
     - ``make convergence`` (runs/convergence_ss_cold.md: the model's balance and loop
       decks and pfd_cp at the chosen setting, half the step and the other method). At
       commit 6cd8cca every lock-point figure moved by at most 0.90 ps. At commit 81fcb94,
       with the narrower pump switches of L1, the model's moved by up to 1.02 ps at half
       the step and 1.48 ps with the other method, which stands on signoff/pending
       (convergence_ss_cold); restart_lock_repeat and the tdc lock window.
   * - R22
     - The pump runs at about 40 uA in the circuit, because icp from rakto_bias follows the
       supply and the poly corner, and its source and sink halves differ by a factor of three
       in incremental gain. pfd_cp judged a pump fed from an ideal source.
     - major
     - rakto_cp makes its own reference from icp: a wide lvt NMOS near weak inversion whose
       Vgs is forced across a res_high_po, less a copy of 1.5 icp, so the reference tracks the
       poly corner and drops most of the supply term. pfd_cp biases its pumps from rakto_bias
       on the real vctrl load (the loop capacitor and the load PMOS gates) and holds each
       phase error for three cycles. It reads 78 to 116 uA over the four corners, with
       incremental gains of 0.073 to 0.118 fC/ps and the two halves within a factor of 1.07
       (pfd_cp, schematic, commit 720c552). The loop gain is 0.085 to 0.105 a cycle at
       ss_cold from the model's balance runs, against 0.035 before. The restart bench prints
       icp and the pump bias at each release. At ff, 1.62 V, 105 C the dump-node follower's
       PMOS load left triode only 74 mV under vctrl at the usable top, so the charge at 50 ps
       of lead took the sink's sign. The follower load is now 32/0.5 um with an 80 uA tail,
       and pfd_cp reads no step against the phase error at every crossed corner
       (runs/crossed.md) and gains of 0.077 to 0.125 fC/ps, sides within 1.14, at the four
       corners (pfd_cp, schematic, commit 6cd8cca).
     - Rows pfd_gain_lead, pfd_gain_lag and pfd_gain_sides at every corner, with the pfd_*
       rows of R13 and R20; lock_cycles.
   * - R23
     - The supply current is 18.55 mA at tt, set by the tap capacitance and by current that
       sets no delay (cell 18 powered, preamplifier tails on vbn at a tenth of a cell).
     - critical
     - Cell 18 is an unpowered gate pair, the replica runs at a quarter of the cell and the
       preamplifiers have a bias of their own. The core is redrawn at a 15.2 um pitch with
       0.69 um wide interpolator resistors, the p and n heads grouped apart and the fbbuf
       replica gates beside the resistors, which cuts the wiring on each tap from 22.4 to
       20.5 fF and the coupling between p and n from 4.2 to 3.4 fF. The cells' input pair is
       lvt, so the same delay needs less tail current. The line bench reads 10.55 mA for core
       and bias at tt, against 12.67 (commit 2d9d934, extracted core). The tdc bench prints
       the current of each part.
     - supply_current from the tdc bench, with idd of each part (12.81 mA at tt in run H,
       against 15.03 mA in run E); core_tau_floor and bias_headroom at every corner (0.275 at
       ss_hot in run H).
   * - R24
     - The capture array's input common mode follows the line's current and the poly corner,
       so a latch takes about 1 ns from HIT to Q at the slow corners and 8 bits read wrong
       at ss_hot.
     - major
     - The 36 preamplifier tails take their bias from rakto_capbias, which holds a replica
       preamplifier at a load drop of 13 % of VDD set by a divider of like resistors, and
       the array takes EN instead of vbn. The capture bench prints the latch input common
       mode. The HIT tree is skewed for its rising edge, the output latch devices are half as
       wide again, and the latch input pair is 2.5 um, so it kicks the preamplifier outputs
       less. The bias amplifier runs at 10 uA and holds the load drop at 10 % of VDD. The
       capture bench reads 309, 463, 489 and 187 ps from HIT to Q at tt, ss_hot, ss_cold and
       ff_cold, 397 ps at ss, 1.62 V, 105 C with low poly resistance, and no wrong bit at the
       eight corners (schematic, commit c9047fc). The latch whose phase crosses during
       integration sets the figure, so the margin at ss_cold is about 10 ps.
     - capture_code_errors, capture_clk_to_q, capture_start and hit_skew at every corner
       (489 ps at ss_cold in run H); the capture bench at the crossed corners
       (runs/crossed.md).
   * - R25
     - CI takes 86 minutes, a tdc run 33 to 60 CPU minutes and a model run 4 to 9, and the
       settings of R21 add time points.
     - major
     - The supply detector runs its mirror at three times the current, so bias_ready rises
       18 to 34 ns after EN (bias_ready deck, commit 5952713). The tdc and restart decks stop
       at each release and place HIT, or the EN pulse, from the release time, and the lock
       is judged over cycles 88 to 96 after release in the tdc bench (120 to 128 in the
       restart bench, whose relock is slower). The model takes its static error from short
       balance runs, and no bench runs simulations in parallel. In run H a tdc run took 19.1
       to 21.1 CPU minutes with its trim search, a model run 1.5 to 3.3 and a restart run
       15.8 and 16.2, and the whole run 35 minutes of wall time. Run E's 43 to 47 minutes a
       tdc run came from a machine loaded by other runs beside it.
     - release_ns (row loop_release) and ready_time; cpu_minutes of every command bench and
       the wall time of every bench run and of the run in the CI log.
   * - R26
     - Even and odd bins alternate by about 0.2 LSB at every corner.
     - minor
     - Each tap edge leaves its level late and settles slowly after its crossing, so the
       average of two taps 78 ps apart crosses about 4.7 ps after their midpoint. The odd
       phase weights the earlier tap by about 0.58 (0.6 um against 1.25 um of res_high_po,
       0.69 um wide, heads included). The line bench reads a midpoint error of 0.06, -0.04,
       -0.20 and -0.36 ps at tt, ss_hot, ss_cold and ff_cold, an alternation of at most
       0.018 LSB, against 0.242 LSB before, and at worst -1.08 ps at the crossed corners
       (extracted core, commit 2d9d934).
     - Row line_midpoint_error (at most 2 ps) at every corner; even_odd_lsb and the bins of
       the tdc bench.
   * - R27
     - The feedback buffers take 316 to 668 ps, so any mismatch between them is a fraction of
       that delay, and the static error spreads over mismatch beyond the trim range.
     - major
     - The buffer's amplifier drives a strong lvt trim inverter and an output driver, and
       the trim is on floating-plate MIM capacitors at the inverter's output. At trim code 0
       it reads 162, 238, 246 and 120 ps at tt, ss_hot, ss_cold and ff_cold, with rising edges
       of 49 to 83 ps into the PFD and its wire and 1.57 to 3.33 ps a step (fbbuf bench at
       800 MHz, schematic, commit 952f029). 150 ps is not reached at the slow corners: with
       every trim capacitor removed the buffer still takes 212 ps at ss_hot, and about 200 ps
       at three times the tail, because its input pair is fixed by the tap replicas. Twelve
       attempts are in the design notes.
     - Rows fbbuf_delay, fbbuf_edge and fbbuf_trim_monotonic at every corner; fbbuf_delay
       stands on signoff/pending with its best figures. The static error over mismatch
       (-60 to +13 ps in run H) is covered by the trim, because the REF-side buffer takes
       the complement of TRIM and the trim spans twice the range of one buffer; every one
       of the 32 model runs prints DNL, INL and single shot (rows dnl, inl, single_shot).

Later findings
--------------

These cases came after run H, from runs at corners that the locked corners leave out.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - L1
     - At ff, 1.98 V, 105 C the static error reaches +43 ps and folded wrap bins stop the search.
     - major
     - Narrower pump source switches; the search walks first on the span's wrap.
     - signoff/rakto_fast_hot.toml; make fast-hot; tests/test_trim.py.
   * - L2
     - A die trimmed at 27 C and 1.8 V keeps a 0.26 LSB wrap bin at 1.98 V, 105 C.
     - minor
     - The README's Trim section says to trim at the supply and temperature of use.
     - README, Trim.
