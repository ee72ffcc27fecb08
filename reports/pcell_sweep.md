# PCell sweep

Written by `make sweep` (`python -m amrail.proof.sweep`) from its own run; committed in 12205e9 (the run's own commit is not recorded in it).

| measure | value |
|---|---|
| instances (W x L x fingers, depth 1-3, contact subsets, shared diffusion) | 170 |
| Magic drc(full) clean, from GDS | 170 |
| Magic drc(full) clean, from .mag | 170 |
| KLayout sky130A_mr.drc (feol, beol, offgrid) clean | 170 |
| .mag and GDS give the same DRC count and netlist | 170 |
| extracted devices = requested model, W, L, finger count | 170 |
| netgen LVS match, no property errors | 170 |
| wrong-W schematics caught by netgen | 16 of 16 |
| all checks pass | 170 |
| wall time | 22 s |
| parallelism | 8 workers; one Magic session per chunk for DRC, extraction and .mag save, one for the .mag re-check, one KLayout run per chunk |
