# Characterisation at tt_025C_1v80, plain netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist plain -j 3 --report build/reports/full/char_plain.md --scaling-report build/reports/full/scaling.md --compact-report build/reports/full/compact.md` at commit 44ce226a0571.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 11 | 1030 | 0 | 480 | 69 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 12x12, B-Y 11x12, C-Y 13x12 | 15 | 2802 | 0 | 1746 | 159 s | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 24 | 40 | 4 | A1_N-X 7x7, A2_N-X 7x7, B1-X 8x7, B2-X 8x7 | 9 | 4492 | 0 | 3220 | 328 s | 0 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 12 | 3 | A0-Y 13x12, A1-Y 13x12, S-Y 9x10 | 12 | 4000 | 0 | 2196 | 202 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 12x13 | 12 | 2048 | 0 | 984 | 118 s | 0 |
| sky130_fd_sc_hd__fa_1 | 24 | 0 | 6 | A-COUT 8x7, A-SUM 8x7, B-COUT 9x8, B-SUM 8x7, CIN-COUT 12x12, CIN-SUM 8x7 | 18 | 4696 | 0 | 2336 | 466 s | 2 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 2 | A-Y 14x14, B-Y 12x12 | 12 | 1666 | 0 | 876 | 69 s | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | 1 | A-X 9x7 | 8 | 248 | 0 | 126 | 30 s | 0 |

| figure | value |
| --- | --- |
| workers | 3 |
| truth tables, leakage and compact parameters, every cell | 16 decks, 43 s |
| decks run | 105 |
| points simulated | 20990 |
| points from the cache | 0 |
| wall time | 1499 s |

Each output of sky130_fd_sc_hd__fa_1 has its delay, slew and energy tables taken with the other outputs at their reference loads (COUT 0.0005 pF, SUM 0.0005 pF).

Refinement miss in sky130_fd_sc_hd__fa_1: CIN-COUT positive_unate rise slew between points at 0.7569 ns, 0.00526958 pF: interpolation off by 2.95496e-12 (bound 2.38036e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: CIN-COUT positive_unate rise slew between points at 0.969214 ns, 0.00526958 pF: interpolation off by 3.50736e-12 (bound 2.50389e-12)
