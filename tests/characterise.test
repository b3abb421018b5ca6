# Kit parameters in sizing/kit_params.tcl against fresh ngspice runs

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases characterise]
source [file join $root sizing characterise.tcl]

set folder [file join $root build characterise test]
set kit [characterise::read_params]

proc within {value reference fraction} {
    expr {abs($value / $reference - 1) <= $fraction}
}

# Fresh extraction at tt
test characterise-1.0 "tt, L = 4 extraction runs at the narrowest and the widest width" -body {
    set fresh [characterise::measure {nfet pfet} {tt} {0.42 10} {4} $folder]
    format ok
} -result ok

set index 0
foreach type {nfet pfet} {
    foreach width {0.42 10} {
        foreach key {vt n kp} {
            incr index
            test characterise-1.$index "$type tt W = $width L = 4 $key matches the kit file within 1 %" -body {
                set value [dict get $fresh $type tt $width 4 $key]
                set stored [dict get $kit param $type tt $width 4 $key]
                if {![within $value $stored 0.01]} {
                    error "fresh $value against stored $stored"
                }
                format ok
            } -result ok
        }
    }
}

# Hand check of the square law
# A diode-connected W = 10, L = 4 device at VGS = vt + 0.5 V should carry
# kp W / (2 n L) (VGS - vt)^2, so a factor of 2 anywhere in kp shows up here.
proc hand_deck {type vgs} {
    set model [dict get $characterise::devices $type]
    set sign [characterise::polarity $type]
    return [join [list \
        "characterise hand check, $type W=10 L=4 diode at VGS = $vgs V" \
        [characterise::model_header tt 27 0 1] \
        "XM1 g g 0 0 $model w=10 l=4" \
        "Vg g 0 [expr {$sign * $vgs}]" \
        ".control" \
        "op" \
        "let id = abs(@m.xm1.m$model\[id\])" \
        "echo \"id = \$&id\"" \
        ".endc" \
        ".end"] \n]\n
}

set overdrive 0.5
set runs {}
foreach type {nfet pfet} {
    set vt [dict get $kit param $type tt 10 4 vt]
    lappend runs [list [file join $folder hand_$type] [hand_deck $type [expr {$vt + $overdrive}]]]
}
test characterise-2.0 "hand-check decks run" -body {
    set outputs [characterise::run_decks $runs]
    llength $outputs
} -result 2

set index 0
foreach type {nfet pfet} output $outputs {
    incr index
    test characterise-2.$index "$type square law at vt + $overdrive V agrees with ngspice within 15 %" -body {
        set simulated [dict get [characterise::parse $output {id} "the $type hand-check deck"] id]
        set values [dict get $kit param $type tt 10 4]
        set predicted [expr {[dict get $values kp] * 10 / (2 * [dict get $values n] * 4) * $overdrive ** 2}]
        if {![within $predicted $simulated 0.15]} {
            error "predicted $predicted A against simulated $simulated A"
        }
        format ok
    } -result ok
}

# Reader of the kit file
test characterise-3.1 "the kit file holds every type, corner, width and length" -body {
    set count 0
    dict for {type corners} [dict get $kit param] {
        dict for {corner widths} $corners {
            dict for {width lengths} $widths {
                incr count [dict size $lengths]
            }
        }
    }
    list $count [dict size [dict get $kit mismatch]]
} -result {792 2}

test characterise-3.2 "a missing kit file is an error" -body {
    characterise::read_params [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result "*no_such_file.tcl is missing*"

test characterise-3.3 "a garbled line is an error" -body {
    characterise::read_params [file join $cases garbled.tcl]
} -returnCodes error -match glob -result "*garbled.tcl:3 is garbled*"

test characterise-3.4 "a missing key is an error" -body {
    characterise::read_params [file join $cases missing_key.tcl]
} -returnCodes error -match glob -result "*missing_key.tcl:3 has no kp"

test characterise-3.5 "a param line without a width is an error" -body {
    characterise::read_params [file join $cases no_width.tcl]
} -returnCodes error -match glob -result "*no_width.tcl:3 has no w"

test characterise-3.6 "a width that was not characterised is an error" -body {
    characterise::read_params [file join $cases odd_width.tcl]
} -returnCodes error -match glob -result "*odd_width.tcl:3 has width '0.43', not one of 0.42 0.6 1 2 4 10"

test characterise-3.7 "a param line of the old format, a length without a width, is an error" -body {
    characterise::read_params [file join $cases no_geometry.tcl]
} -returnCodes error -match glob -result "*no_geometry.tcl:3 is garbled, its geometry is not key-value pairs"

test characterise-3.8 "a kit file without one of the widths is an error" -body {
    set channel [open $characterise::output]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set path [file join $folder no_0.6.tcl]
    set channel [open $path w]
    puts $channel [join [lsearch -all -inline -not $lines "param * \{w 0.6 *"] \n]
    close $channel
    characterise::read_params $path
} -returnCodes error -match glob -result "*no_0.6.tcl has no param line for nfet tt W=0.6 L=0.5"

# Pair mismatch against the model
# The model gives 8.2 mV um per nfet and 12 mV um per pfet, so a pair
# difference is sqrt(2) times that.
set index 0
foreach {type device} {nfet 8.2 pfet 12} {
    incr index
    test characterise-4.$index "$type pair avt is within 15 % of the model" -body {
        set values [dict get $kit mismatch $type]
        set expected [expr {$device * sqrt(2)}]
        if {![within [dict get $values avt_mv_um] $expected 0.15]} {
            error "avt [dict get $values avt_mv_um] mV um against $expected mV um"
        }
        expr {int([dict get $values samples])}
    } -result 200
}

cleanupTests
