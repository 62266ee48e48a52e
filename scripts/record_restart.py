"""Restart bench record"""

import re
import sys
from pathlib import Path

LIMITS = {"periods": (1, 1), "relock_cycles": (None, 200)}


def verdict(name, value):
    low, high = LIMITS.get(name, (None, None))
    if low is None and high is None:
        return ""
    if (low is not None and value < low) or (high is not None and value > high):
        return "MISSED"
    return "met"


def main(folders):
    print("# Restart bench: 1 us supply ramp with EN high, lock, 1 ns EN-low pulse, relock")
    print("# Written by scripts/record_restart.py from the runs of `make restart` (schematic).")
    print("# Limits: periods 1 after the ramp and after the pulse, relock_cycles at most 200.")
    for folder in folders:
        logs = sorted(Path(folder).glob("spec/restart/*/command.log"))
        if not logs:
            print(f"\n{folder}: no run log, the bench did not run")
            continue
        for log in logs:
            corner = log.parent.name
            print(f"\n## {corner}")
            text = log.read_text(errors="replace")
            figures = re.findall(r"^([a-z_]+) = ([-0-9.e+]+)$", text, re.MULTILINE)
            for name, value in figures:
                mark = verdict(name, float(value))
                print(f"{name} = {value} {mark}".rstrip())
            missing = [name for name in ("periods", "relock_cycles")
                       if name not in [found for found, _ in figures]]
            for name in missing:
                print(f"{name}: no value (MISSED)")
            for line in text.splitlines():
                if line.startswith("[restart]"):
                    print(f"  {line}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
