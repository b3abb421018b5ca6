# Neuron mirrors at tt, simulated gain error against the hand estimate

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join [file dirname $here] checks deck.tcl]

set points {p3 3e-6 p15 15e-6 n3 3e-6 n15 15e-6}
set quantities {id gds vds_in vds_out error_pct}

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
    set output [run_deck $root [file join $root tests cases neuron_op.sp] [file join $root build tests neuron_hand]]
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
