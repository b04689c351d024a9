"""Sign-off wrappers: Magic and KLayout DRC, Magic extraction, Netgen LVS, kit XOR.

None of these tools reports a violation through its exit code, so every
wrapper parses a count or a verdict and returns it.
"""
from ovis.signoff.results import DrcResult, LvsResult
from ovis.signoff.tools import ToolMissing, ToolFailed

__all__ = ["DrcResult", "LvsResult", "ToolMissing", "ToolFailed"]
