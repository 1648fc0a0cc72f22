# Conditional timing groups

Made by `unripple report states --lib lib/unripple_tt.lib -o reports/tt_025C_1v80/states.md` at commit aaa459258d97-dirty.

A conditional group of lib/unripple_tt.lib is a timing group with a when, and an arc with states is a related pin, output and sense that holds two or more of them. At every index point that all the state tables of an arc hold, each state's cell_rise and cell_fall is compared with the slowest state's there, so no value is interpolated. The largest spread of a cell is the slowest state's delay less the state's, as a percentage of the slowest state's delay, at the point (input transition, load) where that percentage is largest.

| cell | conditional groups | arcs with states | entries | largest spread | percent | arc | state | slowest state | at |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 12 | 4 | 1260 | 60.9 ps | 33.6 | A2_N to X negative_unate cell_fall | !A1_N&!B1&!B2 | !A1_N&!B1&B2 | (0.01, 0.0005) |
| sky130_fd_sc_hd__buf_1 | 0 | 0 | 0 | none | | | | | |
| sky130_fd_sc_hd__fa_1 | 18 | 9 | 2432 | 129.3 ps | 44.6 | CIN to SUM positive_unate cell_fall | A&B | !A&!B | (0.01, 0.0005) |
| sky130_fd_sc_hd__inv_8 | 0 | 0 | 0 | none | | | | | |
| sky130_fd_sc_hd__mux2i_1 | 6 | 2 | 1248 | 60.2 ps | 125.7 | A0 to Y negative_unate cell_fall | A1&!S | !A1&!S | (1.5, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | 0 | 0 | 0 | none | | | | | |
| sky130_fd_sc_hd__nand3_2 | 0 | 0 | 0 | none | | | | | |
| sky130_fd_sc_hd__xnor2_1 | 4 | 0 | 0 | none | | | | | |
