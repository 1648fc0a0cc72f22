# Energy at unseen points, sky130_fd_sc_hd__inv_8

Made by `unripple check energy --cell sky130_fd_sc_hd__inv_8 --lib build/lib/unripple_tt.lib --points tests/cases/energy_unseen.txt --header /work/ci/build/signoff/unripple/spec/energy_inv_8/tt_025C_1v80/header.spice --netlist-file /work/ci/build/signoff/unripple/spec/energy_inv_8/tt_025C_1v80/cells.spice --workdir /work/ci/build/signoff/unripple/spec/energy_inv_8/tt_025C_1v80 --report /work/ci/build/signoff/unripple/spec/energy_inv_8/tt_025C_1v80/energy.md --report-only` at commit 478f43d54755.

| event | transition (ns) | load (pF) | groups | library (fJ) | ngspice (fJ) | error (%) |
| --- | --- | --- | --- | --- | --- | --- |
| A rise | 0.017 | 0.0011 | 1 | -16.5 | -16.69 | 0.4828 |
| A rise | 0.09 | 0.016 | 1 | -16.66 | -16.66 | 0.007325 |
| A rise | 0.42 | 0.11 | 1 | -15.02 | -15.04 | 0.04545 |
| A rise | 1.2 | 0.5 | 1 | -12.32 | -12.42 | 0.2542 |
| A fall | 0.017 | 0.0011 | 1 | 36.44 | 36.33 | 0.2725 |
| A fall | 0.09 | 0.016 | 1 | 37.07 | 37.07 | 0.008735 |
| A fall | 0.42 | 0.11 | 1 | 38.83 | 38.69 | 0.3526 |
| A fall | 1.2 | 0.5 | 1 | 40.93 | 39.8 | 2.824 |
