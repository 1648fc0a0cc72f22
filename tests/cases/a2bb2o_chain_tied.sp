* sky130_fd_sc_hd__a2bb2o_1 chain of three stages through A1_N with A2_N, B1 and B2 tied to VGND: 0.05 ns (20-80) ramp on the input, 5 fF on the output, as a2bb2o_chain.tcl
{{models}}
.include "{{netlist}}"
.param ramp={0.05n/0.6}
x1 in vgnd vgnd vgnd vgnd vnb vpb vpwr n1 sky130_fd_sc_hd__a2bb2o_1
x2 n1 vgnd vgnd vgnd vgnd vnb vpb vpwr n2 sky130_fd_sc_hd__a2bb2o_1
x3 n2 vgnd vgnd vgnd vgnd vnb vpb vpwr out sky130_fd_sc_hd__a2bb2o_1
cload out 0 5f
vin in 0 pwl(0 0 0.5n 0 {0.5n+ramp} {vdd} 2.2n {vdd} {2.2n+ramp} 0)
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.meas tran in_rise_out_fall trig v(in) val={vdd/2} rise=1 targ v(out) val={vdd/2} fall=1
.meas tran in_fall_out_rise trig v(in) val={vdd/2} fall=1 targ v(out) val={vdd/2} rise=1
.meas tran n1_fall_slew trig v(n1) val={0.8*vdd} fall=1 targ v(n1) val={0.2*vdd} fall=1
.meas tran n1_rise_slew trig v(n1) val={0.2*vdd} rise=1 targ v(n1) val={0.8*vdd} rise=1
.control
set num_threads=1
tran 0.5p 4n
quit
.endc
.end
