# Post script of the model benches (benches/model*.sp, typed out by
# benches/model_decks.tcl): holds the Verilog-A model set of the corner that
# the run is at against the cell that ran beside it.
#
#   tclsh checks/model.tcl model|row [LOG] [--corner NAME]
#
# LOG defaults to $SIGNOFF_DIR/run.log and the corner to $SIGNOFF_CORNER.
# For the bench "model" it prints
#   error_pct         the largest miss of the model's output over the grid, in
#                     percent of the extracted multiplier's full scale (the
#                     largest magnitude of its output over the grid)
#   supply_error_pct  the largest miss of the model's supply current, in
#                     percent of the extracted multiplier's largest
#   f3db_error_pct    100 (f_model / f_extracted - 1) at Vw = 3.3 and 0 V
# and for "row" (the row benches) error_pct, in percent of the row's full
# scale. Each point of the cell must have the model's value, and the other
# way round; a point twice, a garbled line or a missing corner stops it.

namespace eval model_check {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Lines "tag: FIELDS VALUE" as a dict from the fields' key to the value. The
# fields before the value are kept as written (they name the point).
proc model_check::collect {text tag count} {
    variable number
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp "^\\s*${tag}:(.*)\$" $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != $count} {
            error "'$tag' line '[string trim $line]' does not hold $count fields"
        }
        set value [lindex $fields end]
        if {![regexp $number $value]} {
            error "'$tag' line '[string trim $line]' ends in '$value', which is not a number"
        }
        set key [lrange $fields 0 end-1]
        if {[dict exists $found $key]} {
            error "'$tag' line for '$key' is there twice"
        }
        dict set found $key [expr {double($value)}]
    }
    return $found
}

# The entries of found whose key starts with who, with who taken off the key
proc model_check::of {found who} {
    set kept [dict create]
    dict for {key value} $found {
        if {[lindex $key 0] eq $who} {
            dict set kept [lrange $key 1 end] $value
        }
    }
    return $kept
}

# Largest miss of model against reference (dicts over the same points), in
# percent of the reference's largest magnitude: {percent point}
proc model_check::largest_miss {reference model what} {
    if {[dict size $reference] == 0} {
        error "no points of the $what"
    }
    foreach key [dict keys $reference] {
        if {![dict exists $model $key]} {
            error "the model has no value at '$key' of the $what"
        }
    }
    foreach key [dict keys $model] {
        if {![dict exists $reference $key]} {
            error "the model has a value at '$key', which the $what does not have"
        }
    }
    set scale 0.0
    dict for {key value} $reference {
        set scale [expr {max($scale, abs($value))}]
    }
    if {$scale <= 0.0} {
        error "the $what is zero at every point"
    }
    set worst -1.0
    set where ""
    dict for {key value} $reference {
        set miss [expr {100.0 * abs([dict get $model $key] - $value) / $scale}]
        if {$miss > $worst} {
            set worst $miss
            set where $key
        }
    }
    return [list $worst $where]
}

# {name value ...} of the figures of one run log at one corner
proc model_check::figures {kind text corner} {
    switch -- $kind {
        model {
            set grid [collect $text grid 3]
            set models [of [collect $text model 4] $corner]
            set supplies [collect $text supply 4]
            set poles [collect $text pole 3]
            lassign [largest_miss $grid $models "extracted grid at $corner"] error where
            lassign [largest_miss [of $supplies extracted] [of $supplies $corner] "extracted supply current at $corner"] supply
            set extracted [of $poles extracted]
            set model [of $poles $corner]
            set results [list error_pct $error]
            lappend results supply_error_pct $supply
            foreach weight {3.3 0} {
                if {![dict exists $extracted $weight] || ![dict exists $model $weight]} {
                    error "no -3 dB point at Vw = $weight for the extracted multiplier and the model at $corner"
                }
                lappend results f3db_error_pct [expr {100.0 * ([dict get $model $weight] / [dict get $extracted $weight] - 1.0)}]
            }
            return [list $results $where]
        }
        row {
            set rows [collect $text row 3]
            set models [of [collect $text model 4] $corner]
            lassign [largest_miss $rows $models "row at $corner"] error where
            return [list [list error_pct $error] $where]
        }
        default {
            error "no bench kind '$kind' (model or row)"
        }
    }
}

proc model_check::main {arguments} {
    global env
    set kind [lindex $arguments 0]
    set arguments [lrange $arguments 1 end]
    set log ""
    set corner [expr {[info exists env(SIGNOFF_CORNER)] ? $env(SIGNOFF_CORNER) : ""}]
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments word]
        if {$word eq "--corner"} {
            set arguments [lassign $arguments corner]
        } else {
            set log $word
        }
    }
    if {$log eq ""} {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "no run log: give its path or set SIGNOFF_DIR"
        }
        set log [file join $env(SIGNOFF_DIR) run.log]
    }
    if {$corner eq ""} {
        error "no corner: give --corner or set SIGNOFF_CORNER"
    }
    if {![file readable $log]} {
        error "cannot read $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    lassign [figures $kind $text $corner] results where
    puts "model: the largest output miss at $corner is at '$where'"
    foreach {name value} $results {
        puts "$name = [format %.4f $value]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {model_check::main $argv} message]} {
        puts stderr "model: $message"
        exit 1
    }
}
