# Characterisation at tt_025C_1v80, extracted netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist extracted -j 5 --report reports/tt_025C_1v80/char_extracted.md --scaling-report reports/tt_025C_1v80/scaling_extracted.md --compact-report reports/tt_025C_1v80/compact_extracted.md` at commit 0cf528ce1b3c.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 17 | 1030 | 0 | 480 | 85 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 11x11, B-Y 9x11, C-Y 9x11 | 20 | 2271 | 0 | 1520 | 160 s | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 24 | 40 | 4 | A1_N-X 7x7, A2_N-X 7x7, B1-X 8x7, B2-X 8x7 | 15 | 4492 | 0 | 3220 | 314 s | 0 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 12 | 3 | A0-Y 10x10, A1-Y 11x10, S-Y 9x10 | 20 | 3083 | 0 | 1788 | 154 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 9x10 | 15 | 1448 | 0 | 720 | 77 s | 0 |
| sky130_fd_sc_hd__fa_1 | 24 | 0 | 6 | A-COUT 7x7, A-SUM 7x7, B-COUT 7x7, B-SUM 7x7, CIN-COUT 7x7, CIN-SUM 7x7 | 15 | 3005 | 0 | 1680 | 295 s | 0 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 2 | A-Y 11x12, B-Y 11x11 | 19 | 1240 | 0 | 702 | 71 s | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | 1 | A-X 8x7 | 12 | 210 | 0 | 112 | 38 s | 0 |

| figure | value |
| --- | --- |
| workers | 5 |
| truth tables, leakage and compact parameters, every cell | 16 decks, 65 s |
| decks run | 141 |
| points simulated | 16787 |
| points from the cache | 0 |
| wall time | 1277 s |

Each output of sky130_fd_sc_hd__fa_1 has its delay, slew and energy tables taken with the other outputs at their reference loads (COUT 0.0005 pF, SUM 0.0005 pF).
