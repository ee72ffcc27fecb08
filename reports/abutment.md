# All-pairs abutment

Written by `python -m amrail.verify.abutment --out build/abutment --report reports/abutment.md` (`make abutment`) at commit 1cdd394.

Every amrail cell between every sky130_fd_sc_hs cell with a layout (the hs cell on its left and on its right, `tap | h | X | h | tap`) and beside every amrail cell, plain and mirrored (`tap | a | b | tap`), in a normal row and the flipped row above it (sharing VPWR), and the amrail pairs also in a normal row above that (sharing VGND with the flipped row) (`src/amrail/verify/abutment.py`); the kit's KLayout deck (feol, beol, offgrid) over all of it, every marker mapped to the boundary it sits on; Magic `drc(full)` on the amrail pairs (it sees wells, taps and latch-up; reading GDS it never sees drawn implants).

| groups | boundaries checked | KLayout markers | outside every group | Magic (amrail pairs) | time (s) |
|---|---|---|---|---|---|
| 12250 | 100500 | 0 | 0 | 0 | 614 |

No errors by any rule at any boundary.
