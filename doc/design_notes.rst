Design notes
============

Each entry is a design failure met while building RAKTO, with its cause and the fix as built.

Simulation
----------

Whole-circuit transient too slow by a factor of twenty
   Cause: ngspice limits the internal step to the print step when no maximum step is given, so
   ``tran 2p`` forced a 2 ps step over the whole run (40 kit flip-flops took 342 s for 50 ns).
   Fix: the print step is 10 ps and the maximum step is given explicitly, so the step follows
   the truncation error (the same 40 flip-flops took 7 s for 20 ns).

PWL times rounded to a nanosecond
   Cause: the HIT source of the tdc bench wrote its PWL times in seconds with six digits, so
   points a few hundred nanoseconds into the run collapsed onto each other.
   Fix: PWL times are written in picoseconds with three decimals.
