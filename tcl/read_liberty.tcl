# reads every Liberty named in UNRIPPLE_LIBS; the caller fails on any warning or error printed
foreach library [split $::env(UNRIPPLE_LIBS)] {
  if {$library eq ""} { continue }
  read_liberty $library
  puts "read $library"
}
