# The runner's reading of tcltest output and of tests/misses
package require tcltest
namespace import ::tcltest::*

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests lib summary.tcl]
set cases [file join $root tests cases summary]

test summary-clean {a clean summary line gives its counts} -body {
    set result [summary::parse "x.test:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0" x.test]
    list [dict get $result total] [dict get $result passed] [dict get $result failures]
} -result {3 3 {}}

test summary-failure {a failed test is named} -body {
    set output "==== one FAILED\n==== two FAILED\nx.test:\tTotal\t3\tPassed\t1\tSkipped\t0\tFailed\t2"
    dict get [summary::parse $output x.test] failures
} -result {one two}

test summary-missing {output without a summary gives a total of -1} -body {
    dict get [summary::parse "some noise\nand more" x.test] total
} -result -1

test summary-garbled {a summary line with a word for a count gives -1} -body {
    dict get [summary::parse "x.test:\tTotal\tthree\tPassed\t3\tSkipped\t0\tFailed\t0" x.test] total
} -result -1

test summary-other-file {a summary of another file does not count} -body {
    dict get [summary::parse "y.test:\tTotal\t3\tPassed\t3\tSkipped\t0\tFailed\t0" x.test] total
} -result -1

test summary-counts-disagree {counts that do not add up give -1} -body {
    dict get [summary::parse "x.test:\tTotal\t4\tPassed\t3\tSkipped\t0\tFailed\t0" x.test] total
} -result -1

test summary-failures-disagree {a failed count with no named failure gives -1} -body {
    dict get [summary::parse "x.test:\tTotal\t3\tPassed\t2\tSkipped\t0\tFailed\t1" x.test] total
} -result -1

test failure-text-two {the report of each of two failures is kept whole} -body {
    set output "noise\n==== one first case FAILED\n==== Contents of test case:\n body1\n==== one FAILED\nmore noise\n==== two second case FAILED\n==== Contents of test case:\n body2\n==== two FAILED\ntail"
    summary::failure_text $output
} -result "==== one first case FAILED\n==== Contents of test case:\n body1\n==== one FAILED\n==== two second case FAILED\n==== Contents of test case:\n body2\n==== two FAILED"

test misses-read {a misses file gives each test with its reason} -body {
    summary::read_misses [file join $cases misses_good.txt]
} -result {ring-gap {the ring check does not see a gap yet} offset-tt {mean plus 3 sigma is 10.4 %}}

test misses-garbled {a line with no reason is refused} -body {
    list [catch {summary::read_misses [file join $cases misses_garbled.txt]} message] [string match "*has no reason*" $message]
} -result {1 1}

test misses-absent {a missing misses file is refused} -body {
    list [catch {summary::read_misses [file join $cases no_such_file.txt]} message] [string match "*is missing*" $message]
} -result {1 1}

cleanupTests
