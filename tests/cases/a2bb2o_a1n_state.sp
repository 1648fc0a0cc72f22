* sky130_fd_sc_hd__a2bb2o_1 state A2_N=B1=B2=0: A1_N falls then rises at 0.035 ns (20-80), 0.8 fF on X
{{models}}
.include "{{netlist}}"
.param a_from={vdd} a_to=0 tramp={0.035n/0.6}
xdut a1_n a2_n b1 b2 vgnd vnb vpb vpwr x sky130_fd_sc_hd__a2bb2o_1
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va1_n a1_n 0 pwl(0 {a_from} 50p {a_from} {50p+tramp} {a_to})
va2_n a2_n 0 0
vb1 b1 0 0
vb2 b2 0 0
cload x 0 0.8f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1

* a1_n falls, x rises
tran {{step}} 3n 0 {{step}}
meas tran fall_delay trig v(a1_n) val=0.9 fall=1 targ v(x) val=0.9 rise=1
meas tran fall_slew trig v(x) val=0.36 rise=1 targ v(x) val=1.44 rise=1

* a1_n rises, x falls
alterparam a_from=0
alterparam a_to=1.8
reset
tran {{step}} 3n 0 {{step}}
meas tran rise_delay trig v(a1_n) val=0.9 rise=1 targ v(x) val=0.9 fall=1
meas tran rise_slew trig v(x) val=1.44 fall=1 targ v(x) val=0.36 fall=1
quit
.endc
.end
