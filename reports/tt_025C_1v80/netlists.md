# Plain against extracted netlists at tt_025C_1v80

Made by `unripple report netlists --plain lib/unripple_tt.lib --extracted build/lib/unripple_tt_extracted_all.lib --corner tt_025C_1v80 --build build --kit-limit 10 --release lib/cells_extracted.txt -o reports/tt_025C_1v80/netlists.md` at commit aaa459258d97.

The plain library is lib/unripple_tt.lib and the extracted one build/lib/unripple_tt_extracted_all.lib. Both are compared with the kit's own Liberty of the corner, /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib, at the kit's index points, where each of ours is read at the same point of its own table. The error against the kit is (ours - kit) / |kit| and the error between the netlist kinds is extracted / plain - 1, both in percent. For each group of figures the median and the worst, the entry of largest magnitude with its sign, are given.

Delay is cell_rise and cell_fall, slew is rise_transition and fall_transition. A timing group without a when condition holds the slowest side state, so the kit's figure for it is the largest of the kit's groups of the same related pin and sense at each entry. A group with a when condition is compared with the kit's group of the same condition. Where the kit has none, it is compared like an unconditional group when the library has no unconditional group of that pin and sense, and only between the netlist kinds otherwise.

## Delay and slew

| cell | figure | entries against the kit | plain against kit, median (%) | plain against kit, median magnitude (%) | plain against kit, worst (%) | extracted against kit, median (%) | extracted against kit, median magnitude (%) | extracted against kit, worst (%) | entries between kinds | extracted against plain, median (%) | extracted against plain, worst (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | 392 | -17.41 | 17.41 | -36.12 | +9.94 | 9.94 | +17.64 | 1568 | +31.41 | +94.93 |
| sky130_fd_sc_hd__a2bb2o_1 | slew | 392 | -11.43 | 11.88 | -33.66 | +12.00 | 12.00 | +19.22 | 1568 | +17.11 | +75.66 |
| sky130_fd_sc_hd__buf_1 | delay | 98 | -8.08 | 11.16 | -51.22 | +10.37 | 10.37 | +17.76 | 98 | +20.00 | +111.86 |
| sky130_fd_sc_hd__buf_1 | slew | 98 | -4.58 | 13.40 | -36.97 | +9.07 | 9.07 | +19.70 | 98 | +11.49 | +76.05 |
| sky130_fd_sc_hd__fa_1 | delay | 1470 | -23.53 | 23.53 | -59.16 | +6.21 | 7.69 | -37.23 | 2058 | +35.88 | +83.20 |
| sky130_fd_sc_hd__fa_1 | slew | 1470 | -15.69 | 15.69 | -55.28 | +8.64 | 10.02 | -23.45 | 2058 | +25.39 | +80.24 |
| sky130_fd_sc_hd__inv_8 | delay | 98 | -12.27 | 12.27 | -551.41 | -4.49 | 5.96 | +227.64 | 98 | +5.95 | -191.50 |
| sky130_fd_sc_hd__inv_8 | slew | 98 | -11.15 | 11.15 | -43.85 | -3.83 | 3.83 | -10.76 | 98 | +5.93 | +75.69 |
| sky130_fd_sc_hd__mux2i_1 | delay | 392 | -9.75 | 9.75 | -58.42 | +1.92 | 5.69 | +30.21 | 784 | +10.77 | -275.43 |
| sky130_fd_sc_hd__mux2i_1 | slew | 392 | -9.39 | 9.39 | -38.16 | +0.87 | 4.81 | +12.34 | 784 | +10.37 | +65.67 |
| sky130_fd_sc_hd__nand2_1 | delay | 196 | +2.13 | 8.64 | -182.30 | +9.20 | 10.75 | -44.56 | 196 | +6.63 | -467.84 |
| sky130_fd_sc_hd__nand2_1 | slew | 196 | +1.69 | 6.77 | -27.49 | +9.31 | 9.31 | +35.67 | 196 | +6.93 | +72.08 |
| sky130_fd_sc_hd__nand3_2 | delay | 294 | -7.29 | 8.12 | -117.64 | +3.70 | 5.04 | +21.20 | 294 | +10.85 | -637.99 |
| sky130_fd_sc_hd__nand3_2 | slew | 294 | -8.49 | 9.74 | -38.52 | +0.96 | 5.49 | +18.21 | 294 | +7.29 | +69.43 |
| sky130_fd_sc_hd__xnor2_1 | delay | 392 | -14.25 | 14.25 | -113.16 | +0.67 | 1.22 | -9.31 | 392 | +17.88 | -788.88 |
| sky130_fd_sc_hd__xnor2_1 | slew | 392 | -10.32 | 10.32 | -36.91 | +1.35 | 2.41 | +7.07 | 392 | +12.66 | +65.92 |
| every cell | delay | 3332 | -17.15 | 17.29 | -551.41 | +5.14 | 6.68 | +227.64 | 5488 | +26.05 | -788.88 |
| every cell | slew | 3332 | -10.56 | 11.59 | -55.28 | +5.40 | 6.78 | +35.67 | 5488 | +15.29 | +80.24 |

The worst entries lie at these groups, tables and index points (transition, load).

| cell | figure | plain against kit | extracted against kit | extracted against plain |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | delay | A2_N to X negative_unate cell_fall at (1.5, 0.0005) | A2_N to X negative_unate cell_rise at (0.01, 0.0005) | A2_N to X negative_unate when !A1_N&!B1&!B2 cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__a2bb2o_1 | slew | A2_N to X negative_unate rise_transition at (0.01, 0.0005) | B2 to X positive_unate fall_transition at (0.0531329, 0.0005) | A2_N to X negative_unate when !A1_N&!B1&!B2 rise_transition at (0.122474, 0.0005) |
| sky130_fd_sc_hd__buf_1 | delay | A to X positive_unate cell_rise at (1.5, 0.0005) | A to X positive_unate cell_fall at (1.5, 0.0005) | A to X positive_unate cell_rise at (1.5, 0.0005) |
| sky130_fd_sc_hd__buf_1 | slew | A to X positive_unate fall_transition at (0.0230506, 0.0005) | A to X positive_unate rise_transition at (0.0230506, 0.0005) | A to X positive_unate fall_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__fa_1 | delay | CIN to SUM positive_unate when A&B cell_fall at (0.01, 0.0005) | CIN to SUM positive_unate when A&B cell_fall at (0.01, 0.0005) | A to COUT positive_unate cell_fall at (0.01, 0.0005) |
| sky130_fd_sc_hd__fa_1 | slew | CIN to SUM positive_unate when A&B fall_transition at (0.01, 0.0005) | CIN to SUM positive_unate when A&B fall_transition at (0.01, 0.0005) | B to COUT positive_unate rise_transition at (0.0531329, 0.0005) |
| sky130_fd_sc_hd__inv_8 | delay | A to Y negative_unate cell_fall at (0.650743, 0.0005) | A to Y negative_unate cell_fall at (0.650743, 0.0005) | A to Y negative_unate cell_fall at (0.650743, 0.00178511) |
| sky130_fd_sc_hd__inv_8 | slew | A to Y negative_unate rise_transition at (0.01, 0.0005) | A to Y negative_unate fall_transition at (0.01, 1.03547) | A to Y negative_unate rise_transition at (0.01, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | delay | A1 to Y negative_unate cell_fall at (1.5, 0.0005) | S to Y positive_unate when (A0&!A1) cell_fall at (1.5, 0.0005) | A1 to Y negative_unate when A0&S cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__mux2i_1 | slew | A1 to Y negative_unate fall_transition at (0.0230506, 0.0005) | A0 to Y negative_unate rise_transition at (0.0531329, 0.0005) | A1 to Y negative_unate when !A0&S rise_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | delay | A to Y negative_unate cell_fall at (1.5, 0.0005) | A to Y negative_unate cell_fall at (1.5, 0.0005) | B to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand2_1 | slew | A to Y negative_unate fall_transition at (0.01, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | delay | A to Y negative_unate cell_fall at (1.5, 0.0005) | C to Y negative_unate cell_rise at (1.5, 0.0005) | A to Y negative_unate cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__nand3_2 | slew | B to Y negative_unate fall_transition at (0.01, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) | A to Y negative_unate rise_transition at (0.0230506, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | delay | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) | B to Y negative_unate when (!A) cell_fall at (1.5, 0.0005) |
| sky130_fd_sc_hd__xnor2_1 | slew | A to Y positive_unate when (B) fall_transition at (0.0531329, 0.0005) | B to Y negative_unate when (!A) rise_transition at (0.0531329, 0.0005) | A to Y positive_unate when (B) fall_transition at (0.0230506, 0.0005) |

## Kit median per cell

The kit median of a cell is the median magnitude of its delay and slew errors against the kit, taken together. A cell whose extracted kit median is above 10 percent, the specification's bound for extracted netlists, fails this report and must be left out of the extracted library. Only the cells of lib/cells_extracted.txt make up the extracted release.

| cell | entries | plain against kit (%) | extracted against kit (%) |
| --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 784 | 14.94 | 10.68 |
| sky130_fd_sc_hd__buf_1 | 196 | 12.29 | 10.15 |
| sky130_fd_sc_hd__fa_1 | 2940 | 20.79 | 8.64 |
| sky130_fd_sc_hd__inv_8 | 196 | 11.47 | 5.00 |
| sky130_fd_sc_hd__mux2i_1 | 784 | 9.67 | 5.11 |
| sky130_fd_sc_hd__nand2_1 | 392 | 7.78 | 9.45 |
| sky130_fd_sc_hd__nand3_2 | 588 | 8.59 | 5.19 |
| sky130_fd_sc_hd__xnor2_1 | 784 | 12.87 | 1.76 |
| every cell | 6664 | 14.74 | 6.72 |

These cells are above the limit and are left out of the extracted release:

- sky130_fd_sc_hd__a2bb2o_1, 10.68 percent
- sky130_fd_sc_hd__buf_1, 10.15 percent

4032 values lay off the index points of their own table and were interpolated bilinearly (sky130_fd_sc_hd__fa_1 4032).

These state groups are compared between the netlist kinds only, because the kit has no group of their condition:

- sky130_fd_sc_hd__a2bb2o_1 A1_N to X negative_unate when !A2_N&!B1&!B2
- sky130_fd_sc_hd__a2bb2o_1 A1_N to X negative_unate when !A2_N&!B1&B2
- sky130_fd_sc_hd__a2bb2o_1 A1_N to X negative_unate when !A2_N&B1&!B2
- sky130_fd_sc_hd__a2bb2o_1 A2_N to X negative_unate when !A1_N&!B1&!B2
- sky130_fd_sc_hd__a2bb2o_1 A2_N to X negative_unate when !A1_N&!B1&B2
- sky130_fd_sc_hd__a2bb2o_1 A2_N to X negative_unate when !A1_N&B1&!B2
- sky130_fd_sc_hd__a2bb2o_1 B1 to X positive_unate when !A1_N&A2_N&B2
- sky130_fd_sc_hd__a2bb2o_1 B1 to X positive_unate when A1_N&!A2_N&B2
- sky130_fd_sc_hd__a2bb2o_1 B1 to X positive_unate when A1_N&A2_N&B2
- sky130_fd_sc_hd__a2bb2o_1 B2 to X positive_unate when !A1_N&A2_N&B1
- sky130_fd_sc_hd__a2bb2o_1 B2 to X positive_unate when A1_N&!A2_N&B1
- sky130_fd_sc_hd__a2bb2o_1 B2 to X positive_unate when A1_N&A2_N&B1
- sky130_fd_sc_hd__fa_1 A to COUT positive_unate when !B&CIN
- sky130_fd_sc_hd__fa_1 A to COUT positive_unate when B&!CIN
- sky130_fd_sc_hd__fa_1 B to COUT positive_unate when !A&CIN
- sky130_fd_sc_hd__fa_1 B to COUT positive_unate when A&!CIN
- sky130_fd_sc_hd__fa_1 CIN to COUT positive_unate when !A&B
- sky130_fd_sc_hd__fa_1 CIN to COUT positive_unate when A&!B
- sky130_fd_sc_hd__mux2i_1 A0 to Y negative_unate when !A1&!S
- sky130_fd_sc_hd__mux2i_1 A0 to Y negative_unate when A1&!S
- sky130_fd_sc_hd__mux2i_1 A1 to Y negative_unate when !A0&S
- sky130_fd_sc_hd__mux2i_1 A1 to Y negative_unate when A0&S

## Timing tables

| cell | group and table | entries | plain against kit, median (%) | plain against kit, worst (%) | extracted against kit, median (%) | extracted against kit, worst (%) | extracted against plain, median (%) | extracted against plain, worst (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate cell_rise | 49 | -16.18 | -27.86 | +12.14 | +15.85 | +28.96 | +60.59 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate cell_fall | 49 | -20.69 | -32.84 | +9.45 | +11.72 | +37.97 | +64.79 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate rise_transition | 49 | +2.15 | -33.61 | +12.16 | +13.63 | +9.64 | +69.91 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate fall_transition | 49 | -17.50 | -27.80 | +5.69 | +17.94 | +28.18 | +60.70 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&!B2 cell_rise | 49 | | | | | +29.21 | +61.44 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&!B2 cell_fall | 49 | | | | | +41.35 | +74.48 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&!B2 rise_transition | 49 | | | | | +9.39 | +75.66 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&!B2 fall_transition | 49 | | | | | +25.73 | +66.02 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&B2 cell_rise | 49 | | | | | +28.96 | +60.59 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&B2 cell_fall | 49 | | | | | +37.97 | +64.79 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&B2 rise_transition | 49 | | | | | +9.64 | +69.91 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&!B1&B2 fall_transition | 49 | | | | | +28.18 | +60.70 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&B1&!B2 cell_rise | 49 | | | | | +29.20 | +61.38 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&B1&!B2 cell_fall | 49 | | | | | +41.35 | +72.02 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&B1&!B2 rise_transition | 49 | | | | | +9.36 | +75.45 |
| sky130_fd_sc_hd__a2bb2o_1 | A1_N to X negative_unate when !A2_N&B1&!B2 fall_transition | 49 | | | | | +27.98 | +64.45 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate cell_rise | 49 | -13.65 | -30.46 | +13.33 | +17.64 | +31.47 | +69.17 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate cell_fall | 49 | -20.82 | -36.12 | +11.13 | +14.10 | +41.02 | +78.63 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate rise_transition | 49 | +2.16 | -33.66 | +12.18 | +13.54 | +9.69 | +69.46 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate fall_transition | 49 | -17.39 | -27.29 | +5.87 | +18.21 | +28.24 | +60.72 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&!B2 cell_rise | 49 | | | | | +31.45 | +70.34 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&!B2 cell_fall | 49 | | | | | +43.99 | +94.93 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&!B2 rise_transition | 49 | | | | | +9.34 | +75.66 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&!B2 fall_transition | 49 | | | | | +25.64 | +66.00 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&B2 cell_rise | 49 | | | | | +31.47 | +69.17 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&B2 cell_fall | 49 | | | | | +41.02 | +78.63 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&B2 rise_transition | 49 | | | | | +9.69 | +69.46 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&!B1&B2 fall_transition | 49 | | | | | +28.24 | +60.72 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&B1&!B2 cell_rise | 49 | | | | | +31.46 | +70.35 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&B1&!B2 cell_fall | 49 | | | | | +44.10 | +89.65 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&B1&!B2 rise_transition | 49 | | | | | +9.35 | +75.40 |
| sky130_fd_sc_hd__a2bb2o_1 | A2_N to X negative_unate when !A1_N&B1&!B2 fall_transition | 49 | | | | | +28.10 | +64.35 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate cell_rise | 49 | -14.60 | -36.02 | +6.62 | +11.63 | +24.05 | +51.87 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate cell_fall | 49 | -14.52 | -22.73 | +9.88 | +12.58 | +25.92 | +45.69 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate rise_transition | 49 | +2.21 | -32.91 | +12.25 | +14.98 | +10.44 | +69.37 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate fall_transition | 49 | -15.09 | -27.83 | +5.36 | +17.30 | +27.98 | +60.75 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when !A1_N&A2_N&B2 cell_rise | 49 | | | | | +24.07 | +51.88 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when !A1_N&A2_N&B2 cell_fall | 49 | | | | | +25.92 | +45.70 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when !A1_N&A2_N&B2 rise_transition | 49 | | | | | +10.43 | +69.74 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when !A1_N&A2_N&B2 fall_transition | 49 | | | | | +27.91 | +60.81 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&!A2_N&B2 cell_rise | 49 | | | | | +24.04 | +51.87 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&!A2_N&B2 cell_fall | 49 | | | | | +25.91 | +45.69 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&!A2_N&B2 rise_transition | 49 | | | | | +10.42 | +69.57 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&!A2_N&B2 fall_transition | 49 | | | | | +27.91 | +60.75 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&A2_N&B2 cell_rise | 49 | | | | | +24.03 | +51.87 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&A2_N&B2 cell_fall | 49 | | | | | +25.88 | +45.68 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&A2_N&B2 rise_transition | 49 | | | | | +10.36 | +70.29 |
| sky130_fd_sc_hd__a2bb2o_1 | B1 to X positive_unate when A1_N&A2_N&B2 fall_transition | 49 | | | | | +27.95 | +60.74 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate cell_rise | 49 | -13.31 | -31.47 | +8.33 | +11.63 | +25.38 | +58.69 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate cell_fall | 49 | -16.57 | -24.69 | +7.76 | +15.06 | +29.43 | +52.79 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate rise_transition | 49 | +2.22 | -32.72 | +12.30 | +14.77 | +10.33 | +69.77 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate fall_transition | 49 | -14.60 | -28.08 | +6.14 | +19.22 | +26.34 | +64.41 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when !A1_N&A2_N&B1 cell_rise | 49 | | | | | +25.38 | +58.66 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when !A1_N&A2_N&B1 cell_fall | 49 | | | | | +29.45 | +52.79 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when !A1_N&A2_N&B1 rise_transition | 49 | | | | | +10.32 | +70.09 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when !A1_N&A2_N&B1 fall_transition | 49 | | | | | +26.34 | +64.37 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&!A2_N&B1 cell_rise | 49 | | | | | +25.38 | +58.66 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&!A2_N&B1 cell_fall | 49 | | | | | +29.42 | +52.79 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&!A2_N&B1 rise_transition | 49 | | | | | +10.39 | +69.64 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&!A2_N&B1 fall_transition | 49 | | | | | +26.25 | +64.41 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&A2_N&B1 cell_rise | 49 | | | | | +25.39 | +58.78 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&A2_N&B1 cell_fall | 49 | | | | | +29.41 | +52.80 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&A2_N&B1 rise_transition | 49 | | | | | +10.43 | +69.57 |
| sky130_fd_sc_hd__a2bb2o_1 | B2 to X positive_unate when A1_N&A2_N&B1 fall_transition | 49 | | | | | +26.42 | +64.33 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate cell_rise | 49 | -9.83 | -51.22 | +11.83 | +17.71 | +22.24 | +111.86 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate cell_fall | 49 | -8.07 | -24.82 | +9.69 | +17.76 | +19.97 | +53.23 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate rise_transition | 49 | +7.41 | -31.83 | +16.23 | +19.70 | +8.89 | +75.59 |
| sky130_fd_sc_hd__buf_1 | A to X positive_unate fall_transition | 49 | -10.50 | -36.97 | +1.94 | +11.74 | +13.79 | +76.05 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate cell_rise | 49 | -21.20 | -37.20 | +10.04 | +12.31 | +40.53 | +78.84 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate cell_fall | 49 | -26.56 | -40.04 | +6.78 | +9.85 | +45.74 | +83.20 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate rise_transition | 49 | -0.30 | -35.70 | +11.79 | +15.64 | +12.91 | +79.85 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate fall_transition | 49 | -20.55 | -35.31 | +6.76 | +14.83 | +39.42 | +75.09 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when !B&CIN cell_rise | 49 | | | | | +40.53 | +78.84 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when !B&CIN cell_fall | 49 | | | | | +45.74 | +83.20 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when !B&CIN rise_transition | 49 | | | | | +12.91 | +79.85 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when !B&CIN fall_transition | 49 | | | | | +39.42 | +75.09 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when B&!CIN cell_rise | 49 | | | | | +40.50 | +79.71 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when B&!CIN cell_fall | 49 | | | | | +45.85 | +82.54 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when B&!CIN rise_transition | 49 | | | | | +12.92 | +79.95 |
| sky130_fd_sc_hd__fa_1 | A to COUT positive_unate when B&!CIN fall_transition | 49 | | | | | +38.29 | +74.00 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate cell_rise | 49 | -18.25 | -34.25 | +9.69 | +14.68 | +34.58 | +64.82 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate cell_fall | 49 | -22.13 | -31.74 | +6.65 | +9.35 | +36.93 | +59.97 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate rise_transition | 49 | -3.06 | -41.83 | +9.45 | +12.35 | +13.64 | +80.24 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate fall_transition | 49 | -20.18 | -35.70 | +6.68 | +15.69 | +33.96 | +75.34 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when !A&CIN cell_rise | 49 | | | | | +33.87 | +65.26 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when !A&CIN cell_fall | 49 | | | | | +36.93 | +59.97 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when !A&CIN rise_transition | 49 | | | | | +13.64 | +75.39 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when !A&CIN fall_transition | 49 | | | | | +33.96 | +75.34 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when A&!CIN cell_rise | 49 | | | | | +34.58 | +64.82 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when A&!CIN cell_fall | 49 | | | | | +37.08 | +68.25 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when A&!CIN rise_transition | 49 | | | | | +12.90 | +80.24 |
| sky130_fd_sc_hd__fa_1 | B to COUT positive_unate when A&!CIN fall_transition | 49 | | | | | +34.73 | +78.71 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate cell_rise | 49 | -20.59 | -34.59 | +7.69 | +12.73 | +34.00 | +65.72 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate cell_fall | 49 | -22.77 | -33.51 | +5.90 | +8.56 | +36.98 | +63.28 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate rise_transition | 49 | -2.74 | -43.38 | +10.44 | +11.59 | +13.79 | +79.59 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate fall_transition | 49 | -17.50 | -34.36 | +7.03 | +16.70 | +31.66 | +74.73 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when !A&B cell_rise | 49 | | | | | +34.00 | +67.22 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when !A&B cell_fall | 49 | | | | | +36.98 | +63.28 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when !A&B rise_transition | 49 | | | | | +13.79 | +73.20 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when !A&B fall_transition | 49 | | | | | +31.66 | +74.73 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when A&!B cell_rise | 49 | | | | | +34.10 | +65.72 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when A&!B cell_fall | 49 | | | | | +36.82 | +70.49 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when A&!B rise_transition | 49 | | | | | +12.89 | +79.59 |
| sky130_fd_sc_hd__fa_1 | CIN to COUT positive_unate when A&!B fall_transition | 49 | | | | | +28.15 | +77.39 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when !B&CIN cell_rise | 49 | -22.40 | -34.62 | +11.76 | +14.74 | +40.94 | +75.50 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when !B&CIN cell_fall | 49 | -26.18 | -31.30 | +5.00 | +7.21 | +42.18 | +56.05 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when !B&CIN rise_transition | 49 | -2.38 | -35.23 | +10.78 | +11.18 | +13.60 | +68.33 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when !B&CIN fall_transition | 49 | -21.07 | -34.52 | +3.40 | +12.60 | +31.05 | +67.79 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when B&!CIN cell_rise | 49 | -22.67 | -35.01 | +11.05 | +13.17 | +41.34 | +74.12 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when B&!CIN cell_fall | 49 | -31.56 | -40.15 | -0.88 | -2.83 | +44.41 | +62.70 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when B&!CIN rise_transition | 49 | -3.57 | -46.25 | +8.56 | +11.03 | +12.52 | +79.25 |
| sky130_fd_sc_hd__fa_1 | A to SUM negative_unate when B&!CIN fall_transition | 49 | -11.28 | -37.16 | +8.26 | +13.37 | +27.44 | +71.29 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when !B&!CIN cell_rise | 49 | -20.43 | -42.72 | +3.68 | -16.12 | +23.60 | +47.44 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when !B&!CIN cell_fall | 49 | -21.39 | -30.35 | +5.22 | +7.25 | +33.80 | +53.89 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when !B&!CIN rise_transition | 49 | -2.70 | -41.62 | +8.15 | +11.02 | +11.21 | +70.25 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when !B&!CIN fall_transition | 49 | -20.81 | -31.16 | +5.92 | +17.82 | +34.87 | +67.88 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when B&CIN cell_rise | 49 | -13.27 | -25.80 | +11.53 | +15.00 | +29.82 | +54.98 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when B&CIN cell_fall | 49 | -36.94 | -50.33 | -17.97 | -26.84 | +27.10 | +47.29 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when B&CIN rise_transition | 49 | -0.81 | -32.47 | +11.69 | +18.30 | +13.80 | +73.01 |
| sky130_fd_sc_hd__fa_1 | A to SUM positive_unate when B&CIN fall_transition | 49 | -32.70 | -49.56 | -14.53 | -18.03 | +30.42 | +65.16 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when !A&CIN cell_rise | 49 | -18.15 | -28.31 | +11.72 | +14.60 | +33.52 | +59.75 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when !A&CIN cell_fall | 49 | -26.82 | -33.06 | +2.60 | +4.56 | +41.42 | +51.20 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when !A&CIN rise_transition | 49 | -2.33 | -35.65 | +10.86 | +11.73 | +13.54 | +70.26 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when !A&CIN fall_transition | 49 | -20.79 | -33.79 | +3.78 | +13.98 | +30.93 | +68.50 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when A&!CIN cell_rise | 49 | -26.67 | -34.53 | +6.93 | +9.38 | +38.92 | +63.53 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when A&!CIN cell_fall | 49 | -33.23 | -44.22 | -5.05 | -12.48 | +42.31 | +57.10 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when A&!CIN rise_transition | 49 | -2.92 | -44.61 | +9.31 | +11.34 | +12.59 | +75.68 |
| sky130_fd_sc_hd__fa_1 | B to SUM negative_unate when A&!CIN fall_transition | 49 | -14.33 | -38.88 | +5.82 | +11.45 | +28.07 | +70.98 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when !A&!CIN cell_rise | 49 | -24.11 | -42.27 | -4.13 | -11.22 | +26.29 | +53.78 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when !A&!CIN cell_fall | 49 | -19.29 | -27.10 | +5.74 | +8.42 | +31.01 | +48.73 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when !A&!CIN rise_transition | 49 | -3.80 | -44.68 | +7.15 | +10.95 | +11.37 | +74.79 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when !A&!CIN fall_transition | 49 | -18.82 | -30.43 | +6.06 | +17.66 | +34.29 | +67.64 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when A&CIN cell_rise | 49 | -11.81 | -24.28 | +12.23 | +16.39 | +28.23 | +53.72 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when A&CIN cell_fall | 49 | -39.34 | -53.09 | -22.17 | -30.38 | +27.22 | +48.40 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when A&CIN rise_transition | 49 | -0.89 | -32.55 | +11.58 | +18.63 | +13.71 | +73.10 |
| sky130_fd_sc_hd__fa_1 | B to SUM positive_unate when A&CIN fall_transition | 49 | -35.06 | -52.68 | -15.99 | -21.38 | +30.86 | +67.74 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when !A&B cell_rise | 49 | -18.19 | -29.58 | +11.30 | +13.61 | +32.83 | +61.34 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when !A&B cell_fall | 49 | -26.66 | -30.64 | +4.24 | +6.04 | +42.20 | +52.89 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when !A&B rise_transition | 49 | -1.52 | -38.56 | +10.86 | +11.86 | +12.52 | +79.28 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when !A&B fall_transition | 49 | -20.76 | -34.44 | +3.84 | +13.73 | +30.97 | +73.47 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when A&!B cell_rise | 49 | -21.30 | -33.76 | +8.45 | +10.12 | +34.61 | +64.61 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when A&!B cell_fall | 49 | -31.34 | -37.31 | -3.02 | -4.23 | +42.51 | +52.76 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when A&!B rise_transition | 49 | -0.74 | -34.76 | +11.60 | +16.15 | +12.55 | +75.09 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM negative_unate when A&!B fall_transition | 49 | -22.72 | -38.31 | +1.44 | +7.73 | +31.29 | +72.47 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when !A&!B cell_rise | 49 | -24.16 | -45.98 | -3.14 | -10.98 | +26.34 | +65.52 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when !A&!B cell_fall | 49 | -19.01 | -26.91 | +6.30 | +9.42 | +31.25 | +49.65 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when !A&!B rise_transition | 49 | -2.73 | -38.28 | +8.92 | +10.95 | +11.97 | +70.96 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when !A&!B fall_transition | 49 | -17.36 | -30.73 | +6.02 | +17.72 | +33.88 | +67.89 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when A&B cell_rise | 49 | -11.26 | -23.68 | +12.97 | +18.32 | +28.82 | +53.02 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when A&B cell_fall | 49 | -41.17 | -59.16 | -24.69 | -37.23 | +30.32 | +53.69 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when A&B rise_transition | 49 | -0.66 | -31.92 | +11.66 | +18.59 | +13.83 | +73.73 |
| sky130_fd_sc_hd__fa_1 | CIN to SUM positive_unate when A&B fall_transition | 49 | -32.56 | -55.28 | -13.86 | -23.45 | +27.57 | +71.74 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate cell_rise | 49 | -11.70 | -34.47 | -4.91 | -10.14 | +6.46 | +38.20 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate cell_fall | 49 | -12.69 | -551.41 | -3.99 | +227.64 | +4.64 | -191.50 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate rise_transition | 49 | -11.02 | -43.85 | -3.78 | -8.15 | +6.16 | +75.69 |
| sky130_fd_sc_hd__inv_8 | A to Y negative_unate fall_transition | 49 | -11.23 | -41.33 | -4.10 | -10.76 | +5.79 | +59.38 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate cell_rise | 49 | -1.24 | -18.07 | +8.24 | +13.91 | +11.18 | +34.09 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate cell_fall | 49 | -10.50 | -52.59 | -4.23 | -18.93 | +7.88 | +70.99 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate rise_transition | 49 | -4.35 | -23.88 | +8.77 | +12.34 | +10.22 | +47.43 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate fall_transition | 49 | -9.16 | -29.70 | -3.58 | -4.98 | +6.77 | +37.16 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when !A1&!S cell_rise | 49 | | | | | +5.44 | +25.32 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when !A1&!S cell_fall | 49 | | | | | +7.88 | +70.99 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when !A1&!S rise_transition | 49 | | | | | +9.92 | +35.47 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when !A1&!S fall_transition | 49 | | | | | +6.77 | +37.16 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when A1&!S cell_rise | 49 | | | | | +11.18 | +34.09 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when A1&!S cell_fall | 49 | | | | | +6.16 | -268.51 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when A1&!S rise_transition | 49 | | | | | +10.22 | +47.43 |
| sky130_fd_sc_hd__mux2i_1 | A0 to Y negative_unate when A1&!S fall_transition | 49 | | | | | +14.64 | +58.24 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate cell_rise | 49 | -6.83 | -23.28 | +4.13 | +7.55 | +11.96 | +40.20 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate cell_fall | 49 | -14.68 | -58.42 | -4.83 | -11.75 | +13.07 | +112.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate rise_transition | 49 | -7.54 | -25.34 | +4.57 | +9.04 | +10.76 | +46.04 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate fall_transition | 49 | -13.30 | -38.16 | -5.95 | -6.84 | +8.83 | +51.88 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when !A0&S cell_rise | 49 | | | | | +7.51 | +34.63 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when !A0&S cell_fall | 49 | | | | | +13.07 | +112.25 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when !A0&S rise_transition | 49 | | | | | +21.60 | +65.67 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when !A0&S fall_transition | 49 | | | | | +8.83 | +51.88 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when A0&S cell_rise | 49 | | | | | +11.96 | +40.20 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when A0&S cell_fall | 49 | | | | | +7.09 | -275.43 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when A0&S rise_transition | 49 | | | | | +10.76 | +46.04 |
| sky130_fd_sc_hd__mux2i_1 | A1 to Y negative_unate when A0&S fall_transition | 49 | | | | | +13.95 | +57.22 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) cell_rise | 49 | -2.03 | -21.69 | +8.14 | +17.73 | +12.93 | +39.87 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) cell_fall | 49 | -16.77 | -51.47 | -6.10 | -14.35 | +12.69 | +76.50 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) rise_transition | 49 | -4.32 | -22.06 | +8.71 | +11.98 | +7.92 | +43.45 |
| sky130_fd_sc_hd__mux2i_1 | S to Y negative_unate when (!A0&A1) fall_transition | 49 | -10.62 | -34.37 | -6.07 | -6.92 | +8.68 | +42.42 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) cell_rise | 49 | -20.84 | -54.58 | +0.26 | -21.19 | +23.76 | +73.50 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) cell_fall | 49 | -8.66 | -24.71 | +7.80 | +30.21 | +20.03 | +44.36 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) rise_transition | 49 | -7.53 | -25.81 | +5.91 | +8.88 | +14.61 | +46.40 |
| sky130_fd_sc_hd__mux2i_1 | S to Y positive_unate when (A0&!A1) fall_transition | 49 | -14.26 | -28.27 | -3.73 | -4.90 | +12.28 | +37.49 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate cell_rise | 49 | +9.19 | +19.19 | +18.00 | +32.59 | +5.85 | +45.64 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate cell_fall | 49 | -2.50 | -182.30 | +5.59 | -44.56 | +6.20 | +309.14 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate rise_transition | 49 | +3.24 | -21.16 | +19.77 | +35.67 | +8.09 | +72.08 |
| sky130_fd_sc_hd__nand2_1 | A to Y negative_unate fall_transition | 49 | +0.47 | -27.49 | +7.51 | +20.18 | +6.55 | +65.75 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate cell_rise | 49 | +9.39 | +19.57 | +17.61 | +27.61 | +6.20 | +33.43 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate cell_fall | 49 | -4.35 | -119.18 | +3.95 | -29.47 | +6.93 | -467.84 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate rise_transition | 49 | +4.53 | +20.27 | +21.03 | +31.33 | +7.63 | +53.40 |
| sky130_fd_sc_hd__nand2_1 | B to Y negative_unate fall_transition | 49 | -0.20 | -27.48 | +7.03 | +20.20 | +6.14 | +65.75 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate cell_rise | 49 | -0.80 | -25.14 | +6.82 | +14.51 | +6.49 | +41.76 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate cell_fall | 49 | -11.16 | -117.64 | -2.71 | -6.21 | +9.09 | -637.99 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate rise_transition | 49 | -2.52 | -30.44 | +7.98 | +18.21 | +10.73 | +69.43 |
| sky130_fd_sc_hd__nand3_2 | A to Y negative_unate fall_transition | 49 | -10.99 | -38.34 | -3.45 | -6.95 | +9.98 | +60.58 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate cell_rise | 49 | -3.10 | -23.98 | +5.58 | +11.34 | +8.96 | +39.16 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate cell_fall | 49 | -14.95 | -81.56 | -3.07 | -5.78 | +14.52 | +451.69 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate rise_transition | 49 | -5.64 | -30.31 | +6.24 | +11.08 | +10.97 | +59.25 |
| sky130_fd_sc_hd__nand3_2 | B to Y negative_unate fall_transition | 49 | -10.85 | -38.52 | -4.34 | -6.77 | +8.62 | +60.20 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate cell_rise | 49 | +4.75 | -14.42 | +13.97 | +21.20 | +9.36 | +35.79 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate cell_fall | 49 | -15.57 | -78.80 | -2.12 | -5.55 | +15.79 | +359.63 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate rise_transition | 49 | -0.48 | -22.50 | +14.26 | +17.65 | +10.70 | +50.89 |
| sky130_fd_sc_hd__nand3_2 | C to Y negative_unate fall_transition | 49 | -10.45 | -38.27 | -4.17 | -6.85 | +6.10 | +60.23 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) cell_rise | 49 | -11.68 | -28.22 | +0.47 | +2.17 | +12.11 | +39.97 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) cell_fall | 49 | -13.23 | -46.12 | -0.83 | -2.58 | +14.07 | +80.81 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) rise_transition | 49 | -9.06 | -30.40 | +3.54 | +7.00 | +13.09 | +53.19 |
| sky130_fd_sc_hd__xnor2_1 | A to Y negative_unate when (!B) fall_transition | 49 | -8.39 | -33.79 | -1.52 | -4.46 | +7.09 | +45.00 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) cell_rise | 49 | -19.13 | -35.63 | +1.90 | +8.10 | +25.82 | +67.93 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) cell_fall | 49 | -15.33 | -30.29 | -0.09 | +2.42 | +17.80 | +41.96 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) rise_transition | 49 | -12.95 | -36.53 | -0.22 | +5.32 | +14.78 | +64.69 |
| sky130_fd_sc_hd__xnor2_1 | A to Y positive_unate when (B) fall_transition | 49 | -11.55 | -36.91 | +3.32 | +4.93 | +17.18 | +65.92 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) cell_rise | 49 | -9.34 | -29.97 | +2.29 | +3.12 | +12.77 | +46.05 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) cell_fall | 49 | -11.34 | -113.16 | +0.42 | -9.31 | +13.69 | -788.88 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) rise_transition | 49 | -9.85 | -30.85 | +3.26 | +7.07 | +12.60 | +54.85 |
| sky130_fd_sc_hd__xnor2_1 | B to Y negative_unate when (!A) fall_transition | 49 | -5.48 | -33.98 | +2.65 | +5.88 | +6.85 | +59.69 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) cell_rise | 49 | -21.06 | -44.73 | +1.76 | +3.57 | +29.44 | +82.92 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) cell_fall | 49 | -15.47 | -34.75 | -0.19 | +7.60 | +21.94 | +51.66 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) rise_transition | 49 | -12.98 | -36.55 | -0.17 | +5.20 | +14.73 | +64.45 |
| sky130_fd_sc_hd__xnor2_1 | B to Y positive_unate when (A) fall_transition | 49 | -15.79 | -35.63 | -1.67 | -3.35 | +16.32 | +52.66 |

## Energy

Every internal_power entry of the plain library is compared with the extracted library's value at the same index point. Entries that are zero in both, as the split of a two-output event leaves some, are counted apart. Because the ratio of two small energies can be large, the worst ratio is also given over the entries whose plain energy is 2 fJ or more in magnitude, beside the largest difference. The kit's internal_power is not compared, because along the load axis at the smallest transition its rise_power changes by a median 1.607 pJ/pF and its fall_power by -1.607 pJ/pF, near plus and minus half of V squared (1.620 pJ/pF), while the plain library's tables change by 0.003 and 0.006 pJ/pF, so each of the kit's edges holds half of the load's switching energy, which ours leave out, and the kit has one group per related pin where ours have one per side-input state.

| cell | entries | zero in both | extracted against plain, median (%) | extracted against plain, worst (%) | worst at 2 fJ or more (%) | largest difference (fJ) |
| --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__a2bb2o_1 | 1540 | 0 | +61.53 | +3333.77 | +81.95 | 7.276 |
| sky130_fd_sc_hd__buf_1 | 126 | 0 | +58.29 | +136.65 | +132.40 | 4.632 |
| sky130_fd_sc_hd__fa_1 | 2316 | 116 | +58.76 | +2631.81 | +103.77 | 17.124 |
| sky130_fd_sc_hd__inv_8 | 480 | 0 | +15.51 | -892.46 | -101.63 | 11.721 |
| sky130_fd_sc_hd__mux2i_1 | 1692 | 0 | +36.37 | +306842.39 | +115.50 | 6.662 |
| sky130_fd_sc_hd__nand2_1 | 708 | 0 | +14.93 | +13493.20 | +49.92 | 2.702 |
| sky130_fd_sc_hd__nand3_2 | 990 | 0 | +11.68 | +3998.17 | -191.51 | 5.980 |
| sky130_fd_sc_hd__xnor2_1 | 984 | 0 | +42.20 | +2108.86 | +156.98 | 7.024 |
| every cell | 8836 | 116 | +37.40 | +306842.39 | -191.51 | 17.124 |

The worst ratio lies at sky130_fd_sc_hd__mux2i_1 internal_power of Y from A1 when !A0&S fall_power at (0.122474, 0.0005).

1582 extracted values lay off the index points of their own table and were interpolated bilinearly (sky130_fd_sc_hd__buf_1 14, sky130_fd_sc_hd__fa_1 500, sky130_fd_sc_hd__mux2i_1 404, sky130_fd_sc_hd__nand2_1 174, sky130_fd_sc_hd__nand3_2 226, sky130_fd_sc_hd__xnor2_1 264).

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
