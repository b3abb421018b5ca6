# Hand figures of the hold cell: the MIM capacitance from its sides and the
# kit's capacitor parameters, and the droop that a leakage current gives

source [file join [file dirname [file normalize [info script]]] bandwidth_hand.tcl]

namespace eval retention_hand {}

proc retention_hand::positive {where name value} {
    if {![string is double -strict $value] || !($value > 0)} {
        error "$where: $name '$value' is not a positive number"
    }
}

# camimc (F/um2) and cpmimc (F/um) from a file of the kit's r+c corners, as
# it writes them: "+ camimc=  2.00e-15  ; Units: ...". Each must be there
# once, as a number.
proc retention_hand::kit_params {path} {
    if {![file readable $path]} {
        error "kit_params: cannot read '$path'"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set params [dict create]
    foreach name {camimc cpmimc} {
        set found [regexp -all -line -inline "^\\+?\\s*$name\\s*=\\s*(\\S+)" $text]
        if {[llength $found] != 2} {
            error "kit_params: $name is set [expr {[llength $found] / 2}] times in '$path', not once"
        }
        set value [lindex $found 1]
        positive kit_params $name $value
        dict set params $name $value
    }
    return $params
}

# The sides w and l (um) of every cap_mim_m3_1 in a SPICE netlist, in order
proc retention_hand::netlist_caps {path} {
    if {![file readable $path]} {
        error "netlist_caps: cannot read '$path'"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set caps {}
    foreach line $lines {
        if {![string match -nocase "x*sky130_fd_pr__cap_mim_m3_1*" [string trim $line]]} {
            continue
        }
        set sides [dict create]
        foreach word $line {
            if {[regexp -nocase {^([wl])=(.*)$} $word -> key value]} {
                positive netlist_caps [string tolower $key] $value
                dict set sides [string tolower $key] $value
            }
        }
        if {[dict size $sides] != 2} {
            error "netlist_caps: no w and l in '$line'"
        }
        lappend caps [list [dict get $sides w] [dict get $sides l]]
    }
    if {[llength $caps] == 0} {
        error "netlist_caps: no cap_mim_m3_1 in '$path'"
    }
    return $caps
}

# Area times camimc plus perimeter times cpmimc, summed over the capacitors,
# in pF
proc retention_hand::mim_pf {caps params} {
    if {[llength $caps] == 0} {
        error "mim_pf: no capacitors"
    }
    set total 0.0
    foreach cap $caps {
        if {[llength $cap] != 2} {
            error "mim_pf: '$cap' is not a pair of sides"
        }
        lassign $cap w l
        positive mim_pf w $w
        positive mim_pf l $l
        set total [expr {$total + [dict get $params camimc] * $w * $l + [dict get $params cpmimc] * 2 * ($w + $l)}]
    }
    expr {$total * 1e12}
}

# The droop in mV of a capacitance in pF that a current in A drains for a
# time in s
proc retention_hand::droop_mv {current seconds capacitance} {
    positive droop_mv current $current
    positive droop_mv time $seconds
    positive droop_mv capacitance $capacitance
    expr {$current * $seconds / ($capacitance * 1e-12) * 1e3}
}

# Hand over simulated within bandwidth_hand's [0.8, 1.25], which catches a
# factor of 2 either way
proc retention_hand::agrees {hand simulated} {
    bandwidth_hand::agrees $hand $simulated
}

# Every value printed under one name, in order; a count other than the one
# expected, or a value that is not a number, is an error.
proc retention_hand::figures {text name count} {
    bandwidth_hand::figures $text $name $count
}
