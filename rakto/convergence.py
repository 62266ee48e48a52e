"""Convergence record of the charge-balance decks"""

import re
import subprocess
import sys
from pathlib import Path

LIMIT_PS = 1.0

# run folder, deck, setting, and the figures that place the lock point
RUNS = [
    ("model_chosen", "model", "chosen"),
    ("model_half", "model", "half step"),
    ("model_other", "model", "other method"),
    ("pfd_cp_chosen", "pfd_cp", "chosen"),
    ("pfd_cp_half", "pfd_cp", "half step"),
    ("pfd_cp_other", "pfd_cp", "other method"),
]
FIGURES = {
    "model": ["static_error_ps", "loop_lock_below_ps", "loop_lock_above_ps"],
    "pfd_cp": ["static_offset_lock_ps"],
}


class ConvergenceError(Exception):
    """A run folder cannot be read."""


def read_figures(text, names):
    """Last value printed under each name, None where a name is missing."""
    found = {}
    for name in names:
        values = re.findall(rf"^{name}\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)
        found[name] = float(values[-1]) if values else None
    return found


def run_log(folder, deck):
    """The log that the deck's own run wrote inside a signoff sim folder."""
    name = "command.log" if deck == "model" else "run.log"
    logs = sorted((folder / "spec" / deck).glob(f"*/{name}"))
    if len(logs) != 1:
        raise ConvergenceError(f"{folder}: expected one {name}, found {len(logs)}")
    return logs[0].read_text(errors="replace")


def settings_of(text):
    match = re.search(r"charge-balance decks: (\w+), maximum step ([0-9.]+) ps", text) or \
        re.search(r"progress: gear (\d), maximum step ([-+0-9.eE]+) s", text)
    if not match:
        return "not printed"
    method, step = match.groups()
    if method in ("0", "1"):
        method, step = ("gear" if method == "1" else "trap"), float(step) * 1e12
    return f"{method}, {float(step):g} ps"


def cpu_of(text):
    match = re.search(r"^cpu_minutes = ([0-9.]+)", text, re.MULTILINE)
    if match:
        return f"{float(match.group(1)) * 60:.0f} s"
    match = re.search(r"Total (?:analysis|elapsed) time \(seconds\) = ([0-9.]+)", text)
    return f"{float(match.group(1)):.0f} s" if match else "-"


def table(root):
    """Rows of the record: every figure of every run, its shift from the chosen run."""
    rows, chosen, failures = [], {}, 0
    for folder, deck, label in RUNS:
        path = root / folder
        status = (root / f"{folder}.status").read_text().strip() \
            if (root / f"{folder}.status").exists() else "missing"
        try:
            text = run_log(path, deck)
        except ConvergenceError as error:
            rows.append((deck, label, "-", "-", "-", "-", f"failed: {error}"))
            failures += 1
            continue
        figures = read_figures(text, FIGURES[deck])
        for name, value in figures.items():
            if label == "chosen":
                chosen[name] = value
            reference = chosen.get(name)
            if value is None:
                shift, verdict = "-", "no figure"
                failures += 1
            elif label == "chosen":
                shift, verdict = "-", "reference"
            elif reference is None:
                shift, verdict = "-", "no reference"
                failures += 1
            else:
                moved = value - reference
                shift = f"{moved:+.2f}"
                verdict = "within 1 ps" if abs(moved) <= LIMIT_PS else "moved"
                failures += abs(moved) > LIMIT_PS
            value_text = "-" if value is None else f"{value:+.2f}"
            rows.append((deck, label, settings_of(text), name, value_text, shift,
                         f"{verdict}, exit {status}, CPU {cpu_of(text)}"))
    return rows, failures


def main(argv):
    if len(argv) != 3:
        print("usage: python3 -m rakto.convergence FOLDER CORNER", file=sys.stderr)
        return 2
    root, corner = Path(argv[1]), argv[2]
    if not root.is_dir():
        print(f"no run folder {root}", file=sys.stderr)
        return 1
    # take the commit that the runs started from, else the one checked out now
    stamp = root / "commit.txt"
    commit = stamp.read_text().strip() if stamp.exists() else subprocess.run(
        ["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    commit = commit or "unknown"
    print(f"progress: reading {root}", file=sys.stderr)
    rows, failures = table(root)
    print(f"# Convergence of the charge-balance decks at {corner}\n")
    print(f"Commit {commit}, corner {corner}, schematic blocks with the extracted core. "
          f"A setting holds when every lock-point figure moves by at most {LIMIT_PS:g} ps "
          "against the chosen run.\n")
    print("| Deck | Run | Settings | Figure | Value (ps) | Shift (ps) | Result |")
    print("|---|---|---|---|---|---|---|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print(f"\n{failures} figure(s) missing or moved by more than {LIMIT_PS:g} ps.")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
