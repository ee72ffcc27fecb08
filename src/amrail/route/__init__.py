"""Routing of placed cells: routing resources of the row template (model),
the z3 gate-contact packing and track assignment (z3assign) and drawing
(draw)."""
