# Plain against extracted netlists at tt_025C_1v80

Made by `unripple report netlists --plain lib/unripple_tt.lib --extracted build/lib/unripple_tt_extracted_all.lib --corner tt_025C_1v80 --build build --kit-limit 10 --release lib/cells_extracted.txt -o reports/tt_025C_1v80/netlists.md` at commit de168bd.

The plain library is lib/unripple_tt.lib and the extracted one build/lib/unripple_tt_extracted_all.lib. Both are compared with the kit's own Liberty of the corner, /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, at the kit's index points, where each of ours is read at the same point of its own table. The error against the kit is (ours - kit) / |kit| and the error between the netlist kinds is extracted / plain - 1, both in percent. For each group of figures the median and the worst, the entry of largest magnitude with its sign, are given.

Delay is cell_rise and cell_fall, slew is rise_transition and fall_transition. A timing group without a when condition holds the slowest side state, so the kit's figure for it is the largest of the kit's groups of the same related pin and sense at each entry. A group with a when condition is compared with the kit's group of the same condition. Where the kit has none, it is compared like an unconditional group when the library has no unconditional group of that pin and sense, and only between the netlist kinds otherwise.

## Delay and slew

| cell | figure | entries against the kit | plain against kit, median (%) | plain against kit, median magnitude (%) | plain against kit, worst (%) | extracted against kit, median (%) | extracted against kit, median magnitude (%) | extracted against kit, worst (%) | entries between kinds | extracted against plain, median (%) | extracted against plain, worst (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | 392 | -17.51 | 17.51 | -36.22 | +9.72 | 9.72 | +17.43 | 392 | +31.37 | +78.63 |
| sky130_fd_sc_hd__a2bb2o_1 | slew | 392 | -11.38 | 11.86 | -33.82 | +12.00 | 12.00 | +19.21 | 392 | +17.14 | +70.49 |
| sky130_fd_sc_hd__buf_1 | delay | 98 | -8.08 | 11.16 | -51.22 | +10.37 | 10.37 | +17.76 | 98 | +20.00 | +111.88 |
| sky130_fd_sc_hd__buf_1 | slew | 98 | -4.57 | 13.40 | -36.98 | +9.04 | 9.04 | +19.70 | 98 | +11.49 | +76.06 |
| sky130_fd_sc_hd__fa_1 | delay | 882 | -21.02 | 21.02 | -40.12 | +7.73 | 7.73 | +18.29 | 882 | +36.02 | +83.23 |
| sky130_fd_sc_hd__fa_1 | slew | 882 | -15.40 | 15.40 | -43.29 | +10.19 | 10.19 | +18.48 | 882 | +25.55 | +80.30 |
| sky130_fd_sc_hd__inv_8 | delay | 98 | -12.27 | 12.27 | -551.41 | -4.49 | 5.96 | +227.64 | 98 | +5.95 | -191.49 |
| sky130_fd_sc_hd__inv_8 | slew | 98 | -11.15 | 11.15 | -43.85 | -3.82 | 3.82 | -10.76 | 98 | +5.94 | +75.69 |
| sky130_fd_sc_hd__mux2i_1 | delay | 392 | -9.76 | 9.76 | -58.42 | +1.76 | 5.70 | +29.86 | 392 | +13.42 | +111.95 |
| sky130_fd_sc_hd__mux2i_1 | slew | 392 | -9.39 | 9.39 | -38.13 | +1.07 | 4.82 | +12.34 | 392 | +9.37 | +51.70 |
| sky130_fd_sc_hd__nand2_1 | delay | 196 | +2.11 | 8.64 | -182.30 | +9.20 | 10.75 | -44.56 | 196 | +6.58 | -445.04 |
| sky130_fd_sc_hd__nand2_1 | slew | 196 | +1.76 | 6.74 | -27.49 | +9.31 | 9.31 | +35.67 | 196 | +6.97 | +72.08 |
| sky130_fd_sc_hd__nand3_2 | delay | 294 | -7.43 | 8.21 | -117.64 | +2.73 | 5.16 | +21.20 | 294 | +10.85 | -638.08 |
| sky130_fd_sc_hd__nand3_2 | slew | 294 | -8.44 | 9.47 | -38.51 | +1.08 | 5.45 | +18.21 | 294 | +7.72 | +69.43 |
| sky130_fd_sc_hd__xnor2_1 | delay | 392 | -14.40 | 14.40 | -114.98 | +0.37 | 1.35 | -13.95 | 392 | +17.82 | -674.50 |
| sky130_fd_sc_hd__xnor2_1 | slew | 392 | -10.03 | 10.03 | -36.91 | +1.42 | 2.38 | +7.09 | 392 | +12.81 | +65.91 |
| every cell | delay | 2744 | -15.13 | 15.40 | -551.41 | +5.96 | 6.41 | +227.64 | 2744 | +22.60 | -674.50 |
| every cell | slew | 2744 | -10.22 | 11.13 | -43.85 | +5.80 | 6.50 | +35.67 | 2744 | +13.62 | +80.30 |

The worst entries lie at these groups, tables and index points (transition, load).

| cell | figure | plain against kit | extracted against kit | extracted against plain |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | B1 to X positive_unate cell_rise at (1.5, 0.0005) | A2_N to X negative_unate cell_rise at (0.01, 0.0005) | A2_N to X negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 | slew | A2_N to X negative_unate rise_transition at (0.01, 0.0005) | B2 to X positive_unate fall_transition at (0.0531329, 0.0005) | B2 to X positive_unate rise_transition at (0.0531329, 0.0005) |
| sky130_fd_sc_hd__buf_1 | delay | A to X positive_unate cell_rise at (1.5, 0.0005) | A to X positive_unate cell_fall at (1.5, 0.0005) | A to X positive_unate cell_rise at (1.5, 0.0005) |
| sky130_fd_sc_hd__buf_1 | slew | A to X positive_unate fall_transition at (0.0230506, 0.0005) | A to X positive_unate rise_transition at (0.0230506, 0.0005) | A to X positive_unate fall_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__fa_1 | delay | A to COUT positive_unate cell_fall at (0.01, 0.0005) | CIN to SUM positive_unate when (A&B) | (!A&!B) cell_rise at (1.5, 0.0005) | A to COUT positive_unate cell_fall at (0.01, 0.0005) |
| sky130_fd_sc_hd__fa_1 | slew | CIN to COUT positive_unate rise_transition at (0.01, 0.0005) | A to SUM positive_unate when (B&CIN) | (!B&!CIN) rise_transition at (0.122474, 0.0005) | B to COUT positive_unate rise_transition at (0.0531329, 0.0005) |
| sky130_fd_sc_hd__inv_8 | delay | A to Y negative_unate cell_fall at (0.650743, 0.0005) | A to Y negative_unate cell_fall at (0.650743, 0.0005) | A to Y negative_unate cell_fall at (0.650743, 0.00178511) |
| sky130_fd_sc_hd__inv_8 | slew | A to Y negative_unate rise_transition at (0.01, 0.0005) | A to Y negative_unate fall_transition at (0.01, 1.03547) | A to Y negative_unate rise_transition at (0.01, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | delay | A1 to Y negative_unate cell_fall at (1.5, 0.0005) | S to Y positive_unate when (A0&!A1) cell_fall at (1.5, 0.0005) | A1 to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | slew | A1 to Y negative_unate fall_transition at (0.0230506, 0.0005) | A0 to Y negative_unate rise_transition at (0.0531329, 0.0005) | A1 to Y negative_unate fall_transition at (0.01, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | delay | A to Y negative_unate cell_fall at (1.5, 0.0005) | A to Y negative_unate cell_fall at (1.5, 0.0005) | B to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | slew | A to Y negative_unate fall_transition at (0.01, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | delay | A to Y negative_unate cell_fall at (1.5, 0.0005) | C to Y negative_unate cell_rise at (1.5, 0.0005) | A to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | slew | B to Y negative_unate fall_transition at (0.01, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | delay | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | slew | A to Y positive_unate when (B) fall_transition at (0.0531329, 0.0005) | A to Y negative_unate when (!B) rise_transition at (0.122474, 0.0005) | A to Y positive_unate when (B) fall_transition at (0.0230506, 0.0005) |

## Kit median per cell

The kit median of a cell is the median magnitude of its delay and slew errors against the kit, taken together. A cell whose extracted kit median is above 10 percent, the specification's bound for extracted netlists, fails this report and must be left out of the extracted library. Only the cells of lib/cells_extracted.txt make up the extracted release.

| cell | entries | plain against kit (%) | extracted against kit (%) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 784 | 15.03 | 10.60 |
| sky130_fd_sc_hd__buf_1 | 196 | 12.29 | 10.15 |
| sky130_fd_sc_hd__fa_1 | 1764 | 18.65 | 8.77 |
| sky130_fd_sc_hd__inv_8 | 196 | 11.47 | 5.00 |
| sky130_fd_sc_hd__mux2i_1 | 784 | 9.69 | 5.17 |
| sky130_fd_sc_hd__nand2_1 | 392 | 7.74 | 9.45 |
| sky130_fd_sc_hd__nand3_2 | 588 | 8.63 | 5.24 |
| sky130_fd_sc_hd__xnor2_1 | 784 | 12.82 | 1.76 |
| every cell | 5488 | 13.30 | 6.47 |

These cells are above the limit and are left out of the extracted release:

- sky130_fd_sc_hd__a2bb2o_1, 10.60 percent
- sky130_fd_sc_hd__buf_1, 10.15 percent

2016 values lay off the index points of their own table and were interpolated bilinearly (sky130_fd_sc_hd__fa_1 2016).

## Timing tables

| cell | group and table | entries | plain against kit, median (%) | plain against kit, worst (%) | extracted against kit, median (%) | extracted against kit, worst (%) | extracted against plain, median (%) | extracted against plain, worst (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate cell_rise | 49 | -16.27 | -28.11 | +11.96 | +15.43 | +28.88 | +60.57 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate cell_fall | 49 | -20.69 | -32.84 | +9.45 | +11.72 | +37.97 | +64.79 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate rise_transition | 49 | +2.14 | -33.77 | +12.16 | +13.25 | +9.70 | +70.41 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate fall_transition | 49 | -17.54 | -27.80 | +5.57 | +17.94 | +28.18 | +60.69 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate cell_rise | 49 | -13.72 | -30.58 | +13.26 | +17.43 | +31.44 | +69.16 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate cell_fall | 49 | -20.81 | -36.12 | +11.11 | +14.10 | +41.02 | +78.63 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate rise_transition | 49 | +2.16 | -33.82 | +12.16 | +13.23 | +9.69 | +69.89 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate fall_transition | 49 | -17.39 | -27.42 | +5.87 | +18.21 | +28.21 | +60.72 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate cell_rise | 49 | -14.73 | -36.22 | +6.31 | +11.60 | +23.99 | +51.84 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate cell_fall | 49 | -14.70 | -22.92 | +9.40 | +12.04 | +25.62 | +45.37 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate rise_transition | 49 | +2.18 | -33.10 | +12.31 | +14.67 | +10.42 | +69.64 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate fall_transition | 49 | -15.04 | -27.83 | +5.36 | +17.28 | +27.97 | +60.73 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate cell_rise | 49 | -13.31 | -31.47 | +8.33 | +11.63 | +25.38 | +58.70 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate cell_fall | 49 | -16.78 | -24.91 | +7.44 | +14.46 | +29.08 | +52.43 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate rise_transition | 49 | +2.21 | -32.80 | +12.30 | +14.77 | +10.40 | +70.49 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate fall_transition | 49 | -14.51 | -28.08 | +6.14 | +19.21 | +26.78 | +64.38 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate cell_rise | 49 | -9.83 | -51.22 | +11.83 | +17.71 | +22.24 | +111.88 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate cell_fall | 49 | -8.07 | -24.82 | +9.69 | +17.76 | +19.97 | +53.22 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate rise_transition | 49 | +7.41 | -31.83 | +16.23 | +19.70 | +8.88 | +75.59 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate fall_transition | 49 | -10.50 | -36.98 | +1.94 | +11.74 | +13.79 | +76.06 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate cell_rise | 49 | -21.35 | -37.41 | +9.97 | +11.84 | +40.38 | +78.69 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate cell_fall | 49 | -26.65 | -40.12 | +6.61 | +9.71 | +45.73 | +83.23 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate rise_transition | 49 | -0.30 | -35.85 | +11.87 | +15.65 | +12.89 | +80.27 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate fall_transition | 49 | -20.52 | -35.30 | +6.79 | +14.82 | +39.39 | +75.06 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate cell_rise | 49 | -18.25 | -34.25 | +9.69 | +14.68 | +34.58 | +64.81 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate cell_fall | 49 | -22.13 | -31.73 | +6.66 | +9.35 | +36.93 | +59.96 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate rise_transition | 49 | -3.06 | -41.70 | +9.43 | +12.36 | +12.90 | +80.30 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate fall_transition | 49 | -20.18 | -35.70 | +6.71 | +15.68 | +34.07 | +75.37 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate cell_rise | 49 | -20.76 | -34.59 | +7.69 | +12.73 | +34.06 | +65.71 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate cell_fall | 49 | -22.77 | -33.51 | +5.90 | +8.56 | +36.98 | +63.28 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate rise_transition | 49 | -2.75 | -43.29 | +9.94 | +11.60 | +13.72 | +80.00 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate fall_transition | 49 | -17.49 | -34.36 | +6.97 | +16.83 | +31.49 | +74.72 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when (B&!CIN) | (!B&CIN) cell_rise | 49 | -22.54 | -34.78 | +11.60 | +14.48 | +41.01 | +75.53 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when (B&!CIN) | (!B&CIN) cell_fall | 49 | -26.28 | -31.37 | +4.77 | +7.03 | +42.13 | +55.97 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when (B&!CIN) | (!B&CIN) rise_transition | 49 | -2.39 | -35.69 | +10.75 | +11.21 | +13.60 | +68.89 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when (B&!CIN) | (!B&CIN) fall_transition | 49 | -21.09 | -34.49 | +3.45 | +12.51 | +31.11 | +67.82 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when (B&CIN) | (!B&!CIN) cell_rise | 49 | -13.57 | -26.23 | +11.16 | +14.31 | +29.71 | +54.96 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when (B&CIN) | (!B&!CIN) cell_fall | 49 | -21.71 | -30.63 | +4.93 | +6.82 | +33.76 | +53.89 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when (B&CIN) | (!B&!CIN) rise_transition | 49 | -0.88 | -32.46 | +11.68 | +18.48 | +13.83 | +72.79 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when (B&CIN) | (!B&!CIN) fall_transition | 49 | -20.96 | -31.16 | +5.92 | +17.82 | +34.85 | +67.84 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when (A&!CIN) | (!A&CIN) cell_rise | 49 | -18.15 | -28.32 | +11.69 | +14.55 | +33.47 | +59.69 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when (A&!CIN) | (!A&CIN) cell_fall | 49 | -26.92 | -33.22 | +2.39 | +4.26 | +41.28 | +50.94 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when (A&!CIN) | (!A&CIN) rise_transition | 49 | -2.36 | -35.58 | +10.89 | +11.66 | +13.56 | +70.35 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when (A&!CIN) | (!A&CIN) fall_transition | 49 | -20.75 | -33.82 | +3.78 | +14.02 | +30.94 | +68.67 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when (A&CIN) | (!A&!CIN) cell_rise | 49 | -11.98 | -24.54 | +12.08 | +16.01 | +28.19 | +53.73 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when (A&CIN) | (!A&!CIN) cell_fall | 49 | -19.39 | -27.27 | +5.59 | +8.18 | +30.99 | +48.73 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when (A&CIN) | (!A&!CIN) rise_transition | 49 | -0.90 | -32.57 | +11.57 | +18.35 | +13.79 | +72.89 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when (A&CIN) | (!A&!CIN) fall_transition | 49 | -18.90 | -30.44 | +6.12 | +17.68 | +34.44 | +67.60 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when (A&!B) | (!A&B) cell_rise | 49 | -18.19 | -29.58 | +11.30 | +13.61 | +32.83 | +61.34 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when (A&!B) | (!A&B) cell_fall | 49 | -26.73 | -30.88 | +4.13 | +5.76 | +42.19 | +53.02 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when (A&!B) | (!A&B) rise_transition | 49 | -1.57 | -38.57 | +10.85 | +11.77 | +12.52 | +79.13 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when (A&!B) | (!A&B) fall_transition | 49 | -20.75 | -34.46 | +3.82 | +13.77 | +30.91 | +73.60 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when (A&B) | (!A&!B) cell_rise | 49 | -11.26 | -23.68 | +12.97 | +18.29 | +28.82 | +53.02 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when (A&B) | (!A&!B) cell_fall | 49 | -19.01 | -26.91 | +6.30 | +9.42 | +31.25 | +49.65 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when (A&B) | (!A&!B) rise_transition | 49 | -0.74 | -31.81 | +11.66 | +18.41 | +13.82 | +73.37 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when (A&B) | (!A&!B) fall_transition | 49 | -17.25 | -30.73 | +6.02 | +17.67 | +33.88 | +67.90 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate cell_rise | 49 | -11.70 | -34.47 | -4.92 | -10.14 | +6.46 | +38.20 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate cell_fall | 49 | -12.69 | -551.41 | -3.99 | +227.64 | +4.64 | -191.49 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate rise_transition | 49 | -11.02 | -43.85 | -3.78 | -8.15 | +6.16 | +75.69 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate fall_transition | 49 | -11.23 | -41.33 | -4.11 | -10.76 | +5.79 | +59.38 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate cell_rise | 49 | -1.24 | -18.07 | +8.24 | +13.91 | +11.18 | +34.10 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate cell_fall | 49 | -10.51 | -52.66 | -4.23 | -19.00 | +7.89 | +71.10 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate rise_transition | 49 | -4.35 | -23.87 | +8.77 | +12.34 | +10.22 | +47.42 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate fall_transition | 49 | -9.16 | -29.70 | -3.55 | -4.98 | +6.97 | +37.20 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate cell_rise | 49 | -6.83 | -23.28 | +4.13 | +7.55 | +11.96 | +40.20 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate cell_fall | 49 | -14.69 | -58.42 | -4.83 | -11.88 | +13.07 | +111.95 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate rise_transition | 49 | -7.54 | -25.34 | +4.58 | +9.07 | +10.78 | +46.09 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate fall_transition | 49 | -13.39 | -38.13 | -6.00 | -6.91 | +8.79 | +51.70 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) cell_rise | 49 | -2.16 | -22.00 | +7.76 | +16.78 | +12.32 | +38.74 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) cell_fall | 49 | -16.95 | -51.83 | -6.35 | -15.69 | +12.28 | +75.03 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) rise_transition | 49 | -4.44 | -22.05 | +8.73 | +11.85 | +8.02 | +43.27 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) fall_transition | 49 | -10.69 | -34.33 | -6.05 | -6.87 | +8.65 | +42.32 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) cell_rise | 49 | -20.98 | -54.82 | -0.21 | -21.54 | +23.68 | +73.67 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) cell_fall | 49 | -8.85 | -25.02 | +7.19 | +29.86 | +19.86 | +44.04 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) rise_transition | 49 | -7.57 | -25.83 | +5.93 | +8.89 | +14.65 | +46.43 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) fall_transition | 49 | -14.24 | -28.23 | -3.69 | -4.85 | +12.41 | +37.61 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate cell_rise | 49 | +9.19 | +19.19 | +18.00 | +32.59 | +5.85 | +45.64 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate cell_fall | 49 | -2.50 | -182.30 | +5.59 | -44.56 | +6.20 | +308.95 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate rise_transition | 49 | +3.24 | -21.16 | +19.77 | +35.67 | +8.09 | +72.08 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate fall_transition | 49 | +0.47 | -27.49 | +7.51 | +20.18 | +6.55 | +65.75 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate cell_rise | 49 | +9.39 | +19.57 | +17.61 | +27.61 | +6.20 | +33.43 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate cell_fall | 49 | -4.53 | -120.01 | +3.55 | -30.95 | +6.85 | -445.04 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate rise_transition | 49 | +4.53 | +20.27 | +21.03 | +31.33 | +7.63 | +53.40 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate fall_transition | 49 | -0.27 | -27.43 | +6.95 | +20.23 | +6.30 | +65.68 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate cell_rise | 49 | -0.80 | -25.14 | +6.82 | +14.51 | +6.49 | +41.76 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate cell_fall | 49 | -11.16 | -117.64 | -2.71 | -6.21 | +9.09 | -638.08 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate rise_transition | 49 | -2.52 | -30.44 | +7.99 | +18.21 | +10.73 | +69.43 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate fall_transition | 49 | -10.99 | -38.34 | -3.45 | -6.95 | +9.98 | +60.58 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate cell_rise | 49 | -3.10 | -23.98 | +5.58 | +11.34 | +8.96 | +39.16 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate cell_fall | 49 | -15.10 | -82.22 | -3.92 | -5.84 | +14.23 | +458.40 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate rise_transition | 49 | -5.64 | -30.31 | +6.19 | +11.08 | +10.97 | +59.25 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate fall_transition | 49 | -10.81 | -38.51 | -4.03 | -6.80 | +9.22 | +60.19 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate cell_rise | 49 | +4.75 | -14.42 | +13.97 | +21.20 | +9.36 | +35.79 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate cell_fall | 49 | -16.10 | -81.92 | -3.32 | -8.66 | +15.31 | +405.15 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate rise_transition | 49 | -0.48 | -22.50 | +14.26 | +17.65 | +10.70 | +50.89 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate fall_transition | 49 | -9.63 | -38.31 | -4.19 | -6.97 | +7.22 | +60.32 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) cell_rise | 49 | -11.85 | -28.52 | +0.23 | +2.13 | +12.06 | +39.93 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) cell_fall | 49 | -13.56 | -46.88 | -1.21 | -4.49 | +13.73 | +79.81 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) rise_transition | 49 | -8.70 | -30.40 | +3.41 | +7.09 | +13.36 | +53.18 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) fall_transition | 49 | -8.39 | -33.83 | -1.48 | -4.50 | +7.16 | +44.80 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) cell_rise | 49 | -19.24 | -35.80 | +1.69 | +7.81 | +25.79 | +67.93 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) cell_fall | 49 | -15.33 | -30.29 | -0.09 | +2.42 | +17.79 | +41.96 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) rise_transition | 49 | -12.95 | -36.54 | -0.23 | +5.44 | +14.73 | +64.93 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) fall_transition | 49 | -11.56 | -36.91 | +3.32 | +4.93 | +17.18 | +65.91 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) cell_rise | 49 | -9.32 | -29.97 | +2.29 | +3.12 | +12.75 | +46.05 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) cell_fall | 49 | -11.61 | -114.98 | -0.27 | -13.95 | +13.38 | -674.50 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) rise_transition | 49 | -9.85 | -30.87 | +3.24 | +6.98 | +12.65 | +54.75 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) fall_transition | 49 | -5.25 | -33.81 | +2.70 | +5.86 | +6.88 | +59.63 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) cell_rise | 49 | -21.07 | -44.72 | +1.76 | +3.58 | +29.43 | +82.91 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) cell_fall | 49 | -15.47 | -34.75 | -0.19 | +7.60 | +21.94 | +51.66 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) rise_transition | 49 | -12.98 | -36.60 | -0.21 | +5.15 | +14.72 | +64.64 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) fall_transition | 49 | -15.71 | -35.75 | -1.68 | -3.40 | +16.23 | +52.79 |

## Energy

Every internal_power entry of the plain library is compared with the extracted library's value at the same index point. Entries that are zero in both, as the split of a two-output event leaves some, are counted apart. Because the ratio of two small energies can be large, the worst ratio is also given over the entries whose plain energy is 2 fJ or more in magnitude, beside the largest difference. The kit's internal_power is not compared, because along the load axis at the smallest transition its rise_power changes by a median 1.607 pJ/pF and its fall_power by -1.607 pJ/pF, near plus and minus half of V squared (1.620 pJ/pF), while the plain library's tables change by 0.003 and 0.006 pJ/pF, so each of the kit's edges holds half of the load's switching energy, which ours leave out, and the kit has one group per related pin where ours have one per side-input state.

| cell | entries | zero in both | extracted against plain, median (%) | extracted against plain, worst (%) | worst at 2 fJ or more (%) | largest difference (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 1540 | 0 | +61.59 | +3332.11 | +81.95 | 7.268 |
| sky130_fd_sc_hd__buf_1 | 126 | 0 | +58.29 | +136.65 | +132.40 | 4.632 |
| sky130_fd_sc_hd__fa_1 | 2184 | 104 | +59.98 | +6185.22 | +103.54 | 17.082 |
| sky130_fd_sc_hd__inv_8 | 480 | 0 | +15.51 | -892.42 | -101.64 | 11.721 |
| sky130_fd_sc_hd__mux2i_1 | 1244 | 0 | +36.47 | +251205.32 | +115.16 | 6.641 |
| sky130_fd_sc_hd__nand2_1 | 708 | 0 | +14.92 | +13495.75 | +49.90 | 2.702 |
| sky130_fd_sc_hd__nand3_2 | 990 | 0 | +11.70 | -7021.18 | -191.51 | 5.980 |
| sky130_fd_sc_hd__xnor2_1 | 984 | 0 | +42.19 | +2066.28 | +157.03 | 7.024 |
| every cell | 8256 | 104 | +37.80 | +251205.32 | -191.51 | 17.082 |

The worst ratio lies at sky130_fd_sc_hd__mux2i_1 internal_power of Y from A1 when !A0&S fall_power at (0.122474, 0.0005).

1202 extracted values lay off the index points of their own table and were interpolated bilinearly (sky130_fd_sc_hd__buf_1 14, sky130_fd_sc_hd__fa_1 524, sky130_fd_sc_hd__nand2_1 174, sky130_fd_sc_hd__nand3_2 226, sky130_fd_sc_hd__xnor2_1 264).

## C_cir

C_cir and C_well are the means over every state of each cell's compact parameters in the databases of build/char/tt_025C_1v80, one per netlist kind.

| cell | states | plain C_cir (fF) | extracted C_cir (fF) | extracted against plain (%) | plain C_well (fF) | extracted C_well (fF) |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 16 | 3.8748 | 5.0411 | +30.10 | 0.0000 | 0.7850 |
| sky130_fd_sc_hd__buf_1 | 2 | 1.9402 | 2.4772 | +27.68 | 0.0000 | 0.3390 |
| sky130_fd_sc_hd__fa_1 | 8 | 8.5485 | 12.0454 | +40.91 | 0.0000 | 1.4909 |
| sky130_fd_sc_hd__inv_8 | 2 | 9.7574 | 11.4916 | +17.77 | 0.0000 | 0.8706 |
| sky130_fd_sc_hd__mux2i_1 | 8 | 5.2730 | 6.1397 | +16.44 | 0.0000 | 0.7893 |
| sky130_fd_sc_hd__nand2_1 | 4 | 2.1029 | 2.4998 | +18.87 | 0.0000 | 0.3390 |
| sky130_fd_sc_hd__nand3_2 | 8 | 5.7433 | 6.4385 | +12.11 | 0.0000 | 0.7820 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 4.8937 | 5.8770 | +20.09 | 0.0000 | 0.6934 |
