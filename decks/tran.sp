* unripple transient deck: {{cell}} at {{corner}}, one input edge a point
{{models}}
.include "{{netlist}}"
.param {{levels}} tstart=50p tramp=10p
{{instance}}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
{{inputs}}
{{loads}}
.option gmin=1e-15 method=gear reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-18 itl4=200
.control
set num_threads=1
set wr_singlescale
save {{saved}}
{{points}}
quit
.endc
.end
