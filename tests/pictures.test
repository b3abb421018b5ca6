# Run-log parser of the transfer pictures

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases pictures]
source [file join $root doc pictures transfer.tcl]
set work [file join $root build tests pictures]
file delete -force $work
file mkdir $work

proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

test pictures-1.1 "good log gives every curve of both sweeps" -body {
    set curves [transfer::load [file join $cases good.txt]]
    list [dict keys [dict get $curves vw]] [dict keys [dict get $curves vin]]
} -result {{1.55 1.60 1.65 1.70 1.75} {0 0.825 1.65 2.475 3.3}}

test pictures-1.2 "good log gives the points in order" -body {
    set curves [transfer::load [file join $cases good.txt]]
    list [dict get $curves vw 1.55] [dict get $curves vin 2.475]
} -result {{0.0 2e-6 3.3 -2e-6} {1.55 -5e-7 1.75 5e-7}}

test pictures-1.3 "levels match the bench's within the tolerance" -body {
    set text [string map {"vw_curve: 1.60 " "vw_curve: 1.6000001 "} [case_text good.txt]]
    llength [dict get [transfer::parse $text] vw 1.60]
} -result 4

test pictures-1.4 "data files hold one block a curve in uA" -body {
    transfer::write_data [transfer::load [file join $cases good.txt]] tt $work
    set channel [open [file join $work transfer_vw_tt.dat]]
    set blocks [regexp -all -inline {"Vin = [0-9.]+ V"} [read $channel]]
    close $channel
    set channel [open [file join $work transfer_vin_tt.dat]]
    set lines [split [read $channel] \n]
    close $channel
    list $blocks [lrange $lines 0 2]
} -result {{{"Vin = 1.55 V"} {"Vin = 1.60 V"} {"Vin = 1.65 V"} {"Vin = 1.70 V"} {"Vin = 1.75 V"}} {{"Vw = 0 V" "Iout (uA)"} {1.5500 1.000000} {1.7500 -1.000000}}}

test pictures-2.1 "garbled value fails" -body {
    transfer::load [file join $cases garbled.txt]
} -returnCodes error -result "parse: curve line 'vin_curve: 2.475 1.75 nan' holds 'nan', which is not a number"

test pictures-2.2 "curve line with two values fails" -body {
    transfer::parse [string map {"vw_curve: 1.75 0 -2.00000E-06" "vw_curve: 1.75 -2.00000E-06"} [case_text good.txt]]
} -returnCodes error -match glob -result "*does not hold three values"

test pictures-2.3 "curve line of another name fails" -body {
    transfer::parse [string map {"vw_curve: 1.75 0 " "vx_curve: 1.75 0 "} [case_text good.txt]]
} -returnCodes error -match glob -result "*is not one of the bench's"

test pictures-2.4 "level that is not the bench's fails" -body {
    transfer::parse [string map {"vin_curve: 0.825 1.55 " "vin_curve: 0.8 1.55 "} [case_text good.txt]]
} -returnCodes error -match glob -result "*at 0.8 V, which is no level of the bench"

test pictures-3.1 "curve with no points fails" -body {
    transfer::load [file join $cases no_points.txt]
} -returnCodes error -result "parse: the vw curve at Vin = 1.70 V has no points"

test pictures-3.2 "log without curve lines fails" -body {
    transfer::parse "Error: no such vector vout\n"
} -returnCodes error -result "parse: the vw curve at Vin = 1.55 V has no points"

test pictures-3.3 "missing run log fails" -body {
    transfer::load [file join $work absent run.log]
} -returnCodes error -match glob -result "no run log at *absent/run.log"

test pictures-3.4 "no corners given stops before any run" -body {
    set status [catch {exec tclsh [file join $root doc pictures transfer.tcl] 2>@1} output]
    list $status [string match "*give the corners*" $output]
} -result {1 1}

cleanupTests
