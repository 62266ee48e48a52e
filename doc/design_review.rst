Design review
=============

The plan of RAKTO was reviewed before any circuit existed, by reviewers who had no part in it
and read only the specification, the locked limits and the plan. Each finding below has a
failing case, a severity, the fix as it is built now, and the test or run that covers it. A
second reading of the plan added cases C1 to C4. "Not built yet" means the part that would
carry the fix does not exist, and the case stands on signoff/pending.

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
       Each phase node drives a preamplifier pair ahead of its latch (W*L = 0.6 um2,
       estimated at about 4 fF of saturated gate whatever HIT does). Its offset is estimated
       at 6 mV sigma and has not been simulated yet; the mismatch runs come with the model.
     - tests/test_measure.py (phases lagging their taps by 20 ps give a wrap of 1.00 LSB);
       row wrap_bin from the tdc bench.
   * - R2
     - With tau = 66 ps at vctrl = 0 the loop locks below the floor or needs over 200 cycles.
     - critical
     - The line is sized so that tau(V_floor = 0.25 V) stays under 66 ps with full load, and
       lf_rst clamps vctrl to vfloor from rakto_bias.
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
       bench (``make restart``, not in CI).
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
     - Taps 0 and 16 reach the PFD over equal estimated wires in rakto_top. The model and its
       feedback-path bench are not built yet.
     - Pending with the model and the agreement row.
   * - R9
     - A core budget of 0.35 mA a cell ignored the real tap load.
     - major
     - The cell is sized from the tap load with the latch preamplifier inputs, four resistors, next cell,
       fbbuf replica and wire estimates, with pfet_01v8_lvt loads.
     - line bench (tail_ua, core_ma); row supply_current.
   * - R10
     - One tdc run over 30 CPU minutes, and a fault aimed at a tdc row, bring CI near its
       limit.
     - major
     - The tdc bench runs as one transient with no pre-run, with ngspice's KLU solver, and
       loads Q with the input inverter that the D pin of sky130_fd_sc_hd__dfxtp_1 drives
       rather than the whole flop. No fault is planted yet.
     - cpu_minutes of each tdc run in the CI log.
   * - R11
     - End effects in bins 30, 31 and 0 from missing fbbuf and cell loads.
     - minor
     - Gate-only fbbuf input replicas on taps 1 to 15 (a real fbbuf on tap 5), dummy slices
       0 and 17, and a load-only cell 18.
     - Bin widths bin00_lsb to bin31_lsb of the tdc bench, printed at each corner where the
       loop settles (ss_hot, ss_cold and ff_cold in the last CI run, not tt). The comparison
       with the model waits for the model.
   * - R12
     - Rows with samples and no corners run at the typical corner alone.
     - critical
     - The locked mismatch rows list all four corners.
     - Pending with the model bench.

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
     - rakto_bias gates bias_ready with a supply detector that releases between 1.466 V
       (ff_cold) and 1.563 V (ss_cold). rakto_ctrl also samples tap 5 (through a third
       fbbuf) on the rising edge of the tap 0 buffer. The sample is high only when the line
       spans two periods, and then lf_rst is asserted again and the synchroniser restarts.
     - bias_startup (ready_vdd_v at every corner); logic bench (wrong-period events); restart
       bench (``make restart``, ss_cold and ff_cold, recorded in runs/restart.txt, not in
       CI).
   * - C2
     - HIT skew between latches changes DNL, but no judged figure sees it.
     - rakto_hitbuf is a balanced tree, and the capture bench measures the arrival at all 32
       latch clocks with wire loads. Feeding each skew into the model waits for the model.
     - capture bench (hit_skew_ps, project row hit_skew).
   * - C3
     - The restart bench has no limits, so a relock to two periods passes.
     - The restart bench prints periods after the ramp and after the EN pulse (no value for
       a missing edge) and relock_cycles, and scripts/record_restart.py marks each against
       periods = 1 and relock_cycles at most 200.
     - ``make restart`` at ss_cold and ff_cold. It costs 44 CPU minutes at ss_cold and 63 at ff_cold, so it
       is not in CI, and its rows stand on signoff/pending.
   * - C4
     - The lock_vctrl_high row passes a lock above the usable top at ff_cold.
     - The tdc bench finds abs(Vtp) of the load PMOS at each corner and prints no
       vctrl_headroom_v when the lock vctrl is above VDD - abs(Vtp) - 0.15 V.
     - tdc bench (vctrl_headroom_v is missing in that case, so the row fails).

Findings of the review of the first whole circuit
-------------------------------------------------

These findings came from a reading of the landed circuit and its CI logs (schematic). None of
their fixes is built yet. Each row says what the circuit and benches do today, and the rows
and tests that each fix needs come with that fix.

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
     - Not built yet. The element that flattens the charge curve has not been found.
     - Not covered yet. pfd_cp prints the static offset and pump currents, not the charge
       curve within ±40 ps, and the restart bench does not compare its two lock points.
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
       start 120 cycles after each release, which lies after the ramp at the corners where
       the restart bench runs.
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
     - Not built yet. rakto_capture loads only the clock branches and Q.
     - Not covered yet. bias_stability judges the lock and top points only.
   * - R16
     - The restart bench runs only as a make target (44 and 63 CPU minutes), so a relock to
       two periods passes CI.
     - major
     - Not built yet.
     - ``make restart`` at ss_cold and ff_cold, recorded in runs/restart.txt, not in CI.
       Its rows stand on signoff/pending.
   * - R17
     - Model runs, the trim search, restart rows and the extracted core would take CI past
       250 CPU minutes.
     - major
     - Partly built. Every tdc run prints cpu_minutes, and the README records the CPU and
       wall time of every bench from the last clean-clone CI run (about 200 CPU minutes in
       all). The vfloor follower still only sinks current.
     - cpu_minutes of each tdc run in the CI log.
   * - R18
     - The supply detector in bias_ready has no hysteresis and trips 57 mV below the lowest
       supply at ss_cold, with about 4 sigma of mismatch margin.
     - major
     - Not built yet.
     - Partly. bias_startup prints the rising trip point (ready_vdd_v) at every corner,
       with no falling trip point and no mismatch samples.
   * - R19
     - hit_skew cannot fail because no mismatch is drawn, and the capture bench biases the
       preamplifiers at a fixed current.
     - minor
     - Not built yet. The capture bench sets 21 uA a tail from an ideal current source.
     - Row hit_skew at the nominal sample only.
   * - R20
     - After release vctrl stays near 0.04 to 0.15 V for 15 to 45 cycles with the feedback
       edge 8 to 20 LSB ahead, before the pump drives it up.
     - major
     - Not built yet.
     - Not covered yet. lock_cycles counts the stall inside the 200-cycle budget.
