# Scaling rule and charge closure at tt_025C_1v80, extracted netlists

Made by `unripple char --cells lib/cells.txt --corner tt_025C_1v80 --netlist extracted -j 5 --report /tmp/char_extracted_rerun.md --scaling-report reports/tt_025C_1v80/scaling_extracted.md --compact-report reports/tt_025C_1v80/compact_extracted.md` at commit c95cb9438bc2-dirty.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 51 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| a2bb2o_1 | 64 | 40 | 24 | 448 | 1792 | 0 | 1613 of 1792 | 1396 of 1396 |
| mux2i_1 | 24 | 20 | 4 | 168 | 672 | 0 | 672 of 672 | 644 of 644 |
| xnor2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 222 of 224 | 208 of 208 |
| fa_1 | 24 | 7 | 17 | 240 | 960 | 0 | 825 of 960 | 679 of 680 |
| nand2_1 | 8 | 6 | 2 | 56 | 224 | 0 | 221 of 224 | 216 of 216 |
| buf_1 | 2 | 1 | 1 | 14 | 56 | 0 | 52 of 56 | 52 of 52 |
| all cells | 156 | 105 | 51 | 1164 | 4656 | 0 | 4328 of 4656 | 3919 of 3920 |

## Errors at unseen transitions

Peak, width and charge are those of the strongest pg pin, the charge being the integral of its magnitude. Each error is the model less the direct run, in percent of the direct figure. NRMSE is the RMS of the difference over the RMS of the direct waveforms, over all four pg pins together. A median is taken over magnitudes, and the worst is the error of largest magnitude with its sign.

| cell | waveform | points | peak median | peak worst | width median | width worst | charge median | charge worst | NRMSE median | NRMSE worst |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | unscaled | 56 | 188.5 | 2127.2 | 54.7 | -98.6 | 1.6 | -27.6 | 160.1 | 437.5 |
| inv_8 | paper's rule | 56 | 59.8 | -97.0 | 167.9 | 983.9 | 1.6 | -27.6 | 74.5 | 100.7 |
| inv_8 | project's rule | 56 | 27.8 | 123.0 | 7.8 | -36.5 | 1.6 | -27.6 | 70.7 | 133.3 |
| nand3_2 | unscaled | 672 | 1594.3 | 13234.2 | 76.0 | -99.8 | 0.4 | -37.2 | 383.4 | 1091.4 |
| nand3_2 | paper's rule | 672 | 170.0 | 4067.6 | 27.9 | 249.5 | 0.4 | -37.2 | 120.2 | 618.4 |
| nand3_2 | project's rule | 668 | 82.6 | 2260.7 | 8.0 | 268.0 | 0.4 | -37.2 | 92.2 | 460.8 |
| a2bb2o_1 | unscaled | 1792 | 160.8 | 16274.4 | 48.5 | -99.2 | 0.8 | -20.0 | 149.6 | 1182.6 |
| a2bb2o_1 | paper's rule | 1792 | 76.3 | 1350.4 | 52.3 | 613.7 | 0.8 | -20.0 | 104.6 | 405.3 |
| a2bb2o_1 | project's rule | 1396 | 55.0 | 902.8 | 4.4 | -55.9 | 1.6 | -20.0 | 80.4 | 304.9 |
| mux2i_1 | unscaled | 672 | 192.7 | 14726.4 | 53.9 | -98.5 | 1.6 | 351.6 | 168.9 | 999.4 |
| mux2i_1 | paper's rule | 672 | 56.4 | 3516.3 | 59.7 | 316.7 | 1.6 | 351.6 | 85.5 | 584.7 |
| mux2i_1 | project's rule | 644 | 41.7 | 962.1 | 10.5 | 113.5 | 1.7 | 351.6 | 95.1 | 424.5 |
| xnor2_1 | unscaled | 224 | 94.3 | 1273.9 | 27.1 | -94.6 | 0.7 | 14.2 | 118.0 | 348.7 |
| xnor2_1 | paper's rule | 224 | 44.0 | 276.3 | 48.4 | 323.0 | 0.7 | 14.2 | 73.3 | 110.3 |
| xnor2_1 | project's rule | 208 | 54.4 | 444.3 | 4.3 | -42.1 | 0.7 | 14.2 | 78.4 | 137.8 |
| fa_1 | unscaled | 960 | 39.5 | 1521.6 | 4.2 | -88.6 | 0.7 | 9.7 | 91.1 | 285.1 |
| fa_1 | paper's rule | 960 | 39.4 | 714.4 | 36.5 | 408.2 | 0.7 | 9.7 | 78.8 | 186.8 |
| fa_1 | project's rule | 680 | 41.0 | 998.0 | 1.5 | 65.0 | 0.9 | 9.7 | 82.6 | 201.2 |
| nand2_1 | unscaled | 224 | 280.4 | 12703.6 | 54.4 | -98.6 | 0.4 | -15.9 | 189.7 | 1064.9 |
| nand2_1 | paper's rule | 224 | 74.2 | 4021.1 | 31.6 | 346.0 | 0.4 | -15.9 | 86.3 | 669.5 |
| nand2_1 | project's rule | 216 | 68.5 | 2666.3 | 8.4 | 163.3 | 0.5 | -15.9 | 89.4 | 473.0 |
| buf_1 | unscaled | 56 | 6.6 | 851.6 | 8.1 | -93.3 | 0.8 | 8.5 | 95.0 | 230.5 |
| buf_1 | paper's rule | 56 | 54.1 | -90.4 | 55.4 | 602.0 | 0.8 | 8.5 | 65.4 | 103.4 |
| buf_1 | project's rule | 52 | 12.4 | -85.6 | 2.4 | 69.9 | 1.0 | 8.5 | 70.0 | 149.4 |
| all cells | unscaled | 4656 | 121.9 | 16274.4 | 36.9 | -99.8 | 0.8 | 351.6 | 139.6 | 1182.6 |
| all cells | paper's rule | 4656 | 64.5 | 4067.6 | 43.4 | 983.9 | 0.8 | 351.6 | 93.2 | 669.5 |
| all cells | project's rule | 3920 | 53.6 | 2666.3 | 4.9 | 268.0 | 1.1 | 351.6 | 83.5 | 473.0 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.001694 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | at X 60.67 fF: slope -0.2172 is negative; at X 158.4 fF: slope -0.008905 is negative |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | at X 23.24 fF: slope -0.003013 is negative; at X 60.67 fF: slope -0.3447 is negative; at X 158.4 fF: slope -0.01342 is negative |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | at X 23.24 fF: slope -0.01006 is negative; at X 60.67 fF: slope -0.2432 is negative; at X 158.4 fF: slope -0.01142 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | at X 3.408 fF: slope -0.01298 is negative; at X 8.899 fF: slope -0.07934 is negative; at X 23.24 fF: slope -0.07635 is negative; at X 60.67 fF: slope -0.01849 is negative; at X 158.4 fF: slope -0.00568 is negative |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | at X 3.408 fF: slope -0.0171 is negative; at X 8.899 fF: slope -0.07587 is negative; at X 23.24 fF: slope -0.06859 is negative; at X 60.67 fF: slope -0.02274 is negative; at X 158.4 fF: slope -0.01027 is negative |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | at X 3.408 fF: slope -0.01788 is negative; at X 8.899 fF: slope -0.07621 is negative; at X 23.24 fF: slope -0.06908 is negative; at X 60.67 fF: slope -0.01674 is negative; at X 158.4 fF: slope -0.006428 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | at X 23.24 fF: slope -0.02972 is negative; at X 60.67 fF: slope -0.05813 is negative; at X 158.4 fF: slope -0.01169 is negative |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | at X 23.24 fF: slope -0.04311 is negative; at X 60.67 fF: slope -0.08139 is negative; at X 158.4 fF: slope -0.01228 is negative |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | at X 23.24 fF: slope -0.04578 is negative; at X 60.67 fF: slope -0.06584 is negative; at X 158.4 fF: slope -0.01339 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | at X 0.5 fF: slope -0.0156 is negative; at X 1.305 fF: slope -0.04204 is negative; at X 3.408 fF: slope -0.08351 is negative; at X 8.899 fF: slope -0.1136 is negative; at X 23.24 fF: slope -0.0948 is negative; at X 60.67 fF: slope -0.01674 is negative; at X 158.4 fF: slope -0.008185 is negative |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | at X 0.5 fF: slope -0.007691 is negative; at X 1.305 fF: slope -0.03207 is negative; at X 3.408 fF: slope -0.07414 is negative; at X 8.899 fF: slope -0.1066 is negative; at X 23.24 fF: slope -0.09651 is negative; at X 60.67 fF: slope -0.01682 is negative; at X 158.4 fF: slope -0.00719 is negative |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | at X 0.5 fF: slope -0.007123 is negative; at X 1.305 fF: slope -0.03376 is negative; at X 3.408 fF: slope -0.07471 is negative; at X 8.899 fF: slope -0.1071 is negative; at X 23.24 fF: slope -0.09577 is negative; at X 60.67 fF: slope -0.01568 is negative; at X 158.4 fF: slope -0.009038 is negative |
| a2bb2o_1 | B1 rise !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.01979 is negative; at X 23.24 fF: slope -0.005955 is negative |
| a2bb2o_1 | B1 rise A1_N&!A2_N&B2 | at X 3.408 fF: slope -5.113e-05 is negative; at X 8.899 fF: slope -0.02005 is negative; at X 23.24 fF: slope -0.006607 is negative; at X 60.67 fF: slope -0.0004046 is negative |
| a2bb2o_1 | B1 rise A1_N&A2_N&B2 | at X 3.408 fF: slope -0.0003844 is negative; at X 8.899 fF: slope -0.01992 is negative; at X 23.24 fF: slope -0.006488 is negative; at X 60.67 fF: slope -0.001668 is negative |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2555 is negative; at X 23.24 fF: slope -0.02109 is negative; at X 60.67 fF: slope -0.007362 is negative; at X 158.4 fF: slope -0.002729 is negative |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | at X 8.899 fF: slope -0.2559 is negative; at X 23.24 fF: slope -0.0209 is negative; at X 60.67 fF: slope -0.007205 is negative; at X 158.4 fF: slope -0.003906 is negative |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | at X 8.899 fF: slope -0.2864 is negative; at X 23.24 fF: slope -0.02134 is negative; at X 60.67 fF: slope -0.009304 is negative; at X 158.4 fF: slope -0.005957 is negative |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02295 is negative; at X 23.24 fF: slope -0.01073 is negative; at X 60.67 fF: slope -0.005457 is negative; at X 158.4 fF: slope -0.003696 is negative |
| a2bb2o_1 | B2 rise A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.0229 is negative; at X 23.24 fF: slope -0.009543 is negative; at X 60.67 fF: slope -0.005631 is negative; at X 158.4 fF: slope -0.007284 is negative |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | at X 8.899 fF: slope -0.02154 is negative; at X 23.24 fF: slope -0.009853 is negative; at X 60.67 fF: slope -0.008627 is negative; at X 158.4 fF: slope -0.01096 is negative |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | at X 8.899 fF: slope -0.1477 is negative; at X 23.24 fF: slope -0.01319 is negative; at X 60.67 fF: slope -0.007217 is negative; at X 158.4 fF: slope -0.003063 is negative |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | at X 8.899 fF: slope -0.1434 is negative; at X 23.24 fF: slope -0.01302 is negative; at X 60.67 fF: slope -0.004647 is negative; at X 158.4 fF: slope -0.00612 is negative |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | at X 8.899 fF: slope -0.1915 is negative; at X 23.24 fF: slope -0.0173 is negative; at X 60.67 fF: slope -0.006583 is negative; at X 158.4 fF: slope -0.002031 is negative |
| mux2i_1 | A0 fall !A1&!S | at Y 30.23 fF: slope -0.01122 is negative; at Y 68.67 fF: slope -0.001467 is negative |
| mux2i_1 | A0 fall A1&!S | at Y 30.23 fF: slope -0.008685 is negative; at Y 68.67 fF: slope -0.002675 is negative |
| mux2i_1 | A1 fall !A0&S | at Y 30.23 fF: slope -0.01103 is negative; at Y 68.67 fF: slope -0.000848 is negative |
| mux2i_1 | A1 fall A0&S | at Y 30.23 fF: slope -0.01199 is negative |
| xnor2_1 | A fall B | at Y 30.57 fF: slope -0.02712 is negative; at Y 69.59 fF: slope -0.003399 is negative |
| xnor2_1 | B fall A | at Y 30.57 fF: slope -0.005892 is negative; at Y 69.59 fF: slope -0.003008 is negative |
| fa_1 | A rise !B&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.02752 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.115 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.07514 is negative |
| fa_1 | A rise B&!CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.03101 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1156 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.06924 is negative |
| fa_1 | A rise B&CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.2715 is negative |
| fa_1 | A fall !B&CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.08103 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2633 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.2414 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02728 is negative |
| fa_1 | A fall B&!CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.05334 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2233 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.2405 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.009554 is negative |
| fa_1 | B rise !A&CIN | at COUT 23.06 fF, SUM 0.5 fF: slope -0.1512 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.005897 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.07801 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.1107 is negative |
| fa_1 | B rise A&!CIN | at COUT 8.848 fF, SUM 0.5 fF: slope -0.2282 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.04019 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.001396 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.04648 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.03267 is negative |
| fa_1 | B rise A&CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.09371 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.01907 is negative |
| fa_1 | B fall !A&!CIN | at COUT 0.5 fF, SUM 23.06 fF: slope -0.01576 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.002462 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0005794 is negative |
| fa_1 | B fall !A&CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.04991 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.2205 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.2051 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.03853 is negative |
| fa_1 | B fall A&!CIN | at COUT 0.5 fF, SUM 8.848 fF: slope -0.07269 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1308 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1341 is negative |
| fa_1 | CIN rise !A&B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.1704 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.04245 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01413 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.008376 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05856 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.03505 is negative |
| fa_1 | CIN rise A&!B | at COUT 8.848 fF, SUM 0.5 fF: slope -0.2462 is negative; at COUT 23.06 fF, SUM 0.5 fF: slope -0.04397 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.01726 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.05606 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.0256 is negative |
| fa_1 | CIN rise A&B | at COUT 0.5 fF, SUM 8.848 fF: slope -0.2693 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.03709 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.01503 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.00613 is negative |
| fa_1 | CIN fall !A&!B | at COUT 0.5 fF, SUM 8.848 fF and 0.0230506 ns: NRMSE 37.34 percent scaled against 37.31 percent unscaled; at COUT 0.5 fF, SUM 23.06 fF: slope -0.0001389 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.001947 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.005095 is negative |
| fa_1 | CIN fall !A&B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.197 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.02435 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.01403 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.02441 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.1167 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1296 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.13 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02267 is negative |
| fa_1 | CIN fall A&!B | at COUT 23.06 fF, SUM 0.5 fF: slope -0.1651 is negative; at COUT 60.08 fF, SUM 0.5 fF: slope -0.0265 is negative; at COUT 156.6 fF, SUM 0.5 fF: slope -0.01159 is negative; at COUT 0.5 fF, SUM 3.395 fF: slope -0.03319 is negative; at COUT 0.5 fF, SUM 8.848 fF: slope -0.1424 is negative; at COUT 0.5 fF, SUM 23.06 fF: slope -0.1447 is negative; at COUT 0.5 fF, SUM 60.08 fF: slope -0.1201 is negative; at COUT 0.5 fF, SUM 156.6 fF: slope -0.02365 is negative |
| nand2_1 | A rise B | at Y 166.6 fF: slope -0.005863 is negative |
| nand2_1 | A fall B | at Y 63.29 fF: slope -0.002928 is negative |
| buf_1 | A fall | at X 130 fF: slope -0.004979 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1889.426 | -1890.373 | 0.007 | -0.008 | none | -0.947 | -0.1 | -0.948 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 4.811 | -0.277 | 0.003 | -2.225 | B -1.708, C -0.389 | 4.534 | 94.2 | 0.215 |
| a2bb2o_1 | A2_N | A1_N=0 B1=1 B2=1 | X 60.67 fF | 224 | 5.123 | -5.689 | 0.428 | 0.015 | A1_N -0.001, B1 0.056, B2 0.067 | -0.567 | -10.0 | -0.003 |
| mux2i_1 | A0 | A1=1 S=1 | Y 0.5 fF | 84 | 0.314 | -1.855 | 0.875 | 0.373 | A1 0.073, S 0.083 | -1.541 | -83.1 | -0.136 |
| xnor2_1 | B | A=1 | Y 69.59 fF | 28 | 139.543 | -140.098 | 0.486 | -0.002 | A 0.062 | -0.555 | -0.4 | -0.009 |
| fa_1 | A | B=0 CIN=0 | COUT 0.5 fF, SUM 156.6 fF | 120 | 297.827 | -298.982 | -0.118 | 0.561 | B 0.095, CIN 0.052 | -1.155 | -0.4 | -0.565 |
| nand2_1 | A | B=0 | Y 166.6 fF | 28 | 0.569 | -0.001 | 0.001 | -0.328 | B -0.111 | 0.567 | 99.7 | 0.129 |
| buf_1 | A | none | X 130 fF | 7 | 244.305 | -244.389 | 0.001 | -0.002 | none | -0.084 | -0.0 | -0.086 |

## Ibulk

Each row is one event at the reference transition and reference load. Charges and peaks are those of the current into the cell's pin, as the macro library holds it, and a peak is the current of largest magnitude with its sign. The bulk share is the sum of the VNB and VPB magnitude charges over the VPWR magnitude charge. C_well is the mean over the cell's states of the AC capacitance between VPB and VNB (the compact report gives each state).

The scaling factor of each event and load is fitted on the widths of its strongest pg pin alone, which is a bulk pin in 4 of these 156 events. The gate's NRMSE sums the squared error over all pg pins, so each pin weighs by its squared amplitude, and a bulk waveform that is small beside the rail currents can scale badly without moving the gate. The last two columns therefore give each bulk pin's own NRMSE against the direct run, worst over the unseen transitions at the reference load, for the project's scaled waveform and for the unscaled reference waveform. They are reported and never gated, and read none where the project's fit failed.

| cell | event | VNB net (fC) | VNB magnitude (fC) | VNB peak (uA) | VPB net (fC) | VPB magnitude (fC) | VPB peak (uA) | bulk / VPWR (%) | C_well mean (fF) | VNB NRMSE scaled / unscaled (%) | VPB NRMSE scaled / unscaled (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A rise | 1.020 | 6.982 | 543.41 | 1.330 | 6.634 | 715.83 | 136.34 | 0.871 | 150.9 / 718.6 | 166.9 / 609.0 |
| inv_8 | A fall | -1.027 | 6.421 | 402.40 | -1.332 | 11.469 | 512.45 | 61.66 | 0.871 | 157.9 / 666.6 | 135.2 / 641.5 |
| nand3_2 | A rise !B&!C hidden | -2.201 | 2.201 | -133.75 | -0.687 | 1.102 | -138.13 | 78.46 | 0.782 | 96.2 / 968.0 | 181.7 / 1198.4 |
| nand3_2 | A rise !B&C hidden | -2.164 | 2.164 | -130.62 | -0.687 | 1.327 | -140.29 | 94.18 | 0.782 | 119.6 / 985.9 | 238.5 / 1412.8 |
| nand3_2 | A rise B&!C hidden | -3.463 | 3.463 | -181.14 | -0.694 | 1.941 | -139.87 | 84.65 | 0.782 | 83.9 / 740.6 | 303.7 / 1646.8 |
| nand3_2 | A rise B&C | 0.173 | 3.993 | -144.40 | 2.343 | 4.432 | 156.15 | 261.22 | 0.782 | 363.7 / 1023.7 | 157.1 / 371.1 |
| nand3_2 | A fall !B&!C hidden | 1.291 | 1.378 | 92.04 | 0.697 | 2.132 | 138.71 | 89.56 | 0.782 | 90.8 / 1262.7 | 213.5 / 2276.3 |
| nand3_2 | A fall !B&C hidden | 1.276 | 1.400 | 91.76 | 0.696 | 2.299 | 137.19 | 94.34 | 0.782 | 114.4 / 1281.2 | 253.5 / 2330.7 |
| nand3_2 | A fall B&!C hidden | 1.275 | 1.399 | 90.32 | 0.697 | 2.302 | 136.96 | 94.43 | 0.782 | 114.2 / 1282.2 | 253.8 / 2333.4 |
| nand3_2 | A fall B&C | -0.166 | 2.163 | 110.84 | -2.341 | 5.349 | 140.05 | 67.41 | 0.782 | 387.3 / 1021.3 | 109.1 / 407.4 |
| nand3_2 | B rise !A&!C hidden | -1.852 | 1.906 | -120.63 | -0.688 | 0.937 | -138.22 | 82.71 | 0.782 | 75.9 / 1238.0 | 113.0 / 1233.7 |
| nand3_2 | B rise !A&C hidden | -0.483 | 2.045 | -121.22 | -0.690 | 1.241 | -139.81 | 96.99 | 0.782 | 271.4 / 2006.5 | 180.9 / 1408.5 |
| nand3_2 | B rise A&!C hidden | -1.619 | 1.868 | -116.32 | -0.688 | 1.249 | -139.82 | 91.32 | 0.782 | 100.0 / 1321.0 | 152.9 / 1413.0 |
| nand3_2 | B rise A&C | 2.150 | 4.369 | 145.15 | 2.350 | 5.271 | -141.41 | 291.86 | 0.782 | 147.4 / 363.3 | 183.7 / 387.5 |
| nand3_2 | B fall !A&!C hidden | 1.916 | 2.627 | 141.30 | 0.697 | 1.874 | 128.55 | 120.69 | 0.782 | 83.7 / 1327.8 | 186.5 / 2025.4 |
| nand3_2 | B fall !A&C hidden | 1.097 | 1.295 | 117.99 | 0.695 | 2.004 | 127.34 | 97.24 | 0.782 | 201.3 / 1771.2 | 228.4 / 2070.8 |
| nand3_2 | B fall A&!C hidden | 1.509 | 1.636 | 106.33 | 0.697 | 2.005 | 128.73 | 106.46 | 0.782 | 67.8 / 1286.4 | 161.6 / 2071.2 |
| nand3_2 | B fall A&C | -1.843 | 3.920 | 115.52 | -2.341 | 5.081 | 124.00 | 59.64 | 0.782 | 164.5 / 449.6 | 115.8 / 340.5 |
| nand3_2 | C rise !A&!B hidden | -0.565 | 1.190 | 130.70 | -0.695 | 0.909 | -141.52 | 62.87 | 0.782 | 158.4 / 1501.0 | 108.1 / 1217.3 |
| nand3_2 | C rise !A&B hidden | -0.522 | 1.408 | 113.28 | -0.696 | 1.196 | -142.63 | 78.08 | 0.782 | 217.4 / 1543.0 | 174.0 / 1375.4 |
| nand3_2 | C rise A&!B hidden | -0.546 | 1.228 | 130.90 | -0.696 | 1.193 | -142.65 | 72.55 | 0.782 | 211.4 / 1482.0 | 174.5 / 1373.2 |
| nand3_2 | C rise A&B | 3.621 | 5.205 | 219.68 | 2.344 | 5.151 | -143.62 | 309.95 | 0.782 | 134.0 / 303.6 | 181.9 / 341.5 |
| nand3_2 | C fall !A&!B hidden | 1.011 | 1.081 | 114.09 | 0.701 | 1.833 | 125.40 | 87.38 | 0.782 | 138.1 / 1524.3 | 190.0 / 1979.1 |
| nand3_2 | C fall !A&B hidden | 1.085 | 1.176 | 111.73 | 0.701 | 1.949 | 125.41 | 93.57 | 0.782 | 168.4 / 1595.6 | 222.5 / 2015.1 |
| nand3_2 | C fall A&!B hidden | 1.009 | 1.105 | 114.00 | 0.701 | 1.947 | 125.43 | 91.51 | 0.782 | 166.9 / 1543.3 | 222.2 / 2013.3 |
| nand3_2 | C fall A&B | -3.091 | 5.134 | 111.39 | -2.336 | 4.856 | 122.78 | 55.46 | 0.782 | 139.4 / 350.5 | 124.1 / 307.5 |
| a2bb2o_1 | A1_N rise !A2_N&!B1&!B2 | 0.476 | 2.340 | 48.61 | 0.922 | 2.938 | 62.46 | 74.66 | 0.785 | 165.1 / 247.8 | 155.3 / 242.0 |
| a2bb2o_1 | A1_N rise !A2_N&!B1&B2 | 0.043 | 2.789 | 48.31 | 0.929 | 3.107 | 61.43 | 72.70 | 0.785 | 174.6 / 260.5 | 174.9 / 250.6 |
| a2bb2o_1 | A1_N rise !A2_N&B1&!B2 | 0.480 | 2.389 | 48.22 | 0.927 | 3.101 | 62.46 | 77.67 | 0.785 | 176.4 / 261.1 | 172.4 / 250.7 |
| a2bb2o_1 | A1_N rise !A2_N&B1&B2 hidden | 0.561 | 1.156 | 48.29 | 1.510 | 1.908 | 61.61 | 412.85 | 0.785 | 128.2 / 363.5 | 97.1 / 285.8 |
| a2bb2o_1 | A1_N rise A2_N&!B1&!B2 hidden | -0.228 | 0.377 | -43.42 | -0.356 | 0.513 | -41.79 | 138.97 | 0.785 | 207.3 / 1703.4 | 242.3 / 2001.2 |
| a2bb2o_1 | A1_N rise A2_N&!B1&B2 hidden | -0.228 | 0.378 | -43.43 | -0.355 | 0.526 | -41.81 | 141.50 | 0.785 | 247.3 / 1704.5 | 292.7 / 2026.2 |
| a2bb2o_1 | A1_N rise A2_N&B1&!B2 hidden | -0.228 | 0.378 | -43.42 | -0.355 | 0.527 | -41.80 | 141.48 | 0.785 | 247.6 / 1704.1 | 293.1 / 2026.5 |
| a2bb2o_1 | A1_N rise A2_N&B1&B2 hidden | -0.228 | 0.424 | -43.29 | -0.358 | 0.434 | -41.91 | 161.58 | 0.785 | 192.3 / 1844.4 | 190.0 / 1837.7 |
| a2bb2o_1 | A1_N fall !A2_N&!B1&!B2 | -0.478 | 1.788 | 45.70 | -0.997 | 3.030 | -46.40 | 39.43 | 0.785 | 195.7 / 221.9 | 184.0 / 187.1 |
| a2bb2o_1 | A1_N fall !A2_N&!B1&B2 | 0.022 | 1.769 | 45.71 | -0.996 | 2.970 | -45.88 | 38.72 | 0.785 | 221.9 / 244.7 | 189.1 / 191.4 |
| a2bb2o_1 | A1_N fall !A2_N&B1&!B2 | -0.482 | 1.797 | 45.70 | -0.997 | 3.080 | -45.81 | 39.84 | 0.785 | 198.7 / 222.3 | 184.4 / 187.0 |
| a2bb2o_1 | A1_N fall !A2_N&B1&B2 hidden | -0.545 | 1.318 | 45.61 | -1.153 | 1.936 | -49.52 | 53.49 | 0.785 | 301.4 / 413.5 | 233.4 / 319.6 |
| a2bb2o_1 | A1_N fall A2_N&!B1&!B2 hidden | 0.227 | 0.326 | 45.76 | 0.175 | 0.718 | 39.51 | 118.27 | 0.785 | 197.5 / 1424.5 | 333.8 / 2296.2 |
| a2bb2o_1 | A1_N fall A2_N&!B1&B2 hidden | 0.227 | 0.327 | 45.77 | 0.176 | 0.723 | 39.50 | 119.17 | 0.785 | 237.0 / 1426.7 | 401.5 / 2288.6 |
| a2bb2o_1 | A1_N fall A2_N&B1&!B2 hidden | 0.227 | 0.327 | 45.76 | 0.176 | 0.723 | 39.52 | 119.16 | 0.785 | 237.3 / 1426.3 | 402.2 / 2288.4 |
| a2bb2o_1 | A1_N fall A2_N&B1&B2 hidden | 0.227 | 0.359 | 45.52 | 0.174 | 0.622 | 37.41 | 140.83 | 0.785 | 162.0 / 1510.1 | 241.2 / 2143.9 |
| a2bb2o_1 | A2_N rise !A1_N&!B1&!B2 | 0.490 | 2.439 | 53.20 | 0.543 | 2.830 | 59.74 | 76.64 | 0.785 | 175.9 / 265.6 | 170.7 / 254.1 |
| a2bb2o_1 | A2_N rise !A1_N&!B1&B2 | 0.056 | 2.900 | 53.90 | 0.545 | 2.990 | 59.22 | 74.18 | 0.785 | 190.0 / 269.8 | 188.3 / 253.4 |
| a2bb2o_1 | A2_N rise !A1_N&B1&!B2 | 0.494 | 2.487 | 53.17 | 0.545 | 2.987 | 59.90 | 79.65 | 0.785 | 192.0 / 273.3 | 185.6 / 256.2 |
| a2bb2o_1 | A2_N rise !A1_N&B1&B2 hidden | 0.575 | 1.220 | 53.39 | 1.126 | 1.686 | 59.20 | 552.31 | 0.785 | 142.4 / 402.9 | 109.3 / 319.9 |
| a2bb2o_1 | A2_N rise A1_N&!B1&!B2 hidden | -0.213 | 0.379 | -43.58 | -0.352 | 0.424 | -28.13 | 1934.45 | 0.785 | 111.0 / 1874.2 | 62.2 / 1361.8 |
| a2bb2o_1 | A2_N rise A1_N&!B1&B2 hidden | -0.214 | 0.380 | -43.58 | -0.353 | 0.430 | -28.14 | 2421.02 | 0.785 | 110.7 / 1875.6 | 62.9 / 1374.9 |
| a2bb2o_1 | A2_N rise A1_N&B1&!B2 hidden | -0.214 | 0.380 | -43.58 | -0.353 | 0.430 | -28.14 | 2423.92 | 0.785 | 110.6 / 1875.4 | 62.9 / 1375.2 |
| a2bb2o_1 | A2_N rise A1_N&B1&B2 hidden | -0.213 | 0.386 | -44.14 | -0.350 | 0.416 | -27.08 | 2399.99 | 0.785 | 113.8 / 1935.7 | 56.8 / 1341.5 |
| a2bb2o_1 | A2_N fall !A1_N&!B1&!B2 | -0.493 | 1.849 | 45.68 | -0.541 | 2.791 | 38.93 | 41.21 | 0.785 | none / 241.7 | none / 191.4 |
| a2bb2o_1 | A2_N fall !A1_N&!B1&B2 | 0.008 | 1.831 | 45.69 | -0.541 | 2.742 | 38.95 | 40.50 | 0.785 | none / 275.7 | none / 194.6 |
| a2bb2o_1 | A2_N fall !A1_N&B1&!B2 | -0.496 | 1.858 | 45.65 | -0.541 | 2.853 | 38.97 | 41.71 | 0.785 | none / 242.0 | none / 192.3 |
| a2bb2o_1 | A2_N fall !A1_N&B1&B2 hidden | -0.560 | 1.374 | 46.42 | -0.698 | 1.756 | 36.91 | 59.38 | 0.785 | 358.3 / 475.2 | 323.9 / 432.3 |
| a2bb2o_1 | A2_N fall A1_N&!B1&!B2 hidden | 0.212 | 0.337 | 45.60 | 0.545 | 0.572 | 38.52 | 1880.21 | 0.785 | 205.6 / 1506.1 | 125.5 / 1079.0 |
| a2bb2o_1 | A2_N fall A1_N&!B1&B2 hidden | 0.212 | 0.337 | 45.59 | 0.546 | 0.572 | 38.52 | 2066.75 | 0.785 | 208.2 / 1509.4 | 127.8 / 1083.2 |
| a2bb2o_1 | A2_N fall A1_N&B1&!B2 hidden | 0.212 | 0.337 | 45.60 | 0.546 | 0.572 | 38.54 | 2065.64 | 0.785 | 208.0 / 1508.7 | 127.7 / 1083.5 |
| a2bb2o_1 | A2_N fall A1_N&B1&B2 hidden | 0.212 | 0.345 | 46.15 | 0.545 | 0.560 | 36.55 | 2468.41 | 0.785 | 203.2 / 1529.3 | 116.1 / 1054.2 |
| a2bb2o_1 | B1 rise !A1_N&!A2_N&!B2 hidden | -0.398 | 0.543 | -50.06 | -0.256 | 0.441 | -41.51 | 128.94 | 0.785 | 95.0 / 1417.0 | 90.8 / 1560.1 |
| a2bb2o_1 | B1 rise !A1_N&!A2_N&B2 hidden | -0.405 | 0.562 | -50.03 | -0.475 | 0.512 | -41.64 | 202.44 | 0.785 | 113.3 / 1536.7 | 120.9 / 1687.3 |
| a2bb2o_1 | B1 rise !A1_N&A2_N&!B2 hidden | -0.394 | 0.562 | -50.12 | -0.258 | 0.427 | -41.35 | 130.14 | 0.785 | 252.1 / 1441.1 | 238.1 / 1518.5 |
| a2bb2o_1 | B1 rise !A1_N&A2_N&B2 | 0.186 | 1.573 | 73.87 | 0.329 | 2.594 | -41.46 | 70.10 | 0.785 | 204.9 / 394.0 | 142.1 / 262.9 |
| a2bb2o_1 | B1 rise A1_N&!A2_N&!B2 hidden | -0.394 | 0.562 | -50.12 | -0.258 | 0.427 | -41.35 | 130.15 | 0.785 | 252.2 / 1441.0 | 238.3 / 1518.9 |
| a2bb2o_1 | B1 rise A1_N&!A2_N&B2 | 0.186 | 1.573 | 73.78 | 0.333 | 2.597 | -41.46 | 70.21 | 0.785 | 204.9 / 393.9 | 142.0 / 263.1 |
| a2bb2o_1 | B1 rise A1_N&A2_N&!B2 hidden | -0.394 | 0.559 | -50.13 | -0.258 | 0.425 | -41.35 | 129.45 | 0.785 | 248.7 / 1433.8 | 235.3 / 1515.2 |
| a2bb2o_1 | B1 rise A1_N&A2_N&B2 | 0.186 | 1.558 | 73.70 | 0.334 | 2.579 | -41.43 | 69.67 | 0.785 | 203.6 / 390.5 | 141.8 / 261.2 |
| a2bb2o_1 | B1 fall !A1_N&!A2_N&!B2 hidden | 0.537 | 0.548 | 51.77 | 0.258 | 0.598 | 35.82 | 150.56 | 0.785 | 143.2 / 1419.5 | 220.2 / 1997.8 |
| a2bb2o_1 | B1 fall !A1_N&!A2_N&B2 hidden | 0.397 | 0.523 | 51.13 | 0.257 | 0.721 | 35.86 | 162.81 | 0.785 | 132.8 / 1396.4 | 199.9 / 1848.6 |
| a2bb2o_1 | B1 fall !A1_N&A2_N&!B2 hidden | 0.537 | 0.564 | 51.81 | 0.259 | 0.593 | 35.74 | 151.96 | 0.785 | 219.8 / 1439.7 | 306.2 / 1949.9 |
| a2bb2o_1 | B1 fall !A1_N&A2_N&B2 | -0.135 | 2.210 | 51.03 | -0.524 | 2.659 | 35.53 | 54.18 | 0.785 | 216.0 / 244.1 | 217.1 / 246.0 |
| a2bb2o_1 | B1 fall A1_N&!A2_N&!B2 hidden | 0.537 | 0.564 | 51.81 | 0.259 | 0.593 | 35.74 | 151.97 | 0.785 | 219.7 / 1439.7 | 306.2 / 1949.9 |
| a2bb2o_1 | B1 fall A1_N&!A2_N&B2 | -0.135 | 2.209 | 51.03 | -0.529 | 2.662 | 35.53 | 54.17 | 0.785 | 216.1 / 244.1 | 217.0 / 245.8 |
| a2bb2o_1 | B1 fall A1_N&A2_N&!B2 hidden | 0.537 | 0.560 | 51.81 | 0.259 | 0.590 | 35.74 | 151.12 | 0.785 | 214.3 / 1434.9 | 299.0 / 1941.7 |
| a2bb2o_1 | B1 fall A1_N&A2_N&B2 | -0.135 | 2.207 | 51.02 | -0.529 | 2.660 | 35.53 | 54.13 | 0.785 | 215.7 / 244.0 | 216.1 / 244.9 |
| a2bb2o_1 | B2 rise !A1_N&!A2_N&!B1 hidden | -0.220 | 0.742 | -45.28 | -0.229 | 0.620 | -44.60 | 141.86 | 0.785 | 317.0 / 2007.4 | 319.6 / 2156.0 |
| a2bb2o_1 | B2 rise !A1_N&!A2_N&B1 hidden | -0.227 | 0.541 | -45.21 | -0.460 | 0.621 | -44.83 | 163.76 | 0.785 | 225.1 / 2215.9 | 186.6 / 1940.1 |
| a2bb2o_1 | B2 rise !A1_N&A2_N&!B1 hidden | -0.653 | 0.653 | -43.68 | -0.226 | 0.562 | -44.01 | 153.17 | 0.785 | 145.2 / 1128.5 | 314.0 / 1990.3 |
| a2bb2o_1 | B2 rise !A1_N&A2_N&B1 | -0.136 | 1.443 | -43.45 | 0.373 | 2.532 | -44.02 | 66.97 | 0.785 | 191.5 / 314.6 | 149.0 / 279.4 |
| a2bb2o_1 | B2 rise A1_N&!A2_N&!B1 hidden | -0.653 | 0.653 | -43.69 | -0.226 | 0.562 | -44.02 | 153.23 | 0.785 | 145.2 / 1128.3 | 314.1 / 1991.5 |
| a2bb2o_1 | B2 rise A1_N&!A2_N&B1 | -0.136 | 1.443 | -43.46 | 0.378 | 2.535 | -44.10 | 67.09 | 0.785 | 191.4 / 314.5 | 149.0 / 279.5 |
| a2bb2o_1 | B2 rise A1_N&A2_N&!B1 hidden | -0.653 | 0.653 | -43.68 | -0.226 | 0.548 | -43.98 | 151.57 | 0.785 | 142.2 / 1110.5 | 307.7 / 1946.4 |
| a2bb2o_1 | B2 rise A1_N&A2_N&B1 | -0.136 | 1.414 | -43.40 | 0.379 | 2.508 | -44.04 | 66.16 | 0.785 | 188.2 / 308.6 | 148.4 / 275.9 |
| a2bb2o_1 | B2 fall !A1_N&!A2_N&!B1 hidden | 0.384 | 0.548 | 46.57 | 0.230 | 0.759 | 45.98 | 136.51 | 0.785 | 430.3 / 1806.3 | 629.9 / 2660.5 |
| a2bb2o_1 | B2 fall !A1_N&!A2_N&B1 hidden | 0.218 | 0.387 | 45.90 | 0.230 | 0.844 | 45.90 | 128.38 | 0.785 | 173.3 / 1661.0 | 215.0 / 2100.9 |
| a2bb2o_1 | B2 fall !A1_N&A2_N&!B1 hidden | 0.446 | 0.560 | 36.46 | 0.230 | 0.763 | 41.41 | 121.81 | 0.785 | 432.4 / 1378.0 | 780.9 / 2440.7 |
| a2bb2o_1 | B2 fall !A1_N&A2_N&B1 | 0.126 | 1.816 | 45.98 | -0.552 | 2.764 | 43.90 | 55.78 | 0.785 | 197.1 / 219.0 | 225.0 / 261.0 |
| a2bb2o_1 | B2 fall A1_N&!A2_N&!B1 hidden | 0.446 | 0.560 | 36.46 | 0.230 | 0.763 | 41.41 | 121.84 | 0.785 | 431.8 / 1377.7 | 780.1 / 2441.1 |
| a2bb2o_1 | B2 fall A1_N&!A2_N&B1 | 0.126 | 1.816 | 46.00 | -0.557 | 2.767 | 43.90 | 55.78 | 0.785 | 197.1 / 218.9 | 225.0 / 261.1 |
| a2bb2o_1 | B2 fall A1_N&A2_N&!B1 hidden | 0.446 | 0.537 | 36.34 | 0.230 | 0.746 | 41.36 | 118.14 | 0.785 | 421.8 / 1344.8 | 765.6 / 2391.3 |
| a2bb2o_1 | B2 fall A1_N&A2_N&B1 | 0.126 | 1.795 | 45.80 | -0.557 | 2.753 | 43.73 | 55.34 | 0.785 | 195.0 / 216.1 | 222.2 / 257.9 |
| mux2i_1 | A0 rise !A1&!S | 0.413 | 2.087 | -62.65 | 1.679 | 3.168 | 95.40 | 448.48 | 0.789 | 211.1 / 557.1 | 165.9 / 412.1 |
| mux2i_1 | A0 rise !A1&S hidden | -1.301 | 1.301 | -74.16 | -0.828 | 1.424 | -75.85 | 305.38 | 0.789 | 87.7 / 988.0 | 289.8 / 2318.2 |
| mux2i_1 | A0 rise A1&!S | 1.540 | 3.266 | -63.14 | 0.697 | 2.073 | 87.52 | 407.48 | 0.789 | 146.7 / 331.1 | 245.6 / 663.2 |
| mux2i_1 | A0 rise A1&S hidden | -0.336 | 1.413 | -62.25 | -0.771 | 0.974 | -66.50 | 2533.99 | 0.789 | 415.8 / 2206.0 | 222.0 / 1385.8 |
| mux2i_1 | A0 fall !A1&!S | -0.414 | 1.551 | 63.49 | -1.913 | 4.164 | 77.13 | 68.39 | 0.789 | 422.5 / 658.9 | 196.4 / 338.7 |
| mux2i_1 | A0 fall !A1&S hidden | 0.697 | 0.902 | 56.24 | 0.357 | 2.041 | 76.54 | 147.75 | 0.789 | 363.2 / 1398.2 | 637.9 / 2361.1 |
| mux2i_1 | A0 fall A1&!S | -1.363 | 2.715 | 62.70 | -0.698 | 2.880 | 75.79 | 67.68 | 0.789 | 207.5 / 374.7 | 277.8 / 514.9 |
| mux2i_1 | A0 fall A1&S hidden | 0.709 | 1.185 | 63.14 | 1.647 | 1.647 | 73.31 | 747.84 | 0.789 | 329.8 / 2058.5 | 113.4 / 815.5 |
| mux2i_1 | A1 rise !A0&!S hidden | -1.194 | 1.194 | -71.66 | -0.873 | 1.699 | -82.69 | 270.82 | 0.789 | 80.0 / 977.6 | 312.8 / 2647.5 |
| mux2i_1 | A1 rise !A0&S | 0.533 | 2.110 | -62.60 | 1.960 | 3.474 | 100.45 | 513.05 | 0.789 | 198.4 / 499.9 | 150.7 / 372.9 |
| mux2i_1 | A1 rise A0&!S hidden | -0.259 | 1.380 | -60.51 | -0.783 | 1.116 | -68.62 | 704.96 | 0.789 | 458.8 / 2403.7 | 245.8 / 1488.2 |
| mux2i_1 | A1 rise A0&S | 1.623 | 3.259 | -63.36 | 0.708 | 2.173 | 95.92 | 631.11 | 0.789 | 144.2 / 322.4 | 237.6 / 646.1 |
| mux2i_1 | A1 fall !A0&!S hidden | 0.607 | 0.820 | 51.70 | 0.352 | 2.395 | 89.53 | 137.29 | 0.789 | 341.8 / 1431.5 | 671.7 / 2640.8 |
| mux2i_1 | A1 fall !A0&S | -0.550 | 1.651 | 61.88 | -2.302 | 4.699 | 81.10 | 66.88 | 0.789 | 417.7 / 621.4 | 202.2 / 327.1 |
| mux2i_1 | A1 fall A0&!S hidden | 0.595 | 1.041 | 62.03 | 1.353 | 1.403 | 82.79 | 570.38 | 0.789 | 411.6 / 2377.1 | 169.2 / 1092.0 |
| mux2i_1 | A1 fall A0&S | -1.444 | 2.770 | 60.88 | -0.709 | 3.019 | 80.82 | 67.46 | 0.789 | 202.8 / 368.7 | 287.0 / 523.4 |
| mux2i_1 | S rise !A0&!A1 hidden | 0.404 | 2.411 | 134.53 | 0.475 | 2.842 | -168.34 | 160.58 | 0.789 | 189.5 / 641.0 | 205.1 / 615.9 |
| mux2i_1 | S rise !A0&A1 | 2.342 | 4.124 | 202.15 | 2.715 | 4.893 | -168.63 | 224.90 | 0.789 | 115.5 / 334.3 | 155.9 / 367.4 |
| mux2i_1 | S rise A0&!A1 | -1.508 | 4.192 | 134.29 | -2.095 | 5.168 | -168.96 | 73.34 | 0.789 | 187.2 / 349.3 | 182.4 / 322.1 |
| mux2i_1 | S rise A0&A1 hidden | 0.172 | 2.264 | 126.35 | 0.266 | 3.159 | -169.28 | 144.29 | 0.789 | 195.5 / 723.6 | 216.7 / 695.2 |
| mux2i_1 | S fall !A0&!A1 hidden | -0.087 | 2.458 | 130.32 | -0.470 | 3.567 | 143.89 | 67.94 | 0.789 | 362.5 / 815.4 | 224.7 / 683.3 |
| mux2i_1 | S fall !A0&A1 | -1.892 | 4.103 | 129.46 | -3.433 | 6.322 | -155.39 | 57.33 | 0.789 | 188.7 / 351.6 | 167.9 / 336.8 |
| mux2i_1 | S fall A0&!A1 | 1.854 | 3.800 | 129.82 | 1.554 | 4.652 | 144.32 | 86.21 | 0.789 | 124.1 / 259.7 | 153.9 / 302.0 |
| mux2i_1 | S fall A0&A1 hidden | -0.178 | 2.468 | 129.46 | -0.778 | 3.912 | 144.17 | 70.49 | 0.789 | 351.4 / 870.4 | 207.0 / 625.5 |
| xnor2_1 | A rise !B | 1.462 | 3.154 | 191.22 | 1.210 | 3.440 | -145.22 | 185.72 | 0.693 | 158.4 / 406.1 | 183.5 / 401.8 |
| xnor2_1 | A rise B | 0.424 | 2.558 | 155.47 | -0.849 | 4.150 | -147.48 | 82.29 | 0.693 | 247.8 / 671.2 | 216.1 / 445.2 |
| xnor2_1 | A fall !B | -1.036 | 3.156 | 109.13 | -1.407 | 4.088 | -158.85 | 68.84 | 0.693 | 220.7 / 437.7 | 232.2 / 480.3 |
| xnor2_1 | A fall B | -0.322 | 3.117 | 106.96 | 0.454 | 3.246 | 127.73 | 54.21 | 0.693 | 158.7 / 374.0 | 292.9 / 460.8 |
| xnor2_1 | B rise !A | 0.860 | 3.228 | 136.96 | 0.417 | 3.271 | -153.94 | 165.26 | 0.693 | 168.8 / 464.8 | 265.4 / 686.7 |
| xnor2_1 | B rise A | -0.285 | 2.610 | -121.15 | -0.826 | 4.186 | -128.60 | 93.08 | 0.693 | 331.3 / 712.4 | 215.0 / 474.0 |
| xnor2_1 | B fall !A | -0.907 | 3.581 | 109.24 | -0.409 | 4.201 | 143.88 | 84.09 | 0.693 | 266.9 / 570.5 | 326.1 / 833.8 |
| xnor2_1 | B fall A | 0.281 | 3.164 | 122.29 | 1.259 | 4.466 | 145.05 | 71.43 | 0.693 | 179.2 / 433.2 | 234.4 / 469.2 |
| fa_1 | A rise !B&!CIN | 0.024 | 3.292 | 216.15 | -0.196 | 4.384 | -179.59 | 106.16 | 1.491 | 383.0 / 874.8 | 223.3 / 499.2 |
| fa_1 | A rise !B&CIN | -0.340 | 4.570 | 207.05 | -0.515 | 6.007 | -179.68 | 68.16 | 1.491 | 381.5 / 567.4 | 281.1 / 415.0 |
| fa_1 | A rise B&!CIN | -0.226 | 3.942 | 192.41 | -0.966 | 6.618 | -180.75 | 68.42 | 1.491 | 365.2 / 529.9 | 276.2 / 403.4 |
| fa_1 | A rise B&CIN | 0.100 | 3.350 | 193.72 | -0.803 | 4.311 | -182.49 | 96.13 | 1.491 | 423.8 / 929.8 | 246.8 / 512.1 |
| fa_1 | A fall !B&!CIN | 0.562 | 4.129 | 191.72 | -0.052 | 5.262 | 158.49 | 68.25 | 1.491 | 628.1 / 751.1 | 521.4 / 706.5 |
| fa_1 | A fall !B&CIN | 0.813 | 4.782 | 190.94 | 0.273 | 5.834 | 160.78 | 47.29 | 1.491 | 524.1 / 556.6 | 342.1 / 378.7 |
| fa_1 | A fall B&!CIN | 0.463 | 4.387 | 189.28 | 0.371 | 6.510 | 160.92 | 48.75 | 1.491 | 467.4 / 491.9 | 327.8 / 363.9 |
| fa_1 | A fall B&CIN | 0.033 | 4.224 | 189.19 | 0.033 | 4.896 | 159.90 | 70.94 | 1.491 | 449.5 / 581.7 | 471.7 / 656.9 |
| fa_1 | B rise !A&!CIN | -0.800 | 3.395 | -161.47 | -0.627 | 4.150 | -168.00 | 91.98 | 1.491 | 465.9 / 937.4 | 239.5 / 504.4 |
| fa_1 | B rise !A&CIN | -0.745 | 5.054 | -161.40 | -1.056 | 5.478 | -168.41 | 63.29 | 1.491 | 423.6 / 559.6 | 328.7 / 432.3 |
| fa_1 | B rise A&!CIN | -0.709 | 4.040 | -162.16 | -1.077 | 6.253 | -156.19 | 70.15 | 1.491 | 367.1 / 496.6 | 288.3 / 397.3 |
| fa_1 | B rise A&CIN | -0.385 | 2.980 | -163.86 | -1.193 | 4.572 | -158.50 | 104.48 | 1.491 | 446.8 / 854.2 | 286.1 / 616.7 |
| fa_1 | B fall !A&!CIN | 0.814 | 4.475 | 162.21 | 0.565 | 4.865 | 150.46 | 76.37 | 1.491 | 616.7 / 821.4 | 529.2 / 725.0 |
| fa_1 | B fall !A&CIN | 0.872 | 4.646 | 161.65 | 0.887 | 5.859 | 151.02 | 49.45 | 1.491 | 507.8 / 552.2 | 352.1 / 400.7 |
| fa_1 | B fall A&!CIN | 0.860 | 3.573 | 170.61 | 0.875 | 6.694 | 150.89 | 50.03 | 1.491 | 396.8 / 427.4 | 322.3 / 349.1 |
| fa_1 | B fall A&CIN | 0.437 | 3.309 | 170.18 | 0.933 | 4.721 | 150.88 | 73.74 | 1.491 | 376.7 / 506.8 | 482.2 / 698.0 |
| fa_1 | CIN rise !A&!B | -0.312 | 2.880 | -118.62 | -0.708 | 3.674 | -126.69 | 82.67 | 1.491 | 449.0 / 701.5 | 242.9 / 481.0 |
| fa_1 | CIN rise !A&B | -0.741 | 4.365 | -121.41 | -0.762 | 4.990 | -114.89 | 60.70 | 1.491 | 338.1 / 449.6 | 290.7 / 385.7 |
| fa_1 | CIN rise A&!B | -0.819 | 4.006 | -121.67 | -0.344 | 5.467 | -115.03 | 65.24 | 1.491 | 315.2 / 412.9 | 274.3 / 376.6 |
| fa_1 | CIN rise A&B | -0.550 | 2.558 | -121.38 | -0.461 | 3.998 | -116.86 | 99.58 | 1.491 | 404.2 / 654.9 | 238.1 / 496.2 |
| fa_1 | CIN fall !A&!B | 0.139 | 3.903 | 117.24 | 0.720 | 4.125 | 126.07 | 72.60 | 1.491 | 527.7 / 635.5 | 486.4 / 604.6 |
| fa_1 | CIN fall !A&B | 0.187 | 3.820 | 116.33 | 0.971 | 5.535 | 124.12 | 47.72 | 1.491 | 369.8 / 395.4 | 293.5 / 313.4 |
| fa_1 | CIN fall A&!B | 0.640 | 3.438 | 116.44 | 0.860 | 5.693 | 123.78 | 46.92 | 1.491 | 360.9 / 386.3 | 289.3 / 309.2 |
| fa_1 | CIN fall A&B | 0.547 | 2.719 | 125.58 | 0.463 | 4.216 | 124.92 | 71.01 | 1.491 | 355.3 / 421.4 | 428.7 / 532.5 |
| nand2_1 | A rise !B hidden | -0.985 | 0.985 | -57.52 | -0.349 | 0.567 | -70.43 | 83.87 | 0.339 | 128.6 / 1088.7 | 204.8 / 1323.0 |
| nand2_1 | A rise B | 0.320 | 1.858 | -57.50 | 0.659 | 1.587 | -71.55 | 239.71 | 0.339 | 231.5 / 653.6 | 179.2 / 442.0 |
| nand2_1 | A fall !B hidden | 0.679 | 0.793 | 49.06 | 0.354 | 1.075 | 66.44 | 91.13 | 0.339 | 118.7 / 1327.7 | 235.0 / 2199.4 |
| nand2_1 | A fall B | -0.320 | 1.288 | 60.17 | -0.658 | 2.068 | 65.23 | 57.41 | 0.339 | 198.6 / 581.3 | 129.9 / 464.1 |
| nand2_1 | B rise !A hidden | -0.323 | 0.658 | 66.30 | -0.353 | 0.513 | -70.46 | 68.84 | 0.339 | 209.8 / 1533.0 | 155.7 / 1289.0 |
| nand2_1 | B rise A | 1.093 | 1.994 | 105.50 | 0.658 | 1.874 | -71.00 | 265.23 | 0.339 | 113.1 / 334.2 | 196.1 / 475.0 |
| nand2_1 | B fall !A hidden | 0.552 | 0.635 | 60.46 | 0.356 | 0.893 | 62.06 | 90.19 | 0.339 | 167.1 / 1579.2 | 203.4 / 1881.2 |
| nand2_1 | B fall A | -0.979 | 2.007 | 58.92 | -0.656 | 1.945 | 61.01 | 54.18 | 0.339 | 140.9 / 409.9 | 131.0 / 398.1 |
| buf_1 | A rise | -0.094 | 1.754 | 60.00 | -0.009 | 2.278 | 78.23 | 74.29 | 0.339 | 247.0 / 543.2 | 208.1 / 418.0 |
| buf_1 | A fall | 0.092 | 1.836 | 59.42 | 0.010 | 1.749 | 61.84 | 52.19 | 0.339 | 185.0 / 339.7 | 200.2 / 299.6 |
