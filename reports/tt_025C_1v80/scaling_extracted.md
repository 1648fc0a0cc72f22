# Scaling rule and charge closure at tt_025C_1v80, extracted netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist extracted -j 3 --report reports/tt_025C_1v80/char_extracted.md --scaling-report reports/tt_025C_1v80/scaling_extracted.md --compact-report reports/tt_025C_1v80/compact_extracted.md` at commit 3a1c16ae4c40.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 51 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| a2bb2o_1 | 64 | 40 | 24 | 448 | 1792 | 0 | 1617 of 1792 | 1400 of 1400 |
| mux2i_1 | 24 | 20 | 4 | 168 | 672 | 0 | 672 of 672 | 652 of 652 |
| xnor2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 222 of 224 | 208 of 208 |
| fa_1 | 24 | 7 | 17 | 240 | 960 | 0 | 827 of 960 | 679 of 680 |
| nand2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 222 of 224 | 216 of 216 |
| buf_1 | 2 | 1 | 1 | 14 | 56 | 0 | 52 of 56 | 52 of 52 |
| all cells | 156 | 105 | 51 | 1164 | 4656 | 0 | 4335 of 4656 | 3931 of 3932 |

## Errors at unseen transitions

Peak, width and charge are those of the strongest pg pin, the charge being the integral of its magnitude. Each error is the model less the direct run, in percent of the direct figure. NRMSE is the RMS of the difference over the RMS of the direct waveforms, over all four pg pins together. A median is taken over magnitudes, and the worst is the error of largest magnitude with its sign.

| cell | waveform | points | peak median | peak worst | width median | width worst | charge median | charge worst | NRMSE median | NRMSE worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | unscaled | 56 | 188.5 | 2127.2 | 54.7 | -98.6 | 1.6 | -27.6 | 160.1 | 437.5 |
| inv_8 | paper's rule | 56 | 59.8 | -97.0 | 167.9 | 986.8 | 1.6 | -27.6 | 74.5 | 100.7 |
| inv_8 | project's rule | 56 | 27.8 | 123.0 | 7.9 | -36.7 | 1.6 | -27.6 | 70.7 | 133.3 |
| nand3_2 | unscaled | 672 | 1561.9 | 13234.2 | 75.7 | -99.7 | 0.3 | -35.5 | 379.7 | 1086.8 |
| nand3_2 | paper's rule | 672 | 163.3 | 4193.3 | 25.9 | 247.1 | 0.3 | -35.5 | 116.7 | 612.3 |
| nand3_2 | project's rule | 668 | 79.7 | 2263.7 | 7.3 | 294.4 | 0.3 | -35.5 | 90.2 | 454.1 |
| a2bb2o_1 | unscaled | 1792 | 160.9 | 16274.5 | 48.6 | -99.2 | 0.9 | -19.4 | 149.7 | 1182.5 |
| a2bb2o_1 | paper's rule | 1792 | 76.1 | 1328.3 | 52.5 | 615.1 | 0.9 | -19.4 | 104.6 | 396.2 |
| a2bb2o_1 | project's rule | 1400 | 53.1 | 903.0 | 4.6 | -54.7 | 1.5 | -19.4 | 80.8 | 304.8 |
| mux2i_1 | unscaled | 672 | 192.5 | 16222.9 | 53.7 | -98.5 | 1.6 | 351.6 | 168.8 | 993.5 |
| mux2i_1 | paper's rule | 672 | 56.4 | 3548.7 | 56.0 | 315.7 | 1.6 | 351.6 | 85.3 | 585.1 |
| mux2i_1 | project's rule | 652 | 41.5 | 964.4 | 10.1 | 116.7 | 1.6 | 351.6 | 94.4 | 424.3 |
| xnor2_1 | unscaled | 224 | 94.6 | 1273.8 | 27.1 | -94.5 | 0.7 | 14.2 | 118.2 | 348.7 |
| xnor2_1 | paper's rule | 224 | 43.8 | 278.7 | 48.2 | 323.1 | 0.7 | 14.2 | 73.3 | 110.3 |
| xnor2_1 | project's rule | 208 | 54.3 | 449.7 | 4.2 | -42.0 | 0.7 | 14.2 | 78.4 | 137.8 |
| fa_1 | unscaled | 960 | 38.6 | 1524.5 | 4.2 | -88.6 | 0.7 | 9.7 | 91.3 | 285.0 |
| fa_1 | paper's rule | 960 | 39.3 | 729.7 | 36.3 | 408.4 | 0.7 | 9.7 | 78.8 | 186.7 |
| fa_1 | project's rule | 680 | 40.5 | 1017.4 | 1.5 | 51.0 | 0.9 | 9.7 | 82.5 | 201.3 |
| nand2_1 | unscaled | 224 | 281.1 | 12696.4 | 54.0 | -98.6 | 0.4 | -15.1 | 189.7 | 1056.1 |
| nand2_1 | paper's rule | 224 | 74.2 | 4004.7 | 31.6 | 342.9 | 0.4 | -15.1 | 86.1 | 663.9 |
| nand2_1 | project's rule | 216 | 68.7 | 2637.1 | 8.5 | 166.5 | 0.5 | -15.1 | 89.7 | 463.7 |
| buf_1 | unscaled | 56 | 6.6 | 851.4 | 8.1 | -93.3 | 0.8 | 8.5 | 95.0 | 230.5 |
| buf_1 | paper's rule | 56 | 54.1 | -90.4 | 55.4 | 601.9 | 0.8 | 8.5 | 65.4 | 103.4 |
| buf_1 | project's rule | 52 | 12.3 | -85.6 | 2.4 | 69.9 | 1.0 | 8.5 | 70.0 | 149.3 |
| all cells | unscaled | 4656 | 121.5 | 16274.5 | 36.8 | -99.7 | 0.8 | 351.6 | 139.6 | 1182.5 |
| all cells | paper's rule | 4656 | 63.9 | 4193.3 | 41.3 | 986.8 | 0.8 | 351.6 | 93.2 | 663.9 |
| all cells | project's rule | 3932 | 52.5 | 2637.1 | 4.9 | 294.4 | 1.0 | 351.6 | 83.2 | 463.7 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.001696 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | at X 60.67 fF: slope -0.2173 is negative; at X 158.4 fF: slope -0.008967 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | at X 23.24 fF: slope -0.003012 is negative; at X 60.67 fF: slope -0.3447 is negative; at X 158.4 fF: slope -0.0134 is negative |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | at X 23.24 fF: slope -0.01007 is negative; at X 60.67 fF: slope -0.2432 is negative; at X 158.4 fF: slope -0.01268 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | at X 3.408 fF: slope -0.008482 is negative; at X 8.899 fF: slope -0.07712 is negative; at X 23.24 fF: slope -0.0751 is negative; at X 60.67 fF: slope -0.02049 is negative; at X 158.4 fF: slope -0.007777 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | at X 3.408 fF: slope -0.01306 is negative; at X 8.899 fF: slope -0.07478 is negative; at X 23.24 fF: slope -0.06758 is negative; at X 60.67 fF: slope -0.02324 is negative; at X 158.4 fF: slope -0.007637 is negative |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | at X 3.408 fF: slope -0.01424 is negative; at X 8.899 fF: slope -0.07518 is negative; at X 23.24 fF: slope -0.06774 is negative; at X 60.67 fF: slope -0.01692 is negative; at X 158.4 fF: slope -0.005089 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | at X 23.24 fF: slope -0.02972 is negative; at X 60.67 fF: slope -0.05813 is negative; at X 158.4 fF: slope -0.01169 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | at X 23.24 fF: slope -0.04311 is negative; at X 60.67 fF: slope -0.08139 is negative; at X 158.4 fF: slope -0.01228 is negative |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | at X 23.24 fF: slope -0.04625 is negative; at X 60.67 fF: slope -0.06491 is negative; at X 158.4 fF: slope -0.0134 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | at X 0.5 fF: slope -0.01435 is negative; at X 1.305 fF: slope -0.0417 is negative; at X 3.408 fF: slope -0.08288 is negative; at X 8.899 fF: slope -0.1135 is negative; at X 23.24 fF: slope -0.09499 is negative; at X 60.67 fF: slope -0.01508 is negative; at X 158.4 fF: slope -0.01055 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | at X 0.5 fF: slope -0.006901 is negative; at X 1.305 fF: slope -0.03262 is negative; at X 3.408 fF: slope -0.07521 is negative; at X 8.899 fF: slope -0.1069 is negative; at X 23.24 fF: slope -0.09562 is negative; at X 60.67 fF: slope -0.01365 is negative; at X 158.4 fF: slope -0.009328 is negative |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | at X 0.5 fF: slope -0.006481 is negative; at X 1.305 fF: slope -0.03379 is negative; at X 3.408 fF: slope -0.07522 is negative; at X 8.899 fF: slope -0.1071 is negative; at X 23.24 fF: slope -0.09577 is negative; at X 60.67 fF: slope -0.01601 is negative; at X 158.4 fF: slope -0.009038 is negative |
| a2bb2o_1 | B1 rise !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.01934 is negative; at X 23.24 fF: slope -0.005959 is negative; at X 60.67 fF: slope -0.0006667 is negative |
| a2bb2o_1 | B1 rise A1_N&!A2_N&B2 | at X 8.899 fF: slope -0.01995 is negative; at X 23.24 fF: slope -0.006313 is negative; at X 60.67 fF: slope -0.002474 is negative |
| a2bb2o_1 | B1 rise A1_N&A2_N&B2 | at X 8.899 fF: slope -0.02013 is negative; at X 23.24 fF: slope -0.006386 is negative; at X 60.67 fF: slope -0.001063 is negative |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2379 is negative; at X 23.24 fF: slope -0.01873 is negative; at X 60.67 fF: slope -0.007779 is negative; at X 158.4 fF: slope -0.000734 is negative |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | at X 8.899 fF: slope -0.2418 is negative; at X 23.24 fF: slope -0.01939 is negative; at X 60.67 fF: slope -0.007875 is negative; at X 158.4 fF: slope -0.003742 is negative |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | at X 8.899 fF: slope -0.266 is negative; at X 23.24 fF: slope -0.01906 is negative; at X 60.67 fF: slope -0.007559 is negative; at X 158.4 fF: slope -0.00371 is negative |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02295 is negative; at X 23.24 fF: slope -0.01073 is negative; at X 60.67 fF: slope -0.005398 is negative; at X 158.4 fF: slope -0.003693 is negative |
| a2bb2o_1 | B2 rise A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.02287 is negative; at X 23.24 fF: slope -0.009541 is negative; at X 60.67 fF: slope -0.005622 is negative; at X 158.4 fF: slope -0.007287 is negative |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02154 is negative; at X 23.24 fF: slope -0.009852 is negative; at X 60.67 fF: slope -0.00863 is negative; at X 158.4 fF: slope -0.01097 is negative |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.1307 is negative; at X 23.24 fF: slope -0.01287 is negative; at X 60.67 fF: slope -0.005467 is negative; at X 158.4 fF: slope -0.002533 is negative |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.1311 is negative; at X 23.24 fF: slope -0.01236 is negative; at X 60.67 fF: slope -0.005457 is negative; at X 158.4 fF: slope -0.003116 is negative |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | at X 8.899 fF: slope -0.177 is negative; at X 23.24 fF: slope -0.01537 is negative; at X 60.67 fF: slope -0.006475 is negative; at X 158.4 fF: slope -0.004539 is negative |
| mux2i_1 | A0 fall !A1&!S | at Y 30.23 fF: slope -0.00982 is negative; at Y 68.67 fF: slope -0.0036 is negative |
| mux2i_1 | A0 fall A1&!S | at Y 30.23 fF: slope -0.008672 is negative |
| mux2i_1 | A1 fall !A0&S | at Y 30.23 fF: slope -0.01397 is negative |
| mux2i_1 | A1 fall A0&S | at Y 30.23 fF: slope -0.01245 is negative |
| xnor2_1 | A fall B | at Y 30.57 fF: slope -0.02716 is negative; at Y 69.59 fF: slope -0.0034 is negative |
| xnor2_1 | B fall A | at Y 30.57 fF: slope -0.005892 is negative; at Y 69.59 fF: slope -0.003006 is negative |
| fa_1 | A rise !B&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.03105 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1159 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.06078 is negative |
| fa_1 | A rise B&!CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.03017 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.114 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.07741 is negative |
| fa_1 | A rise B&CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.2621 is negative |
| fa_1 | A fall !B&CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.08006 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2624 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.2447 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0307 is negative |
| fa_1 | A fall B&!CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.04695 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2175 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.2384 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.01444 is negative |
| fa_1 | B rise !A&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.1526 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.005649 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.07687 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.151 is negative |
| fa_1 | B rise A&!CIN | at COUT 8.848 fF, SUM 0.5 fF: slope -0.2249 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.0405 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.00279 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.04892 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02825 is negative |
| fa_1 | B rise A&CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.09404 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.02097 is negative |
| fa_1 | B fall !A&!CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.01221 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.002953 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0006801 is negative |
| fa_1 | B fall !A&CIN | at COUT 156.6 fF, SUM 0.5 fF: slope -0.0001476 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.05138 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2178 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1931 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.04196 is negative |
| fa_1 | B fall A&!CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.06781 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1301 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1394 is negative |
| fa_1 | CIN rise !A&B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.1707 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.04267 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01347 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.01009 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.06053 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.03393 is negative |
| fa_1 | CIN rise A&!B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.2467 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.04656 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01662 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05504 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02449 is negative |
| fa_1 | CIN rise A&B | at COUT 0.5 fF, SUM 8.848 fF: slope -0.2693 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.03967 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.01406 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.007417 is negative |
| fa_1 | CIN fall !A&!B | at COUT 0.5 fF, SUM 8.848 fF and 0.0230506 ns: NRMSE 37.34 percent scaled against 37.3 percent unscaled; at COUT 0.5 fF, SUM 60.08 fF: slope -0.002305 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.00374 is negative |
| fa_1 | CIN fall !A&B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.198 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.02233 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.01446 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.02578 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.118 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.13 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.138 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02401 is negative |
| fa_1 | CIN fall A&!B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.1654 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.02493 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.01468 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.0369 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.138 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1454 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1206 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02115 is negative |
| nand2_1 | A rise B | at Y 166.6 fF: slope -0.005866 is negative |
| nand2_1 | A fall B | at Y 63.29 fF: slope -0.002926 is negative |
| buf_1 | A fall | at X 130 fF: slope -0.003043 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1889.426 | -1890.373 | 0.007 | -0.008 | none | -0.947 | -0.1 | -0.948 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 4.483 | -0.255 | 0.004 | -2.055 | B -1.617, C -0.377 | 4.228 | 94.3 | 0.183 |
| a2bb2o_1 | A2_N | A1_N=0 B1=1 B2=1 | X 60.67 fF | 224 | 5.119 | -5.669 | 0.416 | 0.014 | A1_N -0.001, B1 0.054, B2 0.065 | -0.551 | -9.7 | -0.003 |
| mux2i_1 | A0 | A1=1 S=1 | Y 0.5 fF | 84 | 0.303 | -1.795 | 0.840 | 0.371 | A1 0.071, S 0.080 | -1.493 | -83.1 | -0.131 |
| xnor2_1 | B | A=1 | Y 69.59 fF | 28 | 139.544 | -140.098 | 0.487 | -0.002 | A 0.062 | -0.554 | -0.4 | -0.006 |
| fa_1 | A | B=0 CIN=0 | COUT 0.5 fF, SUM 156.6 fF | 120 | 297.955 | -299.172 | -0.168 | 0.673 | B 0.113, CIN 0.072 | -1.216 | -0.4 | -0.527 |
| nand2_1 | A | B=0 | Y 166.6 fF | 28 | 0.525 | -0.001 | 0.001 | -0.303 | B -0.102 | 0.523 | 99.7 | 0.119 |
| buf_1 | A | none | X 130 fF | 7 | 244.305 | -244.377 | 0.000 | -0.002 | none | -0.072 | -0.0 | -0.073 |

## Ibulk

Each row is one event at the reference transition and reference load. Charges and peaks are those of the current into the cell's pin, as the macro library holds it, and a peak is the current of largest magnitude with its sign. The bulk share is the sum of the VNB and VPB magnitude charges over the VPWR magnitude charge. C_well is the mean over the cell's states of the AC capacitance between VPB and VNB (the compact report gives each state).

The scaling factor of each event and load is fitted on the widths of its strongest pg pin alone, which is a bulk pin in 4 of these 156 events. The gate's NRMSE sums the squared error over all pg pins, so each pin weighs by its squared amplitude, and a bulk waveform that is small beside the rail currents can scale badly without moving the gate. The last two columns therefore give each bulk pin's own NRMSE against the direct run, worst over the unseen transitions at the reference load, for the project's scaled waveform and for the unscaled reference waveform. They are reported and never gated, and read none where the project's fit failed.

| cell | event | VNB net (fC) | VNB magnitude (fC) | VNB peak (uA) | VPB net (fC) | VPB magnitude (fC) | VPB peak (uA) | bulk / VPWR (%) | C_well mean (fF) | VNB NRMSE scaled / unscaled (%) | VPB NRMSE scaled / unscaled (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A rise | 1.020 | 6.982 | 543.41 | 1.330 | 6.634 | 715.83 | 136.34 | 0.871 | 150.9 / 718.6 | 166.9 / 609.0 |
| inv_8 | A fall | -1.027 | 6.421 | 402.40 | -1.332 | 11.469 | 512.45 | 61.66 | 0.871 | 157.9 / 666.6 | 135.2 / 641.5 |
| nand3_2 | A rise !B&!C hidden | -2.106 | 2.106 | -128.93 | -0.687 | 1.100 | -138.76 | 76.46 | 0.782 | 104.8 / 967.9 | 186.5 / 1218.7 |
| nand3_2 | A rise !B&C hidden | -2.094 | 2.094 | -127.40 | -0.687 | 1.350 | -140.99 | 92.87 | 0.782 | 126.7 / 986.5 | 246.3 / 1448.6 |
| nand3_2 | A rise B&!C hidden | -3.297 | 3.297 | -173.76 | -0.693 | 1.908 | -140.96 | 84.40 | 0.782 | 92.4 / 733.1 | 304.4 / 1629.1 |
| nand3_2 | A rise B&C | 0.173 | 3.993 | -144.40 | 2.343 | 4.432 | 156.15 | 261.22 | 0.782 | 363.7 / 1023.7 | 157.1 / 371.1 |
| nand3_2 | A fall !B&!C hidden | 1.285 | 1.372 | 91.44 | 0.697 | 2.132 | 138.44 | 89.42 | 0.782 | 91.0 / 1262.8 | 213.7 / 2276.2 |
| nand3_2 | A fall !B&C hidden | 1.272 | 1.396 | 91.54 | 0.696 | 2.298 | 136.99 | 94.25 | 0.782 | 114.5 / 1281.4 | 253.6 / 2330.4 |
| nand3_2 | A fall B&!C hidden | 1.278 | 1.402 | 91.18 | 0.697 | 2.302 | 136.70 | 94.53 | 0.782 | 114.4 / 1281.5 | 253.9 / 2333.4 |
| nand3_2 | A fall B&C | -0.166 | 2.163 | 110.84 | -2.341 | 5.349 | 140.05 | 67.41 | 0.782 | 387.3 / 1021.3 | 109.1 / 407.4 |
| nand3_2 | B rise !A&!C hidden | -1.826 | 1.879 | -120.12 | -0.690 | 0.938 | -138.52 | 82.08 | 0.782 | 76.4 / 1238.6 | 112.9 / 1235.0 |
| nand3_2 | B rise !A&C hidden | -0.414 | 2.057 | -120.91 | -0.691 | 1.240 | -139.81 | 97.42 | 0.782 | 252.3 / 1774.0 | 180.5 / 1407.8 |
| nand3_2 | B rise A&!C hidden | -1.611 | 1.841 | -115.66 | -0.689 | 1.250 | -139.82 | 90.64 | 0.782 | 126.0 / 1314.9 | 182.5 / 1414.8 |
| nand3_2 | B rise A&C | 2.234 | 4.446 | 148.98 | 2.349 | 5.268 | -141.45 | 294.24 | 0.782 | 150.8 / 366.7 | 183.2 / 383.1 |
| nand3_2 | B fall !A&!C hidden | 2.086 | 2.388 | 139.16 | 0.698 | 1.880 | 128.86 | 121.40 | 0.782 | 85.3 / 1276.0 | 106.2 / 2036.1 |
| nand3_2 | B fall !A&C hidden | 1.097 | 1.295 | 117.99 | 0.695 | 2.004 | 127.34 | 97.24 | 0.782 | 201.3 / 1771.1 | 228.4 / 2070.8 |
| nand3_2 | B fall A&!C hidden | 1.517 | 1.617 | 106.43 | 0.697 | 2.014 | 128.74 | 106.74 | 0.782 | 113.4 / 1263.1 | 228.1 / 2078.7 |
| nand3_2 | B fall A&C | -1.843 | 3.920 | 115.52 | -2.341 | 5.081 | 124.00 | 59.64 | 0.782 | 164.5 / 449.6 | 115.8 / 340.5 |
| nand3_2 | C rise !A&!B hidden | -0.546 | 1.199 | 131.84 | -0.695 | 0.909 | -141.50 | 63.14 | 0.782 | 158.5 / 1455.0 | 107.9 / 1217.0 |
| nand3_2 | C rise !A&B hidden | -0.356 | 1.446 | 125.37 | -0.696 | 1.194 | -142.62 | 79.30 | 0.782 | 174.6 / 1185.6 | 148.7 / 1374.4 |
| nand3_2 | C rise A&!B hidden | -0.490 | 1.262 | 136.68 | -0.696 | 1.193 | -142.62 | 73.64 | 0.782 | 205.3 / 1357.0 | 174.4 / 1373.2 |
| nand3_2 | C rise A&B | 3.794 | 5.366 | 217.39 | 2.344 | 5.150 | -143.62 | 314.77 | 0.782 | 133.2 / 306.9 | 179.9 / 333.3 |
| nand3_2 | C fall !A&!B hidden | 1.011 | 1.081 | 114.08 | 0.701 | 1.833 | 125.40 | 87.38 | 0.782 | 138.0 / 1524.4 | 189.9 / 1978.9 |
| nand3_2 | C fall !A&B hidden | 1.085 | 1.176 | 111.73 | 0.701 | 1.949 | 125.41 | 93.57 | 0.782 | 168.4 / 1595.5 | 222.5 / 2015.1 |
| nand3_2 | C fall A&!B hidden | 1.009 | 1.105 | 113.99 | 0.701 | 1.947 | 125.43 | 91.51 | 0.782 | 166.9 / 1543.2 | 222.2 / 2013.3 |
| nand3_2 | C fall A&B | -3.091 | 5.134 | 111.39 | -2.336 | 4.856 | 122.78 | 55.46 | 0.782 | 139.3 / 350.5 | 124.0 / 307.5 |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | 0.476 | 2.340 | 48.61 | 0.922 | 2.938 | 62.46 | 74.66 | 0.785 | 165.1 / 247.8 | 155.3 / 242.0 |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | 0.043 | 2.789 | 48.31 | 0.929 | 3.107 | 61.43 | 72.70 | 0.785 | 174.6 / 260.3 | 174.9 / 250.6 |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | 0.480 | 2.389 | 48.22 | 0.927 | 3.101 | 62.46 | 77.67 | 0.785 | 177.1 / 261.1 | 173.3 / 250.7 |
| a2bb2o_1 | A1_N rise !A2_N&B1&B2 hidden | 0.561 | 1.157 | 48.20 | 1.497 | 1.895 | 61.58 | 411.85 | 0.785 | 128.5 / 364.7 | 97.6 / 287.5 |
| a2bb2o_1 | A1_N rise A2_N&!B1&!B2 hidden | -0.228 | 0.377 | -43.42 | -0.356 | 0.513 | -41.79 | 138.97 | 0.785 | 207.4 / 1703.5 | 242.3 / 2001.2 |
| a2bb2o_1 | A1_N rise A2_N&!B1&B2 hidden | -0.228 | 0.378 | -43.43 | -0.355 | 0.526 | -41.81 | 141.49 | 0.785 | 247.3 / 1704.5 | 292.7 / 2026.1 |
| a2bb2o_1 | A1_N rise A2_N&B1&!B2 hidden | -0.228 | 0.378 | -43.42 | -0.355 | 0.527 | -41.80 | 141.48 | 0.785 | 247.6 / 1704.2 | 293.1 / 2026.4 |
| a2bb2o_1 | A1_N rise A2_N&B1&B2 hidden | -0.228 | 0.424 | -43.29 | -0.358 | 0.434 | -41.90 | 161.58 | 0.785 | 192.3 / 1844.1 | 189.9 / 1837.3 |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | -0.479 | 1.789 | 45.70 | -1.016 | 3.046 | -47.00 | 39.48 | 0.785 | 194.9 / 221.9 | 184.1 / 187.8 |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | 0.049 | 1.789 | 45.71 | -1.015 | 2.982 | -46.47 | 38.90 | 0.785 | 217.0 / 239.8 | 189.3 / 191.9 |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | -0.482 | 1.796 | 45.70 | -1.016 | 3.096 | -46.47 | 39.88 | 0.785 | 197.6 / 222.3 | 184.4 / 187.7 |
| a2bb2o_1 | A1_N fall !A2_N&B1&B2 hidden | -0.545 | 1.319 | 45.60 | -1.171 | 1.951 | -49.99 | 53.54 | 0.785 | 299.2 / 412.8 | 233.3 / 321.3 |
| a2bb2o_1 | A1_N fall A2_N&!B1&!B2 hidden | 0.227 | 0.326 | 45.75 | 0.165 | 0.721 | 39.48 | 116.90 | 0.785 | 197.6 / 1424.6 | 330.5 / 2228.4 |
| a2bb2o_1 | A1_N fall A2_N&!B1&B2 hidden | 0.228 | 0.327 | 45.76 | 0.166 | 0.726 | 39.48 | 117.78 | 0.785 | 236.7 / 1426.8 | 396.0 / 2220.7 |
| a2bb2o_1 | A1_N fall A2_N&B1&!B2 hidden | 0.228 | 0.327 | 45.74 | 0.166 | 0.726 | 39.50 | 117.78 | 0.785 | 237.1 / 1426.3 | 396.8 / 2220.8 |
| a2bb2o_1 | A1_N fall A2_N&B1&B2 hidden | 0.227 | 0.359 | 45.53 | 0.163 | 0.625 | -37.86 | 138.74 | 0.785 | 161.9 / 1510.1 | 240.0 / 2079.5 |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | 0.490 | 2.439 | 53.20 | 0.543 | 2.830 | 59.74 | 76.64 | 0.785 | 175.8 / 265.6 | 170.8 / 254.1 |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | 0.056 | 2.900 | 53.90 | 0.545 | 2.990 | 59.22 | 74.18 | 0.785 | 189.9 / 269.8 | 188.3 / 253.4 |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | 0.494 | 2.487 | 53.17 | 0.545 | 2.987 | 59.90 | 79.65 | 0.785 | 192.1 / 273.3 | 185.7 / 256.2 |
| a2bb2o_1 | A2_N rise !A1_N&B1&B2 hidden | 0.574 | 1.221 | 53.26 | 1.113 | 1.673 | 58.94 | 551.23 | 0.785 | 142.9 / 404.1 | 110.5 / 322.9 |
| a2bb2o_1 | A2_N rise A1_N&!B1&!B2 hidden | -0.213 | 0.379 | -43.57 | -0.351 | 0.424 | -27.80 | 1933.58 | 0.785 | 111.0 / 1873.8 | 62.2 / 1361.8 |
| a2bb2o_1 | A2_N rise A1_N&!B1&B2 hidden | -0.214 | 0.380 | -43.57 | -0.352 | 0.429 | -27.81 | 2419.83 | 0.785 | 110.7 / 1875.4 | 62.9 / 1374.9 |
| a2bb2o_1 | A2_N rise A1_N&B1&!B2 hidden | -0.214 | 0.380 | -43.57 | -0.352 | 0.429 | -27.81 | 2422.43 | 0.785 | 110.6 / 1875.2 | 62.9 / 1375.1 |
| a2bb2o_1 | A2_N rise A1_N&B1&B2 hidden | -0.213 | 0.386 | -44.15 | -0.350 | 0.415 | -26.72 | 2411.32 | 0.785 | 113.7 / 1935.4 | 56.7 / 1341.2 |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | -0.493 | 1.849 | 45.68 | -0.541 | 2.791 | 38.93 | 41.21 | 0.785 | none / 241.7 | none / 191.4 |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | 0.036 | 1.851 | 45.69 | -0.541 | 2.738 | 38.95 | 40.64 | 0.785 | none / 269.6 | none / 194.7 |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | -0.496 | 1.858 | 45.65 | -0.541 | 2.853 | 38.97 | 41.70 | 0.785 | none / 242.1 | none / 192.3 |
| a2bb2o_1 | A2_N fall !A1_N&B1&B2 hidden | -0.560 | 1.375 | 46.44 | -0.697 | 1.754 | 36.88 | 59.40 | 0.785 | 358.7 / 475.9 | 323.7 / 432.2 |
| a2bb2o_1 | A2_N fall A1_N&!B1&!B2 hidden | 0.212 | 0.337 | 45.60 | 0.535 | 0.565 | 38.49 | 1885.58 | 0.785 | 207.0 / 1510.7 | 129.3 / 1089.8 |
| a2bb2o_1 | A2_N fall A1_N&!B1&B2 hidden | 0.212 | 0.338 | 45.60 | 0.535 | 0.566 | 38.49 | 2073.51 | 0.785 | 209.6 / 1513.7 | 131.5 / 1094.1 |
| a2bb2o_1 | A2_N fall A1_N&B1&!B2 hidden | 0.212 | 0.338 | 45.60 | 0.535 | 0.566 | 38.51 | 2071.46 | 0.785 | 209.3 / 1513.4 | 131.4 / 1094.3 |
| a2bb2o_1 | A2_N fall A1_N&B1&B2 hidden | 0.212 | 0.345 | 46.17 | 0.535 | 0.552 | 36.49 | 2452.44 | 0.785 | 204.1 / 1533.9 | 119.3 / 1062.7 |
| a2bb2o_1 | B1 rise !A1_N&!A2_N&!B2 hidden | -0.398 | 0.543 | -50.06 | -0.256 | 0.441 | -41.51 | 128.94 | 0.785 | 95.0 / 1417.1 | 90.9 / 1560.1 |
| a2bb2o_1 | B1 rise !A1_N&!A2_N&B2 hidden | -0.405 | 0.562 | -50.03 | -0.475 | 0.512 | -41.64 | 202.44 | 0.785 | 113.3 / 1536.7 | 120.9 / 1687.3 |
| a2bb2o_1 | B1 rise !A1_N&A2_N&!B2 hidden | -0.373 | 0.548 | -50.03 | -0.259 | 0.427 | -41.35 | 128.33 | 0.785 | 245.2 / 1382.3 | 230.1 / 1518.2 |
| a2bb2o_1 | B1 rise !A1_N&A2_N&B2 | 0.213 | 1.595 | 76.08 | 0.328 | 2.598 | -41.46 | 70.51 | 0.785 | 206.5 / 397.6 | 142.0 / 262.4 |
| a2bb2o_1 | B1 rise A1_N&!A2_N&!B2 hidden | -0.373 | 0.548 | -50.03 | -0.259 | 0.427 | -41.35 | 128.34 | 0.785 | 245.2 / 1382.2 | 230.2 / 1518.5 |
| a2bb2o_1 | B1 rise A1_N&!A2_N&B2 | 0.213 | 1.595 | 76.10 | 0.333 | 2.600 | -41.47 | 70.62 | 0.785 | 206.5 / 397.7 | 142.0 / 262.5 |
| a2bb2o_1 | B1 rise A1_N&A2_N&!B2 hidden | -0.373 | 0.545 | -50.03 | -0.259 | 0.425 | -41.35 | 127.64 | 0.785 | 242.0 / 1376.9 | 227.4 / 1515.0 |
| a2bb2o_1 | B1 rise A1_N&A2_N&B2 | 0.213 | 1.579 | 75.96 | 0.334 | 2.583 | -41.46 | 70.08 | 0.785 | 205.1 / 394.2 | 141.7 / 260.7 |
| a2bb2o_1 | B1 fall !A1_N&!A2_N&!B2 hidden | 0.537 | 0.548 | 51.77 | 0.258 | 0.598 | 35.82 | 150.56 | 0.785 | 143.2 / 1419.5 | 220.2 / 1997.8 |
| a2bb2o_1 | B1 fall !A1_N&!A2_N&B2 hidden | 0.396 | 0.523 | 51.13 | 0.244 | 0.729 | 35.83 | 159.98 | 0.785 | 132.5 / 1396.9 | 202.0 / 1817.2 |
| a2bb2o_1 | B1 fall !A1_N&A2_N&!B2 hidden | 0.537 | 0.564 | 51.81 | 0.259 | 0.593 | 35.74 | 151.97 | 0.785 | 219.8 / 1439.7 | 306.2 / 1950.0 |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | -0.137 | 2.211 | 51.03 | -0.563 | 2.694 | 35.53 | 54.24 | 0.785 | 214.6 / 243.0 | 216.7 / 248.0 |
| a2bb2o_1 | B1 fall A1_N&!A2_N&!B2 hidden | 0.537 | 0.564 | 51.81 | 0.259 | 0.593 | 35.74 | 151.97 | 0.785 | 219.7 / 1439.6 | 306.2 / 1950.0 |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | -0.137 | 2.211 | 51.03 | -0.567 | 2.697 | 35.53 | 54.23 | 0.785 | 214.9 / 243.0 | 216.7 / 247.9 |
| a2bb2o_1 | B1 fall A1_N&A2_N&!B2 hidden | 0.537 | 0.560 | 51.81 | 0.259 | 0.590 | 35.74 | 151.12 | 0.785 | 214.3 / 1434.9 | 299.0 / 1941.8 |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | -0.137 | 2.209 | 51.02 | -0.568 | 2.694 | 35.53 | 54.18 | 0.785 | 214.7 / 242.9 | 215.9 / 246.9 |
| a2bb2o_1 | B2 rise !A1_N&!A2_N&!B1 hidden | -0.220 | 0.742 | -45.28 | -0.229 | 0.620 | -44.60 | 141.86 | 0.785 | 317.0 / 2007.4 | 319.6 / 2156.0 |
| a2bb2o_1 | B2 rise !A1_N&!A2_N&B1 hidden | -0.227 | 0.541 | -45.21 | -0.460 | 0.621 | -44.83 | 163.76 | 0.785 | 225.1 / 2216.0 | 186.6 / 1940.1 |
| a2bb2o_1 | B2 rise !A1_N&A2_N&!B1 hidden | -0.632 | 0.632 | -44.05 | -0.226 | 0.577 | -44.51 | 147.25 | 0.785 | 154.7 / 1141.4 | 323.0 / 2028.6 |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | -0.136 | 1.443 | -43.45 | 0.373 | 2.532 | -44.02 | 66.97 | 0.785 | 191.5 / 314.6 | 149.0 / 279.4 |
| a2bb2o_1 | B2 rise A1_N&!A2_N&!B1 hidden | -0.632 | 0.632 | -44.05 | -0.226 | 0.578 | -44.52 | 147.31 | 0.785 | 154.9 / 1141.3 | 323.5 / 2030.0 |
| a2bb2o_1 | B2 rise A1_N&!A2_N&B1 | -0.136 | 1.443 | -43.46 | 0.378 | 2.534 | -44.03 | 67.09 | 0.785 | 191.4 / 314.5 | 149.0 / 279.5 |
| a2bb2o_1 | B2 rise A1_N&A2_N&!B1 hidden | -0.632 | 0.633 | -44.04 | -0.226 | 0.563 | -44.50 | 145.65 | 0.785 | 151.3 / 1122.4 | 316.3 / 1984.7 |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | -0.136 | 1.414 | -43.40 | 0.379 | 2.508 | -44.04 | 66.16 | 0.785 | 188.2 / 308.6 | 148.4 / 275.9 |
| a2bb2o_1 | B2 fall !A1_N&!A2_N&!B1 hidden | 0.384 | 0.548 | 46.57 | 0.230 | 0.759 | 45.98 | 136.51 | 0.785 | 430.3 / 1806.2 | 629.9 / 2660.5 |
| a2bb2o_1 | B2 fall !A1_N&!A2_N&B1 hidden | 0.218 | 0.387 | 45.89 | 0.217 | 0.851 | 45.88 | 126.84 | 0.785 | 173.3 / 1662.4 | 215.2 / 2050.2 |
| a2bb2o_1 | B2 fall !A1_N&A2_N&!B1 hidden | 0.444 | 0.558 | 36.30 | 0.230 | 0.763 | 41.37 | 121.66 | 0.785 | 432.6 / 1378.5 | 781.0 / 2441.0 |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | 0.124 | 1.818 | 45.99 | -0.590 | 2.799 | 43.88 | 55.83 | 0.785 | 196.9 / 217.9 | 224.6 / 262.8 |
| a2bb2o_1 | B2 fall A1_N&!A2_N&!B1 hidden | 0.444 | 0.558 | 36.30 | 0.230 | 0.763 | 41.37 | 121.69 | 0.785 | 432.2 / 1378.2 | 780.6 / 2441.5 |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | 0.124 | 1.818 | 45.92 | -0.595 | 2.802 | 43.87 | 55.83 | 0.785 | 196.9 / 217.8 | 224.5 / 262.6 |
| a2bb2o_1 | B2 fall A1_N&A2_N&!B1 hidden | 0.444 | 0.535 | 36.18 | 0.230 | 0.746 | 41.35 | 118.00 | 0.785 | 421.9 / 1345.1 | 765.5 / 2391.1 |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | 0.124 | 1.797 | 45.80 | -0.596 | 2.788 | 43.71 | 55.40 | 0.785 | 194.9 / 215.0 | 222.0 / 259.7 |
| mux2i_1 | A0 rise !A1&!S | 0.413 | 2.086 | -62.63 | 1.680 | 3.167 | 95.40 | 448.31 | 0.789 | 211.1 / 557.2 | 165.9 / 412.0 |
| mux2i_1 | A0 rise !A1&S hidden | -1.259 | 1.259 | -72.37 | -0.828 | 1.437 | -76.14 | 303.36 | 0.789 | 90.1 / 991.7 | 286.8 / 2346.1 |
| mux2i_1 | A0 rise A1&!S | 1.593 | 3.319 | -63.13 | 0.698 | 2.073 | 87.49 | 406.53 | 0.789 | 144.4 / 325.9 | 247.8 / 663.5 |
| mux2i_1 | A0 rise A1&S hidden | -0.336 | 1.413 | -62.12 | -0.770 | 0.972 | -66.45 | 2527.01 | 0.789 | 415.9 / 2205.8 | 222.1 / 1385.9 |
| mux2i_1 | A0 fall !A1&!S | -0.414 | 1.551 | 63.49 | -1.967 | 4.217 | 77.13 | 68.51 | 0.789 | 425.0 / 660.1 | 193.6 / 333.2 |
| mux2i_1 | A0 fall !A1&S hidden | 0.695 | 0.900 | 56.12 | 0.358 | 2.041 | 76.53 | 147.67 | 0.789 | 363.3 / 1398.5 | 637.8 / 2361.1 |
| mux2i_1 | A0 fall A1&!S | -1.363 | 2.715 | 62.70 | -0.698 | 2.880 | 75.79 | 67.68 | 0.789 | 207.5 / 374.7 | 277.8 / 514.9 |
| mux2i_1 | A0 fall A1&S hidden | 0.708 | 1.181 | 63.12 | 1.610 | 1.610 | 73.24 | 759.74 | 0.789 | 331.5 / 2064.1 | 117.5 / 821.7 |
| mux2i_1 | A1 rise !A0&!S hidden | -1.152 | 1.152 | -69.91 | -0.873 | 1.721 | -82.68 | 261.55 | 0.789 | 82.9 / 979.8 | 310.8 / 2678.3 |
| mux2i_1 | A1 rise !A0&S | 0.534 | 2.108 | -62.58 | 1.960 | 3.475 | 100.32 | 513.24 | 0.789 | 198.0 / 499.4 | 150.6 / 372.6 |
| mux2i_1 | A1 rise A0&!S hidden | -0.259 | 1.380 | -60.46 | -0.782 | 1.115 | -68.58 | 704.37 | 0.789 | 458.9 / 2403.6 | 246.0 / 1488.6 |
| mux2i_1 | A1 rise A0&S | 1.677 | 3.312 | -63.34 | 0.709 | 2.173 | 95.95 | 636.06 | 0.789 | 142.4 / 317.2 | 240.1 / 646.8 |
| mux2i_1 | A1 fall !A0&!S hidden | 0.605 | 0.818 | 51.59 | 0.352 | 2.395 | 89.55 | 137.22 | 0.789 | 341.9 / 1432.0 | 671.7 / 2641.0 |
| mux2i_1 | A1 fall !A0&S | -0.553 | 1.655 | 61.88 | -2.380 | 4.776 | 81.04 | 66.81 | 0.789 | 420.5 / 622.0 | 199.8 / 320.8 |
| mux2i_1 | A1 fall A0&!S hidden | 0.595 | 1.043 | 62.01 | 1.317 | 1.385 | 82.68 | 572.43 | 0.789 | 413.7 / 2381.7 | 174.8 / 1105.0 |
| mux2i_1 | A1 fall A0&S | -1.444 | 2.770 | 60.88 | -0.709 | 3.017 | 80.79 | 67.45 | 0.789 | 202.3 / 368.7 | 286.6 / 523.2 |
| mux2i_1 | S rise !A0&!A1 hidden | 0.446 | 2.414 | 137.93 | 0.475 | 2.837 | -168.30 | 160.56 | 0.789 | 188.7 / 636.0 | 205.2 / 615.9 |
| mux2i_1 | S rise !A0&A1 | 2.396 | 4.171 | 204.97 | 2.715 | 4.883 | -168.36 | 225.85 | 0.789 | 116.5 / 337.9 | 155.0 / 363.7 |
| mux2i_1 | S rise A0&!A1 | -1.508 | 4.201 | 134.45 | -2.150 | 5.212 | -168.96 | 73.34 | 0.789 | 186.3 / 346.9 | 181.3 / 319.8 |
| mux2i_1 | S rise A0&A1 hidden | 0.171 | 2.263 | 126.29 | 0.228 | 3.161 | -169.32 | 142.60 | 0.789 | 195.7 / 724.0 | 218.5 / 703.2 |
| mux2i_1 | S fall !A0&!A1 hidden | -0.043 | 2.413 | 130.28 | -0.470 | 3.567 | 143.89 | 67.36 | 0.789 | 362.3 / 807.0 | 225.0 / 683.1 |
| mux2i_1 | S fall !A0&A1 | -1.895 | 4.105 | 129.51 | -3.511 | 6.391 | -156.03 | 57.37 | 0.789 | 188.8 / 349.5 | 167.8 / 338.2 |
| mux2i_1 | S fall A0&!A1 | 1.912 | 3.850 | 129.81 | 1.555 | 4.682 | 144.22 | 86.87 | 0.789 | 123.9 / 257.9 | 153.8 / 300.1 |
| mux2i_1 | S fall A0&A1 hidden | -0.179 | 2.467 | 129.48 | -0.814 | 3.934 | 144.14 | 70.32 | 0.789 | 351.4 / 870.3 | 206.2 / 625.3 |
| xnor2_1 | A rise !B | 1.541 | 3.218 | 194.53 | 1.210 | 3.442 | -145.13 | 186.28 | 0.693 | 161.1 / 408.6 | 182.5 / 397.2 |
| xnor2_1 | A rise B | 0.451 | 2.579 | 157.19 | -0.849 | 4.159 | -147.63 | 82.63 | 0.693 | 247.2 / 670.5 | 216.3 / 445.1 |
| xnor2_1 | A fall !B | -1.036 | 3.157 | 109.10 | -1.449 | 4.118 | -160.49 | 68.77 | 0.693 | 219.6 / 436.5 | 232.0 / 481.6 |
| xnor2_1 | A fall B | -0.322 | 3.117 | 106.96 | 0.454 | 3.246 | 127.73 | 54.21 | 0.693 | 158.7 / 374.0 | 292.9 / 460.8 |
| xnor2_1 | B rise !A | 0.938 | 3.267 | 139.32 | 0.417 | 3.292 | -154.55 | 165.84 | 0.693 | 166.3 / 460.2 | 264.1 / 679.3 |
| xnor2_1 | B rise A | -0.285 | 2.610 | -121.13 | -0.824 | 4.185 | -128.07 | 93.06 | 0.693 | 331.3 / 711.9 | 214.9 / 473.6 |
| xnor2_1 | B fall !A | -0.909 | 3.579 | 109.02 | -0.409 | 4.201 | 143.81 | 84.07 | 0.693 | 266.5 / 569.8 | 326.0 / 833.7 |
| xnor2_1 | B fall A | 0.281 | 3.164 | 122.29 | 1.259 | 4.466 | 145.05 | 71.43 | 0.693 | 179.2 / 433.2 | 234.5 / 469.4 |
| fa_1 | A rise !B&!CIN | 0.137 | 3.359 | 221.94 | -0.195 | 4.390 | -179.65 | 106.86 | 1.491 | 370.7 / 839.9 | 221.9 / 494.9 |
| fa_1 | A rise !B&CIN | -0.269 | 4.613 | 210.07 | -0.515 | 6.004 | -179.91 | 68.38 | 1.491 | 380.7 / 565.6 | 278.5 / 413.3 |
| fa_1 | A rise B&!CIN | -0.196 | 3.955 | 196.20 | -0.985 | 6.636 | -180.87 | 68.50 | 1.491 | 365.4 / 530.3 | 275.1 / 401.3 |
| fa_1 | A rise B&CIN | 0.161 | 3.385 | 194.05 | -0.804 | 4.311 | -182.50 | 96.57 | 1.491 | 415.9 / 914.4 | 246.1 / 507.4 |
| fa_1 | A fall !B&!CIN | 0.562 | 4.129 | 191.79 | -0.102 | 5.308 | 158.54 | 68.25 | 1.491 | 623.3 / 745.0 | 516.5 / 702.7 |
| fa_1 | A fall !B&CIN | 0.837 | 4.794 | 190.94 | 0.251 | 5.849 | 160.82 | 47.35 | 1.491 | 519.3 / 552.4 | 342.1 / 379.9 |
| fa_1 | A fall B&!CIN | 0.463 | 4.387 | 189.30 | 0.322 | 6.548 | 160.93 | 48.77 | 1.491 | 464.9 / 490.6 | 326.4 / 364.2 |
| fa_1 | A fall B&CIN | 0.034 | 4.224 | 189.41 | -0.037 | 4.946 | 159.69 | 70.78 | 1.491 | 450.1 / 578.9 | 467.6 / 653.3 |
| fa_1 | B rise !A&!CIN | -0.687 | 3.415 | -162.83 | -0.627 | 4.161 | -169.71 | 92.31 | 1.491 | 452.3 / 904.3 | 238.1 / 501.8 |
| fa_1 | B rise !A&CIN | -0.673 | 5.087 | -163.03 | -1.056 | 5.487 | -170.25 | 63.48 | 1.491 | 420.8 / 556.1 | 325.6 / 431.6 |
| fa_1 | B rise A&!CIN | -0.709 | 4.041 | -162.16 | -1.100 | 6.270 | -155.69 | 70.11 | 1.491 | 367.3 / 497.0 | 287.4 / 395.7 |
| fa_1 | B rise A&CIN | -0.361 | 2.996 | -163.94 | -1.193 | 4.568 | -158.19 | 104.66 | 1.491 | 447.9 / 855.0 | 284.5 / 614.4 |
| fa_1 | B fall !A&!CIN | 0.812 | 4.473 | 162.03 | 0.546 | 4.883 | 150.45 | 76.35 | 1.491 | 614.2 / 819.8 | 529.2 / 725.1 |
| fa_1 | B fall !A&CIN | 0.897 | 4.628 | 161.41 | 0.887 | 5.863 | 150.87 | 49.49 | 1.491 | 507.9 / 552.7 | 351.9 / 401.3 |
| fa_1 | B fall A&!CIN | 0.860 | 3.575 | 170.58 | 0.826 | 6.730 | 150.85 | 50.03 | 1.491 | 396.9 / 426.6 | 320.6 / 348.6 |
| fa_1 | B fall A&CIN | 0.437 | 3.311 | 169.98 | 0.862 | 4.763 | 150.72 | 73.58 | 1.491 | 374.9 / 504.8 | 479.9 / 694.1 |
| fa_1 | CIN rise !A&!B | -0.206 | 2.909 | -120.05 | -0.708 | 3.698 | -128.36 | 83.37 | 1.491 | 432.6 / 669.7 | 242.2 / 480.1 |
| fa_1 | CIN rise !A&B | -0.713 | 4.383 | -121.41 | -0.761 | 4.983 | -114.73 | 60.77 | 1.491 | 337.3 / 450.4 | 290.5 / 385.9 |
| fa_1 | CIN rise A&!B | -0.819 | 4.006 | -121.66 | -0.346 | 5.469 | -114.66 | 65.25 | 1.491 | 314.9 / 412.8 | 274.4 / 376.8 |
| fa_1 | CIN rise A&B | -0.550 | 2.558 | -121.37 | -0.460 | 3.996 | -116.58 | 99.56 | 1.491 | 404.0 / 654.7 | 238.0 / 495.8 |
| fa_1 | CIN fall !A&!B | 0.137 | 3.901 | 117.06 | 0.720 | 4.125 | 126.02 | 72.59 | 1.491 | 526.6 / 635.1 | 485.8 / 604.7 |
| fa_1 | CIN fall !A&B | 0.183 | 3.830 | 116.15 | 0.971 | 5.535 | 124.07 | 47.77 | 1.491 | 370.6 / 396.7 | 293.3 / 313.2 |
| fa_1 | CIN fall A&!B | 0.638 | 3.439 | 116.26 | 0.839 | 5.681 | 123.86 | 46.80 | 1.491 | 360.4 / 385.4 | 289.8 / 309.4 |
| fa_1 | CIN fall A&B | 0.547 | 2.723 | 125.64 | 0.396 | 4.257 | 124.69 | 70.90 | 1.491 | 354.2 / 420.1 | 424.9 / 528.9 |
| nand2_1 | A rise !B hidden | -0.957 | 0.957 | -57.45 | -0.349 | 0.578 | -70.78 | 81.76 | 0.339 | 132.6 / 1095.3 | 207.3 / 1345.5 |
| nand2_1 | A rise B | 0.320 | 1.858 | -57.50 | 0.659 | 1.587 | -71.55 | 239.71 | 0.339 | 231.5 / 653.6 | 179.2 / 442.0 |
| nand2_1 | A fall !B hidden | 0.677 | 0.791 | 48.94 | 0.354 | 1.075 | 66.37 | 91.05 | 0.339 | 118.8 / 1328.0 | 235.0 / 2199.0 |
| nand2_1 | A fall B | -0.320 | 1.288 | 60.17 | -0.658 | 2.068 | 65.23 | 57.41 | 0.339 | 198.6 / 581.3 | 129.9 / 464.1 |
| nand2_1 | B rise !A hidden | -0.295 | 0.673 | 68.26 | -0.353 | 0.513 | -70.45 | 69.74 | 0.339 | 205.9 / 1420.8 | 155.7 / 1288.9 |
| nand2_1 | B rise A | 1.123 | 2.019 | 108.82 | 0.658 | 1.880 | -71.01 | 267.05 | 0.339 | 114.7 / 337.0 | 196.0 / 473.3 |
| nand2_1 | B fall !A hidden | 0.552 | 0.635 | 60.46 | 0.356 | 0.893 | 62.06 | 90.19 | 0.339 | 167.1 / 1579.2 | 203.4 / 1881.2 |
| nand2_1 | B fall A | -0.979 | 2.007 | 58.92 | -0.656 | 1.945 | 61.01 | 54.18 | 0.339 | 140.9 / 409.9 | 131.0 / 398.1 |
| buf_1 | A rise | -0.094 | 1.754 | 60.00 | -0.009 | 2.278 | 78.23 | 74.29 | 0.339 | 247.0 / 543.2 | 208.1 / 418.0 |
| buf_1 | A fall | 0.092 | 1.836 | 59.42 | 0.010 | 1.749 | 61.84 | 52.19 | 0.339 | 185.0 / 339.7 | 200.2 / 299.6 |
