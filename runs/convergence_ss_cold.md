# Convergence of the charge-balance decks at ss_cold

Commit 6cd8cca, corner ss_cold, schematic blocks with the extracted core. A setting holds when every lock-point figure moves by at most 1 ps against the chosen run.

| Deck | Run | Settings | Figure | Value (ps) | Shift (ps) | Result |
|---|---|---|---|---|---|---|
| model | chosen | gear, 10 ps | static_error_ps | -19.09 | - | reference, exit 0, CPU 376 s |
| model | chosen | gear, 10 ps | loop_lock_below_ps | -14.00 | - | reference, exit 0, CPU 376 s |
| model | chosen | gear, 10 ps | loop_lock_above_ps | -12.74 | - | reference, exit 0, CPU 376 s |
| model | half step | gear, 5 ps | static_error_ps | -18.25 | +0.85 | within 1 ps, exit 0, CPU 602 s |
| model | half step | gear, 5 ps | loop_lock_below_ps | -13.10 | +0.90 | within 1 ps, exit 0, CPU 602 s |
| model | half step | gear, 5 ps | loop_lock_above_ps | -12.00 | +0.74 | within 1 ps, exit 0, CPU 602 s |
| model | other method | trap, 10 ps | static_error_ps | -18.34 | +0.76 | within 1 ps, exit 0, CPU 389 s |
| model | other method | trap, 10 ps | loop_lock_below_ps | -13.16 | +0.84 | within 1 ps, exit 0, CPU 389 s |
| model | other method | trap, 10 ps | loop_lock_above_ps | -11.95 | +0.79 | within 1 ps, exit 0, CPU 389 s |
| pfd_cp | chosen | gear, 5 ps | static_offset_lock_ps | -17.19 | - | reference, exit 0, CPU 155 s |
| pfd_cp | half step | gear, 2.5 ps | static_offset_lock_ps | -17.50 | -0.31 | within 1 ps, exit 0, CPU 312 s |
| pfd_cp | other method | trap, 5 ps | static_offset_lock_ps | -17.50 | -0.31 | within 1 ps, exit 0, CPU 174 s |

0 figure(s) missing or moved by more than 1 ps.
