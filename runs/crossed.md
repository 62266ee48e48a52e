# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed` (schematic),
one `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 75.345 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.58771 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1343, loop_gain_db=-16.687, phase_margin_deg=75.345..75.984, unity_gain_mhz=195.57..380.1, regulated_edge_v=0.51945, tau_edge_ps=32.21, delay_headroom=0.58771

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 76.671 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.31359 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.8565, loop_gain_db=-8.8335, phase_margin_deg=76.671..80.36, unity_gain_mhz=125.15..214.23, regulated_edge_v=0.55799, tau_edge_ps=53.626, delay_headroom=0.31359

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 70.458 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.44865 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.87858, loop_gain_db=-10.821, phase_margin_deg=70.458..73.782, unity_gain_mhz=174.05..395.3, regulated_edge_v=0.40715, tau_edge_ps=43.075, delay_headroom=0.44865

## bias_loop at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 68.555 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.16114 fraction | missed on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.58986, loop_gain_db=-6.7298, phase_margin_deg=68.555..76.844, unity_gain_mhz=113.68..238.17, regulated_edge_v=0.40666, tau_edge_ps=65.536, delay_headroom=0.16114

## bias_startup at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 30.729 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 5.306 ns | met on the schematic |

bias_startup ff_cold_rc_high: settle_ns=30.729, ramp_ready_ns=-196.58, ready_vdd_v=1.3928, floor_settle_ns=24.064, floor_margin_ns=5.306

## bias_startup at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 33.272 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.7091 ns | met on the schematic |

bias_startup ff_hot_1v62: settle_ns=33.272, ramp_ready_ns=-13.044, ready_vdd_v=1.4369, floor_settle_ns=24.092, floor_margin_ns=4.7091

## bias_startup at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 35.163 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.7081 ns | met on the schematic |

bias_startup ss_cold_1v98: settle_ns=35.163, ramp_ready_ns=-131.46, ready_vdd_v=1.5217, floor_settle_ns=24.213, floor_margin_ns=4.7081

## bias_startup at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 34.948 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 5.1279 ns | met on the schematic |

bias_startup ss_hot_rc_low: settle_ns=34.948, ramp_ready_ns=92.31, ready_vdd_v=1.6075, floor_settle_ns=23.828, floor_margin_ns=5.1279

## capture at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 262.67 ps | met on the schematic |

capture ff_cold_rc_high: latch_cm_v=1.6243, latch_drop_v=0.35572, hit_skew_ps=0.06, clk_to_q_ps=262.67, late_margin_ps=200.3, code_errors=0, capture_ma=2.2117

## capture at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 351 ps | met on the schematic |

capture ff_hot_1v62: latch_cm_v=1.3383, latch_drop_v=0.28173, hit_skew_ps=0.06, clk_to_q_ps=351, late_margin_ps=399.51, code_errors=0, capture_ma=2.0815

## capture at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 301.5 ps | met on the schematic |

capture ss_cold_1v98: latch_cm_v=1.6482, latch_drop_v=0.33181, hit_skew_ps=0.06, clk_to_q_ps=301.5, late_margin_ps=299.52, code_errors=0, capture_ma=2.2301

## capture at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 520.72 ps | missed on the schematic |

capture ss_hot_rc_low: latch_cm_v=1.3412, latch_drop_v=0.27883, hit_skew_ps=0.06, clk_to_q_ps=520.72, late_margin_ps=477.91, code_errors=0, capture_ma=2.1674

## fbbuf at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 129.87 ps | met on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 49.704 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_cold_rc_high: delay_ps=178.19, delay_code0_ps=129.87, edge_code0_ps=49.704, edge_code31_ps=75.567, trim_step_ps=2.5653, trim_range_ps=79.523, trim_monotonic=1, fbbuf_ua=314.2

## fbbuf at ff_hot_1v62

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 207.69 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 67.885 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_hot_1v62: delay_ps=246.97, delay_code0_ps=207.69, edge_code0_ps=67.885, edge_code31_ps=93.256, trim_step_ps=2.2454, trim_range_ps=69.608, trim_monotonic=1, fbbuf_ua=214.9

## fbbuf at ss_cold_1v98

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 163.2 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 58.723 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_cold_1v98: delay_ps=220.82, delay_code0_ps=163.2, edge_code0_ps=58.723, edge_code31_ps=85.445, trim_step_ps=2.967, trim_range_ps=91.976, trim_monotonic=1, fbbuf_ua=316.54

## fbbuf at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 272.68 ps | missed on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 80.621 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_hot_rc_low: delay_ps=322.37, delay_code0_ps=272.68, edge_code0_ps=80.621, edge_code31_ps=106.74, trim_step_ps=2.7997, trim_range_ps=86.789, trim_monotonic=1, fbbuf_ua=204.52

## line at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 27.764 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.35458 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=27.764, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.1345, lock_margin_v=0.37489, tail_ua=580.34, core_ma=11.776, alternation_lsb=0.018155, midpoint_error_ps=0.35458, vfloor_v=0.29388, clamp_settle_ns=2.8134

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 41.784 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -1.1365 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=41.784, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.85642, lock_margin_v=0.51453, tail_ua=551.65, core_ma=11.131, alternation_lsb=-0.058188, midpoint_error_ps=-1.1365, vfloor_v=0.19538, clamp_settle_ns=4.0268

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 38.916 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.011728 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=38.916, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.87877, lock_margin_v=0.43885, tail_ua=719.43, core_ma=14.45, alternation_lsb=0.00060048, midpoint_error_ps=0.011728, vfloor_v=0.29357, clamp_settle_ns=2.4192

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 56.809 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.64177 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=56.809, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.59, lock_margin_v=0.61623, tail_ua=711.64, core_ma=14.204, alternation_lsb=-0.032859, midpoint_error_ps=-0.64177, vfloor_v=0.1922, clamp_settle_ns=5.0278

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

pfd_cp ff_cold_rc_high: gain_lead_low_fc_ps=0.083888, gain_lag_low_fc_ps=0.068121, gain_sides_low=1.2315, gain_ratio=0.96634..1.0322, gain_ratio_40ps=0.79561..0.96634, charge_errors=0, static_offset_low_ps=9.9245, charge_lead_fc=39.05..47.307, discharge_lag_fc=37.23..51.922, gain_lead_lock_fc_ps=0.08999, gain_lag_lock_fc_ps=0.083637, gain_sides_lock=1.076, static_offset_lock_ps=-11.586, gain_lead_top_fc_ps=0.073676, gain_lag_top_fc_ps=0.074034, gain_sides_top=1.0049, static_offset_top_ps=3.7851, reset_width_ps=115.91, icp_up_ua=84.358, icp_dn_ua=78.398, cp_mismatch_pct=7.3236, pfd_cp_current_ua=567.51, clamp_settle_ns=3.9068, arm_ok=1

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
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 57.629 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 52.454 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.12571 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.11078 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.1348 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 178.86 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_hot_rc_low: gain_lead_low_fc_ps=0.10972, gain_lag_low_fc_ps=0.090266, gain_sides_low=1.2155, gain_ratio=0.96865..1.0296, gain_ratio_40ps=0.93752..1.0044, charge_errors=0, static_offset_low_ps=20.845, charge_lead_fc=57.629..61.953, discharge_lag_fc=52.454..68.347, gain_lead_lock_fc_ps=0.12571, gain_lag_lock_fc_ps=0.11078, gain_sides_lock=1.1348, static_offset_lock_ps=-13.046, gain_lead_top_fc_ps=0.10526, gain_lag_top_fc_ps=0.10089, gain_sides_top=1.0433, static_offset_top_ps=-15.597, reset_width_ps=178.86, icp_up_ua=109.23, icp_dn_ua=112.39, cp_mismatch_pct=-2.8544, pfd_cp_current_ua=510.69, clamp_settle_ns=2.9939, arm_ok=1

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
