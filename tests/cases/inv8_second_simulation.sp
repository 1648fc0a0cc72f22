* sky130_fd_sc_hd__inv_8 second simulation: A rise then A fall at 0.05 ns (20-80), 20 fF on Y
{{models}}
.include "{{netlist}}"
.param a_from=0 a_to={vdd} tramp={0.05n/0.6}
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 pwl(0 {a_from} 50p {a_from} {50p+tramp} {a_to})
cload y 0 20f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1

* a rise, y falls
tran {{step}} 3n 0 {{step}}
meas tran rise_q_vpwr integ i(vvpwr) from=50p to=3n
meas tran rise_q_vpb integ i(vvpb) from=50p to=3n
meas tran rise_q_a integ i(va) from=50p to=3n
meas tran rise_i_vpwr_start find i(vvpwr) at=50p
meas tran rise_i_vpb_start find i(vvpb) at=50p
meas tran rise_i_vpwr_stop find i(vvpwr) at=3n
meas tran rise_i_vpb_stop find i(vvpb) at=3n
meas tran rise_t_a when v(a)=0.9 rise=1
meas tran rise_delay trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
meas tran rise_slew trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1

* a fall, y rises
alterparam a_from=1.8
alterparam a_to=0
reset
tran {{step}} 3n 0 {{step}}
meas tran fall_q_vpwr integ i(vvpwr) from=50p to=3n
meas tran fall_q_vpb integ i(vvpb) from=50p to=3n
meas tran fall_q_a integ i(va) from=50p to=3n
meas tran fall_i_vpwr_start find i(vvpwr) at=50p
meas tran fall_i_vpb_start find i(vvpb) at=50p
meas tran fall_i_vpwr_stop find i(vvpwr) at=3n
meas tran fall_i_vpb_stop find i(vvpb) at=3n
meas tran fall_t_a when v(a)=0.9 fall=1
meas tran fall_delay trig v(a) val=0.9 fall=1 targ v(y) val=0.9 rise=1
meas tran fall_slew trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
quit
.endc
.end
