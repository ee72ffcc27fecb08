"""Transistor placement: the shared model, the CP-SAT placer, the
greedy Euler-path baseline, a placement checker apart from the placer and the solver report.

    from amrail.cdl import read
    from amrail.place import cpsat, euler, geometry, validate
    pl = cpsat.place(read("tests/cases/nand2.cdl"))
    geo = validate(pl, netlist)        # Geometry: gaps, column x, strips, width, sites
"""
from .check import CheckError, validate
from .model import (Column, Finger, Geometry, Placement, PlaceError, Slot, SolveInfo, Strip,
                    fingers, geometry)

__all__ = ["CheckError", "validate", "Column", "Finger", "Geometry", "Placement",
           "PlaceError", "Slot", "SolveInfo", "Strip", "fingers", "geometry"]
