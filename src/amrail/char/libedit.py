"""Edits of Liberty text at one place, for damaged copies in the tests of the gates: the spans of
groups (found by their heads, quotes and comments respected) and one simple attribute of one
group set or removed, the rest of the text left byte for byte."""
from __future__ import annotations

import re


def group_end(text: str, brace: int) -> int:
    """Index just past the '}' closing the group whose '{' is at ``brace``."""
    depth, k, n = 0, brace, len(text)
    while k < n:
        ch = text[k]
        if ch == '"':
            k = text.index('"', k + 1)
        elif text.startswith("/*", k):
            k = text.index("*/", k + 2) + 1
        elif ch == "{":
            depth += 1
        elif ch == "}":
            depth -= 1
            if depth == 0:
                return k + 1
        k += 1
    raise ValueError("Liberty: unclosed group")


def groups(text: str, start: int, end: int, head: str) -> list[tuple[int, int, int]]:
    """(start, '{' index, end) of the groups matching regex ``head`` directly or deeper
    inside text[start:end] (a group found is not searched further)."""
    out, k = [], start
    rx = re.compile(r"\b" + head + r"\s*\{")
    while (m := rx.search(text, k, end)):
        e = group_end(text, m.end() - 1)
        out.append((m.start(), m.end() - 1, e))
        k = e
    return out


def _head(kind: str, name: str | None) -> str:
    arg = r'[^)]*' if name is None else r'\s*"?' + re.escape(name) + r'"?\s*'
    return re.escape(kind) + r"\s*\(" + arg + r"\)"


def group_span(text: str, path: tuple[tuple[str, str | None], ...] = ()) -> tuple[int, int]:
    """(start, end) of the body (between the braces) of the group reached from the library
    group by ``path``: (kind, name) steps, e.g. (("cell", "amrail__inv_1"), ("pin", "A")); a
    name None takes the one group of that kind.  Each step must find exactly one group."""
    top = groups(text, 0, len(text), r"library\s*\([^)]*\)")
    if len(top) != 1:
        raise KeyError(f"{len(top)} library groups")
    b0, b1 = top[0][1] + 1, top[0][2] - 1
    for kind, name in path:
        found = groups(text, b0, b1, _head(kind, name))
        if len(found) != 1:
            raise KeyError(f"{kind} {name or ''}: {len(found)} groups")
        b0, b1 = found[0][1] + 1, found[0][2] - 1
    return b0, b1


def set_attribute(text: str, path: tuple[tuple[str, str | None], ...], attr: str,
                  value: str | None) -> str:
    """A copy with the simple attribute ``attr`` written directly in the group at ``path``
    (see ``group_span``; () is the library group) set to ``value`` (written as given), or its
    line removed when ``value`` is None.  The attribute must stand there exactly once."""
    b0, b1 = group_span(text, path)
    inner = [(s, e) for s, _, e in groups(text, b0, b1, r"\w+\s*\([^)]*\)")]
    rx = re.compile(r"(?<![\w.])" + re.escape(attr) + r"\s*:\s*([^;\n]*);")
    hits = [m for m in rx.finditer(text, b0, b1) if not any(s <= m.start() < e for s, e in inner)]
    if len(hits) != 1:
        raise KeyError(f"{attr} in {path or 'library'}: {len(hits)} times")
    m = hits[0]
    if value is not None:
        return text[:m.start(1)] + value + text[m.end(1):]
    line0 = text.rfind("\n", 0, m.start()) + 1
    line1 = text.find("\n", m.end())
    if text[line0:m.start()].strip() or text[m.end():line1].strip():
        raise ValueError(f"{attr} does not stand alone on its line")
    return text[:line0] + text[line1 + 1:]
