"""Planted bugs as patches: a unified diff applied to a copy of a project file.

A test applies a patch to a copy, never to the file itself (no product code applies one);
the patch's own comment lines, before its first ``---`` line, say that it
is a deliberate test bug and what it does.  Hunks must match exactly at their lines (no fuzz,
no offset), so a patch that no longer fits the file it was written for fails loudly instead
of planting something else.
"""
from __future__ import annotations

import re


def apply(text: str, diff: str) -> str:
    """``text`` with the unified ``diff`` applied: every hunk must match exactly at its line
    (no fuzz, no offset); lines before the first ``---`` are the patch's own comments."""
    lines = text.splitlines(keepends=True)
    rows = diff.splitlines()
    try:
        start = next(i for i, r in enumerate(rows) if r.startswith("--- "))
    except StopIteration:
        raise ValueError("not a unified diff: no '---' line") from None
    if start + 1 >= len(rows) or not rows[start + 1].startswith("+++ "):
        raise ValueError("not a unified diff: no '+++' line after '---'")
    out, pos, i = [], 0, start + 2
    while i < len(rows):
        m = re.match(r"@@ -(\d+)(?:,(\d+))? \+(\d+)(?:,(\d+))? @@", rows[i])
        if not m:
            raise ValueError(f"patch line {i + 1}: expected a hunk header, got {rows[i]!r}")
        old_at = int(m.group(1)) - 1
        old_n = int(m.group(2) if m.group(2) is not None else 1)
        new_n = int(m.group(4) if m.group(4) is not None else 1)
        i += 1
        old, new = [], []
        while i < len(rows) and (len(old) < old_n or len(new) < new_n):
            r = rows[i]
            tag, body = (r[0], r[1:]) if r else (" ", "")
            if tag not in " -+":
                raise ValueError(f"patch line {i + 1}: {r!r} is no hunk line")
            if tag in " -":
                old.append(body)
            if tag in " +":
                new.append(body)
            i += 1
        if (len(old), len(new)) != (old_n, new_n):
            raise ValueError(f"patch hunk at line {old_at + 1} is cut short: {len(old)} of {old_n} old "
                             f"and {len(new)} of {new_n} new lines")
        if old_at < pos or [ln.rstrip("\n") for ln in lines[old_at:old_at + len(old)]] != old:
            raise ValueError(f"patch hunk at line {old_at + 1} does not match the text")
        out += lines[pos:old_at] + [ln + "\n" for ln in new]
        pos = old_at + len(old)
    return "".join(out + lines[pos:])



def files(diff: str) -> list[str]:
    """The paths a (possibly multi-file) unified diff changes, from its ``+++ b/...`` lines."""
    return [re.sub(r"^b/", "", r[4:].split("\t")[0].strip()) for r in diff.splitlines()
            if r.startswith("+++ ")]


def split(diff: str) -> dict[str, str]:
    """A multi-file unified diff cut into one single-file diff per path it changes."""
    rows = diff.splitlines(keepends=True)
    starts = [i for i, r in enumerate(rows) if r.startswith("--- ")]
    if not starts:
        raise ValueError("not a unified diff: no '---' line")
    early = [i for i, r in enumerate(rows[:starts[0]]) if r.startswith(("+++ ", "@@ "))]
    if early:
        raise ValueError(f"patch line {early[0] + 1}: {rows[early[0]].strip()!r} before the first "
                         "'---' line (a header line missing)")
    out = {}
    for k, i in enumerate(starts):
        part = "".join(rows[i:starts[k + 1] if k + 1 < len(starts) else len(rows)])
        paths = files(part)
        if len(paths) != 1:
            raise ValueError(f"patch line {i + 1}: {len(paths)} '+++' lines after this '---', not one"
                             " (a header line missing)")
        out[paths[0]] = part
    return out


def comments(diff: str) -> list[str]:
    """The patch's own comment lines (before its first ``---``), without their ``#``."""
    out = []
    for r in diff.splitlines():
        if r.startswith("--- "):
            break
        out.append(re.sub(r"^#\s?", "", r))
    return out
