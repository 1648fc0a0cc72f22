# Yosys mapping of small_design

Made by `scripts/map_design.py tests/cases/small_design.v build/lib/unripple_tt.lib build/reports/tt_025C_1v80/mapping.md` at commit 478f43d54755.

| cell | count | area (um2) |
| --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 1 | 10.010 |
| sky130_fd_sc_hd__inv_8 | 8 | 90.086 |
| sky130_fd_sc_hd__nand2_1 | 14 | 52.550 |
| sky130_fd_sc_hd__nand3_2 | 5 | 50.048 |
| sky130_fd_sc_hd__xnor2_1 | 5 | 43.792 |
| total | 33 | 246.486 |
