# Time profile of a whole sign-off run, read from its run folder
#
#   tclsh checks/profile.tcl RUN [--ci LOG]
#
# A run's time is the span of its log, from the log's birth (signoff opens
# it once the run holds its core) to its last write. The fault entries are
# timed from their patch log to their last file, so the copy of the project
# that signoff makes before each patch is left out.

package require json

namespace eval profile {
    variable number {^[0-9]+(\.[0-9]+)?$}
}

# Birth and last write of a file, in seconds
proc profile::span {path} {
    variable number
    if {![file isfile $path]} {
        error "span: $path is missing"
    }
    set words [split [string trim [exec stat -c {%.9W %.9Y} $path]]]
    lassign $words born written
    if {[llength $words] != 2 || ![regexp $number $born] || ![regexp $number $written] || $born == 0} {
        error "span: the file system gives no birth time for $path ('$words')"
    }
    list $born $written
}

proc profile::seconds {path} {
    lassign [span $path] born written
    expr {$written - $born}
}

# A whole file. A missing one stops the caller, which is named by what.
proc profile::text {path what} {
    if {![file isfile $path]} {
        error "$what: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc profile::report {run} {
    set path [file join $run report.json]
    set text [text $path report]
    if {[catch {json::json2dict $text} report] || ![dict exists $report checks]} {
        error "report: $path is not a sign-off report"
    }
    dict get $report checks
}

# Wall time of each check, as signoff reports it
proc profile::checks {run} {
    set rows {}
    dict for {name check} [report $run] {
        if {![dict exists $check seconds] || ![string is double -strict [dict get $check seconds]]} {
            error "checks: the check $name has no time in [file join $run report.json]"
        }
        lappend rows $name [dict get $check seconds]
    }
    return $rows
}

# The sorted folders inside one part of the run. A missing part stops the
# caller, which is named by what.
proc profile::folders {run part what} {
    set folder [file join $run $part]
    if {![file isdirectory $folder]} {
        error "$what: $folder is missing"
    }
    lsort [glob -nocomplain -types d -directory $folder *]
}

# Simulator time of each bench in the spec stage: {bench {runs seconds} ...}
proc profile::benches {run} {
    set result [dict create]
    foreach bench [folders $run spec benches] {
        set runs 0
        set total 0.0
        foreach point [glob -nocomplain -types d -directory $bench *] {
            set total [expr {$total + [seconds [file join $point run.log]]}]
            incr runs
        }
        if {$runs == 0} {
            error "benches: $bench holds no run"
        }
        dict set result [file tail $bench] [list $runs $total]
    }
    if {[dict size $result] == 0} {
        error "benches: [file join $run spec] holds no bench"
    }
    return $result
}

# Each fault entry: {name {seconds build_seconds} ...}
proc profile::faults {run} {
    set result [dict create]
    foreach entry [folders $run faults faults] {
        set name [file tail $entry]
        if {[string match clean-* $name]} {
            continue
        }
        set files [glob -nocomplain -types f -directory $entry *]
        if {[file isfile [file join $entry run report.json]]} {
            lappend files [file join $entry run report.json]
        }
        set first [file join $entry patch.log]
        if {![file isfile $first]} {
            set first [file join $entry build.log]
        }
        set start [lindex [span $first] 0]
        set end $start
        foreach path $files {
            set end [expr {max($end, [lindex [span $path] 1])}]
        }
        set build 0.0
        if {[file isfile [file join $entry build.log]]} {
            set build [seconds [file join $entry build.log]]
        }
        dict set result $name [list [expr {$end - $start}] $build]
    }
    if {[dict size $result] == 0} {
        error "faults: [file join $run faults] holds no entry"
    }
    return $result
}

# Lines "make test: STEP took N s" of a CI log
proc profile::steps {path} {
    variable number
    set text [text $path steps]
    set result {}
    foreach line [split $text \n] {
        if {![string match "make test:*" $line]} {
            continue
        }
        if {![regexp {^make test: (.+) took (\S+) s$} $line -> step time] || ![regexp $number $time]} {
            error "steps: '$line' is not 'make test: STEP took N s'"
        }
        lappend result $step $time
    }
    if {[llength $result] == 0} {
        error "steps: $path holds no 'make test:' line"
    }
    return $result
}

proc profile::table {run ci} {
    set lines [list "| Stage | Item | Runs | Time (s) |" "|---|---|---|---|"]
    foreach {name time} [checks $run] {
        lappend lines [format "| check | %s | | %.0f |" $name $time]
    }

    set runs 0
    set total 0.0
    foreach {bench figures} [benches $run] {
        lassign $figures count time
        lappend lines [format "| spec, simulator | %s | %d | %.0f |" $bench $count $time]
        incr runs $count
        set total [expr {$total + $time}]
    }
    lappend lines [format "| spec, simulator | all benches | %d | %.0f |" $runs $total]

    foreach {name figures} [faults $run] {
        lassign $figures time build
        lappend lines [format "| fault | %s | | %.0f |" $name $time]
        lappend lines [format "| fault build | %s | | %.0f |" $name $build]
    }

    if {$ci ne ""} {
        foreach {step time} [steps $ci] {
            lappend lines [format "| make test | %s | | %s |" $step $time]
        }
    }
    join $lines \n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set ci ""
    set run ""
    for {set index 0} {$index < [llength $argv]} {incr index} {
        set word [lindex $argv $index]
        if {$word eq "--ci"} {
            set ci [lindex $argv [incr index]]
        } elseif {$run eq ""} {
            set run $word
        } else {
            puts stderr "profile: usage: tclsh checks/profile.tcl RUN \[--ci LOG\]"
            exit 2
        }
    }
    if {$run eq "" || ($ci eq "" && "--ci" in $argv)} {
        puts stderr "profile: usage: tclsh checks/profile.tcl RUN \[--ci LOG\]"
        exit 2
    }
    if {[catch {profile::table $run $ci} table]} {
        puts stderr "profile: $table"
        exit 1
    }
    puts $table
}
