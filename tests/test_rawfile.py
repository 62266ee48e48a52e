"""Raw file reader"""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from rakto import measure
from rakto.rawfile import RawFileError, read_raw

DECK = Path(__file__).parent / "cases" / "tiny_pulse.sp"


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    """Binary and ASCII raw files of the tiny pulse deck, written by ngspice."""
    folder = tmp_path_factory.mktemp("raw")
    shutil.copy(DECK, folder)
    print("running ngspice on the tiny pulse deck")
    result = subprocess.run(["ngspice", "-b", DECK.name], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


@pytest.mark.parametrize("name", ["tiny_pulse.raw", "tiny_pulse_ascii.raw"])
def test_pulse_edges_known_answer(cases, name):
    print(f"reading {name}")
    vectors = read_raw(cases / name)
    time = vectors["time"] * 1e12
    rising = measure.crossings(time, vectors["v(in)"])
    falling = measure.crossings(time, vectors["v(in)"], rising=False)

    # pulse(-1 1 100p 10p 10p 615p 1250p): zero crossings mid-edge
    assert rising == pytest.approx([105.0, 1355.0, 2605.0], abs=0.5)
    assert falling == pytest.approx([730.0, 1980.0], abs=0.5)


def test_missing_output_fails(tmp_path):
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "absent.raw")


def test_empty_output_fails(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_bytes(b"")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


@pytest.mark.parametrize("name", ["tiny_pulse.raw", "tiny_pulse_ascii.raw"])
def test_truncated_output_fails(cases, tmp_path, name):
    data = (cases / name).read_bytes()
    path = tmp_path / name
    path.write_bytes(data[: len(data) * 2 // 3])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(path)


def test_garbled_header_fails(cases, tmp_path):
    data = (cases / "tiny_pulse.raw").read_bytes()
    path = tmp_path / "garbled.raw"
    path.write_bytes(data.replace(b"No. Points:", b"No. Pints:", 1))
    with pytest.raises(RawFileError, match="count"):
        read_raw(path)


def test_garbled_values_fail(cases, tmp_path):
    data = (cases / "tiny_pulse_ascii.raw").read_bytes()
    head, values = data.split(b"Values:\n", 1)
    path = tmp_path / "garbled.raw"
    path.write_bytes(head + b"Values:\n" + values.replace(b"e-", b"x-", 3))
    with pytest.raises(RawFileError, match="garbled"):
        read_raw(path)


def test_binary_data_not_finite_fails(cases, tmp_path):
    data = bytearray((cases / "tiny_pulse.raw").read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    data[start + 8:start + 16] = np.array([np.nan]).tobytes()
    path = tmp_path / "nan.raw"
    path.write_bytes(bytes(data))
    with pytest.raises(RawFileError, match="finite"):
        read_raw(path)
