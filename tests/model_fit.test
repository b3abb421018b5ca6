# The Verilog-A model's fit (model/fit.tcl): its reading of the runs, its
# law, and its return of known parameters

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
set work [file join $root build tests model_fit]
file delete -force $work
file mkdir $work

set sizes [fit::sizes [file join $root netlist otanps_sizes.spice]]
# A law to make grids from: the built-in start, a plausible typical tile
set known [fit::synapse_params $sizes $fit::synapse_names $fit::synapse_start]

# The grid and node lines of one run of the law at one supply, with the
# neuron's inputs held at A = 2.3 V and B = 0.4 V
proc law_lines {p vdd temp} {
    set points {}
    foreach vin $fit::inputs {
        for {set step 0} {$step <= 33} {incr step} {
            lappend points [list $vdd $vin [format %.1f [expr {$step * 0.1}]] 0.0 1.0 2.3 0.4 0.0]
        }
    }
    set lines {}
    foreach point $points model [fit::predict $p $points $temp] {
        lassign $point - vin vw
        lassign $model current t supply
        lappend lines "grid: $vin $vw [format %.9e $current]" "node: $vin $vw [format %.6f $t] 2.3 0.4 [format %.9e $supply]"
    }
    return $lines
}

set lines [law_lines $known 3.3 27]

test grid-1 {a whole grid of the law reads as 170 points} -body {
    llength [fit::grid [join $lines \n] 3.3]
} -result 170

test grid-2 {a missing point stops the fit} -body {
    fit::grid [join [lreplace $lines 40 40] \n] 3.3
} -returnCodes error -match glob -result {grid: the point Vin = * is missing}

test grid-3 {a point given twice stops the fit} -body {
    fit::grid [join [linsert $lines 0 [lindex $lines 40]] \n] 3.3
} -returnCodes error -match glob -result {grid: the point Vin = * is there twice}

test grid-4 {a garbled grid line stops the fit} -body {
    fit::grid [join [lreplace $lines 0 0 "grid: 1.55 0.0 2.3e-6x"] \n] 3.3
} -returnCodes error -match glob -result {*holds '2.3e-6x', which is not a number}

test grid-5 {a grid line with a field too few stops the fit} -body {
    fit::grid [join [lreplace $lines 0 0 "grid: 1.55 2.3e-6"] \n] 3.3
} -returnCodes error -match glob -result {*does not hold 3 fields}

test grid-6 {a point without its node line stops the fit} -body {
    fit::grid [join [lreplace $lines 1 1] \n] 3.3
} -returnCodes error -match glob -result {grid: the node line of Vin = * is missing}

test grid-7 {a point off the grid stops the fit} -body {
    fit::grid [join [concat $lines [list "grid: 1.65 3.4 1e-7" "node: 1.65 3.4 0.6 2.3 0.4 5e-6"]] \n] 3.3
} -returnCodes error -match glob -result {grid: points off the grid: *}

test grid-8 {a run with no grid lines stops the fit} -body {
    fit::grid "nothing here" 3.3
} -returnCodes error -result {read: no 'grid' lines}

test read-1 {a missing run log stops the fit} -body {
    fit::run_log $work bilinear tt 3.3
} -returnCodes error -match glob -result {read: cannot read *tt_vdd_3.3/run.log}

test caps-1 {the three input capacitances are read} -body {
    dict get [fit::caps "cap: vw 4e-14\ncap: vin 3.5e-13\ncap: vref 3.6e-13"] vin
} -result 3.5e-13

test caps-2 {a missing capacitance stops the fit} -body {
    fit::caps "cap: vw 4e-14\ncap: vin 3.5e-13"
} -returnCodes error -result {caps: no capacitance of vref}

test caps-3 {a capacitance of an unknown pin stops the fit} -body {
    fit::caps "cap: vx 4e-14"
} -returnCodes error -match glob -result {*holds 'vx' where one of vw vin vref belongs}

test poles-1 {the -3 dB points at Vin = Vref are taken, in Hz} -body {
    set poles [fit::poles "pole: 3.3 1.60 2.1\npole: 3.3 1.65 2.9\npole: 0 1.65 3.1\npole: 0 1.70 4.3"]
    list [dict get $poles n] [dict get $poles p]
} -result {2900000.0 3100000.0}

test poles-2 {a missing side stops the fit} -body {
    fit::poles "pole: 3.3 1.65 2.9"
} -returnCodes error -match glob -result {poles: no -3 dB point at Vin = Vref on the P side}

test sweep-1 {a sweep with one side missing stops the fit} -body {
    fit::sweep [join [lmap i {1 2 3 4 5} {format "sweep: p %de-6 2.0 %de-6" $i $i}] \n]
} -returnCodes error -result {sweep: fewer than five points on side n}

test sizes-1 {the widths over lengths follow the sizing parameters} -body {
    list [format %.6f [dict get $sizes wl1]] [dict get $sizes wl4] [dict get $sizes wl13] [dict get $sizes wl9]
} -result {0.023333 6.0 15.0 4.0}

test sizes-3 {a width that is not a multiple of its length is not cut to a whole number} -body {
    set path [file join $work sizes_odd.spice]
    set channel [open $path w]
    puts $channel ".param w_m1=0.42 l_m1u=3 w_m8=0.6 l_m8u=2.5 w_m9=2 l_m9=2 w_m11=2 l_m11=2 w_m4=25 l_m4=4 w_m13=60 l_m13=4"
    close $channel
    dict get [fit::sizes $path] wl4
} -result 6.25

test sizes-4 {a missing sizing file stops the fit} -body {
    fit::sizes [file join $work none.spice]
} -returnCodes error -match glob -result {read: cannot read *none.spice}

test sizes-2 {a sizing file without a parameter stops the fit} -body {
    set path [file join $work sizes.spice]
    set channel [open $path w]
    puts $channel ".param w_m1=0.42 l_m1u=3"
    close $channel
    fit::sizes $path
} -returnCodes error -match glob -result {sizes: * has no number for w_m8}

# Kirchhoff's law at T holds at the solved tail, and the net current into
# T falls as T rises, on both sides of the solution
test law-1 {the solved tail balances the currents into T} -body {
    set ut [fit::ut 27]
    set replicas [fit::replicas $known 3.3 $ut]
    set results {}
    foreach vw {0.0 1.6 1.7 3.3} {
        set t [fit::tail $known $replicas 3.3 $vw 1.75 2.3 0.4 1.65 $ut 1.0]
        set here [lindex [fit::currents $known $replicas 3.3 $vw 1.75 2.3 0.4 1.65 $t $ut] 0]
        set below [lindex [fit::currents $known $replicas 3.3 $vw 1.75 2.3 0.4 1.65 [expr {$t - 0.01}] $ut] 0]
        set above [lindex [fit::currents $known $replicas 3.3 $vw 1.75 2.3 0.4 1.65 [expr {$t + 0.01}] $ut] 0]
        lappend results [expr {abs($here) < 1e-12 && $below > 0 && $above < 0}]
    }
    set results
} -result {1 1 1 1}

# The law's signs: the output has the sign of (Vw - Vref)(Vin - Vref) at
# the four corners of the input square, and its magnitude is of the tile's
# full scale (between 0.5 and 5 uA)
test law-2 {the law multiplies in four quadrants} -body {
    set points {}
    foreach vw {0.0 3.3} {
        foreach vin {1.55 1.75} {
            lappend points [list 3.3 $vin $vw 0 1.0 2.3 0.4 0]
        }
    }
    lmap point $points model [fit::predict $known $points 27] {
        lassign $point - vin vw
        set current [lindex $model 0]
        expr {$current * ($vw - 1.65) * ($vin - 1.65) > 0 && abs($current) > 0.5e-6 && abs($current) < 5e-6}
    }
} -result {1 1 1 1}

# A grid made from the law gives its parameters back: four of them start
# 5 % to 10 % away and the rest are held at the law's values
test fit-1 {a grid of a known law gives its parameters back} -body {
    set points [fit::grid [join $lines \n] 3.3]
    set names {vtn kpn vtp kpp}
    set start {0.90 1.2e-4 1.05 3.5e-5}
    set fitted [fit::synapse $points 27 $known $names $start {0.3 1e-6 0.3 1e-6} {1.6 5e-4 1.6 5e-4}]
    lmap name $names {
        expr {abs([dict get $fitted $name] / [dict get $known $name] - 1) < 1e-3}
    }
} -result {1 1 1 1}

# The largest miss, in percent of each supply's full scale
proc shifted_points {shifts} {
    global lines
    set points [fit::grid [join $lines \n] 3.3]
    foreach {index percent} $shifts {
        set point [lindex $points $index]
        set scale [dict get [fit::full_scales $points] 3.3]
        lset points $index 3 [expr {[lindex $point 3] + $percent / 100.0 * $scale}]
    }
    return $points
}

test miss-1 {a point 5.01 % of full scale off is reported past the 5 % limit} -body {
    # point 75 is Vin = 1.65 V, Vw = 0.7 V, far from full scale, so the shift
    # does not move the full scale
    set miss [fit::largest_miss $known [shifted_points {75 5.01}] 27]
    list [format %.2f [lindex $miss 0]] [expr {[lindex $miss 0] > 5}] [lrange $miss 1 end]
} -result {5.01 1 {3.3 1.65 0.7}}

test miss-2 {the larger of two unequal misses is reported, first order} -body {
    set miss [fit::largest_miss $known [shifted_points {75 3.0 76 4.0}] 27]
    list [format %.2f [lindex $miss 0]] [lindex $miss 3]
} -result {4.00 0.8}

test miss-3 {the larger of two unequal misses is reported, second order} -body {
    set miss [fit::largest_miss $known [shifted_points {75 4.0 76 3.0}] 27]
    list [format %.2f [lindex $miss 0]] [lindex $miss 3]
} -result {4.00 0.7}

test card-1 {a card reads back the values written into it} -body {
    set path [file join $work card.spice]
    set channel [open $path w]
    puts $channel ".model ascot_synapse_tt ascot_synapse\n+ vtn=0.85 kpn=1.1e-04\n+ cw=4e-14\n.model ascot_neuron_tt ascot_neuron\n+ vtp=0.95"
    close $channel
    list [fit::read_card $path ascot_synapse] [fit::read_card $path ascot_neuron]
} -result {{vtn 0.85 kpn 1.1e-04 cw 4e-14} {vtp 0.95}}

test card-2 {a garbled card stops the fit} -body {
    set path [file join $work garbled.spice]
    set channel [open $path w]
    puts $channel ".model ascot_synapse_tt ascot_synapse\n+ vtn=0.85x"
    close $channel
    fit::read_card $path ascot_synapse
} -returnCodes error -match glob -result {card: 'vtn=0.85x' in * is not name=number}

test card-4 {a card is found by its name} -body {
    fit::read_card [file join $work card.spice] ascot_neuron_tt -named
} -result {vtp 0.95}

test card-3 {a file without the model's card stops the fit} -body {
    fit::read_card [file join $work card.spice] ascot_other
} -returnCodes error -match glob -result {card: * has no .model card of ascot_other}

test usage-1 {the command without its options stops} -body {
    exec tclsh [file join $root model fit.tcl] --data $work 2>@1
} -returnCodes error -match glob -result {fit: usage: *}

cleanupTests
