# Scaling rule and charge closure at tt_025C_1v80, plain netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist plain -j 5 --report /tmp/char_plain_rerun.md --scaling-report reports/tt_025C_1v80/scaling.md --compact-report reports/tt_025C_1v80/compact.md` at commit c95cb9438bc2.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 53 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| a2bb2o_1 | 64 | 44 | 20 | 448 | 1792 | 0 | 1593 of 1792 | 1496 of 1504 |
| mux2i_1 | 24 | 19 | 5 | 168 | 672 | 0 | 663 of 672 | 636 of 636 |
| xnor2_1 | 8 | 5 | 3 | 56 | 224 | 0 | 218 of 224 | 208 of 208 |
| fa_1 | 24 | 5 | 19 | 240 | 960 | 0 | 807 of 960 | 677 of 684 |
| nand2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 219 of 224 | 216 of 216 |
| buf_1 | 2 | 1 | 1 | 14 | 56 | 0 | 47 of 56 | 52 of 52 |
| all cells | 156 | 105 | 51 | 1164 | 4656 | 0 | 4272 of 4656 | 4009 of 4024 |

## Errors at unseen transitions

Peak, width and charge are those of the strongest pg pin, the charge being the integral of its magnitude. Each error is the model less the direct run, in percent of the direct figure. NRMSE is the RMS of the difference over the RMS of the direct waveforms, over all four pg pins together. A median is taken over magnitudes, and the worst is the error of largest magnitude with its sign.

| cell | waveform | points | peak median | peak worst | width median | width worst | charge median | charge worst | NRMSE median | NRMSE worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | unscaled | 56 | 191.5 | 2535.2 | 57.2 | -99.0 | 1.5 | -38.2 | 161.2 | 459.3 |
| inv_8 | paper's rule | 56 | 61.5 | -97.5 | 107.6 | 1600.6 | 1.5 | -38.2 | 74.3 | 100.7 |
| inv_8 | project's rule | 56 | 31.1 | 121.1 | 7.0 | -35.4 | 1.5 | -38.2 | 66.0 | 133.2 |
| nand3_2 | unscaled | 672 | 1611.8 | 13799.0 | 73.8 | -99.2 | 0.5 | -37.0 | 378.6 | 1131.4 |
| nand3_2 | paper's rule | 672 | 129.3 | 4016.8 | 22.5 | 325.7 | 0.5 | -37.0 | 107.2 | 627.2 |
| nand3_2 | project's rule | 668 | 84.2 | 3090.5 | 7.0 | 137.0 | 0.5 | -37.0 | 91.4 | 529.9 |
| a2bb2o_1 | unscaled | 1792 | 135.3 | 15721.1 | 61.1 | -99.3 | 0.5 | 38.3 | 153.9 | 1229.8 |
| a2bb2o_1 | paper's rule | 1792 | 78.9 | 1411.5 | 61.1 | 937.4 | 0.5 | 38.3 | 105.1 | 387.3 |
| a2bb2o_1 | project's rule | 1504 | 22.4 | 629.7 | 3.2 | -59.3 | 0.7 | 38.3 | 61.3 | 217.5 |
| mux2i_1 | unscaled | 672 | 188.6 | 13941.5 | 54.5 | -98.1 | 1.6 | 312.7 | 173.9 | 996.1 |
| mux2i_1 | paper's rule | 672 | 50.4 | 1974.8 | 44.3 | 343.3 | 1.6 | 312.7 | 84.5 | 449.0 |
| mux2i_1 | project's rule | 636 | 34.1 | 615.1 | 10.8 | 79.6 | 1.9 | 312.7 | 97.2 | 430.8 |
| xnor2_1 | unscaled | 224 | 80.0 | 1480.1 | 28.3 | -96.5 | 0.9 | 21.7 | 113.1 | 386.1 |
| xnor2_1 | paper's rule | 224 | 47.9 | 280.7 | 47.0 | 450.3 | 0.9 | 21.7 | 72.9 | 107.5 |
| xnor2_1 | project's rule | 208 | 56.0 | 410.6 | 6.5 | -43.3 | 1.0 | 21.7 | 77.3 | 141.6 |
| fa_1 | unscaled | 960 | 25.6 | 1699.0 | 4.3 | -91.8 | 0.5 | 10.1 | 89.6 | 306.8 |
| fa_1 | paper's rule | 960 | 42.1 | 636.7 | 47.7 | 567.6 | 0.5 | 10.1 | 76.7 | 182.4 |
| fa_1 | project's rule | 684 | 36.3 | 828.9 | 1.3 | 69.9 | 0.7 | 10.1 | 81.8 | 203.0 |
| nand2_1 | unscaled | 224 | 337.9 | 13544.9 | 52.1 | -98.9 | 0.5 | -22.4 | 202.3 | 1092.7 |
| nand2_1 | paper's rule | 224 | 79.7 | 3960.7 | 29.1 | 698.5 | 0.5 | -22.4 | 92.4 | 674.4 |
| nand2_1 | project's rule | 216 | 56.4 | 2433.0 | 9.1 | 178.9 | 0.6 | -22.4 | 83.0 | 475.7 |
| buf_1 | unscaled | 56 | 6.1 | 885.9 | 10.6 | -95.7 | 0.6 | -14.8 | 85.4 | 243.2 |
| buf_1 | paper's rule | 56 | 56.6 | -94.7 | 54.7 | 690.3 | 0.6 | -14.8 | 65.8 | 104.7 |
| buf_1 | project's rule | 52 | 8.2 | -88.6 | 3.7 | 54.5 | 0.8 | -14.8 | 68.2 | 144.1 |
| all cells | unscaled | 4656 | 119.6 | 15721.1 | 45.4 | -99.3 | 0.6 | 312.7 | 144.6 | 1229.8 |
| all cells | paper's rule | 4656 | 65.4 | 4016.8 | 47.9 | 1600.6 | 0.6 | 312.7 | 95.1 | 674.4 |
| all cells | project's rule | 4024 | 38.1 | 3090.5 | 4.3 | 178.9 | 0.8 | 312.7 | 78.7 | 529.9 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.0006107 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | at X 23.24 fF: slope -0.04655 is negative; at X 60.67 fF: slope -0.01463 is negative; at X 158.4 fF: slope -0.00582 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | at X 3.408 fF and 1.5 ns: NRMSE 119.4 percent scaled against 103.3 percent unscaled; at X 23.24 fF: slope -0.05971 is negative; at X 60.67 fF: slope -0.01937 is negative; at X 158.4 fF: slope -0.002292 is negative |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | at X 3.408 fF and 1.5 ns: NRMSE 117.6 percent scaled against 104.7 percent unscaled; at X 23.24 fF: slope -0.06177 is negative; at X 60.67 fF: slope -0.0182 is negative; at X 158.4 fF: slope -0.004974 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | at X 8.899 fF: slope -0.09451 is negative; at X 23.24 fF: slope -0.05923 is negative; at X 60.67 fF: slope -0.006025 is negative; at X 158.4 fF: slope -0.007738 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | at X 8.899 fF: slope -0.08434 is negative; at X 23.24 fF: slope -0.06357 is negative; at X 60.67 fF: slope -0.009943 is negative; at X 158.4 fF: slope -0.008777 is negative |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | at X 8.899 fF: slope -0.08539 is negative; at X 23.24 fF: slope -0.0627 is negative; at X 60.67 fF: slope -0.006708 is negative; at X 158.4 fF: slope -0.005823 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | at X 1.305 fF and 1.5 ns: NRMSE 113.5 percent scaled against 98.89 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 116.8 percent scaled against 72.2 percent unscaled; at X 23.24 fF: slope -0.1335 is negative; at X 60.67 fF: slope -0.01581 is negative; at X 158.4 fF: slope -0.004988 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | at X 1.305 fF and 1.5 ns: NRMSE 119.5 percent scaled against 97.82 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 120.6 percent scaled against 65.51 percent unscaled; at X 23.24 fF: slope -0.1545 is negative; at X 60.67 fF: slope -0.01871 is negative; at X 158.4 fF: slope -0.009111 is negative |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | at X 1.305 fF and 1.5 ns: NRMSE 118.8 percent scaled against 96.98 percent unscaled; at X 3.408 fF and 1.5 ns: NRMSE 118.8 percent scaled against 64.73 percent unscaled; at X 8.899 fF: slope -0.001159 is negative; at X 23.24 fF: slope -0.1669 is negative; at X 60.67 fF: slope -0.01895 is negative; at X 158.4 fF: slope -0.009214 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | at X 3.408 fF: slope -0.03668 is negative; at X 8.899 fF: slope -0.08062 is negative; at X 23.24 fF: slope -0.0262 is negative; at X 60.67 fF: slope -0.008151 is negative; at X 158.4 fF: slope -0.003223 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | at X 3.408 fF: slope -0.02427 is negative; at X 8.899 fF: slope -0.07841 is negative; at X 23.24 fF: slope -0.03066 is negative; at X 60.67 fF: slope -0.007451 is negative; at X 158.4 fF: slope -0.01269 is negative |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | at X 3.408 fF: slope -0.02361 is negative; at X 8.899 fF: slope -0.08064 is negative; at X 23.24 fF: slope -0.02689 is negative; at X 60.67 fF: slope -0.007106 is negative; at X 158.4 fF: slope -0.00951 is negative |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2287 is negative; at X 23.24 fF: slope -0.01165 is negative; at X 60.67 fF: slope -0.00583 is negative; at X 158.4 fF: slope -0.005119 is negative |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | at X 8.899 fF: slope -0.2252 is negative; at X 23.24 fF: slope -0.01249 is negative; at X 60.67 fF: slope -0.006696 is negative; at X 158.4 fF: slope -0.003551 is negative |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2372 is negative; at X 23.24 fF: slope -0.01223 is negative; at X 60.67 fF: slope -0.006745 is negative; at X 158.4 fF: slope -0.001708 is negative |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | at X 60.67 fF: slope -0.002201 is negative; at X 158.4 fF: slope -0.00466 is negative |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | at X 60.67 fF: slope -0.002098 is negative |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02724 is negative; at X 23.24 fF: slope -0.001899 is negative; at X 158.4 fF: slope -0.0003595 is negative |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.02569 is negative; at X 23.24 fF: slope -0.001964 is negative; at X 60.67 fF: slope -0.001189 is negative; at X 158.4 fF: slope -0.0008211 is negative |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | at X 8.899 fF: slope -0.03172 is negative; at X 23.24 fF: slope -0.003105 is negative; at X 60.67 fF: slope -0.001705 is negative; at X 158.4 fF: slope -0.0008851 is negative |
| mux2i_1 | A0 fall !A1&!S | at Y 30.23 fF: slope -0.01244 is negative; at Y 68.67 fF: slope -0.01089 is negative |
| mux2i_1 | A0 fall A1&!S | at Y 30.23 fF: slope -0.01392 is negative; at Y 68.67 fF: slope -0.004186 is negative |
| mux2i_1 | A1 fall !A0&S | at Y 30.23 fF: slope -0.01305 is negative; at Y 68.67 fF: slope -0.009741 is negative |
| mux2i_1 | A1 fall A0&S | at Y 30.23 fF: slope -0.01528 is negative; at Y 68.67 fF: slope -0.007011 is negative |
| mux2i_1 | S fall A0&!A1 | at Y 68.67 fF: slope -0.001496 is negative |
| xnor2_1 | A fall !B | at Y 30.57 fF: slope -0.006185 is negative |
| xnor2_1 | A fall B | at Y 30.57 fF: slope -0.01185 is negative; at Y 69.59 fF: slope -0.003843 is negative |
| xnor2_1 | B fall A | at Y 69.59 fF: slope -0.005733 is negative |
| fa_1 | A rise !B&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.008564 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.09406 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005339 is negative |
| fa_1 | A rise B&!CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.0851 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005986 is negative |
| fa_1 | A fall !B&CIN | at COUT 60.08 fF, SUM 0.5 fF: slope -0.0005148 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.0008729 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1767 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05061 is negative |
| fa_1 | A fall B&!CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.1616 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.04025 is negative |
| fa_1 | A fall B&CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.001702 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0006673 is negative |
| fa_1 | B rise !A&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.01906 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.003163 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.05018 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.09838 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01391 is negative |
| fa_1 | B rise A&!CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -9.774e-05 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05532 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01139 is negative |
| fa_1 | B rise A&CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.1352 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.009493 is negative |
| fa_1 | B fall !A&!CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.000814 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0006185 is negative |
| fa_1 | B fall !A&CIN | at COUT 3.395 fF, SUM 0.5 fF and 0.0230506 ns: NRMSE 38.42 percent scaled against 38.03 percent unscaled; at COUT 8.848 fF, SUM 0.5 fF and 0.0230506 ns: NRMSE 25.74 percent scaled against 25.5 percent unscaled; at COUT 0.5 fF, SUM 8.848 fF: slope -0.06837 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2549 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1628 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01245 is negative |
| fa_1 | B fall A&!CIN | at COUT 156.6 fF, SUM 0.5 fF: slope -0.000142 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.08724 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1334 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.08674 is negative |
| fa_1 | B fall A&CIN | at COUT 0.5 fF, SUM 60.08 fF: slope -0.00484 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0008436 is negative |
| fa_1 | CIN rise !A&B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.09255 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.02749 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.013 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.004632 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.05278 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1026 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01344 is negative |
| fa_1 | CIN rise A&!B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.1644 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.03399 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01476 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.001538 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.02965 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1081 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01711 is negative |
| fa_1 | CIN rise A&B | at COUT 0.5 fF, SUM 8.848 fF: slope -0.02602 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.007504 is negative |
| fa_1 | CIN fall !A&!B | at COUT 0.5 fF, SUM 3.395 fF and 0.0230506 ns: NRMSE 45.49 percent scaled against 43.48 percent unscaled; at COUT 0.5 fF, SUM 8.848 fF and 0.0230506 ns: NRMSE 27.86 percent scaled against 25.23 percent unscaled; at COUT 0.5 fF, SUM 23.06 fF and 0.0230506 ns: NRMSE 13.77 percent scaled against 13.7 percent unscaled; at COUT 0.5 fF, SUM 60.08 fF and 0.0230506 ns: NRMSE 7.624 percent scaled against 7.62 percent unscaled; at COUT 0.5 fF, SUM 156.6 fF and 0.0230506 ns: NRMSE 4.469 percent scaled against 4.469 percent unscaled |
| fa_1 | CIN fall !A&B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.04689 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01395 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.008457 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.09527 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1397 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.09075 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005744 is negative |
| fa_1 | CIN fall A&!B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.04587 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01639 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.008093 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.002575 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.1327 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1572 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05378 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01445 is negative |
| fa_1 | CIN fall A&B | at COUT 0.5 fF, SUM 23.06 fF: slope -0.2579 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.01282 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.007388 is negative |
| nand2_1 | A rise B | at Y 166.6 fF: slope -0.001214 is negative |
| nand2_1 | A fall B | at Y 63.29 fF: slope -0.0007965 is negative |
| buf_1 | A fall | at X 130 fF: slope -0.002564 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1881.107 | -1881.909 | 0.005 | -0.009 | none | -0.803 | -0.0 | -0.807 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 3.150 | -0.000 | 0.003 | -1.153 | B -1.539, C -0.266 | 3.149 | 100.0 | 0.194 |
| a2bb2o_1 | A2_N | A1_N=0 B1=1 B2=1 | X 1.305 fF | 224 | 2.655 | -2.877 | 0.182 | -0.002 | A1_N -0.000, B1 0.022, B2 0.021 | -0.223 | -7.7 | 0.000 |
| mux2i_1 | S | A0=1 A1=1 | Y 0.5 fF | 84 | 5.908 | -5.142 | -0.503 | -0.003 | A0 -0.096, A1 -0.076 | 0.766 | 13.0 | 0.088 |
| xnor2_1 | B | A=1 | Y 30.57 fF | 28 | 63.908 | -64.269 | 0.308 | -0.001 | A 0.054 | -0.361 | -0.6 | 0.000 |
| fa_1 | A | B=0 CIN=0 | COUT 0.5 fF, SUM 156.6 fF | 120 | 291.966 | -292.817 | -0.066 | 0.299 | B 0.111, CIN 0.044 | -0.851 | -0.3 | -0.463 |
| nand2_1 | B | A=1 | Y 166.6 fF | 28 | 303.553 | -303.929 | 0.001 | 0.031 | A 0.035 | -0.376 | -0.1 | -0.308 |
| buf_1 | A | none | X 130 fF | 7 | 240.162 | -240.240 | 0.001 | -0.002 | none | -0.078 | -0.0 | -0.078 |

## Ibulk

Ibulk, the current of the VNB and VPB pins, is reported for extracted netlists only, because a plain netlist has no junction areas or perimeters.
