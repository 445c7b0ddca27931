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

# the clock outputs, leaves and delay taps, as groups of ports
set groups {}
foreach group {CLK_OUT CLK_DLY} {
    set ports [get_ports -quiet ${group}*]
    if {[llength $ports] > 0} {
        dict set groups $group $ports
    }
}

# arrival at every output, by edge, latest and earliest
# An output without a path, which an unconstrained port would be, stops the run rather than drop out of the skew.
set arrivals [open $block/arrivals_$corner.txt w]
puts $arrivals "# output edge delay arrival_ns"
dict for {group ports} $groups {
    foreach edge {rise fall} {
        foreach delay {max min} {
            set paths [find_timing_paths -path_delay $delay -${edge}_to $ports -group_path_count 1000 -endpoint_path_count 1]
            if {[llength $paths] != [llength $ports]} {
                puts stderr "block/timing.tcl: [llength $paths] of the [llength $ports] $group outputs have a $delay $edge path; is each constrained in block.sdc?"
                exit 1
            }
            foreach path $paths {
                set end [lindex [get_property $path points] end]
                puts $arrivals "[get_full_name [get_property $path endpoint]] $edge $delay [get_property $end arrival]"
            }
        }
    }
}
close $arrivals

# the latest path of each group from a rising CLK, point by point
dict for {group ports} $groups {
    set worst [lindex [find_timing_paths -path_delay max -rise_from [get_ports CLK] -to $ports -group_path_count 1] 0]
    set points [open $block/path_${group}_$corner.txt w]
    puts $points "# pin arrival_ns"
    foreach point [get_property $worst points] {
        puts $points "[get_full_name [get_property $point pin]] [get_property $point arrival]"
    }
    close $points
}

# the latest path of each group as OpenSTA prints it, and any pin past its Liberty limits
set out [open $block/report_$corner.txt w]
close $out
dict for {group ports} $groups {
    report_checks -path_delay max -to $ports -fields {slew cap fanout} -digits 3 >> $block/report_$corner.txt
}
set violations "slew and capacitance violations: [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]"
puts $violations
set out [open $block/report_$corner.txt a]
puts $out $violations
close $out
report_check_types -max_slew -max_capacitance -violators >> $block/report_$corner.txt
puts "wrote $block/arrivals_$corner.txt, [join [lmap group [dict keys $groups] {string cat path_${group}_$corner.txt}] {, }] and report_$corner.txt"
