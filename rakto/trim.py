"""Production trim search"""

import re
import sys
from pathlib import Path

CODES = 32
BINS = 32
WRAP_BIN = BINS - 1
MID_CODE = 16
TARGET_LSB = 1.0

# A higher TRIM code adds delay to the line-side feedback buffer. The loop then
# locks with a shorter line, so the last midpoint moves away from the next REF
# edge and the wrap bin widens: the wrap width must rise with the code.
SIGN = +1


class TrimError(Exception):
    """The trim search cannot give a code."""


def parse_histogram(text, name="histogram"):
    """Counts of output codes 0 to 31, one non-negative integer a line."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if len(lines) != BINS:
        raise TrimError(f"{name}: {len(lines)} lines, expected {BINS} (truncated or padded)")
    counts = []
    for number, line in enumerate(lines, start=1):
        field = line.strip()
        if not re.fullmatch(r"[0-9]+", field):
            raise TrimError(f"{name}: line {number} holds {field!r}, not a non-negative integer count")
        counts.append(int(field))
    if sum(counts) == 0:
        raise TrimError(f"{name}: empty histogram, no hits counted")
    return counts


def read_histogram(folder, code):
    path = Path(folder) / f"code_{code:02d}.txt"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise TrimError(f"{path}: missing histogram for trim code {code}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise TrimError(f"{path}: unreadable ({error})") from None
    return parse_histogram(text, str(path))


def wrap_width(counts):
    """Width of the wrap bin in LSB: its share of the hits times the number of bins."""
    total = sum(counts)
    if total == 0:
        raise TrimError("empty histogram, no hits counted")
    return counts[WRAP_BIN] * BINS / total


# Bins 2 to 27 stay whole while the last phases overlap the next REF edge by up to two LSB.
INNER_BINS = range(2, 28)


def span_wrap(counts):
    """Wrap width in LSB that the line's span implies, 32 less 31 times the mean inner bin.

    Past the lock the last phase crosses after the next REF edge. The bubble rule
    then reads the overlap as code 31 and takes it from codes 30 and 0, so the wrap
    bin holds the overlap and shrinks as the code rises toward the lock. The inner
    bins keep following the span through that fold, and this width turns negative
    there.
    """
    total = sum(counts)
    if total == 0:
        raise TrimError("empty histogram, no hits counted")
    inner = sum(counts[index] for index in INNER_BINS) * BINS / total / len(INNER_BINS)
    return BINS - (BINS - 1) * inner


def search(histogram, report=None, sign=SIGN):
    """Walk on the span's wrap to the lock side, then on the wrap bin to 1 LSB.

    histogram(code) returns the 32 counts taken at that code, and report(code,
    width, span) is called for every code read. The first walk starts at code 15
    and steps one code at a time toward a span's wrap of 1 LSB, which no fold of
    the last phase can mislead. The second starts where the first ends, where the
    wrap bin is whole, and steps the same way on the wrap bin itself. Each walk
    stops at the first code on the far side of the target and takes the nearer of
    the two codes beside the crossing. The second also reads one code past it, so
    that a reversal beside the choice is seen. The widths that a walk reads must
    rise with the code in the direction that sign gives, or the trim moves the
    wrap bin against the design.
    """
    readings = {}

    def read(code):
        if code not in readings:
            counts = histogram(code)
            readings[code] = (wrap_width(counts), span_wrap(counts))
            if report:
                report(code, *readings[code])
        return readings[code]

    def walk(start, which, name, past):
        widths = {}

        def width(code):
            if code not in widths:
                widths[code] = read(code)[which]
                check_order(widths, code, name)
            return widths[code]

        def short(code):
            return sign * (width(code) - TARGET_LSB) < 0

        # step toward the target until the width crosses it
        code = start
        below = short(code)
        step = sign if below else -sign
        while 0 <= code + step < CODES:
            after = code + step
            if short(after) != below:
                # read one code further, so that a reversal beside the choice is seen
                if past and 0 <= after + step < CODES:
                    width(after + step)
                return min((code, after), key=lambda near: (abs(widths[near] - TARGET_LSB), near))
            code = after
        return code

    def check_order(widths, code, name):
        codes = sorted(widths)
        for lower, higher in zip(codes, codes[1:]):
            if sign * (widths[higher] - widths[lower]) <= 0:
                raise TrimError(f"trim moves the {name} against the design's sign at code {code}: "
                                f"{widths[lower]:.3f} LSB at code {lower}, "
                                f"{widths[higher]:.3f} LSB at code {higher}")

    near = walk(MID_CODE - 1, 1, "span's wrap", past=False)
    return walk(near, 0, "wrap bin", past=True)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m rakto.trim FOLDER", file=sys.stderr)
        return 2
    folder = Path(argv[0])

    def report(code, width, span):
        print(f"code {code:2d}: wrap {width:.4f} LSB, span's wrap {span:.4f} LSB", flush=True)

    try:
        code = search(lambda code: read_histogram(folder, code), report)
    except TrimError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1
    print(f"trim_code = {code}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
