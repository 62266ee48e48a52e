"""Crossed-corner record"""

import re
import sys
from pathlib import Path


def rows_at(table, corner):
    """Rows of a signoff table.md that carry a figure, with their status."""
    found = []
    for line in table.read_text(errors="replace").splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Row", "---"):
            continue
        row, limit, worst, unit, where, _, _, status = cells
        if worst:
            found.append(f"| {row} | {limit} | {worst} {unit} | {status} |")
    return found


TITLES = {"crossed": "Crossed corners", "fast-hot": "Whole circuit at fast transistors and 105 C"}


def main(folder, target):
    root = Path(folder)
    if target not in TITLES:
        print(f"unknown make target {target}", file=sys.stderr)
        return 1
    runs = sorted(root.glob("*.status"))
    if not runs:
        print(f"no runs in {folder}", file=sys.stderr)
        return 1
    print(f"# {TITLES[target]}")
    print()
    print(f"Written by scripts/record_crossed.py from the runs of `make {target}`, one")
    print("`signoff sim signoff/crossed/crossed.toml BENCH --corner CORNER` each, on commit")
    print(f"{commit(root)}. The drawn core is simulated as extracted and every other block")
    print("from its schematic.")
    for status_file in runs:
        name = status_file.stem
        bench, corner = re.match(r"(.+?)_((?:ss|ff|tt).*)", name).groups()
        status = status_file.read_text().strip()
        print(f"\n## {bench} at {corner}\n")
        print(f"signoff sim exit status {status}" + ("" if status == "0" else " (FAILED)"))
        table = root / name / "spec" / "table.md"
        if not table.is_file():
            print("\nno table written")
        else:
            lines = rows_at(table, corner)
            if lines:
                print("\n| Row | Limit | Figure | Status |\n|---|---|---|---|")
                print("\n".join(lines))
            else:
                print("\nno row carries a figure")
        log = root / f"{name}.log"
        lines = log.read_text(errors="replace").splitlines() if log.is_file() else []
        printed = [line for line in lines if line.startswith(f"{bench} {corner}:")]
        print("\n" + ("\n".join(printed) if printed else "no figures printed"))
    return 0


def commit(root):
    """Commit of the runs, as the make target wrote it before they started."""
    path = root / "commit.txt"
    if not path.is_file():
        raise SystemExit(f"{path} is missing: the make target writes it before the runs")
    return path.read_text().strip()


if __name__ == "__main__":
    if len(sys.argv) != 3:
        print("usage: record_crossed.py FOLDER TARGET", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2]))
