# Summary at tt_025C_1v80, plain netlists

Made by `make test` at commit 93d14e1bd5da and `scripts/write_reports.sh`. The energy figures are those of signoff's benches in that run, on signoff's own netlists and models. The tables beside this file were written by the commands they name.

| figure | value | bound |
| --- | --- | --- |
| energy at unseen points, a2bb2o_1 | 0.245 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, buf_1 | 0.178 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, inv_8 | 2.81 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, mux2i_1 | 0.114 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, nand2_1 | 0.353 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, nand3_2 | 0.483 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| energy at unseen points, xnor2_1 | 0.239 %, 0 events uncovered | 5 % or 2 fJ, none uncovered |
| median against the kit's tables (signoff reference) | 8.73 % | 25 % |
| signoff verdict | OPEN | PASS, or OPEN with pending rows only |
