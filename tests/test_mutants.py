import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
MUTANTS = Path(__file__).parent / "mutants"

# each mutant of a bench's arithmetic, and the test file that must catch it
KILLED_BY = {
    "loop_sense_swapped": "tests/test_loop.py",
    "loop_phase_from_plus_180": "tests/test_loop.py",
    "loop_no_finer_sweep": "tests/test_loop.py",
    "loop_transpose_dropped": "tests/test_loop.py",
    "loop_encirclements_from_first_locus": "tests/test_loop.py",
    "loop_sending_side_ignored": "tests/test_loop.py",
    "step_window_on_edge": "tests/test_benches.py",
    "step_window_on_edge_level": "tests/test_benches.py",
    "step_level_check_removed": "tests/test_benches.py",
    "step_overshoot_settled_before_step": "tests/test_benches.py",
    "step_overshoot_window_before_step": "tests/test_benches.py",
    "transfer_supply_at_the_last_operating_point": "tests/test_benches.py",
}


def test_every_mutant_is_listed():
    assert sorted(path.stem for path in MUTANTS.glob("*.patch")) == sorted(KILLED_BY)


@pytest.mark.parametrize("mutant", sorted(KILLED_BY))
def test_mutant_is_killed(tmp_path, mutant):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    copy = tmp_path / "copy"
    for part in ("laidgauss", "benches", "tests", "signoff", "design", "templates"):
        shutil.copytree(ROOT / part, copy / part, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", copy)
    applied = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", MUTANTS / f"{mutant}.patch"],
                             cwd=copy, capture_output=True, text=True)
    assert applied.returncode == 0, f"the mutant does not apply: {applied.stdout}{applied.stderr}"
    tests = [KILLED_BY[mutant], "-k", "not mutant"]
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider", *tests], cwd=copy,
                          capture_output=True, text=True, timeout=900, env=os.environ | {"PYTHONPATH": str(copy)})
    assert done.returncode == 1, f"the mutant {mutant} was not killed:\n{done.stdout[-2000:]}"
