# amrail

Dual-rail domino standard cells for SKY130, generated from PCells and solvers, in rows that
abut `sky130_fd_sc_hs` (ORFS platform `sky130hs`). Target: the 8-bit Naffziger adder on Ling's
equations (`../shared/references/`).

## Set-up: two commands

```
make lib     # builds the library: build/gds/amrail.gds (every cell a top cell) and build/mag/
make test    # runs every check (what .ci/run runs)
```

Both create `.venv` and install what the project imports (gdstk, ortools, z3-solver, networkx,
klayout, pytest, pytest-xdist) on first use. The tools come from the machine: Magic, netgen,
KLayout, ngspice, OpenSTA, OpenROAD/ORFS (`$FLOW_HOME`) and the kit in `$PDK_ROOT/sky130A`.
`make test` uses all cores (`JOBS=N` to change).

Other targets: `make sweep` (PCell DRC/LVS sweep, writes `reports/pcell_sweep.md`),
`make proofs` (z3 proofs of the adder equations), `make views` (regenerates the committed LEF,
Liberty and Verilog views), `make check` (the per-cell check chain with stage timings).

## Layout of the code

| path | job |
|---|---|
| `src/amrail/rules.py` | the one rules table, by kit rule name |
| `src/amrail/template.py`, `row.py` | the row template (see `docs/template.md`) and its frame |
| `src/amrail/pcell/` | `fet.py` fingered nfet/pfet, `contact.py` contact/via stacks, `tap.py` taps |
| `src/amrail/cells/` | cell generators (`chain.py`), the cell library (`library.py`, `@cell` registry) |
| `src/amrail/writer/` | GDS, LEF, Liberty and Verilog writers |
| `src/amrail/verify/` | Magic, KLayout, netgen wrappers; arrays, XOR, damaged copies |
| `src/amrail/sim/`, `char/` | ngspice benches, functional checks, NLDM characterisation |
| `src/amrail/logic/` | cell functions and z3 proofs of the adder (`docs/equations.md`) |
| `src/amrail/cdl/`, `place/` | CDL reader, CP-SAT placement and Euler baseline |
| `cells/*.cdl` | hand-written schematics |
| `lef/`, `lib/`, `verilog/` | committed views, regenerated and compared by the tests |
| `reports/` | short tables written by the build from measurements |
