# Hand estimate of the multiplier's bandwidth from the neuron mirror pole

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing printed.tcl]

namespace eval bandwidth_hand {
    variable low 0.8
    variable high 1.25
}

# The mirror pole is gm / (2 pi C) at the diode's gate node. Only half of the
# signal goes through the mirror, because the other half reaches C directly
# from the pair's second drain (M5 or M13). The doublet has its zero at twice
# the pole and its response levels off 6 dB down, so it falls 3 dB at sqrt(2)
# times the pole, not at the pole. The result is in MHz.
proc bandwidth_hand::estimate {gm capacitance} {
    foreach name {gm capacitance} {
        set value [set $name]
        if {![string is double -strict $value] || !($value > 0)} {
            error "estimate: $name '$value' is not a positive number"
        }
    }
    expr {sqrt(2.0) * $gm / (2.0 * acos(-1.0) * $capacitance) / 1e6}
}

# The ratio of hand to simulated must lie in [low, high], which catches a
# factor of 2 either way and also a lost sqrt(2).
proc bandwidth_hand::agrees {hand simulated} {
    variable low
    variable high
    foreach name {hand simulated} {
        set value [set $name]
        if {![string is double -strict $value] || !($value > 0)} {
            error "agrees: $name '$value' is not a positive number"
        }
    }
    set ratio [expr {double($hand) / $simulated}]
    expr {$ratio >= $low && $ratio <= $high}
}

# Every value printed under one name, in order, each line read by the strict
# reader. A line under the name that is not a number, or a count other than
# the one expected, is an error.
proc bandwidth_hand::figures {text name count} {
    set values {}
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> printed] || $printed ne $name} {
            continue
        }
        if {[catch {printed::values $line [list $name]} value]} {
            error "figures: $value"
        }
        lappend values [dict get $value $name]
    }
    if {[llength $values] != $count} {
        error "figures: $name is printed [llength $values] times, not $count"
    }
    return $values
}
