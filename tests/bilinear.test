# Fit of the bilinear testbench's grid

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks bilinear.tcl]
set work [file join $root build tests bilinear]
file delete -force $work
file mkdir $work

# A grid of the bench's shape, one "grid:" line a point
proc grid_lines {law} {
    set lines {}
    foreach input $bilinear::inputs {
        foreach weight [bilinear::weights] {
            lappend lines [format "grid: %.2f %.1f %.6e" $input $weight [apply $law $input $weight]]
        }
    }
    return $lines
}

proc write_log {name lines} {
    set path [file join $::work $name]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    return $path
}

proc run_post {path} {
    set status [catch {exec tclsh [file join $::root checks bilinear.tcl] $path 2>@1} output]
    list $status $output
}

set exact {{input weight} {expr {12e-6 * ($weight - 1.65) * ($input - 1.65)}}}

# Hand fit: products of +-0.165, so g is the sum of |Iout| over 0.66 and
# g times 0.165 is the mean magnitude, 1.825 uA. The worst miss is 0.325 uA
# at Vw = 0, Vin = 1.75 V, 17.81 % of full scale.
test bilinear-1.1 "hand fit on four points" -body {
    set points {1.75 3.3 2.0e-6  1.75 0.0 -1.5e-6  1.55 3.3 -2.0e-6  1.55 0.0 1.8e-6}
    set result [bilinear::fit $points]
    format "%.5e %.4e %.2f" [dict get $result gain] [dict get $result full_scale] [dict get $result error_pct]
} -result "1.10606e-05 1.8250e-06 17.81"

# Linear to +-0.25 V and flat beyond, at one Vin, on 0.1 V steps
test bilinear-1.2 "narrow law misses by 78.1 %" -body {
    set points {}
    for {set step 0} {$step <= 33} {incr step} {
        set weight [expr {$step * 0.1}]
        set law [expr {max(-1.0, min(1.0, ($weight - 1.65) / 0.25))}]
        lappend points 1.75 $weight [expr {1e-6 * $law}]
    }
    format %.1f [dict get [bilinear::fit $points] error_pct]
} -result 78.1

test bilinear-1.3 "exact bilinear grid misses by nothing" -body {
    set points [bilinear::parse [join [grid_lines $exact] \n]]
    bilinear::complete $points $bilinear::inputs [bilinear::weights]
    set result [bilinear::fit $points]
    list [expr {[dict get $result error_pct] < 1e-6}] [format %.4e [dict get $result gain]]
} -result {1 1.2000e-05}

# Points at Vin = Vref carry no weight in g, so each miss is its own error.
foreach {case first second} {larger_first 0.3 0.1 larger_last 0.1 0.3} {
    test bilinear-2.$case "worst miss found in either order ($case)" -body {
        set points [bilinear::parse [join [grid_lines $exact] \n]]
        set scale [bilinear::full_scale $points]
        set index 0
        set changed {}
        foreach {input weight current} $points {
            if {abs($input - 1.65) < 1e-9 && abs($weight - 0.5) < 1e-9} {
                set current [expr {$current + $first * $scale}]
            }
            if {abs($input - 1.65) < 1e-9 && abs($weight - 2.8) < 1e-9} {
                set current [expr {$current + $second * $scale}]
            }
            lappend changed $input $weight $current
        }
        format %.3f [dict get [bilinear::fit $changed] error_pct]
    } -result 30.000
}

test bilinear-3.1 "weight just inside the grid tolerance" -body {
    bilinear::complete [list 1.55 [expr {0.1 + 5e-7}] 1e-6] {1.55} {0.1}
} -result 1

test bilinear-3.2 "weight just past the grid tolerance" -body {
    bilinear::complete [list 1.55 [expr {0.1 + 2e-6}] 1e-6] {1.55} {0.1}
} -returnCodes error -match glob -result "*not on the grid"

test bilinear-3.3 "a point given twice" -body {
    bilinear::complete {1.55 0.1 1e-6 1.55 0.1 2e-6} {1.55} {0.1 0.2}
} -returnCodes error -match glob -result "*given twice"

test bilinear-3.4 "full scale of zero" -body {
    bilinear::fit {1.55 0.0 0.0 1.75 3.3 0.0 1.65 1.0 1e-6}
} -returnCodes error -match glob -result "*carry no current"

test bilinear-3.5 "no product away from Vref" -body {
    bilinear::gain {1.65 0.0 1e-6 1.65 3.3 -1e-6} 1.65
} -returnCodes error -match glob -result "*g is undefined"

# The post script on whole logs
test bilinear-4.1 "post prints the figure for a complete grid" -body {
    lassign [run_post [write_log exact.log [list "ngspice banner" {*}[grid_lines $exact]]]] status output
    list $status [regexp -line {^fit_error_pct = 0\.0000$} $output]
} -result {0 1}

test bilinear-4.2 "missing run log fails" -body {
    lindex [run_post [file join $work absent.log]] 0
} -result 1

test bilinear-4.3 "short grid fails" -body {
    lassign [run_post [write_log short.log [lrange [grid_lines $exact] 0 end-1]]] status output
    list $status [string match "*169 of the 170 grid points*" $output]
} -result {1 1}

test bilinear-4.4 "log without grid lines fails" -body {
    lassign [run_post [write_log empty.log {"Error: no such vector vout"}]] status output
    list $status [string match "*no grid lines*" $output]
} -result {1 1}

test bilinear-4.5 "garbled value fails" -body {
    lassign [run_post [file join $root tests cases bilinear garbled.txt]] status output
    list $status [string match "*'nan', which is not a number*" $output]
} -result {1 1}

test bilinear-4.6 "grid line with two values fails" -body {
    lassign [run_post [file join $root tests cases bilinear two_values.txt]] status output
    list $status [string match "*does not hold three values*" $output]
} -result {1 1}

test bilinear-4.7 "no log named and no SIGNOFF_DIR fails" -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    set status [catch {exec tclsh [file join $root checks bilinear.tcl] 2>@1} output]
    array set env $saved
    list $status [string match "*no run log*" $output]
} -result {1 1}

cleanupTests
