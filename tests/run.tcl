# Own test runner: every tests/*.test under tclsh, every tests/*.magic.test under Magic
#
# A test that fails but is listed in tests/misses is printed as a miss and
# does not fail the run. A file that ends without its tcltest summary line
# counts as one failure, because a test that cannot run is never a pass.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
source [file join $root tests lib summary.tcl]

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set magic [list magic -dnull -noconsole -rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]]

set misses [summary::read_misses [file join $root tests misses]]
set files [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {[llength $files] == 0} {
    puts "tests: no test files found"
    puts "0 passed, 1 failed"
    exit 1
}

set passed 0
set failed 0
set missed {}
set broken {}
foreach file $files {
    set name [file tail $file]
    if {[string match *.magic.test $name]} {
        # Magic reads only a .tcl file as a script, so a one-line launcher sources the test.
        set launcher [file join $root build tests launch_[file rootname $name].tcl]
        file mkdir [file dirname $launcher]
        set channel [open $launcher w]
        puts $channel [list source $file]
        close $channel
        set command [list {*}$magic $launcher]
    } else {
        set command [list tclsh $file]
    }
    set status [catch {exec {*}$command 2>@1} output]
    set result [summary::parse $output $name]
    if {[dict get $result total] < 0} {
        puts "tests: $name ended without a tcltest summary (exit status $status)"
        puts [join [lrange [split $output \n] end-15 end] \n]
        incr failed
        lappend broken $name
        continue
    }
    incr passed [dict get $result passed]
    foreach test [dict get $result failures] {
        if {[dict exists $misses $test]} {
            lappend missed $test
        } else {
            incr failed
            lappend broken $test
        }
    }
    puts [format "tests: %-28s %3d passed, %d failed" $name [dict get $result passed] [llength [dict get $result failures]]]
    if {[llength [dict get $result failures]] > 0} {
        puts [summary::failure_text $output]
    }
}

foreach test $missed {
    puts "miss: $test ([dict get $misses $test])"
}
foreach test $broken {
    puts "failed: $test"
}
puts "[llength $missed] of the failures are listed misses"
puts "$passed passed, [expr {$failed + [llength $missed]}] failed"
exit [expr {$failed > 0}]
