# Transient decks at gmin 1e-15 against ngspice's default, plain netlists at tt_025C_1v80 (before: lib/unripple_tt.lib at 4bab778)

Made by `unripple report change --before build/lib/before/unripple_tt_4bab778.lib --after lib/unripple_tt.lib --title Transient decks at gmin 1e-15 against ngspice's default, plain netlists at tt_025C_1v80 (before: lib/unripple_tt.lib at 4bab778) -o reports/tt_025C_1v80/gmin_change.md` at commit 77c68256d2d8.

Each entry of lib/unripple_tt.lib is compared with build/lib/before/unripple_tt_4bab778.lib at the index points that both tables hold, so no value is interpolated. A change is the later value less the earlier one, and the percentage is of the earlier value.

| cell | figure | entries | largest change | where |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | 420 | +1.019 ps (+0.22 percent) | B2 to X positive_unate cell_fall at (1.0753715, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 | slew | 420 | +2.793 ps (+0.17 percent) | B1 to X positive_unate rise_transition at (0.01, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 | energy | 1540 | -0.154 fJ (-3.07 percent) | X from B1 when A1_N&A2_N&B2 rise_power at (1.5, 0.158396) |
| sky130_fd_sc_hd__buf_1 | delay | 126 | +0.354 ps (+0.03 percent) | A to X positive_unate cell_rise at (0.466527, 0.130015) |
| sky130_fd_sc_hd__buf_1 | slew | 126 | -1.074 ps (-0.06 percent) | A to X positive_unate rise_transition at (0.466527, 0.130015) |
| sky130_fd_sc_hd__buf_1 | energy | 126 | +0.028 fJ (+1.17 percent) | X from A rise_power at (0.282311, 0.130015) |
| sky130_fd_sc_hd__fa_1 | delay | 1090 | +2.465 ps (+0.32 percent) | A to SUM positive_unate when (B&CIN) | (!B&!CIN) cell_fall at (1.5, 0.00884774) |
| sky130_fd_sc_hd__fa_1 | slew | 1090 | +8.793 ps (+9.60 percent) | CIN to COUT positive_unate rise_transition at (1.5, 0.00612152) |
| sky130_fd_sc_hd__fa_1 | energy | 2180 | -0.321 fJ (-1.53 percent) | SUM from CIN when !A&B rise_power at (1.5, 0.156565) |
| sky130_fd_sc_hd__inv_8 | delay | 480 | +0.237 ps (+0.03 percent) | A to Y negative_unate cell_rise at (1.0753715, 0.29003) |
| sky130_fd_sc_hd__inv_8 | slew | 480 | -0.280 ps (-0.06 percent) | A to Y negative_unate rise_transition at (1.0753715, 0.29003) |
| sky130_fd_sc_hd__inv_8 | energy | 480 | -0.062 fJ (-0.16 percent) | Y from A rise_power at (0.374419, 0.185633) |
| sky130_fd_sc_hd__mux2i_1 | delay | 760 | +0.939 ps (+0.24 percent) | S to Y positive_unate when (A0&!A1) cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | slew | 760 | -2.291 ps (-0.16 percent) | S to Y negative_unate when (!A0&A1) rise_transition at (0.282311, 0.0686745) |
| sky130_fd_sc_hd__mux2i_1 | energy | 1244 | +0.076 fJ (+0.97 percent) | Y from A1 when !A0&S rise_power at (1.0753715, 0.0494541) |
| sky130_fd_sc_hd__nand2_1 | delay | 680 | +0.615 ps (+2.20 percent) | B to Y negative_unate cell_fall at (0.86305725, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | slew | 680 | -1.179 ps (-0.48 percent) | B to Y negative_unate fall_transition at (0.650743, 0.0240345) |
| sky130_fd_sc_hd__nand2_1 | energy | 708 | -0.038 fJ (-30.64 percent) | Y from B fall_power at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | delay | 864 | +2.536 ps (+9.08 percent) | C to Y negative_unate cell_fall at (1.28768575, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | slew | 864 | -2.776 ps (-1.97 percent) | C to Y negative_unate fall_transition at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | energy | 990 | -0.189 fJ (-2.65 percent) | B when A&!C fall_power at (0.282311) |
| sky130_fd_sc_hd__xnor2_1 | delay | 984 | +1.144 ps (+3.51 percent) | B to Y negative_unate when (!A) cell_fall at (0.86305725, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | slew | 984 | -1.740 ps (-1.04 percent) | A to Y negative_unate when (!B) rise_transition at (1.0753715, 0.00113824) |
| sky130_fd_sc_hd__xnor2_1 | energy | 984 | -0.056 fJ (-3.62 percent) | Y from A when B rise_power at (1.0753715, 0.05007965) |
