# Characterisation at tt_025C_1v80, plain netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist plain -j 3 --report reports/tt_025C_1v80/char_plain.md --scaling-report reports/tt_025C_1v80/scaling.md --compact-report reports/tt_025C_1v80/compact.md` at commit 3a1c16ae4c40.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 0 | 0 | 1030 | 480 | 2 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 12x12, B-Y 11x12, C-Y 13x12 | 0 | 0 | 2802 | 1746 | 5 s | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 24 | 40 | 4 | A1_N-X 7x7, A2_N-X 7x7, B1-X 8x7, B2-X 8x7 | 0 | 0 | 4492 | 3220 | 9 s | 0 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 12 | 3 | A0-Y 13x12, A1-Y 13x12, S-Y 9x10 | 0 | 0 | 4000 | 2196 | 6 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 12x13 | 0 | 0 | 2048 | 984 | 2 s | 0 |
| sky130_fd_sc_hd__fa_1 | 24 | 0 | 6 | A-COUT 8x7, A-SUM 8x7, B-COUT 9x8, B-SUM 8x7, CIN-COUT 12x12, CIN-SUM 8x7 | 0 | 0 | 4696 | 2336 | 17 s | 2 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 2 | A-Y 14x14, B-Y 12x12 | 0 | 0 | 1666 | 876 | 2 s | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | 1 | A-X 9x7 | 0 | 0 | 248 | 126 | 0 s | 0 |

| figure | value |
| --- | --- |
| workers | 3 |
| truth tables, leakage and compact parameters, every cell | 0 decks, 0 s |
| decks run | 0 |
| points simulated | 0 |
| points from the cache | 20990 |
| wall time | 60 s |

Each output of sky130_fd_sc_hd__fa_1 has its delay, slew and energy tables taken with the other outputs at their reference loads (COUT 0.0005 pF, SUM 0.0005 pF).

Refinement miss in sky130_fd_sc_hd__fa_1: CIN-COUT positive_unate rise slew between points at 0.7569 ns, 0.00526958 pF: interpolation off by 2.95496e-12 (bound 2.38036e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: CIN-COUT positive_unate rise slew between points at 0.969214 ns, 0.00526958 pF: interpolation off by 3.50736e-12 (bound 2.50389e-12)
