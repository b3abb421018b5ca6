# Layout build, run in Magic with the sky130A rc file; ASCOT_CELLS names the cells
drc off
snap internal
set here [file dirname [file normalize [info script]]]
source [file join $here ascot.tcl]

set status 0
foreach cell $env(ASCOT_CELLS) {
    if {[catch {source [file join $here cells $cell.tcl]} message]} {
        puts stderr "layout: $cell failed: $message\n$::errorInfo"
        set status 1
        break
    }
    puts "layout: built $cell"
}
exit $status
