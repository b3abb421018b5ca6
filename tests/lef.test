# LEF writer: each pin's direction and use, and the inputs it refuses

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
cd $root
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]]
set work [file join $root build tests lef]
file delete -force $work
file mkdir $work

# Runs layout/lef.tcl on the named cells; returns the exit status and the
# script's own lines
proc write_lef {cells {mag_dir build/mag}} {
    set ::env(ASCOT_LEF_CELLS) $cells
    set ::env(ASCOT_MAG) $mag_dir
    set ::env(ASCOT_LEF) $::work
    set status [catch {exec {*}$::magic layout/lef.tcl < /dev/null 2>@1} output]
    set lines [lsearch -all -inline -regexp [split $output \n] {^lef:}]
    list $status $lines
}

# DIRECTION and USE of one pin of a written LEF
proc kind {cell pin} {
    set channel [open [file join $::work $cell.lef]]
    set text [read $channel]
    close $channel
    if {![regexp "PIN $pin\\s+DIRECTION (\\S+) ;\\s+USE (\\S+) ;" $text -> direction use]} {
        return "no kind"
    }
    list $direction $use
}

test lef-1.1 "the blocks are written" -body {
    write_lef {synapse neuron weight_hold}
} -result {0 {{lef: wrote synapse (8 pins)} {lef: wrote neuron (5 pins)} {lef: wrote weight_hold (5 pins)}}}

test lef-1.2 "supplies are power and ground" -body {
    list [kind synapse VDD] [kind synapse VSS] [kind weight_hold VDD] [kind weight_hold VSS]
} -result {{INOUT POWER} {INOUT GROUND} {INOUT POWER} {INOUT GROUND}}

test lef-1.3 "a synapse's A, B and C leave it, a neuron's A and B enter it" -body {
    list [kind synapse A] [kind synapse C] [kind neuron A] [kind neuron B] [kind neuron C]
} -result {{OUTPUT ANALOG} {OUTPUT ANALOG} {INPUT ANALOG} {INPUT ANALOG} {OUTPUT ANALOG}}

test lef-1.4 "VW enters the synapse and leaves the hold cell" -body {
    list [kind synapse VW] [kind weight_hold VW] [kind weight_hold WE] [kind weight_hold WBL]
} -result {{INPUT ANALOG} {OUTPUT ANALOG} {INPUT SIGNAL} {INPUT ANALOG}}

test lef-2.1 "a cell whose ports have no kind" -body {
    write_lef grid_device_1
} -match glob -result {1 {{lef: grid_device_1 failed: no direction and use for pin * of grid_device_1}}}

test lef-2.2 "a missing layout" -body {
    write_lef synapse [file join $work nomag]
} -match glob -result {1 {{lef: synapse failed: */nomag/synapse.mag is missing}}}

cleanupTests
