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

test sizing-sizes-2 "the synapse netlist draws the strings and the mirror with the unit counts of the sizing" -body {
    set channel [open [file join $root netlist synapse.spice]]
    set text [read $channel]
    close $channel
    list [regexp -all -line {^XM1[a-z] \S+ VW \S+ VSS sky130_fd_pr__nfet_g5v0d10v5 w=\{w_m1\} l=\{l_m1u\}$} $text] \
        [regexp -all -line {^XM2[a-z] \S+ VREF \S+ VSS sky130_fd_pr__nfet_g5v0d10v5 w=\{w_m1\} l=\{l_m1u\}$} $text] \
        [regexp -all -line {^XM8[a-z] \S+ VW \S+ VDD sky130_fd_pr__pfet_g5v0d10v5 w=\{w_m8\} l=\{l_m8u\}$} $text] \
        [regexp -all -line {^XM3[a-z] \S+ VREF \S+ VDD sky130_fd_pr__pfet_g5v0d10v5 w=\{w_m8\} l=\{l_m8u\}$} $text] \
        [regexp -all -line {^XM9[a-z] D D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=\{w_m9\} l=\{l_m9\}$} $text] \
        [regexp -all -line {^XM10[a-z] T D VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=\{w_m9\} l=\{l_m9\}$} $text]
} -result [list [dict get $sizes m1 series] [dict get $sizes m1 series] [dict get $sizes m8 series] \
    [dict get $sizes m8 series] [dict get $sizes m9 units] [dict get $sizes m9 units]]

test sizing-sizes-3 "a missing size fails" -body {
    sizing::size_of {m1 {w 10}} m1 l
} -returnCodes error -result "sizes: m1 has no l"

test sizing-sizes-4 "the sizes file gives exactly the parameters the synapse netlist uses" -body {
    set path [file join $root build tests sizes.spice]
    file mkdir [file dirname $path]
    sizing::write_sizes $path $sizes sizing/size.tcl
    set channel [open $path]
    regexp -line {^\.param (.*)$} [read $channel] -> line
    close $channel
    set written [lsort [lmap word $line {lindex [split $word =] 0}]]
    set channel [open [file join $root netlist synapse.spice]]
    set used [lsort -unique [lmap {braced name} [regexp -all -inline {\{(\w+)\}} [read $channel]] {set name}]]
    close $channel
    expr {$written eq $used ? "same" : "written $written, used $used"}
} -result same

test sizing-sizes-5 "a string without its unit count fails" -body {
    sizing::write_sizes [file join $root build tests broken.spice] [dict set sizes m8 {w 0.5 l 7.5}] sizing/size.tcl
} -returnCodes error -result "sizes: m8 has no series"

# Weight stage

test sizing-stage-1 "the stage feeds T at zero weight and drains it at full weight" -body {
    list [expr {[sizing::net_tail $kit tt 27 $sizes 0 2.7] > 0}] [expr {[sizing::net_tail $kit tt 27 $sizes 3.3 0.6] < 0}]
} -result {1 1}

test sizing-stage-2 "at Vw = VREF with T at VREF the like devices balance" -body {
    expr {abs([sizing::net_tail $kit tt 27 $sizes 1.65 1.65]) < 1e-12}
} -result 1

test sizing-stage-3 "a replica M3 wider than M2 can carry leaves M9 with nothing" -body {
    set wide [dict replace $sizes m8 {w 5 l 7.5 series 3}]
    set replica [sizing::replica $kit tt 27 $wide]
    list [expr {[dict get $replica i9] < 1e-12}] [expr {[dict get $replica d] > 3.2}] \
        [expr {[dict get $replica i2] / [dict get $replica i3] < 1.1}]
} -result {1 1 1}

test sizing-stage-4 "an unknown corner fails" -body {
    sizing::operating_point $kit nokit 27 $sizes 3.3 1.65
} -returnCodes error -match glob -result "*no nfet parameters at corner nokit"

# Worst corner of the figures, in both orders

proc corner_figures {idd fullscale_n fullscale_p} {
    dict create idd $idd fullscale_n $fullscale_n fullscale_p $fullscale_p \
        crossing_low 1.64 crossing_high 1.66 edge_low 1e-7 edge_high 1e-7 sigma_n 1.5 sigma_p 1.5 \
        m10_margin 0.2 m10_overdrive 0.1 replica_ratio 2 row_m4_margin 1 row_m14_margin 1 bilinear 30
}

test sizing-worst-1 "the ratio takes the worst supply and the weakest full scale, worst corner first" -body {
    dict get [budget_figures [list ff_cold [corner_figures 8.0 4.0 2.0] ss_hot [corner_figures 4.0 1.0 4.0]]] ratio
} -result {{N ff_cold/ss_hot} 8.0 {P ff_cold/ff_cold} 4.0}

test sizing-worst-2 "the ratio takes the worst supply and the weakest full scale, worst corner second" -body {
    dict get [budget_figures [list ss_hot [corner_figures 4.0 1.0 4.0] ff_cold [corner_figures 8.0 4.0 2.0]]] ratio
} -result {{N ff_cold/ss_hot} 8.0 {P ff_cold/ff_cold} 4.0}

test sizing-worst-3 "a corner without a figure fails" -body {
    budget_figures [list tt [dict remove [corner_figures 5e-6 1e-6 1e-6] bilinear]]
} -returnCodes error -match glob -result "*bilinear*"

# Predicted net tail at full weight against ngspice at tt

# The allowance is a factor either way, so a prediction off by two fails.
proc within_factor {predicted simulated {factor 1.75}} {
    if {$simulated == 0 || $predicted / $simulated <= 0} {
        return 0
    }
    expr {abs(log($predicted / $simulated)) <= log($factor)}
}

test sizing-tail-1 "predicted net tail at Vw = 3.3 V and T = 0.6 V is within a factor of 1.75 of ngspice" -body {
    set output [run_deck $root [file join $tests cases tail_op.sp] [file join $root build tests tail_op]]
    set simulated [dict get [mirror_hand::parse $output {net_a}] net_a]
    set predicted [sizing::net_tail $kit tt 27 $sizes 3.3 0.6]
    if {![within_factor $predicted $simulated]} {
        error [format "predicted %.3g A against simulated %.3g A" $predicted $simulated]
    }
    format ok
} -result ok

test sizing-tail-2 "the allowance refuses a factor of two either way and a change of sign" -body {
    list [within_factor -2.0 -1.0] [within_factor -0.5 -1.0] [within_factor 1.0 -1.0] [within_factor -1.7 -1.0]
} -result {0 0 0 1}

cleanupTests
