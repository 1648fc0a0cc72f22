# Summary at tt_025C_1v80, plain netlists

Made by `make test` and `scripts/write_reports.sh` at commit 0719284bab3f. The per-cell tables beside this file were written by the commands they name.

| figure | value | bound |
| --- | --- | --- |
| energy at unseen points, sky130_fd_sc_hd__inv_8 | 2.81491 % | 5 % or 2 fJ |
| energy at unseen points, sky130_fd_sc_hd__nand3_2 | 0.483164 % | 5 % or 2 fJ |
| median against the kit's tables (signoff reference) | 8.143342448801587 % | 25 % |
| signoff verdict | OPEN | PASS, or OPEN with pending rows only |
