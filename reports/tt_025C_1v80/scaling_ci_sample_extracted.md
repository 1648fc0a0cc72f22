# Scaling rule and charge closure at tt_025C_1v80, extracted netlists

Made by `unripple char --cells tests/cases/ci_cells_extracted.txt --corner tt_025C_1v80 --netlist extracted -j 2 --report build/reports/tt_025C_1v80/char_ci_sample_extracted.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample_extracted.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample_extracted.md` at commit 478f43d54755.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 51 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| all cells | 26 | 25 | 1 | 182 | 728 | 0 | 723 of 728 | 724 of 724 |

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
| all cells | unscaled | 728 | 1411.3 | 13234.2 | 75.2 | -99.7 | 0.3 | -35.5 | 358.3 | 1086.8 |
| all cells | paper's rule | 728 | 120.4 | 4193.3 | 29.6 | 986.8 | 0.3 | -35.5 | 110.2 | 612.3 |
| all cells | project's rule | 724 | 73.3 | 2263.7 | 7.3 | 294.4 | 0.3 | -35.5 | 89.0 | 454.1 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.001696 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1889.426 | -1890.373 | 0.007 | -0.008 | none | -0.947 | -0.1 | -0.948 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 4.483 | -0.255 | 0.004 | -2.055 | B -1.617, C -0.377 | 4.228 | 94.3 | 0.183 |

## Ibulk

Each row is one event at the reference transition and reference load. Charges and peaks are those of the current into the cell's pin, as the macro library holds it, and a peak is the current of largest magnitude with its sign. The bulk share is the sum of the VNB and VPB magnitude charges over the VPWR magnitude charge. C_well is the mean over the cell's states of the AC capacitance between VPB and VNB (the compact report gives each state).

The scaling factor of each event and load is fitted on the widths of its strongest pg pin alone, which is a bulk pin in 0 of these 26 events. The gate's NRMSE sums the squared error over all pg pins, so each pin weighs by its squared amplitude, and a bulk waveform that is small beside the rail currents can scale badly without moving the gate. The last two columns therefore give each bulk pin's own NRMSE against the direct run, worst over the unseen transitions at the reference load, for the project's scaled waveform and for the unscaled reference waveform. They are reported and never gated, and read none where the project's fit failed.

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
