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
        foreach key {vt n kp theta} {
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
# At vt + 2 V the same law divided by 1 + theta (VGS - vt - 0.8 V) should
# hold within 5 %, which it misses by 8.5 % (nfet) and 14 % (pfet) without theta.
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

set checks {nfet 0.5 0.15 pfet 0.5 0.15 nfet 2.0 0.05 pfet 2.0 0.05}
set runs {}
foreach {type overdrive allowance} $checks {
    set vt [dict get $kit param $type tt 10 4 vt]
    lappend runs [list [file join $folder hand_${type}_$overdrive] [hand_deck $type [expr {$vt + $overdrive}]]]
}
test characterise-2.0 "hand-check decks run" -body {
    set outputs [characterise::run_decks $runs]
    llength $outputs
} -result 4

set index 0
foreach {type overdrive allowance} $checks output $outputs {
    incr index
    test characterise-2.$index "$type square law at vt + $overdrive V agrees with ngspice within [expr {round($allowance * 100)}] %" -body {
        set simulated [dict get [characterise::parse $output {id} "the $type hand-check deck"] id]
        set values [dict get $kit param $type tt 10 4]
        set onset [dict get $kit degradation onset]
        set degradation [expr {1 + [dict get $values theta] * max(0.0, $overdrive - $onset)}]
        set predicted [expr {[dict get $values kp] * 10 / (2 * [dict get $values n] * 4) * $overdrive ** 2 / $degradation}]
        if {![within $predicted $simulated $allowance]} {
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

# A copy of the committed kit file with its lines passed through a script
proc edited_kit {name script} {
    set channel [open $characterise::output]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set path [file join $::folder $name]
    file mkdir $::folder
    set channel [open $path w]
    puts $channel [join [apply [list lines $script] $lines] \n]
    close $channel
    return $path
}

test characterise-3.8 "a kit file without one of the widths is an error" -body {
    characterise::read_params [edited_kit no_0.6.tcl {lsearch -all -inline -not $lines "param * \{w 0.6 *"}]
} -returnCodes error -match glob -result "*no_0.6.tcl has no param line for nfet tt W=0.6 L=0.5"

test characterise-3.9 "a param line without theta is an error" -body {
    characterise::read_params [file join $cases no_theta.tcl]
} -returnCodes error -match glob -result "*no_theta.tcl:3 has no theta"

test characterise-3.10 "a garbled theta is an error" -body {
    characterise::read_params [file join $cases garbled_theta.tcl]
} -returnCodes error -match glob -result "*garbled_theta.tcl:3 has theta = '1.98x-01', not a number of zero or more"

test characterise-3.11 "a theta just below zero is an error" -body {
    characterise::read_params [file join $cases negative_theta.tcl]
} -returnCodes error -match glob -result "*negative_theta.tcl:3 has theta = '-1.000e-06', not a number of zero or more"

test characterise-3.12 "a theta of zero is read" -body {
    set path [edited_kit zero_theta.tcl {lreplace $lines 2 2 [regsub {theta [^\}]*} [lindex $lines 2] {theta 0}]}]
    dict get [characterise::read_params $path] param nfet tt 0.42 0.5 theta
} -result 0.0

test characterise-3.13 "a kit file without the degradation line is an error" -body {
    characterise::read_params [edited_kit no_onset.tcl {lsearch -all -inline -not $lines "degradation *"}]
} -returnCodes error -match glob -result "*no_onset.tcl has no degradation line"

test characterise-3.14 "a garbled degradation onset is an error" -body {
    characterise::read_params [edited_kit garbled_onset.tcl {string map {{onset 0.8} {onset 0.8x}} $lines}]
} -returnCodes error -match glob -result "*garbled_onset.tcl:2 has onset = '0.8x', not a positive number"

test characterise-3.15 "an onset other than the top of the sqrt(Id) window is an error" -body {
    characterise::read_params [edited_kit moved_onset.tcl {string map {{onset 0.8} {onset 0.7}} $lines}]
} -returnCodes error -match glob -result "*moved_onset.tcl:2 has onset 0.7, not the top of the sqrt(Id) window (0.8)"

# Theta fit on a made-up sweep of known theta, with vt = 0.755 V
proc made_up_sweep {theta stop} {
    set vgs {}
    set ids {}
    for {set point 0} {$point * 0.01 <= $stop + 1e-9} {incr point} {
        set x [expr {$point * 0.01}]
        set overdrive [expr {max($x - 0.755, 1e-3)}]
        lappend vgs $x
        lappend ids [expr {1e-5 * $overdrive ** 2 / (1 + $theta * max(0.0, $overdrive - 0.8))}]
    }
    list $vgs $ids
}

# kp W / (2 n L) of the made-up sweep is 1e-5 A/V2 with n = 2, W = 1 and L = 1.
test characterise-5.1 "the fit gives back the theta of the sweep, and zero for a plain square law" -body {
    set result {}
    foreach theta {0.1 0.0} {
        lassign [made_up_sweep $theta 3.3] vgs ids
        set fitted [characterise::degradation $vgs $ids 0.755 2 4e-5 1 1 "the made-up sweep"]
        lappend result [expr {abs($fitted - $theta) < 1e-4}]
    }
    set result
} -result {1 1}

test characterise-5.2 "a sweep with 20 points above the onset is fitted" -body {
    lassign [made_up_sweep 0.1 1.75] vgs ids
    expr {abs([characterise::degradation $vgs $ids 0.755 2 4e-5 1 1 "the made-up sweep"] - 0.1) < 1e-3}
} -result 1

test characterise-5.3 "a sweep with 19 points above the onset is an error" -body {
    lassign [made_up_sweep 0.1 1.74] vgs ids
    characterise::degradation $vgs $ids 0.755 2 4e-5 1 1 "the made-up sweep"
} -returnCodes error -result "characterise: the theta fit of the made-up sweep has 19 points, fewer than 20"

test characterise-5.4 "a sweep that ends below the onset is an error" -body {
    lassign [made_up_sweep 0.1 1.5] vgs ids
    characterise::degradation $vgs $ids 0.755 2 4e-5 1 1 "the made-up sweep"
} -returnCodes error -result "characterise: the window of the theta fit of the made-up sweep lies outside the sweep"

test characterise-5.5 "a zero current above the onset is an error" -body {
    lassign [made_up_sweep 0.1 3.3] vgs ids
    characterise::degradation $vgs [lreplace $ids 200 200 0.0] 0.755 2 4e-5 1 1 "the made-up sweep"
} -returnCodes error -result "characterise: the made-up sweep has a current of 0.0 A at VGS = 2.0 V"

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
