# scant block: timing at one corner

foreach name {BLOCK VIEWS CORNER RULES} {
    if {![info exists ::env($name)]} {
        puts stderr "block/timing.tcl: $name is not set"
        exit 1
    }
}
set block $::env(BLOCK)
set corner $::env(CORNER)

# load the routed block at the corner
read_db $block/6_final.odb
read_liberty $::env(VIEWS)/lib/scant_$corner.lib
read_sdc [file dirname [info script]]/block.sdc

# extract its wires with the kit's rules
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RULES)
write_spef $block/6_final_$corner.spef
read_spef $block/6_final_$corner.spef

# arrival at every output, by edge, latest and earliest
set arrivals [open $block/arrivals_$corner.txt w]
puts $arrivals "# output edge delay arrival_ns"
set outputs [get_ports CLK_OUT*]
foreach edge {rise fall} {
    foreach delay {max min} {
        foreach path [find_timing_paths -path_delay $delay -${edge}_to $outputs -group_path_count 1000 -endpoint_path_count 1] {
            set end [lindex [get_property $path points] end]
            puts $arrivals "[get_full_name [get_property $path endpoint]] $edge $delay [get_property $end arrival]"
        }
    }
}
close $arrivals

# the latest path from a rising CLK, point by point
set worst [lindex [find_timing_paths -path_delay max -rise_from [get_ports CLK] -to $outputs -group_path_count 1] 0]
set points [open $block/path_$corner.txt w]
puts $points "# pin arrival_ns"
foreach point [get_property $worst points] {
    puts $points "[get_full_name [get_property $point pin]] [get_property $point arrival]"
}
close $points

# the path as OpenSTA prints it, and any pin past its Liberty limits
report_checks -path_delay max -fields {slew cap fanout} -digits 3 > $block/report_$corner.txt
set violations "slew and capacitance violations: [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"
puts $violations
set out [open $block/report_$corner.txt a]
puts $out $violations
close $out
report_check_types -max_slew -max_capacitance -violators >> $block/report_$corner.txt
puts "wrote $block/arrivals_$corner.txt, path_$corner.txt and report_$corner.txt"
