# Scaling rule and charge closure at tt_025C_1v80, plain netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist plain -j 3 --report reports/tt_025C_1v80/char_plain.md --scaling-report reports/tt_025C_1v80/scaling.md --compact-report reports/tt_025C_1v80/compact.md` at commit 3a1c16ae4c40.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 53 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| a2bb2o_1 | 64 | 44 | 20 | 448 | 1792 | 0 | 1594 of 1792 | 1491 of 1500 |
| mux2i_1 | 24 | 19 | 5 | 168 | 672 | 0 | 663 of 672 | 636 of 636 |
| xnor2_1 | 8 | 5 | 3 | 56 | 224 | 0 | 218 of 224 | 208 of 208 |
| fa_1 | 24 | 5 | 19 | 240 | 960 | 0 | 808 of 960 | 690 of 696 |
| nand2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 219 of 224 | 216 of 216 |
| buf_1 | 2 | 1 | 1 | 14 | 56 | 0 | 47 of 56 | 52 of 52 |
| all cells | 156 | 105 | 51 | 1164 | 4656 | 0 | 4274 of 4656 | 4017 of 4032 |

## Errors at unseen transitions

Peak, width and charge are those of the strongest pg pin, the charge being the integral of its magnitude. Each error is the model less the direct run, in percent of the direct figure. NRMSE is the RMS of the difference over the RMS of the direct waveforms, over all four pg pins together. A median is taken over magnitudes, and the worst is the error of largest magnitude with its sign.

| cell | waveform | points | peak median | peak worst | width median | width worst | charge median | charge worst | NRMSE median | NRMSE worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | unscaled | 56 | 191.5 | 2535.2 | 57.2 | -99.0 | 1.5 | -38.2 | 161.2 | 459.3 |
| inv_8 | paper's rule | 56 | 61.5 | -97.5 | 107.6 | 1600.6 | 1.5 | -38.2 | 74.3 | 100.7 |
| inv_8 | project's rule | 56 | 31.1 | 121.1 | 7.0 | -35.4 | 1.5 | -38.2 | 66.0 | 133.2 |
| nand3_2 | unscaled | 672 | 1617.3 | 13804.3 | 73.7 | -99.2 | 0.5 | -39.4 | 377.7 | 1130.8 |
| nand3_2 | paper's rule | 672 | 129.2 | 4027.2 | 22.7 | 322.5 | 0.5 | -39.4 | 107.2 | 625.7 |
| nand3_2 | project's rule | 668 | 81.6 | 3090.6 | 7.1 | 142.9 | 0.5 | -39.4 | 90.7 | 529.9 |
| a2bb2o_1 | unscaled | 1792 | 135.2 | 15721.2 | 61.2 | -99.3 | 0.5 | 38.3 | 153.9 | 1229.3 |
| a2bb2o_1 | paper's rule | 1792 | 78.3 | 1409.3 | 61.1 | 928.7 | 0.5 | 38.3 | 105.1 | 386.7 |
| a2bb2o_1 | project's rule | 1500 | 22.6 | 629.7 | 3.3 | -59.0 | 0.7 | 38.3 | 62.1 | 217.5 |
| mux2i_1 | unscaled | 672 | 189.0 | 13917.0 | 54.5 | -98.1 | 1.6 | 312.7 | 173.8 | 995.4 |
| mux2i_1 | paper's rule | 672 | 50.5 | 1980.5 | 44.3 | 342.8 | 1.6 | 312.7 | 84.6 | 448.6 |
| mux2i_1 | project's rule | 636 | 34.1 | 613.8 | 10.7 | 79.9 | 1.9 | 312.7 | 97.2 | 428.5 |
| xnor2_1 | unscaled | 224 | 80.5 | 1488.1 | 28.3 | -96.5 | 0.9 | 21.7 | 113.1 | 387.2 |
| xnor2_1 | paper's rule | 224 | 47.9 | 282.9 | 47.0 | 450.0 | 0.9 | 21.7 | 73.0 | 107.4 |
| xnor2_1 | project's rule | 208 | 56.5 | 462.2 | 6.0 | -42.9 | 1.0 | 21.7 | 77.8 | 141.7 |
| fa_1 | unscaled | 960 | 25.6 | 1701.6 | 4.4 | -91.8 | 0.5 | 10.2 | 89.9 | 308.0 |
| fa_1 | paper's rule | 960 | 42.0 | 621.2 | 48.8 | 567.8 | 0.5 | 10.2 | 76.7 | 182.2 |
| fa_1 | project's rule | 696 | 36.1 | 809.0 | 1.4 | 70.2 | 0.7 | 10.2 | 80.7 | 202.9 |
| nand2_1 | unscaled | 224 | 337.9 | 13542.5 | 53.5 | -98.9 | 0.5 | -22.4 | 202.3 | 1090.3 |
| nand2_1 | paper's rule | 224 | 79.7 | 3950.0 | 29.1 | 690.0 | 0.5 | -22.4 | 92.4 | 673.2 |
| nand2_1 | project's rule | 216 | 55.1 | 2435.4 | 9.2 | 181.0 | 0.6 | -22.4 | 82.8 | 475.7 |
| buf_1 | unscaled | 56 | 6.1 | 885.9 | 10.6 | -95.7 | 0.6 | -14.8 | 85.4 | 243.2 |
| buf_1 | paper's rule | 56 | 56.6 | -94.7 | 54.7 | 690.3 | 0.6 | -14.8 | 65.8 | 104.7 |
| buf_1 | project's rule | 52 | 8.2 | -88.6 | 3.7 | 54.5 | 0.8 | -14.8 | 68.2 | 144.1 |
| all cells | unscaled | 4656 | 119.4 | 15721.2 | 45.2 | -99.3 | 0.6 | 312.7 | 144.6 | 1229.3 |
| all cells | paper's rule | 4656 | 65.4 | 4027.2 | 48.2 | 1600.6 | 0.6 | 312.7 | 95.0 | 673.2 |
| all cells | project's rule | 4032 | 38.1 | 3090.6 | 4.5 | 181.0 | 0.8 | 312.7 | 78.6 | 529.9 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.0006094 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | at X 23.24 fF: slope -0.04646 is negative; at X 60.67 fF: slope -0.01355 is negative; at X 158.4 fF: slope -0.0043 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | at X 3.408 fF and 1.5 ns: NRMSE 119.4 percent scaled against 103.3 percent unscaled; at X 8.899 fF and 1.5 ns: NRMSE 71.36 percent scaled against 71.3 percent unscaled; at X 23.24 fF: slope -0.06007 is negative; at X 60.67 fF: slope -0.01937 is negative; at X 158.4 fF: slope -0.002369 is negative |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | at X 3.408 fF and 1.5 ns: NRMSE 117.6 percent scaled against 104.7 percent unscaled; at X 23.24 fF: slope -0.06156 is negative; at X 60.67 fF: slope -0.01794 is negative; at X 158.4 fF: slope -0.006927 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | at X 8.899 fF: slope -0.09332 is negative; at X 23.24 fF: slope -0.06249 is negative; at X 60.67 fF: slope -0.006932 is negative; at X 158.4 fF: slope -0.005168 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | at X 8.899 fF: slope -0.0836 is negative; at X 23.24 fF: slope -0.06205 is negative; at X 60.67 fF: slope -0.007503 is negative; at X 158.4 fF: slope -0.009182 is negative |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | at X 8.899 fF: slope -0.08523 is negative; at X 23.24 fF: slope -0.06387 is negative; at X 60.67 fF: slope -0.00625 is negative; at X 158.4 fF: slope -0.002925 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | at X 1.305 fF and 1.5 ns: NRMSE 113.5 percent scaled against 98.92 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 116.9 percent scaled against 72.2 percent unscaled; at X 23.24 fF: slope -0.1346 is negative; at X 60.67 fF: slope -0.01575 is negative; at X 158.4 fF: slope -0.004172 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | at X 1.305 fF and 1.5 ns: NRMSE 119.6 percent scaled against 97.92 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 120.6 percent scaled against 65.5 percent unscaled; at X 23.24 fF: slope -0.1557 is negative; at X 60.67 fF: slope -0.01908 is negative; at X 158.4 fF: slope -0.009429 is negative |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | at X 1.305 fF and 1.5 ns: NRMSE 118.8 percent scaled against 96.99 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 118.8 percent scaled against 64.72 percent unscaled; at X 8.899 fF: slope -0.001134 is negative; at X 23.24 fF: slope -0.1654 is negative; at X 60.67 fF: slope -0.01889 is negative; at X 158.4 fF: slope -0.009235 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | at X 3.408 fF: slope -0.03672 is negative; at X 8.899 fF: slope -0.08101 is negative; at X 23.24 fF: slope -0.02498 is negative; at X 60.67 fF: slope -0.006976 is negative; at X 158.4 fF: slope -0.003902 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | at X 3.408 fF: slope -0.02426 is negative; at X 8.899 fF: slope -0.07815 is negative; at X 23.24 fF: slope -0.03002 is negative; at X 60.67 fF: slope -0.00644 is negative; at X 158.4 fF: slope -0.007035 is negative |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | at X 3.408 fF: slope -0.02396 is negative; at X 8.899 fF: slope -0.07974 is negative; at X 23.24 fF: slope -0.02692 is negative; at X 60.67 fF: slope -0.006694 is negative; at X 158.4 fF: slope -0.01305 is negative |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.217 is negative; at X 23.24 fF: slope -0.01118 is negative; at X 60.67 fF: slope -0.00539 is negative; at X 158.4 fF: slope -0.002732 is negative |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | at X 8.899 fF: slope -0.2088 is negative; at X 23.24 fF: slope -0.01149 is negative; at X 60.67 fF: slope -0.006462 is negative; at X 158.4 fF: slope -0.001841 is negative |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2182 is negative; at X 23.24 fF: slope -0.01114 is negative; at X 60.67 fF: slope -0.006153 is negative; at X 158.4 fF: slope -0.002983 is negative |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | at X 60.67 fF: slope -0.002183 is negative; at X 158.4 fF: slope -0.005061 is negative |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | at X 60.67 fF: slope -0.001986 is negative; at X 158.4 fF: slope -0.001377 is negative |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.0217 is negative; at X 23.24 fF: slope -0.001655 is negative; at X 60.67 fF: slope -0.001262 is negative; at X 158.4 fF: slope -0.0014 is negative |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.02115 is negative; at X 23.24 fF: slope -0.002189 is negative; at X 60.67 fF: slope -0.001925 is negative; at X 158.4 fF: slope -0.001659 is negative |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02761 is negative; at X 23.24 fF: slope -0.0009603 is negative; at X 60.67 fF: slope -0.002104 is negative |
| mux2i_1 | A0 fall !A1&!S | at Y 30.23 fF: slope -0.01543 is negative; at Y 68.67 fF: slope -0.01163 is negative |
| mux2i_1 | A0 fall A1&!S | at Y 30.23 fF: slope -0.01697 is negative; at Y 68.67 fF: slope -0.01238 is negative |
| mux2i_1 | A1 fall !A0&S | at Y 30.23 fF: slope -0.01389 is negative; at Y 68.67 fF: slope -0.009345 is negative |
| mux2i_1 | A1 fall A0&S | at Y 30.23 fF: slope -0.01528 is negative; at Y 68.67 fF: slope -0.006784 is negative |
| mux2i_1 | S fall A0&!A1 | at Y 68.67 fF: slope -0.001333 is negative |
| xnor2_1 | A fall B | at Y 30.57 fF: slope -0.01137 is negative; at Y 69.59 fF: slope -0.003842 is negative |
| xnor2_1 | B fall !A | at Y 30.57 fF: slope -0.0003471 is negative |
| xnor2_1 | B fall A | at Y 69.59 fF: slope -0.005634 is negative |
| fa_1 | A rise !B&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.01228 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1008 is negative |
| fa_1 | A rise B&!CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.08467 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005858 is negative |
| fa_1 | A fall !B&CIN | at COUT 156.6 fF, SUM 0.5 fF: slope -0.001662 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1737 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.04856 is negative |
| fa_1 | A fall B&!CIN | at COUT 156.6 fF, SUM 0.5 fF: slope -0.0004602 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.155 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.0458 is negative |
| fa_1 | A fall B&CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.003252 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.002007 is negative |
| fa_1 | B rise !A&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.01641 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.04638 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.09668 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01544 is negative |
| fa_1 | B rise A&!CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.05746 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005334 is negative |
| fa_1 | B rise A&CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.1336 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.01021 is negative |
| fa_1 | B fall !A&!CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.0003673 is negative |
| fa_1 | B fall !A&CIN | at COUT 3.395 fF, SUM 0.5 fF and 0.0230506 ns: NRMSE 38.48 percent scaled against 38.09 percent unscaled; at COUT 8.848 fF, SUM 0.5 fF and 0.0230506 ns: NRMSE 25.78 percent scaled against 25.54 percent unscaled; at COUT 0.5 fF, SUM 8.848 fF: slope -0.06946 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2571 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1576 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01047 is negative |
| fa_1 | B fall A&!CIN | at COUT 156.6 fF, SUM 0.5 fF: slope -0.003246 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.08015 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1334 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.08843 is negative |
| fa_1 | B fall A&CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.00563 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.002849 is negative |
| fa_1 | CIN rise !A&B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.09358 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.02747 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01004 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.005605 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.05288 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1017 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01105 is negative |
| fa_1 | CIN rise A&!B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.1652 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.03372 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01471 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.004482 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.02947 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1087 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01538 is negative |
| fa_1 | CIN rise A&B | at COUT 0.5 fF, SUM 8.848 fF: slope -0.02654 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.007196 is negative |
| fa_1 | CIN fall !A&!B | at COUT 0.5 fF, SUM 3.395 fF and 0.0230506 ns: NRMSE 45.46 percent scaled against 43.45 percent unscaled; at COUT 0.5 fF, SUM 8.848 fF and 0.0230506 ns: NRMSE 27.84 percent scaled against 25.22 percent unscaled; at COUT 0.5 fF, SUM 23.06 fF and 0.0230506 ns: NRMSE 13.76 percent scaled against 13.69 percent unscaled; at COUT 0.5 fF, SUM 60.08 fF and 0.0230506 ns: NRMSE 7.626 percent scaled against 7.623 percent unscaled; at COUT 0.5 fF, SUM 156.6 fF: slope -0.001035 is negative |
| fa_1 | CIN fall !A&B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.04868 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01422 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.009613 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.09595 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1417 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.09055 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.008483 is negative |
| fa_1 | CIN fall A&!B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.0471 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01564 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.00655 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.003304 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.1332 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.159 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05261 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01921 is negative |
| fa_1 | CIN fall A&B | at COUT 0.5 fF, SUM 23.06 fF: slope -0.24 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.01194 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.00693 is negative |
| nand2_1 | A rise B | at Y 166.6 fF: slope -0.001214 is negative |
| nand2_1 | A fall B | at Y 63.29 fF: slope -0.0008107 is negative |
| buf_1 | A fall | at X 130 fF: slope -0.00257 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1881.107 | -1881.909 | 0.005 | -0.009 | none | -0.803 | -0.0 | -0.807 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 3.055 | -0.000 | 0.003 | -1.118 | B -1.500, C -0.283 | 3.055 | 100.0 | 0.157 |
| a2bb2o_1 | A2_N | A1_N=0 B1=1 B2=1 | X 1.305 fF | 224 | 2.653 | -2.875 | 0.182 | -0.002 | A1_N -0.000, B1 0.021, B2 0.021 | -0.222 | -7.7 | 0.000 |
| mux2i_1 | S | A0=1 A1=1 | Y 0.5 fF | 84 | 5.914 | -5.141 | -0.508 | -0.003 | A0 -0.096, A1 -0.077 | 0.772 | 13.1 | 0.088 |
| xnor2_1 | B | A=1 | Y 30.57 fF | 28 | 63.908 | -64.268 | 0.310 | -0.001 | A 0.054 | -0.360 | -0.6 | 0.003 |
| fa_1 | A | B=0 CIN=0 | COUT 0.5 fF, SUM 156.6 fF | 120 | 292.035 | -292.909 | -0.093 | 0.329 | B 0.118, CIN 0.051 | -0.874 | -0.3 | -0.469 |
| nand2_1 | B | A=1 | Y 166.6 fF | 28 | 303.553 | -303.974 | 0.001 | 0.045 | A 0.050 | -0.421 | -0.1 | -0.325 |
| buf_1 | A | none | X 130 fF | 7 | 240.162 | -240.240 | 0.001 | -0.002 | none | -0.078 | -0.0 | -0.078 |

## Ibulk

Ibulk, the current of the VNB and VPB pins, is reported for extracted netlists only, because a plain netlist has no junction areas or perimeters.
