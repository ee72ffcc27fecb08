import fcntl
import os
import pickle
import traceback
from pathlib import Path

import pytest

pytest_plugins = ["amrail.pytest_policy"]


def jobs() -> int:
    return max(1, int(os.environ.get("AMRAIL_JOBS", len(os.sched_getaffinity(0)))))


def worker() -> str:
    """The xdist worker id ('gw0', ...), or 'master' outside xdist."""
    return os.environ.get("PYTEST_XDIST_WORKER", "master")


@pytest.fixture(scope="session")
def build_dir(tmp_path_factory):
    return tmp_path_factory.mktemp("amrail")


def run_once(root: Path, name: str, compute):
    """``compute(folder)`` once per test run, whichever xdist worker needs it first; the others
    wait on a lock and load its pickled result, or fail with its error.  The work goes into
    ``root/<run>/<name>/<worker id>``: one run folder per worker, named for the one that ran."""
    run = os.environ.get("PYTEST_XDIST_TESTRUNUID") or f"pid{os.getpid()}"
    shared = Path(root) / run / name
    shared.mkdir(parents=True, exist_ok=True)
    done = shared / "result.pickle"
    with open(shared / "lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if not done.is_file():
            try:
                data = ("ok", compute(shared / worker()))
            except Exception as exc:  # stored so that every worker fails the same way, once
                data = ("error", f"{type(exc).__name__}: {exc}\n{traceback.format_exc()}")
            done.write_bytes(pickle.dumps(data))
        data = pickle.loads(done.read_bytes())
    if data[0] == "error":
        pytest.fail(f"{name} failed:\n{data[1]}", pytrace=False)
    return data[1]


@pytest.fixture(scope="session")
def shared_root(tmp_path_factory):
    """A folder all workers of this run see (the parent of the workers' own basetemps)."""
    base = tmp_path_factory.getbasetemp()
    return base.parent if worker() != "master" else base


def _domino_library(out: Path):
    from amrail.char import domino_library as DL
    return DL.characterise(out, jobs()), DL.beside_hs(out)


@pytest.fixture(scope="session")
def domino_library(shared_root):
    """``(runs, hs)``: the library's domino cells after extraction at every corner
    (``amrail.char.domino_library.characterise``: the first bench and its faults, the second
    bench and the clk capacitance, the keeper tests with and without keepers) and the nearest
    hs cells (``domino_library.beside_hs``), measured once per test run for every test file
    that takes its figures from them."""
    return run_once(shared_root, "domino_library", _domino_library)


def _gpk_placement(out: Path):
    from amrail import cdl, engine
    return engine.choose_placement(cdl.read(Path(__file__).parent / "cases" / "gpk_d1.cdl"))


@pytest.fixture(scope="session")
def gpk_placement(shared_root):
    """``engine.choose_placement`` of the whole footed GPK (tests/cases/gpk_d1.cdl): placement,
    geometry, method, densities; placed once per test run for the test files that read it."""
    return run_once(shared_root, "gpk_placement", _gpk_placement)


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
    """With AMRAIL_TIME_REPORT=FILE, write this run's section of FILE (one section per number
    of usable CPUs; the other sections are kept)."""
    out = os.environ.get("AMRAIL_TIME_REPORT")
    # a worker, or a pytest run inside a test (a collection, a policy run), writes nothing
    if not out or hasattr(session.config, "workerinput") or session.config.option.collectonly \
            or Path(session.config.rootpath).resolve() != Path(__file__).resolve().parents[1]:
        return
    wall = _time.perf_counter() - _t0[0]
    cpus = len(os.sched_getaffinity(0))
    workers = os.environ.get("PYTEST_XDIST_WORKER_COUNT") or session.config.getoption("numprocesses", None)
    tr = session.config.pluginmanager.get_plugin("terminalreporter")
    counts = ", ".join(f"{len(tr.stats.get(k, []))} {k}" for k in ("passed", "failed", "error", "xfailed",
                                                                  "xpassed", "skipped")) if tr else ""
    head = f"## {cpus} CPUs"
    from amrail.verify.tools import revision
    sec = [head, "",
           f"At commit {revision(ignore=[out])}. Wall {wall:.0f} s ({wall / 60:.1f} min), "
           f"{workers or 1} pytest workers, exit status "
           f"{int(exitstatus)}: {counts}.", "",
           "| stage (test file) | tests | summed time (s) |", "|---|---|---|"]
    sec += [f"| {f} | {_counts[f]} | {t:.0f} |" for f, t in sorted(_per_file.items(), key=lambda kv: -kv[1])]
    path = Path(out)
    old = path.read_text() if path.is_file() else ""
    sections = {}
    for chunk in old.split("\n## ")[1:]:
        title = "## " + chunk.split("\n", 1)[0]
        sections[title] = "## " + chunk.rstrip()
    sections[head] = "\n".join(sec)
    intro = ["# Test suite time by stage", "",
             "Written by the test run itself (`AMRAIL_TIME_REPORT=reports/test_times.md make test`; "
             "on two CPUs `taskset -c 0,1 ... JOBS=2`), one section per number of usable CPUs, each "
             "naming the commit it ran at. Summed test "
             "time per file: setup + call + teardown across workers; session fixtures that run a tool "
             "once are charged to the first test that needs them.", ""]
    order = sorted(sections, key=lambda t: -int(t.split()[1]))
    path.write_text("\n".join(intro) + "\n" + "\n\n".join(sections[t] for t in order) + "\n")
