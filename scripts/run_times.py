"""Wall time of every bench run of a signoff run"""

import sys
from pathlib import Path


def main(root):
    found = {path.parent for path in Path(root).glob("*/spec/**/*.log")}

    # count a command bench's own subfolders within its run
    folders = sorted(folder for folder in found if not any(parent in found for parent in folder.parents))
    if not folders:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    total = 0.0
    print("Wall time of each bench run, from its first to its last file. A deck run is one")
    print("ngspice thread, so its CPU time is at most this; the model runs up to three at once.")
    for folder in folders:
        times = [path.stat().st_mtime for path in folder.iterdir() if path.is_file()]
        span = max(times) - min(times)
        total += span
        print(f"{folder.relative_to(root)}: {span / 60:.1f} min")
    print(f"all runs: {total / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff"))
