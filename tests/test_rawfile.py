# ==============================================================================
# test_rawfile.py    raw-file reader against a known RC step
# ==============================================================================

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.rawfile import RawFileError, read_raw
from measure.waveform import first_crossing

CASE = Path(__file__).resolve().parent / "cases" / "rc_step.sp"


@pytest.fixture(scope="module")
def rc_raw(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH, so the raw-file reader cannot be checked")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASE, folder / CASE.name)
    subprocess.run(["ngspice", "-b", CASE.name], cwd=folder, check=True,
                   capture_output=True, timeout=None)
    return folder / "rc_step.raw"


def test_rc_step_time_constant(rc_raw):
    vectors = read_raw(rc_raw)
    assert set(vectors) == {"time", "v(in)", "v(out)", "i(vstep)"}
    time_ns = vectors["time"] * 1e9
    # 1 kohm and 1 pF: 63.2% at one time constant, 1 ns after the step
    crossing = first_crossing(time_ns, vectors["v(out)"], 1 - math.exp(-1), "rise", 0)
    assert crossing == pytest.approx(2.0, abs=0.02)
    # source current is 1 mA, flowing out of its positive node, just after the step
    just_after = np.searchsorted(time_ns, 1.05)
    assert vectors["i(vstep)"][just_after] == pytest.approx(-0.95e-3, rel=0.05)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "absent.raw")


def test_truncated_and_garbled_files_fail(rc_raw, tmp_path):
    data = rc_raw.read_bytes()
    short = tmp_path / "short.raw"
    short.write_bytes(data[:-100])
    with pytest.raises(RawFileError):
        read_raw(short)
    text = tmp_path / "text.raw"
    text.write_bytes(data.replace(b"Binary:\n", b"Values:\n"))
    with pytest.raises(RawFileError):
        read_raw(text)
    counts = tmp_path / "counts.raw"
    counts.write_bytes(data.replace(b"No. Variables: 4", b"No. Variables: 5"))
    with pytest.raises(RawFileError):
        read_raw(counts)
