# Transient decks at gmin 1e-15 against ngspice's default, extracted netlists at tt_025C_1v80 (before: build/lib/unripple_tt_extracted_all.lib of make lib-extracted at 0cf528c)

Made by `unripple report change --before build/lib/before/unripple_tt_extracted_all_0cf528c.lib --after build/lib/unripple_tt_extracted_all.lib --title Transient decks at gmin 1e-15 against ngspice's default, extracted netlists at tt_025C_1v80 (before: build/lib/unripple_tt_extracted_all.lib of make lib-extracted at 0cf528c) -o reports/tt_025C_1v80/gmin_change_extracted.md` at commit 77c68256d2d8.

Each entry of build/lib/unripple_tt_extracted_all.lib is compared with build/lib/before/unripple_tt_extracted_all_0cf528c.lib at the index points that both tables hold, so no value is interpolated. A change is the later value less the earlier one, and the percentage is of the earlier value.

| cell | figure | entries | largest change | where |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | 420 | +3.363 ps (+0.49 percent) | B2 to X positive_unate cell_fall at (1.5, 0.00130547) |
| sky130_fd_sc_hd__a2bb2o_1 | slew | 420 | -1.225 ps (-0.07 percent) | A1_N to X negative_unate rise_transition at (0.650743, 0.158396) |
| sky130_fd_sc_hd__a2bb2o_1 | energy | 1540 | +0.073 fJ (+0.85 percent) | X from B1 when A1_N&!A2_N&B2 rise_power at (1.5, 0.158396) |
| sky130_fd_sc_hd__buf_1 | delay | 112 | +0.163 ps (+0.03 percent) | A to X positive_unate cell_fall at (0.0531329, 0.130015) |
| sky130_fd_sc_hd__buf_1 | slew | 112 | +0.491 ps (+0.07 percent) | A to X positive_unate fall_transition at (0.0531329, 0.130015) |
| sky130_fd_sc_hd__buf_1 | energy | 112 | +0.003 fJ (+0.05 percent) | X from A rise_power at (0.650743, 0.00806272) |
| sky130_fd_sc_hd__fa_1 | delay | 882 | +4.063 ps (+0.45 percent) | A to SUM positive_unate when (B&CIN) | (!B&!CIN) cell_fall at (1.5, 0.0033953) |
| sky130_fd_sc_hd__fa_1 | slew | 882 | +7.057 ps (+5.30 percent) | CIN to COUT positive_unate rise_transition at (1.5, 0.00884774) |
| sky130_fd_sc_hd__fa_1 | energy | 1764 | +0.112 fJ (+3.57 percent) | SUM from A when !B&!CIN rise_power at (0.01, 0.156565) |
| sky130_fd_sc_hd__inv_8 | delay | 480 | -0.380 ps (-0.02 percent) | A to Y negative_unate cell_rise at (1.28768575, 1.03547) |
| sky130_fd_sc_hd__inv_8 | slew | 480 | -1.090 ps (-0.08 percent) | A to Y negative_unate rise_transition at (1.28768575, 1.03547) |
| sky130_fd_sc_hd__inv_8 | energy | 480 | -0.405 fJ (-0.82 percent) | Y from A rise_power at (1.28768575, 1.03547) |
| sky130_fd_sc_hd__mux2i_1 | delay | 744 | +3.842 ps (+0.81 percent) | S to Y negative_unate when (!A0&A1) cell_rise at (1.5, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | slew | 744 | -2.692 ps (-1.32 percent) | S to Y negative_unate when (!A0&A1) rise_transition at (1.5, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | energy | 1248 | -0.135 fJ (-7.14 percent) | A0 when !A1&S rise_power at (0.01) |
| sky130_fd_sc_hd__nand2_1 | delay | 506 | +0.897 ps (+1.43 percent) | B to Y negative_unate cell_fall at (0.86305725, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | slew | 506 | -1.880 ps (-0.15 percent) | B to Y negative_unate fall_transition at (1.5, 0.166636) |
| sky130_fd_sc_hd__nand2_1 | energy | 534 | -0.082 fJ (-2.50 percent) | A when !B rise_power at (0.650743) |
| sky130_fd_sc_hd__nand3_2 | delay | 638 | +4.813 ps (+6.67 percent) | C to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | slew | 638 | -4.327 ps (-2.85 percent) | C to Y negative_unate fall_transition at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | energy | 764 | -0.599 fJ (-48.84 percent) | A when B&!C rise_power at (1.5) |
| sky130_fd_sc_hd__xnor2_1 | delay | 720 | +2.535 ps (+5.39 percent) | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | slew | 720 | -2.569 ps (-1.72 percent) | B to Y negative_unate when (!A) fall_transition at (1.5, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | energy | 720 | -0.099 fJ (-7.32 percent) | Y from B when !A fall_power at (1.5, 0.0005) |
