# OpenRCX extraction and OpenSTA setup and hold of a routed brickslice block at one corner

# from the Makefile
set design $::env(DESIGN)
set odb $::env(ODB)
set sdc $::env(SDC)
set out $::env(OUT)
set rcx_rules $::env(RCX_RULES)
set liberty $::env(LIBERTY)
set corner $::env(CORNER)
set spef $out/${design}_$corner.spef
puts "corner $corner"
puts "block $design"
puts "sdc $sdc"
puts "rules $rcx_rules"

# inputs
define_corners $corner
read_liberty -corner $corner $liberty
read_db $odb

# parasitics
# The platform's rules hold one process corner, model index 0.
define_process_corner -ext_model_index 0 nominal
extract_parasitics -ext_model_file $rcx_rules
write_spef $spef
read_spef -corner $corner $spef

# The SDC takes its clock period from the corner variable.
read_sdc $sdc

# reports
foreach clock [all_clocks] {
    puts [format "clock %s period %.4f" [get_name $clock] [get_property $clock period]]
}
report_parasitic_annotation -report_unannotated
report_checks -corner $corner -path_delay max -digits 4
report_checks -corner $corner -path_delay min -digits 4
check_setup -verbose
report_checks -corner $corner -path_delay max -group_path_count 100 -endpoint_path_count 1 \
    -format full_clock_expanded -fields {slew cap input_pins} -digits 4 > $out/${design}_${corner}_setup.rpt
puts "end of corner $corner"
