# Sizing code: kit reader, worst-case pickers, budgets, generated sizes and predictions against ngspice

package require tcltest
namespace import tcltest::*

set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set cases [file join $tests cases sizing]
source [file join [file dirname $tests] checks deck.tcl]
source [file join $root sizing size.tcl]
source [file join $root checks replica.tcl]

set kit [sizing::read_kit [file join $root sizing kit_params.tcl]]
set sizes [choose_sizes $kit $targets]
set landed [synapse10_sizes $sizes]

# Kit parameter file

test sizing-kit-1 "a missing kit file fails" -body {
    sizing::read_kit [file join $cases no_such_file.tcl]
} -returnCodes error -match glob -result "read_kit: cannot read *"

test sizing-kit-2 "a garbled line fails" -body {
    sizing::read_kit [file join $cases kit_garbled.tcl]
} -returnCodes error -match glob -result "*garbled*"

test sizing-kit-3 "a missing kp fails" -body {
    sizing::read_kit [file join $cases kit_no_kp.tcl]
} -returnCodes error -match glob -result "*no number for kp"

test sizing-kit-4 "a negative slope factor fails" -body {
    sizing::read_kit [file join $cases kit_negative_n.tcl]
} -returnCodes error -match glob -result "*n = -2.2, which must be positive"

test sizing-kit-5 "a missing mismatch coefficient fails" -body {
    sizing::read_kit [file join $cases kit_no_pfet_mismatch.tcl]
} -returnCodes error -match glob -result "*no mismatch coefficient for pfet"

test sizing-kit-6 "an unknown device type fails" -body {
    sizing::read_kit [file join $cases kit_unknown_type.tcl]
} -returnCodes error -match glob -result "unknown device type 'nmos'*"

test sizing-kit-7 "the committed kit file has all eleven corners" -body {
    lsort [sizing::corners $kit]
} -result [lsort {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}]

test sizing-kit-8 "size.tcl exits non-zero on a missing kit file" -body {
    catch {exec tclsh [file join $root sizing size.tcl] --no-write --kit [file join $cases no_such_file.tcl]} message options
    dict get $options -errorcode
} -match glob -result "CHILDSTATUS * 1"

test sizing-kit-9 "a param line without a width fails" -body {
    sizing::read_kit [file join $cases kit_no_width.tcl]
} -returnCodes error -match glob -result "*kit_no_width.tcl:1 has no width"

test sizing-kit-10 "a garbled width fails" -body {
    sizing::read_kit [file join $cases kit_garbled_width.tcl]
} -returnCodes error -match glob -result "*kit_garbled_width.tcl:1 has a bad width '0.4x'"

test sizing-kit-11 "a zero width fails" -body {
    sizing::read_kit [file join $cases kit_zero_width.tcl]
} -returnCodes error -match glob -result "*kit_zero_width.tcl:1 has a bad width '0'"

test sizing-kit-12 "a param line of the old format, a length without a width, fails" -body {
    sizing::read_kit [file join $cases kit_no_geometry.tcl]
} -returnCodes error -match glob -result "*kit_no_geometry.tcl:1 has a garbled geometry '4'"

test sizing-kit-14 "a param line without theta fails" -body {
    sizing::read_kit [file join $cases kit_no_theta.tcl]
} -returnCodes error -match glob -result "*kit_no_theta.tcl:1 has no number for theta"

test sizing-kit-15 "a garbled theta fails" -body {
    sizing::read_kit [file join $cases kit_garbled_theta.tcl]
} -returnCodes error -match glob -result "*kit_garbled_theta.tcl:1 has no number for theta"

test sizing-kit-16 "a theta just below zero fails" -body {
    sizing::read_kit [file join $cases kit_negative_theta.tcl]
} -returnCodes error -match glob -result "*kit_negative_theta.tcl:1 has theta = -0.001, which must not be negative"

test sizing-kit-17 "a theta of zero is read" -body {
    dict get [sizing::device_params [sizing::read_kit [file join $cases kit_zero_theta.tcl]] nfet tt 10 4] theta
} -result 0.0

test sizing-kit-18 "a kit file without the degradation onset fails" -body {
    sizing::read_kit [file join $cases kit_no_onset.tcl]
} -returnCodes error -match glob -result "*kit_no_onset.tcl has no degradation onset"

test sizing-kit-19 "a garbled degradation onset fails" -body {
    sizing::read_kit [file join $cases kit_garbled_onset.tcl]
} -returnCodes error -match glob -result "*kit_garbled_onset.tcl:5 has no onset of zero or more"

test sizing-kit-20 "the committed kit file counts theta from 0.8 V of overdrive" -body {
    dict get $kit onset
} -result 0.8

test sizing-kit-13 "the committed kit file has the narrow widths at every corner" -body {
    set missing {}
    foreach corner [sizing::corners $kit] {
        foreach type {nfet pfet} {
            set widths [lsort -real [dict keys [dict get $kit params $type $corner]]]
            if {$widths ne {0.42 0.6 1.0 2.0 4.0 10.0}} {
                lappend missing "$type $corner $widths"
            }
        }
    }
    set missing
} -result {}

# Length and width interpolation

set two [sizing::read_kit [file join $cases kit_two_lengths.tcl]]
set wide [sizing::read_kit [file join $cases kit_two_widths.tcl]]

test sizing-length-1 "a length between two characterised ones lies between their values" -body {
    set vt [dict get [sizing::device_params $two nfet tt 10 3] vt]
    expr {$vt > 0.70 && $vt < 0.80}
} -result 1

test sizing-length-2 "interpolation is linear in 1/L" -body {
    format %.4f [dict get [sizing::device_params $two nfet tt 10 [expr {8.0 / 3.0}]] vt]
} -result 0.7500

test sizing-length-3 "lengths outside the table take the end values" -body {
    list [dict get [sizing::device_params $two nfet tt 10 1] vt] [dict get [sizing::device_params $two nfet tt 10 16] vt]
} -result {0.7 0.8}

test sizing-length-4 "an unknown corner fails" -body {
    sizing::device_params $two nfet nokit 10 4
} -returnCodes error -match glob -result "*no nfet parameters at corner nokit"

test sizing-width-1 "interpolation is linear in 1/W" -body {
    format %.4f [dict get [sizing::device_params $wide nfet tt 0.8 4] vt]
} -result 0.7500

test sizing-width-2 "widths outside the table take the end values" -body {
    list [dict get [sizing::device_params $wide nfet tt 0.42 4] vt] [dict get [sizing::device_params $wide nfet tt 10 4] vt]
} -result {0.7 0.8}

test sizing-width-3 "width and length are interpolated together" -body {
    set values [sizing::device_params $wide nfet tt 0.8 [expr {8.0 / 3.0}]]
    list [format %.4f [dict get $values vt]] [format %.3f [dict get $values n]] [format %.3e [dict get $values kp]] \
        [format %.4f [dict get $values theta]]
} -result {0.7000 2.100 1.500e-04 0.1125}

test sizing-width-6 "a second kit never takes the parameters kept for the first" -body {
    lmap table [list $two $wide $two] {dict get [sizing::device_params $table nfet tt 0.5 4] vt}
} -result {0.8 0.7 0.8}

test sizing-width-4 "a zero width fails" -body {
    sizing::device_params $wide nfet tt 0 4
} -returnCodes error -match glob -result "device_params: W = '0' and L = '4' must be positive numbers"

test sizing-width-5 "a garbled length fails" -body {
    sizing::device_params $wide nfet tt 0.8 x
} -returnCodes error -match glob -result "device_params: W = '0.8' and L = 'x' must be positive numbers"

# Shapes of strings and units

test sizing-shape-1 "a string is one device of its whole length, with its unit's width and length" -body {
    list [sizing::geometry $sizes m1] [sizing::geometry $sizes m3] [sizing::geometry $sizes m10] [sizing::geometry $sizes m12] [sizing::geometry $sizes m4]
} -result {{0.42 18 0.42 3.0} {0.6 5 0.6 2.5} {8 2 2 2} {8 2 2 2} {24 4 24 4}}

test sizing-shape-2 "a string takes its unit's parameters and the current of its whole length" -body {
    set string [sizing::current $kit fs_hot 85 nfet {0.42 18 0.42 3} 1.65 0 1.65]
    set unit [sizing::current $kit fs_hot 85 nfet {0.42 3} 1.65 0 1.65]
    set long [sizing::current $kit fs_hot 85 nfet {0.42 18} 1.65 0 1.65]
    list [format %.6f [expr {$string / $unit}]] [expr {abs($long / $string - 1) > 0.02}]
} -result {0.166667 1}

test sizing-shape-3 "a shape of three numbers fails" -body {
    sizing::current $kit tt 27 nfet {0.42 18 3} 1.65 0 1.65
} -returnCodes error -result "shape: expected {W L} or {W L unit_W unit_L}, not '0.42 18 3'"

# Mobility degradation

set flat $two
dict set flat params nfet tt 10.0 4.0 theta 0.0

test sizing-theta-1 "theta acts only above the onset, where it divides the current by 1 + theta (VGS - VT - onset)" -body {
    set ratios {}
    foreach vg {0.5 1.59 1.62 3.3} {
        lappend ratios [expr {[sizing::current $two tt 27 nfet {10 4} $vg 0 3.3] / [sizing::current $flat tt 27 nfet {10 4} $vg 0 3.3]}]
    }
    lassign $ratios weak below above strong
    list [expr {$weak == 1.0}] [expr {$below == 1.0}] [expr {$above < 1.0}] [format %.4f [expr {$strong * (1 + 0.1 * (3.3 - 0.8 - 0.8))}]]
} -result {1 1 1 1.0000}

test sizing-theta-2 "the overdrive is taken at the source, so swapping drain and source only changes the sign" -body {
    set forward [sizing::current $two tt 27 nfet {10 4} 3.3 0.2 1.0]
    set reverse [sizing::current $two tt 27 nfet {10 4} 3.3 1.0 0.2]
    set pfet [sizing::current $two tt 27 pfet {10 4} 0 3.1 2.3]
    set swapped [sizing::current $two tt 27 pfet {10 4} 0 2.3 3.1]
    list [expr {abs($forward + $reverse) < 1e-15}] [expr {abs($pfet + $swapped) < 1e-15}]
} -result {1 1}

# Supply

test sizing-supply-1 "a script runs at the given supply and the supply is restored" -body {
    set inside [sizing::with_supply 3.6 {set sizing::vdd}]
    list $inside $sizing::vdd
} -result {3.6 3.3}

test sizing-supply-2 "the supply is restored after an error" -body {
    catch {sizing::with_supply 3.0 {error broken}} message
    list $message $sizing::vdd
} -result {broken 3.3}

test sizing-supply-3 "a garbled supply fails" -body {
    sizing::with_supply 3.x {set sizing::vdd}
} -returnCodes error -result "with_supply: the supply must be a positive number, not '3.x'"

test sizing-supply-4 "the replica ratio falls as the supply rises, and the supply is restored" -body {
    set ratios [lmap supply {3.0 3.3 3.6} {sizing::replica_ratio $kit tt $landed $supply}]
    list [expr {[lindex $ratios 0] > [lindex $ratios 1] && [lindex $ratios 1] > [lindex $ratios 2]}] $sizing::vdd
} -result {1 3.3}

# Worst and least, in both orders

test sizing-pick-1 "greatest, larger value second" -body {
    sizing::greatest {tt 1.0 ss_cold 2.0}
} -result {ss_cold 2.0}

test sizing-pick-2 "greatest, larger value first" -body {
    sizing::greatest {ss_cold 2.0 tt 1.0}
} -result {ss_cold 2.0}

test sizing-pick-3 "least, smaller value second" -body {
    sizing::least {tt 2.0 fs_hot 1.0}
} -result {fs_hot 1.0}

test sizing-pick-4 "least, smaller value first" -body {
    sizing::least {fs_hot 1.0 tt 2.0}
} -result {fs_hot 1.0}

test sizing-pick-5 "greatest of negative values" -body {
    sizing::greatest {tt -3.0 ss_cold -1.0}
} -result {ss_cold -1.0}

test sizing-pick-6 "an empty list fails" -body {
    sizing::greatest {}
} -returnCodes error -result "greatest: expected key and value pairs"

# Every budget just inside and just past its bound

set index 0
foreach {name kind bound about} $budgets {
    incr index
    set step [expr {abs($bound) * 1e-3 + 1e-9}]
    set inside [expr {$kind eq "max" ? $bound - $step : $bound + $step}]
    set past [expr {$kind eq "max" ? $bound + $step : $bound - $step}]
    test sizing-budget-$index.1 "$name just inside $kind $bound is met" -body {
        sizing::budget $inside $kind $bound
    } -result 1
    test sizing-budget-$index.2 "$name just past $kind $bound is missed" -body {
        sizing::budget $past $kind $bound
    } -result 0
}

test sizing-budget-0 "an unknown budget kind fails" -body {
    sizing::budget 1 most 2
} -returnCodes error -match glob -result "budget: kind must be*"

# Generated sizes and the netlist they feed

test sizing-sizes-1 "the committed sizes file is what size.tcl writes" -body {
    set path [file join $root build tests sizes.spice]
    file mkdir [file dirname $path]
    sizing::write_sizes $path $sizes sizing/size.tcl
    set channel [open $path]
    set built [read $channel]
    close $channel
    set channel [open [file join $root netlist otanps_sizes.spice]]
    set committed [read $channel]
    close $channel
    expr {$built eq $committed}
} -result 1

test sizing-sizes-2 "the synapse netlist draws the strings and the mirrors with the unit counts of the sizing" -body {
    set channel [open [file join $root netlist synapse.spice]]
    set text [read $channel]
    close $channel
    set nfet sky130_fd_pr__nfet_g5v0d10v5
    set pfet sky130_fd_pr__pfet_g5v0d10v5
    list [regexp -all -line "^XM1\[a-z\] \\S+ VW \\S+ VSS $nfet w=\\{w_m1\\} l=\\{l_m1u\\}\$" $text] \
        [regexp -all -line "^XM2\[a-z\] \\S+ VREF \\S+ VSS $nfet w=\\{w_m1\\} l=\\{l_m1u\\}\$" $text] \
        [regexp -all -line "^XM2\[a-z\] D VREF " $text] \
        [regexp -all -line "^XM8\[a-z\] \\S+ VW \\S+ VDD $pfet w=\\{w_m8\\} l=\\{l_m8u\\}\$" $text] \
        [regexp -all -line "^XM3\[a-z\] \\S+ VREF \\S+ VDD $pfet w=\\{w_m8\\} l=\\{l_m8u\\}\$" $text] \
        [regexp -all -line "^XM3\[a-z\] E VREF " $text] \
        [regexp -all -line "^XM9\[a-z\] D D VDD VDD $pfet w=\\{w_m9\\} l=\\{l_m9\\}\$" $text] \
        [regexp -all -line "^XM10\[a-z\] T D VDD VDD $pfet w=\\{w_m9\\} l=\\{l_m9\\}\$" $text] \
        [regexp -all -line "^XM11\[a-z\] E E VSS VSS $nfet w=\\{w_m11\\} l=\\{l_m11\\}\$" $text] \
        [regexp -all -line "^XM12\[a-z\] T E VSS VSS $nfet w=\\{w_m11\\} l=\\{l_m11\\}\$" $text]
} -result [list [dict get $sizes m1 series] [dict get $sizes m1 series] 1 [dict get $sizes m8 series] \
    [dict get $sizes m8 series] 1 [dict get $sizes m9 units] [dict get $sizes m9 units] \
    [dict get $sizes m11 units] [dict get $sizes m11 units]]

test sizing-sizes-3 "a missing size fails" -body {
    sizing::size_of {m1 {w 10}} m1 l
} -returnCodes error -result "sizes: m1 has no l"

test sizing-sizes-4 "the sizes file gives exactly the parameters the synapse netlist uses" -body {
    set path [file join $root build tests sizes.spice]
    file mkdir [file dirname $path]
    sizing::write_sizes $path $sizes sizing/size.tcl
    set channel [open $path]
    regexp -line {^\.param (.*)$} [read $channel] -> line
    close $channel
    set written [lsort [lmap word $line {lindex [split $word =] 0}]]
    set channel [open [file join $root netlist synapse.spice]]
    set used [lsort -unique [lmap {braced name} [regexp -all -inline {\{(\w+)\}} [read $channel]] {set name}]]
    close $channel
    expr {$written eq $used ? "same" : "written $written, used $used"}
} -result same

test sizing-sizes-5 "a string without its unit count fails" -body {
    sizing::write_sizes [file join $root build tests broken.spice] [dict replace $sizes m8 {w 0.5 l 7.5}] sizing/size.tcl
} -returnCodes error -result "sizes: m8 has no series"

test sizing-sizes-6 "the sizes file gives the parameters in the agreed order, with unit lengths for the strings" -body {
    set path [file join $root build tests sizes.spice]
    file mkdir [file dirname $path]
    sizing::write_sizes $path $sizes sizing/size.tcl
    set channel [open $path]
    regexp -line {^\.param (.*)$} [read $channel] -> line
    close $channel
    list [lmap word $line {lindex [split $word =] 0}] [lmap word $line {lindex [split $word =] 1}]
} -result {{w_m1 l_m1u w_m8 l_m8u w_m9 l_m9 w_m11 l_m11 w_m4 l_m4 w_m13 l_m13} {0.42 3 0.6 2.5 2 2 2 2 24 4 60 4}}

test sizing-sizes-7 "sizes without M11 cannot be written for the shipped netlist" -body {
    sizing::write_sizes [file join $root build tests broken.spice] $landed sizing/size.tcl
} -returnCodes error -result "sizes: m11 has no w"

# Weight stage

test sizing-stage-1 "the stage feeds T at zero weight and drains it at full weight" -body {
    list [expr {[sizing::net_tail $kit tt 27 $sizes 0 2.7] > 0}] [expr {[sizing::net_tail $kit tt 27 $sizes 3.3 0.6] < 0}] \
        [expr {[sizing::net_tail $kit tt 27 $landed 0 2.7] > 0}] [expr {[sizing::net_tail $kit tt 27 $landed 3.3 0.6] < 0}]
} -result {1 1 1 1}

test sizing-stage-2 "at Vw = VREF with T at VREF the like devices balance, in both stages" -body {
    list [expr {abs([sizing::net_tail $kit fs_hot 85 $sizes 1.65 1.65]) < 1e-12}] \
        [expr {abs([sizing::net_tail $kit sf_cold -40 $landed 1.65 1.65]) < 1e-12}]
} -result {1 1}

test sizing-stage-3 "in the ten-device stage a replica M3 wider than M2 can carry leaves M9 with nothing" -body {
    set wide [dict replace $landed m8 {w 5 l 7.5 series 3}]
    set replica [sizing::replica $kit tt 27 $wide]
    list [expr {[dict get $replica i9] < 1e-12}] [expr {[dict get $replica d] > 3.2}] \
        [expr {[dict get $replica i2] / [dict get $replica i3] < 1.1}] [dict exists $replica e]
} -result {1 1 1 0}

test sizing-stage-5 "in the twelve-device stage M9 carries I2 and M11 carries I3, whichever is larger" -body {
    set result {}
    foreach m8 {{w 0.6 l 5 series 2} {w 0.1 l 5 series 2}} {
        set replica [sizing::replica $kit fs_hot 85 [dict replace $sizes m8 $m8]]
        dict with replica {
            lappend result [expr {$i2 > $i3}] [expr {abs($i9 / $i2 - 1) < 1e-4}] [expr {abs($i11 / $i3 - 1) < 1e-4}]
        }
    }
    set result
} -result {0 1 1 1 1 1}

test sizing-stage-6 "the twelve-device tail is I8 - I1 + I10 - I12, and the ten-device one has no M12" -body {
    set replica [sizing::replica $kit tt 27 $sizes]
    set stage [sizing::stage_tail $kit tt 27 $sizes $replica 2.0 1.2]
    set ten [sizing::stage_tail $kit tt 27 $landed [sizing::replica $kit tt 27 $landed] 2.0 1.2]
    dict with stage {
        list [expr {abs($net - ($i8 - $i1 + $i10 - $i12)) < 1e-15}] [expr {$i12 > 0}] [dict exists $ten i12]
    }
} -result {1 1 0}

test sizing-stage-4 "an unknown corner fails" -body {
    sizing::operating_point $kit nokit 27 $sizes 3.3 1.65
} -returnCodes error -match glob -result "*no nfet parameters at corner nokit"

# Worst corner of the figures, in both orders

proc corner_figures {idd fullscale_n fullscale_p} {
    dict create idd $idd fullscale_n $fullscale_n fullscale_p $fullscale_p \
        crossing_low 1.64 crossing_high 1.66 edge_low 1e-7 edge_high 1e-7 sigma_n 1.5 sigma_p 1.5 \
        m10_margin 0.2 m10_overdrive 0.1 row_m4_margin 1 row_m14_margin 1 bilinear 30
}

set ratios {{tt 3.3 V} 1.5}

test sizing-worst-1 "the ratio takes the worst supply and the weakest full scale, worst corner first" -body {
    dict get [budget_figures [list ff_cold [corner_figures 8.0 4.0 2.0] ss_hot [corner_figures 4.0 1.0 4.0]] $ratios] ratio
} -result {{N ff_cold/ss_hot} 8.0 {P ff_cold/ff_cold} 4.0}

test sizing-worst-2 "the ratio takes the worst supply and the weakest full scale, worst corner second" -body {
    dict get [budget_figures [list ss_hot [corner_figures 4.0 1.0 4.0] ff_cold [corner_figures 8.0 4.0 2.0]] $ratios] ratio
} -result {{N ff_cold/ss_hot} 8.0 {P ff_cold/ff_cold} 4.0}

test sizing-worst-3 "a corner without a figure fails" -body {
    budget_figures [list tt [dict remove [corner_figures 5e-6 1e-6 1e-6] bilinear]] $ratios
} -returnCodes error -match glob -result "*bilinear*"

test sizing-worst-4 "the replica budget takes the least ratio over corners and supplies, least first" -body {
    set lists [budget_figures [list tt [corner_figures 5e-6 2e-6 2e-6]] {{fs_hot 3.6 V} 0.5 {fs_hot 3.0 V} 1.8 {sf_cold 3.0 V} 15}]
    sizing::least [dict get $lists replica_ratio]
} -result {{fs_hot 3.6 V} 0.5}

test sizing-worst-5 "the replica budget takes the least ratio over corners and supplies, least last" -body {
    set lists [budget_figures [list tt [corner_figures 5e-6 2e-6 2e-6]] {{sf_cold 3.0 V} 15 {fs_hot 3.0 V} 1.8 {fs_hot 3.6 V} 0.5}]
    sizing::least [dict get $lists replica_ratio]
} -result {{fs_hot 3.6 V} 0.5}

test sizing-worst-6 "budgets without replica ratios fail" -body {
    budget_figures [list tt [corner_figures 5e-6 2e-6 2e-6]] {}
} -returnCodes error -result "budget_figures: no replica ratios"

test sizing-worst-7 "the replica ratios are keyed by corner and supply, and the ten-device ones differ from the shipped ones" -body {
    set shipped [replica_ratios $kit $sizes $supplies]
    set ten [replica_ratios $kit $landed $supplies]
    list [llength $shipped] [lindex $shipped 0] [lindex $shipped end-1] \
        [expr {[dict get $ten {fs_hot 3.3 V}] > [dict get $shipped {fs_hot 3.3 V}]}]
} -result {66 {tt 3.0 V} {fs_hot 3.6 V} 1}

# Predicted net tail at full weight against ngspice at tt

# The allowance is a factor either way, so a prediction off by two fails.
proc within_factor {predicted simulated {factor 1.75}} {
    if {$simulated == 0 || $predicted / $simulated <= 0} {
        return 0
    }
    expr {abs(log($predicted / $simulated)) <= log($factor)}
}

test sizing-tail-1 "predicted net tail at Vw = 3.3 V and T = 0.6 V is within a factor of 1.75 of ngspice" -body {
    set output [run_deck $root [file join $tests cases tail_op.sp] [file join $root build tests tail_op]]
    set simulated [dict get [mirror_hand::parse $output {net_a}] net_a]
    set predicted [sizing::net_tail $kit tt 27 $sizes 3.3 0.6]
    if {![within_factor $predicted $simulated]} {
        error [format "predicted %.3g A against simulated %.3g A" $predicted $simulated]
    }
    format ok
} -result ok

test sizing-tail-2 "the allowance refuses a factor of two either way and a change of sign" -body {
    list [within_factor -2.0 -1.0] [within_factor -0.5 -1.0] [within_factor 1.0 -1.0] [within_factor -1.7 -1.0]
} -result {0 0 0 1}

# Replica ratio against ngspice
# checks/replica.tcl draws the two replica strings unit by unit, with the
# gates and both drains at VREF, and runs them at one corner and supply.

proc within_fraction {predicted simulated fraction} {
    if {$simulated == 0 || $predicted / $simulated <= 0} {
        return 0
    }
    expr {abs($predicted / $simulated - 1) <= $fraction}
}

set index 0
foreach {name stage corner supply} [list \
    landed $landed fs_hot 3.3 \
    shipped $sizes fs_hot 3.3 \
    landed $landed sf_cold 3.0] {
    incr index
    test sizing-replica-$index "$name strings at $corner and $supply V, the model within 10 % of ngspice" -body {
        set folder [file join $root build tests replica_${name}_${corner}_$supply]
        set simulated [lindex [replica::simulate [list [list $folder [replica::deck $corner $supply $stage]]]] 0]
        set predicted [sizing::replica_ratio $kit $corner $stage $supply]
        if {![within_fraction $predicted $simulated 0.10]} {
            error [format "predicted %.3f against simulated %.3f" $predicted $simulated]
        }
        format ok
    } -result ok
}

test sizing-replica-4 "the allowance refuses 0.849 read as 1.24, a step past 10 % either way and a change of sign" -body {
    list [within_fraction 1.24 0.849 0.10] [within_fraction [expr {0.849 * 1.101}] 0.849 0.10] \
        [within_fraction [expr {0.849 * 0.899}] 0.849 0.10] [within_fraction -0.849 0.849 0.10] \
        [within_fraction 0.849 0 0.10] [within_fraction [expr {0.849 * 1.099}] 0.849 0.10]
} -result {0 0 0 0 0 1}

test sizing-replica-5 "a missing ngspice fails the comparison" -body {
    set empty [file join $root build tests no_ngspice]
    file mkdir $empty
    set path $::env(PATH)
    set ::env(PATH) $empty
    try {
        replica::simulate [list [list [file join $root build tests replica_no_ngspice] [replica::deck fs_hot 3.3 $landed]]]
    } finally {
        set ::env(PATH) $path
    }
} -returnCodes error -match glob -result "*couldn't execute*ngspice*"

test sizing-replica-6 "a deck that ngspice cannot load fails the comparison" -body {
    set text [string map {parameters_fet_fs parameters_fet_nokit} [replica::deck fs_hot 3.3 $landed]]
    replica::simulate [list [list [file join $root build tests replica_nokit] $text]]
} -returnCodes error -match glob -result "*ngspice failed*"

test sizing-replica-7 "a run that does not print I3 fails the comparison" -body {
    set text [string map {{echo "i3 = $&i3"} {}} [replica::deck fs_hot 3.3 $landed]]
    replica::simulate [list [list [file join $root build tests replica_no_i3] $text]]
} -returnCodes error -match glob -result "*no line gives i3"

test sizing-replica-8 "a run that gives a replica current of the wrong sign fails" -body {
    replica::ratio "i2 = 6.1e-07\ni3 = -7.2e-07\n" run.sp
} -returnCodes error -result "replica: run.sp gives I2 = 6.1e-7 A and I3 = -7.2e-7 A, not both positive"

# Vw strings at full gate drive against ngspice at tt
# Saturated, the strings show the degradation on its own, and without theta
# the model reads 10 % (M1) and 18 % (M8) high there. In triode the model
# stays high even with theta, because its n is the weak-inversion slope
# factor, so that point gets the factor of the tail test.

test sizing-string-0 "the strings deck runs" -body {
    set output [run_deck $root [file join $tests cases string_op.sp] [file join $root build tests string_op]]
    set strings [mirror_hand::parse $output {m1_saturated m8_saturated m8_triode}]
    dict size $strings
} -result 3

foreach {index name type device vw t} {
    1 m1_saturated nfet m1 3.3 3.3
    2 m8_saturated pfet m8 0 0
} {
    test sizing-string-$index "[string toupper $device] string at Vw = $vw V with T held at $t V is within 5 % of ngspice" -body {
        set source [expr {$type eq "nfet" ? 0 : 3.3}]
        set predicted [sizing::current $kit tt 27 $type [sizing::geometry $sizes $device] $vw $source $t]
        set simulated [dict get $strings $name]
        if {![within_fraction $predicted $simulated 0.05]} {
            error [format "predicted %.3g A against simulated %.3g A" $predicted $simulated]
        }
        format ok
    } -result ok
}

test sizing-string-3 "M8 string in triode at Vw = 0 with T held at 2.7 V is within a factor of 1.75 of ngspice" -body {
    set predicted [sizing::current $kit tt 27 pfet [sizing::geometry $sizes m8] 0 3.3 2.7]
    set simulated [dict get $strings m8_triode]
    if {![within_factor $predicted $simulated]} {
        error [format "predicted %.3g A against simulated %.3g A" $predicted $simulated]
    }
    format ok
} -result ok

test sizing-string-4 "the 5 % allowance refuses a factor of two and a step past 5 % either way" -body {
    list [within_fraction 2.0 1.0 0.05] [within_fraction 1.051 1.0 0.05] [within_fraction 0.949 1.0 0.05] \
        [within_fraction 1.049 1.0 0.05] [within_fraction 0.951 1.0 0.05]
} -result {0 0 0 1 1}

test sizing-string-5 "a run that does not print the triode current fails" -body {
    mirror_hand::parse "m1_saturated = 5.6e-06\nm8_saturated = 9.0e-06\n" {m1_saturated m8_saturated m8_triode}
} -returnCodes error -result "parse: no line gives m8_triode"

cleanupTests
