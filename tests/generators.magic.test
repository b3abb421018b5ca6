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

# common-centroid pair

test pair-pattern-one-row {two units a side in one row make ABBA} -body {
    ascot::pair_pattern 2 1
} -result {A B B A}

test pair-pattern-two-rows {one unit a side in two rows makes AB over BA} -body {
    set first [ascot::pair_pattern 1 2]
    list $first [string map {A B B A} $first]
} -result {{A B} {B A}}

test pair-pattern-centroid {both devices share a centroid in every accepted pattern} -body {
    set wrong {}
    foreach rows {1 2} {
        foreach units {1 2 3 4 5 6} {
            if {$rows == 1 && $units % 2} continue
            set pattern [ascot::pair_pattern $units $rows]
            set rowsof [list $pattern]
            if {$rows == 2} {lappend rowsof [string map {A B B A} $pattern]}
            foreach letter {A B} {
                set sum 0.0
                set count 0
                foreach row $rowsof {
                    foreach index [lsearch -all -exact $row $letter] {
                        set sum [expr {$sum + $index}]
                        incr count
                    }
                }
                set centroid($letter) [expr {$sum / $count}]
                set counts($letter) $count
            }
            if {$centroid(A) != $centroid(B) || $counts(A) != $units * $rows || $counts(B) != $units * $rows} {
                lappend wrong "$units $rows: $pattern"
            }
        }
    }
    set wrong
} -result {}

test pair-odd-one-row {three units a side cannot share a centroid in one row} -body {
    refused {ascot::pair_cc n 2 1 3 1} "*cannot share a centroid*"
} -result refused

test pair-odd-two-rows {three units a side are built in two rows} -body {
    built [ascot::pair_cc n 2 1 3 2]
} -result 1

test pair-three-rows {three rows are refused} -body {
    refused {ascot::pair_cc n 2 1 2 3} "*one or two rows*"
} -result refused

test pair-w-for-buses {the narrowest W that holds three buses is built} -body {
    built [ascot::pair_cc p 1.24 0.5 2]
} -result 1

test pair-w-under-buses {one grid step narrower is refused} -body {
    refused {ascot::pair_cc p 1.235 0.5 2} "*cannot hold its source and two drain buses*"
} -result refused

test pair-l-under-minimum {a pair with L under 0.5 um is refused} -body {
    refused {ascot::pair_cc n 2 0.495 2} "*thick-oxide minimum*"
} -result refused

test pair-no-units {zero units are refused} -body {
    refused {ascot::pair_cc n 2 1 0} "*units must be a whole number*"
} -result refused

test pair-unknown-type {a pair of unknown type is refused} -body {
    refused {ascot::pair_cc nokit 2 1 2} "*unknown device type*"
} -result refused

test pair-pins {a pair has S, DA, DB, GA and GB pins} -body {
    set info [ascot::pair_cc n 2 1 2]
    lsort [dict keys [dict get $info pins]]
} -result {DA DB GA GB S}

test pair-gates-apart {GA lies over the row and GB under it} -body {
    set info [ascot::pair_cc n 2 1 2]
    expr {[lindex [ascot::pin $info GA] 1] > [lindex [ascot::pin $info S] 3] && [lindex [ascot::pin $info GB] 3] < [lindex [ascot::pin $info DB] 1]}
} -result 1

# single-device array

test array-parallel {four parallel units are built} -body {
    built [ascot::device_array n 2 1 4 parallel]
} -result 1

test array-series {three series units are built} -body {
    built [ascot::device_array p 1 2 3 series]
} -result 1

test array-unknown-connection {a connection other than parallel or series is refused} -body {
    refused {ascot::device_array n 2 1 2 stacked} "*parallel or series*"
} -result refused

test array-no-units {zero units are refused} -body {
    refused {ascot::device_array n 2 1 0 parallel} "*count must be a whole number*"
} -result refused

test array-w-under-minimum {W under 0.42 um is refused} -body {
    refused {ascot::device_array n 0.415 1 2 series} "*under the PDK minimum*"
} -result refused

test array-pins {an array has S, G and D pins} -body {
    set info [ascot::device_array n 1 1 2 series]
    lsort [dict keys [dict get $info pins]]
} -result {D G S}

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

# ring sample of the parameter grid

source [file join $root layout samples.tcl]

test ring-sample-smallest-box {a ring sample at the smallest device's own box is built} -body {
    built [sample_ring test_ring_smallest ptap {0 0 1.12 1.46}]
} -result 1

test ring-sample-box-too-narrow {a box one grid step narrower than the device is refused} -body {
    refused {sample_ring test_ring_narrow ptap {0 0 1.115 1.46}} "*cannot hold the sample device, which needs 1.120 by 1.460 um"
} -result refused

# The sample builds its device before it judges the box, so the device is
# built here first and only the sample cell is looked for.
test ring-sample-box-too-low {a box one grid step lower than the device is refused} -setup {
    ascot::device p 0.42 0.5 1
} -body {
    refused {sample_ring test_ring_low ntap {0 0 1.12 1.455}} "*cannot hold the sample device*"
} -result refused

test ring-sample-device-middle {the device sits at the middle of a long box} -body {
    set info [sample_ring test_ring_long ntap {0 0 1.12 20}]
    lassign [dict get $info bbox] x1 y1 x2 y2
    format "%.3f %.3f" [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]
} -result {0.560 10.000}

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

# MIM capacitor

test mim-at-minimum {a capm of 1 by 1 um is built} -body {
    built [ascot::mim 1 1]
} -result 1

test mim-under-minimum {a side one grid step under 1 um is refused} -body {
    refused {ascot::mim 0.995 5} "*under the capm width of 1.0* um (capm.1)"
} -result refused

test mim-under-minimum-other-side {the other side one grid step under 1 um is refused} -body {
    refused {ascot::mim 5 0.995} "*under the capm width of 1.0* um (capm.1)"
} -result refused

test mim-garbled {a side with a unit suffix is refused} -body {
    refused {ascot::mim 10u 10} "*MIM sides must be numbers*"
} -result refused

test mim-missing {an empty side is refused} -body {
    refused {ascot::mim 10 {}} "*MIM sides must be numbers*"
} -result refused

test mim-off-grid {a side off the 5 nm grid is refused} -body {
    refused {ascot::mim 10.002 10} "*off the*grid*"
} -result refused

test mim-plate-and-bar {the plate encloses the capm by capm.3 and the metal 4 bar lies on its top edge} -body {
    set info [ascot::mim 12 7]
    lassign [lindex [dict get $info pins PLATE] 1] px1 py1 px2 py2
    lassign [lindex [dict get $info pins TOP] 1] tx1 ty1 tx2 ty2
    list [format "%.3f %.3f %.3f %.3f" $px1 $py1 $px2 $py2] [lindex [dict get $info pins TOP] 0] \
        [expr {$tx1 > 0 && $tx2 < 12 && $ty2 < 7 && $ty1 > 6}]
} -result {{-0.140 -0.140 12.140 7.140} metal4 1}

# latch-up

# A tap contact of one cut centred on a point
proc contact {x y} {
    set half [expr {[ascot::rule licon.1] / 2.0}]
    list [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc reach {diffusion contacts} {
    format %.3f [ascot::tap_distance $diffusion $contacts]
}

test reach-under-limit {diffusion 14.99 um from a contact's centre is within the rule} -body {
    set distance [ascot::tap_distance {{14.89 -1 14.99 1}} [list [contact 0 0]]]
    list [format %.3f $distance] [catch {ascot::check_reach test $distance}]
} -result {14.990 0}

test reach-over-limit {diffusion 15.01 um from a contact's centre is refused} -body {
    set distance [ascot::tap_distance {{14.89 -1 15.01 1}} [list [contact 0 0]]]
    list [format %.3f $distance] [catch {ascot::check_reach test $distance} message] [string match "*15.010 um*LU.2*" $message]
} -result {15.010 1 1}

test reach-larger-part {the distance is the larger of its x and y parts} -body {
    reach {{2 14.99 3 15.01}} [list [contact 0 0]]
} -result 15.010

test reach-nearest-contact {the nearest of two contacts counts, in either order} -body {
    set diffusion {{13 -1 14 1}}
    list [reach $diffusion [list [contact 0 0] [contact 20 0]]] [reach $diffusion [list [contact 20 0] [contact 0 0]]]
} -result {7.000 7.000}

test reach-worst-box {the farthest of two diffusion boxes counts, in either order} -body {
    set near {2 -1 3 1}
    set far {11 -1 12 1}
    list [reach [list $near $far] [list [contact 0 0]]] [reach [list $far $near] [list [contact 0 0]]]
} -result {12.000 12.000}

test reach-between-contacts {a long box between two contacts is farthest from both at its middle} -body {
    reach {{0 -1 30 1}} [list [contact 0 0] [contact 30 0]]
} -result 15.000

test reach-contact-bar {a contact bar is measured from its centre line} -body {
    reach {{0 10 40 11}} [list [list 0 -0.085 40 0.085]]
} -result 11.000

test reach-no-contacts {a box with no tap contact to measure to is refused} -body {
    list [catch {ascot::tap_distance {{0 0 1 1}} {}} message] $message
} -result {1 {ascot: no tap contact to measure the latch-up distance to}}

test reach-no-diffusion {an empty diffusion list is refused} -body {
    catch {ascot::tap_distance {} [list [contact 0 0]]}
} -result 1

test reach-garbled-box {a box with a word in it is refused} -body {
    list [catch {ascot::tap_distance {{0 0 x 1}} [list [contact 0 0]]} message] [string match "*not a number*" $message]
} -result {1 1}

test reach-short-box {a box of three numbers is refused} -body {
    list [catch {ascot::tap_distance {{0 0 1 1}} {{0 0 1}}} message] [string match "*four numbers*" $message]
} -result {1 1}

# Count of Magic's latch-up errors in a cell, or of every error with all
proc drc_errors {cell {which LU}} {
    drc style drc(full)
    load $cell -silent
    select top cell
    drc on
    drc check
    drc catchup
    set count 0
    foreach {text boxes} [drc listall why] {
        if {$which eq "all" || [string match "*(LU.*" $text]} {
            incr count [llength $boxes]
        }
    }
    drc off
    return $count
}

# A plain row of 60 fingers of W/0.5 in its ring, painted without the
# generators, so no tap or fold is added
proc plain_row {name type W} {
    set gates [lrepeat 60 G]
    set regions {}
    for {set index 0} {$index <= 60} {incr index} {
        lappend regions [expr {$index % 2 ? "D" : "S"}]
    }
    ascot::begin row_$name
    set row [ascot::paint_row $type $W 0.5 $regions $gates D]
    set info [ascot::finish row_$name [dict create cell row_$name type $type pins [dict get $row pins] bbox [dict get $row bbox]]]
    ascot::begin $name
    set placed [ascot::place $info 0 0]
    ascot::ring_around $placed
    ascot::finish $name $placed
    set outline [ascot::row_outline $W 0.5 $gates D]
    return [format %.3f [ascot::tap_distance [dict get $outline diffusion] [ascot::ring_taps [dict get $outline bbox]]]]
}

# The row's middle lies W/2 + 1.095 um from its ring's contacts, so these
# widths put it 14.99 and 15.01 um away. Magic's deck must agree.
test reach-drc-n-under {an nfet row 14.99 um from its ring passes LU.2 in Magic} -body {
    list [plain_row lu_n_under n 27.79] [drc_errors lu_n_under]
} -result {14.990 0}

test reach-drc-n-over {an nfet row 15.01 um from its ring fails LU.2 in Magic} -body {
    list [plain_row lu_n_over n 27.83] [expr {[drc_errors lu_n_over] > 0}]
} -result {15.010 1}

test reach-drc-p-under {a pfet row 14.99 um from its ring passes LU.3 in Magic} -body {
    list [plain_row lu_p_under p 27.79] [drc_errors lu_p_under]
} -result {14.990 0}

test reach-drc-p-over {a pfet row 15.01 um from its ring fails LU.3 in Magic} -body {
    list [plain_row lu_p_over p 27.83] [expr {[drc_errors lu_p_over] > 0}]
} -result {15.010 1}

# A primitive in its ring, as the grid samples are drawn
proc ringed {name info} {
    ascot::begin $name
    set placed [ascot::place $info 0 0]
    ascot::ring_around $placed
    ascot::finish $name $placed
    return $name
}

test tap-row-needed {a two-row pfet pair of 15/4 fingers, three units a side, gets a tap row and is clean} -body {
    set info [ascot::pair_cc p 15 4 3 2]
    list [format %.3f [ascot::pair_distance 15 4 3 2 0 1]] [format %.3f [ascot::pair_distance 15 4 3 2 1 1]] \
        [llength [dict get $info taps]] [drc_errors [ringed test_tap_row $info] all]
} -result {16.245 8.745 1 0}

test tap-row-not-needed {the shipped two-row pair of one unit keeps B's shared strip} -body {
    dict exists [ascot::pair_cc p 15 4 1 2] taps
} -result 0

test fold-needed {a row of 60 um fingers is folded into fingers of 20 um and is clean} -body {
    set info [ascot::device_array n 60 2 12 parallel]
    list [dict get $info cell] [drc_errors [ringed test_fold $info] all]
} -result {ascot_array_n_w20_l2_n36_p 0}

test fold-mirror {a mirror of 40 um fingers is folded into twice the units of 20 um} -body {
    dict get [ascot::mirror n 40 2 2 2] cell
} -result ascot_mirror_n_w20_l2_r2_u4_in_top

test fold-with-tap-row {a two-row nfet pair of 40/20 gets a tap row and a fold, and is clean} -body {
    set info [ascot::pair_cc n 40 20 2 2]
    list [dict get $info cell] [llength [dict get $info taps]] [drc_errors [ringed test_fold_tap_row $info] all]
} -result {ascot_pair_n_w20_l20_u4_r2 1 0}

test fold-not-needed {a tall finger in a short row is not folded} -body {
    dict get [ascot::device n 100 0.5 1] cell
} -result ascot_dev_n_w100_l0p5_f1

test fold-series-refused {a series string too far from its ring is refused, with no cell written} -body {
    refused {ascot::device_array n 40 2 16 series} "*series string that cannot be folded*over the 15.0 um*"
} -result refused

test pair-plan-box {the planned box of a pair is the box that it is drawn with} -body {
    set result {}
    foreach {W L units rows} {6 4 2 1  15 4 1 2  15 4 3 2  20 2 4 2} {
        set info [ascot::pair_cc n $W $L $units $rows]
        set plan [ascot::pair_plan $W $L $units $rows [dict exists $info taps]]
        lassign [dict get $info bbox] x1 y1 x2 y2
        lassign [dict get $plan bbox] px1 py1 px2 py2
        lappend result [format %.3f [expr {max(abs(($x2 - $x1) - ($px2 - $px1)), abs(($y2 - $y1) - ($py2 - $py1)))}]]
    }
    set result
} -result {0.000 0.000 0.000 0.000}

# upside-down placement

test flip-box {a box is mirrored about y = 0 and then moved} -body {
    ascot::flip {1 2 3 5} 10 20
} -result {11 15 13 18}

test place-upside-down {a cell placed upside down keeps its lower-left corner, its top pin comes out at the bottom, and Magic mirrors the instance} -body {
    set cap [ascot::mim 6 4]
    ascot::begin flip_parent
    set placed [ascot::place_upside_down $cap 10 20]
    lassign [dict get $placed bbox] bx1 by1 bx2 by2
    lassign [lindex [dict get $placed pins TOP] 1] - ty1 - ty2
    lassign [lindex [dict get $placed pins PLATE] 1] - py1 - py2
    select cell [lindex [cellname list childinst flip_parent] 0]
    set transform [lrange [instance orientation] 0 end]
    select clear
    ascot::finish flip_parent [dict create cell flip_parent bbox [dict get $placed bbox]]
    list [format "%.3f %.3f" $bx1 $by1] [expr {$ty2 < $py1 + 1}] [format "%.3f" [expr {$by2 - $by1}]] $transform
} -result {{10.000 20.000} 1 4.280 180h}

cleanupTests
quit -noprompt
