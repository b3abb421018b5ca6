# Sizing code: kit reader, worst-case pickers, budgets, generated sizes and one prediction against ngspice

package require tcltest
namespace import tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases sizing]
source [file join [file dirname $tests] checks deck.tcl]
source [file join $root sizing size.tcl]

set kit [sizing::read_kit [file join $root sizing kit_params.tcl]]
set sizes [choose_sizes $kit $targets]

# Kit parameter file

test sizing-kit-1 "a missing kit file fails" -body {
    sizing::read_kit [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result "read_kit: cannot read *"

test sizing-kit-2 "a garbled line fails" -body {
    sizing::read_kit [file join $cases kit_garbled.tcl]
} -returnCodes error -match glob -result "*garbled*"

test sizing-kit-3 "a missing kp fails" -body {
    sizing::read_kit [file join $cases kit_no_kp.tcl]
} -returnCodes error -match glob -result "*no number for kp"

test sizing-kit-4 "a negative slope factor fails" -body {
    sizing::read_kit [file join $cases kit_negative_n.tcl]
} -returnCodes error -match glob -result "*n = -2.2, which must be positive"

test sizing-kit-5 "a missing mismatch coefficient fails" -body {
    sizing::read_kit [file join $cases kit_no_pfet_mismatch.tcl]
} -returnCodes error -match glob -result "*no mismatch coefficient for pfet"

test sizing-kit-6 "an unknown device type fails" -body {
    sizing::read_kit [file join $cases kit_unknown_type.tcl]
} -returnCodes error -match glob -result "unknown device type 'nmos'*"

test sizing-kit-7 "the committed kit file has all eleven corners" -body {
    lsort [sizing::corners $kit]
} -result [lsort {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}]

test sizing-kit-8 "size.tcl exits non-zero on a missing kit file" -body {
    catch {exec tclsh [file join $root sizing size.tcl] --no-write --kit [file join $cases no_such_file.tcl]} message options
    dict get $options -errorcode
} -match glob -result "CHILDSTATUS * 1"

# Length interpolation

set two [sizing::read_kit [file join $cases kit_two_lengths.tcl]]

test sizing-length-1 "a length between two characterised ones lies between their values" -body {
    set vt [dict get [sizing::device_params $two nfet tt 3] vt]
    expr {$vt > 0.70 && $vt < 0.80}
} -result 1

test sizing-length-2 "interpolation is linear in 1/L" -body {
    format %.4f [dict get [sizing::device_params $two nfet tt [expr {8.0 / 3.0}]] vt]
} -result 0.7500

test sizing-length-3 "lengths outside the table take the end values" -body {
    list [dict get [sizing::device_params $two nfet tt 1] vt] [dict get [sizing::device_params $two nfet tt 16] vt]
} -result {0.70 0.80}

test sizing-length-4 "an unknown corner fails" -body {
    sizing::device_params $two nfet nokit 4
} -returnCodes error -match glob -result "*no nfet parameters at corner nokit"

# Worst and least, in both orders

test sizing-pick-1 "greatest, larger value second" -body {
    sizing::greatest {tt 1.0 ss_cold 2.0}
} -result {ss_cold 2.0}

test sizing-pick-2 "greatest, larger value first" -body {
    sizing::greatest {ss_cold 2.0 tt 1.0}
} -result {ss_cold 2.0}

test sizing-pick-3 "least, smaller value second" -body {
    sizing::least {tt 2.0 fs_hot 1.0}
} -result {fs_hot 1.0}

test sizing-pick-4 "least, smaller value first" -body {
    sizing::least {fs_hot 1.0 tt 2.0}
} -result {fs_hot 1.0}

test sizing-pick-5 "greatest of negative values" -body {
    sizing::greatest {tt -3.0 ss_cold -1.0}
} -result {ss_cold -1.0}

test sizing-pick-6 "an empty list fails" -body {
    sizing::greatest {}
} -returnCodes error -result "greatest: expected key and value pairs"

# Every budget just inside and just past its bound

set index 0
foreach {name kind bound about} $budgets {
    incr index
    set step [expr {abs($bound) * 1e-3 + 1e-9}]
    set inside [expr {$kind eq "max" ? $bound - $step : $bound + $step}]
    set past [expr {$kind eq "max" ? $bound + $step : $bound - $step}]
    test sizing-budget-$index.1 "$name just inside $kind $bound is met" -body {
        sizing::budget $inside $kind $bound
    } -result 1
    test sizing-budget-$index.2 "$name just past $kind $bound is missed" -body {
        sizing::budget $past $kind $bound
    } -result 0
}

test sizing-budget-0 "an unknown budget kind fails" -body {
    sizing::budget 1 most 2
} -returnCodes error -match glob -result "budget: kind must be*"

# Generated sizes and the netlist they feed

test sizing-sizes-1 "the committed sizes file is what size.tcl writes" -body {
    set path [file join $root build tests sizes.spice]
    file mkdir [file dirname $path]
    sizing::write_sizes $path $sizes sizing/size.tcl
    set channel [open $path]
    set built [read $channel]
    close $channel
    set channel [open [file join $root netlist otanps_sizes.spice]]
    set committed [read $channel]
    close $channel
    expr {$built eq $committed}
} -result 1

test sizing-sizes-2 "the synapse netlist draws M3, M8 and M10 with the unit counts of the sizing" -body {
    set channel [open [file join $root netlist synapse.spice]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^XM3[a-z] \S+ VREF \S+ VSS \S+ w=\{w_m3\} l=\{l_m3u\}$} $text] \
        [regexp -all -line {^XM8[a-z] \S+ VREF \S+ VSS \S+ w=\{w_m8\} l=\{l_m3u\}$} $text] \
        [regexp -all -line {^XM10[a-z]* T P VDD VDD } $text]
} -result [list [dict get $sizes m3 series] [dict get $sizes m3 series] [dict get $sizes m10 units]]

test sizing-sizes-3 "a missing size fails" -body {
    sizing::size_of {m1 {w 10}} m1 l
} -returnCodes error -result "sizes: m1 has no l"

# Predicted tail current at full weight against ngspice at tt

test sizing-tail-1 "predicted N-side tail at Vw = 3.3 V is within 35 % of ngspice" -body {
    set output [run_deck $root [file join $tests cases tail_op.sp] [file join $root build tests tail_op]]
    set simulated [dict get [mirror_hand::parse $output {tail_a}] tail_a]
    set point [sizing::operating_point $kit tt 27 $sizes 3.3 1.65]
    set predicted [dict get $point tail]
    if {abs($predicted / $simulated - 1) > 0.35} {
        error [format "predicted %.3g A against simulated %.3g A" $predicted $simulated]
    }
    format ok
} -result ok

test sizing-tail-2 "the 35 % allowance refuses a factor of two either way" -body {
    list [expr {abs(2.0 - 1) > 0.35}] [expr {abs(0.5 - 1) > 0.35}]
} -result {1 1}

cleanupTests
