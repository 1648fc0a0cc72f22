* Made-up netlist for char's bad-input test, never a kit cell: an inverter on A with a second
* pull-down on B, so Y fights itself at 0.39 V when A is low and B high.
.subckt sky130_fd_sc_hd__nand2_1 A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
X1 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X2 Y B VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
