* sky130_fd_sc_hd__a2bb2o_1 hidden event: A1_N falls at 0.05 ns (20-80) with A2_N low and B1, B2 high, so X
* stays high and only the inner node a_226_47# moves; supply integrals over char's window
{{models}}
.include "{{netlist}}"
.param tramp={0.05n/0.6}
xdut a1_n a2_n b1 b2 vgnd vnb vpb vpwr x sky130_fd_sc_hd__a2bb2o_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va1_n a1_n 0 pwl(0 {vdd} 50p {vdd} {50p+tramp} 0)
va2_n a2_n 0 0
vb1 b1 0 {vdd}
vb2 b2 0 {vdd}
cload x 0 {{load}}
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
meas tran q_vpwr integ i(vvpwr) from=50p to={{window_end}}
meas tran q_vpb integ i(vvpb) from=50p to={{window_end}}
meas tran i_vpwr_start find i(vvpwr) at=50p
meas tran i_vpb_start find i(vvpb) at=50p
meas tran i_vpwr_stop find i(vvpwr) at={{window_end}}
meas tran i_vpb_stop find i(vvpb) at={{window_end}}
meas tran t_a when v(a1_n)=0.9 fall=1
meas tran t_inner when v(xdut.a_226_47#)=1.62 rise=1
meas tran x_low min v(x) from=50p to={{window_end}}
quit
.endc
.end
