# Summary at tt_025C_1v80, plain netlists

Made by `make test` at commit 478f43d54755 and `scripts/write_reports.sh`, from signoff/unripple.toml. The energy and scaling figures are those of signoff's benches in that run, on the netlists that signoff simulates with its own models. The tables beside this file were written by the commands they name.

| figure | value | bound |
| --- | --- | --- |
| energy at unseen points, a2bb2o_1, every triggered group added | 0.351 % | 5 % or 2 fJ |
| energy at unseen points, buf_1, every triggered group added | 0.178 % | 5 % or 2 fJ |
| energy at unseen points, fa_1, every triggered group added | 0.721 % | 5 % or 2 fJ |
| energy at unseen points, inv_8, every triggered group added | 2.82 % | 5 % or 2 fJ |
| energy at unseen points, mux2i_1, every triggered group added | 0.121 % | 5 % or 2 fJ |
| energy at unseen points, nand2_1, every triggered group added | 0.353 % | 5 % or 2 fJ |
| energy at unseen points, nand3_2, every triggered group added | 0.452 % | 5 % or 2 fJ |
| energy at unseen points, xnor2_1, every triggered group added | 0.195 % | 5 % or 2 fJ |
| scaling rule at unseen transitions, inv_8, points not closer than unscaled and events left out unlisted | 0 | 0 |
| scaling rule at unseen transitions, nand3_2, points not closer than unscaled and events left out unlisted | 0 | 0 |
| scaling rule at unseen transitions, xnor2_1, points not closer than unscaled and events left out unlisted | 0 | 0 |
| median against the kit's tables (signoff reference) | 10.4 % | 25 % |
| signoff verdict | OPEN | PASS, or OPEN with pending rows only |
