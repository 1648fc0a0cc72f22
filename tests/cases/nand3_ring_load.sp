* sky130_fd_sc_hd__nand3_2 A in a ring's own events with B and C high: A rises at the ring's rise slew into its fall load, then falls at its fall slew into its rise load
{{models}}
.include "{{netlist}}"
.param a_from=0 a_to={vdd} tramp=10p cy=1f
xnand a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand3_2
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 pwl(0 {a_from} 50p {a_from} {50p+tramp} {a_to})
vb b 0 {vdd}
vc c 0 {vdd}
cload y 0 {cy}
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1

* a rises
alterparam a_from=0
alterparam a_to=1.8
alterparam tramp={{ramp_rise}}
alterparam cy={{load_fall}}
reset
tran {{step}} 4n 0 {{step}}
meas tran rise_q_a integ i(va) from=50p to=4n

* a falls
alterparam a_from=1.8
alterparam a_to=0
alterparam tramp={{ramp_fall}}
alterparam cy={{load_rise}}
reset
tran {{step}} 4n 0 {{step}}
meas tran fall_q_a integ i(va) from=50p to=4n
quit
.endc
.end
