"""The test policy of amrail, as a pytest plugin (loaded by ``tests/conftest.py``).

* ``@pytest.mark.needs("magic", "$PDK_ROOT", ...)``: a test that needs a tool or a kit fails,
  naming what is missing and how to get it (``verify.tools.missing``); it is never skipped.
* No skips: a skipped test is reported as failed, and a run that still counts a skip
  (a skip at collection, say) ends with a failing exit status.
* The unmet list (``amrail.unmet``): the tests a row names run as strict expected failures
  (``xfail(strict=True, raises=AssertionError)``): a listed test that passes fails the run,
  and one that fails for another reason than an assertion (a crash, a missing tool) fails too.
  A row that names a test which does not exist in a collected file is a usage error.
"""
from __future__ import annotations

import sys

import pytest

from . import unmet
from .verify.tools import missing

_ROWS = pytest.StashKey[list]()
_SKIPS = pytest.StashKey[list]()
NO_SKIP = "amrail allows no skipped test"


class _CollectionSkips:
    """The skips of collection (a module skipped whole), counted here as well as by the
    terminal reporter, so that a run without that reporter still fails on one."""

    def __init__(self, config):
        self.config = config

    def pytest_collectreport(self, report):
        if report.skipped:
            self.config.stash[_SKIPS].append(report.nodeid)


def pytest_addoption(parser):
    parser.addoption("--unmet", default=str(unmet.DEFAULT),
                     help="the list of unmet figures (default: unmet.toml at the repository root)")


def pytest_configure(config):
    config.addinivalue_line("markers", "needs(*what): executables or $VARIABLES a test needs; "
                                       "when one is missing the test fails and says how to get it")
    config.stash[_SKIPS] = []
    config.pluginmanager.register(_CollectionSkips(config), "amrail_collection_skips")
    try:
        config.stash[_ROWS] = unmet.load(config.getoption("--unmet"))
    except unmet.UnmetError as e:
        raise pytest.UsageError(str(e)) from None


def pytest_collection_modifyitems(config, items):
    listed = {t: row for row in config.stash[_ROWS] for t in row.tests}
    ids = {it.nodeid for it in items}
    files = {i.split("::", 1)[0] for i in ids}
    # a file run by node id (file.py::test) is collected in part: its other tests are not stale
    partial = {a.split("::", 1)[0] for a in config.args if "::" in a}
    files = {f for f in files if not any(f == p or p.endswith("/" + f) or f.endswith(p) for p in partial)}
    stale = sorted(t for t in listed if t.split("::", 1)[0] in files and t not in ids)
    if stale:
        raise pytest.UsageError(f"the unmet list names tests that do not exist: {stale}")
    for it in items:
        row = listed.get(it.nodeid)
        if row:
            it.add_marker(pytest.mark.xfail(strict=True, raises=AssertionError,
                                            reason=f"unmet: {row.figure} (target {row.target})"))


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    needs = [n for m in item.iter_markers("needs") for n in m.args]
    lack = missing(*dict.fromkeys(needs))
    if lack:
        pytest.fail("missing on this machine:\n  " + "\n  ".join(lack), pytrace=False)


@pytest.hookimpl(wrapper=True, tryfirst=True)
def pytest_runtest_makereport(item, call):
    rep = yield
    if rep.skipped and not hasattr(rep, "wasxfail"):
        # pytest's (file, line, reason); any other form is kept whole
        why = rep.longrepr[2] if isinstance(rep.longrepr, tuple) and len(rep.longrepr) == 3 \
            else str(rep.longrepr)
        rep.outcome = "failed"
        rep.longrepr = f"{NO_SKIP}: {why}"
    return rep


def pytest_terminal_summary(terminalreporter):
    n = len(terminalreporter.stats.get("skipped", []))
    terminalreporter.write_line(f"{n} skipped (amrail allows none)", red=bool(n), green=not n)


def pytest_sessionfinish(session, exitstatus):
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    stash = getattr(session.config, "stash", None)
    n = max(len(tr.stats.get("skipped", [])) if tr else 0,
            len(stash.get(_SKIPS, [])) if stash is not None else 0)
    if n and exitstatus in (pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED):
        session.exitstatus = pytest.ExitCode.TESTS_FAILED
        if tr:
            tr.write_line(f"{NO_SKIP}: {n} skipped", red=True)
        else:
            sys.stderr.write(f"{NO_SKIP}: {n} skipped\n")
