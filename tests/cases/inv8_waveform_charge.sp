* sky130_fd_sc_hd__inv_8 second simulation: supply charges over char's event window, 0.05 ns (20-80), 100 fF on Y
{{models}}
.include "{{netlist}}"
.param a_from=0 a_to={vdd} tramp={0.05n/0.6}
xinv a vgnd vnb vpb vpwr y sky130_fd_sc_hd__inv_8
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 pwl(0 {a_from} 50p {a_from} {50p+tramp} {a_to})
cload y 0 100f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1

* a rise, y falls
tran {{step}} {{stop}} 0 {{step}}
meas tran rise_q_vpwr integ i(vvpwr) from={{rise_from}} to={{rise_to}}
meas tran rise_q_vgnd integ i(vvgnd) from={{rise_from}} to={{rise_to}}
meas tran rise_q_vpb integ i(vvpb) from={{rise_from}} to={{rise_to}}
meas tran rise_q_vnb integ i(vvnb) from={{rise_from}} to={{rise_to}}

* a fall, y rises
alterparam a_from=1.8
alterparam a_to=0
reset
tran {{step}} {{stop}} 0 {{step}}
meas tran fall_q_vpwr integ i(vvpwr) from={{fall_from}} to={{fall_to}}
meas tran fall_q_vgnd integ i(vvgnd) from={{fall_from}} to={{fall_to}}
meas tran fall_q_vpb integ i(vvpb) from={{fall_from}} to={{fall_to}}
meas tran fall_q_vnb integ i(vvnb) from={{fall_from}} to={{fall_to}}
quit
.endc
.end
