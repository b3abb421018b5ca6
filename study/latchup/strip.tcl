# Fold against tap strip on the set of grid_device_array_13, run in Magic from the project's root
drc off
snap internal
source layout/ascot.tcl
set ascot::outdir build/study/latchup
file delete -force $ascot::outdir

proc drc_count {cell} {
    drc style drc(full)
    load $cell -silent
    select top cell
    drc on
    drc check
    drc catchup
    set count 0
    set rules {}
    foreach {text boxes} [drc listall why] {
        incr count [llength $boxes]
        lappend rules $text
    }
    drc off
    return [list $count $rules]
}

proc report {name ring} {
    lassign [dict get $ring outer] x1 y1 x2 y2
    lassign [drc_count $name] count rules
    puts [format "strip: %-6s ring %.2f x %.2f um, %.0f um2, %d DRC errors %s" $name \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}] $count $rules]
}

# fold, as the library draws it
set array [ascot::device_array p 60 2 12 parallel]
ascot::begin fold
set placed [ascot::place $array 0 0]
set ring [ascot::ring_around $placed]
ascot::finish fold $placed
report fold $ring

# strip: two halves of six units with a tap column between them, whose
# local interconnect runs into the ring at both ends
set half [ascot::device_array p 60 2 6 parallel]
set clearance $ascot::ring_clearance
set width $ascot::tap_width
lassign [dict get $half bbox] hx1 hy1 hx2 hy2
ascot::begin strip
set left [ascot::place $half 0 0]
set column_x [expr {$hx2 - $hx1 + $clearance}]
set right [ascot::place $half [expr {$column_x + $width + $clearance}] 0]
lassign [dict get $right bbox] - - rx2 ry2
set box [list 0 0 $rx2 $ry2]
set ring [ascot::ring_around [dict create type p bbox $box]]
lassign [dict get $ring inner] - iy1 - iy2
ascot::rect mvnsd $column_x 0 [expr {$column_x + $width}] $ry2
set bar [list [expr {$column_x + [ascot::rule licon.7]}] [ascot::rule licon.7] \
    [expr {$column_x + $width - [ascot::rule licon.7]}] [expr {$ry2 - [ascot::rule licon.7]}]]
ascot::rect mvnsc {*}$bar
ascot::rect locali $column_x [expr {$iy1 - 0.01}] [expr {$column_x + $width}] [expr {$iy2 + 0.01}]
foreach pin {G S} layer {metal1 metal1} {
    lassign [ascot::pin $left $pin] - y1 - y2
    ascot::rect $layer [lindex [ascot::pin $left $pin] 2] $y1 [lindex [ascot::pin $right $pin] 0] $y2
}
lassign [ascot::pin $left D] - y1 - y2
ascot::rect metal2 [lindex [ascot::pin $left D] 2] $y1 [lindex [ascot::pin $right D] 0] $y2
ascot::finish strip [dict create cell strip type p bbox $box pins {}]
report strip $ring

# the strip's worst distance, from the same procedure as the generators
set outline [ascot::row_outline 60 2 [concat tie [lrepeat 6 G] tie] D]
set diffusion {}
foreach box [dict get $outline diffusion] {
    lappend diffusion $box [ascot::shift $box [expr {$column_x + $width + $clearance}] 0]
}
set taps [concat [ascot::ring_contacts [dict get $ring inner] $width] [list $bar]]
puts [format "strip: strip's farthest diffusion %.3f um from a tap contact" [ascot::tap_distance $diffusion $taps]]
set outline [ascot::row_outline 20 2 [concat tie [lrepeat 36 G] tie] D]
puts [format "strip: fold's farthest diffusion %.3f um from a tap contact" \
    [ascot::tap_distance [dict get $outline diffusion] [ascot::ring_taps [dict get $outline bbox]]]]
quit -noprompt
