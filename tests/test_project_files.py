"""Project files speak of the project alone: no tracked file holds an absolute machine path (the
kit, the flow and the tools are named by $PDK_ROOT, $FLOW_HOME and their commands), none cites
how the work is organised, and the reference documents are cited by title and section, never
by a file name.  Each check is shown to catch a planted line, and to pass a shebang."""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parents[1]

# absolute paths under the roots a machine puts things in
_ROOTS = r"(?:work|home|opt|tmp|usr|root|mnt|var|srv|nix|scratch|data|Users|private|shared)"
_ABS = re.compile(rf"(?<![\w.$}})/~-])/{_ROOTS}/[\w.~-]+")
# Words of how the work is organised, and the folder the reference copies sit in. They are
# spelt in pieces here (and the planted lines below are built from pieces) so that this file
# passes its own checks without being left out of them.
ORG_WORDS = ("is" "sue", "ses" "sion note", "sub" "agent", "the br" "ief")
_WORDS = re.compile("|".join(rf"\b{re.escape(w)}s?\b" for w in ORG_WORDS), re.I)
REF_FOLDER = "shared/" "references"
# a reference document cited by its file (the copies are named <author>_<topic>.txt)
_REF_FILE = re.compile(r"\b\w+_(?:\w+_)*(?:adder|adders|ling)\w*\.txt\b|" + re.escape(REF_FOLDER))


def tracked() -> list[Path]:
    out = subprocess.run(["git", "ls-files", "-z"], cwd=REPO, capture_output=True, check=True).stdout
    return [REPO / p for p in out.decode().split("\0") if p]


def _text(path: Path) -> str | None:
    data = path.read_bytes()
    if b"\0" in data:
        return None
    return data.decode("utf-8", errors="replace")


def machine_paths(name: str, text: str) -> list[str]:
    """``file:line: path`` for every absolute machine path in ``text`` (a first-line shebang
    aside), and for the values of $PDK_ROOT, $FLOW_HOME and $HOME and the repository's own
    location where they occur."""
    own = {os.environ.get(v, "") for v in ("PDK_ROOT", "FLOW_HOME", "HOME")} | {str(REPO), str(REPO.parent)}
    own = {o.rstrip("/") for o in own if len(o.rstrip("/")) > 1}
    hits = []
    for n, line in enumerate(text.splitlines(), 1):
        if n == 1 and line.startswith("#!"):
            continue
        found = [m.group(0) for m in _ABS.finditer(line)] + [o for o in own if o + "/" in line or line.endswith(o)]
        hits += [f"{name}:{n}: {p}" for p in dict.fromkeys(found)]
    return hits


def organisation_words(name: str, text: str) -> list[str]:
    return [f"{name}:{n}: {m.group(0)!r}" for n, line in enumerate(text.splitlines(), 1)
            for m in _WORDS.finditer(line)]


def reference_file_names(name: str, text: str) -> list[str]:
    return [f"{name}:{n}: {m.group(0)!r}" for n, line in enumerate(text.splitlines(), 1)
            for m in _REF_FILE.finditer(line)]


def _scan(check, skip=()) -> list[str]:
    out = []
    files = tracked()
    assert files, "git lists no tracked file"
    for p in files:
        rel = p.relative_to(REPO).as_posix()
        if rel in skip or not p.is_file():
            continue
        text = _text(p)
        if text is not None:
            out += check(rel, text)
    return out


def test_no_tracked_file_holds_a_machine_path():
    assert _scan(machine_paths) == []


def test_no_tracked_file_speaks_of_how_the_work_is_organised():
    assert _scan(organisation_words) == []


def test_references_are_cited_by_title_not_by_file():
    assert _scan(reference_file_names) == []


def _abs(root: str, rest: str) -> str:
    """An absolute path under ``root``, built here so that no such path stands in this file."""
    return "/" + root + "/" + rest


@pytest.mark.parametrize("line, caught", [
    (f"see {_abs('opt', 'flow/platforms/x.lef')}", True),
    (f"see `{_abs('work', 'x/doc.txt')}`", True),
    (f"log in {_abs('tmp', 'run1/x.log')}", True),
    (f"path = '{_abs('home', 'someone/x')}'", True),
    ("$FLOW_HOME/platforms/sky130hs/lef/x.lef", False),
    ("$(PDK_ROOT)/sky130A/libs.tech", False),
    ("build/gds/amrail.gds and ../lef/amrail.lef", False),
    ("a" + _abs("usr", "b") + " is a relative path", False),
    ("2>/dev/null", False),
])
def test_machine_path_check_on_planted_lines(line, caught):
    text = f"first line\n{line}\n"
    got = machine_paths("x.md", text)
    assert bool(got) == caught, got
    if caught:
        assert got[0].startswith("x.md:2: /"), got


def test_machine_path_check_passes_a_shebang_but_not_the_same_path_later():
    env = _abs("usr", "bin/env")
    assert machine_paths("run", f"#!{env} bash\necho\n") == []
    assert machine_paths("run", f"#!{env} bash\n{env} bash\n") == [f"run:2: {_abs('usr', 'bin')}"]


def test_machine_path_check_catches_the_kit_location():
    root = os.environ.get("PDK_ROOT")
    assert root, "set $PDK_ROOT"
    assert machine_paths("x.md", f"ok\nread {root}/sky130A/libs.tech/x\n") != []


@pytest.mark.parametrize("line, caught", [
    (f"Placement ({ORG_WORDS[0]} 5): the shared model", True),
    (f"as the {ORG_WORDS[1]}s say", True),
    (f"the {ORG_WORDS[0]}'s rule arithmetic", True),
    ("one Magic session per chunk", False),
    ("helpers for the drawing", False),
])
def test_organisation_check_on_planted_lines(line, caught):
    assert bool(organisation_words("x.py", line)) == caught


@pytest.mark.parametrize("line, caught", [
    ("equations of `" + ".".join(["naffziger_8bit_adder_ling", "txt"]) + "`", True),
    (f"see ../{REF_FOLDER}/", True),
    ("High Speed Adder Design: Constructing an 8bit Naffziger Adder, section 3.2.2", False),
    ("Lecture 5: Adders, Naming Conventions", False),
])
def test_reference_citation_check_on_planted_lines(line, caught):
    assert bool(reference_file_names("x.md", line)) == caught


# ------------------------------------------------------------------ every figure names its run
#
# Each report under reports/ is headed by the command and the commit of the run that wrote it
# (the text between its title and its first table or section).  Each figure of README.md and
# docs/ (a number with a unit of a measured quantity, or a count of cells, tests, sites ...)
# stands in a paragraph, list item or table row that names the report it comes from (or the list
# of unmet figures, spec.toml or docs/gates.md, for the figures and limits they hold), or under a
# section whose heading or lead paragraph names its report.  docs/gates.md and docs/spec.md state limits and targets,
# not figures of a run, and are not read for figures.

_COMMAND = re.compile(r"`(?:[A-Z_]+=\S+ )?(?:make \w+|python -m amrail[\w.]*[^`]*)`")
_COMMIT = re.compile(r"\b(?:commit|committed in|at|clone of)\s+[0-9a-f]{7,40}\b")


def report_head(text: str) -> str:
    """A report's head: its lines after the title, up to its first table or section."""
    head = []
    for line in text.splitlines()[1:]:
        if line.startswith(("|", "## ")):
            break
        head.append(line)
    return "\n".join(head)


def report_head_problems(name: str, text: str) -> list[str]:
    if not text.startswith("# "):
        return [f"{name}: no title line"]
    head, bad = report_head(text), []
    if not _COMMAND.search(head):
        bad.append(f"{name}: its head names no command (`make ...` or `python -m amrail...`)")
    if not _COMMIT.search(head):
        bad.append(f"{name}: its head names no commit")
    return bad


def test_every_report_names_its_command_and_commit():
    reports = sorted((REPO / "reports").glob("*.md"))
    assert reports
    assert [b for p in reports for b in report_head_problems(f"reports/{p.name}", p.read_text())] == []


@pytest.mark.parametrize("head, found", [
    ("Written by `make check` at commit 0123abc.", []),
    ("Made by `make engine` at 94ab194.", []),
    ("Written by `python -m amrail.char --report x.md`; committed in 0123abcd.", []),
    ("Written by `make check`.", ["names no commit"]),
    ("Written at commit 0123abc.", ["names no command"]),
    ("Generated.", ["names no command", "names no commit"]),
])
def test_report_head_check_on_planted_heads(head, found):
    got = report_head_problems("r.md", f"# Title\n\n{head}\n\n| a |\n|---|\n| at commit 0123abc by `make x` |\n")
    assert len(got) == len(found) and all(f in g for f, g in zip(found, got)), got


_UNIT = (r"(?:ps|ns|fF|pF|fJ|pJ|mV|%|um\^2|sites?|FO4|CPU[- ]?(?:s|min)|transistors|cells|cases|"
         r"tests|passed|xfailed|vectors|instances)")
_FIGURE = re.compile(r"(?<![\w.\-/])\d+(?:\.\d+)?(?:\s?-\s?\d+(?:\.\d+)?)?\s?" + _UNIT + r"(?![\w^])")
_REPORT = re.compile(r"reports/\w+\.md")
_SOURCE = re.compile(r"reports/\w+\.md|unmet\.toml|`make unmet`|spec\.toml|docs/gates\.md")
LIMIT_PAGES = ("docs/gates.md", "docs/spec.md")


def _blocks(text: str):
    """(kind, [(line number, line)]) for every heading ('h'), paragraph or list item ('p') and
    table ('t') of a Markdown text, in order."""
    out, cur = [], []

    def close():
        if cur:
            out.append(("t" if cur[0][1].startswith("|") else "p", list(cur)))
            cur.clear()
    for n, line in enumerate(text.splitlines(), 1):
        if line.startswith("#"):
            close()
            out.append(("h", [(n, line)]))
        elif not line.strip() or line.startswith("```"):
            close()
        elif cur and (line.startswith("|") != cur[0][1].startswith("|") or line.lstrip().startswith("- ")):
            close()
            cur.append((n, line))
        else:
            cur.append((n, line))
    close()
    return out


def uncited_figures(name: str, text: str) -> list[str]:
    """``name:line: text`` of every paragraph, list item or table row holding a figure that
    names no report (nor the unmet list, spec.toml or docs/gates.md), outside every section
    whose heading or lead paragraph names a report."""
    out, sections, lead = [], [(0, False)], False
    for kind, lines in _blocks(text):
        if kind == "h":
            level = len(lines[0][1]) - len(lines[0][1].lstrip("#"))
            while sections and sections[-1][0] >= level:
                sections.pop()
            sections.append((level, bool(_REPORT.search(lines[0][1]))))
            lead = True
            continue
        body = " ".join(line for _, line in lines)
        if lead and kind == "p" and _REPORT.search(body):
            sections[-1] = (sections[-1][0], True)
        lead = False
        if any(cited for _, cited in sections):
            continue
        rows = lines if kind == "t" else [(lines[0][0], body)]
        out += [f"{name}:{n}: {row.strip()[:120]}" for n, row in rows
                if _FIGURE.search(row) and not _SOURCE.search(row)]
    return out


def _pages() -> list[Path]:
    return [REPO / "README.md"] + sorted((REPO / "docs").glob("*.md"))


def test_every_figure_in_readme_and_docs_names_its_report():
    pages = [p for p in _pages() if p.relative_to(REPO).as_posix() not in LIMIT_PAGES]
    assert [u for p in pages for u in uncited_figures(p.relative_to(REPO).as_posix(), p.read_text())] == []


def test_every_report_readme_and_docs_cite_exists():
    named = {m.group(0) for p in _pages() for m in re.finditer(r"reports/\w+\.md", p.read_text())}
    assert named and sorted(r for r in named if not (REPO / r).is_file()) == []


@pytest.mark.parametrize("text, uncited", [
    ("# T\n\nThe cell takes 12 sites.\n", 1),
    ("# T\n\nThe cell takes 12 sites (`reports/engine.md`).\n", 0),
    ("# T\n\n## S\n\nFigures from `reports/engine.md`.\n\nThe cell takes 12 sites.\n", 0),
    ("# T\n\n## S\n\nNo source here.\n\nThe cell takes 12 sites.\n\n## U\n\nFigures from `reports/a.md`.\n", 1),
    ("# T\n\n- a list item of 3 cells\n- one naming `reports/x.md` and 4 cells\n", 1),
    ("# T\n\n| cell | sites |\n|---|---|\n| inv | 2 sites |\n| nand | 3 sites (`reports/x.md`) |\n", 1),
    ("# T\n\nA limit of 0.42 um and a 1 us hold, no figure of a run.\n", 0),
])
def test_figure_check_on_planted_pages(text, uncited):
    assert len(uncited_figures("x.md", text)) == uncited


# ------------------------------------------------------------------ unmet, skipped and waived

UNMET_SECTION = "## Unmet, skipped and waived checks"


def listed_tests(gates: str) -> set[str]:
    """The test ids the table of the unmet section of docs/gates.md lists: each
    `tests/x.py::name[a, b]` stands for name[a] and name[b]."""
    start = gates.index(UNMET_SECTION)
    nxt = gates.find("\n## ", start + len(UNMET_SECTION))
    section = "\n".join(line for line in gates[start:nxt if nxt >= 0 else len(gates)].splitlines()
                        if line.startswith("|"))
    out = set()
    for m in re.finditer(r"`(tests/\w+\.py::\w+)(?:\[([^\]`]*)\])?`", section):
        ids = [i.strip() for i in m.group(2).split(",")] if m.group(2) is not None else [None]
        out |= {m.group(1) + (f"[{i}]" if i is not None else "") for i in ids}
    return out


def unmet_section_problems(gates: str, rows) -> list[str]:
    if UNMET_SECTION not in gates:
        return [f"docs/gates.md has no section '{UNMET_SECTION}'"]
    listed, unmet = listed_tests(gates), {t for r in rows for t in r.tests}
    bad = [f"in unmet.toml, not in docs/gates.md: {t}" for t in sorted(unmet - listed)]
    bad += [f"in docs/gates.md, not in unmet.toml: {t}" for t in sorted(listed - unmet)]
    if "No check is skipped and none is waived" not in gates:
        bad.append("docs/gates.md does not say that no check is skipped or waived")
    return bad


def test_gates_lists_every_unmet_check_and_no_other():
    from amrail import unmet
    assert unmet_section_problems((REPO / "docs" / "gates.md").read_text(), unmet.load()) == []


def test_unmet_section_check_on_planted_lists():
    from amrail import unmet
    gates, rows = (REPO / "docs" / "gates.md").read_text(), unmet.load()
    dropped = gates.replace("gpk_d1, gpk_d2, g3h4i4_d1", "gpk_d1, g3h4i4_d1", 1)
    assert unmet_section_problems(dropped, rows) == [
        "in unmet.toml, not in docs/gates.md: tests/test_mission.py::test_item_is_built[gpk_d2]"]
    added = gates.replace("`tests/test_cluster.py::test_clustered_gpk_gate_nets_fit_two_pages`",
                          "`tests/test_cluster.py::test_clustered_gpk_gate_nets_fit_two_pages`, "
                          "`tests/test_cluster.py::test_not_listed`", 1)
    assert unmet_section_problems(added, rows) == [
        "in docs/gates.md, not in unmet.toml: tests/test_cluster.py::test_not_listed"]
    assert len(unmet_section_problems(gates.replace("none is waived", "one is waived"), rows)) == 1


_TEST_REF = re.compile(r"(?:tests/)?(test_\w+\.py)(?:::(test_\w+))?")


def missing_tests(where: str, text: str, tests: Path | None = None) -> list[str]:
    """``where: reference`` for every test ``text`` names (``test_x.py::test_name``) that is not a
    function of that file under ``tests`` (a file named alone must exist; a name ending in ``_``
    or ``*`` is a pattern and is not read)."""
    tests = REPO / "tests" if tests is None else tests
    bad = []
    for m in _TEST_REF.finditer(text):
        path = tests / m.group(1)
        if not path.is_file():
            bad.append(f"{where}: {m.group(0)} (no such file)")
        elif m.group(2) and not m.group(2).endswith("_") \
                and not re.search(rf"^\s*def {m.group(2)}\(", path.read_text(), re.M):
            bad.append(f"{where}: {m.group(0)}")
    return bad


def test_every_test_the_readme_and_docs_name_exists():
    """A test named in README.md or docs/ (``test_x.py::test_name``) is a function of that file
    (a name ending in ``_`` or ``*`` is a pattern and is not read)."""
    assert [b for page in _pages() for b in missing_tests(page.name, page.read_text())] == []


# ------------------------------------------------------------------ worst, least and greatest values

EXTREMES = "## Worst, least and greatest values"


def _section(text: str, heading: str) -> str:
    start = text.index(heading)
    nxt = text.find("\n## ", start + len(heading))
    return text[start:nxt if nxt >= 0 else len(text)]


def gate_names(gates: str) -> list[str]:
    """The first column of the first table of docs/gates.md (the table of every gate)."""
    out, on = [], False
    for line in gates.splitlines():
        if line.startswith("| gate | limit |"):
            on = True
        elif on and line.startswith("|") and not line.startswith("|---"):
            out.append(line.split(" | ")[0][2:])
        elif on and not line.startswith("|"):
            break
    return out


def extremes_section_problems(gates: str, tests: Path | None = None) -> list[str]:
    """What is wrong with the section "Worst, least and greatest values" of docs/gates.md: a row
    whose gate is not a gate of the first table, or that names no test; a test it names that is
    not a function of its file; a gate of the first table neither in a row nor named (in
    quotes) among the gates that pick none, or in both."""
    if EXTREMES not in gates:
        return [f"docs/gates.md has no section '{EXTREMES}'"]
    sec, known = _section(gates, EXTREMES), gate_names(gates)
    rows = [line for line in sec.splitlines() if line.startswith("| ") and not line.startswith("| gate |")]
    picked = [r.split(" | ")[0][2:] for r in rows]
    prose = "\n".join(line for line in sec.splitlines() if not line.startswith("|"))
    bad = [f"row of an unknown gate: {g}" for g in picked if g not in known]
    bad += [f"row naming no test: {g}" for g, r in zip(picked, rows)
            if not _TEST_REF.search(r.split(" | ", 2)[-1])]
    bad += missing_tests("docs/gates.md", sec, tests)
    for g in known:
        named = f'"{g}"' in prose
        if g not in picked and not named:
            bad.append(f"a gate neither in a row nor among those that pick none: {g}")
        elif g in picked and named:
            bad.append(f"a gate in a row and among those that pick none: {g}")
    return bad


def test_gates_lists_every_worst_least_and_greatest_value_with_its_tests():
    assert extremes_section_problems((REPO / "docs" / "gates.md").read_text()) == []


def test_extremes_section_check_on_planted_pages():
    gates = (REPO / "docs" / "gates.md").read_text()
    assert extremes_section_problems(gates) == []
    renamed = gates.replace("test_minmax.py::test_region_overlap_is_the_intersection",
                            "test_minmax.py::test_region_overlap_is_the_union", 1)
    assert extremes_section_problems(renamed) == [
        "docs/gates.md: test_minmax.py::test_region_overlap_is_the_union"]
    sec = _section(gates, EXTREMES)
    row = next(line for line in sec.splitlines() if line.startswith("| Dense domino region of the block |"))
    dropped = gates.replace(row + "\n", "", 1)
    assert extremes_section_problems(dropped) == [
        "a gate neither in a row nor among those that pick none: Dense domino region of the block"]
    unknown = gates.replace(row, row.replace("Dense domino region", "Sparse domino region"), 1)
    assert extremes_section_problems(unknown) == [
        "row of an unknown gate: Sparse domino region of the block",
        "a gate neither in a row nor among those that pick none: Dense domino region of the block"]
    untested = gates.replace(row, row.rsplit(" | ", 1)[0] + " | none |", 1)
    assert extremes_section_problems(untested) == ["row naming no test: Dense domino region of the block"]
    both = gates.replace('"Skew"', '"Skew"; "Solver width"', 1)
    assert extremes_section_problems(both) == ["a gate in a row and among those that pick none: Solver width"]
    assert extremes_section_problems(gates.replace(EXTREMES, "## Extremes")) == [
        f"docs/gates.md has no section '{EXTREMES}'"]


# ------------------------------------------------------------------ removed and garbled inputs

GARBLED = "## Removed and garbled inputs"


def garbled_section_problems(gates: str, tests: Path | None = None) -> list[str]:
    """What is wrong with the section "Removed and garbled inputs" of docs/gates.md: a gate of
    the first table without exactly one row, a row of an unknown gate, a row naming no test in
    either column, a test it names that is not a function of its file."""
    if GARBLED not in gates:
        return [f"docs/gates.md has no section '{GARBLED}'"]
    sec, known = _section(gates, GARBLED), gate_names(gates)
    rows = [line for line in sec.splitlines() if line.startswith("| ") and not line.startswith("| gate |")]
    named = [r.split(" | ")[0][2:] for r in rows]
    bad = [f"row of an unknown gate: {g}" for g in named if g not in known]
    bad += [f"{named.count(g)} rows for the gate: {g}" for g in known if named.count(g) != 1]
    for g, r in zip(named, rows):
        cols = r.strip().strip("|").split(" | ")
        if len(cols) != 3:
            bad.append(f"row of {len(cols)} columns, not 3: {g}")
            continue
        for kind, col in (("removed", cols[1]), ("garbled", cols[2])):
            if not _TEST_REF.search(col) and "test_" not in col:
                bad.append(f"row naming no {kind} test: {g}")
    bad += missing_tests("docs/gates.md", sec, tests)
    return bad


def test_gates_lists_every_gates_removed_and_garbled_input_tests():
    assert garbled_section_problems((REPO / "docs" / "gates.md").read_text()) == []


def test_garbled_section_check_on_planted_pages():
    gates = (REPO / "docs" / "gates.md").read_text()
    sec = _section(gates, GARBLED)
    row = next(line for line in sec.splitlines() if line.startswith("| Tap distance |"))
    assert garbled_section_problems(gates.replace(row + "\n", "", 1)) == ["0 rows for the gate: Tap distance"]
    assert garbled_section_problems(gates.replace(row, row + "\n" + row, 1)) == ["2 rows for the gate: Tap distance"]
    cols = row.split(" | ")
    assert garbled_section_problems(gates.replace(row, " | ".join(cols[:2] + ["none |"]), 1)) == [
        "row naming no garbled test: Tap distance"]
    assert garbled_section_problems(gates.replace(row, row.replace("test_tap_distance_removed", "test_tap_gone"), 1)) \
        == ["docs/gates.md: test_garbled_b.py::test_tap_gone"]
    assert garbled_section_problems(gates.replace(GARBLED, "## Garbled")) == [
        f"docs/gates.md has no section '{GARBLED}'"]


# ------------------------------------------------------------------ the CI budget

CI_WALL_MIN, CI_CPU_MIN = 60.0, 110.0       # .ci/run on two CPUs (README, docs/gates.md)
_CI_RUN = re.compile(r"`\.ci/run` ([\d.]+) min wall and ([\d.]+) CPU-min")


def ci_figures(text: str) -> tuple[float, float]:
    """(wall min, CPU min) of the 2-CPU `.ci/run` that reports/test_times.md names; ValueError
    when the report names none or more than one."""
    found = _CI_RUN.findall(text)
    if len(found) != 1:
        raise ValueError(f"reports/test_times.md names {len(found)} 2-CPU .ci/run figures, not one")
    return float(found[0][0]), float(found[0][1])


def test_ci_on_two_cpus_within_its_budget():
    """The measured run (a report figure, not a timed test) within 60 min and 110 CPU-min."""
    wall, cpu = ci_figures((REPO / "reports" / "test_times.md").read_text())
    assert wall <= CI_WALL_MIN and cpu <= CI_CPU_MIN, (wall, cpu)


@pytest.mark.parametrize("text,ok", [("`.ci/run` 60.0 min wall and 110.0 CPU-min", True),
                                     ("`.ci/run` 60.1 min wall and 90.0 CPU-min", False),
                                     ("`.ci/run` 50.0 min wall and 110.1 CPU-min", False)],
                         ids=["at-both-limits", "wall-just-past", "cpu-just-past"])
def test_ci_budget_check_just_past_each_limit(text, ok):
    wall, cpu = ci_figures(f"# x\n\n{text}.\n")
    assert (wall <= CI_WALL_MIN and cpu <= CI_CPU_MIN) == ok
    with pytest.raises(ValueError):
        ci_figures("# x\n\nno figure\n")
    with pytest.raises(ValueError):
        ci_figures(f"{text}\n{text}\n")
