# Per-cell layout check chain

Written by `python -m amrail.verify.chain --report reports/check_chain.md` (`make check`) from its own run; committed in b84c84c (the run's own commit is not recorded in it).

## Stage wall times

| stage | wall (first start to last end) | summed tool time | runs |
|---|---|---|---|
| DRC between taps (Magic, + extraction) | 3.7 s | 13.7 s | 4 |
| DRC arrays (Magic) | 6.5 s | 14.4 s | 4 |
| DRC all arrays (KLayout, one run) | 7.7 s | 7.7 s | 1 |
| LVS / stated tests (netgen) | 1.3 s | 1.6 s | 14 |
| XOR vs hs (klayout.db) | 0.9 s | 0.9 s | 1 |
| **total** | 7.9 s | | 8 workers |

Stages overlap: the Magic sessions, the KLayout run and the XOR share one pool of 8 workers; netgen runs follow the Magic session of their chunk.

## Cells

| cell | kind | Magic taps | Magic array | KLayout taps | KLayout array | LVS / stated | XOR: same-width hs cells, equal | verdict |
|---|---|---|---|---|---|---|---|---|
| clkbuf_2 | logic | 0 | 0 | 0 | 0 | match | 14, none | pass |
| clkbuf_4 | logic | 0 | 0 | 0 | 0 | match | 36, none | pass |
| fill_1 | fill | 0 | 0 | 0 | 0 | stated test pass | 5, none | pass |
| fill_2 | fill | 0 | 0 | 0 | 0 | stated test pass | 5, none | pass |
| fill_4 | fill | 0 | 0 | 0 | 0 | stated test pass | 9, none | pass |
| fill_8 | fill | 0 | 0 | 0 | 0 | stated test pass | 35, none | pass |
| inv_1 | logic | 0 | 0 | 0 | 0 | match | 5, none | pass |
| inv_2 | logic | 0 | 0 | 0 | 0 | match | 6, none | pass |
| invhs_1 | logic | 0 | 0 | 0 | 0 | match | 5, none | pass |
| invls_1 | logic | 0 | 0 | 0 | 0 | match | 5, none | pass |
| tap | tap | 0 | 0 | 0 | 0 | stated test pass | 5, none | pass |
| tiehi | tie | 0 | 0 | 0 | 0 | match | 5, none | pass |
| tielo | tie | 0 | 0 | 0 | 0 | match | 5, none | pass |

## Controls

- Magic flags a 0.10 um li1 inside a cell between taps: yes
- Magic flags two cells 0.1 um apart: yes
- KLayout flags a 0.10 um li1 inside a cell between taps: yes
- KLayout flags two cells 0.1 um apart: yes
- kit-only control array clean in Magic: yes
- kit-only control array clean in KLayout: yes
- netgen fails a wrong-W schematic: yes
- KLayout markers claimed by no array: 0
- unknown GDS layers in the check GDS: none
