# Scaling rule and charge closure at tt_025C_1v80, plain netlists

Made by `unripple char --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --netlist plain -j 2 --report build/reports/tt_025C_1v80/char_ci_sample.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample.md` at commit 478f43d54755.

Each event's reference waveform, at the smallest input transition, is scaled in time and amplitude by a factor beta fitted at each load on the widths of its strongest pg pin at 0.01, 0.0531329 and 0.122474 ns. The project's rule fits width_ref and a slope by least squares, and the paper's rule holds the slope at 1 (High-Level Simulation of Substrate Noise Generation from Large Digital Circuits with Multiple Supplies, section 4). Both are compared with the direct runs at 0.0230506, 0.282311, 0.650743 and 1.5 ns, which the fit never used, and so is the unscaled reference waveform. An event is kept when the project's fit holds at every load and its scaled waveform has a lower normalised RMS error than the unscaled one at every unseen point. The paper's rule is reported and never gated.

## Events

| cell | events | kept | left out | event loads | unseen points | paper's fit errors | paper closer than unscaled | project closer than unscaled |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | 2 | 2 | 0 | 14 | 56 | 0 | 53 of 56 | 56 of 56 |
| nand3_2 | 24 | 23 | 1 | 168 | 672 | 0 | 672 of 672 | 668 of 668 |
| xnor2_1 | 8 | 5 | 3 | 56 | 224 | 0 | 218 of 224 | 208 of 208 |
| all cells | 34 | 30 | 4 | 238 | 952 | 0 | 943 of 952 | 932 of 932 |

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
| xnor2_1 | unscaled | 224 | 80.5 | 1488.1 | 28.3 | -96.5 | 0.9 | 21.7 | 113.1 | 387.2 |
| xnor2_1 | paper's rule | 224 | 47.9 | 282.9 | 47.0 | 450.0 | 0.9 | 21.7 | 73.0 | 107.4 |
| xnor2_1 | project's rule | 208 | 56.5 | 462.2 | 6.0 | -42.9 | 1.0 | 21.7 | 77.8 | 141.7 |
| all cells | unscaled | 952 | 451.8 | 13804.3 | 62.6 | -99.2 | 0.7 | -39.4 | 219.2 | 1130.8 |
| all cells | paper's rule | 952 | 82.7 | 4027.2 | 29.3 | 1600.6 | 0.7 | -39.4 | 96.3 | 625.7 |
| all cells | project's rule | 932 | 65.4 | 3090.6 | 7.0 | 142.9 | 0.7 | -39.4 | 84.5 | 529.9 |

## Events left out

| cell | event | reason |
| --- | --- | --- |
| nand3_2 | A rise B&C | at Y 260 fF: slope -0.0006094 is negative |
| xnor2_1 | A fall B | at Y 30.57 fF: slope -0.01137 is negative; at Y 69.59 fF: slope -0.003842 is negative |
| xnor2_1 | B fall !A | at Y 30.57 fF: slope -0.0003471 is negative |
| xnor2_1 | B fall A | at Y 69.59 fF: slope -0.005634 is negative |

## Charge closure

Each pair is a rise and a fall of one input in one side state at the reference transition and one load of the index, and its figures are the charge into each pin over both events. A periodic circuit needs VPWR and VGND to cancel, so the imbalance is their sum, in percent of the larger. The net figure adds every pg pin and side input, because a hidden toggle can draw charge from VPWR that leaves through a side input or VNB. Each event starts from a dc point, where a floating stack node does not sit where a circuit leaves it. The table gives the pair of largest imbalance in each cell.

| cell | pin | side state | load | pairs | VPWR (fC) | VGND (fC) | VPB (fC) | VNB (fC) | side inputs (fC) | imbalance (fC) | imbalance (%) | net (fC) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| inv_8 | A | none | Y 1035 fF | 7 | 1881.107 | -1881.909 | 0.005 | -0.009 | none | -0.803 | -0.0 | -0.807 |
| nand3_2 | A | B=1 C=0 | Y 91.69 fF | 84 | 3.055 | -0.000 | 0.003 | -1.118 | B -1.500, C -0.283 | 3.055 | 100.0 | 0.157 |
| xnor2_1 | B | A=1 | Y 30.57 fF | 28 | 63.908 | -64.268 | 0.310 | -0.001 | A 0.054 | -0.360 | -0.6 | 0.003 |

## Ibulk

Ibulk, the current of the VNB and VPB pins, is reported for extracted netlists only, because a plain netlist has no junction areas or perimeters.
