# Replica ratio of the weight stage's strings from ngspice, beside the sizing model's
#
# tclsh checks/replica.tcl

set checks [file dirname [file normalize [info script]]]
source [file join [file dirname $checks] sizing size.tcl]
source [file join [file dirname $checks] sizing characterise.tcl]

namespace eval replica {}

# Each string is drawn unit by unit, with its gate and its drain at VREF.
proc replica::deck {corner supply sizes} {
    lassign [dict get $characterise::corners $corner] process temperature
    set lines [list "replica strings at $corner and VDD = $supply V, gates and drains at VREF" \
        [characterise::model_header $process $temperature 0 1]]
    foreach device {m1 m8} type {nfet pfet} rail {0 vdd} drain {d2 d3} {
        set model [dict get $characterise::devices $type]
        set series [sizing::size_of $sizes $device series]
        set unit [expr {[sizing::size_of $sizes $device l] / double($series)}]
        set source $rail
        for {set index 1} {$index <= $series} {incr index} {
            set node [expr {$index == $series ? $drain : "${drain}_$index"}]
            lappend lines "X${drain}_$index $node vref $source $rail $model w=[sizing::size_of $sizes $device w] l=$unit"
            set source $node
        }
    }
    lappend lines \
        "Vdd vdd 0 $supply" \
        "Vref vref 0 $sizing::vref" \
        "Vd2 d2 0 $sizing::vref" \
        "Vd3 d3 0 $sizing::vref" \
        ".control" \
        "op" \
        "let i2 = -i(vd2)" \
        "let i3 = i(vd3)" \
        "echo \"i2 = \$&i2\"" \
        "echo \"i3 = \$&i3\"" \
        ".endc" \
        ".end"
    return [join $lines \n]\n
}

proc replica::ratio {output deck} {
    set values [characterise::parse $output {i2 i3} $deck]
    dict with values {
        if {!($i2 > 0 && $i3 > 0)} {
            error "replica: $deck gives I2 = $i2 A and I3 = $i3 A, not both positive"
        }
        return [expr {$i2 / $i3}]
    }
}

# Runs a list of {folder deck} pairs and returns I2/I3 of each, in order
proc replica::simulate {runs} {
    set outputs [characterise::run_decks $runs]
    lmap run $runs output $outputs {
        ratio $output [characterise::relative [file join [lindex $run 0] run.sp]]
    }
}

proc replica::main {} {
    set supplies $::supplies
    set kit [sizing::read_kit [file join $characterise::root sizing kit_params.tcl]]
    set shipped [choose_sizes $kit $::targets]
    set stages [dict create shipped $shipped synapse10 [synapse10_sizes $shipped]]

    set folder [file join $characterise::root build replica]
    set runs {}
    set keys {}
    foreach corner [sizing::corners $kit] {
        foreach supply $supplies {
            dict for {stage sizes} $stages {
                lappend runs [list [file join $folder ${stage}_${corner}_$supply] [deck $corner $supply $sizes]]
                lappend keys [list $stage $corner $supply]
            }
        }
    }
    set simulated [simulate $runs]
    set predicted [dict create]
    dict for {stage sizes} $stages {
        dict set predicted $stage [replica_ratios $kit $sizes $supplies]
    }

    puts "Replica ratio I2/I3 at VREF with both drains at VREF"
    puts [format "  %-8s %5s %14s %14s %14s %14s" corner VDD "shipped model" "shipped sim" "synapse10 model" "synapse10 sim"]
    set table [dict create]
    set least [dict create]
    foreach key $keys ratio $simulated {
        lassign $key stage corner supply
        set model [dict get $predicted $stage "$corner $supply V"]
        dict set table "$corner $supply V" $stage [list $model $ratio]
        dict lappend least $stage,model "$corner $supply V" $model
        dict lappend least $stage,sim "$corner $supply V" $ratio
    }
    dict for {where row} $table {
        lassign $where corner supply
        puts [format "  %-8s %5s %14.3f %14.3f %14.3f %14.3f" $corner $supply \
            {*}[dict get $row shipped] {*}[dict get $row synapse10]]
    }
    puts "\nLeast ratio over the corners and supplies"
    foreach stage {shipped synapse10} {
        foreach source {model sim} {
            lassign [sizing::least [dict get $least $stage,$source]] where value
            puts [format "  %-10s %-6s %.3f at %s" $stage $source $value $where]
        }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {replica::main} message]} {
        puts stderr $message
        exit 1
    }
}
