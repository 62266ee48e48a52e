# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed` (schematic),
one `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 80.361 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.58153 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1073, loop_gain_db=-15.544, phase_margin_deg=80.361..81.633, unity_gain_mhz=146.72..309.08, regulated_edge_v=0.51121, tau_edge_ps=32.693, delay_headroom=0.58153

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 82.234 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.28587 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.82992, loop_gain_db=-9.6133, phase_margin_deg=82.234..84.325, unity_gain_mhz=97.843..169.69, regulated_edge_v=0.57167, tau_edge_ps=55.792, delay_headroom=0.28587

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 77.251 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.42675 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.84628, loop_gain_db=-12.91, phase_margin_deg=77.251..78.326, unity_gain_mhz=130.67..318.65, regulated_edge_v=0.41304, tau_edge_ps=44.785, delay_headroom=0.42675

## bias_loop at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 75.432 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.12849 fraction | missed on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.54804, loop_gain_db=-6.2893, phase_margin_deg=75.432..81.433, unity_gain_mhz=88.617..183.6, regulated_edge_v=0.406, tau_edge_ps=68.087, delay_headroom=0.12849

## bias_startup at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 32.657 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 28.611 ns | met on the schematic |

bias_startup ff_cold_rc_high: settle_ns=32.657, ramp_ready_ns=-142.72, ready_vdd_v=1.4994, floor_settle_ns=22.646, floor_margin_ns=28.611

## bias_startup at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 31.331 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 45.824 ns | met on the schematic |

bias_startup ff_hot_1v62: settle_ns=31.331, ramp_ready_ns=56.468, ready_vdd_v=1.5495, floor_settle_ns=22.255, floor_margin_ns=45.824

## bias_startup at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 38.54 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 33.307 ns | met on the schematic |

bias_startup ss_cold_1v98: settle_ns=38.54, ramp_ready_ns=-81.189, ready_vdd_v=1.6213, floor_settle_ns=22.799, floor_margin_ns=33.307

## bias_startup at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

no row carries a figure

bias_startup ss_hot_rc_low: the measure treadya, tready, vready found nothing, and other figures rest on it; see build/crossed/bias_startup_ss_hot_rc_low/spec/bias_startup/ss_hot_rc_low/run.log

## capture at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 282.59 ps | met on the schematic |

capture ff_cold_rc_high: hit_skew_ps=0.06, clk_to_q_ps=282.59, late_margin_ps=180.38, code_errors=0, capture_ma=2.6652

## capture at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 357.01 ps | met on the schematic |

capture ff_hot_1v62: hit_skew_ps=0.06, clk_to_q_ps=357.01, late_margin_ps=393.51, code_errors=0, capture_ma=2.5568

## capture at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 348.43 ps | met on the schematic |

capture ss_cold_1v98: hit_skew_ps=0.06, clk_to_q_ps=348.43, late_margin_ps=252.58, code_errors=0, capture_ma=2.9659

## capture at ss_hot_rc_low

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 514.6 ps | missed on the schematic |

capture ss_hot_rc_low: hit_skew_ps=0.06, clk_to_q_ps=514.6, late_margin_ps=484, code_errors=0, capture_ma=3.428

## fbbuf at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_cold_rc_high: delay_ps=320.5, trim_step_ps=3.8582, trim_range_ps=119.6, trim_monotonic=1, fbbuf_ua=166.76

## fbbuf at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_hot_1v62: delay_ps=456.49, trim_step_ps=4.777, trim_range_ps=148.09, trim_monotonic=1, fbbuf_ua=127.16

## fbbuf at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_cold_1v98: delay_ps=437.33, trim_step_ps=5.5214, trim_range_ps=171.16, trim_monotonic=1, fbbuf_ua=162.2

## fbbuf at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_hot_rc_low: delay_ps=662.86, trim_step_ps=7.4305, trim_range_ps=230.34, trim_monotonic=1, fbbuf_ua=121.06

## line at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 28.199 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=28.199, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.1077, lock_margin_v=0.40166, tail_ua=657.9, core_ma=14.041, vfloor_v=0.29399, clamp_settle_ns=2.8133

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 42.754 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=42.754, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.83003, lock_margin_v=0.54092, tail_ua=622.8, core_ma=13.234, vfloor_v=0.19551, clamp_settle_ns=4.0268

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 40.041 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=40.041, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.84663, lock_margin_v=0.47099, tail_ua=821.26, core_ma=17.379, vfloor_v=0.29372, clamp_settle_ns=2.4192

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 58.737 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=58.737, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.54825, lock_margin_v=0.65798, tail_ua=817.59, core_ma=17.219, vfloor_v=0.19232, clamp_settle_ns=5.0278

## pfd_cp at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -9.1867 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 0.99223 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 54.693 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 50.373 fC | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 120.4 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_cold_rc_high: gain_ratio=0.99223..1.0314, gain_ratio_40ps=0.70985..0.98268, charge_errors=0, static_offset_low_ps=9.0516, charge_lead_fc=54.693..57.958, discharge_lag_fc=50.373..62.263, static_offset_lock_ps=-9.1867, static_offset_top_ps=-12.05, reset_width_ps=120.4, icp_up_ua=102.25, icp_dn_ua=96.533, icp_up_floor_ua=92.521, icp_dn_floor_ua=98.801, cp_mismatch_pct=5.7529, pfd_cp_current_ua=496.98, clamp_settle_ns=2.6408, arm_ok=1

## pfd_cp at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -5.1348 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.1068 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 42.922 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 49.108 fC | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 152.88 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_hot_1v62: gain_ratio=1.1068..1.1266, gain_ratio_40ps=0.71856..0.95233, charge_errors=0, static_offset_low_ps=23.72, charge_lead_fc=42.922..54.139, discharge_lag_fc=49.108..60.399, static_offset_lock_ps=-5.1348, static_offset_top_ps=-44.341, reset_width_ps=152.88, icp_up_ua=99.598, icp_dn_ua=85.633, icp_up_floor_ua=90.696, icp_dn_floor_ua=98.538, cp_mismatch_pct=15.078, pfd_cp_current_ua=428.27, clamp_settle_ns=3.0697, arm_ok=1

## pfd_cp at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -7.2423 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0156 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 53.731 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 49.871 fC | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 141.39 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_cold_1v98: gain_ratio=1.0156..1.1203, gain_ratio_40ps=0.81388..0.98102, charge_errors=0, static_offset_low_ps=13.966, charge_lead_fc=53.731..59.525, discharge_lag_fc=49.871..61.875, static_offset_lock_ps=-7.2423, static_offset_top_ps=-8.723, reset_width_ps=141.39, icp_up_ua=100.8, icp_dn_ua=97.362, icp_up_floor_ua=91.985, icp_dn_floor_ua=98.234, cp_mismatch_pct=3.466, pfd_cp_current_ua=479.63, clamp_settle_ns=2.9518, arm_ok=1

## pfd_cp at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -5.016 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0156 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 53.365 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 47.934 fC | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 183.35 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_hot_rc_low: gain_ratio=1.0156..1.1167, gain_ratio_40ps=0.78348..0.98098, charge_errors=0, static_offset_low_ps=28.564, charge_lead_fc=53.365..54.831, discharge_lag_fc=47.934..60.976, static_offset_lock_ps=-5.016, static_offset_top_ps=-12.187, reset_width_ps=183.35, icp_up_ua=98.511, icp_dn_ua=95.155, icp_up_floor_ua=89.3, icp_dn_floor_ua=97.978, cp_mismatch_pct=3.4659, pfd_cp_current_ua=415.84, clamp_settle_ns=3.3577, arm_ok=1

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
