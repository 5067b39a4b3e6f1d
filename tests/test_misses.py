"""Listed misses in the test run"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent

CASES = '''
def test_fails():
    assert 1 == 2


def test_passes():
    assert 1 == 1
'''


def run_listed(tmp_path, listed):
    """pytest on two small cases with this folder's conftest and a misses file of its own."""
    shutil.copy(HERE / "conftest.py", tmp_path / "conftest.py")
    (tmp_path / "test_cases.py").write_text(CASES)
    (tmp_path / "misses.toml").write_text(listed)
    result = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "test_cases.py"],
                            cwd=tmp_path, capture_output=True, text=True, timeout=120)
    print("\n".join(f"  {line}" for line in result.stdout.splitlines()[-4:]) + f"\n  exit {result.returncode}")
    return result


def entry(test, reason="a known weakness"):
    return f'[[miss]]\ntest = "{test}"\nreason = "{reason}"\n'


def test_listed_failure_is_reported_not_failed(tmp_path):
    print("a failing case on the list")
    result = run_listed(tmp_path, entry("test_cases.py::test_fails"))
    assert result.returncode == 0
    assert "1 passed, 1 missed" in result.stdout
    assert "MISS test_cases.py::test_fails: a known weakness" in result.stdout


def test_unlisted_failure_fails(tmp_path):
    print("a failing case that is not on the list")
    result = run_listed(tmp_path, "")
    assert result.returncode == 1 and "1 failed, 1 passed" in result.stdout


def test_listed_case_that_passes_fails(tmp_path):
    print("a passing case on the list")
    result = run_listed(tmp_path, entry("test_cases.py::test_fails") + entry("test_cases.py::test_passes"))
    assert result.returncode == 1
    assert "is listed as a miss in misses.toml but passes" in result.stdout


def test_entry_without_a_test_fails(tmp_path):
    print("a list entry whose test was renamed")
    result = run_listed(tmp_path, entry("test_cases.py::test_fails") + entry("test_cases.py::test_gone"))
    assert result.returncode == 1
    assert "STALE test_cases.py::test_gone is listed as a miss but no such test was collected" in result.stdout


@pytest.mark.parametrize("listed", ['[[miss]]\ntest = "test_cases.py::test_fails"\n',
                                    entry("test_cases.py::test_fails", reason=" "),
                                    "[[miss]\n"])
def test_garbled_list_stops_the_run(tmp_path, listed):
    print(f"a garbled list: {listed!r}")
    result = run_listed(tmp_path, listed)
    assert result.returncode == pytest.ExitCode.USAGE_ERROR
