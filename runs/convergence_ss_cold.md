# Convergence of the charge-balance decks at ss_cold

Commit 8b7c63b, corner ss_cold, schematic blocks with the extracted core. A setting holds when every lock-point figure moves by at most 1 ps against the chosen run.

| Deck | Run | Settings | Figure | Value (ps) | Shift (ps) | Result |
|---|---|---|---|---|---|---|
| model | chosen | gear, 10 ps | static_error_ps | -13.32 | - | reference, exit 0, CPU 407 s |
| model | chosen | gear, 10 ps | loop_lock_below_ps | -8.90 | - | reference, exit 0, CPU 407 s |
| model | chosen | gear, 10 ps | loop_lock_above_ps | -7.59 | - | reference, exit 0, CPU 407 s |
| model | half step | gear, 5 ps | static_error_ps | -12.98 | +0.34 | within 1 ps, exit 0, CPU 676 s |
| model | half step | gear, 5 ps | loop_lock_below_ps | -8.18 | +0.72 | within 1 ps, exit 0, CPU 676 s |
| model | half step | gear, 5 ps | loop_lock_above_ps | -6.83 | +0.76 | within 1 ps, exit 0, CPU 676 s |
| model | other method | trap, 10 ps | static_error_ps | -12.59 | +0.73 | within 1 ps, exit 0, CPU 517 s |
| model | other method | trap, 10 ps | loop_lock_below_ps | -7.97 | +0.93 | within 1 ps, exit 0, CPU 517 s |
| model | other method | trap, 10 ps | loop_lock_above_ps | -6.82 | +0.78 | within 1 ps, exit 0, CPU 517 s |
| pfd_cp | chosen | gear, 5 ps | static_offset_lock_ps | -11.22 | - | reference, exit 0, CPU 174 s |
| pfd_cp | half step | gear, 2.5 ps | static_offset_lock_ps | -12.19 | -0.97 | within 1 ps, exit 0, CPU 273 s |
| pfd_cp | other method | trap, 5 ps | static_offset_lock_ps | -12.03 | -0.81 | within 1 ps, exit 0, CPU 166 s |

0 figure(s) missing or moved by more than 1 ps.
