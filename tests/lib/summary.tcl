# Reading tcltest output and the list of known misses

namespace eval summary {}

# Counts from a tcltest summary line, and the names of failed tests.
# A missing or garbled summary gives a total of -1.
proc summary::parse {output file} {
    set result [dict create total -1 passed 0 skipped 0 failed 0 failures {}]
    foreach line [split $output \n] {
        if {[regexp {^(\S+):\s+Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)\s*$} $line \
                -> name total passed skipped failed] && $name eq $file} {
            dict set result total $total
            dict set result passed $passed
            dict set result skipped $skipped
            dict set result failed $failed
        } elseif {[regexp {^==== (\S+) FAILED\s*$} $line -> test]} {
            dict lappend result failures $test
        }
    }
    if {[dict get $result total] >= 0} {
        set counted [expr {[dict get $result passed] + [dict get $result skipped] + [dict get $result failed]}]
        if {$counted != [dict get $result total] || [dict get $result failed] != [llength [dict get $result failures]]} {
            dict set result total -1
        }
    }
    return $result
}

# The report of every failed test, from its opening line with the
# description to its closing line with the name alone.
proc summary::failure_text {output} {
    set keep {}
    set inside 0
    foreach line [split $output \n] {
        if {[regexp {^==== \S+ FAILED\s*$} $line]} {
            lappend keep $line
            set inside 0
        } elseif {[regexp {^==== .* FAILED\s*$} $line]} {
            lappend keep $line
            set inside 1
        } elseif {$inside} {
            lappend keep $line
        }
    }
    return [join $keep \n]
}

# tests/misses holds one test name a line, then its reason; # starts a comment.
proc summary::read_misses {path} {
    set misses [dict create]
    if {![file exists $path]} {
        error "summary: $path is missing"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {![regexp {^(\S+)\s+(\S.*)$} $line -> test reason]} {
            error "summary: line '$line' of $path has no reason after the test name"
        }
        dict set misses $test $reason
    }
    return $misses
}
