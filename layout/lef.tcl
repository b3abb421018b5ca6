# LEF abstracts of the placed blocks, run in Magic with the sky130A rc file
drc off
source [file join [file dirname [file normalize [info script]]] pins.tcl]
set mag_dir [expr {[info exists env(ASCOT_MAG)] ? $env(ASCOT_MAG) : "build/mag"}]
set lef_dir [expr {[info exists env(ASCOT_LEF)] ? $env(ASCOT_LEF) : "build/lef"}]
set cells [expr {[info exists env(ASCOT_LEF_CELLS)] ? $env(ASCOT_LEF_CELLS) : ""}]
if {[llength $cells] == 0} {
    puts "lef: ASCOT_LEF_CELLS names no cells"
    exit 1
}

file mkdir $lef_dir
addpath $mag_dir
set status 0
foreach cell $cells {
    if {![file isfile [file join $mag_dir $cell.mag]]} {
        puts "lef: $cell failed: [file join $mag_dir $cell.mag] is missing"
        set status 1
        break
    }
    load $cell
    box 0 0 0 0

    # The kinds are set in memory only, so the built .mag is left as drawn.
    set count 0
    if {[catch {
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            set name [port $index name]
            lassign [pins::lookup $cell $name] direction use
            port $name class $direction
            port $name use $use
            incr count
            if {$index == [port last]} {
                break
            }
        }
    } message]} {
        puts "lef: $cell failed: $message"
        set status 1
        break
    }
    if {$count == 0} {
        puts "lef: $cell failed: no ports"
        set status 1
        break
    }

    lef write [file join $lef_dir $cell.lef] -hide
    puts "lef: wrote $cell ($count pins)"
}
exit $status
