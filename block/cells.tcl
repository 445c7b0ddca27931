# scant block: each cell's GDS from its Magic layout

foreach name {MAG GDS CELLS} {
    if {![info exists ::env($name)]} {
        puts "SCANT-ERROR: $name is not set"
        quit -noprompt
    }
}
file mkdir $::env(GDS)
addpath $::env(MAG)
gds compress 0
foreach cell $::env(CELLS) {
    if {[catch {load $cell -silent; gds write $::env(GDS)/$cell.gds} message]} {
        puts "SCANT-ERROR: $cell: $message"
        quit -noprompt
    }
    puts "wrote $::env(GDS)/$cell.gds"
}
puts SCANT-DONE
quit -noprompt
