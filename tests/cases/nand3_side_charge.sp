* sky130_fd_sc_hd__nand3_2 side-input charge: C falls at 0.05 ns (20-80) with A and B high, 5 fF on Y, over char's window
{{models}}
.include "{{netlist}}"
.param tramp={0.05n/0.6}
xnand a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand3_2
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 {vdd}
vb b 0 {vdd}
vc c 0 pwl(0 {vdd} 50p {vdd} {50p+tramp} 0)
cload y 0 5f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1
tran {{step}} 3n 0 {{step}}
meas tran q_a integ i(va) from=50p to={{window_end}}
meas tran q_b integ i(vb) from=50p to={{window_end}}
meas tran q_c integ i(vc) from=50p to={{window_end}}
quit
.endc
.end
