# Sizing of the OTANPS synapse: derive W/L, print the predictions, write netlist/otanps_sizes.spice
#
# tclsh sizing/size.tcl ?--kit FILE? ?--out FILE? ?--no-write? ?--synapse10?

set here [file dirname [file normalize [info script]]]
source [file join $here otanps.tcl]

# Budgets of the plan, each checked at its worst corner
set budgets {
    idd_ua             max 9     "supply current over the weight range at the worst corner"
    fullscale_ua       min 1.5   "full scale at the weakest corner"
    ratio              max 6     "worst supply over weakest full scale, each side"
    crossing_low_v     min 1.60  "zero crossing, lowest corner"
    crossing_high_v    max 1.70  "zero crossing, highest corner"
    edge_na            min 1     "tail current at Vw = 1.5 and 1.8 V"
    sigma_pct          max 2.5   "offset sigma in percent of full scale"
    m10_margin_v       min 0.1   "M10 source-drain voltage above saturation, P side"
    m10_overdrive_v    max 0.2   "M10 overdrive"
    replica_ratio      min 1.2   "I2/I3 at VREF of the ten-device stage (synapse10) only, 3.0 to 3.6 V"
    row_margin_v       min 0.1   "input pair drain above saturation at five synapses"
    bilinear_pct       max 10    "error against the best-fit bilinear product, stretch row"
}

# Targets and fixed choices of the sizing
set targets {
    sigma_pair_n_mv   1.35
    sigma_pair_p_mv   1.25
}

# The replica ratio is taken at these supplies
set supplies {3.0 3.3 3.6}

# Sizes of the shipped twelve-device stage
proc choose_sizes {kit targets} {
    # Choices taken from the schematic study, with their reasons in doc/sizing.rst
    set sizes {
        m1 {w 0.42 l 18 series 6}
        m8 {w 0.6 l 5 series 2}
        m9 {w 2 l 2 units 4}
        m11 {w 2 l 2 units 4}
        m4 {w 24 l 4} m5 {w 24 l 4}
        m13 {w 60 l 4} m14 {w 60 l 4}
        neuron {w 3 l 12 fingers 4}
    }

    # input pairs from the Pelgrom area for their share of the offset
    foreach pair {m4 m13} partner {m5 m14} type {nfet pfet} key {sigma_pair_n_mv sigma_pair_p_mv} {
        set length [dict get $sizes $pair l]
        set area [expr {pow([dict get $kit mismatch $type] / [dict get $targets $key], 2)}]
        set width [expr {2 * int(ceil($area / $length / 2.0))}]
        dict set sizes $pair w $width
        dict set sizes $partner w $width
    }

    return $sizes
}

# The ten-device tile (synapse10) keeps the strings it landed with and has no M11 or M12
proc synapse10_sizes {sizes} {
    dict remove [dict replace $sizes m1 {w 0.5 l 18 series 6} m8 {w 0.5 l 7.5 series 3}] m11
}

# Replica ratio at every corner and supply, keyed "CORNER VDD V"
proc replica_ratios {kit sizes supplies} {
    set ratios {}
    foreach corner [sizing::corners $kit] {
        foreach supply $supplies {
            lappend ratios "$corner $supply V" [sizing::replica_ratio $kit $corner $sizes $supply]
        }
    }
    return $ratios
}

# Worst corner of each budget from the figures of every corner, and the
# replica ratios of the ten-device stage
proc budget_figures {results ratios} {
    set supplies {}
    foreach {corner figures} $results {
        lappend supplies $corner [dict get $figures idd]
    }
    set worst [sizing::greatest $supplies]
    set ratio {}
    foreach side {n p} {
        set fullscale {}
        foreach {corner figures} $results {
            lappend fullscale $corner [dict get $figures fullscale_$side]
        }
        set weakest [sizing::least $fullscale]
        lappend ratio "[string toupper $side] [lindex $worst 0]/[lindex $weakest 0]" [expr {[lindex $worst 1] / [lindex $weakest 1]}]
    }

    if {[llength $ratios] == 0} {
        error "budget_figures: no replica ratios"
    }
    set lists [dict create ratio $ratio replica_ratio $ratios]
    foreach {corner figures} $results {
        dict with figures {
            dict lappend lists idd_ua $corner [expr {1e6 * $idd}]
            dict lappend lists fullscale_ua $corner [expr {1e6 * min($fullscale_n, $fullscale_p)}]
            dict lappend lists crossing_low_v $corner $crossing_low
            dict lappend lists crossing_high_v $corner $crossing_high
            dict lappend lists edge_na $corner [expr {1e9 * min($edge_low, $edge_high)}]
            dict lappend lists sigma_pct $corner [expr {max($sigma_n, $sigma_p)}]
            dict lappend lists m10_margin_v $corner $m10_margin
            dict lappend lists m10_overdrive_v $corner $m10_overdrive
            dict lappend lists row_margin_v $corner [expr {min($row_m4_margin, $row_m14_margin)}]
            dict lappend lists bilinear_pct $corner $bilinear
        }
    }
    return $lists
}

proc report_budgets {budgets lists} {
    set missed 0
    puts "\nBudgets at the worst corner"
    puts [format "  %-16s %-6s %8s %10s  %-22s %s" budget kind bound worst where result]
    foreach {name kind bound about} $budgets {
        set pairs [dict get $lists $name]
        if {$kind eq "max"} {
            lassign [sizing::greatest $pairs] where value
        } else {
            lassign [sizing::least $pairs] where value
        }
        set met [sizing::budget $value $kind $bound]
        if {!$met} {
            incr missed
        }
        puts [format "  %-16s %-6s %8.3g %10.4g  %-22s %s" $name $kind $bound $value $where [expr {$met ? "met" : "MISSED"}]]
    }
    return $missed
}

# Table 1 of the paper, at 0.35 um
set table1 {
    m1 1/1 m2 4/8 m3 1/8 m4 3/3 m5 3/3 m6 4/4 m7 4/4
    m8 1/1 m9 4/8 m10 4/8 m13 12/3 m14 12/3 m15 4/4 m16 4/4
}

proc print_sizes {sizes table1} {
    puts "Device sizes (W/L in um) against Table 1 of the paper (0.35 um)"
    puts [format "  %-7s %-5s %-22s %s" device type "ascot-tiles" "Table 1"]
    foreach device {m1 m2 m8 m3 m9 m10 m11 m12 m4 m5 m13 m14 m6 m7 m15 m16} {
        if {$device in {m11 m12} && ![dict exists $sizes m11]} {
            continue
        }
        set type [expr {$device in {m1 m2 m11 m12 m4 m5 m15 m16} ? "nfet" : "pfet"}]
        switch -- $device {
            m1 - m2 - m8 - m3 {
                set string [expr {$device in {m1 m2} ? "m1" : "m8"}]
                set series [dict get $sizes $string series]
                set text "$series x [dict get $sizes $string w]/[format %g [expr {[dict get $sizes $string l] / double($series)}]] in series"
            }
            m9 - m10 {set text "[dict get $sizes m9 units] x [dict get $sizes m9 w]/[dict get $sizes m9 l]"}
            m11 - m12 {set text "[dict get $sizes m11 units] x [dict get $sizes m11 w]/[dict get $sizes m11 l]"}
            m6 - m7 - m15 - m16 {set text "[dict get $sizes neuron fingers] x [dict get $sizes neuron w]/[dict get $sizes neuron l]"}
            default {set text "[dict get $sizes $device w]/[dict get $sizes $device l]"}
        }
        set published [expr {[dict exists $table1 $device] ? [dict get $table1 $device] : "none"}]
        puts [format "  %-7s %-5s %-22s %s" [string toupper $device] $type $text $published]
    }
}

proc print_corners {results} {
    puts "\nWeight stage, predicted at every corner"
    set columns {corner "Tail 0" "Tail 3.3" "IDD" "FS N" "FS P" "Vw0 low" "Vw0 high" "bilin" "edge" "sig N" "sig P" "M10 hr" "M12 hr"}
    set units {"" uA uA uA uA uA V V % nA % % V V}
    set layout "  %-8s %8s %8s %7s %7s %7s %8s %8s %7s %7s %7s %7s %7s %7s"
    puts [format $layout {*}$columns]
    puts [format $layout {*}$units]
    foreach {corner f} $results {
        dict with f {
            set m12 [expr {[dict exists $f m12_margin] ? [format %.3f [dict get $f m12_margin]] : "none"}]
            puts [format "  %-8s %8.3f %8.3f %7.3f %7.3f %7.3f %8.4f %8.4f %7.1f %7.0f %7.2f %7.2f %7.3f %7s" $corner \
                [expr {1e6 * $tail_p}] [expr {1e6 * $tail_n}] [expr {1e6 * $idd}] \
                [expr {1e6 * $fullscale_n}] [expr {1e6 * $fullscale_p}] $crossing_low $crossing_high \
                $bilinear [expr {1e9 * min($edge_low, $edge_high)}] $sigma_n $sigma_p $m10_margin $m12]
        }
    }
    puts "\nNeuron at five synapses of full-scale current"
    puts [format "  %-8s %7s %7s %9s %9s %9s %9s" corner "A" "B" "M6 ovd" "M15 ovd" "M4 hr" "M14 hr"]
    foreach {corner f} $results {
        puts [format "  %-8s %7.3f %7.3f %9.3f %9.3f %9.3f %9.3f" $corner [dict get $f row_a] [dict get $f row_b] \
            [dict get $f row_m6_overdrive] [dict get $f row_m15_overdrive] [dict get $f row_m4_margin] [dict get $f row_m14_margin]]
    }
}

proc print_replica {shipped synapse10 supplies} {
    puts "\nReplica ratio I2/I3 at VREF with both drains at VREF"
    set header [format "  %-8s" corner]
    foreach stage {shipped synapse10} {
        foreach supply $supplies {
            append header [format " %13s" "$stage [format %.1f $supply]"]
        }
    }
    puts $header
    set corners {}
    foreach {key ratio} $shipped {
        set corner [lindex $key 0]
        if {$corner ni $corners} {
            lappend corners $corner
        }
    }
    foreach corner $corners {
        set line [format "  %-8s" $corner]
        foreach ratios [list $shipped $synapse10] {
            foreach supply $supplies {
                append line [format " %13.3f" [dict get $ratios "$corner $supply V"]]
            }
        }
        puts $line
    }
}

proc print_published {kit table1} {
    set sizes {}
    dict for {device text} $table1 {
        lassign [split $text /] w l
        dict set sizes $device [dict create w $w l $l]
    }
    puts "\nPublished steering at the sizes of Table 1, equations (1) to (5)"
    puts [format "  %-8s %8s %8s %8s %8s %9s %8s" corner "on N" "off P" "I1 sink" "I2 src" "FS eq 5" "Vw0"]
    puts [format "  %-8s %8s %8s %8s %8s %9s %8s" "" V V uA uA uA V]
    foreach corner [sizing::corners $kit] {
        set eq [sizing::published_equations $kit $corner $sizes]
        puts [format "  %-8s %8.3f %8.3f %8.3f %8.3f %9.3f %8.4f" $corner [dict get $eq on_n] [dict get $eq off_p] \
            [expr {1e6 * [dict get $eq sink]}] [expr {1e6 * [dict get $eq source]}] [expr {1e6 * [dict get $eq fullscale]}] \
            [sizing::published_crossing $kit $corner $sizes]]
    }
}

# Main, skipped when a test sources this file
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set kit_path [file join $here kit_params.tcl]
    set out_path [file join [file dirname $here] netlist otanps_sizes.spice]
    set write 1
    set stage shipped
    set arguments $argv
    while {[llength $arguments] > 0} {
        set arguments [lassign $arguments option]
        switch -- $option {
            --kit {set arguments [lassign $arguments kit_path]}
            --out {set arguments [lassign $arguments out_path]}
            --no-write {set write 0}
            --synapse10 {set stage synapse10}
            default {puts stderr "size: unknown option $option"; exit 2}
        }
    }
    if {[catch {sizing::read_kit $kit_path} kit]} {
        puts stderr "size: $kit"
        exit 1
    }

    set shipped [choose_sizes $kit $targets]
    set ten [synapse10_sizes $shipped]
    set sizes [dict get [dict create shipped $shipped synapse10 $ten] $stage]
    puts [dict get {shipped "Shipped twelve-device stage" synapse10 "Ten-device stage (synapse10)"} $stage]
    print_sizes $sizes $table1
    set results {}
    foreach corner [sizing::corners $kit] {
        lappend results $corner [sizing::evaluate $kit $corner $sizes]
    }
    print_corners $results
    set ratios [replica_ratios $kit $ten $supplies]
    print_replica [replica_ratios $kit $shipped $supplies] $ratios $supplies
    set missed [report_budgets $budgets [budget_figures $results $ratios]]
    print_published $kit $table1
    puts "\n$missed budgets missed"

    # The sizes file feeds the twelve-device netlist, so the ten-device figures never write it.
    if {$write && $stage eq "synapse10"} {
        puts "size: the sizes file is written for the shipped stage only, so $out_path is left alone"
    } elseif {$write} {
        sizing::write_sizes $out_path $sizes sizing/size.tcl
        puts "size: wrote $out_path"
    }
}
