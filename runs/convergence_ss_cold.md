# Convergence of the charge-balance decks at ss_cold

Commit 4b3ded7, corner ss_cold, schematic blocks with the extracted core. A setting holds when every lock-point figure moves by at most 1 ps against the chosen run.

| Deck | Run | Settings | Figure | Value (ps) | Shift (ps) | Result |
|---|---|---|---|---|---|---|
| model | chosen | gear, 20 ps | static_error_ps | -9.53 | - | reference, exit 0, CPU 493 s |
| model | chosen | gear, 20 ps | loop_lock_below_ps | -5.79 | - | reference, exit 0, CPU 493 s |
| model | chosen | gear, 20 ps | loop_lock_above_ps | -4.66 | - | reference, exit 0, CPU 493 s |
| model | half step | gear, 10 ps | static_error_ps | -14.15 | -4.62 | moved, exit 0, CPU 689 s |
| model | half step | gear, 10 ps | loop_lock_below_ps | -10.04 | -4.25 | moved, exit 0, CPU 689 s |
| model | half step | gear, 10 ps | loop_lock_above_ps | -8.35 | -3.68 | moved, exit 0, CPU 689 s |
| model | other method | trap, 20 ps | static_error_ps | -15.81 | -6.28 | moved, exit 0, CPU 453 s |
| model | other method | trap, 20 ps | loop_lock_below_ps | -12.77 | -6.99 | moved, exit 0, CPU 453 s |
| model | other method | trap, 20 ps | loop_lock_above_ps | -4.00 | +0.67 | within 1 ps, exit 0, CPU 453 s |
| pfd_cp | chosen | gear, 5 ps | static_offset_lock_ps | -11.22 | - | reference, exit 0, CPU 260 s |
| pfd_cp | half step | gear, 2.5 ps | static_offset_lock_ps | -12.19 | -0.97 | within 1 ps, exit 0, CPU 492 s |
| pfd_cp | other method | trap, 5 ps | static_offset_lock_ps | -12.03 | -0.81 | within 1 ps, exit 0, CPU 308 s |

5 figure(s) missing or moved by more than 1 ps.
