* sky130_fd_sc_hd__fa_1 second simulation: A rises at 0.09 ns (20-80) with B high and CIN low, so SUM falls and COUT rises; 7 fF on SUM, 40 fF on COUT
{{models}}
.include "{{netlist}}"
.param tramp={0.09n/0.6}
xfa a b cin vgnd vnb vpb vpwr cout sum sky130_fd_sc_hd__fa_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 pwl(0 0 50p 0 {50p+tramp} {vdd})
vb b 0 {vdd}
vcin cin 0 0
csum sum 0 7f
ccout cout 0 40f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1
tran {{step}} 5n 0 {{step}}
meas tran q_vpwr integ i(vvpwr) from=50p to=5n
meas tran q_vpb integ i(vvpb) from=50p to=5n
meas tran i_vpwr_start find i(vvpwr) at=50p
meas tran i_vpb_start find i(vvpb) at=50p
meas tran i_vpwr_stop find i(vvpwr) at=5n
meas tran i_vpb_stop find i(vvpb) at=5n
meas tran t_a when v(a)=0.9 rise=1
meas tran t_sum when v(sum)=0.9 fall=1
meas tran t_cout when v(cout)=0.9 rise=1
quit
.endc
.end
