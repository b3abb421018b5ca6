# Hand estimate of current-mirror gain error, and the readers that feed it

source [file join [file dirname [file dirname [file normalize [info script]]]] sizing printed.tcl]

namespace eval mirror_hand {}

proc mirror_hand::parse {text names} {
    if {[catch {printed::values $text $names} values]} {
        error "parse: $values"
    }
    return $values
}

# First-order error in percent from the output conductance. The drain current
# and both VDS are magnitudes, so the same formula serves pfet and nfet.
proc mirror_hand::estimate {id gds vds_in vds_out} {
    if {$id <= 0} {
        error "estimate: drain current $id is not positive"
    }
    expr {100.0 * $gds * ($vds_out - $vds_in) / $id}
}

# The allowance scales with the simulated value, not with the estimate.
proc mirror_hand::agrees {hand simulated {relative 0.3} {floor 0.05}} {
    expr {abs($hand - $simulated) <= $relative * abs($simulated) + $floor}
}

# Lines that load one section of a model library without .lib, with each
# nested .lib written out and every .include given its whole path.
proc mirror_hand::model_lines {library section} {
    set folder [file dirname [file normalize $library]]
    set channel [open $library]
    set text [read $channel]
    close $channel

    set inside 0
    set found 0
    set lines {}
    foreach line [split $text \n] {
        set words [regexp -all -inline {[^\s"']+} $line]
        if {!$inside} {
            if {[lindex $words 0] eq ".lib" && [llength $words] == 2 && [lindex $words 1] eq $section} {
                set inside 1
                set found 1
            }
            continue
        }
        switch -- [lindex $words 0] {
            .endl {
                break
            }
            .lib {
                lappend lines {*}[model_lines [file join $folder [lindex $words 1]] [lindex $words 2]]
            }
            .include {
                lappend lines ".include [file join $folder [lindex $words 1]]"
            }
            default {
                if {[string index [lindex $words 0] 0] eq "."} {
                    lappend lines [string trim $line]
                }
            }
        }
    }

    if {!$found} {
        error "model_lines: $library has no section $section"
    }
    return $lines
}
