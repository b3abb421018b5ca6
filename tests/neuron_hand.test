# Neuron mirrors at tt, simulated gain error against the hand estimate

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here lib mirror_hand.tcl]

set points {p3 3e-6 p15 15e-6 n3 3e-6 n15 15e-6}
set quantities {id gds vds_in vds_out error_pct}

# The deck loads tt_models.spice from the folder it runs in. Models are
# included file by file because .lib costs about 4 s a deck.
proc run_deck {root folder} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set, so the models cannot be found"
    }
    file delete -force $folder
    file mkdir $folder

    set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    set channel [open [file join $folder tt_models.spice] w]
    puts $channel [join [mirror_hand::model_lines $library tt] \n]
    close $channel

    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1"
    puts $channel "set ngbehavior=hsa"
    puts $channel "set ng_nomodcheck"
    puts $channel "setcs sourcepath = ( \$sourcepath '$root' )"
    close $channel

    set deck [file join $root tests cases neuron_op.sp]
    set previous [pwd]
    cd $folder
    try {
        set code [catch {exec ngspice -b $deck 2>@1} output]
    } finally {
        cd $previous
    }
    set channel [open [file join $folder run.log] w]
    puts $channel $output
    close $channel

    if {$code} {
        error "ngspice failed, see [file join $folder run.log]"
    }
    if {[regexp -line {^\s*(Error|ERROR|Fatal).*$} $output line]} {
        error "ngspice: $line"
    }
    return $output
}

proc names {points quantities} {
    set names {}
    foreach {point current} $points {
        foreach quantity $quantities {
            lappend names ${quantity}_$point
        }
    }
    return $names
}

test neuron_hand-0 "deck runs and prints every value" -body {
    set output [run_deck $root [file join $root build tests neuron_hand]]
    set values [mirror_hand::parse $output [names $points $quantities]]
    dict size $values
} -result [llength [names $points $quantities]]

set index 0
foreach {point current} $points {
    incr index

    test neuron_hand-1.$index "$point input device carries the forced current" -body {
        expr {abs([dict get $values id_$point] / $current - 1) < 1e-3}
    } -result 1

    test neuron_hand-2.$index "$point output VDS is held near 1.65 V" -body {
        expr {abs([dict get $values vds_out_$point] - 1.65) < 5e-3}
    } -result 1

    test neuron_hand-3.$index "$point hand estimate agrees with simulation" -body {
        set hand [mirror_hand::estimate {*}[lmap quantity {id gds vds_in vds_out} {dict get $values ${quantity}_$point}]]
        set simulated [dict get $values error_pct_$point]
        if {![mirror_hand::agrees $hand $simulated]} {
            error [format "hand %.4f %% against simulated %.4f %%" $hand $simulated]
        }
        format ok
    } -result ok
}

cleanupTests
