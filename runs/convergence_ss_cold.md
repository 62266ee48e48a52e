# Convergence of the charge-balance decks at ss_cold

Commit 81fcb94, corner ss_cold, schematic blocks with the extracted core. A setting holds when every lock-point figure moves by at most 1 ps against the chosen run.

| Deck | Run | Settings | Figure | Value (ps) | Shift (ps) | Result |
|---|---|---|---|---|---|---|
| model | chosen | gear, 10 ps | static_error_ps | -18.48 | - | reference, exit 0, CPU 391 s |
| model | chosen | gear, 10 ps | loop_lock_below_ps | -9.65 | - | reference, exit 0, CPU 391 s |
| model | chosen | gear, 10 ps | loop_lock_above_ps | -9.26 | - | reference, exit 0, CPU 391 s |
| model | half step | gear, 5 ps | static_error_ps | -17.48 | +1.01 | moved, exit 0, CPU 578 s |
| model | half step | gear, 5 ps | loop_lock_below_ps | -8.70 | +0.96 | within 1 ps, exit 0, CPU 578 s |
| model | half step | gear, 5 ps | loop_lock_above_ps | -8.23 | +1.02 | moved, exit 0, CPU 578 s |
| model | other method | trap, 10 ps | static_error_ps | -17.18 | +1.31 | moved, exit 0, CPU 391 s |
| model | other method | trap, 10 ps | loop_lock_below_ps | -8.18 | +1.48 | moved, exit 0, CPU 391 s |
| model | other method | trap, 10 ps | loop_lock_above_ps | -7.82 | +1.44 | moved, exit 0, CPU 391 s |
| pfd_cp | chosen | gear, 5 ps | static_offset_lock_ps | -9.37 | - | reference, exit 0, CPU 202 s |
| pfd_cp | half step | gear, 2.5 ps | static_offset_lock_ps | -10.00 | -0.63 | within 1 ps, exit 0, CPU 371 s |
| pfd_cp | other method | trap, 5 ps | static_offset_lock_ps | -9.97 | -0.60 | within 1 ps, exit 0, CPU 226 s |

5 figure(s) missing or moved by more than 1 ps.
