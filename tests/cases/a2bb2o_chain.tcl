# a2bb2o_chain.v in OpenSTA: UNRIPPLE_LIB, UNRIPPLE_TOP, and UNRIPPLE_SIDE for the side ports of
# the free chain (free, case for set_case_analysis 0, zero for set_logic_zero)
read_liberty $::env(UNRIPPLE_LIB)
read_verilog [file join [file dirname [info script]] a2bb2o_chain.v]
link_design $::env(UNRIPPLE_TOP)
set_input_transition 0.05 [get_ports in]
set_load 0.005 [get_ports out]
switch -- $::env(UNRIPPLE_SIDE) {
  free {}
  case { set_case_analysis 0 [get_ports {a2_n b1 b2}] }
  zero { set_logic_zero [get_ports {a2_n b1 b2}] }
  default { error "UNRIPPLE_SIDE is $::env(UNRIPPLE_SIDE), not free, case or zero" }
}
foreach edge {rise fall} {
  puts "out $edge"
  report_checks -from [get_ports in] -${edge}_to [get_ports out] -fields {slew cap} -digits 6 -unconstrained
}
