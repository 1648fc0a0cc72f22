# Energy at unseen points, sky130_fd_sc_hd__buf_1

Made by `unripple check energy --cell sky130_fd_sc_hd__buf_1 --lib build/lib/unripple_tt.lib --points tests/cases/energy_unseen.txt --header /work/ci/build/signoff/unripple/spec/energy_buf_1/tt_025C_1v80/header.spice --netlist-file /work/ci/build/signoff/unripple/spec/energy_buf_1/tt_025C_1v80/cells.spice --workdir /work/ci/build/signoff/unripple/spec/energy_buf_1/tt_025C_1v80 --report /work/ci/build/signoff/unripple/spec/energy_buf_1/tt_025C_1v80/energy.md --report-only` at commit 478f43d54755.

| event | transition (ns) | load (pF) | groups | library (fJ) | ngspice (fJ) | error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | 0.017 | 0.0009 | 1 | 2.551 | 2.558 | 0.01599 |
| A rise | 0.09 | 0.005 | 1 | 2.365 | 2.347 | 0.04518 |
| A rise | 0.42 | 0.03 | 1 | 2.557 | 2.562 | 0.01217 |
| A rise | 1.2 | 0.1 | 1 | 3.567 | 3.496 | 0.1779 |
| A fall | 0.017 | 0.0009 | 1 | 7.755 | 7.749 | 0.01524 |
| A fall | 0.09 | 0.005 | 1 | 7.729 | 7.731 | 0.002989 |
| A fall | 0.42 | 0.03 | 1 | 8.076 | 8.089 | 0.03243 |
| A fall | 1.2 | 0.1 | 1 | 9.208 | 9.213 | 0.01067 |
