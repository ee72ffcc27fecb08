"""CDL reader: ``read(path) -> Netlist``; errors are :class:`CdlError` (``file:line: message``)."""
from .reader import CdlError, Device, Netlist, MODELS, parse, parse_number, read, subckt_ports

__all__ = ["CdlError", "Device", "Netlist", "MODELS", "parse", "parse_number", "read", "subckt_ports"]
