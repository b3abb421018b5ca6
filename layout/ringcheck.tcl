# Guard ring check, run in Magic with the sky130A rc file; ASCOT_RINGCHECK_CELLS names the cells

namespace eval ringcheck {
    variable flat ringcheck_flat

    # device type letter to the ring it needs
    variable taps {
        n {ring ptap other ntap device {an nfet}}
        p {ring ntap other ptap device {a pfet}}
    }

    # The loop must close in the tap layer itself, without its contacts, so
    # that a side drawn as a row of contacts alone is reported. Library rings
    # keep tap on both sides of the contacts (licon.7 each side).
    variable layers {ptap mvpsd ntap mvnsd well nwell}

    # a search window starts 2 um (in internal units) around the box and doubles
    variable first_margin 400

    variable sections {checkpaint labels properties end error_p error_s error_ps}
}

# cell files

# Check one .mag file line by line. Magic reads a garbled file without an
# error to Tcl and keeps whatever it understood, so we refuse any line we
# cannot parse before Magic sees the file. Returns the child cells and files.
proc ringcheck::read_mag {file} {
    variable sections
    variable layers
    if {![file isfile $file]} {
        error "missing"
    }
    if {[catch {open $file} channel]} {
        error "unreadable ($channel)"
    }
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel

    if {[lindex $lines 0] ne "magic"} {
        error "unreadable (first line is not 'magic')"
    }
    if {[lindex $lines end] ne "<< end >>"} {
        error "unreadable (no '<< end >>' line, the file is cut short)"
    }
    set number {-?[0-9]+}
    set judged [lmap layer [dict values $layers] {tech layers $layer}]
    set section ""
    set children {}
    set count 0
    foreach line $lines {
        incr count
        set good 1
        if {[regexp "^tri( $number){4} \[sn\]\[ew\]\$" $line]} {
            # the flood works on rectangles only
            if {$section eq "" || [tech layers $section] in $judged} {
                error "unreadable (line $count: non-Manhattan $section paint, which the check cannot judge)"
            }
        } elseif {[regexp {^use (\S+) +(\S+)( +(\S+))?$} $line -> child - - path]} {
            if {$path eq ""} {
                set path [file dirname $file]
            } elseif {[file pathtype $path] ne "absolute"} {
                set path [file join [file dirname $file] $path]
            }
            lappend children $child [file join $path $child.mag]
        } elseif {[regexp {^<< (\S+) >>$} $line -> section]} {
            if {$section ni $sections && ([catch {tech layers $section} known] || $known eq "")} {
                set good 0
            }
        } elseif {[regexp {^tech (\S+)$} $line -> tech]} {
            if {$tech ne [tech name]} {
                error "unreadable (drawn for technology $tech, not [tech name])"
            }
        } else {
            set good [expr {$line eq "magic"
                || [regexp "^(magscale( $number){2}|timestamp $number)\$" $line]
                || [regexp "^(rect|box)( $number){4}\$" $line]
                || [regexp "^transform( $number){6}\$" $line]
                || [regexp "^array( $number){6}\$" $line]
                || [regexp "^\[rf\]label \\S+( s)?( $number){5} .+" $line]
                || [regexp "^port $number \\S+" $line]
                || [regexp {^string \S+ } $line]}]
        }
        if {!$good} {
            error "unreadable (line $count: [string range $line 0 59])"
        }
    }
    return $children
}

# The files of a cell and every cell below it, checked. Returns an error
# text for the first file that is missing or garbled, else "".
proc ringcheck::read_tree {directory cell} {
    set queue [list $cell [file join $directory $cell.mag] ""]
    set seen [dict create]
    while {[llength $queue] > 0} {
        set queue [lassign $queue name file parent]
        if {[dict exists $seen $name]} continue
        dict set seen $name 1
        if {[catch {read_mag $file} children]} {
            set where [expr {$parent eq "" ? "" : ", used by $parent"}]
            return "[file tail $file] $children$where"
        }
        foreach {child path} $children {
            lappend queue $child $path $name
        }
    }
    return ""
}

# hierarchy

# Instances placed directly in a cell, as pairs of instance id and cell.
proc ringcheck::children {cell} {
    load $cell -silent
    select top cell
    select clear
    select area subcell
    set pairs {}
    foreach use [lindex [what -list] 2] {
        lappend pairs {*}$use
    }
    select clear
    return $pairs
}

# Device type of a matched primitive cell (n or p), "" for other cells and
# "?" for a matched name without a readable type letter.
proc ringcheck::matched_type {cell} {
    if {![regexp {^ascot_(mirror|pair|array)_(.*)$} $cell -> - rest]} {
        return ""
    }
    if {[regexp {^([np])_} $rest -> type]} {
        return $type
    }
    return "?"
}

# Every matched instance below the top cell, by path from the top, without
# looking inside the matched primitives themselves.
proc ringcheck::matched {top} {
    set found {}
    set queue [list "" $top]
    while {[llength $queue] > 0} {
        set queue [lassign $queue prefix cell]
        foreach {id child} [children $cell] {
            set path [expr {$prefix eq "" ? $id : "$prefix/$id"}]
            if {[matched_type $child] ne ""} {
                lappend found $path $child
            } elseif {[llength [cellname list children $child]] > 0} {
                lappend queue $path $child
            }
        }
    }
    return $found
}

# Bounding box of an instance in top-cell coordinates, from its path.
proc ringcheck::instance_box {top path cell} {
    load $top -silent
    select clear
    select cell $path
    set selected [lindex [what -list] 2]
    set box [box values]
    select clear
    if {[llength $selected] != 1 || [lindex $selected 0 1] ne $cell} {
        error "Magic could not select instance $path"
    }
    return $box
}

# geometry

# Shapes of the given layers in the loaded cell, as boxes in internal units.
# Magic hands paint back only through the box, so the selection is copied
# to feedback areas and each one is found in turn.
proc ringcheck::shapes {layers area} {
    feedback clear
    select clear
    box values {*}$area
    select area $layers
    select feedback
    select clear
    set boxes {}
    set count [feedback count]
    for {set index 1} {$index <= $count} {incr index} {
        feedback find $index
        lappend boxes [box values]
    }
    feedback clear
    return $boxes
}

proc ringcheck::grow {box margin} {
    lassign $box x1 y1 x2 y2
    return [list [expr {$x1 - $margin}] [expr {$y1 - $margin}] [expr {$x2 + $margin}] [expr {$y2 + $margin}]]
}

proc ringcheck::inside {outer inner} {
    lassign $outer ox1 oy1 ox2 oy2
    lassign $inner ix1 iy1 ix2 iy2
    return [expr {$ox1 < $ix1 && $oy1 < $iy1 && $ox2 > $ix2 && $oy2 > $iy2}]
}

# Grid columns and rows {i1 j1 i2 j2} that a box {x1 y1 x2 y2} covers; its
# edges are among the sorted grid lines xs and ys.
proc ringcheck::span {xs ys box} {
    lassign $box x1 y1 x2 y2
    return [list [lsearch -sorted -integer -exact $xs $x1] \
                 [lsearch -sorted -integer -exact $ys $y1] \
                 [lsearch -sorted -integer -exact $xs $x2] \
                 [lsearch -sorted -integer -exact $ys $y2]]
}

# Set to 1 the cells of a span in a cover list of the given row count
proc ringcheck::mark {coverName rows span} {
    upvar 1 $coverName cover
    lassign $span i1 j1 i2 j2
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lset cover [expr {$i * $rows + $j}] 1
        }
    }
}

# A grid over the window, cut at every shape edge and at the box edges, so
# each cell is either fully covered by a layer or not at all.
proc ringcheck::make_grid {window box layers} {
    lassign $window wx1 wy1 wx2 wy2
    set xs [list $wx1 $wx2 [lindex $box 0] [lindex $box 2]]
    set ys [list $wy1 $wy2 [lindex $box 1] [lindex $box 3]]
    set clipped [dict create]
    dict for {name boxes} $layers {
        dict set clipped $name {}
        foreach shape $boxes {
            lassign $shape x1 y1 x2 y2
            set x1 [expr {max($x1, $wx1)}]
            set y1 [expr {max($y1, $wy1)}]
            set x2 [expr {min($x2, $wx2)}]
            set y2 [expr {min($y2, $wy2)}]
            if {$x1 >= $x2 || $y1 >= $y2} continue
            dict lappend clipped $name [list $x1 $y1 $x2 $y2]
            lappend xs $x1 $x2
            lappend ys $y1 $y2
        }
    }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set columns [expr {[llength $xs] - 1}]
    set rows [expr {[llength $ys] - 1}]
    set grid [dict create xs $xs ys $ys columns $columns rows $rows]

    dict for {name boxes} $clipped {
        set cover [lrepeat [expr {$columns * $rows}] 0]
        foreach shape $boxes {
            mark cover $rows [span $xs $ys $shape]
        }
        dict set grid $name $cover
    }

    set inbox [lrepeat [expr {$columns * $rows}] 0]
    set boxspan [span $xs $ys $box]
    mark inbox $rows $boxspan
    lassign $boxspan i1 j1 i2 j2
    dict set grid inbox $inbox
    dict set grid boxcells [list $i1 $j1 $i2 $j2]
    return $grid
}

# Breadth-first spread from the seeds over the cells marked 1 in open, moving
# by the given steps (pairs of column and row offsets). Returns the cells
# reached as a 0/1 list.
proc ringcheck::spread {grid open seeds steps} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set reached [lrepeat [expr {$columns * $rows}] 0]
    set queue {}
    foreach cell $seeds {
        if {[lindex $reached $cell] || ![lindex $open $cell]} continue
        lset reached $cell 1
        lappend queue $cell
    }
    for {set head 0} {$head < [llength $queue]} {incr head} {
        set cell [lindex $queue $head]
        set i [expr {$cell / $rows}]
        set j [expr {$cell % $rows}]
        foreach {di dj} $steps {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            set next [expr {$ni * $rows + $nj}]
            if {[lindex $reached $next] || ![lindex $open $next]} continue
            lset reached $next 1
            lappend queue $next
        }
    }
    return $reached
}

# Flood the free cells from the seeds, stepping to all eight neighbours so
# that two tap shapes touching only at a corner leave a way out. Box cells
# count as free when boxfree is set. Returns whether a free cell on the
# window edge was reached, and the cells reached.
proc ringcheck::flood {grid layer seeds boxfree} {
    set columns [dict get $grid columns]
    set rows [dict get $grid rows]
    set open [lmap covered [dict get $grid $layer] boxed [dict get $grid inbox] {
        expr {!$covered || ($boxfree && $boxed)}
    }]
    set reached [spread $grid $open $seeds {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1}]
    set escaped 0
    foreach cell [lsearch -all -exact $reached 1] {
        set i [expr {$cell / $rows}]
        set j [expr {$cell % $rows}]
        if {$i == 0 || $j == 0 || $i == $columns - 1 || $j == $rows - 1} {
            set escaped 1
            break
        }
    }
    return [list $escaped $reached]
}

proc ringcheck::box_cells {grid} {
    lassign [dict get $grid boxcells] i1 j1 i2 j2
    set rows [dict get $grid rows]
    set cells {}
    for {set i $i1} {$i < $i2} {incr i} {
        for {set j $j1} {$j < $j2} {incr j} {
            lappend cells [expr {$i * $rows + $j}]
        }
    }
    return $cells
}

# Covered cells joined edge to edge, from the seeds, as a 0/1 list.
proc ringcheck::component {grid layer seeds} {
    spread $grid [dict get $grid $layer] $seeds {-1 0 1 0 0 -1 0 1}
}

# The tap that bounds a flooded region: every covered cell outside the box
# next to a reached cell, with all tap joined to it, as a 0/1 list. Tap
# inside the box that does not touch the ring (a primitive's own) is left out.
proc ringcheck::ring_cells {grid layer reached} {
    set rows [dict get $grid rows]
    set columns [dict get $grid columns]
    set cover [dict get $grid $layer]
    set inbox [dict get $grid inbox]
    set edge {}
    foreach index [lsearch -all -exact $reached 1] {
        set i [expr {$index / $rows}]
        set j [expr {$index % $rows}]
        foreach {di dj} {-1 -1 -1 0 -1 1 0 -1 0 1 1 -1 1 0 1 1} {
            set ni [expr {$i + $di}]
            set nj [expr {$j + $dj}]
            if {$ni < 0 || $nj < 0 || $ni >= $columns || $nj >= $rows} continue
            set next [expr {$ni * $rows + $nj}]
            if {[lindex $cover $next] && ![lindex $inbox $next]} {lappend edge $next}
        }
    }
    return [component $grid $layer [lsort -integer -unique $edge]]
}

# Which sides of the box (left, right, bottom, top) a set of cells lies
# beyond, facing the box.
proc ringcheck::sides {grid member box} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set rows [dict get $grid rows]
    lassign $box bx1 by1 bx2 by2
    set found {}
    set index 0
    foreach here $member {
        if {$here} {
            set i [expr {$index / $rows}]
            set j [expr {$index % $rows}]
            set x1 [lindex $xs $i]
            set x2 [lindex $xs $i+1]
            set y1 [lindex $ys $j]
            set y2 [lindex $ys $j+1]
            set across_x [expr {$x1 < $bx2 && $x2 > $bx1}]
            set across_y [expr {$y1 < $by2 && $y2 > $by1}]
            if {$across_y && $x2 <= $bx1} {lappend found left}
            if {$across_y && $x1 >= $bx2} {lappend found right}
            if {$across_x && $y2 <= $by1} {lappend found bottom}
            if {$across_x && $y1 >= $by2} {lappend found top}
        }
        incr index
    }
    return [lsort -unique $found]
}

# Smallest distance from the box to any cell of a set, in internal units.
proc ringcheck::clearance {grid member box} {
    set xs [dict get $grid xs]
    set ys [dict get $grid ys]
    set rows [dict get $grid rows]
    lassign $box bx1 by1 bx2 by2
    set best ""
    set index 0
    foreach here $member {
        if {$here} {
            set i [expr {$index / $rows}]
            set j [expr {$index % $rows}]
            set dx [expr {max($bx1 - [lindex $xs $i+1], [lindex $xs $i] - $bx2, 0)}]
            set dy [expr {max($by1 - [lindex $ys $j+1], [lindex $ys $j] - $by2, 0)}]
            set distance [expr {max($dx, $dy)}]
            if {$best eq "" || $distance < $best} {set best $distance}
        }
        incr index
    }
    return $best
}

proc ringcheck::overlaps {member inbox} {
    foreach here $member inside $inbox {
        if {$here && $inside} {return 1}
    }
    return 0
}

proc ringcheck::covered {member cover} {
    foreach here $member well $cover {
        if {$here && !$well} {return 0}
    }
    return 1
}

proc ringcheck::um {value} {
    return [format %.3f [expr {$value * [cif scale out]}]]
}

# Judge one instance box against the shapes of the flattened cell (right
# and wrong tap, n-well). We flood the free space outward from the box over
# a grid cut at every shape edge. The ring is closed when the flood cannot
# reach the edge of the search window, and it encloses the instance when no
# tap joined to that loop lies inside the box. Returns {ok text} or {FAIL text}.
proc ringcheck::judge {box type found extent} {
    variable taps
    variable first_margin
    set want [dict get $taps $type]
    set ring [dict get $want ring]
    set other [dict get $want other]
    set device [dict get $want device]

    # widen the window until a closed loop is found or the whole cell is in it
    set margin $first_margin
    while 1 {
        set window [grow $box $margin]
        set grid [make_grid $window $box $found]
        set seeds [box_cells $grid]
        lassign [flood $grid right $seeds 1] escaped reached
        if {!$escaped || [inside $window $extent]} break
        set margin [expr {2 * $margin}]
    }

    if {!$escaped} {
        set member [ring_cells $grid right $reached]
        if {[overlaps $member [dict get $grid inbox]]} {
            return [list FAIL "ring too small, its $ring overlaps the instance"]
        }
        if {$ring eq "ntap" && ![covered $member [dict get $grid well]]} {
            return [list FAIL "ntap ring not covered by n-well"]
        }
        set text "$ring ring"
        if {$ring eq "ntap"} {append text " in n-well"}
        return [list ok "$text, clearance [um [clearance $grid $member $box]] um"]
    }

    # the reasons, most specific first
    set cover [dict get $grid right]
    set tried [lrepeat [llength $cover] 0]
    foreach cell $seeds {
        if {[lindex $cover $cell] || [lindex $tried $cell]} continue
        lassign [flood $grid right [list $cell] 0] loose reached
        if {!$loose} {
            return [list FAIL "ring too small, a closed $ring loop lies inside the instance"]
        }
        foreach index [lsearch -all -exact $reached 1] {lset tried $index 1}
    }
    lassign [flood $grid wrong $seeds 1] loose
    if {!$loose} {
        return [list FAIL "wrong kind, $other ring around $device (needs $ring)"]
    }

    # An open ring is one piece of tap on three or four sides of the box. A
    # side is named as open only when no tap at all faces it.
    set faced [sides $grid $cover $box]
    set done [lrepeat [llength $cover] 0]
    set index 0
    foreach here $cover {
        if {$here && ![lindex $done $index]} {
            set member [component $grid right [list $index]]
            if {[llength [sides $grid $member $box]] >= 3} {
                set open {}
                foreach face {left right bottom top} {
                    if {$face ni $faced} {lappend open $face}
                }
                set where [expr {[llength $open] ? ", open on the [join $open { and }] side" : ""}]
                return [list FAIL "ring has a gap$where"]
            }
            foreach cell [lsearch -all -exact $member 1] {lset done $cell 1}
        }
        incr index
    }
    return [list FAIL "no closed ring of $ring around it"]
}

# checks

# Every cell in a hierarchy, the top first.
proc ringcheck::tree {top} {
    set cells [list $top]
    for {set index 0} {$index < [llength $cells]} {incr index} {
        foreach child [cellname list children [lindex $cells $index]] {
            if {$child ni $cells} {lappend cells $child}
        }
    }
    return $cells
}

# Check one cell in the working directory. Returns a dict of report lines,
# failed (instances or cell faults) and enclosed (instances that pass).
proc ringcheck::check_cell {cell} {
    variable taps
    variable layers
    variable flat
    set problem [read_tree . $cell]
    if {$problem ne ""} {
        return [dict create lines [list "FAIL $cell: $problem"] failed 1 enclosed 0]
    }

    # tap and n-well of the whole hierarchy, flattened into a scratch cell
    if {$flat in [cellname list allcells]} {
        cellname delete $flat -noprompt
    }
    load $cell -silent
    flatten $flat
    foreach name [tree $cell] {
        if {"available" ni [cellname flags $name]} {
            cellname delete $flat -noprompt
            return [dict create lines [list "FAIL $cell: Magic could not read cell $name"] failed 1 enclosed 0]
        }
    }
    load $flat -silent
    select top cell
    set extent [box values]
    set all [dict create]
    dict for {name layer} $layers {
        dict set all $name [shapes $layer $extent]
    }
    load $cell -silent
    cellname delete $flat -noprompt

    set instances [matched $cell]
    if {[llength $instances] == 0} {
        return [dict create lines [list "ok   $cell: no matched primitive"] failed 0 enclosed 0]
    }
    set lines {}
    set failed 0
    set enclosed 0
    foreach {path primitive} $instances {
        set type [matched_type $primitive]
        if {$type eq "?"} {
            lappend lines "FAIL $cell $path ($primitive): no device type n or p in the cell name"
            incr failed
            continue
        }
        set box [instance_box $cell $path $primitive]
        set found [dict create \
            right [dict get $all [dict get $taps $type ring]] \
            wrong [dict get $all [dict get $taps $type other]] \
            well [dict get $all well]]
        lassign [judge $box $type $found $extent] verdict text
        lappend lines [format "%-4s %s %s (%s): %s" $verdict $cell $path $primitive $text]
        if {$verdict eq "ok"} {
            incr enclosed
        } else {
            incr failed
        }
    }
    return [dict create lines $lines failed $failed enclosed $enclosed]
}

# Check cells from a directory. Magic reads a subcell only when it is first
# needed and looks in its working directory before the search path, so both
# point at the directory for the whole run. Cells read by the run are
# dropped again afterwards, so that a later run reads them from disk. Note
# that a cell already in memory when the run starts is judged as it is
# there, which matters only when the check is called from a session that
# also builds cells (the tests). Returns a dict of lines, each starting with
# "ringcheck: ", and failed.
proc ringcheck::run {directory cells} {
    if {[llength $cells] == 0} {
        return [dict create lines [list "ringcheck: FAIL no cells to check"] failed 1]
    }
    if {![file isdirectory $directory]} {
        return [dict create lines [list "ringcheck: FAIL no directory $directory"] failed 1]
    }

    set lines {}
    set failed 0
    set enclosed 0
    set here [pwd]
    set search [path search]
    set window [cellname list window]
    set before [cellname list allcells]
    cd $directory
    path search .
    foreach cell $cells {
        if {[catch {check_cell $cell} result]} {
            set result [dict create lines [list "FAIL $cell: check stopped: $result"] failed 1 enclosed 0]
        }
        foreach line [dict get $result lines] {
            lappend lines "ringcheck: $line"
        }
        incr failed [dict get $result failed]
        incr enclosed [dict get $result enclosed]
    }

    load $window -silent
    # parents go first, since Magic keeps a cell that is still placed somewhere
    set stale {}
    foreach name [cellname list allcells] {
        if {$name ni $before} {lappend stale $name}
    }
    while {[llength $stale] > 0} {
        set left {}
        foreach name $stale {
            if {[llength [cellname list parents $name]] == 0} {
                cellname delete $name -noprompt
            } else {
                lappend left $name
            }
        }
        if {[llength $left] == [llength $stale]} break
        set stale $left
    }
    path search $search
    cd $here

    set summary "$enclosed instance(s) enclosed in [llength $cells] cell(s)"
    if {$failed > 0} {
        lappend lines "ringcheck: FAIL $failed fault(s), $summary"
    } else {
        lappend lines "ringcheck: PASS $summary"
    }
    return [dict create lines $lines failed $failed]
}

# standalone run

if {[info exists argv] && [file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    drc off
    set root [file normalize [file join [file dirname [info script]] ..]]
    set directory [file join $root build mag]
    if {[info exists env(ASCOT_RINGCHECK_DIR)]} {
        set directory [file normalize $env(ASCOT_RINGCHECK_DIR)]
    }
    set cells {}
    if {[info exists env(ASCOT_RINGCHECK_CELLS)]} {
        set cells $env(ASCOT_RINGCHECK_CELLS)
    }
    if {[catch {ringcheck::run $directory $cells} result]} {
        puts "ringcheck: FAIL check stopped: $result"
        exit 1
    }
    puts [join [dict get $result lines] \n]
    exit [expr {[dict get $result failed] > 0}]
}
