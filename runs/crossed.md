# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed` (schematic),
one `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 74.854 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.62477 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1792, loop_gain_db=-14.831, phase_margin_deg=74.854..79.72, unity_gain_mhz=202.63..316.57, regulated_edge_v=0.50409, tau_edge_ps=29.315, delay_headroom=0.62477

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 75.931 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.37917 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.9261, loop_gain_db=-5.6105, phase_margin_deg=75.931..82.811, unity_gain_mhz=130.58..184.96, regulated_edge_v=0.56692, tau_edge_ps=48.502, delay_headroom=0.37917

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 70.498 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.52285 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.93205, loop_gain_db=-7.6583, phase_margin_deg=70.498..76.22, unity_gain_mhz=178.46..349.97, regulated_edge_v=0.38854, tau_edge_ps=37.277, delay_headroom=0.52285

## bias_loop at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 68.77 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.28479 fraction | met on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.66746, loop_gain_db=-1.9966, phase_margin_deg=68.77..76.957, unity_gain_mhz=114.95..233.91, regulated_edge_v=0.38372, tau_edge_ps=55.876, delay_headroom=0.28479

## bias_ready at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| EN rising to bias_ready at a steady supply, the core and the loop capacitor as load (transistors) | at most 35 | 25.353 ns | met on the schematic |

bias_ready ff_cold_rc_high: supply_ok_ns=8.4154, replica_ok_ns=13.695, ready_ns=25.353

## bias_ready at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| EN rising to bias_ready at a steady supply, the core and the loop capacitor as load (transistors) | at most 35 | 24.803 ns | met on the schematic |

bias_ready ff_hot_1v62: supply_ok_ns=7.2055, replica_ok_ns=15.035, ready_ns=24.803

## bias_ready at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| EN rising to bias_ready at a steady supply, the core and the loop capacitor as load (transistors) | at most 35 | 24.277 ns | met on the schematic |

bias_ready ss_cold_1v98: supply_ok_ns=8.7366, replica_ok_ns=14.531, ready_ns=24.277

## bias_ready at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| EN rising to bias_ready at a steady supply, the core and the loop capacitor as load (transistors) | at most 35 | 24.531 ns | met on the schematic |

bias_ready ss_hot_rc_low: supply_ok_ns=7.7418, replica_ok_ns=16.062, ready_ns=24.531

## bias_startup at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 32.178 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 5.306 ns | met on the schematic |

bias_startup ff_cold_rc_high: settle_ns=32.178, ramp_ready_ns=-196.58, ready_vdd_v=1.3928, floor_settle_ns=24.065, floor_margin_ns=5.306

## bias_startup at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 32.442 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.7093 ns | met on the schematic |

bias_startup ff_hot_1v62: settle_ns=32.442, ramp_ready_ns=-13.044, ready_vdd_v=1.4369, floor_settle_ns=24.092, floor_margin_ns=4.7093

## bias_startup at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 35.075 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.708 ns | met on the schematic |

bias_startup ss_cold_1v98: settle_ns=35.075, ramp_ready_ns=-131.47, ready_vdd_v=1.5217, floor_settle_ns=24.235, floor_margin_ns=4.708

## bias_startup at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 36.374 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.9272 ns | met on the schematic |

bias_startup ss_hot_rc_low: settle_ns=36.374, ramp_ready_ns=92.31, ready_vdd_v=1.6075, floor_settle_ns=24.028, floor_margin_ns=4.9272

## bias_trip at ff_cold_rc_high

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Supply at which bias_ready rises again after a droop, 30 mV below the lowest supply (transistors, mismatch) | at most 1.59 | 1.3711 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_cold (transistors, mismatch) | at least 1.41 | 1.2757 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_hot (transistors, mismatch) | at least 1.34 | 1.2757 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of tt (transistors, mismatch) | at least 1.28 | 1.2757 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ff_cold (transistors, mismatch) | at least 1.22 | 1.2757 V | met on the schematic |

no figures printed

## bias_trip at ff_hot_1v62

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Supply at which bias_ready rises again after a droop, 30 mV below the lowest supply (transistors, mismatch) | at most 1.59 | 1.4214 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_cold (transistors, mismatch) | at least 1.41 | 1.3756 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_hot (transistors, mismatch) | at least 1.34 | 1.3756 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of tt (transistors, mismatch) | at least 1.28 | 1.3756 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ff_cold (transistors, mismatch) | at least 1.22 | 1.3756 V | met on the schematic |

no figures printed

## bias_trip at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Supply at which bias_ready rises again after a droop, 30 mV below the lowest supply (transistors, mismatch) | at most 1.59 | 1.5031 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_cold (transistors, mismatch) | at least 1.41 | 1.4256 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_hot (transistors, mismatch) | at least 1.34 | 1.4256 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of tt (transistors, mismatch) | at least 1.28 | 1.4256 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ff_cold (transistors, mismatch) | at least 1.22 | 1.4256 V | met on the schematic |

no figures printed

## bias_trip at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Supply at which bias_ready rises again after a droop, 30 mV below the lowest supply (transistors, mismatch) | at most 1.59 | 1.593 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_cold (transistors, mismatch) | at least 1.41 | 1.5461 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_hot (transistors, mismatch) | at least 1.34 | 1.5461 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of tt (transistors, mismatch) | at least 1.28 | 1.5461 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ff_cold (transistors, mismatch) | at least 1.22 | 1.5461 V | met on the schematic |

no figures printed

## capture at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 195.87 ps | met on the schematic |

capture ff_cold_rc_high: latch_cm_v=1.6362, latch_drop_v=0.34375, hit_skew_ps=0.06, clk_to_q_ps=195.87, late_margin_ps=259.6, code_errors=0, capture_ma=2.1003

## capture at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 282.4 ps | met on the schematic |

capture ff_hot_1v62: latch_cm_v=1.3878, latch_drop_v=0.23219, hit_skew_ps=0.06, clk_to_q_ps=282.4, late_margin_ps=449.51, code_errors=0, capture_ma=1.7909

## capture at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 340.57 ps | met on the schematic |

capture ss_cold_1v98: latch_cm_v=1.693, latch_drop_v=0.287, hit_skew_ps=0.06, clk_to_q_ps=340.57, late_margin_ps=244.34, code_errors=0, capture_ma=1.9909

## capture at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 396.73 ps | met on the schematic |

capture ss_hot_rc_low: latch_cm_v=1.3998, latch_drop_v=0.22017, hit_skew_ps=0.061, clk_to_q_ps=396.73, late_margin_ps=568.81, code_errors=0, capture_ma=1.8247

## fbbuf at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 120.79 ps | met on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 49.811 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_cold_rc_high: delay_ps=165.94, delay_code0_ps=120.79, edge_code0_ps=49.811, edge_code31_ps=72.622, trim_step_ps=2.4358, trim_range_ps=75.51, trim_monotonic=1, fbbuf_ua=328.98, high_ps=717.57

## fbbuf at ff_hot_1v62

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 166.18 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 66.496 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_hot_1v62: delay_ps=199.44, delay_code0_ps=166.18, edge_code0_ps=66.496, edge_code31_ps=87.45, trim_step_ps=1.9068, trim_range_ps=59.111, trim_monotonic=1, fbbuf_ua=214.56, high_ps=700.38

## fbbuf at ss_cold_1v98

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 162.55 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 58.671 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_cold_1v98: delay_ps=218.55, delay_code0_ps=162.55, edge_code0_ps=58.671, edge_code31_ps=83.738, trim_step_ps=2.9899, trim_range_ps=92.688, trim_monotonic=1, fbbuf_ua=322.26, high_ps=702.09

## fbbuf at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 233.14 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 78.888 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_hot_rc_low: delay_ps=276.18, delay_code0_ps=233.14, edge_code0_ps=78.888, edge_code31_ps=101.4, trim_step_ps=2.4489, trim_range_ps=75.917, trim_monotonic=1, fbbuf_ua=198.43, high_ps=685.77

## line at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 25.483 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.30836 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=25.483, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.1798, lock_margin_v=0.32962, tail_ua=491.6, core_ma=10.056, alternation_lsb=0.015788, midpoint_error_ps=0.30836, vfloor_v=0.29388, clamp_settle_ns=2.8133

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 36.888 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -1.0785 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=36.888, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.92614, lock_margin_v=0.44481, tail_ua=455.59, core_ma=9.2716, alternation_lsb=-0.055222, midpoint_error_ps=-1.0785, vfloor_v=0.19538, clamp_settle_ns=4.0268

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 34.009 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.0087552 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=34.009, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.93217, lock_margin_v=0.38545, tail_ua=600.29, core_ma=12.142, alternation_lsb=-0.00044827, midpoint_error_ps=-0.0087552, vfloor_v=0.29357, clamp_settle_ns=2.4191

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 49.3 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.63186 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=49.3, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.66762, lock_margin_v=0.53861, tail_ua=578.11, core_ma=11.626, alternation_lsb=-0.032351, midpoint_error_ps=-0.63186, vfloor_v=0.1922, clamp_settle_ns=5.0278

## pfd_cp at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -11.586 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 0.96634 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 39.05 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 37.23 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.08999 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.083637 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.076 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 115.91 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_cold_rc_high: gain_lead_low_fc_ps=0.083888, gain_lag_low_fc_ps=0.068121, gain_sides_low=1.2315, gain_ratio=0.96634..1.0322, gain_ratio_40ps=0.79561..0.96634, charge_errors=0, static_offset_low_ps=9.9245, charge_lead_fc=39.05..47.307, discharge_lag_fc=37.23..51.922, gain_lead_lock_fc_ps=0.08999, gain_lag_lock_fc_ps=0.083637, gain_sides_lock=1.076, static_offset_lock_ps=-11.586, gain_lead_top_fc_ps=0.073676, gain_lag_top_fc_ps=0.074034, gain_sides_top=1.0049, static_offset_top_ps=3.7851, reset_width_ps=115.91, icp_up_ua=84.358, icp_dn_ua=78.398, cp_mismatch_pct=7.3236, pfd_cp_current_ua=567.51, clamp_settle_ns=3.9058, arm_ok=1

## pfd_cp at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -4.8459 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.1072 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 41.948 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 43.872 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10968 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.099652 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.1007 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 147.88 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_hot_1v62: gain_lead_low_fc_ps=0.094401, gain_lag_low_fc_ps=0.082115, gain_sides_low=1.1496, gain_ratio=1.1072..1.1458, gain_ratio_40ps=0.8742..1.0503, charge_errors=0, static_offset_low_ps=27.618, charge_lead_fc=41.948..50.972, discharge_lag_fc=43.872..55.678, gain_lead_lock_fc_ps=0.10968, gain_lag_lock_fc_ps=0.099652, gain_sides_lock=1.1007, static_offset_lock_ps=-4.8459, gain_lead_top_fc_ps=0.070946, gain_lag_top_fc_ps=0.078814, gain_sides_top=1.1109, static_offset_top_ps=-12.925, reset_width_ps=147.88, icp_up_ua=91.25, icp_dn_ua=94.013, cp_mismatch_pct=-2.9828, pfd_cp_current_ua=497.63, clamp_settle_ns=2.9409, arm_ok=1

## pfd_cp at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -16.841 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0078 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 46.403 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 45.709 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.11072 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10081 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0983 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 136.39 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_cold_1v98: gain_lead_low_fc_ps=0.09978, gain_lag_low_fc_ps=0.078869, gain_sides_low=1.2651, gain_ratio=1.0078..1.1128, gain_ratio_40ps=0.76877..0.94165, charge_errors=0, static_offset_low_ps=9.3926, charge_lead_fc=46.403..58.297, discharge_lag_fc=45.709..64.102, gain_lead_lock_fc_ps=0.11072, gain_lag_lock_fc_ps=0.10081, gain_sides_lock=1.0983, static_offset_lock_ps=-16.841, gain_lead_top_fc_ps=0.10141, gain_lag_top_fc_ps=0.094172, gain_sides_top=1.0768, static_offset_top_ps=-16.442, reset_width_ps=136.39, icp_up_ua=101.28, icp_dn_ua=95.913, cp_mismatch_pct=5.4438, pfd_cp_current_ua=592.3, clamp_settle_ns=4.1058, arm_ok=1

## pfd_cp at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -13.046 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 0.96865 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 57.63 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 52.454 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.12571 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.11078 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.1348 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 178.86 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_hot_rc_low: gain_lead_low_fc_ps=0.10972, gain_lag_low_fc_ps=0.090266, gain_sides_low=1.2155, gain_ratio=0.96865..1.0296, gain_ratio_40ps=0.93752..1.0044, charge_errors=0, static_offset_low_ps=20.845, charge_lead_fc=57.63..61.953, discharge_lag_fc=52.454..68.347, gain_lead_lock_fc_ps=0.12571, gain_lag_lock_fc_ps=0.11078, gain_sides_lock=1.1348, static_offset_lock_ps=-13.046, gain_lead_top_fc_ps=0.10526, gain_lag_top_fc_ps=0.10089, gain_sides_top=1.0433, static_offset_top_ps=-15.597, reset_width_ps=178.86, icp_up_ua=109.23, icp_dn_ua=112.39, cp_mismatch_pct=-2.8544, pfd_cp_current_ua=510.69, clamp_settle_ns=2.9939, arm_ok=1

## refin at ff_cold_rc_high

signoff sim exit status 0

no row carries a figure

refin ff_cold_rc_high: edge_skew_ps=6.094, refin_ma=0.056413

## refin at ff_hot_1v62

signoff sim exit status 0

no row carries a figure

refin ff_hot_1v62: edge_skew_ps=3.202, refin_ma=0.047422

## refin at ss_cold_1v98

signoff sim exit status 0

no row carries a figure

refin ss_cold_1v98: edge_skew_ps=2.99, refin_ma=0.054721

## refin at ss_hot_rc_low

signoff sim exit status 0

no row carries a figure

refin ss_hot_rc_low: edge_skew_ps=9.248, refin_ma=0.045372
