"""Bin width plot from tdc runs"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def bins(log_path):
    text = Path(log_path).read_text(errors="replace")
    found = dict(re.findall(r"^bin(\d\d)_lsb = ([-0-9.e+]+)$", text, re.MULTILINE))
    if len(found) != 32:
        raise SystemExit(f"plot_bins: {log_path} has {len(found)} of 32 bin widths")
    return [float(found[f"{index:02d}"]) for index in range(32)]


def main(output, runs):
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)

    # one line for each corner run
    for run in runs:
        label, path = run.split("=", 1)
        widths = bins(path)
        print(f"plot_bins: {label} from {path}")
        axes.plot(range(32), widths, marker="o", markersize=3, label=label)

    axes.axhspan(0.7, 1.3, color="0.9", zorder=0)
    axes.set_xlabel("bin (31 is the wrap bin)")
    axes.set_ylabel("width (LSB)")
    axes.set_title("Crossing-time bin widths, tdc bench, extracted core, model trim code")
    axes.set_ylim(0, 2)
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(output)
    print(f"plot_bins: wrote {output}")
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print("usage: plot_bins.py OUTPUT.png LABEL=COMMAND_LOG ...", file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
