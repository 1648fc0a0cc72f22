# Rings

Made by `unripple report rings --ring build/ro/ro13_inv --ring build/ro/ro13_nand3 --ring build/ro/ro13_a2bb2o --ring build/ro/ro13_a2bb2o_b2 --ring build/ro/ro13_mux2i --ring build/ro/ro13_xnor2 --ring build/ro/ro13_fa --ring build/ro/ro13_nand2 --histogram ro13_xnor2 -o reports/tt_025C_1v80/rings.md` at commit 1a5c780bd5ac.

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

## Predictions

`unripple check NAME` predicts each ring's period and average supply current three ways and compares each with the transistor ring in ngspice. OpenSTA times chain.v, the ring opened at stage 0's input, and the period is the rise path plus the fall path, with ring.sdf and with OpenSTA's own delay calculation. report_power reads ring_cells.lib at that period, with the chain's input at two transitions a period and each side input still at the duty of its level. Icarus runs the ring with ring.sdf annotated, and its current is the toggle count of every net times the Liberty energies of the ring's state, plus C V squared on each rise, over VDD and time, plus leakage. ngspice gives the mean period over 5 cycles after 2 rising edges of stage 0 and the mean of I(VPWR) plus I(VPB) over them. Each error against ngspice is bounded by 10 percent, the specification's bound for whole timed paths.

| ring | ngspice period, ns | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with -gspecify | the bound | checked at |
| --- | --- | --- | --- | --- | --- | --- |
| ro13_inv | 0.6884 | 0.6917 (+0.47 %) | 0.6917 (+0.47 %) | 0.6917 (+0.47 %) | within | 1a5c780bd5ac |
| ro13_nand3 | 1.1725 | 1.1337 (-3.31 %) | 1.1337 (-3.31 %) | 1.1337 (-3.31 %) | within | 1a5c780bd5ac |
| ro13_a2bb2o | 3.7545 | 3.7888 (+0.91 %) | 3.8320 (+2.07 %) | 3.7888 (+0.91 %) | within | 1a5c780bd5ac |
| ro13_a2bb2o_b2 | 4.6460 | 4.7091 (+1.36 %) | 4.7091 (+1.36 %) | 4.7091 (+1.36 %) | within | 1a5c780bd5ac |
| ro13_mux2i | 1.7395 | 1.7832 (+2.51 %) | 1.8079 (+3.93 %) | 1.7832 (+2.51 %) | within | 1a5c780bd5ac |
| ro13_xnor2 | 2.7234 | 2.7630 (+1.45 %) | 2.7630 (+1.45 %) | 2.7630 (+1.45 %) | within | 1a5c780bd5ac |
| ro13_fa | 8.4080 | 8.4654 (+0.68 %) | 8.5379 (+1.55 %) | 8.4654 (+0.68 %) | within | 1a5c780bd5ac |
| ro13_nand2 | 2.3560 | 2.2197 (-5.79 %) | 2.2197 (-5.79 %) | 2.2197 (-5.79 %) | within | 1a5c780bd5ac |

| ring | ngspice current, mA | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with -gspecify | the bound |
| --- | --- | --- | --- | --- | --- |
| ro13_inv | 0.82537 | 0.82606 (+0.08 %) | 0.82606 (+0.08 %) | 0.82605 (+0.08 %) | within |
| ro13_nand3 | 0.14281 | 0.14879 (+4.19 %) | 0.14879 (+4.19 %) | 0.14782 (+3.51 %) | within |
| ro13_a2bb2o | 0.04265 | 0.04239 (-0.61 %) | 0.04191 (-1.73 %) | 0.04237 (-0.67 %) | within |
| ro13_a2bb2o_b2 | 0.03703 | 0.03659 (-1.18 %) | 0.03659 (-1.18 %) | 0.03653 (-1.36 %) | within |
| ro13_mux2i | 0.06189 | 0.06032 (-2.54 %) | 0.05950 (-3.87 %) | 0.06045 (-2.33 %) | within |
| ro13_xnor2 | 0.05916 | 0.05909 (-0.11 %) | 0.05909 (-0.11 %) | 0.05909 (-0.12 %) | within |
| ro13_fa | 0.03967 | 0.03957 (-0.27 %) | 0.03923 (-1.12 %) | 0.03959 (-0.22 %) | within |
| ro13_nand2 | 0.08294 | 0.08814 (+6.27 %) | 0.08814 (+6.27 %) | 0.08800 (+6.10 %) | within |

Each prediction is given with its error against ngspice in percent.

## Stage delays of ro13_xnor2

The error of each stage's SDF delay against the delay between 50 percent crossings of the stage's input and output in the transistor ring, over the measured cycles, one count a stage and edge:

```
  -2 to -1 %    ############# 13
  -1 to 0 %     0
  0 to +1 %     0
  +1 to +2 %    0
  +2 to +3 %    0
  +3 to +4 %    0
  +4 to +5 %    0
  +5 to +6 %    0
  +6 to +7 %    ############# 13
```
