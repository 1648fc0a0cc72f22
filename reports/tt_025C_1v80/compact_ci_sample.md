# Compact parameters at tt_025C_1v80, plain netlists

Made by `unripple char --cells tests/cases/ci_cells.txt --corner tt_025C_1v80 --netlist plain -j 2 --report build/reports/tt_025C_1v80/char_ci_sample.md --scaling-report build/reports/tt_025C_1v80/scaling_ci_sample.md --compact-report build/reports/tt_025C_1v80/compact_ci_sample.md` at commit 478f43d54755.

C_cir is the capacitance between VPWR and VGND and C_well the capacitance between VPB and VNB. Each is the mean of both orders of the capacitance matrix that an AC analysis at 1 MHz gives, with every input of the state tied to its rail. A 10 mV step on VPWR gives the charge into VGND, and a later step on VGND the charge into VPWR. Each charge, less the pin's final dc current over its window and divided by the step, measures one order of the matrix, and the two are given beside the AC matrix's own elements. The step C_cir is their mean, and a state passes when it is within 5 percent of C_cir.

| cell | state | C_cir (fF) | C_well (fF) | AC VGND from VPWR (fF) | AC VPWR from VGND (fF) | step VGND from VPWR (fF) | step VPWR from VGND (fF) | step C_cir (fF) | step against C_cir (%) |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | !A | 11.4458 | 0.0000 | 10.8430 | 12.0485 | 10.8279 | 12.0382 | 11.4331 | -0.11 |
| sky130_fd_sc_hd__inv_8 | A | 8.0689 | 0.0000 | 8.4537 | 7.6842 | 8.4427 | 7.6746 | 8.0587 | -0.13 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&!C | 7.9456 | 0.0000 | 7.4918 | 8.3993 | 7.4887 | 8.3976 | 7.9431 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | !A&!B&C | 7.2748 | 0.0000 | 7.0689 | 7.4807 | 7.0662 | 7.4788 | 7.2725 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | !A&B&!C | 5.6998 | 0.0000 | 5.4123 | 5.9873 | 5.4100 | 5.9862 | 5.6981 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | !A&B&C | 6.6033 | 0.0000 | 6.6461 | 6.5605 | 6.6429 | 6.5583 | 6.6006 | -0.04 |
| sky130_fd_sc_hd__nand3_2 | A&!B&!C | 5.1948 | 0.0000 | 4.8926 | 5.4969 | 4.8904 | 5.4960 | 5.1932 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | A&!B&C | 4.5237 | 0.0000 | 4.4697 | 4.5776 | 4.4681 | 4.5767 | 4.5224 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | A&B&!C | 2.6529 | 0.0000 | 2.5019 | 2.8039 | 2.5007 | 2.8035 | 2.6521 | -0.03 |
| sky130_fd_sc_hd__nand3_2 | A&B&C | 6.0517 | 0.0000 | 6.3403 | 5.7632 | 6.3380 | 5.7606 | 6.0493 | -0.04 |
| sky130_fd_sc_hd__xnor2_1 | !A&!B | 5.3179 | 0.0000 | 5.0158 | 5.6200 | 5.0137 | 5.6187 | 5.3162 | -0.03 |
| sky130_fd_sc_hd__xnor2_1 | !A&B | 4.6144 | 0.0000 | 4.5597 | 4.6692 | 4.5577 | 4.6689 | 4.6133 | -0.02 |
| sky130_fd_sc_hd__xnor2_1 | A&!B | 4.3236 | 0.0000 | 4.3930 | 4.2542 | 4.3914 | 4.2540 | 4.3227 | -0.02 |
| sky130_fd_sc_hd__xnor2_1 | A&B | 5.3189 | 0.0000 | 5.4365 | 5.2013 | 5.4343 | 5.1997 | 5.3170 | -0.04 |

| cell | states | mean C_cir (fF) | mean C_well (fF) | states within 5 percent |
| --- | --- | --- | --- | --- |
| sky130_fd_sc_hd__inv_8 | 2 | 9.7574 | 0.0000 | 2 |
| sky130_fd_sc_hd__nand3_2 | 8 | 5.7433 | 0.0000 | 8 |
| sky130_fd_sc_hd__xnor2_1 | 4 | 4.8937 | 0.0000 | 4 |
