"""Shared test fixtures and the listed misses"""

import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

MISSES_FILE = Path(__file__).with_name("misses.toml")


def read_misses(path=MISSES_FILE):
    """Test id -> reason, from the listed misses file; a garbled file stops the run."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("miss", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise pytest.UsageError(f"{path} can't be read: {error}") from None
    misses = {}
    for entry in entries:
        if set(entry) != {"test", "reason"} or not str(entry["reason"]).strip():
            raise pytest.UsageError(f"{path}: each miss needs a test and a reason, got {entry}")
        misses[entry["test"]] = " ".join(entry["reason"].split())
    return misses


def pytest_configure(config):
    config.listed_misses = read_misses()
    config.missed, config.stale = [], []


def pytest_collection_modifyitems(session, config, items):
    collected = {item.nodeid.split("[")[0] for item in items} | {item.nodeid for item in items}
    files = {item.nodeid.split("::")[0] for item in items}
    for test in config.listed_misses:
        if test.split("::")[0] in files and test not in collected:
            config.stale.append(f"{test} is listed as a miss but no such test was collected")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    report = outcome.get_result()
    reason = item.config.listed_misses.get(item.nodeid) or item.config.listed_misses.get(item.nodeid.split("[")[0])
    if reason is None or report.when != "call":
        return
    if report.failed:
        # a listed miss is reported, not failed
        item.config.missed.append((item.nodeid, reason))
        report.outcome = "passed"
        report.listed_miss = True
        report.sections.append(("listed miss", reason))
    elif report.passed:
        report.outcome = "failed"
        report.longrepr = f"{item.nodeid} is listed as a miss in {MISSES_FILE.name} but passes; remove it from the list"


def pytest_report_teststatus(report, config):
    if getattr(report, "listed_miss", False):
        return "missed", "m", "MISSED (listed)"
    return None


def pytest_terminal_summary(terminalreporter, exitstatus, config):
    if config.missed:
        terminalreporter.section("listed misses")
        for nodeid, reason in config.missed:
            terminalreporter.write_line(f"MISS {nodeid}: {reason}")
    for line in config.stale:
        terminalreporter.write_line(f"STALE {line}")


def pytest_sessionfinish(session, exitstatus):
    if session.config.stale:
        session.exitstatus = pytest.ExitCode.TESTS_FAILED


@pytest.fixture
def layout():
    drawing = kdb.Layout()
    drawing.dbu = 0.001
    return drawing
