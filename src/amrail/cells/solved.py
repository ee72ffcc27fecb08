"""Cells the engine solves from their hand CDL (``cells/<name>.cdl``), kept on disk.

A solve takes from seconds to minutes (``amrail.engine``), and every view, check and test
draws the cells again; so each solved drawing is stored once, under ``build/solved/`` (or
``$AMRAIL_SOLVED``), named for its cell and keyed by a hash of everything it depends on:
the CDL text and the source of every amrail module the engine runs.  A changed CDL, rule or
engine module gives a new key and the cell is solved again; a stored drawing is never used
for another input.  A lock per cell makes parallel builds and test workers solve each cell
once, the others waiting for it.

    make lib    # solves every engine cell in parallel (amrail.build), then draws the library
"""
from __future__ import annotations

import ast
import fcntl
import hashlib
import os
import pickle
import sys
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from ..geom import Drawing

REPO = Path(__file__).resolve().parents[3]
CDL_DIR = REPO / "cells"
PACKAGE = Path(__file__).resolve().parents[1]
PREFIX = "amrail__"


def cache_dir() -> Path:
    return Path(os.environ.get("AMRAIL_SOLVED") or REPO / "build" / "solved")


@dataclass(frozen=True)
class Solved:
    drawing: Drawing
    sites: int
    transistors: int
    line: str          # the engine's one-line report (sites, retries, router figures)
    key: str


_PARSED: dict[tuple, frozenset] = {}     # (file, package, digest of its text) -> its imports


def _imports(path: Path, package: str) -> set[str]:
    """The amrail modules (and names from them) that ``path`` imports, outside any ``main``;
    each text is parsed once a process (a changed text is parsed again)."""
    text = path.read_bytes()
    k = (str(path), package, hashlib.sha256(text).digest())
    if k not in _PARSED:
        _PARSED[k] = frozenset(_parse_imports(text.decode(), package))
    return set(_PARSED[k])


def _parse_imports(text: str, package: str) -> set[str]:
    out, stack = set(), [ast.parse(text)]
    while stack:
        node = stack.pop()
        for child in ast.iter_child_nodes(node):
            if not (isinstance(child, ast.FunctionDef) and child.name == "main"):
                stack.append(child)
        if isinstance(node, ast.ImportFrom):
            base = package.split(".")[:len(package.split(".")) - node.level + 1] if node.level else []
            mod = ".".join(base + ([node.module] if node.module else []))
            if mod.split(".")[0] == "amrail":
                out |= {mod} | {f"{mod}.{a.name}" for a in node.names}
        elif isinstance(node, ast.Import):
            out |= {a.name for a in node.names if a.name.split(".")[0] == "amrail"}
    return out


def _module_file(mod: str) -> Path | None:
    p = PACKAGE.joinpath(*mod.split(".")[1:])
    for f in (p / "__init__.py", p.with_suffix(".py")):
        if f.is_file():
            return f
    return None


def engine_sources() -> list[Path]:
    """The files of every amrail module the engine imports, read from the source (static: the
    same set whatever else a process has loaded); a command-line ``main`` is left out."""
    seen, todo = {}, ["amrail.engine"]
    while todo:
        mod = todo.pop()
        f = _module_file(mod)
        if f is None or mod in seen:
            continue
        seen[mod] = f
        todo += sorted(_imports(f, mod if f.name == "__init__.py" else mod.rsplit(".", 1)[0]))
    return sorted(set(seen.values()))


def key(cdl_path: Path) -> str:
    """The hash of the CDL and of the engine's source: equal keys, equal solutions."""
    h = hashlib.sha256(Path(cdl_path).read_bytes())
    for f in engine_sources():
        h.update(str(f.relative_to(REPO)).encode())
        h.update(f.read_bytes())
    return h.hexdigest()[:20]


def cdl_path(name: str) -> Path:
    return CDL_DIR / f"{name}.cdl"


def _stored(path: Path, k: str) -> Solved:
    """The solution stored at ``path`` under key ``k``; ValueError naming the file when it does
    not read (empty, cut short, garbled) or holds no solution of key ``k``: a damaged store is
    never used, and never solved over in silence (remove the file to solve the cell again)."""
    try:
        s = pickle.loads(path.read_bytes())
    except Exception as e:          # pickle raises many types on damaged data
        raise ValueError(f"{path}: the stored solution does not read ({type(e).__name__}: {e}); "
                         "remove the file to solve the cell again") from None
    if not isinstance(s, Solved) or s.key != k:
        got = s.key if isinstance(s, Solved) else type(s).__name__
        raise ValueError(f"{path}: holds a solution of key {got}, not {k}; remove the file to "
                         "solve the cell again")
    return s


def solve(name: str, log=None) -> Solved:
    """The cell ``name`` solved from ``cells/<name>.cdl``: from the store when its key matches,
    else by the engine (stored for the next caller)."""
    from .. import cdl
    from ..engine import build_cell

    path = cdl_path(name)
    k = key(path)
    store = cache_dir()
    store.mkdir(parents=True, exist_ok=True)
    done = store / f"{name}.{k}.pickle"
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if done.is_file():
            return _stored(done, k)
        if log:
            log(f"solve: {name} from {path.relative_to(REPO)}")
        d, rep = build_cell(path)
        d.name = name
        s = Solved(d, rep.sites, len(cdl.read(path).devices), rep.line(), k)
        for old in store.glob(f"{name}.*.pickle"):
            old.unlink()
        tmp = done.with_suffix(".tmp")
        tmp.write_bytes(pickle.dumps(s))
        tmp.rename(done)
        return s


def drawing(name: str) -> Drawing:
    return solve(name).drawing


def _solve_quiet(name: str) -> tuple[str, str]:
    return name, solve(name).line


def solve_all(names: list[str], jobs: int, log=print) -> dict[str, str]:
    """Solve ``names`` in parallel (one process each, ``jobs`` at once); name -> engine line."""
    todo = [n for n in names if not (cache_dir() / f"{n}.{key(cdl_path(n))}.pickle").is_file()]
    if todo:
        log(f"solve: {len(todo)} cell(s) with the engine, {jobs} at once: {' '.join(todo)}")
    out = {}
    if len(todo) > 1 and jobs > 1:
        with ProcessPoolExecutor(max_workers=min(jobs, len(todo))) as ex:
            out.update(ex.map(_solve_quiet, todo))
    for n in names:
        if n not in out:
            out[n] = solve(n).line
    return out
