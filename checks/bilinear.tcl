# Error of the bilinear testbench's grid against its best-fit bilinear product

namespace eval bilinear {
    variable vref 1.65
    variable inputs {1.55 1.60 1.65 1.70 1.75}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tolerance 1e-6
}

proc bilinear::weights {} {
    set weights {}
    for {set step 0} {$step <= 33} {incr step} {
        lappend weights [expr {$step * 0.1}]
    }
    return $weights
}

# The "grid: VIN VW IOUT" lines of a run log, as a flat list of triples. A
# grid line that does not hold exactly three numbers stops the fit.
proc bilinear::parse {text} {
    variable number
    set points {}
    foreach line [split $text \n] {
        if {![regexp {^\s*grid:(.*)$} $line -> rest]} {
            continue
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] != 3} {
            error "parse: grid line '[string trim $line]' does not hold three values"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "parse: grid line '[string trim $line]' holds '$word', which is not a number"
            }
        }
        lappend points {*}[lmap word $words {expr {double($word)}}]
    }
    if {[llength $points] == 0} {
        error "parse: no grid lines"
    }
    return $points
}

# Every pair of the expected inputs and weights exactly once, and nothing else
proc bilinear::complete {points inputs weights} {
    variable tolerance
    set seen [dict create]
    foreach {input weight current} $points {
        set key ""
        foreach expected_input $inputs {
            foreach expected_weight $weights {
                if {abs($input - $expected_input) < $tolerance && abs($weight - $expected_weight) < $tolerance} {
                    set key [list $expected_input $expected_weight]
                }
            }
        }
        if {$key eq ""} {
            error "complete: Vin = $input, Vw = $weight is not on the grid"
        }
        if {[dict exists $seen $key]} {
            error "complete: Vin = $input, Vw = $weight is given twice"
        }
        dict set seen $key 1
    }
    set expected [expr {[llength $inputs] * [llength $weights]}]
    if {[dict size $seen] != $expected} {
        error "complete: [dict size $seen] of the $expected grid points are given"
    }
    return 1
}

# Least-squares g of Iout = g (Vw - Vref)(Vin - Vref)
proc bilinear::gain {points vref} {
    set numerator 0.0
    set denominator 0.0
    foreach {input weight current} $points {
        set product [expr {($weight - $vref) * ($input - $vref)}]
        set numerator [expr {$numerator + $current * $product}]
        set denominator [expr {$denominator + $product * $product}]
    }
    if {$denominator == 0} {
        error "gain: every grid point has Vw or Vin at Vref, so g is undefined"
    }
    expr {$numerator / $denominator}
}

# Mean of |Iout| at the corners of the input square: the least and greatest
# Vw at the least and greatest Vin. A grid of one Vin has two such corners.
proc bilinear::full_scale {points} {
    set inputs {}
    set weights {}
    foreach {input weight current} $points {
        lappend inputs $input
        lappend weights $weight
    }
    set inputs [lsort -real -unique $inputs]
    set weights [lsort -real -unique $weights]
    set edges_in [lsort -real -unique [list [lindex $inputs 0] [lindex $inputs end]]]
    set edges_w [lsort -real -unique [list [lindex $weights 0] [lindex $weights end]]]

    set sum 0.0
    set count 0
    foreach {input weight current} $points {
        if {$input in $edges_in && $weight in $edges_w} {
            set sum [expr {$sum + abs($current)}]
            incr count
        }
    }
    if {$count == 0 || $sum == 0} {
        error "full_scale: the corners of the input square carry no current"
    }
    expr {$sum / $count}
}

# Largest error in percent of full scale, with g and the full scale used
proc bilinear::fit {points {vref ""}} {
    if {$vref eq ""} {
        set vref $bilinear::vref
    }
    set g [gain $points $vref]
    set scale [full_scale $points]
    set worst 0.0
    foreach {input weight current} $points {
        set miss [expr {abs($current - $g * ($weight - $vref) * ($input - $vref))}]
        if {$miss > $worst} {
            set worst $miss
        }
    }
    dict create error_pct [expr {100.0 * $worst / $scale}] gain $g full_scale $scale
}

# Post script of the bilinear bench: reads the run log in SIGNOFF_DIR, or a
# log named on the command line, and prints the figure.
proc bilinear::main {arguments} {
    global env
    if {[llength $arguments] == 1} {
        set log [lindex $arguments 0]
    } elseif {[info exists env(SIGNOFF_DIR)]} {
        set log [file join $env(SIGNOFF_DIR) run.log]
    } else {
        error "no run log: give its path or set SIGNOFF_DIR"
    }
    if {![file readable $log]} {
        error "cannot read $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel

    set points [parse $text]
    complete $points $bilinear::inputs [weights]
    set result [fit $points]
    puts [format "bilinear: g %.6g A/V2, full scale %.6g A" [dict get $result gain] [dict get $result full_scale]]
    puts [format "fit_error_pct = %.4f" [dict get $result error_pct]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {bilinear::main $argv} message]} {
        puts stderr "bilinear: $message"
        exit 1
    }
}
