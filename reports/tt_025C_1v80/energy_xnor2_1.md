# Energy at unseen points, sky130_fd_sc_hd__xnor2_1

Made by `unripple check energy --cell sky130_fd_sc_hd__xnor2_1 --lib build/lib/unripple_tt.lib --points tests/cases/energy_unseen.txt --header /work/ci/build/signoff/unripple/spec/energy_xnor2_1/tt_025C_1v80/header.spice --netlist-file /work/ci/build/signoff/unripple/spec/energy_xnor2_1/tt_025C_1v80/cells.spice --workdir /work/ci/build/signoff/unripple/spec/energy_xnor2_1/tt_025C_1v80 --report /work/ci/build/signoff/unripple/spec/energy_xnor2_1/tt_025C_1v80/energy.md --report-only` at commit 478f43d54755.

| event | transition (ns) | load (pF) | groups | library (fJ) | ngspice (fJ) | error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| A rise !B | 0.017 | 0.0007 | 1 | -0.8825 | -0.8901 | 0.01907 |
| A rise !B | 0.09 | 0.0035 | 1 | -1.059 | -1.06 | 0.002739 |
| A rise !B | 0.42 | 0.017 | 1 | -1.094 | -1.093 | 0.002079 |
| A rise !B | 1.4 | 0.062 | 1 | -0.9065 | -0.9091 | 0.006526 |
| A rise B | 0.017 | 0.0007 | 1 | 0.9947 | 0.9896 | 0.01284 |
| A rise B | 0.09 | 0.0035 | 1 | 0.8021 | 0.7925 | 0.02405 |
| A rise B | 0.42 | 0.017 | 1 | 0.8185 | 0.8183 | 0.0004727 |
| A rise B | 1.4 | 0.062 | 1 | 1.909 | 1.951 | 0.1066 |
| A fall !B | 0.017 | 0.0007 | 1 | 11.42 | 11.4 | 0.05929 |
| A fall !B | 0.09 | 0.0035 | 1 | 11.26 | 11.24 | 0.04782 |
| A fall !B | 0.42 | 0.017 | 1 | 11.22 | 11.2 | 0.06284 |
| A fall !B | 1.4 | 0.062 | 1 | 11.36 | 11.38 | 0.05024 |
| A fall B | 0.017 | 0.0007 | 1 | 16.08 | 16.08 | 0.01834 |
| A fall B | 0.09 | 0.0035 | 1 | 16.04 | 16.02 | 0.0354 |
| A fall B | 0.42 | 0.017 | 1 | 16.36 | 16.36 | 0.004537 |
| A fall B | 1.4 | 0.062 | 1 | 18.01 | 18.02 | 0.002904 |
| B rise !A | 0.017 | 0.0007 | 1 | -2.067 | -2.072 | 0.0127 |
| B rise !A | 0.09 | 0.0035 | 1 | -2.117 | -2.131 | 0.03442 |
| B rise !A | 0.42 | 0.017 | 1 | -2.079 | -2.073 | 0.01704 |
| B rise !A | 1.4 | 0.062 | 1 | -1.838 | -1.833 | 0.01339 |
| B rise A | 0.017 | 0.0007 | 1 | 2.673 | 2.661 | 0.03123 |
| B rise A | 0.09 | 0.0035 | 1 | 2.404 | 2.368 | 0.08971 |
| B rise A | 0.42 | 0.017 | 1 | 2.631 | 2.651 | 0.05044 |
| B rise A | 1.4 | 0.062 | 1 | 4.324 | 4.402 | 0.1952 |
| B fall !A | 0.017 | 0.0007 | 1 | 9.764 | 9.74 | 0.05799 |
| B fall !A | 0.09 | 0.0035 | 1 | 9.6 | 9.569 | 0.07774 |
| B fall !A | 0.42 | 0.017 | 1 | 9.604 | 9.582 | 0.05416 |
| B fall !A | 1.4 | 0.062 | 1 | 9.779 | 9.757 | 0.05417 |
| B fall A | 0.017 | 0.0007 | 1 | 14.36 | 14.34 | 0.05318 |
| B fall A | 0.09 | 0.0035 | 1 | 13.48 | 13.43 | 0.1112 |
| B fall A | 0.42 | 0.017 | 1 | 13.32 | 13.31 | 0.01939 |
| B fall A | 1.4 | 0.062 | 1 | 14.88 | 14.88 | 0.000425 |
