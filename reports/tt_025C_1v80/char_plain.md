# Characterisation at tt_025C_1v80, plain netlists

Made by `unripple char --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --netlist plain -j 2 --report build/reports/tt_025C_1v80/char_plain.md` at commit 0719284bab3f.

| cell | switching events | hidden events | arcs | grid points and centres | refinement misses |
| --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 12x12, B-Y 11x12, C-Y 13x12 | 0 |

| figure | value |
| --- | --- |
| workers | 2 |
| decks run | 20 |
| points simulated | 3078 |
| points from the cache | 0 |
| wall time | 298 s |
