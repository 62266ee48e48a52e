# Crossed corners

Written by scripts/record_crossed.py from the runs of `make crossed`, one
`signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each, on commit
4d5fdd5. The drawn core is simulated as extracted and every other block
from its schematic.

## bias_loop at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 74.838 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.62469 fraction | met on the schematic |

bias_loop ff_cold_rc_high: vctrl_lock_v=1.1792, loop_gain_db=-14.831, phase_margin_deg=74.838..79.715, unity_gain_mhz=202.62..316.59, regulated_edge_v=0.50409, tau_edge_ps=29.321, delay_headroom=0.62469

## bias_loop at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 75.922 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.37907 fraction | met on the schematic |

bias_loop ff_hot_1v62: vctrl_lock_v=0.92609, loop_gain_db=-5.6105, phase_margin_deg=75.922..82.809, unity_gain_mhz=130.58..184.96, regulated_edge_v=0.56691, tau_edge_ps=48.51, delay_headroom=0.37907

## bias_loop at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 71.549 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.49522 fraction | met on the schematic |

bias_loop ff_hot_1v98: vctrl_lock_v=1.3266, loop_gain_db=-22.112, phase_margin_deg=71.549..81.119, unity_gain_mhz=181.27..230.63, regulated_edge_v=0.73784, tau_edge_ps=39.436, delay_headroom=0.49522

## bias_loop at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 70.489 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.52269 fraction | met on the schematic |

bias_loop ss_cold_1v98: vctrl_lock_v=0.93207, loop_gain_db=-7.6583, phase_margin_deg=70.489..76.216, unity_gain_mhz=178.45..349.99, regulated_edge_v=0.38854, tau_edge_ps=37.29, delay_headroom=0.52269

## bias_loop at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Phase margin of the replica-bias amplifier loop (transistors) | at least 60 | 68.763 deg | met on the schematic |
| 1 - cell delay at the lower edge of the regulated range (20 dB of bias loop gain) / 78.125 ps (transistors) | at least 0.25 | 0.2846 fraction | met on the schematic |

bias_loop ss_hot_rc_low: vctrl_lock_v=0.66744, loop_gain_db=-1.9966, phase_margin_deg=68.763..76.956, unity_gain_mhz=114.95..233.91, regulated_edge_v=0.38371, tau_edge_ps=55.891, delay_headroom=0.2846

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

## bias_ready at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| EN rising to bias_ready at a steady supply, the core and the loop capacitor as load (transistors) | at most 35 | 21.94 ns | met on the schematic |

bias_ready ff_hot_1v98: supply_ok_ns=5.6924, replica_ok_ns=11.412, ready_ns=21.94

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

## bias_startup at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Replica bias settled within 1 % after EN rises from zero current (transistors) | at most 50 | 24.085 ns | met on the schematic |
| vctrl settles from 0 V to V_floor before the loop reset can end, 4 REF cycles after bias_ready (transistors) | at least 0 | 3.906 ns | met on the schematic |

bias_startup ff_hot_1v98: settle_ns=24.085, ramp_ready_ns=-171.36, ready_vdd_v=1.4427, floor_settle_ns=22.034, floor_margin_ns=3.906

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

## bias_trip at ff_hot_1v98

signoff sim exit status 1 (FAILED)

| Row | Limit | Figure | Status |
|---|---|---|---|
| Supply at which bias_ready rises again after a droop, 30 mV below the lowest supply (transistors, mismatch) | at most 1.59 | 1.4274 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_cold (transistors, mismatch) | at least 1.41 | 1.3693 V | missed on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ss_hot (transistors, mismatch) | at least 1.34 | 1.3693 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of tt (transistors, mismatch) | at least 1.28 | 1.3693 V | met on the schematic |
| Supply at which bias_ready falls, above the one-period start limit of ff_cold (transistors, mismatch) | at least 1.22 | 1.3693 V | met on the schematic |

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

## capture at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Wrong bits of the capture array against imitated phases (transistors) | at most 0 | 0 bits | met on the schematic |
| HIT rising to the last Q that changes, Q valid 0.5 ns after HIT in the port table (transistors) | at most 500 | 224.85 ps | met on the schematic |

capture ff_hot_1v98: latch_cm_v=1.5637, latch_drop_v=0.41627, hit_skew_ps=0.06, clk_to_q_ps=224.85, late_margin_ps=300.68, code_errors=0, capture_ma=2.8534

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

## fbbuf at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Input crossing to the rising output at trim code 0, 800 MHz taps, PFD and 22 fF of wire as load (transistors) | at most 150 | 124.8 ps | met on the schematic |
| Rising output edge from 10 to 90 % at trim code 0 into the PFD and 22 fF of wire (transistors) | at most 100 | 55.524 ps | met on the schematic |
| Feedback delay moves the same way at every trim step (transistors) | at least 1 | 1 flag | met on the schematic |

fbbuf ff_hot_1v98: delay_ps=152.1, delay_code0_ps=124.8, edge_code0_ps=55.524, edge_code31_ps=72.404, trim_step_ps=1.5938, trim_range_ps=49.409, trim_monotonic=1, fbbuf_ua=318.04, high_ps=697.47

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
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 25.49 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | 0.30899 ps | met on the schematic |

line ff_cold_rc_high: tau_floor_ps=25.49, vtp_v=0.32061, usable_top_v=1.5094, vctrl_lock_v=1.1798, lock_margin_v=0.3296, tail_ua=491.55, core_ma=10.055, alternation_lsb=0.01582, midpoint_error_ps=0.30899, vfloor_v=0.29388, clamp_settle_ns=2.8133

## line at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 36.899 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -1.0792 ps | met on the schematic |

line ff_hot_1v62: tau_floor_ps=36.899, vtp_v=0.099046, usable_top_v=1.3709, vctrl_lock_v=0.92612, lock_margin_v=0.44483, tail_ua=455.6, core_ma=9.272, alternation_lsb=-0.055252, midpoint_error_ps=-1.0792, vfloor_v=0.19538, clamp_settle_ns=4.0268

## line at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 30.507 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.8269 ps | met on the schematic |

line ff_hot_1v98: tau_floor_ps=30.507, vtp_v=0.099046, usable_top_v=1.7309, vctrl_lock_v=1.3268, lock_margin_v=0.40414, tail_ua=472.98, core_ma=9.8047, alternation_lsb=-0.042338, midpoint_error_ps=-0.8269, vfloor_v=0.28453, clamp_settle_ns=2.8645

## line at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 34.019 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.0085833 ps | met on the schematic |

line ss_cold_1v98: tau_floor_ps=34.019, vtp_v=0.51238, usable_top_v=1.3176, vctrl_lock_v=0.93219, lock_margin_v=0.38543, tail_ua=600.24, core_ma=12.141, alternation_lsb=-0.00043947, midpoint_error_ps=-0.0085833, vfloor_v=0.29357, clamp_settle_ns=2.4192

## line at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Cell delay at vctrl = V_floor with full load, so the start delay stays below one period (transistors) | at most 66 | 49.316 ps | met on the schematic |
| Odd phase against the midpoint of its two taps at the lock vctrl: half the mean even bin minus the mean odd bin, wrap bin left out (transistors) | at least -2, at most 2 | -0.63529 ps | met on the schematic |

line ss_hot_rc_low: tau_floor_ps=49.316, vtp_v=0.26377, usable_top_v=1.2062, vctrl_lock_v=0.6676, lock_margin_v=0.53863, tail_ua=578.14, core_ma=11.627, alternation_lsb=-0.032527, midpoint_error_ps=-0.63529, vfloor_v=0.1922, clamp_settle_ns=5.0278

## pfd_cp at ff_cold_rc_high

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -8.1865 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 0.97697 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 38.59 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 37.039 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.083633 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.084911 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0153 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 115.91 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_cold_rc_high: gain_lead_low_fc_ps=0.075705, gain_lag_low_fc_ps=0.067106, gain_sides_low=1.1281, gain_ratio=0.97697..1.0205, gain_ratio_40ps=0.7892..0.97697, charge_errors=0, static_offset_low_ps=17.003, charge_lead_fc=38.59..47.187, discharge_lag_fc=37.039..52.544, gain_lead_lock_fc_ps=0.083633, gain_lag_lock_fc_ps=0.084911, gain_sides_lock=1.0153, static_offset_lock_ps=-8.1865, gain_lead_top_fc_ps=0.075548, gain_lag_top_fc_ps=0.07785, gain_sides_top=1.0305, static_offset_top_ps=-13.126, reset_width_ps=115.91, icp_up_ua=84.358, icp_dn_ua=77.905, cp_mismatch_pct=7.9538, pfd_cp_current_ua=551.74, clamp_settle_ns=3.9038, arm_ok=1

## pfd_cp at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | 5.5646 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0686 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 40.225 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 42.988 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10006 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.095667 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0459 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 147.88 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_hot_1v62: gain_lead_low_fc_ps=0.086174, gain_lag_low_fc_ps=0.078821, gain_sides_low=1.0933, gain_ratio=1.0686..1.1266, gain_ratio_40ps=0.93424..1.0668, charge_errors=0, static_offset_low_ps=38.562, charge_lead_fc=40.225..50.71, discharge_lag_fc=42.988..57.325, gain_lead_lock_fc_ps=0.10006, gain_lag_lock_fc_ps=0.095667, gain_sides_lock=1.0459, static_offset_lock_ps=5.5646, gain_lead_top_fc_ps=0.075579, gain_lag_top_fc_ps=0.082614, gain_sides_top=1.0931, static_offset_top_ps=-37.498, reset_width_ps=147.88, icp_up_ua=91.25, icp_dn_ua=93.214, cp_mismatch_pct=-2.1292, pfd_cp_current_ua=484.95, clamp_settle_ns=2.9389, arm_ok=1

## pfd_cp at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | 3.559 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0353 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 37.228 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 38.697 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.091494 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.093476 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0217 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 117.91 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ff_hot_1v98: gain_lead_low_fc_ps=0.079676, gain_lag_low_fc_ps=0.071869, gain_sides_low=1.1086, gain_ratio=1.0353..1.1813, gain_ratio_40ps=0.8736..1.0636, charge_errors=0, static_offset_low_ps=31.497, charge_lead_fc=37.228..50.117, discharge_lag_fc=38.697..52.759, gain_lead_lock_fc_ps=0.091494, gain_lag_lock_fc_ps=0.093476, gain_sides_lock=1.0217, static_offset_lock_ps=3.559, gain_lead_top_fc_ps=0.067557, gain_lag_top_fc_ps=0.07831, gain_sides_top=1.1592, static_offset_top_ps=-21.059, reset_width_ps=117.91, icp_up_ua=87.855, icp_dn_ua=82.225, cp_mismatch_pct=6.6207, pfd_cp_current_ua=603.93, clamp_settle_ns=3.7608, arm_ok=1

## pfd_cp at ss_cold_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -9.4219 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0457 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 45.818 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 45.473 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10332 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10288 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0043 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 136.39 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_cold_1v98: gain_lead_low_fc_ps=0.091734, gain_lag_low_fc_ps=0.07917, gain_sides_low=1.1587, gain_ratio=1.0457..1.1288, gain_ratio_40ps=0.76543..0.97855, charge_errors=0, static_offset_low_ps=16.819, charge_lead_fc=45.818..58.171, discharge_lag_fc=45.473..64.226, gain_lead_lock_fc_ps=0.10332, gain_lag_lock_fc_ps=0.10288, gain_sides_lock=1.0043, static_offset_lock_ps=-9.4219, gain_lead_top_fc_ps=0.099013, gain_lag_top_fc_ps=0.099196, gain_sides_top=1.0018, static_offset_top_ps=-12.463, reset_width_ps=136.39, icp_up_ua=101.28, icp_dn_ua=95.021, cp_mismatch_pct=6.3768, pfd_cp_current_ua=578.49, clamp_settle_ns=4.1038, arm_ok=1

## pfd_cp at ss_hot_rc_low

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Static phase offset of PFD and charge pump at the lock vctrl of each corner (transistors) | at least -25, at most 25 | -0.6534 ps | met on the schematic |
| Smallest charge gain within +-10 ps over the mean gain from 50 to 100 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 0.5 | 1.0002 ratio | met on the schematic |
| Charge per cycle not falling with phase error, or of the wrong sign beyond 50 ps, from -T/2 to +T/2 at V_floor, the lock vctrl and the usable top (transistors) | at most 0 | 0 steps | met on the schematic |
| Charge per cycle with fb 620 ps ahead of REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 57.23 fC | met on the schematic |
| Charge per cycle taken from vctrl with fb 620 ps behind REF, at least half of 100 uA x 620 ps, at V_floor, the lock vctrl and the usable top (transistors) | at least 31 | 51.26 fC | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps ahead of REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.11621 fC/ps | met on the schematic |
| Incremental charge gain with fb 0 to 40 ps behind REF at the lock vctrl, 100 uA within 30 % (transistors, pump biased by rakto_bias) | at least 0.07, at most 0.13 | 0.10918 fC/ps | met on the schematic |
| Larger over smaller of the two incremental charge gains at the lock vctrl (transistors) | at least 1, at most 1.5 | 1.0645 ratio | met on the schematic |
| PFD reset pulse width (transistors) | at least 100, at most 200 | 178.86 ps | met on the schematic |
| After the loop reset, feedback edge k pairs with REF edge k+1 (transistors) | at least 1 | 1 flag | met on the schematic |

pfd_cp ss_hot_rc_low: gain_lead_low_fc_ps=0.1018, gain_lag_low_fc_ps=0.089472, gain_sides_low=1.1378, gain_ratio=1.0002..1.0628, gain_ratio_40ps=0.98054..1.0392, charge_errors=0, static_offset_low_ps=34.231, charge_lead_fc=57.23..60.859, discharge_lag_fc=51.26..69.162, gain_lead_lock_fc_ps=0.11621, gain_lag_lock_fc_ps=0.10918, gain_sides_lock=1.0645, static_offset_lock_ps=-0.6534, gain_lead_top_fc_ps=0.10805, gain_lag_top_fc_ps=0.10737, gain_sides_top=1.0064, static_offset_top_ps=-17.215, reset_width_ps=178.86, icp_up_ua=109.23, icp_dn_ua=111.08, cp_mismatch_pct=-1.6795, pfd_cp_current_ua=498.43, clamp_settle_ns=2.9909, arm_ok=1

## refin at ff_cold_rc_high

signoff sim exit status 0

no row carries a figure

refin ff_cold_rc_high: edge_skew_ps=6.094, refin_ma=0.056413

## refin at ff_hot_1v62

signoff sim exit status 0

no row carries a figure

refin ff_hot_1v62: edge_skew_ps=3.202, refin_ma=0.047422

## refin at ff_hot_1v98

signoff sim exit status 0

no row carries a figure

refin ff_hot_1v98: edge_skew_ps=2.111, refin_ma=0.059065

## refin at ss_cold_1v98

signoff sim exit status 0

no row carries a figure

refin ss_cold_1v98: edge_skew_ps=2.99, refin_ma=0.054721

## refin at ss_hot_rc_low

signoff sim exit status 0

no row carries a figure

refin ss_hot_rc_low: edge_skew_ps=9.248, refin_ma=0.045372
