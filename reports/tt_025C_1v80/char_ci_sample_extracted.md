# Characterisation at tt_025C_1v80, extracted netlists

Made by `unripple char --cells tests/cases/ci_cells_extracted.txt --corner tt_025C_1v80 --netlist extracted -j 2 --report build/reports/tt_025C_1v80/char_ci_sample_extracted.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample_extracted.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample_extracted.md` at commit 478f43d54755.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 8 | 1030 | 0 | 480 | 121 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 11x11, B-Y 9x11, C-Y 9x11 | 8 | 2268 | 0 | 1520 | 274 s | 0 |

| figure | value |
| --- | --- |
| workers | 2 |
| truth tables, leakage and compact parameters, every cell | 4 decks, 24 s |
| decks run | 18 |
| points simulated | 3300 |
| points from the cache | 0 |
| wall time | 426 s |
