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
    for p in tracked():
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
