# Time profile of a sign-off run folder

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks profile.tcl]
set work [file join $root build tests profile]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# A log whose last write lies the given whole seconds after its birth
proc timed_log {path seconds} {
    write_file $path "ngspice log\n"
    set born [lindex [profile::span $path] 0]
    set end [expr {int(ceil($born)) + $seconds}]
    file mtime $path $end
    expr {$end - $born}
}

proc fake_run {name} {
    set run [file join $::work $name]
    file delete -force $run
    write_file [file join $run report.json] \
        {{"status": "open", "checks": {"drc": {"status": "open", "seconds": 120.4, "items": []}, "spec": {"status": "pass", "seconds": 1400.0, "items": []}}}}
    return $run
}

test profile-1.1 "a log's span runs from its birth to its last write" -body {
    set expected [timed_log [file join $work span.log] 7]
    expr {abs([profile::seconds [file join $work span.log]] - $expected) < 1e-6}
} -result 1

test profile-1.2 "a missing log stops the profile" -body {
    profile::seconds [file join $work none.log]
} -returnCodes error -match glob -result "span: * is missing"

# Second measurement: a shell writes a log at its start and at its end, and
# the clock around it agrees with the log's span to 0.1 s.
test profile-1.3 "span against the wall clock" -body {
    set path [file join $work clock.log]
    file delete -force $path
    set start [clock milliseconds]
    exec sh -c "echo start > '$path'; sleep 1.5; echo end >> '$path'"
    set wall [expr {([clock milliseconds] - $start) / 1000.0}]
    set span [profile::seconds $path]
    list [expr {abs($span - $wall) < 0.1}] [expr {$span > 1.4}]
} -result {1 1}

test profile-2.1 "checks and their times from the report" -body {
    profile::checks [fake_run checks]
} -result {drc 120.4 spec 1400.0}

test profile-2.2 "a garbled report stops the profile" -body {
    set run [fake_run garbled]
    write_file [file join $run report.json] "\{\"checks\": \{\"drc\": \n"
    profile::checks $run
} -returnCodes error -match glob -result "report: * is not a sign-off report"

test profile-2.3 "a missing run folder stops the profile" -body {
    profile::checks [file join $work no_such_run]
} -returnCodes error -match glob -result "report: * is missing"

test profile-2.4 "a check without its time stops the profile" -body {
    set run [fake_run untimed]
    write_file [file join $run report.json] {{"checks": {"drc": {"status": "pass", "items": []}}}}
    profile::checks $run
} -returnCodes error -match glob -result "checks: the check drc has no time*"

test profile-3.1 "bench times add up over their runs" -body {
    set run [fake_run benches]
    set offset [expr {[timed_log [file join $run spec offset tt_sample_1 run.log] 2]
                      + [timed_log [file join $run spec offset tt_sample_2 run.log] 3]}]
    set supply [timed_log [file join $run spec supply tt run.log] 31]
    write_file [file join $run spec values.csv] "row,value\n"
    set result [profile::benches $run]
    list [dict keys $result] [lindex [dict get $result offset] 0] \
        [expr {abs([lindex [dict get $result offset] 1] - $offset) < 1e-6}] \
        [expr {abs([lindex [dict get $result supply] 1] - $supply) < 1e-6}]
} -result {{offset supply} 2 1 1}

test profile-3.2 "a run without its log stops the profile" -body {
    set run [fake_run nolog]
    timed_log [file join $run spec supply tt run.log] 4
    file mkdir [file join $run spec supply ss_cold]
    profile::benches $run
} -returnCodes error -match glob -result "span: */ss_cold/run.log is missing"

test profile-3.3 "a bench folder without runs stops the profile" -body {
    set run [fake_run norun]
    file mkdir [file join $run spec supply]
    profile::benches $run
} -returnCodes error -match glob -result "benches: * holds no run"

test profile-3.4 "a run folder without spec runs stops the profile" -body {
    profile::benches [fake_run nospec]
} -returnCodes error -match glob -result "benches: * is missing"

test profile-4.1 "a fault entry runs from its patch log to its last file" -body {
    set run [fake_run faults]
    set entry [file join $run faults wire_b_open]
    write_file [file join $entry patch.log] "patching\n"
    set born [lindex [profile::span [file join $entry patch.log]] 0]
    set base [expr {int(ceil($born))}]
    file mtime [file join $entry patch.log] $base
    write_file [file join $entry build.log] "built\n"
    set build_born [lindex [profile::span [file join $entry build.log]] 0]
    file mtime [file join $entry build.log] [expr {$base + 4}]
    write_file [file join $entry run report.json] "{}"
    file mtime [file join $entry run report.json] [expr {$base + 40}]
    write_file [file join $run faults clean-1234.log] "clean\n"
    lassign [dict get [profile::faults $run] wire_b_open] total build
    list [dict keys [profile::faults $run]] [expr {abs($total - ($base + 40 - $born)) < 1e-6}] \
        [expr {abs($build - ($base + 4 - $build_born)) < 1e-6}]
} -result {wire_b_open 1 1}

# The same entry with its last write in the command log and not the report
test profile-4.3 "a fault entry ends at whichever file was written last" -body {
    set run [fake_run faults_order]
    set entry [file join $run faults guard_ring_deleted]
    write_file [file join $entry patch.log] "patching\n"
    set born [lindex [profile::span [file join $entry patch.log]] 0]
    set base [expr {int(ceil($born))}]
    file mtime [file join $entry patch.log] $base
    write_file [file join $entry run report.json] "{}"
    file mtime [file join $entry run report.json] [expr {$base + 3}]
    write_file [file join $entry command.log] "ringcheck\n"
    file mtime [file join $entry command.log] [expr {$base + 25}]
    lassign [dict get [profile::faults $run] guard_ring_deleted] total build
    list [expr {abs($total - ($base + 25 - $born)) < 1e-6}] $build
} -result {1 0.0}

test profile-4.2 "a run folder without faults stops the profile" -body {
    profile::faults [fake_run nofaults]
} -returnCodes error -match glob -result "faults: * is missing"

test profile-5.1 "steps of make test from the CI log" -body {
    profile::steps [write_file [file join $work ci_good.log] \
        "make test: build took 12 s\nsignoff 1.6c\nmake test: own tests took 65 s\n"]
} -result {build 12 {own tests} 65}

test profile-5.2 "a garbled step line stops the profile" -body {
    profile::steps [write_file [file join $work ci_bad.log] "make test: own tests took about a minute\n"]
} -returnCodes error -match glob -result "steps: 'make test: own tests took about a minute' is not*"

test profile-5.3 "a CI log without steps stops the profile" -body {
    profile::steps [write_file [file join $work ci_none.log] "ci: make test took 1500 s\n"]
} -returnCodes error -match glob -result "steps: * holds no 'make test:' line"

test profile-5.4 "a missing CI log stops the profile" -body {
    profile::steps [file join $work no_such_ci.log]
} -returnCodes error -match glob -result "steps: * is missing"

test profile-6.1 "the command fails on a missing run folder" -body {
    set status [catch {exec tclsh [file join $root checks profile.tcl] [file join $work absent] 2>@1} output]
    list $status [string match "profile: report: *" $output]
} -result {1 1}

cleanupTests
