"""The test policy (amrail.pytest_policy, amrail.unmet) and run hygiene, each with a case that
must fail: a skip fails the run, a listed figure's test that passes fails it, a missing tool
fails (and says how to get it), `make release` refuses while the unmet list holds a row, every
file under tests/ is tracked by git, every block config fixes ORFS's seed, scratch folders
carry the xdist worker id, a wrong kit name is an error."""
from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path
from types import SimpleNamespace

import pytest

from amrail import pytest_policy, unmet
from amrail.verify.tools import ToolError, kit_file, missing, pdk_root

from conftest import run_once, worker

REPO = Path(__file__).resolve().parents[1]

ROW = '''[[unmet]]
figure = "a figure"
target = "a target"
measured = "a value"
release = "1"
tests = [{tests}]
'''


def _subrun(tmp_path: Path, tests: str, rows: str = "") -> tuple[int, str]:
    """pytest on ``tests`` (the text of test_a.py) with amrail's policy and ``rows`` as the
    unmet list, in a folder of its own; (exit status, its output)."""
    (tmp_path / "test_a.py").write_text(tests)
    (tmp_path / "unmet.toml").write_text(rows)
    p = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "amrail.pytest_policy",
                        "-p", "no:cacheprovider", "--unmet", str(tmp_path / "unmet.toml"),
                        "--rootdir", str(tmp_path), "test_a.py"],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    out = p.stdout + p.stderr
    return p.returncode, out


# ------------------------------------------------------------------ no skips

def test_a_clean_subrun_passes(tmp_path):
    rc, summary = _subrun(tmp_path, "def test_ok():\n    assert True\n")
    assert rc == 0 and "1 passed" in summary and "0 skipped (amrail allows none)" in summary, summary


def _reported(outcome: str, longrepr=None, wasxfail: str | None = None) -> pytest.TestReport:
    """A test's call-phase report with ``outcome``, as pytest makes it, passed through the
    policy's report hook."""
    rep = pytest.TestReport("t.py::t", ("t.py", 0, "t"), {}, outcome, longrepr, "call")
    if wasxfail is not None:
        rep.wasxfail = wasxfail
    hook = pytest_policy.pytest_runtest_makereport(None, None)
    next(hook)
    with pytest.raises(StopIteration) as done:
        hook.send(rep)
    return done.value.value


def test_a_skipped_outcome_is_reported_as_a_failure():
    """The report hook turns a skipped outcome (however pytest came to it) into
    a failure that keeps the reason; an expected failure of the unmet list and a pass stay."""
    rep = _reported("skipped", ("t.py", 1, "Skipped: no tool"))
    assert rep.outcome == "failed" and "no tool" in str(rep.longrepr), rep.longrepr
    assert _reported("skipped", ("t.py", 1, "unmet"), wasxfail="unmet: a figure").outcome == "skipped"
    assert _reported("passed").outcome == "passed"


class _Terminal:
    def __init__(self, skipped: int):
        self.stats = {"skipped": [object()] * skipped}
        self.lines: list[str] = []

    def write_line(self, text, **_):
        self.lines.append(text)


@pytest.mark.parametrize("status", [pytest.ExitCode.OK, pytest.ExitCode.NO_TESTS_COLLECTED])
def test_a_run_that_counts_a_skip_fails(status):
    """A skip no report hook saw (a whole module skipped at collection) still fails the run,
    also when it left nothing to run; a run without one keeps its status."""
    for skipped, want in ((1, pytest.ExitCode.TESTS_FAILED), (0, status)):
        tr = _Terminal(skipped)
        session = SimpleNamespace(exitstatus=status, config=SimpleNamespace(
            pluginmanager=SimpleNamespace(get_plugin=lambda name: tr)))
        pytest_policy.pytest_sessionfinish(session, status)
        assert session.exitstatus == want
        assert bool(tr.lines) == bool(skipped)


def test_a_missing_tool_fails_and_says_how_to_get_it(tmp_path):
    rc, summary = _subrun(tmp_path, "import pytest\n@pytest.mark.needs('nosuchtool', '$NOSUCHVAR', 'magic')\n"
                                    "def test_t():\n    pass\n")
    assert rc == 1 and "1 error" in summary and "0 skipped (amrail allows none)" in summary, summary
    assert "'nosuchtool' not on PATH" in summary and "$NOSUCHVAR is not set" in summary, summary
    assert ("'magic' not on PATH" in summary) == (shutil.which("magic") is None), summary


def test_missing_names_debian_packages():
    env = dict(os.environ, PATH="/nonexistent")
    out = subprocess.run([sys.executable, "-c", "from amrail.verify.tools import missing; "
                          "print('|'.join(missing('ngspice', 'magic')))"],
                         env=env, capture_output=True, text=True, check=True).stdout
    assert "Debian package ngspice" in out and "Magic 8.3" in out, out


# ------------------------------------------------------------------ the unmet list

@pytest.mark.parametrize("body, rc, outcome", [
    ("assert 1 == 2", 0, "1 xfailed"),                  # the figure is still not met
    ("assert True", 1, "1 failed"),                     # met while listed: the row must go
    ("raise RuntimeError('tool crashed')", 1, "1 failed"),   # not a measurement: a real failure
], ids=["fails", "passes", "crashes"])
def test_a_listed_test(tmp_path, body, rc, outcome):
    got, summary = _subrun(tmp_path, f"def test_f():\n    {body}\n", ROW.format(tests='"test_a.py::test_f"'))
    assert got == rc and outcome in summary, summary


def test_a_row_naming_no_test_is_an_error(tmp_path):
    rc, summary = _subrun(tmp_path, "def test_f():\n    assert True\n",
                          ROW.format(tests='"test_a.py::test_gone"'))
    assert rc not in (0, 1), summary


def test_rows_need_every_field(tmp_path):
    bad = tmp_path / "u.toml"
    bad.write_text(ROW.format(tests='"t.py::x"').replace('target = "a target"\n', ""))
    with pytest.raises(unmet.UnmetError, match="target"):
        unmet.load(bad)
    bad.write_text(ROW.format(tests='"t.py::x"').replace('["t.py::x"]', '"t.py::x"'))
    with pytest.raises(unmet.UnmetError):
        unmet.load(bad)


def test_every_row_names_tests_that_exist():
    rows = unmet.load()
    ids = [t for r in rows for t in r.tests]
    files = sorted({t.split("::", 1)[0] for t in ids})
    p = subprocess.run([sys.executable, "-m", "pytest", "--collect-only", "-q", "-p", "no:cacheprovider",
                        *files], cwd=REPO, capture_output=True, text=True, timeout=600)
    collected = set(p.stdout.split())
    assert not [t for t in ids if t not in collected], p.stdout[-2000:]


def _release(tmp_path: Path, rows: str) -> tuple[int, str, str]:
    """``make release`` in a git repository holding the Makefile, pyproject.toml and ``rows``."""
    repo = tmp_path / "repo"
    repo.mkdir()
    for f in ("Makefile", "pyproject.toml"):
        shutil.copy(REPO / f, repo / f)
    (repo / "unmet.toml").write_text(rows)
    env = dict(os.environ, GIT_AUTHOR_NAME="t", GIT_AUTHOR_EMAIL="t@t", GIT_COMMITTER_NAME="t",
               GIT_COMMITTER_EMAIL="t@t")
    for cmd in (["git", "init", "-q"], ["git", "add", "."], ["git", "commit", "-q", "-m", "x"]):
        subprocess.run(cmd, cwd=repo, check=True, env=env)
    # -o: the venv counts as made; PY: this interpreter, which has amrail
    p = subprocess.run(["make", "-o", ".venv/.stamp", f"PY={sys.executable}", "release"], cwd=repo,
                       capture_output=True, text=True, env=env, timeout=120)
    tags = subprocess.run(["git", "tag"], cwd=repo, capture_output=True, text=True).stdout
    return p.returncode, p.stdout + p.stderr, tags


@pytest.mark.needs("make", "git")
def test_release_refuses_while_a_row_is_listed(tmp_path):
    rc, out, tags = _release(tmp_path, ROW.format(tests='"tests/test_x.py::test_y"'))
    assert rc != 0 and "refused" in out and tags == "", out


@pytest.mark.needs("make", "git")
def test_release_tags_with_an_empty_list(tmp_path):
    rc, out, tags = _release(tmp_path, "# nothing unmet\n")
    assert rc == 0, out
    assert tags.strip().startswith("v"), tags


def test_ci_prints_the_unmet_list_at_its_end():
    text = (REPO / ".ci" / "run").read_text()
    lines = [ln.strip() for ln in text.splitlines() if ln.strip() and not ln.strip().startswith("#")]
    assert "make test" in text and "amrail.unmet" in lines[-2], lines[-3:]
    assert lines[-1].startswith("exit"), lines[-1]


# ------------------------------------------------------------------ fixtures and install

def untracked(folder: Path) -> list[str]:
    """Files under ``folder`` that git does not track, ignored ones included (caches aside)."""
    p = subprocess.run(["git", "ls-files", "--others", "--exclude-standard", "-z", "."], cwd=folder,
                       capture_output=True, text=True, check=True)
    q = subprocess.run(["git", "ls-files", "--others", "--ignored", "--exclude-standard", "-z", "."],
                       cwd=folder, capture_output=True, text=True, check=True)
    names = set(p.stdout.split("\0")) | set(q.stdout.split("\0"))
    return sorted(n for n in names if n and "__pycache__" not in n and ".pytest_cache" not in n)


@pytest.mark.needs("git")
def test_every_file_under_tests_is_tracked():
    if not (REPO / ".git").exists():
        pytest.fail("the repository has no .git: the tests run from a git checkout")
    assert untracked(REPO / "tests") == []


@pytest.mark.needs("git")
def test_untracked_finds_a_new_and_an_ignored_fixture(tmp_path):
    subprocess.run(["git", "init", "-q"], cwd=tmp_path, check=True)
    shutil.copy(REPO / ".gitignore", tmp_path / ".gitignore")
    (tmp_path / "tests").mkdir()
    (tmp_path / "tests" / "new.spice").write_text("* x\n")
    (tmp_path / "tests" / "routed.def").write_text("VERSION 5.8 ;\n")
    assert untracked(tmp_path / "tests") == ["new.spice", "routed.def"]


def test_gitignore_hides_tool_output():
    pats = (REPO / ".gitignore").read_text().split()
    assert {"*.spef", "*.def", "*.log"} <= set(pats)


@pytest.mark.needs("$PDK_ROOT")
def test_a_wrong_kit_name_is_an_error(monkeypatch, tmp_path):
    with pytest.raises(ToolError, match="no nokit folder"):
        kit_file("magic", "nokit.magicrc", kit="nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))          # a folder without sky130A
    assert missing("$PDK_ROOT") and "has no sky130A" in missing("$PDK_ROOT")[0]
    with pytest.raises(ToolError, match="no sky130A folder"):
        pdk_root()


# ------------------------------------------------------------------ run hygiene

def test_every_block_config_fixes_the_orfs_seed():
    configs = sorted(REPO.glob("block/**/config.mk"))
    assert configs
    for c in configs:
        assert re.search(r"^export OR_SEED\s*=\s*\d+\s*$", c.read_text(), re.M), c


def test_scratch_folders_carry_the_worker_id(tmp_path, shared_root):
    if worker() != "master":
        assert f"popen-{worker()}" in tmp_path.parts[-2] or any(worker() in p for p in tmp_path.parts)
    seen = run_once(shared_root, "hygiene_probe", lambda out: str(out))
    assert Path(seen).name.startswith("gw") or Path(seen).name == "master"


def test_no_solver_limit_is_in_seconds_of_the_clock():
    """Solver and router limits are counts: no z3 'timeout', no CP-SAT max_time_in_seconds."""
    src = REPO / "src" / "amrail"
    bad = [p.relative_to(src).as_posix() for p in src.rglob("*.py")
           if re.search(r"max_time_in_seconds|set\(\s*[\"']timeout[\"']|\btime_limit\b", p.read_text())]
    assert bad == []
