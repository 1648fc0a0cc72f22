# Compact parameters at tt_025C_1v80, extracted netlists

Made by `unripple char --cells tests/cases/ci_cells_extracted.txt --corner tt_025C_1v80 --netlist extracted -j 2 --report build/reports/tt_025C_1v80/char_ci_sample_extracted.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample_extracted.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample_extracted.md` at commit 478f43d54755.

C_cir is the capacitance between VPWR and VGND and C_well the capacitance between VPB and VNB. Each is the mean of both orders of the capacitance matrix that an AC analysis at 1 MHz gives, with every input of the state tied to its rail. A 10 mV step on VPWR gives the charge into VGND, and a later step on VGND the charge into VPWR. Each charge, less the pin's final dc current over its window and divided by the step, measures one order of the matrix, and the two are given beside the AC matrix's own elements. The step C_cir is their mean, and a state passes when it is within 5 percent of C_cir.

| cell | state | C_cir (fF) | C_well (fF) | AC VGND from VPWR (fF) | AC VPWR from VGND (fF) | step VGND from VPWR (fF) | step VPWR from VGND (fF) | step C_cir (fF) | step against C_cir (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | !A | 13.0880 | 0.8705 | 12.4853 | 13.6907 | 12.4742 | 13.6797 | 13.0769 | -0.08 |
| sky130_fd_sc_hd__inv_8 | A | 9.8953 | 0.8706 | 10.2800 | 9.5105 | 10.2712 | 9.5058 | 9.8885 | -0.07 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&!C | 8.5883 | 0.7820 | 8.1345 | 9.0421 | 8.1265 | 9.0317 | 8.5791 | -0.11 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&C | 7.9431 | 0.7820 | 7.7372 | 8.1490 | 7.7300 | 8.1403 | 7.9351 | -0.10 |
| sky130_fd_sc_hd__nand3_2 | !A&B&!C | 6.3023 | 0.7820 | 6.0173 | 6.5872 | 6.0119 | 6.5816 | 6.2968 | -0.09 |
| sky130_fd_sc_hd__nand3_2 | !A&B&C | 7.2728 | 0.7820 | 7.3156 | 7.2300 | 7.3094 | 7.2237 | 7.2665 | -0.09 |
| sky130_fd_sc_hd__nand3_2 | A&!B&!C | 5.7534 | 0.7820 | 5.4512 | 6.0557 | 5.4459 | 6.0498 | 5.7479 | -0.10 |
| sky130_fd_sc_hd__nand3_2 | A&!B&C | 5.1168 | 0.7820 | 5.0628 | 5.1709 | 5.0580 | 5.1661 | 5.1121 | -0.09 |
| sky130_fd_sc_hd__nand3_2 | A&B&!C | 3.1001 | 0.7820 | 2.9493 | 3.2510 | 2.9465 | 3.2489 | 3.0977 | -0.08 |
| sky130_fd_sc_hd__nand3_2 | A&B&C | 7.4314 | 0.7820 | 7.7199 | 7.1429 | 7.7166 | 7.1392 | 7.4279 | -0.05 |

| cell | states | mean C_cir (fF) | mean C_well (fF) | states within 5 percent |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 11.4916 | 0.8706 | 2 |
| sky130_fd_sc_hd__nand3_2 | 8 | 6.4385 | 0.7820 | 8 |
