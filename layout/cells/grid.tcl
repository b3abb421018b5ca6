# Parameter grid: a sample cell for every set of layout/grid_sets.tcl
source [file join [file dirname [info script]] .. samples.tcl]
source [file join [file dirname [info script]] .. grid.tcl]

set failures {}
foreach set [grid::read [file join [file dirname [info script]] .. grid_sets.tcl]] {
    lassign $set name primitive parameters
    set proc [dict get {device sample_device mirror sample_mirror pair_cc sample_pair
        device_array sample_array guard_ring sample_ring} $primitive]
    if {[catch {$proc $name {*}$parameters} message]} {
        lappend failures "$name ($primitive $parameters): $message"
        continue
    }
    puts "layout: built $name"
}
if {[llength $failures] > 0} {
    error "[llength $failures] grid sets failed:\n[join $failures \n]"
}
