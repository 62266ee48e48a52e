#!/usr/bin/env python3
"""Run the rakto_ctrl testbenches in Icarus and print their figures."""

import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = [os.path.join(ROOT, "rtl", "rakto_ctrl.sv")]
BENCHES = [
    ("rakto_ctrl_tb", "failures"),
    ("rakto_ctrl_reset_tb", "reset_unknowns"),
]


def run_bench(name, figure, work):
    source = os.path.join(ROOT, "tests", "logic", f"{name}.sv")
    image = os.path.join(work, name)

    # Compile with the RTL
    print(f"logic_bench: compiling {name}", flush=True)
    compiled = subprocess.run(["iverilog", "-g2012", "-o", image, *RTL, source],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        sys.stderr.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"logic_bench: {name} did not compile")

    # Simulate and read the result line
    print(f"logic_bench: running {name}", flush=True)
    result = subprocess.run(["vvp", "-n", image], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if not line.startswith("RESULT"):
            print(f"  {line}", flush=True)
    match = re.search(rf"^RESULT {figure} (\d+)$", result.stdout, re.MULTILINE)
    if result.returncode != 0 or match is None:
        sys.stderr.write(result.stderr)
        raise SystemExit(f"logic_bench: {name} gave no {figure} result")
    return int(match.group(1))


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise SystemExit(f"logic_bench: {tool} not found on PATH")

    with tempfile.TemporaryDirectory(prefix="logic_bench_") as work:
        figures = [(figure, run_bench(name, figure, work)) for name, figure in BENCHES]

    for figure, value in figures:
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
