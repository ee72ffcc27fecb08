"""The amrail demo block: amrail and sky130_fd_sc_hs cells in the same rows, placed and routed
by ORFS (platform sky130hs), then checked (layers, Magic/KLayout DRC, netgen LVS).
See ``python -m amrail.block --help``."""
