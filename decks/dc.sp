* unripple dc deck: {{cell}} at {{corner}}, logic levels and leakage at every input vector
{{models}}
.include "{{netlist}}"
.param {{levels}}
{{instance}}
vvpwr vpwr 0 {vdd}
vvgnd vgnd 0 0
vvpb vpb 0 {vdd}
vvnb vnb 0 0
{{inputs}}
.option gmin=1e-15
.control
set num_threads=1
{{rows}}
quit
.endc
.end
