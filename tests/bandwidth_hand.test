# Bandwidth testbench on stand-in poles, and the mirror-pole hand estimate against the schematic at tt

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks deck.tcl]
source [file join $root checks bandwidth_hand.tcl]

set scratch [file join $root build tests bandwidth_hand]
file mkdir $scratch

# The real testbench with a stand-in multiplier, written next to its run folder
# because run_deck empties the folder it runs in.
proc stand_in_run {root scratch name stand_in {pole_hz 0}} {
    set channel [open [file join $root benches bandwidth.sp]]
    set lines [split [read $channel] \n]
    close $channel

    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts $channel [join [list [lindex $lines 0] ".param vdd = 3.3" ".param pole_hz = $pole_hz" \
        ".include [file join $root tests cases $stand_in]" {*}[lrange $lines 1 end]] \n]
    close $channel
    run_deck $root $deck [file join $scratch $name]
}

proc run_log {scratch name} {
    set channel [open [file join $scratch $name run.log]]
    set text [read $channel]
    close $channel
    return $text
}

proc numbers_printed {text name} {
    llength [regexp -all -line -inline "^\\s*$name = \[-+0-9.eE\]+\\s*\$" $text]
}

# estimate

test estimate-1 "sqrt(2) gm / (2 pi C) in MHz" -body {
    format %.4f [bandwidth_hand::estimate 10e-6 0.5e-12]
} -result 4.5016

test estimate-2 "twice the capacitance halves the estimate" -body {
    format %.4f [expr {[bandwidth_hand::estimate 10e-6 0.5e-12] / [bandwidth_hand::estimate 10e-6 1e-12]}]
} -result 2.0000

test estimate-3 "zero gm is an error" -body {
    bandwidth_hand::estimate 0 0.5e-12
} -returnCodes error -result {estimate: gm '0' is not a positive number}

test estimate-4 "negative capacitance is an error" -body {
    bandwidth_hand::estimate 10e-6 -0.5e-12
} -returnCodes error -result {estimate: capacitance '-0.5e-12' is not a positive number}

test estimate-5 "a garbled capacitance is an error" -body {
    bandwidth_hand::estimate 10e-6 0.5p
} -returnCodes error -result {estimate: capacitance '0.5p' is not a positive number}

test estimate-6 "an empty gm is an error" -body {
    bandwidth_hand::estimate "" 0.5e-12
} -returnCodes error -result {estimate: gm '' is not a positive number}

# agrees, with hand over simulated in [0.8, 1.25]

test agrees-1 "equal values agree" -body {
    bandwidth_hand::agrees 4.0 4.0
} -result 1

test agrees-2 "inside the limit above" -body {
    bandwidth_hand::agrees 1.24 1.0
} -result 1

test agrees-3 "just past the limit above" -body {
    bandwidth_hand::agrees 1.26 1.0
} -result 0

test agrees-4 "inside the limit below" -body {
    bandwidth_hand::agrees 0.81 1.0
} -result 1

test agrees-5 "just past the limit below" -body {
    bandwidth_hand::agrees 0.79 1.0
} -result 0

test agrees-6 "a factor of 2 is caught either way" -body {
    list [bandwidth_hand::agrees 8.0 4.0] [bandwidth_hand::agrees 4.0 8.0]
} -result {0 0}

test agrees-7 "a lost sqrt(2) is caught" -body {
    bandwidth_hand::agrees [expr {4.0 / sqrt(2.0)}] 4.0
} -result 0

test agrees-8 "zero simulated bandwidth is an error" -body {
    bandwidth_hand::agrees 4.0 0
} -returnCodes error -result {agrees: simulated '0' is not a positive number}

test agrees-9 "a garbled hand value is an error" -body {
    bandwidth_hand::agrees 4.0x 4.0
} -returnCodes error -result {agrees: hand '4.0x' is not a positive number}

# figures

set six [join [lrepeat 6 "f3db                =  3.00e+06\nf3db_mhz = 3.0"] \n]

test figures-1 "six values are read and the meas lines are passed over" -body {
    bandwidth_hand::figures $six f3db_mhz 6
} -result {3.0 3.0 3.0 3.0 3.0 3.0}

test figures-2 "values keep their order" -body {
    bandwidth_hand::figures "f3db_mhz = 2.99\nNote: x\nf3db_mhz = 8.23E+00\n" f3db_mhz 2
} -result {2.99 8.23}

test figures-3 "a missing value is an error" -body {
    bandwidth_hand::figures [join [lrange [split $six \n] 0 end-1] \n] f3db_mhz 6
} -returnCodes error -result {figures: f3db_mhz is printed 5 times, not 6}

test figures-4 "an empty value from a failed measure is an error" -body {
    bandwidth_hand::figures "f3db_mhz = 2.99\nf3db_mhz = \n" f3db_mhz 2
} -returnCodes error -result {figures: f3db_mhz = '' is not a number}

test figures-5 "a garbled value is an error" -body {
    bandwidth_hand::figures "f3db_mhz = 2.99\nf3db_mhz = 3.1x\n" f3db_mhz 2
} -returnCodes error -result {figures: f3db_mhz = '3.1x' is not a number}

test figures-6 "nan is an error" -body {
    bandwidth_hand::figures "f3db_mhz = nan\n" f3db_mhz 1
} -returnCodes error -result {figures: f3db_mhz = 'nan' is not a number}

test figures-7 "empty output is an error" -body {
    bandwidth_hand::figures "" f3db_mhz 6
} -returnCodes error -result {figures: f3db_mhz is printed 0 times, not 6}

# testbench on stand-in poles

# The sweep runs from 100 Hz to 10 GHz and the low end may move 0.1 dB by
# 1 kHz, which a single pole does at 6.55 kHz. Poles at 7 kHz and 2 GHz lie
# just inside those ends, and 6 kHz and 20 GHz just outside.
set index 0
foreach pole_hz {7e3 3e6 2e9} {
    incr index
    test bench-1.$index "a pole at $pole_hz Hz is reported at all six points within 2 %" -body {
        set output [stand_in_run $root $scratch pole_$index bandwidth_one_pole.sp $pole_hz]
        set values [bandwidth_hand::figures $output f3db_mhz 6]
        set expected [expr {$pole_hz / 1e6}]
        lmap value $values {expr {abs($value / $expected - 1) < 0.02}}
    } -result {1 1 1 1 1 1}
}

test bench-2.1 "a pole past the top of the sweep fails the run and prints no value" -body {
    set code [catch {stand_in_run $root $scratch pole_above bandwidth_one_pole.sp 20e9} message]
    list $code [string match *ngspice* $message] [numbers_printed [run_log $scratch pole_above] f3db_mhz]
} -result {1 1 0}

test bench-2.2 "a pole below the flat low end fails the run and prints no value" -body {
    set code [catch {stand_in_run $root $scratch pole_below bandwidth_one_pole.sp 6e3} message]
    list $code [string match *ngspice* $message] [numbers_printed [run_log $scratch pole_below] f3db_mhz]
} -result {1 1 0}

# Only the three Vw = 3.3 V points come before the flat ones, so a stale
# measure would show up as more than three values.
test bench-2.3 "a flat response after a measured one fails and repeats no value" -body {
    set code [catch {stand_in_run $root $scratch weight_pole bandwidth_weight_pole.sp} message]
    list $code [string match *ngspice* $message] [numbers_printed [run_log $scratch weight_pole] f3db_mhz]
} -result {1 1 3}

# schematic multiplier at tt

set names {id_a gm_a c_a f3db_a_mhz id_b gm_b c_b f3db_b_mhz}

test hand-0 "the operating-point deck runs and prints every value" -body {
    set output [run_deck $root [file join $root tests cases bandwidth_op.sp] [file join $scratch op]]
    set values [mirror_hand::parse $output $names]
    dict size $values
} -result [llength $names]

foreach {node steering} {a "Vw = 3.3 V, mirror M6/M7" b "Vw = 0 V, mirror M15/M16"} {
    test hand-1.$node "node [string toupper $node] ($steering) hand estimate agrees with simulation" -body {
        set hand [bandwidth_hand::estimate [dict get $values gm_$node] [dict get $values c_$node]]
        set simulated [dict get $values f3db_${node}_mhz]
        if {![bandwidth_hand::agrees $hand $simulated]} {
            error [format "hand %.3f MHz against simulated %.3f MHz" $hand $simulated]
        }
        format ok
    } -result ok
}

cleanupTests
