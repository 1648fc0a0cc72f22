* sky130_fd_sc_hd__nand3_2 pin B capacitance: B rises and falls at 0.01 ns (20-80) in every side state, 0.5 fF on Y
{{models}}
.include "{{netlist}}"
.param a_level=0 c_level=0 b_from=0 b_to={vdd} tramp={0.01n/0.6}
xnand a b c vgnd vnb vpb vpwr y sky130_fd_sc_hd__nand3_2
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 {a_level}
vb b 0 pwl(0 {b_from} 50p {b_from} {50p+tramp} {b_to})
vc c 0 {c_level}
cload y 0 0.5f
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1

* b rises with a=0, c=0
alterparam a_level=0
alterparam c_level=0
alterparam b_from=0
alterparam b_to=1.8
reset
tran {{step}} 3n 0 {{step}}
meas tran rise_a0c0_q_b integ i(vb) from=50p to=3n

* b rises with a=0, c=1
alterparam a_level=0
alterparam c_level=1.8
alterparam b_from=0
alterparam b_to=1.8
reset
tran {{step}} 3n 0 {{step}}
meas tran rise_a0c1_q_b integ i(vb) from=50p to=3n

* b rises with a=1, c=0
alterparam a_level=1.8
alterparam c_level=0
alterparam b_from=0
alterparam b_to=1.8
reset
tran {{step}} 3n 0 {{step}}
meas tran rise_a1c0_q_b integ i(vb) from=50p to=3n

* b rises with a=1, c=1
alterparam a_level=1.8
alterparam c_level=1.8
alterparam b_from=0
alterparam b_to=1.8
reset
tran {{step}} 3n 0 {{step}}
meas tran rise_a1c1_q_b integ i(vb) from=50p to=3n

* b falls with a=0, c=0
alterparam a_level=0
alterparam c_level=0
alterparam b_from=1.8
alterparam b_to=0
reset
tran {{step}} 3n 0 {{step}}
meas tran fall_a0c0_q_b integ i(vb) from=50p to=3n

* b falls with a=0, c=1
alterparam a_level=0
alterparam c_level=1.8
alterparam b_from=1.8
alterparam b_to=0
reset
tran {{step}} 3n 0 {{step}}
meas tran fall_a0c1_q_b integ i(vb) from=50p to=3n

* b falls with a=1, c=0
alterparam a_level=1.8
alterparam c_level=0
alterparam b_from=1.8
alterparam b_to=0
reset
tran {{step}} 3n 0 {{step}}
meas tran fall_a1c0_q_b integ i(vb) from=50p to=3n

* b falls with a=1, c=1
alterparam a_level=1.8
alterparam c_level=1.8
alterparam b_from=1.8
alterparam b_to=0
reset
tran {{step}} 3n 0 {{step}}
meas tran fall_a1c1_q_b integ i(vb) from=50p to=3n
quit
.endc
.end
