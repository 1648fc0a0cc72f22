# Rings

Made by `unripple report rings --ring build/ro/ro13_inv --ring build/ro/ro13_nand3 --ring build/ro/ro13_a2bb2o --ring build/ro/ro13_a2bb2o_b2 --ring build/ro/ro13_mux2i --ring build/ro/ro13_xnor2 --ring build/ro/ro13_fa --ring build/ro/ro13_nand2 -o reports/tt_025C_1v80/rings.md` at commit 4cfc18a132de.

Every stage of a ring drives the next stage's pin, and the ring load is that pin's input charge over the supply in the ring's own rising and falling events, from the charge file beside the Liberty, taken at the ring's steady slews and loads and averaged over the two edges. The Liberty pin capacitance averages every side state. The slew pair is the rise and fall slew that repeat around the ring, and the SDF delays are the state's cell_rise at the fall slew and cell_fall at the rise slew. The SDF period is the sum of every stage's rise and fall delay. Loads are in fF and times in ps unless a column says ns.

| ring | cell | arc | side state | timing group | stages | Liberty pin | ring charge, rise / fall | ring load | wire | slew, rise / fall | SDF delay, rise / fall | SDF period, ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ro13_inv | sky130_fd_sc_hd__inv_8 | A to Y | none | unconditional | 13 | 16.448 | 16.445 / 16.446 | 16.446 | 0.000 | 27.7 / 13.0 | 31.3 / 21.9 | 0.6917 |
| ro13_nand3 | sky130_fd_sc_hd__nand3_2 | A to Y | B=1, C=1 | unconditional | 13 | 3.196 | 4.114 / 4.111 | 4.113 | 0.000 | 33.4 / 35.7 | 45.7 / 41.6 | 1.1337 |
| ro13_a2bb2o | sky130_fd_sc_hd__a2bb2o_1 | A1_N to X | A2_N=0, B1=0, B2=0 | !A2_N&!B1&!B2 | 13 | 1.012 | 1.075 / 1.083 | 1.079 | 0.000 | 20.4 / 23.1 | 159.5 / 132.0 | 3.7888 |
| ro13_a2bb2o_b2 | sky130_fd_sc_hd__a2bb2o_1 | A1_N to X | A2_N=0, B1=0, B2=1 | !A2_N&!B1&B2 | 13 | 1.012 | 1.076 / 1.083 | 1.079 | 0.000 | 22.3 / 30.8 | 168.0 / 194.2 | 4.7091 |
| ro13_mux2i | sky130_fd_sc_hd__mux2i_1 | A0 to Y | A1=0, S=0 | !A1&!S | 13 | 1.701 | 2.055 / 2.057 | 2.056 | 0.000 | 96.7 / 38.0 | 74.9 / 62.2 | 1.7832 |
| ro13_xnor2 | sky130_fd_sc_hd__xnor2_1 | A to Y | B=0 | (!B) | 13 | 3.798 | 3.818 / 3.769 | 3.793 | 0.000 | 118.9 / 47.2 | 134.9 / 77.7 | 2.7630 |
| ro13_fa | sky130_fd_sc_hd__fa_1 | A to SUM | B=0, CIN=1 | !B&CIN | 13 | 3.887 | 3.920 / 3.869 | 3.894 | 0.000 | 56.0 / 46.5 | 371.9 / 279.2 | 8.4654 |
| ro13_nand2 | sky130_fd_sc_hd__nand2_1 | A to Y | B=1 | unconditional | 13 | 1.750 | 2.057 / 2.055 | 2.056 | 5.000 | 83.3 / 61.6 | 93.2 / 77.5 | 2.2197 |

The transistor rings in ngspice (`unripple check ring`), with the period and the mean supply current over the measured cycles:

| ring | SDF period, ns | ngspice period, ns | SDF against ngspice, percent | ngspice supply current, mA |
| --- | --- | --- | --- | --- |
| ro13_inv | 0.6917 | 0.6884 | 0.5 | 0.8254 |
| ro13_nand3 | 1.1337 | 1.1725 | -3.3 | 0.1428 |
| ro13_a2bb2o | 3.7888 | 3.7545 | 0.9 | 0.0427 |
| ro13_a2bb2o_b2 | 4.7091 | 4.6460 | 1.4 | 0.0370 |
| ro13_mux2i | 1.7832 | 1.7395 | 2.5 | 0.0619 |
| ro13_xnor2 | 2.7630 | 2.7234 | 1.5 | 0.0592 |
| ro13_fa | 8.4654 | 8.4080 | 0.7 | 0.0397 |
| ro13_nand2 | 2.2197 | 2.3560 | -5.8 | 0.0829 |
