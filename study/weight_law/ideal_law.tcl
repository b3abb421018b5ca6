# Bilinear error of an ideal square-law difference of squares, with and without a triode clamp at T

source [file join [file dirname [file dirname [file dirname [file normalize [info script]]]]] checks bilinear.tcl]

# thresholds at tt, equal K for both strings, perfect input stage
set vdd 3.3
set vtn 0.77
set vtp 0.98
set vref 1.65

proc current {overdrive vds} {
    if {$overdrive <= 0} {
        return 0.0
    }
    if {$vds >= $overdrive} {
        return [expr {$overdrive * $overdrive}]
    }
    expr {2 * $overdrive * $vds - $vds * $vds}
}

# Net current out of T. The Vw-driven string on the active side sees V(T)
# across it, the replicas and the other string stay saturated.
proc law {vw clamp} {
    global vdd vtn vtp vref
    set offset [expr {[current [expr {$vref - $vtn}] 3] - [current [expr {$vdd - $vref - $vtp}] 3]}]
    set sink [expr {[current [expr {$vw - $vtn}] $clamp] - [current [expr {$vdd - $vw - $vtp}] 3] - $offset}]
    set source [expr {[current [expr {$vw - $vtn}] 3] - [current [expr {$vdd - $vw - $vtp}] $clamp] - $offset}]
    if {$sink > 0} {
        return $sink
    }
    if {$source < 0} {
        return $source
    }
    return 0.0
}

foreach {name clamp} {saturated 3 "clamped at 0.6 V" 0.6} {
    set points {}
    foreach input $bilinear::inputs {
        foreach weight [bilinear::weights] {
            lappend points $input $weight [expr {[law $weight $clamp] * ($input - $vref)}]
        }
    }
    puts [format "%-18s %.1f %%" $name [dict get [bilinear::fit $points] error_pct]]
}
