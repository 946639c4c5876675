# ==============================================================================
# test_sv.py    SystemVerilog view against the bench sequences
# ==============================================================================

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from measure import schedule

ROOT = Path(__file__).resolve().parents[1]
VIEW = ROOT / "sv" / "sessiletrimram.sv"
BENCH = ROOT / "sv" / "tb_sessiletrimram.sv"
BUGS = sorted((ROOT / "tests" / "cases" / "sv").glob("*.patch"))


def run_bench(view: Path, folder: Path) -> list[subprocess.CompletedProcess]:
    """One vvp run a sequence of measure/schedule.py."""
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not on PATH"
    subprocess.run([sys.executable, str(ROOT / "sv" / "make_vectors.py"), str(folder)],
                   check=True)
    compiled = folder / "bench.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(compiled), str(BENCH), str(view)],
                   check=True)
    return [subprocess.run(["vvp", "-n", str(compiled), f"+vectors={vectors}"],
                           capture_output=True, text=True)
            for vectors in sorted(folder.glob("*.vec"))]


def test_view_passes_every_sequence(tmp_path):
    runs = run_bench(VIEW, tmp_path)
    assert len(runs) == len(schedule.SEQUENCES)
    for run in runs:
        assert run.returncode == 0, run.stdout + run.stderr
        assert "PASS" in run.stdout.splitlines()
        assert ", 0 mismatches" in run.stdout


def test_planted_bugs_exist():
    assert BUGS


@pytest.mark.parametrize("patch", BUGS, ids=lambda patch: patch.stem)
def test_planted_bug_fails_the_bench(tmp_path, patch):
    assert patch.read_text().startswith("deliberate test bug:")
    copy = tmp_path / "sv" / "sessiletrimram.sv"
    copy.parent.mkdir()
    shutil.copy(VIEW, copy)
    subprocess.run(["git", "apply", "-p1", str(patch)], cwd=tmp_path, check=True)
    assert copy.read_text() != VIEW.read_text()

    runs = run_bench(copy, tmp_path / "build")
    failed = [run for run in runs if run.returncode != 0]
    assert failed
    for run in failed:
        assert "FAIL:" in run.stdout + run.stderr
        assert "mismatches" in run.stdout + run.stderr
