"""Convergence record from run folders"""

from pathlib import Path

import pytest

from rakto import convergence

MODEL_LOG = """[model] charge-balance decks: gear, maximum step {step} ps
static_error_ps = {static}
loop_lock_below_ps = {below}
loop_lock_above_ps = {above}
cpu_minutes = 3.10
"""
PFD_LOG = """progress: gear {gear}, maximum step {step} s
static_offset_lock_ps = {offset}
Total analysis time (seconds) = 300.0
"""


def write_run(root, folder, deck, text, status=0):
    name = "command.log" if deck == "model" else "run.log"
    path = root / folder / "spec" / deck / "ss_cold"
    path.mkdir(parents=True)
    (path / name).write_text(text)
    (root / f"{folder}.status").write_text(f"{status}\n")


def write_all(root, half_below=-16.0, other_offset=-7.5):
    write_run(root, "model_chosen", "model",
              MODEL_LOG.format(step=20, static=-15.0, below=-16.4, above=-16.0))
    write_run(root, "model_half", "model",
              MODEL_LOG.format(step=10, static=-15.3, below=half_below, above=-15.8))
    write_run(root, "model_other", "model",
              MODEL_LOG.format(step=20, static=-14.2, below=-15.9, above=-16.6))
    write_run(root, "pfd_cp_chosen", "pfd_cp", PFD_LOG.format(gear=1, step="5E-12", offset=-7.0))
    write_run(root, "pfd_cp_half", "pfd_cp", PFD_LOG.format(gear=1, step="2.5E-12", offset=-7.2))
    write_run(root, "pfd_cp_other", "pfd_cp", PFD_LOG.format(gear=0, step="5E-12",
                                                              offset=other_offset))


def test_shifts_against_the_chosen_run(tmp_path):
    print("six runs that all stay within 1 ps")
    write_all(tmp_path)
    rows, failures = convergence.table(tmp_path)
    assert failures == 0
    shifts = {(row[0], row[1], row[3]): row[5] for row in rows}
    assert shifts[("model", "half step", "loop_lock_below_ps")] == "+0.40"
    assert shifts[("model", "other method", "loop_lock_above_ps")] == "-0.60"
    assert shifts[("pfd_cp", "half step", "static_offset_lock_ps")] == "-0.20"
    settings = {(row[0], row[1]): row[2] for row in rows}
    assert settings[("pfd_cp", "other method")] == "trap, 5 ps"
    assert settings[("model", "half step")] == "gear, 10 ps"


@pytest.mark.parametrize("below, offset", [(-18.5, -7.5), (-16.0, -4.0)])
def test_a_shift_beyond_1_ps_counts(tmp_path, below, offset):
    print(f"a lock point moved to {below} ps or an offset to {offset} ps")
    write_all(tmp_path, half_below=below, other_offset=offset)
    rows, failures = convergence.table(tmp_path)
    assert failures == 1
    assert any(row[6].startswith("moved") for row in rows)


def test_missing_figure_and_missing_run_count(tmp_path):
    print("a loop that printed no lock point, and a run folder that is not there")
    write_all(tmp_path)
    log = tmp_path / "model_half" / "spec" / "model" / "ss_cold" / "command.log"
    log.write_text(log.read_text().replace("loop_lock_above_ps = -15.8\n", ""))
    for path in sorted((tmp_path / "pfd_cp_other").rglob("*"), reverse=True):
        path.unlink() if path.is_file() else path.rmdir()
    (tmp_path / "pfd_cp_other").rmdir()
    rows, failures = convergence.table(tmp_path)
    assert failures == 2
    assert any(row[6] == "no figure" or row[6].startswith("no figure") for row in rows)
    assert any(row[6].startswith("failed") for row in rows)


def test_garbled_value_is_no_figure():
    print("a figure line that is not a number")
    found = convergence.read_figures("static_error_ps = nan-ish\n", ["static_error_ps"])
    assert found["static_error_ps"] is None


def test_missing_folder_fails(tmp_path, capsys):
    print("the record of a folder that does not exist")
    assert convergence.main(["convergence", str(tmp_path / "none"), "ss_cold"]) == 1
