# Characterisation at tt_025C_1v80, extracted netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist extracted -j 3 --report build/reports/full/char_extracted.md --scaling-report build/reports/full/scaling_extracted.md --compact-report build/reports/full/compact_extracted.md` at commit 44ce226a0571.

| cell | switching events | hidden events | arcs | grid, transition x load | decks | points simulated | points from the cache | points with waveforms | wall time | refinement misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 0 | 1 | A-Y 15x16 | 11 | 1030 | 0 | 480 | 68 s | 0 |
| sky130_fd_sc_hd__nand3_2 | 6 | 18 | 3 | A-Y 11x11, B-Y 9x11, C-Y 9x11 | 11 | 2268 | 0 | 1520 | 141 s | 0 |
| sky130_fd_sc_hd__a2bb2o_1 | 24 | 40 | 4 | A1_N-X 7x7, A2_N-X 7x7, B1-X 8x7, B2-X 8x7 | 9 | 4492 | 0 | 3220 | 338 s | 0 |
| sky130_fd_sc_hd__mux2i_1 | 12 | 12 | 3 | A0-Y 11x10, A1-Y 11x10, S-Y 9x9 | 12 | 3083 | 0 | 1792 | 176 s | 0 |
| sky130_fd_sc_hd__xnor2_1 | 8 | 0 | 2 | A-Y 9x10, B-Y 9x10 | 9 | 1448 | 0 | 720 | 86 s | 0 |
| sky130_fd_sc_hd__fa_1 | 24 | 0 | 6 | A-COUT 7x7, A-SUM 16x16, B-COUT 7x7, B-SUM 8x7, CIN-COUT 7x7, CIN-SUM 9x7 | 21 | 7717 | 0 | 3504 | 767 s | 16 |
| sky130_fd_sc_hd__nand2_1 | 4 | 4 | 2 | A-Y 11x12, B-Y 11x11 | 12 | 1240 | 0 | 702 | 52 s | 0 |
| sky130_fd_sc_hd__buf_1 | 2 | 0 | 1 | A-X 8x7 | 8 | 210 | 0 | 112 | 25 s | 0 |

| figure | value |
| --- | --- |
| workers | 3 |
| truth tables, leakage and compact parameters, every cell | 16 decks, 45 s |
| decks run | 101 |
| points simulated | 21496 |
| points from the cache | 0 |
| wall time | 1712 s |

Each output of sky130_fd_sc_hd__fa_1 has its delay, slew and energy tables taken with the other outputs at their reference loads (COUT 0.0005 pF, SUM 0.0005 pF).

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.328365 ns, 0.000550184 pF: interpolation off by 2.47203e-12 (bound 1.23261e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.328365 ns, 0.000650551 pF: interpolation off by 2.42706e-12 (bound 1.26062e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.420473 ns, 0.000851286 pF: interpolation off by 2.42721e-12 (bound 1.2e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.420473 ns, 0.000951654 pF: interpolation off by 2.36294e-12 (bound 1.34139e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.420473 ns, 0.00105202 pF: interpolation off by 2.43993e-12 (bound 1.3713e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.512581 ns, 0.00125276 pF: interpolation off by 2.34929e-12 (bound 1.42539e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.581662 ns, 0.00156449 pF: interpolation off by 2.47249e-12 (bound 1.51387e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.627716 ns, 0.00156449 pF: interpolation off by 2.30155e-12 (bound 1.37181e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 0.916136 ns, 0.00208757 pF: interpolation off by 2.26379e-12 (bound 1.66265e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.12845 ns, 0.00125276 pF: interpolation off by 1.40162e-12 (bound 1.2993e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.23461 ns, 0.00105202 pF: interpolation off by 2.42147e-12 (bound 1.25838e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.23461 ns, 0.00115239 pF: interpolation off by 2.4185e-12 (bound 1.43184e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.39384 ns, 0.000550184 pF: interpolation off by 2.75176e-12 (bound 1.2e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.39384 ns, 0.000650551 pF: interpolation off by 2.55896e-12 (bound 1.30992e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.39384 ns, 0.000750919 pF: interpolation off by 2.4931e-12 (bound 1.33518e-12)

Refinement miss in sky130_fd_sc_hd__fa_1: A-SUM negative_unate rise slew between points at 1.39384 ns, 0.000851286 pF: interpolation off by 2.39223e-12 (bound 1.35914e-12)
