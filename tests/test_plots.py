# ==============================================================================
# test_plots.py    known answers for the datasheet plot scripts
# ==============================================================================

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from measure.snm import lobes

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "plots"
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"


def script(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / "plots" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


butterfly = script("butterfly")
drawn_core = script("drawn_core")
energy_split = script("energy_split")


def run(script, *arguments):
    return subprocess.run([sys.executable, str(ROOT / "doc" / "plots" / script), *map(str, arguments)],
                          cwd=ROOT, capture_output=True, text=True)


# ------------------------------------------------------------------------------
# Butterfly curves
# ------------------------------------------------------------------------------

def pwl_butterfly(points=2001):
    # INV1 falls with slope -2 from (0.5, 2) to (1.5, 0); the return path steps
    # at b = 1.2. By hand, the a-low square runs from (0, 1.2) to (0.6, 1.8)
    # and the a-high square from (1.2667, 0.4667) to (2, 1.2).
    sweep = np.linspace(0.0, 2.0, points)
    b_read = np.interp(sweep, [0.0, 0.5, 1.5, 2.0], [2.0, 2.0, 0.0, 0.0])
    a_read = np.where(sweep < 1.2, 2.0, 0.0)
    return sweep, b_read, sweep, a_read


def write_run(folder, curves):
    a_forced, b_read, b_forced, a_read = curves
    folder.mkdir(parents=True, exist_ok=True)
    for name, sweep, a, b in (("snm_bl_low_force_a.dat", a_forced, a_forced, b_read),
                              ("snm_bl_low_force_b.dat", b_forced, a_read, b_forced)):
        rows = [" v-sweep        v(a)           v(b)"]
        rows += [f" {s:.7e}  {x:.7e}  {y:.7e}" for s, x, y in zip(sweep, a, b)]
        (folder / name).write_text("\n".join(rows) + "\n")
    (folder / "run.sp").write_text("* run at tt, 2.0 V, 27 C, res typ\n")


# ------------------------------------------------------------------------------
# Butterfly squares
# ------------------------------------------------------------------------------

def test_squares_of_a_piecewise_linear_butterfly():
    (low_side, low_a, low_b), (high_side, high_a, high_b) = butterfly.squares(*pwl_butterfly())
    assert low_side == pytest.approx(0.6, abs=2e-3)
    assert (low_a, low_b) == pytest.approx((0.0, 1.2), abs=2e-3)
    assert high_side == pytest.approx(0.7333, abs=2e-3)
    assert (high_a, high_b) == pytest.approx((1.2667, 0.4667), abs=2e-3)


def test_squares_agree_with_the_snm_measurement():
    sweep = np.linspace(0.0, 2.7, 2701)
    b_read = 2.7 / (1.0 + np.exp((sweep - 1.1) / 0.04))
    a_read = 2.7 / (1.0 + np.exp((sweep - 1.25) / 0.02))
    curves = (sweep, b_read, sweep, a_read)
    sides = [side for side, _, _ in butterfly.squares(*curves)]
    assert sides == pytest.approx(list(lobes(*curves)), abs=1e-9)


def test_each_square_touches_both_curves():
    curves = pwl_butterfly()
    a_forced, b_read, b_forced, a_read = curves
    (side, a_left, b_foot), _ = butterfly.squares(*curves)
    # the a-low square's top right corner lies on INV1, its foot on the return path
    assert np.interp(a_left + side, a_forced, b_read) == pytest.approx(b_foot + side, abs=3e-3)
    assert b_foot == pytest.approx(1.2, abs=2e-3)


# ------------------------------------------------------------------------------
# Butterfly script
# ------------------------------------------------------------------------------

def test_butterfly_script_draws_a_run_folder(tmp_path):
    write_run(tmp_path / "run", pwl_butterfly())
    png = tmp_path / "butterfly.png"
    result = run("butterfly.py", tmp_path / "run", png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == PNG_SIGNATURE
    snm = float(re.search(r"hold SNM ([0-9.]+) V", result.stdout).group(1))
    assert snm == pytest.approx(0.6, abs=2e-3)


def test_butterfly_script_fails_on_a_missing_curve(tmp_path):
    write_run(tmp_path / "run", pwl_butterfly())
    (tmp_path / "run" / "snm_bl_low_force_b.dat").unlink()
    png = tmp_path / "butterfly.png"
    result = run("butterfly.py", tmp_path / "run", png)
    assert result.returncode != 0
    assert "snm_bl_low_force_b.dat" in result.stderr
    assert not png.exists()


def test_butterfly_script_fails_on_a_garbled_curve(tmp_path):
    write_run(tmp_path / "run", pwl_butterfly())
    curve = tmp_path / "run" / "snm_bl_low_force_a.dat"
    lines = curve.read_text().split("\n")
    lines[500] = " 5.0000000e-01  5.0000000e-01  nan(ind)"
    curve.write_text("\n".join(lines))
    png = tmp_path / "butterfly.png"
    result = run("butterfly.py", tmp_path / "run", png)
    assert result.returncode != 0
    assert not png.exists()


# ------------------------------------------------------------------------------
# Energy split
# ------------------------------------------------------------------------------

# Each figure is the case's charge times 3.3 V over the two measured writes.
EXPECTED_PJ = {"control": 4.990, "decoder": 2.757, "drivers": 4.831, "replica": 3.495,
               "completion": 1.633, "guard": 1.332, "words": 4.981}


def test_energy_split_known_answer():
    split = energy_split.read_split(CASES / "energy_run.log")
    assert list(split) == list(EXPECTED_PJ)
    assert split == pytest.approx(EXPECTED_PJ, abs=2e-3)
    assert sum(split.values()) == pytest.approx(24.02, abs=0.01)


@pytest.mark.parametrize("change", ["drop", "word", "twice"])
def test_energy_split_garbled_log_fails(tmp_path, change):
    text = (CASES / "energy_run.log").read_text()
    line = "energy_replica_pj = 3.4953"
    assert line in text
    text = text.replace(line, {"drop": "", "word": "energy_replica_pj = 3.49e-",
                               "twice": line + "\n" + line}[change])
    log = tmp_path / "run.log"
    log.write_text(text)
    with pytest.raises(ValueError, match="energy_replica_pj"):
        energy_split.read_split(log)


def test_energy_split_missing_log_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        energy_split.read_split(tmp_path / "run.log")
    png = tmp_path / "split.png"
    result = run("energy_split.py", tmp_path / "run.log", png)
    assert result.returncode != 0
    assert not png.exists()


def test_energy_split_script_draws_the_case(tmp_path):
    png = tmp_path / "split.png"
    result = run("energy_split.py", CASES / "energy_run.log", png)
    assert result.returncode == 0, result.stderr
    assert png.read_bytes()[:8] == PNG_SIGNATURE
    assert re.search(r"^sum\s+24\.02 pJ$", result.stdout, flags=re.M)


# ------------------------------------------------------------------------------
# Drawn core
# ------------------------------------------------------------------------------

def test_picture_extent_known_answer():
    # 100 x 50 pixels, drawing in columns 10 to 89 and rows 5 to 44, laid on a
    # 40 x 20 um outline: 2 pixels per um, so the picture spans -5 to 45 um
    # across and -2.5 to 22.5 um up.
    picture = np.full((50, 100, 3), 255, dtype=np.uint8)
    picture[5:45, 10:90] = 0
    assert drawn_core.extent(picture, (0.0, 0.0, 40.0, 20.0)) == pytest.approx((-5.0, 45.0, -2.5, 22.5))


def test_picture_extent_blank_picture_fails():
    with pytest.raises(ValueError, match="blank"):
        drawn_core.extent(np.full((10, 10, 3), 255, dtype=np.uint8), (0.0, 0.0, 1.0, 1.0))


def test_drawn_core_missing_layout_fails(tmp_path):
    png = tmp_path / "core.png"
    result = run("drawn_core.py", tmp_path / "replica_column.gds", png)
    assert result.returncode != 0
    assert "replica_column.gds" in result.stderr
    assert not png.exists()
