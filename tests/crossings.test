# Table of the corner-crossing study

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks crossings.tcl]
set cases [file join $here cases crossings]
set work [file join $root build tests crossings]
file delete -force $work
file mkdir $work

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_case {name} {
    crossings::text [file join $::cases $name]
}

# A copy of the case logs with one file replaced, or removed for an empty text
proc logs_with {name text} {
    set folder [file join $::work logs_[string map {. _} $name]]
    file delete -force $folder
    file copy [file join $::cases logs] $folder
    if {$text eq ""} {
        file delete [file join $folder $name]
    } else {
        write_file [file join $folder $name] $text
    }
    return $folder
}

proc table_of {config logs} {
    crossings::table $config $logs [file join $::cases limits.toml] "test run"
}

set study [file join $cases study.toml]
set logs [file join $cases logs]

# Table of the two case crossings
test crossings-1.1 "one line a row and crossing, blocks in the order of their first row" -body {
    set lines [table_of $study $logs]
    list [llength $lines] [lmap line [lrange $lines 1 end] {join [lrange [split $line ,] 0 1] /}]
} -result {9 {multiplier/supply_current multiplier/supply_current multiplier/full_scale multiplier/full_scale multiplier/offset_weight_high multiplier/offset_weight_high row5/row_gain row5/row_gain}}

test crossings-1.2 "a row missed at one crossing keeps signoff's verdict and its count outside" -body {
    lindex [table_of $study $logs] 2
} -result {multiplier,supply_current,at most 12,x_ff_cold_3v6,x_ff_cold_3v6,12.01,uA,missed,199,1,test run}

test crossings-1.3 "a row met by a margin keeps its worst value" -body {
    lindex [table_of $study $logs] 1
} -result {multiplier,supply_current,at most 12,x_ss_hot_3v0,x_ss_hot_3v0,4.83504,uA,met,199,0,test run}

test crossings-1.4 "the mismatch log's rows join the table, with the statistic in Where" -body {
    lindex [table_of $study $logs] 5
} -result {multiplier,offset_weight_high,"at least -10, at most 10",x_ss_hot_3v0,"x_ss_hot_3v0, 3sigma of 40 samples",-5.367289,%,met,2,0,test run}

test crossings-1.5 "twins are left out" -body {
    string match *_twin* [table_of $study $logs]
} -result 0

test crossings-1.6 "a row whose values are all the same has no count, and nothing outside when met" -body {
    crossings::judged "row weight_write_error, met: 0 mV (at most 10) at x_ff_hot_3v0\nNot a sign-off.\n" case
} -result {{weight_write_error met 0 mV {at most 10} x_ff_hot_3v0 {} 0}}

test crossings-1.7 "a missed row whose values are all the same has every value outside" -body {
    crossings::judged "row weight_droop, missed: 10.5 mV (at most 10) at x_ff_hot_3v0\nNot a sign-off.\n" case
} -result {{weight_droop missed 10.5 mV {at most 10} x_ff_hot_3v0 {} all}}

# The order of the table follows the study's corners, not the logs
test crossings-2.1 "crossings in the configuration's order, either way round" -body {
    set reversed [write_file [file join $work reversed.toml] \
        "\[\[corner\]\]\nname = \"x_ff_cold_3v6\"\n\n\[\[corner\]\]\nname = \"x_ss_hot_3v0\"\n"]
    list [lindex [split [lindex [table_of $study $logs] 1] ,] 3] \
        [lindex [split [lindex [table_of $reversed $logs] 1] ,] 3]
} -result {x_ss_hot_3v0 x_ff_cold_3v6}

test crossings-2.2 "the corners of other tables are not crossings" -body {
    crossings::corners $study
} -result {x_ss_hot_3v0 x_ff_cold_3v6}

test crossings-2.3 "a row's cell comes from its own spec table" -body {
    set cells [crossings::cells [file join $cases limits.toml]]
    list [dict get $cells row_gain] [dict get $cells offset_weight_high] [dict exists $cells synapse_area]
} -result {row5 multiplier 0}

# Missing and garbled inputs
test crossings-3.1 "a missing bench log stops the table" -body {
    table_of $study [logs_with x_ff_cold_3v6.txt ""]
} -returnCodes error -match glob -result "crossings: */x_ff_cold_3v6.txt is missing"

test crossings-3.2 "a missing mismatch log stops the table" -body {
    table_of $study [logs_with x_ss_hot_3v0.mismatch.txt ""]
} -returnCodes error -match glob -result "crossings: */x_ss_hot_3v0.mismatch.txt is missing"

test crossings-3.3 "a log cut short before signoff's closing line stops the table" -body {
    set text [read_case logs/x_ff_cold_3v6.txt]
    table_of $study [logs_with x_ff_cold_3v6.txt [join [lrange [split $text \n] 0 2] \n]]
} -returnCodes error -match glob -result "crossings: * does not end with signoff sim's closing line"

test crossings-3.4 "a row line that does not read stops the table" -body {
    set text [string map {"(at most 12) at" "(at most 12) near"} [read_case logs/x_ff_cold_3v6.txt]]
    table_of $study [logs_with x_ff_cold_3v6.txt $text]
} -returnCodes error -match glob -result "crossings: *: a row line does not read: row supply_current, missed: *"

test crossings-3.5 "a verdict other than met or missed stops the table" -body {
    set text [string map {"row full_scale, met:" "row full_scale, void:"} [read_case logs/x_ff_cold_3v6.txt]]
    table_of $study [logs_with x_ff_cold_3v6.txt $text]
} -returnCodes error -match glob -result "crossings: *: a row line does not read: row full_scale, void: *"

test crossings-3.6 "a worst value that is not a number stops the table" -body {
    set text [string map {"met: 2.81825 uA" "met: nan uA"} [read_case logs/x_ff_cold_3v6.txt]]
    table_of $study [logs_with x_ff_cold_3v6.txt $text]
} -returnCodes error -match glob -result "crossings: *: row full_scale has no number for its worst value (nan)"

test crossings-3.7 "a missed row with nothing outside its limit stops the table" -body {
    set text [string map {", 1 outside" ""} [read_case logs/x_ff_cold_3v6.txt]]
    table_of $study [logs_with x_ff_cold_3v6.txt $text]
} -returnCodes error -match glob -result "crossings: *: row supply_current is missed with 0 values outside its limit"

test crossings-3.8 "a crossing that judged other rows than the first stops the table" -body {
    set lines [split [read_case logs/x_ff_cold_3v6.txt] \n]
    set text [join [lsearch -all -inline -not $lines "row row_gain,*"] \n]
    table_of $study [logs_with x_ff_cold_3v6.txt $text]
} -returnCodes error -match glob -result "crossings: the logs of x_ff_cold_3v6 judged the rows *, those of the first crossing *"

test crossings-3.13 "a row judged in both logs of a crossing stops the table" -body {
    set text "row full_scale, met: 2.9 uA (at least 1) at x_ff_cold_3v6; 4 values from 2.9 to 4.2\n[read_case logs/x_ff_cold_3v6.mismatch.txt]"
    table_of $study [logs_with x_ff_cold_3v6.mismatch.txt $text]
} -returnCodes error -result "crossings: the logs of x_ff_cold_3v6 judge the row full_scale twice"

test crossings-3.9 "a log that judged no row stops the table" -body {
    table_of $study [logs_with x_ss_hot_3v0.mismatch.txt "Not a sign-off. Extracted netlists\n"]
} -returnCodes error -match glob -result "crossings: * judged no row"

test crossings-3.10 "a row with no cell in the limits stops the table" -body {
    set text [string map {"row row_gain," "row row_spread,"} [read_case logs/x_ff_cold_3v6.txt]]
    set folder [logs_with x_ff_cold_3v6.txt $text]
    set other [string map {"row row_gain," "row row_spread,"} [read_case logs/x_ss_hot_3v0.txt]]
    write_file [file join $folder x_ss_hot_3v0.txt] $other
    table_of $study $folder
} -returnCodes error -result "crossings: row row_spread has no cell in [file join $cases limits.toml]"

test crossings-3.11 "a study with no corner stops the table" -body {
    crossings::corners [write_file [file join $work none.toml] "include = \"limits.toml\"\n"]
} -returnCodes error -match glob -result "crossings: * has no corner"

test crossings-3.12 "an option left out stops the command" -body {
    crossings::main [list --config $study --logs $logs --limits [file join $cases limits.toml]]
} -returnCodes error -result "crossings: --run is missing"

cleanupTests
