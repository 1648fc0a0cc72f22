# chain.v of a ring with its SPEF and SDF: UNRIPPLE_LIB, UNRIPPLE_RING (the folder) and UNRIPPLE_TOP;
# the caller fails on any warning or error and on an unannotated arc from the ring pin
read_liberty $::env(UNRIPPLE_LIB)
read_verilog [file join $::env(UNRIPPLE_RING) chain.v]
link_design $::env(UNRIPPLE_TOP)
read_spef [file join $::env(UNRIPPLE_RING) ring.spef]
report_parasitic_annotation -report_unannotated
read_sdf [file join $::env(UNRIPPLE_RING) ring.sdf]
report_annotated_delay -report_unannotated
