"""A test run in which no test passed fails, even when every test was skipped."""

import pytest

passed_count = 0


def pytest_runtest_logreport(report):
    global passed_count
    if report.when == "call" and report.passed:
        passed_count += 1


@pytest.hookimpl(trylast=True)
def pytest_sessionfinish(session, exitstatus):
    if exitstatus == pytest.ExitCode.OK and passed_count == 0:
        reporter = session.config.pluginmanager.get_plugin("terminalreporter")
        if reporter is not None:
            reporter.write_line("no test passed", red=True)
        session.exitstatus = pytest.ExitCode.NO_TESTS_COLLECTED
