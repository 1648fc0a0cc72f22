# Characterisation at tt_025C_1v80, plain netlists

Made by `unripple char --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --netlist plain -j 2 --report build/reports/tt_025C_1v80/char_ci_sample.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample.md` at commit 478f43d54755.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 8 | 1030 | 0 | 480 | 95 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 12x12, B-Y 11x12, C-Y 13x12 | 10 | 2802 | 0 | 1746 | 230 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 12x13 | 8 | 2048 | 0 | 984 | 145 s | 0 |

| figure | value |
| --- | --- |
| workers | 2 |
| truth tables, leakage and compact parameters, every cell | 6 decks, 28 s |
| decks run | 29 |
| points simulated | 5883 |
| points from the cache | 0 |
| wall time | 502 s |
