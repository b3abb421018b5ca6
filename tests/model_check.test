# The model benches' post script (checks/model.tcl)

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks model.tcl]
set work [file join $root build tests model_check]
file delete -force $work
file mkdir $work

# A run log of the model bench: the extracted grid is 2 uA (Vin - Vref) /
# 0.1 V at every weight, so full scale is 2 uA; the model at tt misses by
# the fractions of full scale in misses (a dict from {vin vw} to percent),
# and the model at ss_hot matches exactly.
proc bench_log {misses {extra {}}} {
    set lines {}
    foreach vin {1.55 1.65 1.75} {
        foreach vw {0 1.6 3.3} {
            set value [expr {2e-6 * ($vin - 1.65) / 0.1}]
            set miss [expr {[dict exists $misses [list $vin $vw]] ? [dict get $misses [list $vin $vw]] : 0.0}]
            lappend lines "grid: $vin $vw $value"
            lappend lines "supply: extracted $vin $vw 6e-6"
            lappend lines "model: tt $vin $vw [expr {$value + $miss / 100.0 * 2e-6}]"
            lappend lines "supply: tt $vin $vw 6.3e-6"
            lappend lines "model: ss_hot $vin $vw $value"
            lappend lines "supply: ss_hot $vin $vw 6e-6"
        }
    }
    lappend lines "pole: extracted 3.3 2.9e6" "pole: tt 3.3 3.19e6" "pole: ss_hot 3.3 2.9e6"
    lappend lines "pole: extracted 0 3.1e6" "pole: tt 0 2.79e6" "pole: ss_hot 0 3.1e6"
    return [join [concat $lines $extra] \n]
}

proc figures_at {text corner} {
    set result [model_check::figures model $text $corner]
    set figures [lindex $result 0]
    list [lmap {name value} $figures {format "%s %.3f" $name $value}] [lindex $result 1]
}

test model-1 {a model that matches has no miss} -body {
    figures_at [bench_log {}] ss_hot
} -result {{{error_pct 0.000} {supply_error_pct 0.000} {f3db_error_pct 0.000} {f3db_error_pct 0.000}} {1.55 0}}

test model-2 {a point 5.01 % of full scale off is reported past the 5 % limit} -body {
    figures_at [bench_log {{1.65 1.6} 5.01}] tt
} -result {{{error_pct 5.010} {supply_error_pct 5.000} {f3db_error_pct 10.000} {f3db_error_pct -10.000}} {1.65 1.6}}

test model-3 {the larger of two unequal misses is reported, first order} -body {
    lindex [figures_at [bench_log {{1.55 0} 3.0 {1.75 3.3} -4.0}] tt] 0 0
} -result {error_pct 4.000}

test model-4 {the larger of two unequal misses is reported, second order} -body {
    lindex [figures_at [bench_log {{1.55 0} -4.0 {1.75 3.3} 3.0}] tt] 0 0
} -result {error_pct 4.000}

test model-5 {the corner's own model set is the one judged} -body {
    list [lindex [figures_at [bench_log {{1.65 1.6} 7.0}] tt] 0 0] [lindex [figures_at [bench_log {{1.65 1.6} 7.0}] ss_hot] 0 0]
} -result {{error_pct 7.000} {error_pct 0.000}}

test model-6 {a corner with no model lines stops the check} -body {
    model_check::figures model [bench_log {}] ff_cold
} -returnCodes error -match glob -result {the model has no value at '1.55 0' of the extracted grid at ff_cold}

test model-7 {a model point that the grid lacks stops the check} -body {
    model_check::figures model [bench_log {} {"model: tt 1.60 0 1e-6"}] tt
} -returnCodes error -match glob -result {the model has a value at '1.60 0', which the extracted grid at tt does not have}

test model-8 {a point given twice stops the check} -body {
    model_check::figures model [bench_log {} {"grid: 1.55 0 -2e-6"}] tt
} -returnCodes error -result {'grid' line for '1.55 0' is there twice}

test model-9 {a garbled value stops the check} -body {
    model_check::figures model [bench_log {} {"model: tt 1.60 0 1e-6x"}] tt
} -returnCodes error -match glob -result {'model' line * ends in '1e-6x', which is not a number}

test model-10 {a missing -3 dB point stops the check} -body {
    set text [join [lsearch -all -inline -not -regexp [split [bench_log {}] \n] {^pole: tt 0 }] \n]
    model_check::figures model $text tt
} -returnCodes error -result {no -3 dB point at Vw = 0 for the extracted multiplier and the model at tt}

test model-11 {a log with no grid stops the check} -body {
    model_check::figures model "nothing" tt
} -returnCodes error -result {no points of the extracted grid at tt}

test row-1 {a row's miss is in percent of the row's full scale} -body {
    set text "row: 0 1.55 1e-5\nrow: 0 1.75 -2e-5\nmodel: tt 0 1.55 1.1e-5\nmodel: tt 0 1.75 -2e-5"
    lassign [lindex [model_check::figures row $text tt] 0] name value
    list $name [format %.6f $value]
} -result {error_pct 5.000000}

test row-2 {a row that is zero everywhere cannot be judged} -body {
    model_check::figures row "row: 0 1.55 0\nmodel: tt 0 1.55 1e-9" tt
} -returnCodes error -result {the row at tt is zero at every point}

test main-1 {the command prints the figures of the corner in SIGNOFF_CORNER} -body {
    set path [file join $work run.log]
    set channel [open $path w]
    puts $channel [bench_log {{1.65 1.6} 2.5}]
    close $channel
    set env(SIGNOFF_CORNER) tt
    set output [exec tclsh [file join $root checks model.tcl] model $path 2>@1]
    unset env(SIGNOFF_CORNER)
    lsearch -all -inline -regexp [split $output \n] {^error_pct}
} -result {{error_pct = 2.5000}}

test main-2 {the command without a corner fails} -body {
    exec tclsh [file join $root checks model.tcl] model [file join $work run.log] 2>@1
} -returnCodes error -match glob -result {model: no corner: give --corner or set SIGNOFF_CORNER*}

test main-3 {the command on a missing log fails} -body {
    exec tclsh [file join $root checks model.tcl] model [file join $work none.log] --corner tt 2>@1
} -returnCodes error -match glob -result {model: cannot read *none.log*}

cleanupTests
