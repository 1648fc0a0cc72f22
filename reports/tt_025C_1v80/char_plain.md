# Characterisation at tt_025C_1v80, plain netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist plain -j 2 --report reports/tt_025C_1v80/char_plain.md` at commit 6af10408a0cb.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 8 | 1030 | 0 | 133 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 12x12, B-Y 11x12, C-Y 13x12 | 10 | 2046 | 0 | 208 s | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 24 | 40 | 4 | A1_N-X 7x7, A2_N-X 7x7, B1-X 8x7, B2-X 8x7 | 6 | 2812 | 0 | 293 s | 0 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 12 | 3 | A0-Y 10x10, A1-Y 10x10, S-Y 9x10 | 6 | 2480 | 0 | 233 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 12x13 | 8 | 2048 | 0 | 181 s | 0 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 2 | A-Y 14x14, B-Y 12x12 | 8 | 1498 | 0 | 93 s | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | 1 | A-X 9x7 | 6 | 248 | 0 | 38 s | 0 |

| figure | value |
| --- | --- |
| workers | 2 |
| truth tables and leakage, every cell | 7 decks, 40 s |
| decks run | 59 |
| points simulated | 12169 |
| points from the cache | 0 |
| wall time | 1220 s |
