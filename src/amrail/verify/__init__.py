"""Verification layer: Magic / KLayout DRC, Magic extraction, netgen LVS, layer checks."""

from .results import DrcResult
from .tools import ToolError

__all__ = ["DrcResult", "ToolError"]
