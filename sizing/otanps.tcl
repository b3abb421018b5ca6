# OTANPS sizing model: kit parameters, EKV device currents and the two steerings
#
# Device currents use the EKV interpolation, whose strong-inversion limit is
# the paper's I = beta/(2n) (VG - VT - n VS)^2 (equations 1 and 2), so one
# model covers the weak-inversion input pairs and the triode tail devices.
# Channel-length modulation is left out, so systematic offsets from unequal
# drain voltages are not predicted here and come from the benches.

namespace eval sizing {
    variable boltzmann_over_q 8.617333e-5
    variable lengths {0.5 1 2 4 8 16}
    variable vdd 3.3
    variable vref 1.65
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Kit parameter file

# Every line is "param TYPE CORNER LENGTH {vt V n N kp KP}" or
# "mismatch TYPE {avt_mv_um A ...}". Anything else is an error, never skipped.
proc sizing::read_kit {path} {
    variable number
    if {![file readable $path]} {
        error "read_kit: cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set kit [dict create params {} mismatch {}]
    set count 0
    foreach line [split $text \n] {
        incr count
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} size] || $size < 3} {
            error "read_kit: $path:$count is garbled: $line"
        }
        switch -- [lindex $line 0] {
            param {
                if {$size != 5} {
                    error "read_kit: $path:$count needs type, corner, length and values"
                }
                lassign $line - type corner length values
                check_type $type
                if {![regexp $number $length] || $length <= 0} {
                    error "read_kit: $path:$count has a bad length '$length'"
                }
                foreach key {vt n kp} {
                    if {[catch {dict get $values $key} value] || ![regexp $number $value]} {
                        error "read_kit: $path:$count has no number for $key"
                    }
                    if {$key ne "vt" && $value <= 0} {
                        error "read_kit: $path:$count has $key = $value, which must be positive"
                    }
                }
                dict set kit params $type $corner [expr {double($length)}] $values
            }
            mismatch {
                lassign $line - type values
                check_type $type
                if {[catch {dict get $values avt_mv_um} value] || ![regexp $number $value] || $value <= 0} {
                    error "read_kit: $path:$count has no positive avt_mv_um"
                }
                dict set kit mismatch $type $value
            }
            default {
                error "read_kit: $path:$count is neither param nor mismatch: $line"
            }
        }
    }

    foreach type {nfet pfet} {
        if {![dict exists $kit params $type]} {
            error "read_kit: $path has no parameters for $type"
        }
        if {![dict exists $kit mismatch $type]} {
            error "read_kit: $path has no mismatch coefficient for $type"
        }
    }
    return $kit
}

proc sizing::check_type {type} {
    if {$type ni {nfet pfet}} {
        error "unknown device type '$type', expected nfet or pfet"
    }
}

proc sizing::corners {kit} {
    dict keys [dict get $kit params nfet]
}

# Parameters at any length, linear in 1/L between the characterised lengths
# and held at the end values outside them.
proc sizing::device_params {kit type corner length} {
    check_type $type
    if {![dict exists $kit params $type $corner]} {
        error "device_params: no $type parameters at corner $corner"
    }
    set table [dict get $kit params $type $corner]
    set known [lsort -real [dict keys $table]]
    if {$length <= [lindex $known 0]} {
        return [dict get $table [lindex $known 0]]
    }
    if {$length >= [lindex $known end]} {
        return [dict get $table [lindex $known end]]
    }
    foreach low [lrange $known 0 end-1] high [lrange $known 1 end] {
        if {$length >= $low && $length <= $high} {
            set weight [expr {(1.0/$low - 1.0/$length) / (1.0/$low - 1.0/$high)}]
            set result {}
            foreach key {vt n kp} {
                set a [dict get $table $low $key]
                set b [dict get $table $high $key]
                dict set result $key [expr {$a + $weight * ($b - $a)}]
            }
            return $result
        }
    }
}

proc sizing::thermal_voltage {temp} {
    variable boltzmann_over_q
    expr {$boltzmann_over_q * ($temp + 273.15)}
}

# Device current

# Forward minus reverse EKV current of one device, drain to source for the
# nfet and source to drain for the pfet. Voltages are node voltages, and the
# pfet bulk is VDD.
proc sizing::current {kit corner temp type W L vg vs vd {vb ""}} {
    variable vdd
    set params [device_params $kit $type $corner $L]
    set vt [dict get $params vt]
    set n [dict get $params n]
    set kp [dict get $params kp]
    set ut [thermal_voltage $temp]
    if {$type eq "pfet"} {
        if {$vb eq ""} {
            set vb $vdd
        }
        set vg [expr {$vb - $vg}]
        set vs [expr {$vb - $vs}]
        set vd [expr {$vb - $vd}]
    } elseif {$vb ne ""} {
        set vg [expr {$vg - $vb}]
        set vs [expr {$vs - $vb}]
        set vd [expr {$vd - $vb}]
    }
    set pinch [expr {($vg - $vt) / $n}]
    set ispec [expr {2.0 * $n * $kp * double($W) / $L * $ut * $ut}]
    expr {$ispec * ([ekv_f [expr {($pinch - $vs) / $ut}]] - [ekv_f [expr {($pinch - $vd) / $ut}]])}
}

proc sizing::ekv_f {x} {
    if {$x > 60} {
        set half [expr {$x / 2.0}]
    } else {
        set half [expr {log(1.0 + exp($x / 2.0))}]
    }
    expr {$half * $half}
}

# Inversion coefficient in saturation, and the drain saturation voltage that goes with it
proc sizing::inversion {kit corner temp type W L current} {
    set params [device_params $kit $type $corner $L]
    set ut [thermal_voltage $temp]
    set ispec [expr {2.0 * [dict get $params n] * [dict get $params kp] * double($W) / $L * $ut * $ut}]
    expr {abs($current) / $ispec}
}

proc sizing::saturation_voltage {kit corner temp type W L current} {
    set ic [inversion $kit $corner $temp $type $W $L $current]
    expr {[thermal_voltage $temp] * (2.0 * sqrt($ic + 0.25) + 3.0)}
}

# Gate voltage of a diode-connected device (source at its rail) carrying a current
proc sizing::diode_voltage {kit corner temp type W L current} {
    variable vdd
    if {$type eq "nfet"} {
        return [solve [list apply {{kit corner temp W L current v} {
            expr {[sizing::current $kit $corner $temp nfet $W $L $v 0 $v] - $current}
        }} $kit $corner $temp $W $L $current] 0.0 $vdd]
    }
    solve [list apply {{kit corner temp W L current v} {
        expr {$current - [sizing::current $kit $corner $temp pfet $W $L $v $sizing::vdd $v]}
    }} $kit $corner $temp $W $L $current] 0.0 $vdd
}

# Bisection for a root of an increasing function on [low, high]
proc sizing::solve {function low high {tolerance 1e-7}} {
    set flow [{*}$function $low]
    set fhigh [{*}$function $high]
    if {$flow > 0 || $fhigh < 0} {
        error "solve: no root between $low and $high ($flow, $fhigh)"
    }
    for {set step 0} {$step < 100 && $high - $low > $tolerance} {incr step} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$function $middle] > 0} {
            set high $middle
        } else {
            set low $middle
        }
    }
    expr {($low + $high) / 2.0}
}

# Worst and least of a list of values, with the key that gives it

proc sizing::greatest {pairs} {
    if {[llength $pairs] == 0 || [llength $pairs] % 2} {
        error "greatest: expected key and value pairs"
    }
    set best ""
    foreach {key value} $pairs {
        if {$best eq "" || $value > $best} {
            set best $value
            set where $key
        }
    }
    list $where $best
}

proc sizing::least {pairs} {
    set negated {}
    foreach {key value} $pairs {
        lappend negated $key [expr {-$value}]
    }
    lassign [greatest $negated] where value
    list $where [expr {-$value}]
}

# Budget check: kind is max or min, and a value on the bound meets it
proc sizing::budget {value kind bound} {
    switch -- $kind {
        max {expr {$value <= $bound}}
        min {expr {$value >= $bound}}
        default {error "budget: kind must be max or min, not '$kind'"}
    }
}

# Referenced steering

# Sizes are a dict of devices, each with w and l in um. M8 and M10 are given
# as a count of units of M3 and M9, and the neuron mirrors as fingers.
proc sizing::size_of {sizes device key} {
    if {![dict exists $sizes $device $key]} {
        error "sizes: $device has no $key"
    }
    dict get $sizes $device $key
}

# Source node of the weight pair, where M3 takes what M1 and M2 carry
proc sizing::weight_pair {kit corner temp sizes vw} {
    variable vref
    variable vdd
    set w1 [size_of $sizes m1 w]
    set l1 [size_of $sizes m1 l]
    set w3 [size_of $sizes m3 w]
    set l3 [size_of $sizes m3 l]
    set function [list apply {{kit corner temp w1 l1 w3 l3 vw s} {
        set pair [expr {[sizing::current $kit $corner $temp nfet $w1 $l1 $vw $s $sizing::vdd]
                        + [sizing::current $kit $corner $temp nfet $w1 $l1 $sizing::vref $s $sizing::vdd]}]
        expr {[sizing::current $kit $corner $temp nfet $w3 $l3 $sizing::vref 0 $s] - $pair}
    }} $kit $corner $temp $w1 $l1 $w3 $l3 $vw]
    set s [solve $function 0.0 $vdd]
    set i1 [current $kit $corner $temp nfet $w1 $l1 $vw $s $vdd]
    set i2 [current $kit $corner $temp nfet $w1 $l1 $vref $s $vdd]
    dict create s $s i1 $i1 i2 $i2 itail [expr {$i1 + $i2}]
}

# Currents into T: M10 sources, M8 sinks. P follows the M9 diode.
proc sizing::steering {kit corner temp sizes split t} {
    variable vref
    variable vdd
    set w9 [size_of $sizes m9 w]
    set l9 [size_of $sizes m9 l]
    set i2 [dict get $split i2]
    if {$i2 > 0} {
        set p [diode_voltage $kit $corner $temp pfet $w9 $l9 $i2]
        set i10 [expr {[size_of $sizes m10 units] * [current $kit $corner $temp pfet $w9 $l9 $p $vdd $t]}]
    } else {
        set p $vdd
        set i10 0.0
    }
    set i8 [expr {[size_of $sizes m8 units]
                  * [current $kit $corner $temp nfet [size_of $sizes m3 w] [size_of $sizes m3 l] $vref 0 $t]}]
    dict create p $p i10 $i10 i8 $i8
}

# Operating point with the tail node solved from its current balance
proc sizing::operating_point {kit corner temp sizes vw vin} {
    variable vref
    variable vdd
    set split [weight_pair $kit $corner $temp $sizes $vw]
    set function [list apply {{kit corner temp sizes split vin t} {
        set w4 [sizing::size_of $sizes m4 w]
        set l4 [sizing::size_of $sizes m4 l]
        set w13 [sizing::size_of $sizes m13 w]
        set l13 [sizing::size_of $sizes m13 l]
        set steer [sizing::steering $kit $corner $temp $sizes $split $t]
        set into [expr {[dict get $steer i10]
                        + [sizing::current $kit $corner $temp nfet $w4 $l4 $vin $t $sizing::vdd]
                        + [sizing::current $kit $corner $temp nfet $w4 $l4 $sizing::vref $t $sizing::vdd]}]
        set out [expr {[dict get $steer i8]
                       + [sizing::current $kit $corner $temp pfet $w13 $l13 $vin $t 0]
                       + [sizing::current $kit $corner $temp pfet $w13 $l13 $sizing::vref $t 0]}]
        expr {$out - $into}
    }} $kit $corner $temp $sizes $split $vin]
    set t [solve $function 0.0 $vdd]

    set result [dict merge $split [steering $kit $corner $temp $sizes $split $t]]
    set w4 [size_of $sizes m4 w]
    set l4 [size_of $sizes m4 l]
    set w13 [size_of $sizes m13 w]
    set l13 [size_of $sizes m13 l]
    dict set result t $t
    dict set result i4 [current $kit $corner $temp nfet $w4 $l4 $vin $t $vdd]
    dict set result i5 [current $kit $corner $temp nfet $w4 $l4 $vref $t $vdd]
    dict set result i13 [current $kit $corner $temp pfet $w13 $l13 $vin $t 0]
    dict set result i14 [current $kit $corner $temp pfet $w13 $l13 $vref $t 0]
    dict with result {
        dict set result iout [expr {$i4 + $i13 - $i5 - $i14}]
        dict set result idd [expr {$i1 + $i2 + $i10 + 2.0 * $i4}]
        dict set result tail [expr {$i4 + $i5 + $i13 + $i14}]
    }
    return $result
}

# Net current into T with T held at VREF, positive when the P pair is fed
proc sizing::net_tail {kit corner temp sizes vw} {
    variable vref
    set split [weight_pair $kit $corner $temp $sizes $vw]
    set steer [steering $kit $corner $temp $sizes $split $vref]
    expr {[dict get $steer i10] - [dict get $steer i8]}
}

proc sizing::zero_crossing {kit corner temp sizes} {
    solve [list apply {{kit corner temp sizes vw} {
        expr {-[sizing::net_tail $kit $corner $temp $sizes $vw]}
    }} $kit $corner $temp $sizes] 0.5 2.8 1e-5
}

# Figures at one corner
proc sizing::corner_temp {corner} {
    switch -glob -- $corner {
        tt {return 27}
        *_cold {return -40}
        *_hot {return 85}
        default {error "corner_temp: unknown corner '$corner'"}
    }
}

proc sizing::evaluate {kit corner sizes} {
    variable vref
    variable vdd
    set temp [corner_temp $corner]
    set figures [dict create corner $corner temp $temp]

    # full scale and supply at the four corners of the input square
    foreach vw {3.3 0} side {n p} {
        set magnitudes {}
        set supplies {}
        foreach vin {1.55 1.75} {
            set point [operating_point $kit $corner $temp $sizes $vw $vin]
            set sign [expr {($vw - $vref) * ($vin - $vref) > 0 ? 1 : -1}]
            lappend magnitudes [expr {$sign * [dict get $point iout]}]
            lappend supplies [dict get $point idd]
            dict set figures t_${side}_[string map {. p} $vin] [dict get $point t]
        }
        set centre [operating_point $kit $corner $temp $sizes $vw $vref]
        lappend supplies [dict get $centre idd]
        dict set figures fullscale_$side [tcl::mathfunc::min {*}$magnitudes]
        dict set figures fullscale_mean_$side [expr {([lindex $magnitudes 0] + [lindex $magnitudes 1]) / 2.0}]
        dict set figures idd_$side [tcl::mathfunc::max {*}$supplies]
        dict set figures tail_$side [dict get $centre tail]
        dict set figures itail_$side [dict get $centre itail]
        dict set figures centre_$side $centre

        # slope of Iout at Vin = Vref, for the offset of the input pair
        set up [operating_point $kit $corner $temp $sizes $vw [expr {$vref + 1e-3}]]
        set down [operating_point $kit $corner $temp $sizes $vw [expr {$vref - 1e-3}]]
        dict set figures slope_$side [expr {abs([dict get $up iout] - [dict get $down iout]) / 2e-3}]
    }

    dict set figures crossing [zero_crossing $kit $corner $temp $sizes]
    dict set figures edge_low [net_tail $kit $corner $temp $sizes 1.5]
    dict set figures edge_high [expr {-[net_tail $kit $corner $temp $sizes 1.8]}]

    headroom $kit $corner $temp $sizes figures
    offset_sigma $kit $corner $temp $sizes figures
    return $figures
}

# M10 on the P side with T at its highest, M8 on the N side with T at its lowest,
# and the neuron mirrors at five synapses of full-scale current
proc sizing::headroom {kit corner temp sizes figuresName} {
    upvar 1 $figuresName figures
    variable vdd
    variable vref
    set w9 [size_of $sizes m9 w]
    set l9 [size_of $sizes m9 l]
    set w3 [size_of $sizes m3 w]
    set l3 [size_of $sizes m3 l]

    set point [operating_point $kit $corner $temp $sizes 0 1.75]
    set unit [expr {[dict get $point i10] / [size_of $sizes m10 units]}]
    dict set figures m10_vsd [expr {$vdd - [dict get $point t]}]
    dict set figures m10_margin [expr {$vdd - [dict get $point t] - [saturation_voltage $kit $corner $temp pfet $w9 $l9 $unit]}]
    set vt9 [dict get [device_params $kit pfet $corner $l9] vt]
    dict set figures m10_overdrive [expr {$vdd - [dict get $point p] - $vt9}]

    set point [operating_point $kit $corner $temp $sizes 3.3 1.55]
    set unit [expr {[dict get $point i8] / [size_of $sizes m8 units]}]
    dict set figures m8_vds [dict get $point t]
    dict set figures m8_margin [expr {[dict get $point t] - [saturation_voltage $kit $corner $temp nfet $w3 $l3 $unit]}]
    dict set figures m8_overdrive [expr {$vref - [dict get [device_params $kit nfet $corner $l3] vt]}]

    set w6 [expr {[size_of $sizes neuron w] * [size_of $sizes neuron fingers]}]
    set l6 [size_of $sizes neuron l]
    set point [operating_point $kit $corner $temp $sizes 3.3 1.75]
    set current [expr {5.0 * [dict get $point i4]}]
    set a [expr {$vdd - [diode_voltage $kit $corner $temp pfet $w6 $l6 $current]}]
    dict set figures row_a $a
    dict set figures row_m4_margin [expr {$a - [dict get $point t] - [saturation_voltage $kit $corner $temp nfet [size_of $sizes m4 w] [size_of $sizes m4 l] [dict get $point i4]]}]
    dict set figures row_m6_overdrive [expr {$vdd - $a - [dict get [device_params $kit pfet $corner $l6] vt]}]

    set point [operating_point $kit $corner $temp $sizes 0 1.55]
    set current [expr {5.0 * [dict get $point i14]}]
    set b [diode_voltage $kit $corner $temp nfet $w6 $l6 $current]
    dict set figures row_b $b
    dict set figures row_m14_margin [expr {[dict get $point t] - $b - [saturation_voltage $kit $corner $temp pfet [size_of $sizes m13 w] [size_of $sizes m13 l] [dict get $point i14]]}]
    dict set figures row_m15_overdrive [expr {$b - [dict get [device_params $kit nfet $corner $l6] vt]}]
}

# Offset sigma in percent of full scale from the input pair and the neuron
# mirror of each side, with the Pelgrom coefficients of the pair difference
proc sizing::offset_sigma {kit corner temp sizes figuresName} {
    upvar 1 $figuresName figures
    set fingers [size_of $sizes neuron fingers]
    set w6 [size_of $sizes neuron w]
    set l6 [size_of $sizes neuron l]
    foreach side {n p} pair {m4 m13} type {nfet pfet} mirror {pfet nfet} current {i4 i14} {
        set area [expr {[size_of $sizes $pair w] * [size_of $sizes $pair l]}]
        set pair_mv [expr {[dict get $kit mismatch $type] / sqrt($area)}]
        set mirror_mv [expr {[dict get $kit mismatch $mirror] / sqrt($w6 * $l6 * $fingers)}]
        set centre [dict get $figures centre_$side]
        set id [dict get $centre $current]
        set gm_over_id [gm_over_id $kit $corner $temp $mirror [expr {$w6 * $fingers}] $l6 $id]
        set from_pair [expr {[dict get $figures slope_$side] * $pair_mv * 1e-3}]
        set from_mirror [expr {$id * $gm_over_id * $mirror_mv * 1e-3}]
        set fullscale [dict get $figures fullscale_mean_$side]
        dict set figures sigma_pair_mv_$side $pair_mv
        dict set figures sigma_$side [expr {100.0 * hypot($from_pair, $from_mirror) / $fullscale}]
    }
}

proc sizing::gm_over_id {kit corner temp type W L current} {
    variable vdd
    set vg [diode_voltage $kit $corner $temp $type $W $L $current]
    set step 1e-3
    if {$type eq "nfet"} {
        set high [current $kit $corner $temp nfet $W $L [expr {$vg + $step}] 0 $vdd]
        set low [current $kit $corner $temp nfet $W $L [expr {$vg - $step}] 0 $vdd]
    } else {
        set high [current $kit $corner $temp pfet $W $L [expr {$vg - $step}] $vdd 0]
        set low [current $kit $corner $temp pfet $W $L [expr {$vg + $step}] $vdd 0]
    }
    expr {log($high / $low) / (2.0 * $step)}
}

# Published steering

# Equations (1) and (2) in strong inversion, and the sink and source that the
# stacks feed into T when solved with the full device model
proc sizing::beta {kit corner type W L} {
    expr {[dict get [device_params $kit $type $corner $L] kp] * double($W) / $L}
}

proc sizing::series_beta {beta_top beta_diode n} {
    expr {1.0 / pow(1.0 / sqrt($beta_top) + $n / sqrt($beta_diode), 2)}
}

proc sizing::published_equations {kit corner sizes} {
    variable vdd
    variable vref
    foreach device {m1 m2 m3 m4 m8 m9 m10 m13} {
        set w($device) [size_of $sizes $device w]
        set l($device) [size_of $sizes $device l]
    }
    set pn [device_params $kit nfet $corner $l(m2)]
    set pp [device_params $kit pfet $corner $l(m9)]
    set n [dict get $pn n]
    set vt1 [dict get [device_params $kit nfet $corner $l(m1)] vt]
    set vt2 [dict get $pn vt]
    set vt8 [dict get [device_params $kit pfet $corner $l(m8)] vt]
    set vt9 [dict get $pp vt]
    set np [dict get $pp n]

    set beta_n [series_beta [beta $kit $corner nfet $w(m1) $l(m1)] [beta $kit $corner nfet $w(m2) $l(m2)] $n]
    set beta_p [series_beta [beta $kit $corner pfet $w(m8) $l(m8)] [beta $kit $corner pfet $w(m9) $l(m9)] $np]
    set on_n [expr {$vt1 + $n * $vt2}]
    set off_p [expr {$vdd - ($vt8 + $np * $vt9)}]

    # equation (1) at full weight, mirrored by M3, and (2) at zero weight, by M10
    set i1 [expr {$beta_n / (2.0 * $n) * pow(max(0.0, $vdd - $on_n), 2)}]
    set i2 [expr {$beta_p / (2.0 * $np) * pow(max(0.0, $off_p), 2)}]
    set sink [expr {$i1 * (double($w(m3)) / $l(m3)) / (double($w(m2)) / $l(m2))}]
    set source [expr {$i2 * (double($w(m10)) / $l(m10)) / (double($w(m9)) / $l(m9))}]

    # equations (3) to (5) on the N side at Vw = VDD and Vin = 1.75 V
    set beta_x [expr {$sink / pow($vdd - $vref, 2)}]
    set beta_y [expr {sqrt([beta $kit $corner nfet $w(m4) $l(m4)] / $n)}]
    set fullscale [expr {$beta_y * sqrt($beta_x) * ($vdd - $vref) * 0.1}]
    dict create on_n $on_n off_p $off_p i1 $i1 i2 $i2 sink $sink source $source \
        beta_n $beta_n beta_p $beta_p beta_x $beta_x beta_y $beta_y fullscale $fullscale
}

# Sink minus source into T at T = VREF, from the stacks with the full model
proc sizing::published_net {kit corner temp sizes vw} {
    variable vdd
    variable vref
    foreach device {m1 m2 m3 m8 m9 m10} {
        set w($device) [size_of $sizes $device w]
        set l($device) [size_of $sizes $device l]
    }
    set node_n [solve [list apply {{kit corner temp w1 l1 w2 l2 vw x} {
        expr {[sizing::current $kit $corner $temp nfet $w2 $l2 $x 0 $x]
              - [sizing::current $kit $corner $temp nfet $w1 $l1 $vw $x $sizing::vdd]}
    }} $kit $corner $temp $w(m1) $l(m1) $w(m2) $l(m2) $vw] 0.0 $vdd]
    set node_p [solve [list apply {{kit corner temp w8 l8 w9 l9 vw x} {
        expr {[sizing::current $kit $corner $temp pfet $w8 $l8 $vw $x 0]
              - [sizing::current $kit $corner $temp pfet $w9 $l9 $x $sizing::vdd $x]}
    }} $kit $corner $temp $w(m8) $l(m8) $w(m9) $l(m9) $vw] 0.0 $vdd]
    set sink [current $kit $corner $temp nfet $w(m3) $l(m3) $node_n 0 $vref]
    set source [current $kit $corner $temp pfet $w(m10) $l(m10) $node_p $vdd $vref]
    expr {$sink - $source}
}

proc sizing::published_crossing {kit corner sizes} {
    set temp [corner_temp $corner]
    solve [list apply {{kit corner temp sizes vw} {
        sizing::published_net $kit $corner $temp $sizes $vw
    }} $kit $corner $temp $sizes] 0.5 2.8 1e-5
}

# Sizes file for the netlists

proc sizing::write_sizes {path sizes generator} {
    set values [dict create]
    foreach device {m1 m3 m9 m4 m13} {
        dict set values w_$device [size_of $sizes $device w]
        dict set values l_$device [size_of $sizes $device l]
    }
    set series [size_of $sizes m3 series]
    dict set values l_m3u [expr {[size_of $sizes m3 l] / double($series)}]
    dict set values w_m8 [expr {[size_of $sizes m8 units] * [size_of $sizes m3 w]}]
    set names {}
    dict for {name value} $values {
        lappend names "$name=[format %g $value]"
    }
    set temporary $path.new
    set channel [open $temporary w]
    puts $channel "* Generated by $generator from the sizing model; do not edit by hand."
    puts $channel "* M3 is $series units of l_m3u in series, M8 a string like it at [size_of $sizes m8 units] times its width,"
    puts $channel "* and M10 is [size_of $sizes m10 units] units of M9, as drawn in the synapse netlist."
    puts $channel ".param [join $names { }]"
    close $channel
    file rename -force $temporary $path
}
