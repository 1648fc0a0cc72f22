* sky130_fd_sc_hd__inv_8 extracted netlist: VNB charge of A rising in {{transition}} s (20-80) into {{load}} F on Y, over char's window
{{models}}
.include "{{netlist}}"
.param tramp={ {{transition}}/0.6 }
xinv vnb vpb vgnd vpwr y a sky130_fd_sc_hd__inv_8
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
va a 0 pwl(0 0 50p 0 {50p+tramp} {vdd})
cload y 0 {{load}}
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1
tran {{step}} {{stop}} 0 {{step}}
meas tran qvnb integ i(vvnb) from={{from}} to={{to}}
let vnb_magnitude = abs(i(vvnb))
meas tran qvnb_magnitude integ vnb_magnitude from={{from}} to={{to}}
quit
.endc
.end
