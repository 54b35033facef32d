"""Raw file reader tests"""

import os
import shutil
import subprocess

import numpy as np
import pytest

from nbias import rawfile
from tests import rawfiles

CASES = os.path.join(os.path.dirname(__file__), "cases")


def ramp():
    time = np.linspace(0, 1e-6, 101)
    return time, 2 * time / 1e-6 - 0.5


def test_binary_round_trip(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_binary(path, ["time", "v(out)"], [time, values])
    vectors = rawfile.read(path)
    assert np.allclose(vectors["time"], time)
    assert np.allclose(vectors["v(out)"], values)


def test_ascii_round_trip(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_ascii(path, ["time", "V(OUT)"], [time, values])
    vectors = rawfile.read(path)
    assert np.allclose(vectors["v(out)"], values)


def test_truncated_binary_fails(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_binary(path, ["time", "v(out)"], [time, values])
    data = path.read_bytes()
    path.write_bytes(data[:-12])
    with pytest.raises(rawfile.RawFileError, match="truncated"):
        rawfile.read(path)


def test_truncated_ascii_fails(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_ascii(path, ["time", "v(out)"], [time, values])
    text = path.read_text()
    path.write_text(text[: len(text) // 2])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(path)


def test_garbled_header_fails(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_binary(path, ["time", "v(out)"], [time, values])
    data = path.read_bytes().replace(b"No. Points: 101", b"No. Points: many")
    path.write_bytes(data)
    with pytest.raises(rawfile.RawFileError, match="count"):
        rawfile.read(path)


def test_garbled_value_fails(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_ascii(path, ["time", "v(out)"], [time, values])
    text = path.read_text().replace("\t2.000000000000000e-08", "\t2.0000e-0x", 1)
    path.write_text(text)
    with pytest.raises(rawfile.RawFileError, match="garbled"):
        rawfile.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(rawfile.RawFileError):
        rawfile.read(tmp_path / "absent.raw")


def test_missing_vector_fails(tmp_path):
    time, values = ramp()
    path = tmp_path / "ramp.raw"
    rawfiles.write_binary(path, ["time", "v(out)"], [time, values])
    with pytest.raises(rawfile.RawFileError, match="no vector"):
        rawfile.vector(rawfile.read(path), "v(vneg)")


def test_ngspice_raw_file(tmp_path):
    shutil.copy(os.path.join(CASES, "rc_settle.sp"), tmp_path)
    subprocess.run(["ngspice", "-b", "rc_settle.sp"], cwd=tmp_path, check=True, capture_output=True)
    vectors = rawfile.read(tmp_path / "rc_settle.raw")
    time = vectors["time"]
    expected = 1 - np.exp(-np.maximum(time - 1e-9, 0) / 1e-6)
    assert np.max(np.abs(vectors["v(out)"] - expected)) < 0.01
