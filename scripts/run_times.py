"""Wall and CPU time of every bench run of a signoff run"""

import re
import sys
from pathlib import Path


def cpu_minutes(folder):
    """CPU minutes that a command bench printed, or None for a deck."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = re.findall(r"^cpu_minutes = ([0-9.]+)\s*$", log.read_text(errors="replace"), re.MULTILINE)
    return float(found[-1]) if found else None


def main(root):
    found = {path.parent for path in Path(root).glob("*/spec/**/*.log")}

    # count a command bench's own subfolders within its run
    folders = sorted(folder for folder in found if not any(parent in found for parent in folder.parents))
    if not folders:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    wall_total = 0.0
    print("Wall time of each bench run, from its first to its last file, and the CPU time")
    print("that a command bench prints. A deck runs as one ngspice thread, so its CPU time")
    print("is at most its wall time. A command bench that failed prints no CPU time.")
    for folder in folders:
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        span = max(times) - min(times)
        wall_total += span
        cpu = cpu_minutes(folder)
        cpu_text = "" if cpu is None else f", {cpu:.1f} CPU min"
        print(f"{folder.relative_to(root)}: {span / 60:.1f} min{cpu_text}")
    print(f"all runs: {wall_total / 60:.1f} min of wall time")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
