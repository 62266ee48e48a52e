# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed` (schematic),
one `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 75.344 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.58771 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1343, loop_gain_db=-16.686, phase_margin_deg=75.344..75.983, unity_gain_mhz=195.57..380.13, regulated_edge_v=0.51945, tau_edge_ps=32.21, delay_headroom=0.58771

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 76.664 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.31359 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.85649, loop_gain_db=-8.8308, phase_margin_deg=76.664..80.361, unity_gain_mhz=125.16..214.26, regulated_edge_v=0.55798, tau_edge_ps=53.626, delay_headroom=0.31359

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 70.457 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.44865 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.87858, loop_gain_db=-10.819, phase_margin_deg=70.457..73.781, unity_gain_mhz=174.05..395.35, regulated_edge_v=0.40714, tau_edge_ps=43.075, delay_headroom=0.44865

## bias_loop at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 68.551 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.16114 fraction | missed on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.58986, loop_gain_db=-6.7267, phase_margin_deg=68.551..76.844, unity_gain_mhz=113.68..238.2, regulated_edge_v=0.40666, tau_edge_ps=65.536, delay_headroom=0.16114

## bias_startup at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 30.733 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 5.306 ns | met on the schematic |

bias_startup ff_cold_rc_high: settle_ns=30.733, ramp_ready_ns=-167.5, ready_vdd_v=1.4504, floor_settle_ns=24.055, floor_margin_ns=5.306

## bias_startup at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 33.248 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.7093 ns | met on the schematic |

bias_startup ff_hot_1v62: settle_ns=33.248, ramp_ready_ns=30.126, ready_vdd_v=1.5068, floor_settle_ns=24.067, floor_margin_ns=4.7093

## bias_startup at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 35.187 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 4.7082 ns | met on the schematic |

bias_startup ss_cold_1v98: settle_ns=35.187, ramp_ready_ns=-101.36, ready_vdd_v=1.5813, floor_settle_ns=24.172, floor_margin_ns=4.7082

## bias_startup at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

no row carries a figure

bias_startup ss_hot_rc_low: the measure treadya, tready, vready found nothing, and other figures rest on it; see build/crossed/bias_startup_ss_hot_rc_low/spec/bias_startup/ss_hot_rc_low/run.log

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
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.35455 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=27.764, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.1345, lock_margin_v=0.37489, tail_ua=580.33, core_ma=11.776, alternation_lsb=0.018153, midpoint_error_ps=0.35455, vfloor_v=0.29396, clamp_settle_ns=2.8134

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 41.784 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -1.1367 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=41.784, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.85641, lock_margin_v=0.51454, tail_ua=551.65, core_ma=11.13, alternation_lsb=-0.058198, midpoint_error_ps=-1.1367, vfloor_v=0.19547, clamp_settle_ns=4.0268

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 38.916 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.011729 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=38.916, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.87877, lock_margin_v=0.43885, tail_ua=719.42, core_ma=14.449, alternation_lsb=0.00060053, midpoint_error_ps=0.011729, vfloor_v=0.29367, clamp_settle_ns=2.4192

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 56.809 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.64195 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=56.809, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.59, lock_margin_v=0.61623, tail_ua=711.63, core_ma=14.202, alternation_lsb=-0.032868, midpoint_error_ps=-0.64195, vfloor_v=0.19226, clamp_settle_ns=5.0278

## pfd_cp at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -12.96 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0165 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 38.134 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 37.126 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.080465 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.084753 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0533 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 120.4 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_cold_rc_high: gain_lead_low_fc_ps=0.072795, gain_lag_low_fc_ps=0.066353, gain_sides_low=1.0971, gain_ratio=1.0165..1.0385, gain_ratio_40ps=0.81617..1.0165, charge_errors=0, static_offset_low_ps=16.804, charge_lead_fc=38.134..45.03, discharge_lag_fc=37.126..52.589, gain_lead_lock_fc_ps=0.080465, gain_lag_lock_fc_ps=0.084753, gain_sides_lock=1.0533, static_offset_lock_ps=-12.96, gain_lead_top_fc_ps=0.073525, gain_lag_top_fc_ps=0.078575, gain_sides_top=1.0687, static_offset_top_ps=-24.267, reset_width_ps=120.4, icp_up_ua=84.35, icp_dn_ua=77.447, cp_mismatch_pct=8.5321, pfd_cp_current_ua=507.15, clamp_settle_ns=3.9038, arm_ok=1

## pfd_cp at ff_hot_1v62

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -0.66702 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0754 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 1 steps | missed on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 34.324 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 42.72 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.094597 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.093314 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0137 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 152.88 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_hot_1v62: gain_lead_low_fc_ps=0.082867, gain_lag_low_fc_ps=0.078168, gain_sides_low=1.0601, gain_ratio=1.0754..1.1139, gain_ratio_40ps=0.91822..1.0974, charge_errors=0..1, static_offset_low_ps=36.566, charge_lead_fc=34.324..47.354, discharge_lag_fc=42.72..58.957, gain_lead_lock_fc_ps=0.094597, gain_lag_lock_fc_ps=0.093314, gain_sides_lock=1.0137, static_offset_lock_ps=-0.66702, gain_lead_top_fc_ps=0.07279, gain_lag_top_fc_ps=0.083336, gain_sides_top=1.1449, static_offset_top_ps=-68.33, reset_width_ps=152.88, icp_up_ua=91.242, icp_dn_ua=92.543, cp_mismatch_pct=-1.4168, pfd_cp_current_ua=469.28, clamp_settle_ns=2.9369, arm_ok=1

## pfd_cp at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -10.025 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.115 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 45.452 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 45.646 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10032 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10237 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0204 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 141.89 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_cold_1v98: gain_lead_low_fc_ps=0.08928, gain_lag_low_fc_ps=0.080171, gain_sides_low=1.1136, gain_ratio=1.115..1.1239, gain_ratio_40ps=0.73028..0.95862, charge_errors=0, static_offset_low_ps=17.502, charge_lead_fc=45.452..56.591, discharge_lag_fc=45.646..63.807, gain_lead_lock_fc_ps=0.10032, gain_lag_lock_fc_ps=0.10237, gain_sides_lock=1.0204, static_offset_lock_ps=-10.025, gain_lead_top_fc_ps=0.096574, gain_lag_top_fc_ps=0.098978, gain_sides_top=1.0249, static_offset_top_ps=-14.143, reset_width_ps=141.89, icp_up_ua=101.27, icp_dn_ua=94.225, cp_mismatch_pct=7.2085, pfd_cp_current_ua=528.76, clamp_settle_ns=4.1038, arm_ok=1

## pfd_cp at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -2.9832 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0564 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 54.613 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 51.191 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.11101 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10764 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0313 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 183.85 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_hot_rc_low: gain_lead_low_fc_ps=0.098421, gain_lag_low_fc_ps=0.089792, gain_sides_low=1.0961, gain_ratio=1.0564..1.0967, gain_ratio_40ps=0.98811..1.0345, charge_errors=0, static_offset_low_ps=34.386, charge_lead_fc=54.613..56.576, discharge_lag_fc=51.191..69.742, gain_lead_lock_fc_ps=0.11101, gain_lag_lock_fc_ps=0.10764, gain_sides_lock=1.0313, static_offset_lock_ps=-2.9832, gain_lead_top_fc_ps=0.104, gain_lag_top_fc_ps=0.10937, gain_sides_top=1.0517, static_offset_top_ps=-25.597, reset_width_ps=183.85, icp_up_ua=109.22, icp_dn_ua=109.77, cp_mismatch_pct=-0.49939, pfd_cp_current_ua=488.73, clamp_settle_ns=2.9889, arm_ok=1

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
