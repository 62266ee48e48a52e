# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed` (schematic),
one `signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 77.112 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.65241 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1494, loop_gain_db=-8.7457, phase_margin_deg=77.112..79.5, unity_gain_mhz=175.42..381.54, regulated_edge_v=0.43972, tau_edge_ps=27.155, delay_headroom=0.65241

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 79.223 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.4089 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.90214, loop_gain_db=-3.6524, phase_margin_deg=79.223..80.736, unity_gain_mhz=117.88..219.09, regulated_edge_v=0.50984, tau_edge_ps=46.18, delay_headroom=0.4089

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 74.27 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.52786 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.90068, loop_gain_db=-1.3809, phase_margin_deg=74.27..75.55, unity_gain_mhz=158.43..380.28, regulated_edge_v=0.35675, tau_edge_ps=36.886, delay_headroom=0.52786

## bias_loop at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 71.843 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.28523 fraction | met on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.65122, phase_margin_deg=71.843..133.44, unity_gain_mhz=11.276..252.06, regulated_edge_v=0.35657, tau_edge_ps=55.842, delay_headroom=0.28523

## bias_startup at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 26.494 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 12.905 ns | met on the schematic |

bias_startup ff_cold_rc_high: settle_ns=26.494, ramp_ready_ns=-182.04, ready_vdd_v=1.4216, floor_settle_ns=19.774, floor_margin_ns=12.905

## bias_startup at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 27.717 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 15.715 ns | met on the schematic |

bias_startup ff_hot_1v62: settle_ns=27.717, ramp_ready_ns=-24.375, ready_vdd_v=1.4185, floor_settle_ns=19.438, floor_margin_ns=15.715

## bias_startup at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 27.261 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 15.507 ns | met on the schematic |

bias_startup ss_cold_1v98: settle_ns=27.261, ramp_ready_ns=-115.75, ready_vdd_v=1.5528, floor_settle_ns=19.856, floor_margin_ns=15.507

## bias_startup at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 30.73 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 31.313 ns | met on the schematic |

bias_startup ss_hot_rc_low: settle_ns=30.73, ramp_ready_ns=87.869, ready_vdd_v=1.6003, floor_settle_ns=19.569, floor_margin_ns=31.313

## capture at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |

capture ff_cold_rc_high: hit_skew_ps=0.02, clk_to_q_ps=228.95, late_margin_ps=234, code_errors=0, capture_ma=1.3537

## capture at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |

capture ff_hot_1v62: hit_skew_ps=0.042, clk_to_q_ps=315.39, late_margin_ps=435.11, code_errors=0, capture_ma=3.1996

## capture at ss_cold_1v98

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 10 bits | missed on the schematic |

capture ss_cold_1v98: hit_skew_ps=0.011, clk_to_q_ps=322.68, late_margin_ps=278.26, code_errors=10, capture_ma=0.94504

## capture at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |

capture ss_hot_rc_low: hit_skew_ps=0.07, clk_to_q_ps=452.96, late_margin_ps=545.54, code_errors=0, capture_ma=2.007

## fbbuf at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_cold_rc_high: delay_ps=332.35, trim_step_ps=2.9167, trim_range_ps=90.418, trim_monotonic=1, fbbuf_ua=169.05

## fbbuf at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_hot_1v62: delay_ps=472.06, trim_step_ps=3.5408, trim_range_ps=109.77, trim_monotonic=1, fbbuf_ua=129.09

## fbbuf at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_cold_1v98: delay_ps=466.4, trim_step_ps=3.4179, trim_range_ps=105.95, trim_monotonic=1, fbbuf_ua=166.31

## fbbuf at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ss_hot_rc_low: delay_ps=703.36, trim_step_ps=4.4702, trim_range_ps=138.57, trim_monotonic=1, fbbuf_ua=124.33

## line at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 24.067 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=24.067, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.15, lock_margin_v=0.35944, tail_ua=438.4, core_ma=9.519, vfloor_v=0.29399, clamp_settle_ns=2.8277

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 37.057 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=37.057, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.90238, lock_margin_v=0.46857, tail_ua=397, core_ma=8.5831, vfloor_v=0.1955, clamp_settle_ns=4.0241

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 34.15 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=34.15, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.9013, lock_margin_v=0.41632, tail_ua=539.51, core_ma=11.575, vfloor_v=0.29371, clamp_settle_ns=2.4237

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 50.486 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=50.486, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.65121, lock_margin_v=0.55502, tail_ua=492.03, core_ma=10.52, vfloor_v=0.19234, clamp_settle_ns=5.0222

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
