# Hand check of the compiled Verilog-A models: the output at Vw = 3.3 V,
# Vin = 1.75 V, VDD = 3.3 V, tt (27 C) worked out from the fitted
# parameters in model/ascot_params.spice with the law's equations in
# model/fit.tcl, against ngspice running the models that OpenVAF compiled
# into build/model (make model), within 1 %. Also: the models warn outside
# their fitted supply.

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root model fit.tcl]
set work [file join $root build tests model_hand]
file delete -force $work
file mkdir $work

set params [file join $root model ascot_params.spice]
set osdi [lmap name {synapse neuron} {file join $root build model ascot_$name.osdi}]

# The voltage u at which a diode-connected EKV transistor carries current
# (from its own source, turned to conduct with a positive gate), by bisection
proc diode_voltage {current beta vt n sg ut} {
    set low 0.0
    set high 6.0
    for {set step 0} {$step < 200} {incr step} {
        set u [expr {0.5 * ($low + $high)}]
        if {ekv($u, 0.0, $u, $beta, $vt, $n, $sg, $ut) > $current} {
            set high $u
        } else {
            set low $u
        }
    }
    return [expr {0.5 * ($low + $high)}]
}

# The multiplier's output by hand: the synapse's tail solved as the fit
# solves it, the neuron's diode nodes A and B found from the pair currents,
# and both repeated until A and B settle; then the output is the mirrored
# N-side current less M5's, plus M13's less the mirrored P-side current.
proc hand_iout {vdd vw vin corner} {
    global params
    set temp [dict get $fit::temps $corner]
    set ut [fit::ut $temp]
    set synapse [fit::read_card $params ascot_synapse_$corner -named]
    set neuron [fit::read_card $params ascot_neuron_$corner -named]
    set replicas [fit::replicas $synapse $vdd $ut]
    set vref 1.65
    set vc 1.65
    set a [expr {$vdd - 1.0}]
    set b 1.0
    set t 1.0
    dict with neuron {}
    for {set round 0} {$round < 60} {incr round} {
        set t [fit::tail $synapse $replicas $vdd $vw $vin $a $b $vc $ut $t]
        lassign [fit::currents $synapse $replicas $vdd $vw $vin $a $b $vc $t $ut] - - i4 i5 i13 i14
        set ua [diode_voltage $i4 [expr {$kpp * $wlp}] $vtp $np $sgp $ut]
        set b [diode_voltage $i14 [expr {$kpn * $wln}] $vtn $nn $sgn $ut]
        set a [expr {$vdd - $ua}]
    }
    set i7 [expr {ekv($vdd - $a, 0.0, $vdd - $vc, $kpp * $wlp, $vtp, $np, $sgp, $ut)}]
    set i16 [expr {ekv($b, 0.0, $vc, $kpn * $wln, $vtn, $nn, $sgn, $ut)}]
    return [expr {$i7 - $i5 + $i13 - $i16}]
}

# The same point in ngspice, with the compiled models
proc spice_iout {vdd vw vin corner {extra ""}} {
    global params osdi work
    set deck [file join $work hand_$corner.sp]
    set channel [open $deck w]
    puts $channel "hand check of the Verilog-A models"
    puts $channel ".temp [dict get $fit::temps $corner]"
    puts $channel ".include $params"
    puts $channel "Xm VDD 0 VW VIN VREF OUT ascot_multiplier_$corner"
    puts $channel "Vdd VDD 0 $vdd"
    puts $channel "Vw VW 0 $vw"
    puts $channel "Vin VIN 0 $vin"
    puts $channel "Vref VREF 0 1.65"
    puts $channel "Vout OUT 0 1.65"
    puts $channel ".control"
    foreach file $osdi {
        puts $channel "pre_osdi $file"
    }
    puts $channel "op"
    puts $channel "let hand = i(vout)"
    puts $channel "echo \"iout: \$&hand\""
    puts $channel ".endc"
    puts $channel ".end"
    close $channel
    set output [exec ngspice -b $deck 2>@1]
    if {![regexp {iout: (\S+)} $output -> value]} {
        error "ngspice printed no output current: $output"
    }
    return [list $value $output]
}

test hand-1 {the compiled models give the hand value at Vw = 3.3 V, Vin = 1.75 V, tt, within 1 %} -body {
    set hand [hand_iout 3.3 3.3 1.75 tt]
    set spice [lindex [spice_iout 3.3 3.3 1.75 tt] 0]
    set ratio [expr {$spice / $hand}]
    puts "model hand check: by hand [format %.4e $hand] A, ngspice [format %.4e $spice] A, ratio [format %.5f $ratio]"
    expr {abs($ratio - 1.0) < 0.01 && abs($hand) > 0.5e-6}
} -result 1

test hand-2 {the same at the other end of the weight, Vw = 0 V, Vin = 1.55 V, ss_hot} -body {
    set hand [hand_iout 3.0 0.0 1.55 ss_hot]
    set spice [lindex [spice_iout 3.0 0.0 1.55 ss_hot] 0]
    expr {abs($spice / $hand - 1.0) < 0.01 && abs($hand) > 0.5e-6}
} -result 1

test supply-1 {the models warn at 3.7 V, outside the fitted supply} -body {
    set output [lindex [spice_iout 3.7 3.3 1.75 tt] 1]
    list [regexp {ascot_synapse: supply 3.7 V is outside the fitted 3 to 3.6 V} $output] \
        [regexp {ascot_neuron: supply 3.7 V is outside the fitted 3 to 3.6 V} $output]
} -result {1 1}

test supply-2 {the models do not warn at 3.6 V, the top of the fitted supply} -body {
    set output [lindex [spice_iout 3.6 3.3 1.75 tt] 1]
    regexp {outside the fitted} $output
} -result 0

test example-1 {the example deck runs from the project's root and prints its three sweeps} -body {
    set output [exec sh -c "cd [list $root] && ngspice -b model/example.sp" 2>@1]
    list [regexp -all {(?n)^Index\s+v-sweep\s+v\(vw\)\s+iout_ua} $output] [regexp -nocase {error} $output]
} -result {3 0}

test built-1 {the compiled models are there (make model)} -body {
    list [file exists [lindex $osdi 0]] [file exists [lindex $osdi 1]]
} -result {1 1}

cleanupTests
