# Energy at unseen points, sky130_fd_sc_hd__nand2_1

Made by `unripple check energy --cell sky130_fd_sc_hd__nand2_1 --lib build/lib/unripple_tt.lib --points tests/cases/energy_unseen.txt --header /work/ci/build/signoff/unripple/spec/energy_nand2_1/tt_025C_1v80/header.spice --netlist-file /work/ci/build/signoff/unripple/spec/energy_nand2_1/tt_025C_1v80/cells.spice --workdir /work/ci/build/signoff/unripple/spec/energy_nand2_1/tt_025C_1v80 --report /work/ci/build/signoff/unripple/spec/energy_nand2_1/tt_025C_1v80/energy.md --report-only` at commit 478f43d54755.

| event | transition (ns) | load (pF) | groups | library (fJ) | ngspice (fJ) | error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| A rise !B hidden | 0.017 | 0.0011 | 1 | -3.315 | -3.311 | 0.01073 |
| A rise !B hidden | 0.09 | 0.005 | 1 | -3.263 | -3.261 | 0.00464 |
| A rise !B hidden | 0.42 | 0.03 | 1 | -3.211 | -3.211 | 0.001137 |
| A rise !B hidden | 1.2 | 0.14 | 1 | -3.178 | -3.186 | 0.01948 |
| A rise B | 0.017 | 0.0011 | 1 | -1.158 | -1.171 | 0.03442 |
| A rise B | 0.09 | 0.005 | 1 | -1.275 | -1.267 | 0.02083 |
| A rise B | 0.42 | 0.03 | 1 | -1.144 | -1.134 | 0.02518 |
| A rise B | 1.2 | 0.14 | 1 | -0.9126 | -0.9119 | 0.001641 |
| A fall !B hidden | 0.017 | 0.0011 | 1 | 3.766 | 3.764 | 0.004073 |
| A fall !B hidden | 0.09 | 0.005 | 1 | 3.77 | 3.769 | 0.00144 |
| A fall !B hidden | 0.42 | 0.03 | 1 | 3.768 | 3.767 | 0.004799 |
| A fall !B hidden | 1.2 | 0.14 | 1 | 3.77 | 3.759 | 0.02701 |
| A fall B | 0.017 | 0.0011 | 1 | 5.243 | 5.214 | 0.07031 |
| A fall B | 0.09 | 0.005 | 1 | 5.122 | 5.121 | 0.003961 |
| A fall B | 0.42 | 0.03 | 1 | 5.211 | 5.248 | 0.0915 |
| A fall B | 1.2 | 0.14 | 1 | 5.143 | 5.16 | 0.04302 |
| B rise !A hidden | 0.017 | 0.0011 | 1 | -3.253 | -3.253 | 0.0006387 |
| B rise !A hidden | 0.09 | 0.005 | 1 | -3.251 | -3.251 | 0.001108 |
| B rise !A hidden | 0.42 | 0.03 | 1 | -3.249 | -3.251 | 0.006702 |
| B rise !A hidden | 1.2 | 0.14 | 1 | -3.248 | -3.252 | 0.01154 |
| B rise A | 0.017 | 0.0011 | 1 | -1.052 | -1.062 | 0.02399 |
| B rise A | 0.09 | 0.005 | 1 | -1.159 | -1.17 | 0.02862 |
| B rise A | 0.42 | 0.03 | 1 | -1.1 | -1.095 | 0.01171 |
| B rise A | 1.2 | 0.14 | 1 | -0.9314 | -0.9186 | 0.03195 |
| B fall !A hidden | 0.017 | 0.0011 | 1 | 3.236 | 3.235 | 0.002983 |
| B fall !A hidden | 0.09 | 0.005 | 1 | 3.244 | 3.243 | 0.003725 |
| B fall !A hidden | 0.42 | 0.03 | 1 | 3.244 | 3.24 | 0.00786 |
| B fall !A hidden | 1.2 | 0.14 | 1 | 3.244 | 3.231 | 0.03244 |
| B fall A | 0.017 | 0.0011 | 1 | 7.593 | 7.58 | 0.03439 |
| B fall A | 0.09 | 0.005 | 1 | 7.416 | 7.392 | 0.06115 |
| B fall A | 0.42 | 0.03 | 1 | 7.38 | 7.341 | 0.09711 |
| B fall A | 1.2 | 0.14 | 1 | 7.031 | 6.89 | 0.353 |
