"""Trim search known answers"""

from pathlib import Path

import numpy as np
import pytest

from rakto import model, trim
from rakto.trim import TrimError

HITS = 1 << 20


def histogram(wrap_lsb, hits=HITS):
    """Counts with the wrap bin at wrap_lsb and the rest shared evenly."""
    wrap = round(wrap_lsb * hits / 32)
    rest = hits - wrap
    counts = [rest // 31] * 31 + [wrap]
    counts[0] += rest - sum(counts[:31])
    return counts


def linear_wrap(code, first=0.55, step=0.037):
    return first + step * code


def write_folder(folder, width_of_code, codes=range(32)):
    for code in codes:
        counts = histogram(width_of_code(code))
        (folder / f"code_{code:02d}.txt").write_text("\n".join(map(str, counts)) + "\n")


def test_known_histograms_give_known_code(tmp_path, capsys):
    print("trim search on a wrap bin of 0.55 + 0.037 code LSB")
    write_folder(tmp_path, linear_wrap)
    assert trim.main([str(tmp_path)]) == 0
    output = capsys.readouterr().out
    # 1 LSB lies at code 12.16, so 12 is nearest
    assert output.strip().endswith("trim_code = 12")
    assert "code 12: wrap 0.9940 LSB" in output


def test_nearer_code_is_taken_on_either_side():
    print("nearest code above and below the target")
    assert trim.search(lambda code: histogram(linear_wrap(code, 0.51, 0.04))) == 12
    assert trim.search(lambda code: histogram(linear_wrap(code, 0.5, 0.04) + 0.03)) == 12
    assert trim.search(lambda code: histogram(linear_wrap(code, 0.5, 0.04) - 0.015)) == 13


def test_search_reads_only_the_codes_it_tries(tmp_path):
    print("the walk reads from code 15 to one code past the target")
    write_folder(tmp_path, linear_wrap)
    read = []
    code = trim.search(lambda code: read.append(code) or trim.read_histogram(tmp_path, code))
    assert code == 12
    assert read == [15, 14, 13, 12]


def test_only_tried_files_need_to_exist(tmp_path):
    write_folder(tmp_path, linear_wrap, codes=[15, 14, 13, 12])
    assert trim.main([str(tmp_path)]) == 0


def test_target_outside_range_takes_end_code():
    print("trim range too short on either side")
    assert trim.search(lambda code: histogram(0.3 + 0.01 * code)) == 31
    assert trim.search(lambda code: histogram(1.2 + 0.01 * code)) == 0


def test_reversed_trim_sign_fails(tmp_path, capsys):
    print("wrap bin that narrows as the code rises")
    write_folder(tmp_path, lambda code: linear_wrap(31 - code))
    assert trim.main([str(tmp_path)]) == 1
    assert "against the design's sign" in capsys.readouterr().err
    with pytest.raises(TrimError, match="against the design's sign"):
        trim.search(lambda code: histogram(linear_wrap(31 - code)))


def test_reversal_inside_the_range_fails():
    print("one code that steps back")

    def width(code):
        return 1.2 if code == 13 else linear_wrap(code)

    with pytest.raises(TrimError, match="code 13"):
        trim.search(lambda code: histogram(width(code)))


def test_truncated_histogram_fails(tmp_path, capsys):
    print("histogram of 31 lines")
    write_folder(tmp_path, linear_wrap)
    path = tmp_path / "code_15.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:31]) + "\n")
    assert trim.main([str(tmp_path)]) == 1
    error = capsys.readouterr().err
    assert "code_15.txt" in error and "31 lines" in error
    assert len(error.strip().splitlines()) == 1


def test_missing_histogram_fails(tmp_path, capsys):
    write_folder(tmp_path, linear_wrap)
    (tmp_path / "code_13.txt").unlink()
    assert trim.main([str(tmp_path)]) == 1
    assert "code_13.txt: missing" in capsys.readouterr().err


@pytest.mark.parametrize("bad", ["12a", "-3", "3.5", "", "1e3", "0x10"])
def test_garbled_count_fails(tmp_path, capsys, bad):
    print(f"count {bad!r}")
    write_folder(tmp_path, linear_wrap)
    lines = (tmp_path / "code_15.txt").read_text().splitlines()
    lines[4] = bad
    (tmp_path / "code_15.txt").write_text("\n".join(lines) + "\n")
    assert trim.main([str(tmp_path)]) == 1
    assert "line 5" in capsys.readouterr().err


def test_empty_histogram_fails(tmp_path, capsys):
    write_folder(tmp_path, linear_wrap)
    (tmp_path / "code_15.txt").write_text("0\n" * 32)
    assert trim.main([str(tmp_path)]) == 1
    assert "empty histogram" in capsys.readouterr().err


def test_wrap_width_is_its_share_times_32():
    counts = [100] * 31 + [150]
    assert trim.wrap_width(counts) == pytest.approx(150 * 32 / 3250)
    with pytest.raises(TrimError):
        trim.wrap_width([0] * 32)


def test_model_histograms_of_the_typical_corner(capsys):
    print("histograms of the model at tt, nominal sample, kept in tests/cases")
    folder = Path(__file__).parent / "cases" / "trim_model_tt"
    assert trim.main([str(folder)]) == 0
    assert capsys.readouterr().out.strip().endswith("trim_code = 15")


# Lines of evenly spaced phases with a fixed bin pattern, whose span at code 16
# lies static_ps past one period and shortens by step_ps a code.
PERIOD_PS = 1250.0
PATTERN_PS = 2.0 * np.sin(np.arange(32) * 1.7) + np.where(np.arange(32) % 2, 1.0, -1.0)


def line_edges(code, static_ps, step_ps):
    span = PERIOD_PS + static_ps - step_ps * (code - 16)
    return np.arange(32) * span / 32 + PATTERN_PS - PATTERN_PS[0]


def line_histogram(code, static_ps=52.0, step_ps=4.0):
    edges = line_edges(code, static_ps, step_ps)
    counts, _, _ = model.code_density(edges, np.full(32, PERIOD_PS / 2), hits=1 << 17, seed=3)
    return [int(count) for count in counts]


def true_wrap_lsb(code, static_ps=52.0, step_ps=4.0):
    edges = line_edges(code, static_ps, step_ps)
    return (edges[0] + PERIOD_PS - edges[-1]) / (PERIOD_PS / 32)


def test_span_wrap_follows_the_fold():
    print("span's wrap against the wrap bin, either side of the fold")
    even = histogram(0.62)
    assert trim.span_wrap(even) == pytest.approx(trim.wrap_width(even), abs=1e-3)
    # at code 15 the last phase crosses 0.47 LSB after the next REF edge
    folded = line_histogram(15)
    assert true_wrap_lsb(15) == pytest.approx(-0.47, abs=0.01)
    assert trim.wrap_width(folded) == pytest.approx(0.47, abs=0.03)
    assert trim.span_wrap(folded) == pytest.approx(-0.47, abs=0.15)
    whole = line_histogram(27)
    assert trim.span_wrap(whole) == pytest.approx(true_wrap_lsb(27), abs=0.15)
    with pytest.raises(TrimError, match="empty"):
        trim.span_wrap([0] * 32)


def test_folded_wrap_at_mid_code_is_walked_through():
    print("static error of 52 ps at mid code, codes up to 19 folded")
    assert all(true_wrap_lsb(code) < 0 for code in range(20))
    widths = [trim.wrap_width(line_histogram(code)) for code in range(15, 21)]
    # the wrap bin shrinks toward the lock, which the plain walk took for a reversed trim
    assert widths == sorted(widths, reverse=True)
    nearest = min(range(32), key=lambda code: abs(true_wrap_lsb(code) - 1.0))
    assert nearest == 30
    assert trim.search(line_histogram) == nearest


def test_folded_wrap_with_reversed_trim_fails():
    print("the same line with the trim reversed")
    with pytest.raises(TrimError, match="against the design's sign"):
        trim.search(lambda code: line_histogram(31 - code))
