"""Planted bugs are patches that a test applies to a copy; none is a switch in the product.

* No module under ``src/`` holds a switch whose purpose is to make the product wrong so that a
  test can catch it: no function, class, module-level table, parameter, environment variable
  or command-line option named for a fault, a plant, a mutant, a swap, a removed keeper or a
  wrong model, and no text that marks a deliberate bug.  What such a name may stand for is a
  damaged copy of an input that a product command itself builds and reports, to show that its
  own check can fail; each one stands in ``ALLOWED`` with the reason it stays.  A boolean
  parameter that turns a check off is held the same way (``GUARD_SWITCHES``).
* Every patch under ``tests/`` (a ``.patch``/``.diff`` file, or a unified diff written as a
  string in a test) opens with a line saying that it is a deliberate test bug; the files it
  patches exist, its comments name them, and the test files its comments name apply it (and
  no other test file uses it unnamed).
* No module under ``src/`` applies a patch.

Each scan is shown to catch planted text and to pass clean text.
"""
from __future__ import annotations

import ast
import re
import subprocess
import sys
from pathlib import Path

import pytest

import patches

REPO = Path(__file__).resolve().parents[1]
SRC = REPO / "src" / "amrail"
TESTS = REPO / "tests"

# The tokens (of an identifier split at "_" and case changes) that name a planted bug.
BUG_TOKENS = frozenset({
    "bug", "bugs", "buggy", "fault", "faults", "faulty", "plant", "plants", "planted",
    "mutant", "mutants", "mutate", "mutated", "mutation", "mutations", "sabotage", "inject",
    "injected", "broken", "damage", "damaged", "damages", "wrong", "swap",
    "swaps", "swapped", "inverted", "negative", "negated", "nokeeper", "nokeepers",
})
# Token pairs that do the same together.
BUG_PAIRS = frozenset({("without", "keepers"), ("without", "keeper"), ("drop", "keepers"),
                       ("no", "keeper"), ("no", "keepers"), ("keeper", "removed"),
                       ("keepers", "removed"), ("remove", "keepers"), ("remove", "keeper")})
# A boolean parameter named so turns a check off when false.
GUARD_TOKENS = frozenset({"check", "checks", "checked", "guard", "guarded", "validate",
                          "validated", "strict"})
# Words that mark a deliberate bug in text.
BUG_WORDS = re.compile(r"\bdeliberate(?:ly)?\b|\btest bugs?\b|\bplanted bugs?\b", re.I)

# Names removed from src/ because they existed only to make something wrong for a test; they
# must not come back (tests/test_sim.py holds its own wrong model now).
REMOVED = {"sim/functional.py": ("inverted",)}

_DOMINO_BENCH = ("a damaged copy of the cell's netlist (keepers dropped, or one evaluate gate "
                 "moved), built in memory from the CDL by the domino bench's own command, whose "
                 "report lists it as a negative control; the CDL on disk is never changed")
_DOMINO_FAULTS = ("a damaged copy of an extracted cell (keepers removed, or two input pairs "
                  "swapped) that `make domino` simulates and reports (reports/domino.md, "
                  "'Faults'): the mission's fault items keeper_removed and a4_a1_swapped")
_PROOF_MUTANTS = ("`make proofs` proves each mutant of the adder refuted, to show the theorem "
                  "can fail (amrail.logic.prove)")
_DAMAGES = ("the registry of damaged copies of a cell's views (layout, LEF, Liberty), each "
            "paired with the check that must catch it; the view itself is never changed.  Only "
            "tests read it (tests/test_damage.py, test_lef.py, test_liberty.py): no product "
            "command imports it, and no product path takes a damage as a switch")

# "path:name" -> why it stays in src/.
ALLOWED = {
    "char/check.py:swap_tables": "a damaged copy of a Liberty text (two tables swapped) for the "
                                 "re-simulation gate's tests; the Liberty file is not changed",
    "char/domino.py:mutate": _DOMINO_BENCH,
    "char/domino.py:drop_keepers": _DOMINO_BENCH,
    "char/domino.py:swap_gate": _DOMINO_BENCH,
    "char/domino_sizing.py:mutate": "the sizing sweep's stopped-clock decks of each cell without "
                                    "its keepers (reports/domino_sizing.md), a copy in memory",
    "char/domino_library.py:with_pins_swapped": _DOMINO_FAULTS,
    "char/domino_library.py:without_keepers": _DOMINO_FAULTS,
    "char/domino_library.py:keeper_removed_problems": _DOMINO_FAULTS,
    "char/domino_library.py:input_swap_problems": _DOMINO_FAULTS,
    "char/domino_library.py:swap_problems": _DOMINO_FAULTS,
    "char/domino_library.py:_fault_row": _DOMINO_FAULTS,
    "logic/prove.py:_swap": _PROOF_MUTANTS,
    "logic/prove.py:_swap_a1_a4": _PROOF_MUTANTS,
    "logic/prove.py:mutant": _PROOF_MUTANTS,
    "logic/prove.py:MUTANTS": _PROOF_MUTANTS,
    "proof/rulegeo.py:plant": "draws the DRC decks' test layout (every rule case at its limit, "
                              "one case a grid step past); it draws no library cell",
    "proof/rulegeo.py:plant_name": "the name of that test layout",
    "proof/sweep.py:negative": "`make sweep` runs wrong-W schematics through netgen and reports "
                               "how many it catches (reports/pcell_sweep.md)",
    "verify/chain.py:negative_controls": "`make check` draws a too-narrow li1 shape and two cells "
                                         "too close, which both DRC decks must flag "
                                         "(reports/check_chain.md, 'Controls')",
    "verify/damage.py:Damage": _DAMAGES,
    "verify/damage.py:damage": _DAMAGES,
    "verify/damage.py:DAMAGES": _DAMAGES,
    "verify/damage.py:inputs_swapped": _DAMAGES,
    "verify/damage.py:ports_swapped": _DAMAGES,
}
GUARD_SWITCHES = {
    "engine.py:check_pads": "off only in `make channels`, which draws each channel limit one grid "
                            "step past and shows DRC flags it (reports/channels.md); every "
                            "library and engine cell is built with it on",
    "proof/channels.py:checked": "the same proof's past-the-limit drawings (reports/channels.md)",
    "verify/tools.py:check": "whether a tool's non-zero exit raises; a caller that reads the "
                             "tool's log for its verdict passes False",
}


def _tokens(name: str) -> list[str]:
    name = re.sub(r"([a-z0-9])([A-Z])", r"\1_\2", name.lstrip("-").replace("-", "_"))
    return [t for t in name.lower().split("_") if t]


def _bug_name(name: str) -> bool:
    tok = _tokens(name)
    return bool(BUG_TOKENS & set(tok)) or any(p in BUG_PAIRS for p in zip(tok, tok[1:]))


def _is_bool(node) -> bool:
    return isinstance(node, ast.Constant) and isinstance(node.value, bool)


def switches(rel: str, text: str) -> list[tuple[str, int, str]]:
    """(``rel:name``, line, kind) for every name in a module's source that names a planted bug,
    and for every boolean parameter named for a check; plus every line marking a deliberate
    bug and every name of ``REMOVED``."""
    tree = ast.parse(text)
    found: list[tuple[str, int, str]] = []

    def add(name, line, kind, guard=False):
        if (guard and GUARD_TOKENS & set(_tokens(name))) or (not guard and _bug_name(name)) \
                or name in REMOVED.get(rel, ()):
            found.append((f"{rel}:{name}", line, kind))

    for node in ast.walk(tree):
        if isinstance(node, (ast.FunctionDef, ast.AsyncFunctionDef)):
            add(node.name, node.lineno, "function")
            a = node.args
            pos = a.posonlyargs + a.args
            defaults = [None] * (len(pos) - len(a.defaults)) + list(a.defaults)
            for arg, d in list(zip(pos, defaults)) + list(zip(a.kwonlyargs, a.kw_defaults)):
                add(arg.arg, node.lineno, "parameter")
                if d is not None and _is_bool(d):
                    add(arg.arg, node.lineno, "boolean parameter", guard=True)
        elif isinstance(node, ast.ClassDef):
            add(node.name, node.lineno, "class")
        elif isinstance(node, ast.Call):
            f = ast.unparse(node.func)
            first = node.args[0] if node.args else None
            if (f.endswith("environ.get") or f in ("os.getenv", "getenv")) \
                    and isinstance(first, ast.Constant) and isinstance(first.value, str):
                add(first.value, node.lineno, "environment variable")
            if f.endswith("add_argument"):
                for a in node.args:
                    if isinstance(a, ast.Constant) and isinstance(a.value, str) and a.value.startswith("-"):
                        add(a.value, node.lineno, "option")
        elif isinstance(node, ast.Subscript) and ast.unparse(node.value).endswith("environ") \
                and isinstance(node.slice, ast.Constant) and isinstance(node.slice.value, str):
            add(node.slice.value, node.lineno, "environment variable")
    for node in tree.body:
        targets = node.targets if isinstance(node, ast.Assign) else \
            [node.target] if isinstance(node, ast.AnnAssign) else []
        for tg in targets:
            for n in ast.walk(tg):
                if isinstance(n, ast.Name):
                    add(n.id, node.lineno, "module-level name")
    for n, line in enumerate(text.splitlines(), 1):
        for m in BUG_WORDS.finditer(line):
            found.append((f"{rel}:{m.group(0)!r}", n, "text"))
    return found


def _src_modules() -> dict[str, str]:
    return {p.relative_to(SRC).as_posix(): p.read_text() for p in sorted(SRC.rglob("*.py"))}


def _unexpected(found) -> list[str]:
    return [f"{key} (line {line}, {kind})" for key, line, kind in found
            if key not in ALLOWED and key not in GUARD_SWITCHES]


def test_no_planted_bug_switch_under_src():
    found = [f for rel, text in _src_modules().items() for f in switches(rel, text)]
    assert _unexpected(found) == [], (
        "a switch that can make the product wrong for a test belongs in tests/ as a patch applied "
        "to a copy (tests/patches.py); a damaged copy of an input that a product command builds "
        "and reports goes into ALLOWED with its reason")
    # every entry of the lists still names something: a stale reason is no reason
    keys = {key for key, _, _ in found}
    assert sorted(set(ALLOWED) - keys) == [] and sorted(set(GUARD_SWITCHES) - keys) == []


def test_no_text_under_src_marks_a_deliberate_bug():
    """Beyond Python: every tracked text file under src/ (Tcl, Verilog, decks alike)."""
    out = subprocess.run(["git", "ls-files", "-z", "src"], cwd=REPO, capture_output=True, check=True).stdout
    hits = []
    for rel in filter(None, out.decode().split("\0")):
        p = REPO / rel
        if not p.is_file() or b"\0" in p.read_bytes()[:4096]:
            continue
        hits += [f"{rel}:{n}: {line.strip()}" for n, line in
                 enumerate(p.read_text(errors="replace").splitlines(), 1) if BUG_WORDS.search(line)]
    assert hits == []


_PLANTED_SWITCHES = {
    "a fault parameter": ("def build(netlist, fault=None):\n    return netlist\n", "x.py:fault"),
    "a bug option": ("import argparse\nap = argparse.ArgumentParser()\n"
                     "ap.add_argument('--plant-bug', action='store_true')\n", "x.py:--plant-bug"),
    "an environment variable": ("import os\nX = os.environ.get('AMRAIL_INJECT_FAULT')\n",
                                "x.py:AMRAIL_INJECT_FAULT"),
    "a mutant table": ("WRONG_MODELS = {'inv': '!a'}\n", "x.py:WRONG_MODELS"),
    "a keeper removal": ("def without_keepers(nl):\n    return nl\n", "x.py:without_keepers"),
    "a check switch": ("def draw(cell, checked: bool = True):\n    return cell\n", "x.py:checked"),
    "a deliberate-bug comment": ("x = 1  # a deliberate test bug\n", "x.py:'deliberate'"),
}


@pytest.mark.parametrize("case", list(_PLANTED_SWITCHES))
def test_the_switch_scan_catches_a_planted_switch(case):
    text, key = _PLANTED_SWITCHES[case]
    assert key in {k for k, _, _ in switches("x.py", text)}


def test_the_switch_scan_catches_a_removed_name_and_passes_clean_code():
    assert [k for k, _, _ in switches("sim/functional.py", "def inverted(f):\n    return f\n")] \
        == ["sim/functional.py:inverted"]
    clean = ("import os\nDEFAULT = 1\ndef implant_rect(inverter, default_load=None, merge: bool = True):\n"
             "    return os.environ.get('PDK_ROOT')\n")
    assert switches("x.py", clean) == []


# ------------------------------------------------------------------ the patches in tests/


_DELIBERATE = re.compile(r"^deliberate test bug\b", re.I)
_TEST_FILE = re.compile(r"\btests/(test_\w+\.py)\b")


def patch_problems(name: str, diff: str, users: dict[str, str] | None = None) -> list[str]:
    """What is wrong with the patch ``name`` (its text ``diff``): its first comment line must
    say it is a deliberate test bug; every file it patches must exist and be named in its
    comments; every test file its comments name must exist and use the patch by its file name;
    and every test file in ``users`` (file -> text) that uses it must be named."""
    notes = patches.comments(diff)
    bad = []
    if not notes or not _DELIBERATE.match(notes[0].strip()):
        bad.append(f"{name}: its first line does not say that it is a deliberate test bug")
    said = "\n".join(notes)
    for rel in patches.files(diff):
        if not (REPO / rel).is_file():
            bad.append(f"{name}: patches {rel}, which does not exist")
        if rel not in said:
            bad.append(f"{name}: its comments do not name {rel}, the file it patches")
    named = set(_TEST_FILE.findall(said))
    for f in sorted(named):
        if not (TESTS / f).is_file():
            bad.append(f"{name}: names tests/{f}, which does not exist")
        elif users is not None and not uses(users.get(f, ""), name):
            bad.append(f"{name}: names tests/{f}, which does not use it")
    for f, text in sorted((users or {}).items()):
        if uses(text, name) and f not in named:
            bad.append(f"{name}: tests/{f} uses it and its comments do not say so")
    return bad


def uses(text: str, name: str) -> bool:
    """Whether a test module's ``text`` reads the patch ``name``: by its file name, or every
    patch of its folder (the folder's name and a ``*.patch`` glob)."""
    path = Path(name)
    return path.name in text or (f'"{path.parent.name}"' in text and '"*.patch"' in text)


def _patch_files() -> list[Path]:
    return sorted(p for p in TESTS.rglob("*") if p.suffix in (".patch", ".diff") and p.is_file())


def _test_sources() -> dict[str, str]:
    return {p.name: p.read_text() for p in sorted(TESTS.glob("*.py"))}


def _diff_literals(text: str) -> list[tuple[int, str]]:
    """(line, value) of every string constant in a module that is a unified diff."""
    out = []
    for node in ast.walk(ast.parse(text)):
        if isinstance(node, ast.Constant) and isinstance(node.value, str):
            rows = node.value.splitlines()
            if any(r.startswith("--- ") for r in rows) and any(r.startswith("+++ ") for r in rows) \
                    and any(r.startswith("@@ -") for r in rows):
                out.append((node.lineno, node.value))
    return out


def test_every_patch_under_tests_says_it_is_a_deliberate_test_bug():
    users = {f: t for f, t in _test_sources().items() if f.startswith("test_")}
    files = _patch_files()
    assert files, "no patch found under tests/: the scan looks in the wrong place"
    bad = [b for p in files for b in patch_problems(p.relative_to(REPO).as_posix(), p.read_text(), users)]
    for f, text in _test_sources().items():
        for line, diff in _diff_literals(text):
            bad += patch_problems(f"tests/{f}:{line}", diff)
    assert bad == []


def test_no_module_under_src_applies_a_patch():
    hits = [f"{rel}: {m.group(0)}" for rel, text in _src_modules().items()
            for m in re.finditer(r"^\s*(?:from\s+patches\s+import|import\s+patches)\b.*$|"
                                 r"@@ -\\?\(|\.patch['\"]\)\.read_text|\bpatches\.apply\b",
                                 text, re.M)]
    assert hits == []


def test_the_damage_registry_is_read_by_tests_alone():
    """verify/damage.py stays in ALLOWED because no product module imports it."""
    pat = re.compile(r"^\s*(?:from\s+(?:\.+|amrail\.verify\.?)\s*import\s+[^\n]*\bdamage\b|"
                     r"from\s+(?:\.+|amrail\.verify\.)damage\s+import|import\s+amrail\.verify\.damage)", re.M)
    hits = [rel for rel, text in _src_modules().items() if rel != "verify/damage.py" and pat.search(text)]
    assert hits == []
    assert pat.search("from .damage import DAMAGES") and pat.search("from . import damage, lvs")
    assert pat.search("from amrail.verify.damage import DAMAGES")
    users = [f for f, text in _test_sources().items() if pat.search(text)]
    assert {"test_damage.py", "test_lef.py", "test_liberty.py"} <= set(users), users


# a planted patch, its "---" line built here so that this file holds no whole diff of its own
_GOOD = ("# Deliberate test bug, not a fix: tests/test_a.py applies it to a copy of x/y.txt.\n"
         + "-" * 3 + " a/x/y.txt\n+++ b/x/y.txt\n@@ -1 +1 @@\n-a\n+b\n")


@pytest.mark.parametrize("text, users, finding", [
    (_GOOD, {"test_a.py": "p.patch"}, None),
    (_GOOD.replace("Deliberate test bug, not a fix: ", ""), {"test_a.py": "p.patch"}, "deliberate test bug"),
    ("# A fix.\n" + _GOOD, {"test_a.py": "p.patch"}, "deliberate test bug"),
    (_GOOD.replace("of x/y.txt", "of a file"), {"test_a.py": "p.patch"}, "do not name x/y.txt"),
    (_GOOD, {"test_a.py": "nothing"}, "which does not use it"),
    (_GOOD, {"test_a.py": "p.patch", "test_b.py": "p.patch"}, "tests/test_b.py uses it"),
    (_GOOD.replace("x/y.txt", "no/such.txt"), {"test_a.py": "p.patch"}, "does not exist"),
])
def test_the_patch_check_on_planted_patches(text, users, finding, monkeypatch, tmp_path):
    (tmp_path / "x").mkdir()
    (tmp_path / "x" / "y.txt").write_text("a\n")
    (tmp_path / "tests").mkdir()
    for f in users:
        (tmp_path / "tests" / f).write_text(users[f])
    monkeypatch.setattr(sys.modules[__name__], "REPO", tmp_path)
    monkeypatch.setattr(sys.modules[__name__], "TESTS", tmp_path / "tests")
    got = patch_problems("tests/cases/p.patch", text, users)
    if finding is None:
        assert got == []
    else:
        assert len(got) == 1 and finding in got[0], got


def test_a_diff_written_in_a_test_is_found():
    diff = "# " + "Deliberate test bug: x.\n" + "--- a/x\n" + "+++ b/x\n" + "@@ -1 +1 @@\n-a\n+b\n"
    module = f"PATCH = {diff!r}\nOTHER = 'no diff here'\n"
    assert [v for _, v in _diff_literals(module)] == [diff]
