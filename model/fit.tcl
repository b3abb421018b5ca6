# Fits the Verilog-A models' parameters (model/ascot_synapse.va and
# model/ascot_neuron.va) at one corner, from signoff runs of the extracted
# cells at 3.0, 3.3 and 3.6 V (make model-data), and types out that corner's
# .model cards; a second call joins every corner's cards into the file that
# the benches and users include (make model-fit does both):
#
#   tclsh model/fit.tcl --data build/model/data --corner tt --card CARD
#       [--start CARD_OF_ANOTHER_CORNER] [--sizes netlist/otanps_sizes.spice]
#   tclsh model/fit.tcl --join FOLDER_OF_CARDS --out model/ascot_params.spice
#
# With --start the fit runs twice, from the built-in start and from the
# other corner's synapse card, and keeps the one with the smaller sum of
# squares.
#
# What it reads, from DATA/BENCH/CORNER_vdd_V/run.log:
#   bilinear  "grid: VIN VW IOUT", "node: VIN VW T A B IDD" over the bilinear
#             grid, and "cap: vw|vin|vref FARADS"
#   neuron    "sweep: p|n IIN V(input) IOUT", each mirror from 0.5 to 70 uA
#   bandwidth "pole: VW VIN F3DB_MHZ"
#
# The synapse's law is its own circuit with one EKV transistor a device group
# and the tail T solved by Kirchhoff's current law at every point; the fit is
# Levenberg-Marquardt on the output current (in parts of each supply's full
# scale) and the supply current, over all three supplies at once, so that
# one card holds the whole supply range. The tail voltage that the run reads
# starts each point's solution but is not fitted (tail_weight 0): near the
# zero crossing it moves by volts for picoamperes, and weighting it there
# left larger output misses (see the page "Verilog-A model"). The neuron's mirrors
# are fitted on their diode voltages and output currents, and each diode
# node's capacitance is set so that the mirror's pole falls at the measured
# -3 dB point of the multiplier at full-scale weight and Vin = Vref.

namespace eval fit {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable vref 1.65
    variable supplies {3.0 3.3 3.6}
    variable inputs {1.55 1.60 1.65 1.70 1.75}
    variable corners {tt tt_cold tt_hot ss_cold ss_hot ff_cold ff_hot sf_cold sf_hot fs_cold fs_hot}
    variable temps {tt 27 tt_cold -40 tt_hot 85 ss_cold -40 ss_hot 85 ff_cold -40 ff_hot 85 sf_cold -40 sf_hot 85 fs_cold -40 fs_hot 85}
    # the synapse's fitted parameters, their start and their bounds
    variable synapse_names {vtn nn kpn vtp np kpp dvt1 k1 dvt8 k8 dvt4 dvt13 sgn sgp sg1 sg8 sg9 sg11}
    variable synapse_start {0.86 1.25 1.1e-4 1.0 1.27 3.8e-5 -0.14 0.7 -0.3 0.7 0.0 0.0 0.01 0.01 0.01 0.01 0.01 0.01}
    variable synapse_low   {0.3 1.0 1e-6 0.3 1.0 1e-6 -0.6 0.1 -0.6 0.1 -0.6 -0.6 -0.2 -0.2 -0.2 -0.2 -0.2 -0.2}
    variable synapse_high  {1.6 2.5 5e-4 1.6 2.5 5e-4 0.6 10 0.6 10 0.6 0.6 0.5 0.5 0.5 0.5 0.5 0.5}
    variable neuron_names {vt n kp sg}
    variable neuron_start {0.9 1.3 5e-5 0.01}
    variable neuron_low   {0.3 1.0 1e-6 -0.2}
    variable neuron_high  {1.6 2.5 5e-4 0.5}
    # weights of the tail voltage (per 0.1 V, not fitted) and of the supply
    # current (per its largest value) against the output current (per full scale)
    variable tail_weight 0.1
    variable supply_weight 0.5
    variable iterations 80
}

# ---------------------------------------------------------------- the law

proc fit::ut {temp} {
    return [expr {1.380649e-23 * ($temp + 273.15) / 1.602176634e-19}]
}

proc tcl::mathfunc::ekvf {x} {
    set h [expr {0.5 * $x}]
    if {$h > 40.0} {
        set s $h
    } elseif {$h < -30.0} {
        set s [expr {exp($h)}]
    } else {
        set s [expr {log(1.0 + exp($h))}]
    }
    return [expr {$s * $s}]
}

proc tcl::mathfunc::ekvinv {y} {
    set s [expr {sqrt(max($y, 1.0e-30))}]
    if {$s > 30.0} {
        return [expr {2.0 * $s}]
    } elseif {$s < 1.0e-6} {
        return [expr {2.0 * log($s + 0.5 * $s * $s)}]
    }
    return [expr {2.0 * log(exp($s) - 1.0)}]
}

# EKV drain current, voltages from the bulk, turned to conduct with a positive gate
proc tcl::mathfunc::ekv {vg vs vd beta vth slope dibl ut} {
    set vp [expr {($vg - $vth + $dibl * ($vd - $vs)) / $slope}]
    return [expr {2.0 * $slope * $beta * $ut * $ut * (ekvf(($vp - $vs) / $ut) - ekvf(($vp - $vd) / $ut))}]
}

proc tcl::mathfunc::diode {current beta vth slope dibl ut} {
    set vp [expr {$ut * ekvinv($current / (2.0 * $slope * $beta * $ut * $ut))}]
    return [expr {($slope * $vp + $vth) / (1.0 + $dibl)}]
}

# Widths over lengths of the device groups, from the sizing parameters
proc fit::sizes {file} {
    variable number
    set values [dict create]
    foreach {- name value} [regexp -all -inline {(\w+)=(\S+)} [read_file $file]] {
        dict set values $name $value
    }
    foreach name {w_m1 l_m1u w_m8 l_m8u w_m9 l_m9 w_m11 l_m11 w_m4 l_m4 w_m13 l_m13} {
        if {![dict exists $values $name] || ![regexp $number [dict get $values $name]]} {
            error "sizes: $file has no number for $name"
        }
        set $name [expr {double([dict get $values $name])}]
    }
    return [dict create \
        wl1 [expr {$w_m1 / (6.0 * $l_m1u)}] wl8 [expr {$w_m8 / (2.0 * $l_m8u)}] \
        wl9 [expr {4.0 * $w_m9 / $l_m9}] wl11 [expr {4.0 * $w_m11 / $l_m11}] \
        wl4 [expr {$w_m4 / $l_m4}] wl13 [expr {$w_m13 / $l_m13}]]
}

# The tail's currents at one point that do not depend on T: the replicas and
# their mirrors' gate voltages. p is a dict of the synapse's parameters.
proc fit::replicas {p vdd ut} {
    variable vref
    dict with p {
        set b1 [expr {$kpn * $k1 * $wl1}]
        set b8 [expr {$kpp * $k8 * $wl8}]
        set i2 [expr {ekv($vref, 0.0, $vdd, $b1, $vtn + $dvt1, $nn, 0.0, $ut)}]
        set i3 [expr {ekv($vdd - $vref, 0.0, $vdd, $b8, $vtp + $dvt8, $np, 0.0, $ut)}]
        set vsg9 [expr {diode($i2, $kpp * $wl9, $vtp, $np, $sg9, $ut)}]
        set vgs11 [expr {diode($i3, $kpn * $wl11, $vtn, $nn, $sg11, $ut)}]
        set i2 [expr {ekv($vref, 0.0, $vdd - $vsg9, $b1, $vtn + $dvt1, $nn, $sg1, $ut)}]
        set i3 [expr {ekv($vdd - $vref, 0.0, $vdd - $vgs11, $b8, $vtp + $dvt8, $np, $sg8, $ut)}]
        set vsg9 [expr {diode($i2, $kpp * $wl9, $vtp, $np, $sg9, $ut)}]
        set vgs11 [expr {diode($i3, $kpn * $wl11, $vtn, $nn, $sg11, $ut)}]
    }
    return [list $i2 $i3 $vsg9 $vgs11]
}

# The currents of the synapse at one point with the tail at t:
# {kcl iout_c i4 i5 i13 i14 supply}, where kcl is the net current into T,
# iout_c what the pairs put into C with the neuron taken as exact mirrors
# (i4 - i5 + i13 - i14), and supply the current from VDD with the N-side
# mirror's two branches counted as 2 i4.
proc fit::currents {p replicas vdd vw vin a b c t ut} {
    variable vref
    lassign $replicas i2 i3 vsg9 vgs11
    dict with p {
        set i1 [expr {ekv($vw, 0.0, $t, $kpn * $k1 * $wl1, $vtn + $dvt1, $nn, $sg1, $ut)}]
        set i8 [expr {ekv($vdd - $vw, 0.0, $vdd - $t, $kpp * $k8 * $wl8, $vtp + $dvt8, $np, $sg8, $ut)}]
        set i10 [expr {ekv($vsg9, 0.0, $vdd - $t, $kpp * $wl9, $vtp, $np, $sg9, $ut)}]
        set i12 [expr {ekv($vgs11, 0.0, $t, $kpn * $wl11, $vtn, $nn, $sg11, $ut)}]
        set i4 [expr {ekv($vin, $t, $a, $kpn * $wl4, $vtn + $dvt4, $nn, $sgn, $ut)}]
        set i5 [expr {ekv($vref, $t, $c, $kpn * $wl4, $vtn + $dvt4, $nn, $sgn, $ut)}]
        set i13 [expr {ekv($vdd - $vin, $vdd - $t, $vdd - $c, $kpp * $wl13, $vtp + $dvt13, $np, $sgp, $ut)}]
        set i14 [expr {ekv($vdd - $vref, $vdd - $t, $vdd - $b, $kpp * $wl13, $vtp + $dvt13, $np, $sgp, $ut)}]
    }
    set kcl [expr {$i8 + $i10 + $i4 + $i5 - $i1 - $i12 - $i13 - $i14}]
    set out [expr {$i4 - $i5 + $i13 - $i14}]
    set supply [expr {$i8 + $i10 + $i2 + $i3 + 2.0 * $i4}]
    return [list $kcl $out $i4 $i5 $i13 $i14 $supply]
}

# The tail voltage where the net current into T is zero. The net current
# falls as T rises, so Newton's steps are kept inside a bracket that
# bisection narrows; guess is where to start.
proc fit::tail {p replicas vdd vw vin a b c ut guess} {
    set low 0.0
    set high $vdd
    set t [expr {min(max($guess, 0.0), $vdd)}]
    for {set step 0} {$step < 100} {incr step} {
        set f [lindex [currents $p $replicas $vdd $vw $vin $a $b $c $t $ut] 0]
        if {$f > 0} {
            set low $t
        } else {
            set high $t
        }
        if {$high - $low < 1e-9} {
            return $t
        }
        set g [lindex [currents $p $replicas $vdd $vw $vin $a $b $c [expr {$t + 1e-5}] $ut] 0]
        set slope [expr {($g - $f) / 1e-5}]
        set next [expr {$slope < 0 ? $t - $f / $slope : -1.0}]
        if {$next <= $low || $next >= $high} {
            set next [expr {0.5 * ($low + $high)}]
        }
        if {abs($next - $t) < 1e-8} {
            return $next
        }
        set t $next
    }
    error "tail: no solution for T at VDD = $vdd, Vw = $vw, Vin = $vin"
}

# The model's output current, tail and supply current at every point of a
# grid: a list of {iout t supply}, in the order of the points.
proc fit::predict {p points temp} {
    variable vref
    set ut [ut $temp]
    set out {}
    set last_vdd ""
    foreach point $points {
        lassign $point vdd vin vw iout t a b idd
        if {$vdd ne $last_vdd} {
            set replicas [replicas $p $vdd $ut]
            set last_vdd $vdd
        }
        set solved [tail $p $replicas $vdd $vw $vin $a $b $vref $ut $t]
        lassign [currents $p $replicas $vdd $vw $vin $a $b $vref $solved $ut] - current - - - - supply
        lappend out [list $current $solved $supply]
    }
    return $out
}

# ---------------------------------------------------------------- reading

proc fit::read_file {path} {
    if {![file readable $path]} {
        error "read: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Lines that start with tag, each with count fields that are numbers, or
# that are the words in words at the places in places. A line with the tag
# and anything else stops the fit.
proc fit::lines {text tag count {places {}} {words {}}} {
    variable number
    set found {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*${tag}:(.*)\$" $line -> rest]} {
            continue
        }
        set fields [regexp -all -inline {\S+} $rest]
        if {[llength $fields] != $count} {
            error "read: '$tag' line '[string trim $line]' does not hold $count fields"
        }
        set index 0
        foreach field $fields {
            if {$index in $places} {
                if {$field ni $words} {
                    error "read: '$tag' line '[string trim $line]' holds '$field' where one of $words belongs"
                }
            } elseif {![regexp $number $field]} {
                error "read: '$tag' line '[string trim $line]' holds '$field', which is not a number"
            }
            incr index
        }
        lappend found $fields
    }
    if {[llength $found] == 0} {
        error "read: no '$tag' lines"
    }
    return $found
}

# The bilinear grid of one run as points {vdd vin vw iout t a b idd}: every
# input and every weight from 0 to 3.3 V in 0.1 V steps exactly once, each
# with its node line.
proc fit::grid {text vdd} {
    variable inputs
    set currents [dict create]
    foreach fields [lines $text grid 3] {
        lassign $fields vin vw iout
        set key [format "%.2f %.1f" $vin $vw]
        if {[dict exists $currents $key]} {
            error "grid: the point Vin = $vin, Vw = $vw is there twice"
        }
        dict set currents $key $iout
    }
    set nodes [dict create]
    foreach fields [lines $text node 6] {
        lassign $fields vin vw t a b idd
        set key [format "%.2f %.1f" $vin $vw]
        if {[dict exists $nodes $key]} {
            error "grid: the node line of Vin = $vin, Vw = $vw is there twice"
        }
        dict set nodes $key [list $t $a $b $idd]
    }
    set points {}
    foreach vin $inputs {
        for {set step 0} {$step <= 33} {incr step} {
            set key [format "%.2f %.1f" $vin [expr {$step * 0.1}]]
            if {![dict exists $currents $key]} {
                error "grid: the point Vin = $vin, Vw = [lindex $key 1] is missing"
            }
            if {![dict exists $nodes $key]} {
                error "grid: the node line of Vin = $vin, Vw = [lindex $key 1] is missing"
            }
            lappend points [list $vdd $vin [lindex $key 1] [dict get $currents $key] {*}[dict get $nodes $key]]
            dict unset currents $key
        }
    }
    if {[dict size $currents] > 0} {
        error "grid: points off the grid: [dict keys $currents]"
    }
    return $points
}

proc fit::caps {text} {
    set caps [dict create]
    foreach fields [lines $text cap 2 {0} {vw vin vref}] {
        lassign $fields name value
        if {[dict exists $caps $name]} {
            error "caps: $name is there twice"
        }
        dict set caps $name $value
    }
    foreach name {vw vin vref} {
        if {![dict exists $caps $name]} {
            error "caps: no capacitance of $name"
        }
    }
    return $caps
}

# Each mirror's sweep as {side iin vnode iout} lists, both sides present
proc fit::sweep {text} {
    set found [lines $text sweep 4 {0} {p n}]
    foreach side {p n} {
        if {[llength [lsearch -all -index 0 $found $side]] < 5} {
            error "sweep: fewer than five points on side $side"
        }
    }
    return $found
}

# The -3 dB points at Vin = Vref: {n F3DB_AT_VW_3.3 p F3DB_AT_VW_0}, in Hz
proc fit::poles {text} {
    variable vref
    set poles [dict create]
    foreach fields [lines $text pole 3] {
        lassign $fields vw vin f3db
        if {abs($vin - $vref) > 1e-6} {
            continue
        }
        if {abs($vw - 3.3) < 1e-6} {
            dict set poles n [expr {$f3db * 1e6}]
        } elseif {abs($vw) < 1e-6} {
            dict set poles p [expr {$f3db * 1e6}]
        }
    }
    foreach side {n p} {
        if {![dict exists $poles $side]} {
            error "poles: no -3 dB point at Vin = Vref on the [expr {$side eq "n" ? "N" : "P"}] side"
        }
    }
    return $poles
}

proc fit::run_log {data bench corner vdd} {
    return [read_file [file join $data $bench ${corner}_vdd_$vdd run.log]]
}

# ---------------------------------------------------------------- fitting

# Solves a x = y for a small dense matrix (a list of rows), with pivoting
proc fit::solve {a y} {
    set n [llength $y]
    for {set i 0} {$i < $n} {incr i} {
        lset a $i [concat [lindex $a $i] [list [lindex $y $i]]]
    }
    for {set col 0} {$col < $n} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $n} {incr row} {
            if {abs([lindex $a $row $col]) > abs([lindex $a $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $col]) < 1e-300} {
            error "solve: singular matrix"
        }
        set swap [lindex $a $col]
        lset a $col [lindex $a $pivot]
        lset a $pivot $swap
        set top [lindex $a $col]
        set lead [lindex $top $col]
        for {set row 0} {$row < $n} {incr row} {
            if {$row == $col} {
                continue
            }
            set factor [expr {[lindex $a $row $col] / $lead}]
            if {$factor == 0.0} {
                continue
            }
            set line [lindex $a $row]
            for {set k $col} {$k <= $n} {incr k} {
                lset line $k [expr {[lindex $line $k] - $factor * [lindex $top $k]}]
            }
            lset a $row $line
        }
    }
    set x {}
    for {set i 0} {$i < $n} {incr i} {
        lappend x [expr {[lindex $a $i $n] / [lindex $a $i $i]}]
    }
    return $x
}

proc fit::dot {u v} {
    set sum 0.0
    foreach x $u y $v {
        set sum [expr {$sum + $x * $y}]
    }
    return $sum
}

# Levenberg-Marquardt on the residuals that command (a command prefix that
# takes a parameter list) returns, inside the bounds low and high. Returns
# the parameters and the sum of squares.
proc fit::lm {command start low high {limit ""}} {
    variable iterations
    if {$limit eq ""} {
        set limit $iterations
    }
    set p $start
    set r [{*}$command $p]
    set cost [dot $r $r]
    set lambda 1e-2
    set n [llength $p]
    for {set iteration 0} {$iteration < $limit} {incr iteration} {
        set columns {}
        for {set j 0} {$j < $n} {incr j} {
            set value [lindex $p $j]
            set h [expr {abs($value) > 1e-3 ? 1e-4 * abs($value) : 1e-7}]
            set q $p
            lset q $j [expr {$value + $h}]
            set rq [{*}$command $q]
            lappend columns [lmap x $rq y $r {expr {($x - $y) / $h}}]
        }
        set scale [lmap column $columns {expr {sqrt([dot $column $column]) + 1e-300}}]
        set scaled [lmap column $columns s $scale {lmap x $column {expr {$x / $s}}}]
        set normal {}
        for {set i 0} {$i < $n} {incr i} {
            set row {}
            for {set j 0} {$j < $n} {incr j} {
                lappend row [dot [lindex $scaled $i] [lindex $scaled $j]]
            }
            lappend normal $row
        }
        set gradient [lmap column $scaled {expr {-[dot $column $r]}}]
        set improved 0
        while {$lambda < 1e8} {
            set damped $normal
            for {set i 0} {$i < $n} {incr i} {
                lset damped $i $i [expr {[lindex $damped $i $i] + $lambda}]
            }
            set step [solve $damped $gradient]
            set q [lmap x $p d $step s $scale lo $low hi $high {expr {min(max($x + $d / $s, $lo), $hi)}}]
            if {[catch {{*}$command $q} rq]} {
                set lambda [expr {$lambda * 4}]
                continue
            }
            set trial [dot $rq $rq]
            if {$trial < $cost} {
                set small [expr {$cost - $trial < 1e-10 * $cost}]
                set p $q
                set r $rq
                set cost $trial
                set lambda [expr {max($lambda / 3, 1e-7)}]
                set improved 1
                break
            }
            set lambda [expr {$lambda * 4}]
        }
        if {!$improved || $small} {
            break
        }
    }
    return [list $p $cost]
}

# Full scale of each supply's grid: the largest magnitude of its output
proc fit::full_scales {points} {
    set scales [dict create]
    foreach point $points {
        lassign $point vdd - - iout
        if {![dict exists $scales $vdd] || abs($iout) > [dict get $scales $vdd]} {
            dict set scales $vdd [expr {abs($iout)}]
        }
    }
    return $scales
}

proc fit::synapse_params {fixed names values} {
    set p $fixed
    foreach name $names value $values {
        dict set p $name $value
    }
    return $p
}

# Residuals of the synapse's fit: output misses per full scale, tail misses
# per 0.1 V (weighted) and supply misses per the largest supply current
proc fit::synapse_residuals {fixed names points temp scales values} {
    variable tail_weight
    variable supply_weight
    set p [synapse_params $fixed $names $values]
    set most 0.0
    foreach point $points {
        set most [expr {max($most, abs([lindex $point 7]))}]
    }
    set residuals {}
    foreach point $points model [predict $p $points $temp] {
        lassign $point vdd vin vw iout t a b idd
        lassign $model current solved supply
        set scale [dict get $scales $vdd]
        set weight [expr {abs($iout) > 0.2 * $scale ? $tail_weight : 0.0}]
        lappend residuals [expr {($current - $iout) / $scale}] \
            [expr {$weight * ($solved - $t) / 0.1}] \
            [expr {$supply_weight * ($supply - $idd) / $most}]
    }
    return $residuals
}

# Fits the names in names (the rest of the parameters as in fixed) to the
# points; returns the whole parameter dict.
proc fit::synapse {points temp fixed names start low high {cost_name ""}} {
    if {$cost_name ne ""} {
        upvar 1 $cost_name cost
    }
    set scales [full_scales $points]
    lassign [lm [list fit::synapse_residuals $fixed $names $points $temp $scales] $start $low $high] values cost
    return [synapse_params $fixed $names $values]
}

# Largest miss of the model's output over the points, in percent of each
# supply's full scale: {percent vdd vin vw}
proc fit::largest_miss {p points temp} {
    set scales [full_scales $points]
    set worst [list -1.0 {} {} {}]
    foreach point $points model [predict $p $points $temp] {
        lassign $point vdd vin vw iout
        set miss [expr {100.0 * abs([lindex $model 0] - $iout) / [dict get $scales $vdd]}]
        if {$miss > [lindex $worst 0]} {
            set worst [list $miss $vdd $vin $vw]
        }
    }
    return $worst
}

# One mirror's residuals: the diode's current at its measured voltage
# against the forced current, and the output's current at that gate, both
# relative to the forced current. Points whose diode node was forced past
# 0.2 V of the far rail are left out: the source there drives the node
# beyond any diode.
proc fit::mirror_residuals {rows temp values} {
    lassign $values vt n kp sg
    set ut [ut $temp]
    set residuals {}
    foreach row $rows {
        lassign $row vdd iin vgs vout iout
        set diode [expr {ekv($vgs, 0.0, $vgs, $kp, $vt, $n, $sg, $ut)}]
        set out [expr {ekv($vgs, 0.0, $vout, $kp, $vt, $n, $sg, $ut)}]
        lappend residuals [expr {($diode - $iin) / $iin}] [expr {($out - $iout) / $iin}]
    }
    return $residuals
}

# Rows {vdd iin vgs vds_out iout} of one side, turned so that the device
# conducts with a positive gate, from the sweeps by supply
proc fit::mirror_rows {sweeps side wl} {
    variable vref
    set rows {}
    dict for {vdd found} $sweeps {
        foreach fields $found {
            lassign $fields which iin node iout
            if {$which ne $side} {
                continue
            }
            set iin [expr {double($iin)}]
            if {$side eq "p"} {
                set vgs [expr {$vdd - $node}]
                set vout [expr {$vdd - $vref}]
            } else {
                set vgs $node
                set vout $vref
            }
            if {$vgs > $vdd - 0.2} {
                continue
            }
            lappend rows [list $vdd [expr {$iin / $wl}] $vgs $vout [expr {$iout / $wl}]]
        }
    }
    return $rows
}

proc fit::mirror {rows temp} {
    variable neuron_start
    variable neuron_low
    variable neuron_high
    lassign [lm [list fit::mirror_residuals $rows $temp] $neuron_start $neuron_low $neuron_high] values
    return $values
}

# Small-signal transconductance of a diode at a current
proc fit::diode_gm {values wl current temp} {
    lassign $values vt n kp sg
    set ut [ut $temp]
    set v [expr {diode($current, $kp * $wl, $vt, $n, $sg, $ut)}]
    set up [expr {ekv($v + 1e-4, 0.0, $v + 1e-4, $kp * $wl, $vt, $n, $sg, $ut)}]
    set down [expr {ekv($v - 1e-4, 0.0, $v - 1e-4, $kp * $wl, $vt, $n, $sg, $ut)}]
    return [expr {($up - $down) / 2e-4}]
}

# ---------------------------------------------------------------- one corner

proc fit::corner {data corner sizes start} {
    variable supplies
    variable temps
    variable synapse_names
    variable synapse_low
    variable synapse_high
    variable vref
    set temp [dict get $temps $corner]
    set points {}
    set sweeps [dict create]
    foreach vdd $supplies {
        lappend points {*}[grid [run_log $data bilinear $corner $vdd] $vdd]
        dict set sweeps $vdd [sweep [run_log $data neuron $corner $vdd]]
    }
    set middle [run_log $data bilinear $corner 3.3]
    set caps [caps $middle]
    set poles [poles [run_log $data bandwidth $corner 3.3]]

    set synapse [fit::synapse $points $temp $sizes $synapse_names $start $synapse_low $synapse_high cost]
    set miss [largest_miss $synapse $points $temp]

    # the neuron: wl of one side is four fingers of 3/12
    set wl 1.0
    set p_side [mirror [mirror_rows $sweeps p $wl] $temp]
    set n_side [mirror [mirror_rows $sweeps n $wl] $temp]

    # each diode node's capacitance from the -3 dB point at 3.3 V, Vin = Vref,
    # with the diode's current that the synapse's law gives there
    set ut [ut $temp]
    set replicas [replicas $synapse 3.3 $ut]
    set poles_f {}
    foreach {side vw diode_index} {n 3.3 2 p 0.0 5} {
        set row [lsearch -inline -index 2 [lsearch -all -inline -index 1 [lsearch -all -inline -index 0 $points 3.3] 1.65] [format %.1f $vw]]
        lassign $row - - - - t a b
        set solved [tail $synapse $replicas 3.3 $vw $vref $a $b $vref $ut $t]
        set current [lindex [currents $synapse $replicas 3.3 $vw $vref $a $b $vref $solved $ut] $diode_index]
        set values [expr {$side eq "n" ? $p_side : $n_side}]
        set gm [diode_gm $values $wl $current $temp]
        # The mirrored current reaches C through the diode's pole while the
        # pair's other device reaches it at once, with the same small-signal
        # current: the output goes as (2 + s/p) / (1 + s/p), whose -3 dB
        # point is sqrt(2) p. The node's capacitance puts that at the
        # measured -3 dB point.
        dict set poles_f $side [expr {sqrt(2.0) * $gm / (2.0 * acos(-1) * [dict get $poles $side])}]
    }
    return [dict create synapse $synapse cost $cost miss $miss p_side $p_side n_side $n_side caps $caps \
        ca [dict get $poles_f n] cb [dict get $poles_f p] poles $poles]
}

# ---------------------------------------------------------------- output

proc fit::card {corner result} {
    variable synapse_names
    set synapse [dict get $result synapse]
    set caps [dict get $result caps]
    set words {}
    foreach name {wl1 wl8 wl9 wl11 wl4 wl13} {
        lappend words "$name=[format %.6g [dict get $synapse $name]]"
    }
    foreach name $synapse_names {
        lappend words "$name=[format %.6g [dict get $synapse $name]]"
    }
    lappend words "cw=[format %.4g [dict get $caps vw]]" "cin=[format %.4g [dict get $caps vin]]" \
        "cref=[format %.4g [dict get $caps vref]]" vddmin=3.0 vddmax=3.6
    set lines [list ".model ascot_synapse_$corner ascot_synapse"]
    for {set i 0} {$i < [llength $words]} {incr i 6} {
        lappend lines "+ [join [lrange $words $i [expr {$i + 5}]]]"
    }
    lassign [dict get $result p_side] vtp np kpp sgp
    lassign [dict get $result n_side] vtn nn kpn sgn
    lappend lines ".model ascot_neuron_$corner ascot_neuron"
    lappend lines "+ wlp=1 vtp=[format %.6g $vtp] np=[format %.6g $np] kpp=[format %.6g $kpp] sgp=[format %.6g $sgp]"
    lappend lines "+ wln=1 vtn=[format %.6g $vtn] nn=[format %.6g $nn] kpn=[format %.6g $kpn] sgn=[format %.6g $sgn]"
    lappend lines "+ ca=[format %.4g [dict get $result ca]] cb=[format %.4g [dict get $result cb]] vddmin=3.0 vddmax=3.6"
    lassign [dict get $result miss] percent vdd vin vw
    lappend lines "* $corner: largest miss of the fitted law [format %.2f $percent] % of full scale (VDD = $vdd V, Vin = $vin V, Vw = $vw V)"
    lappend lines ".subckt ascot_multiplier_$corner VDD VSS VW VIN VREF OUT"
    lappend lines "Nsynapse VDD VSS VW VIN VREF A B OUT ascot_synapse_$corner"
    lappend lines "Nneuron VDD VSS A B OUT ascot_neuron_$corner"
    lappend lines ".ends ascot_multiplier_$corner"
    return [join $lines \n]
}

# The parameters of a .model card in a card file, as a dict: the first card
# of the model (ascot_synapse or ascot_neuron), or with -named the card of
# that name (ascot_synapse_tt, say)
proc fit::read_card {file model {how -model}} {
    variable number
    set text [read_file $file]
    set pattern [expr {$how eq "-named" ? "$model \\S+" : "\\S+ $model"}]
    if {![regexp "(?n)^\\.model $pattern\\s*\n((?:\\+.*\n?)+)" $text -> body]} {
        error "card: $file has no .model card [expr {$how eq "-named" ? "named" : "of"}] $model"
    }
    regsub -all -line {^\+} $body " " body
    set values [dict create]
    foreach word [regexp -all -inline {\S+} $body] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![regexp $number $value]} {
            error "card: '$word' in $file is not name=number"
        }
        dict set values $key $value
    }
    return $values
}

proc fit::usage {} {
    error "usage: tclsh model/fit.tcl --data DIR --corner NAME --card FILE \[--start FILE\] \[--sizes FILE\], or --join DIR --out FILE"
}

proc fit::main {arguments} {
    variable corners
    variable synapse_names
    variable synapse_start
    set options [dict create --data "" --corner "" --card "" --start "" --sizes netlist/otanps_sizes.spice --join "" --out ""]
    foreach {flag value} $arguments {
        if {![dict exists $options $flag] || $value eq ""} {
            usage
        }
        dict set options $flag $value
    }
    dict with options {}
    if {${--join} ne ""} {
        if {${--out} eq ""} {
            usage
        }
        set cards {}
        foreach corner $corners {
            lappend cards [read_file [file join ${--join} $corner.spice]]
        }
        set channel [open ${--out} w]
        puts $channel "* Generated by model/fit.tcl from signoff runs of the extracted multiplier and neuron at 3.0, 3.3 and 3.6 V (make model-data, then make model-fit); do not edit by hand."
        puts $channel "* One .model card a corner for ascot_synapse and ascot_neuron (model/*.va), and a multiplier of one of each."
        puts -nonewline $channel [join $cards ""]
        close $channel
        return
    }
    if {${--data} eq "" || ${--corner} eq "" || ${--card} eq ""} {
        usage
    }
    if {${--corner} ni $corners} {
        error "no corner named ${--corner}"
    }
    set sizes [sizes ${--sizes}]
    set starts [list $synapse_start]
    if {${--start} ne ""} {
        set other [read_card ${--start} ascot_synapse]
        lappend starts [lmap name $synapse_names {dict get $other $name}]
    }
    set best ""
    foreach start $starts {
        set result [corner ${--data} ${--corner} $sizes $start]
        if {$best eq "" || [dict get $result cost] < [dict get $best cost]} {
            set best $result
        }
    }
    puts "fit: ${--corner} largest miss [format %.2f [lindex [dict get $best miss] 0]] % of full scale"
    set channel [open ${--card} w]
    puts $channel [card ${--corner} $best]
    close $channel
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {fit::main $argv} message]} {
        puts stderr "fit: $message"
        exit 1
    }
}
