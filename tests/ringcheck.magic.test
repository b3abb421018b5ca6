# Guard ring check on small cells built with the library, run inside Magic
package require tcltest
namespace import ::tcltest::*

drc off
snap internal
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root layout ascot.tcl]
source [file join $root layout ringcheck.tcl]
set ascot::outdir [file join $root build tests ringcheck]
file delete -force $ascot::outdir
file mkdir $ascot::outdir
set cases [file join $root tests cases ringcheck]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]]

# cell builders

proc finish_plain {name} {
    ascot::finish $name [dict create cell $name bbox {0 0 0 0} pins {}]
}

# Place a finished cell drawn in its parent's coordinates.
proc place_plain {name} {
    ascot::place [dict create cell $name bbox {0 0 0 0} pins {}] 0 0
}

# Place a ring built around a box of the given size at the origin, so that
# the box lands at (x, y).
proc place_ring {ring x y} {
    lassign [dict get $ring bbox] bx by
    return [ascot::place $ring [expr {$x + $bx}] [expr {$y + $by}]]
}

# A ring of our own drawing around a placed primitive, at the library's
# spacing, in a cell of its own. Sides map to the layer they are drawn on,
# picked from bottom, top, left, right, notched (the top in two pieces with
# 0.5 um between them) and short_bottom (the bottom without its left corner
# square, so that it meets the left side only at a point).
proc hand_ring {name placed sides {well 0}} {
    set ring [ascot::ring_for $placed]
    lassign [dict get $placed bbox] x y
    lassign [ascot::shift [dict get $ring inner] $x $y] ix1 iy1 ix2 iy2
    lassign [ascot::shift [dict get $ring outer] $x $y] ox1 oy1 ox2 oy2
    set middle [expr {($ox1 + $ox2) / 2.0}]
    set shapes [dict create \
        bottom [list [list $ox1 $oy1 $ox2 $iy1]] \
        short_bottom [list [list $ix1 $oy1 $ox2 $iy1]] \
        top [list [list $ox1 $iy2 $ox2 $oy2]] \
        left [list [list $ox1 $iy1 $ix1 $iy2]] \
        right [list [list $ix2 $iy1 $ox2 $iy2]] \
        notched [list [list $ox1 $iy2 [expr {$middle - 0.25}] $oy2] [list [expr {$middle + 0.25}] $iy2 $ox2 $oy2]]]
    ascot::begin $name
    if {$well} {
        ascot::rect nwell {*}[ascot::grow [list $ox1 $oy1 $ox2 $oy2] [ascot::rule difftap.19]]
    }
    dict for {side layer} $sides {
        foreach shape [dict get $shapes $side] {
            ascot::rect $layer {*}$shape
        }
    }
    finish_plain $name
    return [place_plain $name]
}

# A cell with one primitive, built by a script that gets the placed primitive.
proc one_cell {name primitive script} {
    ascot::begin $name
    set placed [ascot::place $primitive 0 0]
    apply [list placed $script] $placed
    finish_plain $name
}

set nmirror [ascot::mirror n 2 1 1 2]
set pmirror [ascot::mirror p 0.78 0.5 2 1]
set width $ascot::tap_width

one_cell rc_clean $nmirror {ascot::ring_around $placed}
one_cell rc_bare $nmirror {}
one_cell rc_pclean $pmirror {ascot::ring_around $placed}

one_cell rc_open $nmirror {hand_ring ascot_ring_ptap_open $placed {bottom mvpsd left mvpsd right mvpsd}}
one_cell rc_notch $nmirror {hand_ring ascot_ring_ptap_notch $placed {bottom mvpsd notched mvpsd left mvpsd right mvpsd}}
one_cell rc_corner $nmirror {hand_ring ascot_ring_ptap_corner $placed {short_bottom mvpsd top mvpsd left mvpsd right mvpsd}}
one_cell rc_contacts $nmirror {hand_ring ascot_ring_ptap_contacts $placed {bottom mvpsd top mvpsc left mvpsd right mvpsd}}
one_cell rc_fake $nmirror {hand_ring ascot_ring_ptap_fake $placed {bottom metal1 top metal1 left metal1 right metal1}}
one_cell rc_nowell $pmirror {hand_ring ascot_ring_ntap_nowell $placed {bottom mvnsd top mvnsd left mvnsd right mvnsd}}
one_cell rc_hand_p $pmirror {hand_ring ascot_ring_ntap_hand $placed {bottom mvnsd top mvnsd left mvnsd right mvnsd} 1}

# a ring around a box one ring width smaller on every side than the mirror
one_cell rc_small $nmirror {
    lassign [dict get $placed bbox] x1 y1 x2 y2
    set width $::width
    set ring [ascot::guard_ring ptap [list 0 0 [expr {$x2 - $x1 - 2 * $width}] [expr {$y2 - $y1 - 2 * $width}]]]
    place_ring $ring [expr {$x1 + $width}] [expr {$y1 + $width}]
}

foreach {name primitive kind} [list rc_kind $nmirror ntap rc_pkind $pmirror ptap] {
    one_cell $name $primitive [format {
        lassign [dict get $placed bbox] x1 y1 x2 y2
        place_ring [ascot::guard_ring %s [list 0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}]]] $x1 $y1
    } $kind]
}

# two mirrors side by side, the ring around only one of them
foreach {name ringed} {rc_two_first 0 rc_two_second 1} {
    ascot::begin $name
    set first [ascot::place $nmirror 0 0]
    set second [ascot::place $nmirror [expr {[lindex [dict get $first bbox] 2] + 5}] 0]
    ascot::ring_around [lindex [list $first $second] $ringed]
    finish_plain $name
}

# the clean cell twice inside another, once turned by 90 degrees, and the bare one
ascot::begin rc_nest
box values 0 0 0 0
getcell rc_clean child 0 0 parent 0 0
getcell rc_clean child 0 0 parent 30um 0 90
finish_plain rc_nest
ascot::begin rc_nest_bare
box values 0 0 0 0
getcell rc_clean child 0 0 parent 0 0
getcell rc_bare child 0 0 parent 0 10um
finish_plain rc_nest_bare

# a device in its ring holds no matched primitive
one_cell rc_plain [ascot::device n 2 1 2] {ascot::ring_around $placed}

# common-centroid pairs, and a stand-in with a pair's name but no type letter
set npair [ascot::pair_cc n 2 1 2]
set ppair [ascot::pair_cc p 2 1 1 2]
one_cell rc_pair $npair {ascot::ring_around $placed}
one_cell rc_pair_p $ppair {ascot::ring_around $placed}
one_cell rc_pair_bare $ppair {}
ascot::begin ascot_pair_q_w2_l1_u1
ascot::rect mvndiff 0 0 2 1
set untyped [ascot::finish ascot_pair_q_w2_l1_u1 [dict create cell ascot_pair_q_w2_l1_u1 type n bbox {0 0 2 1} pins {}]]
one_cell rc_pair_untyped $untyped {}

# device arrays, which the weight stage uses as matched strings
set narray [ascot::device_array n 0.5 3 2 series]
set parray [ascot::device_array p 0.5 2.5 2 series]
one_cell rc_array $narray {ascot::ring_around $placed}
one_cell rc_array_p_bare $parray {}

# check runs

proc check {cells {directory ""}} {
    if {$directory eq ""} {set directory $ascot::outdir}
    return [dict get [ringcheck::run $directory $cells] lines]
}

# Instance lines as verdict, path and the text after the colon; the summary as its first word.
proc outcome {cells {directory ""}} {
    set result {}
    foreach line [check $cells $directory] {
        if {[regexp {^ringcheck: (ok|FAIL) +\S+ (\S+) \(\S+\): (.*)$} $line -> verdict path text]} {
            lappend result [list $verdict $path $text]
        } elseif {[regexp {^ringcheck: (PASS|FAIL) \d+ } $line -> word]} {
            lappend result $word
        } else {
            lappend result $line
        }
    }
    return $result
}

# Run the check as Magic runs it from make, returning the exit status and
# the check's own lines.
proc standalone {cells {directory ""}} {
    global magic root env
    if {$directory eq ""} {set directory $ascot::outdir}
    set saved [array get env ASCOT_RINGCHECK_*]
    array unset env ASCOT_RINGCHECK_*
    if {$cells ne "unset"} {
        set env(ASCOT_RINGCHECK_CELLS) $cells
    }
    set env(ASCOT_RINGCHECK_DIR) $directory
    set failed [catch {exec {*}$magic [file join $root layout ringcheck.tcl] < /dev/null 2>@1} output options]
    array unset env ASCOT_RINGCHECK_*
    array set env $saved
    set status 0
    if {$failed} {
        lassign [dict get $options -errorcode] kind - status
        if {$kind ne "CHILDSTATUS"} {
            return [list error $output]
        }
    }
    return [list $status [lsearch -all -inline [split $output \n] ringcheck:*]]
}

set mirror_id ascot_mirror_n_w2_l1_r1_u2_in_top
set pmirror_id ascot_mirror_p_w0p78_l0p5_r2_u1_in_top

# passing cells

test clean-passes {an nfet mirror in its p-tap ring passes} -body {
    outcome rc_clean
} -match glob -result [list [list ok ${mirror_id}_0 "ptap ring, clearance 0.3* um"] PASS]

test clean-pfet-passes {a pfet mirror in its n-tap ring passes} -body {
    outcome rc_pclean
} -match glob -result [list [list ok ${pmirror_id}_0 "ntap ring in n-well, *"] PASS]

test nested-passes {instances two levels down, one turned, are found and pass} -body {
    outcome rc_nest
} -match glob -result [list \
    [list ok rc_clean_0/${mirror_id}_0 "ptap ring*"] \
    [list ok rc_clean_1/${mirror_id}_0 "ptap ring*"] PASS]

test no-primitive-passes {a cell with no matched primitive says so and passes} -body {
    check rc_plain
} -result {{ringcheck: ok   rc_plain: no matched primitive} {ringcheck: PASS 0 instance(s) enclosed in 1 cell(s)}}

test pair-passes {a one-row nfet pair in its p-tap ring passes} -body {
    outcome rc_pair
} -match glob -result [list [list ok ascot_pair_n_w2_l1_u2_r1_0 "ptap ring*"] PASS]

test pair-two-rows-passes {a two-row pfet pair in its n-tap ring passes} -body {
    outcome rc_pair_p
} -match glob -result [list [list ok ascot_pair_p_w2_l1_u1_r2_0 "ntap ring in n-well*"] PASS]

test array-passes {a series nfet string in its p-tap ring passes} -body {
    outcome rc_array
} -match glob -result [list [list ok ascot_array_n_w0p5_l3_n2_s_0 "ptap ring*"] PASS]

# faults in the ring

test bare-fails {a mirror with no ring fails} -body {
    outcome rc_bare
} -match glob -result [list [list FAIL ${mirror_id}_0 "no closed ring*"] FAIL]

test pair-bare-fails {a pair with no ring fails} -body {
    outcome rc_pair_bare
} -match glob -result [list [list FAIL ascot_pair_p_w2_l1_u1_r2_0 "no closed ring of ntap*"] FAIL]

test array-bare-fails {a pfet string with no ring fails} -body {
    outcome rc_array_p_bare
} -match glob -result [list [list FAIL ascot_array_p_w0p5_l2p5_n2_s_0 "no closed ring of ntap*"] FAIL]

test open-side-fails {a ring without its top side fails and names the side} -body {
    outcome rc_open
} -result [list [list FAIL ${mirror_id}_0 "ring has a gap, open on the top side"] FAIL]

test notch-fails {a ring with a 0.5 um break in one side fails} -body {
    outcome rc_notch
} -result [list [list FAIL ${mirror_id}_0 "ring has a gap"] FAIL]

test corner-point-fails {a ring whose sides meet only at a corner point fails} -body {
    outcome rc_corner
} -result [list [list FAIL ${mirror_id}_0 "ring has a gap"] FAIL]

test contacts-side-fails {a side drawn as tap contact alone leaves the ring open} -body {
    outcome rc_contacts
} -result [list [list FAIL ${mirror_id}_0 "ring has a gap, open on the top side"] FAIL]

test too-small-fails {a ring one ring width too small on every side fails} -body {
    outcome rc_small
} -match glob -result [list [list FAIL ${mirror_id}_0 "ring too small*"] FAIL]

test wrong-kind-fails {an n-tap ring around an nfet mirror fails} -body {
    outcome rc_kind
} -result [list [list FAIL ${mirror_id}_0 "wrong kind, ntap ring around an nfet (needs ptap)"] FAIL]

test wrong-kind-pfet-fails {a p-tap ring around a pfet mirror fails} -body {
    outcome rc_pkind
} -result [list [list FAIL ${pmirror_id}_0 "wrong kind, ptap ring around a pfet (needs ntap)"] FAIL]

test hand-ring-passes {a plain n-tap ring of our own drawing, in n-well, passes} -body {
    outcome rc_hand_p
} -match glob -result [list [list ok ${pmirror_id}_0 "ntap ring in n-well*"] PASS]

test no-well-fails {an n-tap ring with no n-well under it fails} -body {
    outcome rc_nowell
} -result [list [list FAIL ${pmirror_id}_0 "ntap ring not covered by n-well"] FAIL]

test ring-name-not-trusted {a ring-named cell of metal 1 only is no ring} -body {
    outcome rc_fake
} -match glob -result [list [list FAIL ${mirror_id}_0 "no closed ring*"] FAIL]

test two-first-ringed {of two mirrors only the second, unringed one fails} -body {
    outcome rc_two_first
} -match glob -result [list [list ok ${mirror_id}_0 "ptap ring*"] [list FAIL ${mirror_id}_1 "no closed ring*"] FAIL]

test two-second-ringed {with the ring moved to the second mirror, the first fails} -body {
    outcome rc_two_second
} -match glob -result [list [list FAIL ${mirror_id}_0 "no closed ring*"] [list ok ${mirror_id}_1 "ptap ring*"] FAIL]

test nested-bare-fails {an unringed mirror one level down fails under its path} -body {
    outcome rc_nest_bare
} -match glob -result [list [list ok rc_clean_0/${mirror_id}_0 "ptap ring*"] [list FAIL rc_bare_0/${mirror_id}_0 "no closed ring*"] FAIL]

test untyped-primitive-fails {a matched name without n or p fails} -body {
    outcome rc_pair_untyped
} -result [list [list FAIL ascot_pair_q_w2_l1_u1_0 "no device type n or p in the cell name"] FAIL]

test one-bad-fails-all {one failing cell among passing ones fails the run} -body {
    lindex [check {rc_clean rc_bare rc_plain}] end
} -result {ringcheck: FAIL 1 fault(s), 1 instance(s) enclosed in 3 cell(s)}

# faults in the input

test missing-cell-fails {a cell with no .mag file fails} -body {
    check rc_nothere
} -result {{ringcheck: FAIL rc_nothere: rc_nothere.mag missing} {ringcheck: FAIL 1 fault(s), 0 instance(s) enclosed in 1 cell(s)}}

test garbled-cell-fails {a .mag file with a broken rect line fails} -body {
    lindex [check garbled $cases] 0
} -result {ringcheck: FAIL garbled: garbled.mag unreadable (no '<< end >>' line, the file is cut short)}

test garbled-line-fails {a broken line is reported by number} -setup {
    set file [file join $ascot::outdir rc_badline.mag]
    set channel [open [file join $cases garbled.mag]]
    set text [read $channel]
    close $channel
    set channel [open $file w]
    puts -nonewline $channel [string map {"transform 1 0 4 0\n" "<< end >>\n"} $text]
    close $channel
} -body {
    lindex [check rc_badline] 0
} -result {ringcheck: FAIL rc_badline: rc_badline.mag unreadable (line 7: rect 1 -76 banana 64)}

test missing-child-fails {a cell that uses a subcell with no file fails} -body {
    lindex [check orphan $cases] 0
} -result {ringcheck: FAIL orphan: ascot_ring_ptap_13p23x3p03_w0p41.mag missing, used by orphan}

test wrong-technology-fails {a cell drawn for another technology fails} -body {
    lindex [check nokit $cases] 0
} -result {ringcheck: FAIL nokit: nokit.mag unreadable (drawn for technology nokit, not sky130A)}

test non-manhattan-tap-fails {a cell with diagonal tap paint is not judged} -body {
    lindex [check diagonal $cases] 0
} -result {ringcheck: FAIL diagonal: diagonal.mag unreadable (line 6: non-Manhattan mvpsubdiff paint, which the check cannot judge)}

test no-cells-fails {an empty list of cells fails} -body {
    check {}
} -result {{ringcheck: FAIL no cells to check}}

test missing-directory-fails {a directory that is not there fails} -body {
    check rc_clean [file join $ascot::outdir nothere]
} -result [list "ringcheck: FAIL no directory [file join $ascot::outdir nothere]"]

test cells-dropped-after {a run leaves no cell of its own in memory} -body {
    file copy -force [file join $ascot::outdir rc_nest.mag] [file join $ascot::outdir rc_copy.mag]
    set before [lsort [cellname list allcells]]
    set lines [check {rc_copy rc_nest garbled}]
    list [lindex $lines end] [expr {[lsort [cellname list allcells]] eq $before}]
} -result {{ringcheck: FAIL 1 fault(s), 4 instance(s) enclosed in 3 cell(s)} 1}

# the script as make runs it

test standalone-pass {the script exits 0 on passing cells} -body {
    standalone {rc_clean rc_pclean rc_plain}
} -result {0 {{ringcheck: ok   rc_clean ascot_mirror_n_w2_l1_r1_u2_in_top_0 (ascot_mirror_n_w2_l1_r1_u2_in_top): ptap ring, clearance 0.370 um} {ringcheck: ok   rc_pclean ascot_mirror_p_w0p78_l0p5_r2_u1_in_top_0 (ascot_mirror_p_w0p78_l0p5_r2_u1_in_top): ntap ring in n-well, clearance 0.370 um} {ringcheck: ok   rc_plain: no matched primitive} {ringcheck: PASS 2 instance(s) enclosed in 3 cell(s)}}}

test standalone-fail {the script exits 1 when one instance has no ring} -body {
    lassign [standalone {rc_clean rc_bare}] status lines
    list $status [lindex $lines 1]
} -result {1 {ringcheck: FAIL rc_bare ascot_mirror_n_w2_l1_r1_u2_in_top_0 (ascot_mirror_n_w2_l1_r1_u2_in_top): no closed ring of ptap around it}}

test standalone-garbled {the script exits 1 on a garbled file} -body {
    lassign [standalone garbled $cases] status lines
    list $status [llength $lines] [string match "ringcheck: FAIL garbled: garbled.mag unreadable*" [lindex $lines 0]]
} -result {1 2 1}

test standalone-no-cells {the script exits 1 when no cells are named} -body {
    standalone unset
} -result {1 {{ringcheck: FAIL no cells to check}}}

cleanupTests
quit -noprompt
