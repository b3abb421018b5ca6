# Parameter checks of the primitive generators, run inside Magic
package require tcltest
namespace import ::tcltest::*

drc off
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout ascot.tcl]
set ascot::outdir [file join $root build tests mag]
file delete -force $ascot::outdir
file mkdir $ascot::outdir

# A refused call must raise the expected message and leave no cell behind,
# neither as a file nor in Magic's memory.
proc refused {script pattern} {
    set files [lsort [glob -nocomplain -directory $ascot::outdir *]]
    set cells [lsort [cellname list allcells]]
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "wrong message: $message"
    }
    if {[lsort [glob -nocomplain -directory $ascot::outdir *]] ne $files} {
        return "a file was written"
    }
    if {[lsort [cellname list allcells]] ne $cells} {
        return "a cell was left in memory"
    }
    return "refused"
}

proc built {info} {
    return [file exists [file join $ascot::outdir [dict get $info cell].mag]]
}

# leaf device

test device-w-at-minimum {W of 0.42 um is built} -body {
    built [ascot::device n 0.42 0.5 1]
} -result 1

test device-w-under-minimum {W one grid step under 0.42 um is refused} -body {
    refused {ascot::device n 0.415 1 1} "*under the PDK minimum*"
} -result refused

test device-l-at-minimum {L of 0.5 um is built} -body {
    built [ascot::device p 1 0.5 2]
} -result 1

test device-l-under-minimum {L one grid step under 0.5 um is refused} -body {
    refused {ascot::device p 1 0.495 2} "*thick-oxide minimum*"
} -result refused

test device-unknown-type {a type other than n or p is refused} -body {
    refused {ascot::device nokit 1 1 1} "*unknown device type*"
} -result refused

test device-no-fingers {zero fingers are refused} -body {
    refused {ascot::device n 1 1 0} "*fingers must be a whole number*"
} -result refused

test device-fraction-fingers {a fractional finger count is refused} -body {
    refused {ascot::device n 1 1 1.5} "*fingers must be a whole number*"
} -result refused

test device-garbled-width {a width with a unit suffix is refused} -body {
    refused {ascot::device n 2u 1 1} "*must be numbers*"
} -result refused

test device-missing-width {an empty width is refused} -body {
    refused {ascot::device n {} 1 1} "*must be numbers*"
} -result refused

test device-off-grid {a width off the 5 nm grid is refused} -body {
    refused {ascot::device n 1.002 1 1} "*off the*grid*"
} -result refused

test device-pins {a device has S, G and D pins on metal} -body {
    set info [ascot::device n 1 1 3]
    lsort [dict keys [dict get $info pins]]
} -result {D G S}

# mirror

test mirror-pattern-abba {two input and two output regions make ABBA} -body {
    ascot::mirror_pattern 2 1
} -result {A B B A}

test mirror-pattern-ratio-two {one input and two output regions make BAB} -body {
    ascot::mirror_pattern 1 2
} -result {B A B}

test mirror-pattern-centroid {every accepted pattern is a palindrome with the right counts} -body {
    set wrong {}
    foreach units {1 2 3 4} {
        foreach ratio {1 2 3 4 5 6 7 8} {
            if {$units % 2 && ($units * $ratio) % 2} continue
            set pattern [ascot::mirror_pattern $units $ratio]
            set inputs [llength [lsearch -all -exact $pattern A]]
            set outputs [llength [lsearch -all -exact $pattern B]]
            if {$pattern ne [lreverse $pattern] || $inputs != $units || $outputs != $units * $ratio} {
                lappend wrong "$units $ratio: $pattern"
            }
        }
    }
    set wrong
} -result {}

test mirror-cannot-interdigitate {one input and one output region cannot be common-centroid} -body {
    refused {ascot::mirror n 2 1 1 1} "*cannot be interdigitated*"
} -result refused

test mirror-odd-odd {three input and three output regions cannot be common-centroid} -body {
    refused {ascot::mirror p 2 1 1 3} "*cannot be interdigitated*"
} -result refused

test mirror-ratio-zero {a ratio of zero is refused} -body {
    refused {ascot::mirror n 2 1 0} "*ratio must be a whole number*"
} -result refused

test mirror-ratio-past-eight {a ratio of nine is refused} -body {
    refused {ascot::mirror n 2 1 9} "*ratio must be a whole number*"
} -result refused

test mirror-ratio-fraction {a ratio of 1.5 is refused} -body {
    refused {ascot::mirror n 2 1 1.5} "*ratio must be a whole number*"
} -result refused

test mirror-w-for-buses {the narrowest W that holds both drain buses is built} -body {
    built [ascot::mirror n 0.78 0.5 1]
} -result 1

test mirror-w-under-buses {one grid step narrower is refused} -body {
    refused {ascot::mirror n 0.775 0.5 1} "*cannot hold two drain buses*"
} -result refused

test mirror-l-under-minimum {a mirror with L under 0.5 um is refused} -body {
    refused {ascot::mirror n 2 0.495 1} "*thick-oxide minimum*"
} -result refused

test mirror-unknown-type {a mirror of unknown type is refused} -body {
    refused {ascot::mirror x 2 1 1} "*unknown device type*"
} -result refused

test mirror-unknown-order {an unknown bus order is refused} -body {
    refused {ascot::mirror n 2 1 1 2 sideways} "*bus order*"
} -result refused

test mirror-pins {a mirror has IN, OUT, G and S pins} -body {
    set info [ascot::mirror p 2 1 1 2 out_top]
    lsort [dict keys [dict get $info pins]]
} -result {G IN OUT S}

test mirror-bus-order {out_top puts the output bus above the input bus} -body {
    set info [ascot::mirror n 2 1 1 2 out_top]
    expr {[lindex [ascot::pin $info OUT] 1] > [lindex [ascot::pin $info IN] 1]}
} -result 1

# guard ring

test ring-builds {a p-tap ring around a box is built} -body {
    built [ascot::guard_ring ptap {0 0 3 2}]
} -result 1

test ring-encloses {the ring's inner edge clears the box on every side} -body {
    set info [ascot::guard_ring ntap {0 0 3 2}]
    lassign [dict get $info inner] x1 y1 x2 y2
    expr {$x1 < 0 && $y1 < 0 && $x2 > 3 && $y2 > 2}
} -result 1

test ring-width-at-minimum {a ring of the smallest contacted width is built} -body {
    built [ascot::guard_ring ptap {0 0 4 2} 0.41]
} -result 1

test ring-width-under-minimum {a ring one grid step narrower is refused} -body {
    refused {ascot::guard_ring ptap {0 0 4 3} 0.405} "*width must be at least*"
} -result refused

test ring-cannot-close {a box given upper-right first is refused} -body {
    refused {ascot::guard_ring ptap {5 5 1 1}} "*cannot close*"
} -result refused

test ring-flat-box {a box of no height is refused} -body {
    refused {ascot::guard_ring ntap {0 0 3 0}} "*cannot close*"
} -result refused

test ring-unknown-kind {a ring kind other than ptap or ntap is refused} -body {
    refused {ascot::guard_ring ntub {0 0 3 2}} "*unknown guard ring kind*"
} -result refused

test ring-garbled-box {a box with a word in it is refused} -body {
    refused {ascot::guard_ring ptap {0 0 x 2}} "*not a number*"
} -result refused

test ring-missing-box {an empty box is refused} -body {
    refused {ascot::guard_ring ptap {}} "*needs four numbers*"
} -result refused

# rules table

test rule-unknown {asking for a rule that is not in the table fails} -body {
    list [catch {ascot::rule poly.99} message] $message
} -result {1 {ascot: no rule named 'poly.99'}}

test rule-every-use-defined {every rule the library asks for is in the table} -body {
    set channel [open [file join $root layout ascot.tcl]]
    set text [read $channel]
    close $channel
    set missing {}
    foreach {- name} [regexp -all -inline {\[rule ([A-Za-z0-9_.]+)\]} $text] {
        if {![dict exists $ascot::rules $name]} {lappend missing $name}
    }
    lsort -unique $missing
} -result {}

cleanupTests
quit -noprompt
