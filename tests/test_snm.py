# ==============================================================================
# test_snm.py    butterfly squares and the snm post script
# ==============================================================================

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.snm import lobes, snm, trip

ROOT = Path(__file__).resolve().parents[1]
FILES = ("snm_bl_low_force_a.dat", "snm_bl_low_force_b.dat",
         "snm_bl_high_force_a.dat", "snm_bl_high_force_b.dat")


# ------------------------------------------------------------------------------
# Ideal curves
# ------------------------------------------------------------------------------

def step(vdd, threshold):
    """An ideal inverter as a polyline: input, output."""
    return np.array([0.0, threshold, threshold, vdd]), np.array([vdd, vdd, 0.0, 0.0])


def dense(x, y, points=3001):
    """The polyline sampled as a DC sweep would sample it, steep edges included."""
    x = x + np.linspace(0.0, 1e-4, x.size)
    grid = np.linspace(x[0], x[-1], points)
    return grid, np.interp(grid, x, y)


def pwl_butterfly():
    # INV1 falls with slope -2 from (0.5, 2) to (1.5, 0); the return path steps
    # at b = 1.2. By hand, the a-low square runs from (0, 1.2) to (0.6, 1.8)
    # and the a-high square from (1.2667, 0.4667) to (2, 1.2).
    a_forced, b_read = np.array([0.0, 0.5, 1.5, 2.0]), np.array([2.0, 2.0, 0.0, 0.0])
    b_forced, a_read = step(2.0, 1.2)
    return a_forced, b_read, b_forced, a_read


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

def test_step_inverters_with_the_a_low_lobe_smaller():
    # Squares: a low min(0.9, 3 - 1.5), a high min(3 - 0.9, 1.5).
    a_low, a_high = lobes(*step(3.0, 0.9), *step(3.0, 1.5))
    assert a_low == pytest.approx(0.9, abs=1e-9)
    assert a_high == pytest.approx(1.5, abs=1e-9)
    assert snm(*step(3.0, 0.9), *step(3.0, 1.5)) == pytest.approx(0.9, abs=1e-9)


def test_step_inverters_with_the_a_high_lobe_smaller():
    # Squares: a low min(1.6, 3 - 0.8), a high min(3 - 1.6, 0.8).
    a_low, a_high = lobes(*step(3.0, 1.6), *step(3.0, 0.8))
    assert a_low == pytest.approx(1.6, abs=1e-9)
    assert a_high == pytest.approx(0.8, abs=1e-9)
    assert snm(*step(3.0, 1.6), *step(3.0, 0.8)) == pytest.approx(0.8, abs=1e-9)


def test_piecewise_linear_inverter():
    a_low, a_high = lobes(*pwl_butterfly())
    assert a_low == pytest.approx(0.6, abs=1e-9)
    assert a_high == pytest.approx(2.2 / 3, abs=1e-9)


def test_piecewise_linear_inverter_sampled_like_a_sweep():
    a_forced, b_read, b_forced, a_read = pwl_butterfly()
    b_forced, a_read = dense(b_forced, a_read)
    a_low, a_high = lobes(*dense(a_forced, b_read), b_forced, a_read)
    assert a_low == pytest.approx(0.6, abs=2e-3)
    assert a_high == pytest.approx(2.2 / 3, abs=2e-3)


def test_swapped_curves_do_not_give_the_known_answer():
    a_forced, b_read, b_forced, a_read = pwl_butterfly()
    assert lobes(a_forced, b_read, a_read, b_forced)[0] != pytest.approx(0.6, abs=0.05)


def test_return_path_stuck_low_leaves_no_a_high_lobe():
    b_forced = np.linspace(0.0, 3.0, 301)
    assert lobes(*step(3.0, 0.9), b_forced, np.full_like(b_forced, 0.2))[1] == 0.0


def test_trip_point():
    assert trip(*dense(*pwl_butterfly()[:2])) == pytest.approx(1.0, abs=1e-3)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_unequal_arrays_fail():
    with pytest.raises(ValueError):
        lobes([0.0, 1.0, 2.0], [2.0, 0.0], *step(2.0, 1.0))


def test_not_a_number_fails():
    a_forced, b_read = step(2.0, 1.0)
    b_read[1] = np.nan
    with pytest.raises(ValueError):
        lobes(a_forced, b_read, *step(2.0, 1.0))


# ------------------------------------------------------------------------------
# Post script
# ------------------------------------------------------------------------------

def write_curve(path, a, b):
    rows = "".join(f" {x:.7e}  {x:.7e}  {y:.7e}\n" for x, y in zip(a, b))
    path.write_text(" v-sweep        v(a)           v(b)\n" + rows)


def write_run(folder):
    a_forced, b_read, b_forced, a_read = pwl_butterfly()
    a_forced, b_read = dense(a_forced, b_read)
    b_forced, a_read = dense(b_forced, a_read)
    for bitline in ("low", "high"):
        write_curve(folder / f"snm_bl_{bitline}_force_a.dat", a_forced, b_read)
        write_curve(folder / f"snm_bl_{bitline}_force_b.dat", a_read, b_forced)


def post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    if folder is None:
        environment.pop("SIGNOFF_DIR")
    return subprocess.run([sys.executable, "-m", "measure.snm_post"], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def printed(text):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in text.splitlines() if "=" in line)}


def test_post_prints_both_bitline_levels(tmp_path):
    write_run(tmp_path)
    done = post(tmp_path)
    assert done.returncode == 0, done.stderr
    found = printed(done.stdout)
    assert found["snm_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["snm_bl_high_v"] == pytest.approx(0.6, abs=2e-3)
    assert found["snm_lobe_a_high_v"] == pytest.approx(2.2 / 3, abs=2e-3)


@pytest.mark.parametrize("name", FILES)
def test_post_fails_on_a_missing_file(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    done = post(tmp_path)
    assert done.returncode != 0
    assert name in done.stderr
    assert "snm_v" not in done.stdout


def test_post_fails_on_a_garbled_file(tmp_path):
    write_run(tmp_path)
    path = tmp_path / FILES[1]
    lines = path.read_text().split("\n")
    lines[200] = " 1.2000000e+00  nonsense"
    path.write_text("\n".join(lines))
    done = post(tmp_path)
    assert done.returncode != 0
    assert FILES[1] in done.stderr


def test_post_fails_without_a_header(tmp_path):
    write_run(tmp_path)
    path = tmp_path / FILES[0]
    path.write_text("\n".join(path.read_text().split("\n")[1:]))
    assert post(tmp_path).returncode != 0


def test_post_fails_on_an_empty_file(tmp_path):
    write_run(tmp_path)
    (tmp_path / FILES[2]).write_text("")
    assert post(tmp_path).returncode != 0


def test_post_fails_without_its_folder():
    done = post(None)
    assert done.returncode != 0
    assert "SIGNOFF_DIR" in done.stderr
