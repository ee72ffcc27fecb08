"""Result records shared by the verification modules."""

from __future__ import annotations

from dataclasses import dataclass, field
from pathlib import Path


@dataclass(frozen=True)
class DrcResult:
    """DRC outcome.

    ``count``: total number of violations reported by the tool (Magic: ``drc listall count
    total``; KLayout: number of report items). ``by_rule``: rule id (e.g. ``"li.1"``) -> number of
    violations (Magic: error boxes of ``drc listall why``; KLayout: items per category).
    ``messages``: rule id -> the tool's description. ``warnings``: log lines that make a zero
    suspicious (e.g. unknown GDS layers). ``report``: the tool's report/log file.
    """

    tool: str
    count: int
    by_rule: dict[str, int]
    messages: dict[str, str] = field(default_factory=dict)
    warnings: tuple[str, ...] = ()
    report: Path | None = None
    seconds: float = 0.0

    @property
    def clean(self) -> bool:
        return self.count == 0 and not self.by_rule
