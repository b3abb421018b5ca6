# Hand figures of the hold cell: MIM capacitance from area and perimeter, and
# the droop of one retention case from the open switch's leakage

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks deck.tcl]
source [file join $root checks retention_hand.tcl]

set cases [file join $here cases retention]
set scratch [file join $root build tests retention_hand]
file mkdir $scratch
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit_rc [file join $pdk_root sky130A libs.tech ngspice r+c res_typical__cap_typical__lin.spice]

# kit_params

test kit-1 "the kit's typical parameters are 2.00 fF/um2 and 0.19 fF/um" -body {
    set params [retention_hand::kit_params $kit_rc]
    list [dict get $params camimc] [dict get $params cpmimc]
} -result {2.00e-15 0.19e-15}

test kit-2 "unequal values are read into the right names" -body {
    set params [retention_hand::kit_params [file join $cases params_ok.spice]]
    list [dict get $params camimc] [dict get $params cpmimc]
} -result {3.00e-15 0.5e-15}

test kit-3 "a missing file is an error" -body {
    retention_hand::kit_params [file join $cases nofile.spice]
} -returnCodes error -match glob -result {kit_params: cannot read *}

test kit-4 "a file without cpmimc is an error" -body {
    retention_hand::kit_params [file join $cases params_no_cpmimc.spice]
} -returnCodes error -match glob -result {kit_params: cpmimc is set 0 times in *}

test kit-5 "a garbled camimc is an error" -body {
    retention_hand::kit_params [file join $cases params_garbled.spice]
} -returnCodes error -result {kit_params: camimc '2.00f' is not a positive number}

test kit-6 "camimc set twice is an error" -body {
    retention_hand::kit_params [file join $cases params_twice.spice]
} -returnCodes error -match glob -result {kit_params: camimc is set 2 times in *}

# netlist_caps

test caps-1 "the hold cell's two capacitors are read in order" -body {
    retention_hand::netlist_caps [file join $root netlist weight_hold.spice]
} -result {{18.04 25.37} {51.87 25.37}}

test caps-2 "a missing netlist is an error" -body {
    retention_hand::netlist_caps [file join $cases nofile.spice]
} -returnCodes error -match glob -result {netlist_caps: cannot read *}

test caps-3 "a netlist without a capacitor is an error" -body {
    retention_hand::netlist_caps [file join $cases caps_none.spice]
} -returnCodes error -match glob -result {netlist_caps: no cap_mim_m3_1 in *}

test caps-4 "a capacitor without l is an error" -body {
    retention_hand::netlist_caps [file join $cases caps_no_length.spice]
} -returnCodes error -match glob -result {netlist_caps: no w and l in *}

test caps-5 "a garbled width is an error" -body {
    retention_hand::netlist_caps [file join $cases caps_garbled.spice]
} -returnCodes error -result {netlist_caps: w '5u0' is not a positive number}

# mim_pf

set typical [dict create camimc 2.0e-15 cpmimc 0.19e-15]

test mim-1 "10 by 10 um: 200 fF of area and 7.6 fF of perimeter" -body {
    format %.4f [retention_hand::mim_pf {{10 10}} $typical]
} -result 0.2076

test mim-2 "two capacitors add, in either order" -body {
    list [format %.4f [retention_hand::mim_pf {{10 10} {20 5}} $typical]] \
        [format %.4f [retention_hand::mim_pf {{20 5} {10 10}} $typical]]
} -result {0.4171 0.4171}

test mim-3 "no capacitor is an error" -body {
    retention_hand::mim_pf {} $typical
} -returnCodes error -result {mim_pf: no capacitors}

test mim-4 "a garbled side is an error" -body {
    retention_hand::mim_pf {{10 1O}} $typical
} -returnCodes error -result {mim_pf: l '1O' is not a positive number}

test mim-5 "a capacitor with one side is an error" -body {
    retention_hand::mim_pf {{10 10} 5} $typical
} -returnCodes error -result {mim_pf: '5' is not a pair of sides}

# droop_mv

test droop-1 "1 pA for 2 ms on 1 pF is 2 mV" -body {
    format %.4f [retention_hand::droop_mv 1e-12 2e-3 1.0]
} -result 2.0000

test droop-2 "twice the capacitance halves the droop" -body {
    format %.4f [expr {[retention_hand::droop_mv 5e-12 2e-3 2.0] / [retention_hand::droop_mv 5e-12 2e-3 4.0]}]
} -result 2.0000

test droop-3 "zero current is an error" -body {
    retention_hand::droop_mv 0 2e-3 1.0
} -returnCodes error -result {droop_mv: current '0' is not a positive number}

test droop-4 "a garbled capacitance is an error" -body {
    retention_hand::droop_mv 1e-12 2e-3 3.6p
} -returnCodes error -result {droop_mv: capacitance '3.6p' is not a positive number}

# agrees, with hand over simulated in [0.8, 1.25]

test agrees-1 "inside the limit above" -body {
    retention_hand::agrees 1.24 1.0
} -result 1

test agrees-2 "just past the limit above" -body {
    retention_hand::agrees 1.26 1.0
} -result 0

test agrees-3 "inside the limit below" -body {
    retention_hand::agrees 0.81 1.0
} -result 1

test agrees-4 "just past the limit below" -body {
    retention_hand::agrees 0.79 1.0
} -result 0

test agrees-5 "a factor of 2 is caught either way" -body {
    list [retention_hand::agrees 8.0 4.0] [retention_hand::agrees 4.0 8.0]
} -result {0 0}

test agrees-6 "an empty simulated value is an error" -body {
    retention_hand::agrees 4.0 {}
} -returnCodes error -result {agrees: simulated '' is not a positive number}

# The retention bench with the lines that signoff would put after its title:
# the supply, the models of one section of the kit's library and the cells.
# It is written to NAME.sp and run in the folder NAME.
proc bench_run {root scratch name section header} {
    set channel [open [file join $root benches retention.sp]]
    set lines [split [read $channel] \n]
    close $channel
    set deck [file join $scratch $name.sp]
    set channel [open $deck w]
    puts $channel [join [list [lindex $lines 0] ".param vdd = 3.3" ".include ${section}_models.spice" \
        {*}$header {*}[lrange $lines 1 end]] \n]
    close $channel
    run_deck $root $deck [file join $scratch $name] $section
}

# The bench on a stand-in hold cell and a stand-in load (20 fF for the
# synapse's gates): every case must print the stand-in's figures, each from
# cap_pf, the node's capacitance that the bench measures (1.03 pF). The step
# checks the times of the written and held readings, the droop that the step
# is not counted in it.
proc within {value expected relative} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

test stand-in-0 "the bench runs on the stand-in and prints six cases" -body {
    set output [bench_run $root $scratch stand_in tt \
        [list ".include [file join $root tests cases retention_stand_in.sp]"]]
    set stand_cap [retention_hand::figures $output cap_pf 1]
    llength [retention_hand::figures $output droop_mv 6]
} -result 6

test stand-in-1 "the capacitance is the stand-ins' 1.03 pF within 1 %" -body {
    within $stand_cap 1.03 0.01
} -result 1

test stand-in-2 "the write error is the stand-in's 5 mV in every case" -body {
    lmap value [retention_hand::figures $output write_error_mv 6] {within $value 5.0 0.01}
} -result {1 1 1 1 1 1}

test stand-in-3 "the step is 3.3 V times 10 fF over the node in every case, within 2 %" -body {
    set expected [expr {3.3 * 0.010 / $stand_cap * 1000}]
    lmap value [retention_hand::figures $output step_mv 6] {within $value $expected 0.02}
} -result {1 1 1 1 1 1}

test stand-in-4 "the droop is the held level's current through 1 TOhm times 2 ms over the node in every case, within 2 %" -body {
    set droops [retention_hand::figures $output droop_mv 6]
    set cases [regexp -all -line -inline {^case level \S+ parked \S+ written \S+ held (\S+) end \S+$} $output]
    if {[llength $cases] != 12} {
        error "[expr {[llength $cases] / 2}] case lines, not 6"
    }
    lmap {- held} $cases value $droops {
        within $value [retention_hand::droop_mv [expr {$held / 1e12}] 2e-3 $stand_cap] 0.02
    }
} -result {1 1 1 1 1 1}

test stand-in-5 "the step and the droop both lower VW, as the stand-in makes them" -body {
    set falls {}
    foreach {- written held end} [regexp -all -line -inline {^case level \S+ parked \S+ written (\S+) held (\S+) end (\S+)$} $output] {
        lappend falls [expr {$held < $written && $end < $held}]
    }
    set falls
} -result {1 1 1 1 1 1}

# The retention bench itself, on the schematic at sf and 85 C

test hand-0 "the bench runs at sf 85 C and prints one capacitance and six droops" -body {
    set cells {}
    foreach cell {synapse neuron multiplier weight_hold} {
        lappend cells ".include netlist/$cell.spice"
    }
    set bench [bench_run $root $scratch bench sf [list ".temp 85" {*}$cells]]
    set cap_pf [retention_hand::figures $bench cap_pf 1]
    set droops [retention_hand::figures $bench droop_mv 6]
    llength $droops
} -result 6

test hand-1 "the held node's capacitance agrees with area and perimeter at the kit's parameters" -body {
    set hand [retention_hand::mim_pf [retention_hand::netlist_caps [file join $root netlist weight_hold.spice]] \
        [retention_hand::kit_params $kit_rc]]
    if {![retention_hand::agrees $hand $cap_pf]} {
        error [format "hand %.4f pF against simulated %.4f pF" $hand $cap_pf]
    }
    format ok
} -result ok

# The fifth case is 3.0 V stored with WBL parked at 0 V.
test hand-2 "the droop at 3.0 V stored, WBL at 0 V, agrees with leakage times 2 ms over the capacitance" -body {
    set output [run_deck $root [file join $here cases retention_leak_op.sp] [file join $scratch leak] sf]
    set leak [retention_hand::figures $output leak_a 1]
    set hand [retention_hand::droop_mv $leak 2e-3 $cap_pf]
    set simulated [lindex $droops 4]
    # the leakage leaves VW, so the held level must fall
    if {![regexp -line {^case level 3.0 parked 0 written \S+ held (\S+) end (\S+)$} $bench -> held end]} {
        error "no case line for 3.0 V stored, WBL at 0 V"
    }
    if {!($end < $held)} {
        error "the held level rose from $held to $end V against a leakage out of VW"
    }
    if {![retention_hand::agrees $hand $simulated]} {
        error [format "hand %.3f mV against simulated %.3f mV" $hand $simulated]
    }
    format ok
} -result ok

cleanupTests
