# OTANPS sizing model: kit parameters, EKV device currents, the weight stage and the published steering
#
# Device currents use the EKV interpolation, whose strong-inversion limit is
# the paper's I = beta/(2n) (VG - VT - n VS)^2 (equations 1 and 2), so one
# model covers the weak-inversion input pairs and the triode tail devices.
# Above the overdrive up to which kp was fitted (the kit's onset, 0.8 V), the
# current is divided by 1 + theta (VGS - VT - onset) for mobility degradation.
# In deep triode the model still reads 1.5 to 1.8 times ngspice's current,
# because n is the weak-inversion slope factor. Channel-length modulation is
# left out, so systematic offsets from unequal drain voltages are not
# predicted here and come from the benches.

namespace eval sizing {
    variable boltzmann_over_q 8.617333e-5
    variable lengths {0.5 1 2 4 8 16}
    variable vdd 3.3
    variable vref 1.65
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join [file dirname [file dirname [file normalize [info script]]]] checks bilinear.tcl]

# Kit parameter file

# Every line is "param TYPE CORNER {w W l L} {vt V n N kp KP theta THETA}",
# "mismatch TYPE {avt_mv_um A ...}" or "degradation {onset V}". Anything else
# is an error, never skipped.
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
        if {[catch {llength $line} size] || $size < 2} {
            error "read_kit: $path:$count is garbled: $line"
        }
        switch -- [lindex $line 0] {
            param {
                if {$size != 5} {
                    error "read_kit: $path:$count needs type, corner, geometry and values"
                }
                lassign $line - type corner geometry values
                check_type $type
                if {[catch {dict size $geometry}]} {
                    error "read_kit: $path:$count has a garbled geometry '$geometry'"
                }
                foreach key {w l} name {width length} {
                    if {![dict exists $geometry $key]} {
                        error "read_kit: $path:$count has no $name"
                    }
                    set $name [dict get $geometry $key]
                    if {![regexp $number [set $name]] || [set $name] <= 0} {
                        error "read_kit: $path:$count has a bad $name '[set $name]'"
                    }
                }
                foreach key {vt n kp theta} {
                    if {[catch {dict get $values $key} value] || ![regexp $number $value]} {
                        error "read_kit: $path:$count has no number for $key"
                    }
                    if {$key in {n kp} && $value <= 0} {
                        error "read_kit: $path:$count has $key = $value, which must be positive"
                    }
                    if {$key eq "theta" && $value < 0} {
                        error "read_kit: $path:$count has theta = $value, which must not be negative"
                    }
                }
                dict set kit params $type $corner [expr {double($width)}] [expr {double($length)}] $values
            }
            mismatch {
                lassign $line - type values
                check_type $type
                if {[catch {dict get $values avt_mv_um} value] || ![regexp $number $value] || $value <= 0} {
                    error "read_kit: $path:$count has no positive avt_mv_um"
                }
                dict set kit mismatch $type $value
            }
            degradation {
                if {$size != 2} {
                    error "read_kit: $path:$count needs one set of values on a degradation line"
                }
                if {[catch {dict get [lindex $line 1] onset} onset] || ![regexp $number $onset] || $onset < 0} {
                    error "read_kit: $path:$count has no onset of zero or more"
                }
                dict set kit onset [expr {double($onset)}]
            }
            default {
                error "read_kit: $path:$count is neither param, mismatch nor degradation: $line"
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
    if {![dict exists $kit onset]} {
        error "read_kit: $path has no degradation onset"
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

# Parameters at any width and length. At each characterised width they are
# linear in 1/L between the characterised lengths, and across widths linear
# in 1/W, each held at the end values outside the table.
proc sizing::device_params {kit type corner width length} {
    variable cached_kit
    variable cache

    # The results are kept for the last kit seen, because the solvers ask for
    # the same few devices many thousand times. Any other kit clears them.
    if {![info exists cached_kit] || $cached_kit ne $kit} {
        array unset cache
        set cached_kit $kit
    }
    set key [list $type $corner $width $length]
    if {[info exists cache($key)]} {
        return $cache($key)
    }

    check_type $type
    if {![dict exists $kit params $type $corner]} {
        error "device_params: no $type parameters at corner $corner"
    }
    if {!([string is double -strict $width] && $width > 0 && [string is double -strict $length] && $length > 0)} {
        error "device_params: W = '$width' and L = '$length' must be positive numbers"
    }
    set table [dict get $kit params $type $corner]
    lassign [bracket [dict keys $table] $width] narrow wide across
    set ends {}
    foreach known [list $narrow $wide] {
        set row [dict get $table $known]
        lassign [bracket [dict keys $row] $length] short long along
        lappend ends [blend [dict get $row $short] [dict get $row $long] $along]
    }
    set cache($key) [blend {*}$ends $across]
}

# Neighbours of a value among the known ones, and the weight of the upper
# one, linear in the reciprocal
proc sizing::bracket {known value} {
    set known [lsort -real $known]
    if {$value <= [lindex $known 0]} {
        return [list [lindex $known 0] [lindex $known 0] 0.0]
    }
    if {$value >= [lindex $known end]} {
        return [list [lindex $known end] [lindex $known end] 0.0]
    }
    foreach low [lrange $known 0 end-1] high [lrange $known 1 end] {
        if {$value <= $high} {
            return [list $low $high [expr {(1.0/$low - 1.0/$value) / (1.0/$low - 1.0/$high)}]]
        }
    }
}

proc sizing::blend {low high weight} {
    set result {}
    foreach key {vt n kp theta} {
        set a [dict get $low $key]
        dict set result $key [expr {$a + $weight * ([dict get $high $key] - $a)}]
    }
    return $result
}

# Device shapes
# A shape is {W L} for one device, or {W L unit_W unit_L} for units in
# parallel or in series. The current uses the whole W and L, while the
# parameters are looked up at the unit's width and length, because a string
# of short units does not behave like one long device.
proc sizing::unit_shape {shape} {
    switch -- [llength $shape] {
        2 {return [list {*}$shape {*}$shape]}
        4 {return $shape}
        default {error "shape: expected {W L} or {W L unit_W unit_L}, not '$shape'"}
    }
}

proc sizing::shape_params {kit type corner shape} {
    lassign [unit_shape $shape] - - width length
    device_params $kit $type $corner $width $length
}

proc sizing::specific_current {kit corner temp type shape} {
    lassign [unit_shape $shape] W L
    set params [shape_params $kit $type $corner $shape]
    set ut [thermal_voltage $temp]
    expr {2.0 * [dict get $params n] * [dict get $params kp] * double($W) / $L * $ut * $ut}
}

# Supply
# The model reads the supply from sizing::vdd. This runs a script at another
# supply and restores the old one afterwards, also after an error.
proc sizing::with_supply {supply script} {
    variable vdd
    if {!([string is double -strict $supply] && $supply > 0)} {
        error "with_supply: the supply must be a positive number, not '$supply'"
    }
    set saved $vdd
    set vdd $supply
    try {
        uplevel 1 $script
    } finally {
        set vdd $saved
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
proc sizing::current {kit corner temp type shape vg vs vd {vb ""}} {
    variable vdd
    set params [shape_params $kit $type $corner $shape]
    set vt [dict get $params vt]
    set n [dict get $params n]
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
    set ispec [specific_current $kit $corner $temp $type $shape]
    set forward [expr {($pinch - $vs) / $ut}]
    set reverse [expr {($pinch - $vd) / $ut}]

    # The overdrive is taken at the source, as 2 n UT sqrt(F) of the larger
    # of the two normalised voltages, which is VG - VT - n VS in strong
    # inversion and falls to zero in weak inversion.
    set overdrive [expr {2.0 * $n * $ut * sqrt([ekv_f [expr {max($forward, $reverse)}]])}]
    set degradation [expr {1.0 + [dict get $params theta] * max(0.0, $overdrive - [dict get $kit onset])}]
    expr {$ispec * ([ekv_f $forward] - [ekv_f $reverse]) / $degradation}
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
proc sizing::inversion {kit corner temp type shape current} {
    expr {abs($current) / [specific_current $kit $corner $temp $type $shape]}
}

proc sizing::saturation_voltage {kit corner temp type shape current} {
    set ic [inversion $kit $corner $temp $type $shape $current]
    expr {[thermal_voltage $temp] * (2.0 * sqrt($ic + 0.25) + 3.0)}
}

# Gate voltage of a diode-connected device (source at its rail) carrying a current
proc sizing::diode_voltage {kit corner temp type shape current} {
    variable vdd
    if {$type eq "nfet"} {
        return [solve [list apply {{kit corner temp shape current v} {
            expr {[sizing::current $kit $corner $temp nfet $shape $v 0 $v] - $current}
        }} $kit $corner $temp $shape $current] 0.0 $vdd]
    }
    solve [list apply {{kit corner temp shape current v} {
        expr {$current - [sizing::current $kit $corner $temp pfet $shape $v $sizing::vdd $v]}
    }} $kit $corner $temp $shape $current] 0.0 $vdd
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

# Weight stage

# Sizes are a dict of devices, each with w and l in um. A string of units in
# series is one device of the whole length l, with its unit count as series,
# and a device of units in parallel has w per unit and the count as units.
# M2 and M3 are replicas of M1 and M8, M10 a copy of M9 and M12 of M11, and
# the neuron mirrors are given as fingers. Sizes with m11 describe the
# twelve-device stage, and sizes without it the ten-device one (synapse10).
proc sizing::size_of {sizes device key} {
    if {![dict exists $sizes $device $key]} {
        error "sizes: $device has no $key"
    }
    dict get $sizes $device $key
}

proc sizing::geometry {sizes device} {
    switch -- $device {
        m2 {set device m1}
        m3 {set device m8}
        m10 {set device m9}
        m12 {set device m11}
    }
    set w [size_of $sizes $device w]
    set l [size_of $sizes $device l]
    set whole_w $w
    set unit_l $l
    if {[dict exists $sizes $device units]} {
        set whole_w [expr {$w * [size_of $sizes $device units]}]
    }
    if {[dict exists $sizes $device series]} {
        set unit_l [expr {double($l) / [size_of $sizes $device series]}]
    }
    list $whole_w $l $w $unit_l
}

proc sizing::twelve_device {sizes} {
    dict exists $sizes m11
}

# Replica branch at VREF
# In the twelve-device stage M2 feeds the M9 diode at D and M3 feeds the M11
# diode at E, so each replica is returned by a mirror of its own type. In the
# ten-device stage M2 sinks from D, M3 sources into it, and the M9 diode
# takes the difference. There, when M3 outweighs M2, D rises to VDD and M9
# carries nothing.
proc sizing::replica {kit corner temp sizes} {
    variable vref
    variable vdd
    set s2 [geometry $sizes m2]
    set s3 [geometry $sizes m3]
    set s9 [geometry $sizes m9]

    if {[twelve_device $sizes]} {
        set s11 [geometry $sizes m11]
        set d [solve [list apply {{kit corner temp s2 s9 d} {
            expr {[sizing::current $kit $corner $temp nfet $s2 $sizing::vref 0 $d]
                  - [sizing::current $kit $corner $temp pfet $s9 $d $sizing::vdd $d]}
        }} $kit $corner $temp $s2 $s9] 0.0 $vdd]
        set e [solve [list apply {{kit corner temp s3 s11 e} {
            expr {[sizing::current $kit $corner $temp nfet $s11 $e 0 $e]
                  - [sizing::current $kit $corner $temp pfet $s3 $sizing::vref $sizing::vdd $e]}
        }} $kit $corner $temp $s3 $s11] 0.0 $vdd]
        return [dict create d $d e $e \
            i2 [current $kit $corner $temp nfet $s2 $vref 0 $d] \
            i3 [current $kit $corner $temp pfet $s3 $vref $vdd $e] \
            i9 [current $kit $corner $temp pfet $s9 $d $vdd $d] \
            i11 [current $kit $corner $temp nfet $s11 $e 0 $e]]
    }

    set d [solve [list apply {{kit corner temp s2 s3 s9 d} {
        expr {[sizing::current $kit $corner $temp nfet $s2 $sizing::vref 0 $d]
              - [sizing::current $kit $corner $temp pfet $s3 $sizing::vref $sizing::vdd $d]
              - [sizing::current $kit $corner $temp pfet $s9 $d $sizing::vdd $d]}
    }} $kit $corner $temp $s2 $s3 $s9] 0.0 $vdd]
    dict create d $d \
        i2 [current $kit $corner $temp nfet $s2 $vref 0 $d] \
        i3 [current $kit $corner $temp pfet $s3 $vref $vdd $d] \
        i9 [current $kit $corner $temp pfet $s9 $d $vdd $d]
}

# Replica ratio as the architecture's budget defines it: I2(VREF)/I3(VREF)
# of the two replica strings, each with its drain held at VREF
proc sizing::replica_ratio {kit corner sizes supply} {
    variable vref
    set temp [corner_temp $corner]
    with_supply $supply {
        set i2 [current $kit $corner $temp nfet [geometry $sizes m2] $vref 0 $vref]
        set i3 [current $kit $corner $temp pfet [geometry $sizes m3] $vref $supply $vref]
    }
    expr {$i2 / $i3}
}

# Net current into T: M8 and M10 source, M1 and, in the twelve-device stage,
# M12 sink. Positive feeds the P pair.
proc sizing::stage_tail {kit corner temp sizes replica vw t} {
    variable vdd
    set i1 [current $kit $corner $temp nfet [geometry $sizes m1] $vw 0 $t]
    set i8 [current $kit $corner $temp pfet [geometry $sizes m8] $vw $vdd $t]
    set i10 [current $kit $corner $temp pfet [geometry $sizes m10] [dict get $replica d] $vdd $t]
    set stage [dict create i1 $i1 i8 $i8 i10 $i10]
    if {[twelve_device $sizes]} {
        set i12 [current $kit $corner $temp nfet [geometry $sizes m12] [dict get $replica e] 0 $t]
        dict set stage i12 $i12
        dict set stage net [expr {$i8 + $i10 - $i1 - $i12}]
    } else {
        dict set stage net [expr {$i8 + $i10 - $i1}]
    }
    return $stage
}

proc sizing::net_tail {kit corner temp sizes vw t} {
    dict get [stage_tail $kit $corner $temp $sizes [replica $kit $corner $temp $sizes] $vw $t] net
}

# Input pairs at T, the N pair sinking from T and the P pair sourcing into it
proc sizing::pairs {kit corner temp sizes vin t} {
    variable vref
    variable vdd
    set s4 [geometry $sizes m4]
    set s13 [geometry $sizes m13]
    dict create \
        i4 [current $kit $corner $temp nfet $s4 $vin $t $vdd] \
        i5 [current $kit $corner $temp nfet $s4 $vref $t $vdd] \
        i13 [current $kit $corner $temp pfet $s13 $vin $t 0] \
        i14 [current $kit $corner $temp pfet $s13 $vref $t 0]
}

# Operating point with T solved from its current balance
proc sizing::operating_point {kit corner temp sizes vw vin} {
    variable vdd
    set replica [replica $kit $corner $temp $sizes]
    set function [list apply {{kit corner temp sizes replica vw vin t} {
        set stage [sizing::stage_tail $kit $corner $temp $sizes $replica $vw $t]
        set pairs [sizing::pairs $kit $corner $temp $sizes $vin $t]
        dict with pairs {
            expr {$i13 + $i14 - $i4 - $i5 - [dict get $stage net]}
        }
    }} $kit $corner $temp $sizes $replica $vw $vin]
    set t [solve $function 0.0 $vdd]

    set result [dict merge $replica \
        [stage_tail $kit $corner $temp $sizes $replica $vw $t] \
        [pairs $kit $corner $temp $sizes $vin $t]]
    dict set result t $t
    dict with result {
        dict set result iout [expr {$i4 + $i13 - $i5 - $i14}]
        dict set result idd [expr {$i8 + $i10 + $i3 + $i9 + 2.0 * $i4}]
        dict set result tail [expr {$i4 + $i5 + $i13 + $i14}]
    }
    return $result
}

# Weight at which Iout changes sign, at one input
proc sizing::zero_crossing {kit corner temp sizes vin} {
    variable vref
    set sign [expr {$vin > $vref ? 1 : -1}]
    solve [list apply {{kit corner temp sizes vin sign vw} {
        expr {$sign * [dict get [sizing::operating_point $kit $corner $temp $sizes $vw $vin] iout]}
    }} $kit $corner $temp $sizes $vin $sign] 1.45 1.85 1e-5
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

proc sizing::grid_key {vw vin} {
    format %.3f/%.3f $vw $vin
}

proc sizing::evaluate {kit corner sizes} {
    variable vref
    set temp [corner_temp $corner]
    set figures [dict create corner $corner temp $temp]

    # weight law on the grid of the bilinear bench
    set grid [dict create]
    set points {}
    set supply 0.0
    foreach vin $bilinear::inputs {
        foreach vw [bilinear::weights] {
            set point [operating_point $kit $corner $temp $sizes $vw $vin]
            dict set grid [grid_key $vw $vin] $point
            lappend points $vin $vw [dict get $point iout]
            set supply [expr {max($supply, [dict get $point idd])}]
        }
    }
    set fit [bilinear::fit $points]
    dict set figures bilinear [dict get $fit error_pct]
    dict set figures idd $supply

    # full scale at the corners of the input square, and the centre of each side
    foreach vw {3.3 0} side {n p} {
        set magnitudes {}
        foreach vin {1.55 1.75} {
            set point [dict get $grid [grid_key $vw $vin]]
            set sign [expr {($vw - $vref) * ($vin - $vref) > 0 ? 1 : -1}]
            lappend magnitudes [expr {$sign * [dict get $point iout]}]
            dict set figures t_${side}_[string map {. p} $vin] [dict get $point t]
        }
        set centre [dict get $grid [grid_key $vw $vref]]
        dict set figures fullscale_$side [tcl::mathfunc::min {*}$magnitudes]
        dict set figures fullscale_mean_$side [expr {([lindex $magnitudes 0] + [lindex $magnitudes 1]) / 2.0}]
        dict set figures tail_$side [dict get $centre tail]
        dict set figures centre_$side $centre

        # slope of Iout at Vin = Vref, for the offset of the input pair
        set up [operating_point $kit $corner $temp $sizes $vw [expr {$vref + 1e-3}]]
        set down [operating_point $kit $corner $temp $sizes $vw [expr {$vref - 1e-3}]]
        dict set figures slope_$side [expr {abs([dict get $up iout] - [dict get $down iout]) / 2e-3}]
    }

    set crossings {}
    foreach vin {1.55 1.75} {
        lappend crossings [zero_crossing $kit $corner $temp $sizes $vin]
    }
    dict set figures crossing_low [tcl::mathfunc::min {*}$crossings]
    dict set figures crossing_high [tcl::mathfunc::max {*}$crossings]
    dict set figures edge_low [net_tail $kit $corner $temp $sizes 1.5 $vref]
    dict set figures edge_high [expr {-[net_tail $kit $corner $temp $sizes 1.8 $vref]}]

    headroom $kit $corner $temp $sizes figures
    offset_sigma $kit $corner $temp $sizes figures
    return $figures
}

# M10 on the P side with T at its highest, M12 on the N side with T at its
# lowest, and the neuron mirrors at five synapses of full-scale current
proc sizing::headroom {kit corner temp sizes figuresName} {
    upvar 1 $figuresName figures
    variable vdd
    set s10 [geometry $sizes m10]

    set point [operating_point $kit $corner $temp $sizes 0 1.75]
    dict set figures m10_vsd [expr {$vdd - [dict get $point t]}]
    dict set figures m10_margin [expr {$vdd - [dict get $point t] - [saturation_voltage $kit $corner $temp pfet $s10 [dict get $point i10]]}]
    set vt10 [dict get [shape_params $kit pfet $corner $s10] vt]
    dict set figures m10_overdrive [expr {$vdd - [dict get $point d] - $vt10}]

    if {[twelve_device $sizes]} {
        set point [operating_point $kit $corner $temp $sizes 3.3 1.55]
        set s12 [geometry $sizes m12]
        dict set figures m12_margin [expr {[dict get $point t] - [saturation_voltage $kit $corner $temp nfet $s12 [dict get $point i12]]}]
    }

    set w6 [size_of $sizes neuron w]
    set l6 [size_of $sizes neuron l]
    set s6 [list [expr {$w6 * [size_of $sizes neuron fingers]}] $l6 $w6 $l6]
    set point [operating_point $kit $corner $temp $sizes 3.3 1.75]
    set current [expr {5.0 * [dict get $point i4]}]
    set a [expr {$vdd - [diode_voltage $kit $corner $temp pfet $s6 $current]}]
    dict set figures row_a $a
    dict set figures row_m4_margin [expr {$a - [dict get $point t] - [saturation_voltage $kit $corner $temp nfet [geometry $sizes m4] [dict get $point i4]]}]
    dict set figures row_m6_overdrive [expr {$vdd - $a - [dict get [shape_params $kit pfet $corner $s6] vt]}]

    set point [operating_point $kit $corner $temp $sizes 0 1.55]
    set current [expr {5.0 * [dict get $point i14]}]
    set b [diode_voltage $kit $corner $temp nfet $s6 $current]
    dict set figures row_b $b
    dict set figures row_m14_margin [expr {[dict get $point t] - $b - [saturation_voltage $kit $corner $temp pfet [geometry $sizes m13] [dict get $point i14]]}]
    dict set figures row_m15_overdrive [expr {$b - [dict get [shape_params $kit nfet $corner $s6] vt]}]
}

# Offset sigma in percent of full scale from the input pair and the neuron
# mirror of each side, with the Pelgrom coefficients of the pair difference
proc sizing::offset_sigma {kit corner temp sizes figuresName} {
    upvar 1 $figuresName figures
    set fingers [size_of $sizes neuron fingers]
    set w6 [size_of $sizes neuron w]
    set l6 [size_of $sizes neuron l]
    set s6 [list [expr {$w6 * $fingers}] $l6 $w6 $l6]
    foreach side {n p} pair {m4 m13} type {nfet pfet} mirror {pfet nfet} current {i4 i14} {
        set area [expr {[size_of $sizes $pair w] * [size_of $sizes $pair l]}]
        set pair_mv [expr {[dict get $kit mismatch $type] / sqrt($area)}]
        set mirror_mv [expr {[dict get $kit mismatch $mirror] / sqrt($w6 * $l6 * $fingers)}]
        set centre [dict get $figures centre_$side]
        set id [dict get $centre $current]
        set gm_over_id [gm_over_id $kit $corner $temp $mirror $s6 $id]
        set from_pair [expr {[dict get $figures slope_$side] * $pair_mv * 1e-3}]
        set from_mirror [expr {$id * $gm_over_id * $mirror_mv * 1e-3}]
        set fullscale [dict get $figures fullscale_mean_$side]
        dict set figures sigma_pair_mv_$side $pair_mv
        dict set figures sigma_$side [expr {100.0 * hypot($from_pair, $from_mirror) / $fullscale}]
    }
}

proc sizing::gm_over_id {kit corner temp type shape current} {
    variable vdd
    set vg [diode_voltage $kit $corner $temp $type $shape $current]
    set step 1e-3
    if {$type eq "nfet"} {
        set high [current $kit $corner $temp nfet $shape [expr {$vg + $step}] 0 $vdd]
        set low [current $kit $corner $temp nfet $shape [expr {$vg - $step}] 0 $vdd]
    } else {
        set high [current $kit $corner $temp pfet $shape [expr {$vg - $step}] $vdd 0]
        set low [current $kit $corner $temp pfet $shape [expr {$vg + $step}] $vdd 0]
    }
    expr {log($high / $low) / (2.0 * $step)}
}

# Published steering

# Equations (1) and (2) in strong inversion, and the sink and source that the
# stacks feed into T when solved with the full device model
proc sizing::beta {kit corner type shape} {
    lassign [unit_shape $shape] W L
    expr {[dict get [shape_params $kit $type $corner $shape] kp] * double($W) / $L}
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
        set s($device) [list $w($device) $l($device)]
    }
    set pn [shape_params $kit nfet $corner $s(m2)]
    set pp [shape_params $kit pfet $corner $s(m9)]
    set n [dict get $pn n]
    set vt1 [dict get [shape_params $kit nfet $corner $s(m1)] vt]
    set vt2 [dict get $pn vt]
    set vt8 [dict get [shape_params $kit pfet $corner $s(m8)] vt]
    set vt9 [dict get $pp vt]
    set np [dict get $pp n]

    set beta_n [series_beta [beta $kit $corner nfet $s(m1)] [beta $kit $corner nfet $s(m2)] $n]
    set beta_p [series_beta [beta $kit $corner pfet $s(m8)] [beta $kit $corner pfet $s(m9)] $np]
    set on_n [expr {$vt1 + $n * $vt2}]
    set off_p [expr {$vdd - ($vt8 + $np * $vt9)}]

    # equation (1) at full weight, mirrored by M3, and (2) at zero weight, by M10
    set i1 [expr {$beta_n / (2.0 * $n) * pow(max(0.0, $vdd - $on_n), 2)}]
    set i2 [expr {$beta_p / (2.0 * $np) * pow(max(0.0, $off_p), 2)}]
    set sink [expr {$i1 * (double($w(m3)) / $l(m3)) / (double($w(m2)) / $l(m2))}]
    set source [expr {$i2 * (double($w(m10)) / $l(m10)) / (double($w(m9)) / $l(m9))}]

    # equations (3) to (5) on the N side at Vw = VDD and Vin = 1.75 V
    set beta_x [expr {$sink / pow($vdd - $vref, 2)}]
    set beta_y [expr {sqrt([beta $kit $corner nfet $s(m4)] / $n)}]
    set fullscale [expr {$beta_y * sqrt($beta_x) * ($vdd - $vref) * 0.1}]
    dict create on_n $on_n off_p $off_p i1 $i1 i2 $i2 sink $sink source $source \
        beta_n $beta_n beta_p $beta_p beta_x $beta_x beta_y $beta_y fullscale $fullscale
}

# Sink minus source into T at T = VREF, from the stacks with the full model
proc sizing::published_net {kit corner temp sizes vw} {
    variable vdd
    variable vref
    foreach device {m1 m2 m3 m8 m9 m10} {
        set s($device) [list [size_of $sizes $device w] [size_of $sizes $device l]]
    }
    set node_n [solve [list apply {{kit corner temp s1 s2 vw x} {
        expr {[sizing::current $kit $corner $temp nfet $s2 $x 0 $x]
              - [sizing::current $kit $corner $temp nfet $s1 $vw $x $sizing::vdd]}
    }} $kit $corner $temp $s(m1) $s(m2) $vw] 0.0 $vdd]
    set node_p [solve [list apply {{kit corner temp s8 s9 vw x} {
        expr {[sizing::current $kit $corner $temp pfet $s8 $vw $x 0]
              - [sizing::current $kit $corner $temp pfet $s9 $x $sizing::vdd $x]}
    }} $kit $corner $temp $s(m8) $s(m9) $vw] 0.0 $vdd]
    set sink [current $kit $corner $temp nfet $s(m3) $node_n 0 $vref]
    set source [current $kit $corner $temp pfet $s(m10) $node_p $vdd $vref]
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
    foreach device {m1 m8} {
        set series [size_of $sizes $device series]
        dict set values w_$device [size_of $sizes $device w]
        dict set values l_${device}u [expr {[size_of $sizes $device l] / double($series)}]
    }
    foreach device {m9 m11 m4 m13} {
        dict set values w_$device [size_of $sizes $device w]
        dict set values l_$device [size_of $sizes $device l]
    }
    set names {}
    dict for {name value} $values {
        lappend names "$name=[format %g $value]"
    }
    set temporary $path.new
    set channel [open $temporary w]
    puts $channel "* Generated by $generator from the sizing model; do not edit by hand."
    puts $channel "* M1 and M2 are strings of [size_of $sizes m1 series] units of l_m1u, and M8 and M3 strings of [size_of $sizes m8 series] units of l_m8u."
    puts $channel "* M9 and M10 have [size_of $sizes m9 units] units each, and M11 and M12 [size_of $sizes m11 units] units each, as drawn in the synapse netlist."
    puts $channel ".param [join $names { }]"
    close $channel
    file rename -force $temporary $path
}
