# Rings

Made by `unripple report rings --ring build/ro/ro13_inv --ring build/ro/ro13_nand3 --ring build/ro/ro13_a2bb2o --ring build/ro/ro13_a2bb2o_b2 --ring build/ro/ro13_mux2i --ring build/ro/ro13_xnor2 --ring build/ro/ro13_fa --ring build/ro/ro13_nand2 --histogram ro13_xnor2 -o reports/tt_025C_1v80/rings.md` at commit 1fb554d5fbdb.

Every stage of a ring drives the next stage's pin, and the ring load is that pin's input charge over the supply in the ring's own rising and falling events, from the charge file beside the Liberty, taken at the ring's steady slews and loads and averaged over the two edges. The Liberty pin capacitance is the largest charge over the side states at the smallest transition and the reference load. The slew pair is the rise and fall slew that repeat around the ring, and the SDF delays are the state's cell_rise at the fall slew and cell_fall at the rise slew. The SDF period is the sum of every stage's rise and fall delay. Loads are in fF and times in ps unless a column says ns.

| ring | cell | arc | side state | timing group | stages | Liberty pin | ring charge, rise / fall | ring load | wire | slew, rise / fall | SDF delay, rise / fall | SDF period, ns |
| --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- | --- |
| ro13_inv | sky130_fd_sc_hd__inv_8 | A to Y | none | unconditional | 13 | 16.448 | 16.445 / 16.446 | 16.446 | 0.000 | 27.7 / 13.0 | 31.3 / 21.9 | 0.6917 |
| ro13_nand3 | sky130_fd_sc_hd__nand3_2 | A to Y | B=1, C=1 | unconditional | 13 | 4.115 | 4.114 / 4.111 | 4.113 | 0.000 | 33.5 / 35.6 | 45.7 / 41.5 | 1.1338 |
| ro13_a2bb2o | sky130_fd_sc_hd__a2bb2o_1 | A1_N to X | A2_N=0, B1=0, B2=0 | !A2_N&!B1&!B2 | 13 | 1.079 | 1.075 / 1.083 | 1.079 | 0.000 | 20.5 / 23.1 | 159.5 / 131.9 | 3.7889 |
| ro13_a2bb2o_b2 | sky130_fd_sc_hd__a2bb2o_1 | A1_N to X | A2_N=0, B1=0, B2=1 | !A2_N&!B1&B2 | 13 | 1.079 | 1.076 / 1.083 | 1.079 | 0.000 | 22.3 / 30.8 | 168.1 / 194.2 | 4.7090 |
| ro13_mux2i | sky130_fd_sc_hd__mux2i_1 | A0 to Y | A1=0, S=0 | !A1&!S | 13 | 2.057 | 2.055 / 2.057 | 2.056 | 0.000 | 96.8 / 38.0 | 75.0 / 62.2 | 1.7842 |
| ro13_xnor2 | sky130_fd_sc_hd__xnor2_1 | A to Y | B=0 | (!B) | 13 | 3.815 | 3.818 / 3.769 | 3.793 | 0.000 | 119.0 / 47.4 | 135.0 / 77.9 | 2.7680 |
| ro13_fa | sky130_fd_sc_hd__fa_1 | A to SUM | B=0, CIN=1 | !B&CIN | 13 | 3.912 | 3.920 / 3.869 | 3.894 | 0.000 | 56.2 / 46.6 | 372.1 / 279.4 | 8.4694 |
| ro13_nand2 | sky130_fd_sc_hd__nand2_1 | A to Y | B=1 | unconditional | 13 | 2.057 | 2.057 / 2.055 | 2.056 | 5.000 | 83.4 / 61.6 | 93.3 / 77.5 | 2.2202 |

## Predictions

`unripple check NAME` predicts each ring's period and average supply current three ways and compares each with the transistor ring in ngspice. OpenSTA times chain.v, the ring opened at stage 0's input, and the period is the rise path plus the fall path, with ring.sdf and with OpenSTA's own delay calculation. report_power reads ring_cells.lib at that period, with the chain's input at two transitions a period and each side input still at the duty of its level. Icarus runs the ring with ring.sdf annotated, and its current is the toggle count of every net times the Liberty energies of the ring's state, plus C V squared on each rise, over VDD and time, plus leakage. ngspice gives the mean period over 5 cycles after 2 rising edges of stage 0 and the mean of I(VPWR) plus I(VPB) over them. Each error against ngspice is bounded by 10 percent, the specification's bound for whole timed paths. A fourth period is OpenSTA's from the Liberty alone, without ring.spef, as a design is timed without parasitics: each net carries the next pin's rise or fall capacitance, the wire and the open outputs' loads.

| ring | ngspice period, ns | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with -gspecify | OpenSTA from the Liberty alone | the bound | checked at |
| --- | --- | --- | --- | --- | --- | --- | --- |
| ro13_inv | 0.6884 | 0.6917 (+0.47 %) | 0.6917 (+0.47 %) | 0.6917 (+0.47 %) | 0.6917 (+0.47 %) | within | 1fb554d5fbdb |
| ro13_nand3 | 1.1725 | 1.1338 (-3.30 %) | 1.1338 (-3.30 %) | 1.1338 (-3.30 %) | 1.1338 (-3.30 %) | within | 1fb554d5fbdb |
| ro13_a2bb2o | 3.7545 | 3.7889 (+0.92 %) | 3.8321 (+2.07 %) | 3.7889 (+0.92 %) | 3.8321 (+2.07 %) | within | 1fb554d5fbdb |
| ro13_a2bb2o_b2 | 4.6460 | 4.7090 (+1.36 %) | 4.7090 (+1.36 %) | 4.7090 (+1.36 %) | 4.7090 (+1.36 %) | within | 1fb554d5fbdb |
| ro13_mux2i | 1.7395 | 1.7842 (+2.57 %) | 1.8090 (+3.99 %) | 1.7842 (+2.57 %) | 1.8090 (+3.99 %) | within | 1fb554d5fbdb |
| ro13_xnor2 | 2.7234 | 2.7680 (+1.64 %) | 2.7680 (+1.64 %) | 2.7680 (+1.64 %) | 2.7680 (+1.64 %) | within | 1fb554d5fbdb |
| ro13_fa | 8.4080 | 8.4694 (+0.73 %) | 8.5420 (+1.59 %) | 8.4694 (+0.73 %) | 8.5420 (+1.59 %) | within | 1fb554d5fbdb |
| ro13_nand2 | 2.3560 | 2.2202 (-5.77 %) | 2.2202 (-5.77 %) | 2.2202 (-5.77 %) | 2.2202 (-5.77 %) | within | 1fb554d5fbdb |

| ring | ngspice current, mA | OpenSTA with the SDF | OpenSTA's own delay calculation | Icarus with -gspecify | the bound |
| --- | --- | --- | --- | --- | --- |
| ro13_inv | 0.82537 | 0.82606 (+0.08 %) | 0.82606 (+0.08 %) | 0.82605 (+0.08 %) | within |
| ro13_nand3 | 0.14281 | 0.14834 (+3.87 %) | 0.14834 (+3.87 %) | 0.14834 (+3.87 %) | within |
| ro13_a2bb2o | 0.04265 | 0.04237 (-0.65 %) | 0.04189 (-1.77 %) | 0.04238 (-0.62 %) | within |
| ro13_a2bb2o_b2 | 0.03703 | 0.03658 (-1.22 %) | 0.03658 (-1.22 %) | 0.03654 (-1.32 %) | within |
| ro13_mux2i | 0.06189 | 0.06026 (-2.63 %) | 0.05944 (-3.96 %) | 0.06047 (-2.29 %) | within |
| ro13_xnor2 | 0.05916 | 0.05903 (-0.21 %) | 0.05903 (-0.21 %) | 0.05903 (-0.21 %) | within |
| ro13_fa | 0.03967 | 0.03959 (-0.22 %) | 0.03925 (-1.07 %) | 0.03961 (-0.17 %) | within |
| ro13_nand2 | 0.08294 | 0.08806 (+6.17 %) | 0.08806 (+6.17 %) | 0.08806 (+6.17 %) | within |

Each prediction is given with its error against ngspice in percent.

## Stage delays of ro13_xnor2

The error of each stage's SDF delay against the delay between 50 percent crossings of the stage's input and output in the transistor ring, over the measured cycles, one count a stage and edge:

```
  -1 to 0 %     ############# 13
  0 to +1 %     0
  +1 to +2 %    0
  +2 to +3 %    0
  +3 to +4 %    0
  +4 to +5 %    0
  +5 to +6 %    0
  +6 to +7 %    ############# 13
```
