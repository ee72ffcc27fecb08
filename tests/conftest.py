import os

import pytest


def jobs() -> int:
    return max(1, int(os.environ.get("AMRAIL_JOBS", len(os.sched_getaffinity(0)))))


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("amrail")


# --- per-file wall time, for reports/test_times.md (set AMRAIL_TIME_REPORT) ---
import time as _time
from collections import defaultdict as _dd

_per_file = _dd(float)
_counts = _dd(int)
_t0 = [0.0]


def pytest_sessionstart(session):
    _t0[0] = _time.perf_counter()


def pytest_runtest_logreport(report):
    f = report.nodeid.split("::", 1)[0]
    _per_file[f] += report.duration
    if report.when == "call":
        _counts[f] += 1


def pytest_sessionfinish(session, exitstatus):
    out = os.environ.get("AMRAIL_TIME_REPORT")
    if not out or hasattr(session.config, "workerinput"):
        return
    wall = _time.perf_counter() - _t0[0]
    workers = os.environ.get("PYTEST_XDIST_WORKER_COUNT") or session.config.getoption("numprocesses", None)
    lines = ["# Test suite time by stage", "",
             f"Written by the test run itself (`AMRAIL_TIME_REPORT=... make test`): wall {wall:.0f} s, "
             f"{workers or 1} pytest workers, {len(os.sched_getaffinity(0))} CPUs usable, exit status {int(exitstatus)}.", "",
             "Summed test time per file (setup + call + teardown, across workers; session fixtures that "
             "run a tool once are charged to the first test that needs them).", "",
             "| stage (test file) | tests | summed time (s) |", "|---|---|---|"]
    for f, t in sorted(_per_file.items(), key=lambda kv: -kv[1]):
        lines.append(f"| {f} | {_counts[f]} | {t:.0f} |")
    with open(out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
