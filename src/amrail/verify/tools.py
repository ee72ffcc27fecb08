"""Running external EDA tools: subprocess with timeout, log capture, kit file lookup.

Tool failures are reported as :class:`ToolError` with the tool name, the command line and the
tail of the captured log -- never as a raw traceback from a subprocess.
"""

from __future__ import annotations

import os
import shlex
import shutil
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

PDK = "sky130A"
LOG_TAIL_LINES = 30


class ToolError(RuntimeError):
    """An external tool failed, timed out, is missing, or produced no usable result."""

    def __init__(self, tool: str, message: str, cmd: list[str] | str | None = None,
                 log: Path | None = None, tail: str = ""):
        self.tool = tool
        self.cmd = cmd
        self.log = log
        self.tail = tail
        text = f"{tool}: {message}"
        if cmd is not None:
            text += f"\n  command: {cmd if isinstance(cmd, str) else shlex.join(map(str, cmd))}"
        if log is not None:
            text += f"\n  log: {log}"
        if tail:
            text += "\n  log tail:\n" + "\n".join("    " + ln for ln in tail.splitlines())
        super().__init__(text)


@dataclass(frozen=True)
class RunResult:
    cmd: list[str]
    returncode: int
    log: Path
    seconds: float

    def text(self) -> str:
        return self.log.read_text(errors="replace")

    def tail(self, n: int = LOG_TAIL_LINES) -> str:
        return log_tail(self.log, n)


def log_tail(log: Path, n: int = LOG_TAIL_LINES) -> str:
    try:
        lines = Path(log).read_text(errors="replace").splitlines()
    except OSError:
        return ""
    return "\n".join(lines[-n:])


def pdk_root(kit: str = PDK) -> Path:
    """$PDK_ROOT as a Path; ToolError if unset or without the kit's folder."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise ToolError("pdk", "environment variable PDK_ROOT is not set "
                               f"(it must point at the folder holding {kit})")
    path = Path(root)
    if not (path / kit).is_dir():
        raise ToolError("pdk", f"PDK_ROOT={root} has no {kit} folder")
    return path


def kit_file(*parts: str, kit: str = PDK) -> Path:
    """A file under $PDK_ROOT/<kit>/libs.tech, e.g. kit_file('magic', 'sky130A.magicrc')."""
    path = pdk_root(kit) / kit / "libs.tech" / Path(*parts)
    if not path.exists():
        raise ToolError("pdk", f"kit file not found: {path}")
    return path


# What the project runs, and where a machine without it gets it (.ci/run installs the Debian
# ones when they are missing; the others come with the EDA machine or are built from their sources).
HOW_TO_GET = {
    "make": "Debian package make",
    "git": "Debian package git",
    "magic": "Magic 8.3 (not packaged in Debian 13: build it from its sources, opencircuitdesign)",
    "netgen": "Debian package netgen-lvs, or netgen 1.5 built from its sources",
    "klayout": "Debian package klayout",
    "ngspice": "Debian package ngspice",
    "iverilog": "Debian package iverilog",
    "vvp": "Debian package iverilog",
    "yosys": "Debian package yosys",
    "tclsh": "Debian package tcl",
    "openroad": "OpenROAD (not packaged in Debian: build OpenROAD-flow-scripts, tools/install)",
    "sta": "OpenSTA, built with OpenROAD-flow-scripts",
    "$PDK_ROOT": f"set PDK_ROOT to the folder holding {PDK} (open_pdks)",
    "$FLOW_HOME": "set FLOW_HOME to OpenROAD-flow-scripts' flow/ folder (with platforms/sky130hs)",
}


def missing(*needs: str) -> list[str]:
    """Of ``needs`` (executables, or ``$VAR`` environment variables whose folder must exist),
    those that this machine lacks, each with how to get it."""
    out = []
    for n in needs:
        if n.startswith("$"):
            val = os.environ.get(n[1:])
            if not val or not Path(val).is_dir():
                got = f"{n} is {'not set' if not val else f'{val!r}, not a folder'}"
                out.append(f"{got}: {HOW_TO_GET.get(n, 'set it')}")
            elif n == "$PDK_ROOT" and not (Path(val) / PDK).is_dir():
                out.append(f"$PDK_ROOT={val} has no {PDK}: {HOW_TO_GET[n]}")
        elif shutil.which(n) is None:
            out.append(f"'{n}' not on PATH: {HOW_TO_GET.get(n, 'install it')}")
    return out


def find_tool(name: str) -> str:
    exe = shutil.which(name)
    if exe is None:
        raise ToolError(name, f"executable '{name}' not found on PATH "
                              f"({HOW_TO_GET.get(name, 'install it')})")
    return exe


def children_cpu() -> float:
    """CPU seconds (user + system) of the finished child processes of this process."""
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


def run(tool: str, cmd: list[str | os.PathLike], log: Path, *, cwd: Path | None = None,
        stdin_text: str | None = None, timeout: float | None = 600.0,
        check: bool = True, cpu: int | None = None) -> RunResult:
    """Run ``cmd``; stdout+stderr go to ``log``. ToolError on timeout, missing tool, or rc != 0.
    ``cpu``: a limit of that many CPU seconds on the tool (RLIMIT_CPU; the kernel stops it)."""
    cmd = [str(c) for c in cmd]
    cmd[0] = find_tool(cmd[0])
    log = Path(log)
    log.parent.mkdir(parents=True, exist_ok=True)
    t0 = time.perf_counter()
    with open(log, "w") as fh:
        try:
            limit = None if cpu is None else (lambda: resource.setrlimit(resource.RLIMIT_CPU, (cpu, cpu)))
            proc = subprocess.run(cmd, cwd=cwd, input=stdin_text, stdout=fh,
                                  stderr=subprocess.STDOUT, text=True, timeout=timeout,
                                  preexec_fn=limit)
        except subprocess.TimeoutExpired:
            fh.flush()
            raise ToolError(tool, f"timed out after {timeout:g} s", cmd, log, log_tail(log)) from None
        except OSError as exc:
            raise ToolError(tool, f"could not start: {exc}", cmd, log) from None
    res = RunResult(cmd, proc.returncode, log, time.perf_counter() - t0)
    if check and proc.returncode != 0:
        raise ToolError(tool, f"exited with status {proc.returncode}", cmd, log, res.tail())
    return res


def workdir(path: str | os.PathLike) -> Path:
    p = Path(path).resolve()
    p.mkdir(parents=True, exist_ok=True)
    return p


def revision(repo: Path | None = None, ignore=()) -> str:
    """The commit a report is written at, for its head line: ``git rev-parse --short HEAD``,
    followed by " with uncommitted changes in the work tree" when ``git status --porcelain``
    lists any change to a path other than those of ``ignore`` (the report being written, a
    path relative to the repository); "unknown" outside a git checkout."""
    repo = Path(__file__).resolve().parents[3] if repo is None else Path(repo)

    def git(*args: str) -> str:
        try:
            return subprocess.run(["git", *args], cwd=repo, capture_output=True, text=True,
                                  check=True).stdout.strip()
        except (OSError, subprocess.CalledProcessError):
            return ""
    head = git("rev-parse", "--short", "HEAD")
    if not head:
        return "unknown"
    skip = {Path(p).as_posix() for p in ignore}
    # "XY path" (git() strips the first line's leading blank); a rename shows "old -> new"
    paths = [re.sub(r"^\s*\S{1,2}\s+", "", ln).split(" -> ")[-1]
             for ln in git("status", "--porcelain").splitlines() if ln.strip()]
    changed = [p for p in paths if p not in skip]
    return head + (" with uncommitted changes in the work tree" if changed else "")
