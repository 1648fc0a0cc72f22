# OpenSTA's prediction of a ring from chain.v, the ring opened at stage 0's input: the rise path
# plus the fall path from in to out is the period, which then clocks report_power with the chain's
# input at two transitions a period and every other input still. OpenSTA cannot time the closed
# ring, because it has no start point and the levelizer cuts the loop where it likes.
#   UNRIPPLE_RING   the ring folder
#   UNRIPPLE_TOP    the chain's module
#   UNRIPPLE_SDF    1 to annotate ring.sdf, 0 for OpenSTA's own delay calculation
#   UNRIPPLE_SPEF   1 to read ring.spef, 0 to time from the Liberty alone with UNRIPPLE_NET_LOADS
#   UNRIPPLE_NET_LOADS  pairs of a net and its wire capacitance, such as "n0 0.005 n1 0.005"
#   UNRIPPLE_PIN_RISE, UNRIPPLE_PIN_FALL    stage 0's pin load on the output port
#   UNRIPPLE_SLEW_RISE, UNRIPPLE_SLEW_FALL  the ring's steady slews on the input port
#   UNRIPPLE_TIED   the side inputs and their levels, such as "B 1 C 1"
set ring $::env(UNRIPPLE_RING)
read_liberty [file join $ring ring_cells.lib]
read_verilog [file join $ring chain.v]
link_design $::env(UNRIPPLE_TOP)
if {$::env(UNRIPPLE_SPEF)} {
  read_spef [file join $ring ring.spef]
} else {
  foreach {net cap} $::env(UNRIPPLE_NET_LOADS) {
    set_load $cap [get_nets $net]
  }
}
if {$::env(UNRIPPLE_SDF)} {
  read_sdf [file join $ring ring.sdf]
}
set_load -rise -pin_load $::env(UNRIPPLE_PIN_RISE) [get_ports out]
set_load -fall -pin_load $::env(UNRIPPLE_PIN_FALL) [get_ports out]
set_input_transition -rise $::env(UNRIPPLE_SLEW_RISE) [get_ports in]
set_input_transition -fall $::env(UNRIPPLE_SLEW_FALL) [get_ports in]

proc path_arrival {edge} {
  set ends [find_timing_paths -${edge}_from [get_ports in] -to [get_ports out] -unconstrained]
  if {[llength $ends] != 1} {
    error "[llength $ends] ${edge} paths from in to out"
  }
  set points [get_property [lindex $ends 0] points]
  return [get_property [lindex $points end] arrival]
}

set rise [path_arrival rise]
set fall [path_arrival fall]
puts "unripple rise_path $rise"
puts "unripple fall_path $fall"

# power at the period just found
create_clock -name ring -period [expr {$rise + $fall}]
set_power_activity -input -activity 0
set_power_activity -input_ports [get_ports in] -activity 2 -duty 0.5
# OpenSTA takes a pin tied to a rail as an input of duty 0.5, which halves the activity at every
# stage of a nand2 ring, so each side input is given the duty of its level
foreach {pin level} $::env(UNRIPPLE_TIED) {
  set_power_activity -pins [get_pins */$pin] -activity 0 -duty $level
}
report_power -digits 9
