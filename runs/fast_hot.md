# Whole circuit at fast transistors and 105 C

Written by scripts/record_crossed.py from the runs of `make fast-hot`, one
`signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each, on commit
4d5fdd5. The drawn core is simulated as extracted and every other block
from its schematic.

## tdc at ff_hot_1v62

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Lock time from loop reset release, REF cycles (transistors) | at most 200 | 62 cycles | met on the schematic |
| Control voltage at lock, above the range floor (transistors) | at least 0.25 | 0.9486 V | met on the schematic |
| Supply minus control voltage at lock (transistors) | at least 0.3 | 0.6714 V | met on the schematic |
| Wrap bin, last midpoint to the next REF edge at phase 0, from crossing times at the latch inputs (transistors) | at least 0.7, at most 1.3 | 0.9027 LSB | met on the schematic |
| Distinct codes in the HIT sweep at typical (transistors) | at least 32 | 32 codes | met on the schematic |
| Backward code steps in the HIT sweep at typical (transistors) | at most 0 | 0 steps | met on the schematic |
| Distinct codes in the HIT sweep (transistors) | at least 32 | 32 codes | met on the schematic |
| Backward code steps in the HIT sweep (transistors) | at most 0 | 0 steps | met on the schematic |
| Supply current, locked, HIT at 200 MHz (transistors) | at most 14 | 11.524 mA | met on the schematic |
| Supply current, stretch goal (transistors) | at most 9 | 11.524 mA | missed on the schematic (stretch) |
| Mean absolute difference of model and crossing-time bin widths | at most 0.15 | 0.0105 LSB | met on the schematic |
| Loop reset released after EN rises, so the whole-circuit run stays short (transistors) | at most 40 | 29.75 ns | met on the schematic |

tdc ff_hot_1v62: trim_code=18, model_wrap_lsb=0.975, restarts=0, release_ns=29.75, lock_cycles=62, bin00_lsb=1.0191, bin01_lsb=1.0445, bin02_lsb=0.9748, bin03_lsb=1.026, bin04_lsb=0.9594, bin05_lsb=1.0223, bin06_lsb=0.9573, bin07_lsb=1.0286, bin08_lsb=0.9843, bin09_lsb=1.0684, bin10_lsb=0.9674, bin11_lsb=1.0317, bin12_lsb=0.9723, bin13_lsb=1.0378, bin14_lsb=0.9635, bin15_lsb=1.0307, bin16_lsb=0.9623, bin17_lsb=1.0294, bin18_lsb=0.9584, bin19_lsb=1.0235, bin20_lsb=0.9544, bin21_lsb=1.0216, bin22_lsb=0.9545, bin23_lsb=1.0242, bin24_lsb=0.9595 and 27 more

## tdc at ff_hot_1v98

signoff sim exit status 0

| Row | Limit | Figure | Status |
|---|---|---|---|
| Lock time from loop reset release, REF cycles (transistors) | at most 200 | 81 cycles | met on the schematic |
| Control voltage at lock, above the range floor (transistors) | at least 0.25 | 1.3434 V | met on the schematic |
| Supply minus control voltage at lock (transistors) | at least 0.3 | 0.6366 V | met on the schematic |
| Wrap bin, last midpoint to the next REF edge at phase 0, from crossing times at the latch inputs (transistors) | at least 0.7, at most 1.3 | 1.0645 LSB | met on the schematic |
| Distinct codes in the HIT sweep at typical (transistors) | at least 32 | 32 codes | met on the schematic |
| Backward code steps in the HIT sweep at typical (transistors) | at most 0 | 0 steps | met on the schematic |
| Distinct codes in the HIT sweep (transistors) | at least 32 | 32 codes | met on the schematic |
| Backward code steps in the HIT sweep (transistors) | at most 0 | 0 steps | met on the schematic |
| Supply current, locked, HIT at 200 MHz (transistors) | at most 14 | 13.649 mA | met on the schematic |
| Supply current, stretch goal (transistors) | at most 9 | 13.649 mA | missed on the schematic (stretch) |
| Mean absolute difference of model and crossing-time bin widths | at most 0.15 | 0.0116 LSB | met on the schematic |
| Loop reset released after EN rises, so the whole-circuit run stays short (transistors) | at most 40 | 27.07 ns | met on the schematic |

tdc ff_hot_1v98: trim_code=21, model_wrap_lsb=0.9868, restarts=0, release_ns=27.07, lock_cycles=81, bin00_lsb=1.0266, bin01_lsb=1.0311, bin02_lsb=0.9752, bin03_lsb=1.014, bin04_lsb=0.9584, bin05_lsb=1.0105, bin06_lsb=0.9576, bin07_lsb=1.0156, bin08_lsb=0.9847, bin09_lsb=1.0541, bin10_lsb=0.9651, bin11_lsb=1.016, bin12_lsb=0.9758, bin13_lsb=1.0274, bin14_lsb=0.9657, bin15_lsb=1.019, bin16_lsb=0.9641, bin17_lsb=1.0188, bin18_lsb=0.9591, bin19_lsb=1.0121, bin20_lsb=0.9555, bin21_lsb=1.0084, bin22_lsb=0.9542, bin23_lsb=1.01, bin24_lsb=0.9595 and 27 more
