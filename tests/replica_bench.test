# The replica bench's diode copies against the diodes drawn in the two tiles
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases replica]

proc read_file {path} {
    if {![file readable $path]} {
        error "replica: cannot read $path"
    }
    set channel [open $path]
    set text [read -nonewline $channel]
    close $channel
    return $text
}

# Parameters of a .param line, so that {w_m9} in a netlist can be resolved
proc sizes_of {text} {
    set sizes {}
    foreach line [split $text \n] {
        if {[string match ".param *" $line]} {
            foreach word [lrange $line 1 end] {
                lassign [split $word =] name value
                dict set sizes $name $value
            }
        }
    }
    return $sizes
}

# Fingers of the diodes on one net: a list of {model w l}, one a finger.
# Lines are matched by the node order "X... NODE NODE RAIL RAIL model w= l=".
proc diode_fingers {text node sizes} {
    set fingers {}
    foreach line [split $text \n] {
        if {![regexp {^X\S+ (\S+) (\S+) (\S+) (\S+) (sky130_fd_pr__[np]fet_g5v0d10v5) w=(\S+) l=(\S+)$} $line -> drain gate source bulk model w l]} {
            continue
        }
        if {$drain ne $node || $gate ne $node} {
            continue
        }
        foreach key {w l} {
            set value [set $key]
            if {[regexp {^\{(\w+)\}$} $value -> name]} {
                if {![dict exists $sizes $name]} {
                    error "replica: no parameter $name for $line"
                }
                set $key [dict get $sizes $name]
            }
            if {![string is double -strict [set $key]]} {
                error "replica: $key is not a number in $line"
            }
        }
        lappend fingers [list $model [expr {double($w)}] [expr {double($l)}]]
    }
    if {[llength $fingers] == 0} {
        error "replica: no diode on $node"
    }
    return [lsort $fingers]
}

proc same_diodes {bench bench_node tile tile_node sizes} {
    set copy [diode_fingers $bench $bench_node {}]
    set drawn [diode_fingers $tile $tile_node $sizes]
    if {$copy ne $drawn} {
        error "replica: the copy on $bench_node has $copy, the tile's $tile_node has $drawn"
    }
    return ok
}

set bench [read_file [file join $root benches replica.sp]]
set sizes [sizes_of [read_file [file join $root netlist otanps_sizes.spice]]]

test replica-bench-1 "the M9 copy has the fingers of synapse10's M9" -body {
    same_diodes $bench DCOPY [read_file [file join $root netlist synapse10.spice]] D {}
} -result ok

test replica-bench-2 "the M9 copy has the fingers of the shipped M9" -body {
    same_diodes $bench DCOPY [read_file [file join $root netlist synapse.spice]] D $sizes
} -result ok

test replica-bench-3 "the M11 copy has the fingers of the shipped M11" -body {
    same_diodes $bench ECOPY [read_file [file join $root netlist synapse.spice]] E $sizes
} -result ok

test replica-bench-4 "a copy one finger short fails" -body {
    same_diodes [read_file [file join $cases three_fingers.sp]] DCOPY [read_file [file join $root netlist synapse10.spice]] D {}
} -returnCodes error -match glob -result "replica: the copy on DCOPY has *"

test replica-bench-5 "a copy of another length fails" -body {
    same_diodes [read_file [file join $cases long_fingers.sp]] DCOPY [read_file [file join $root netlist synapse10.spice]] D {}
} -returnCodes error -match glob -result "replica: the copy on DCOPY has *"

test replica-bench-6 "a netlist without the diode fails" -body {
    same_diodes $bench DCOPY [read_file [file join $cases no_diode.spice]] D {}
} -returnCodes error -result "replica: no diode on D"

test replica-bench-7 "an unknown size parameter fails" -body {
    same_diodes $bench DCOPY [read_file [file join $root netlist synapse.spice]] D {w_m1 0.42}
} -returnCodes error -match glob -result "replica: no parameter w_m9 *"

test replica-bench-8 "a missing bench fails" -body {
    read_file [file join $cases no_such_bench.sp]
} -returnCodes error -match glob -result "replica: cannot read *"

test replica-bench-9 "a garbled width fails" -body {
    same_diodes [read_file [file join $cases garbled_width.sp]] DCOPY [read_file [file join $root netlist synapse10.spice]] D {}
} -returnCodes error -match glob -result "replica: w is not a number *"

cleanupTests
