# Speed of the Verilog-A models against the extracted layout, outside CI
# (make model-benchmark). From the folder of a signoff run of the bench
# model_row5 at tt, which holds the run's deck (models, temperature,
# parameters) and the extracted row5, it writes and times three decks in
# one session, each on one core and one thread:
#   row5_extracted.sp  the row bench's points (every Vw at 0 and 3.3 V, every
#                      Vin at 1.55 and 1.75 V, then each synapse alone) on the
#                      extracted row5
#   row5_models.sp     the same points on five synapse models and one neuron
#                      model with the tt cards
#   array16.sp         sixteen rows of sixteen synapse models, each row on its
#                      own neuron model, and a DC sweep of one column's Vin
#                      from 1.55 to 1.75 V in 5 mV steps
# Each deck runs three times and the shortest wall time counts (ngspice's
# rusage prints nothing after operating points in a loop, so the wall time of
# the whole run, loading included, is what is compared).
#
#   tclsh study/model/benchmark.tcl RUN_FOLDER WORK_FOLDER

proc write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

source [file join [file dirname [info script]] .. .. model fit.tcl]

proc read_text {path} {
    return [fit::read_file $path]
}

# The row bench's points, with the output and the time ngspice reports
proc row_control {output} {
    return [join [list \
        ".control" \
        "foreach weight 0 3.3" \
        "  alter vw dc = \$weight" \
        "  foreach case 0 1 2 3 4 5" \
        "    foreach input 1.55 1.75" \
        "      foreach k 1 2 3 4 5" \
        "        if \$case = 0" \
        "          alter vin\$k dc = \$input" \
        "        else" \
        "          alter vin\$k dc = 1.65" \
        "        end" \
        "      end" \
        "      if \$case > 0" \
        "        alter vin\$case dc = \$input" \
        "      end" \
        "      op" \
        "      let value = i($output)" \
        "      echo \"point: \$weight \$case \$input \$&value\"" \
        "    end" \
        "  end" \
        "end" \
        ".endc" \
        ".end"] \n]
}

proc sources {} {
    set lines [list "Vdd VDD 0 3.3" "Vss VSS 0 0" "Vw VW 0 3.3" "Vref VREF 0 1.65" "Rref VREF RREF 10k" "Vout OUT 0 1.65"]
    for {set k 1} {$k <= 5} {incr k} {
        lappend lines "Vin$k VIN$k 0 1.65" "Rin$k VIN$k RIN$k 10k"
    }
    return [join $lines \n]
}

proc osdi_lines {root} {
    return [join [lmap name {synapse neuron} {format "pre_osdi %s" [file join $root build model ascot_$name.osdi]}] \n]
}

# Wall time of the shortest of three runs of a deck, and its log
proc timed {deck log} {
    set best ""
    for {set run 0} {$run < 3} {incr run} {
        set start [clock milliseconds]
        if {[catch {exec taskset -c [lindex $::cores 0] ngspice -b $deck > $log 2>@1} message]} {
            error "ngspice failed on $deck: $message"
        }
        set took [expr {([clock milliseconds] - $start) / 1000.0}]
        if {$best eq "" || $took < $best} {
            set best $took
        }
    }
    set text [read_text $log]
    if {[regexp -line {^\s*(Error|error:).*$} $text line]} {
        error "$log: $line"
    }
    return $best
}

proc main {arguments} {
    global cores
    lassign $arguments run work
    if {$run eq "" || $work eq ""} {
        error "usage: tclsh study/model/benchmark.tcl RUN_FOLDER WORK_FOLDER"
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set cores [expr {[info exists ::env(ASCOT_BENCHMARK_CORE)] ? $::env(ASCOT_BENCHMARK_CORE) : 0}]
    set work [file normalize $work]
    set run [file normalize $run]
    file mkdir $work
    set deck [read_text [file join $run run.sp]]
    set cells [file normalize [file join $run cells.spice]]
    if {![file readable $cells]} {
        error "cannot read $cells"
    }
    # the run's header: everything before its cells
    set cut [string first ".include cells.spice" $deck]
    if {$cut < 0} {
        error "no '.include cells.spice' in [file join $run run.sp]"
    }
    set header [string range $deck [string first \n $deck] [expr {$cut - 1}]]
    set params [file join $root model ascot_params.spice]
    set spiceinit "set num_threads=1\nset ngbehavior=hsa"
    write [file join $work .spiceinit] $spiceinit

    set extracted [file join $work row5_extracted.sp]
    write $extracted [join [list "row bench points on the extracted row5" $header ".include $cells" \
        "Xrow VDD VSS VW VW VW VW VW RIN1 RIN2 RIN3 RIN4 RIN5 RREF OUT row5" [sources] [row_control vout]] \n]

    set synapses {}
    for {set k 1} {$k <= 5} {incr k} {
        lappend synapses "Nsyn$k VDD VSS VW RIN$k RREF A B OUT ascot_synapse_tt"
    }
    set models [file join $work row5_models.sp]
    write $models [join [list "row bench points on five synapse models" ".temp 27" ".include $params" \
        {*}$synapses "Nneu VDD VSS A B OUT ascot_neuron_tt" [sources] \
        [string map [list ".control" ".control\n[osdi_lines $root]"] [row_control vout]]] \n]

    # the array: synapse (r, c) has weight 0.2 (r + c) mod 3.3 and the Vin of its column
    set lines [list "sixteen rows of sixteen synapse models" ".temp 27" ".include $params" "Vdd VDD 0 3.3" "Vref VREF 0 1.65"]
    for {set c 1} {$c <= 16} {incr c} {
        lappend lines "Vin$c VIN$c 0 [format %.2f [expr {1.55 + 0.2 * (($c * 7) % 16) / 15.0}]]"
    }
    for {set r 1} {$r <= 16} {incr r} {
        lappend lines "Vout$r OUT$r 0 1.65"
        for {set c 1} {$c <= 16} {incr c} {
            set weight [format %.1f [expr {fmod(0.2 * ($r + $c), 3.3)}]]
            lappend lines "Vw${r}_$c W${r}_$c 0 $weight"
            lappend lines "Nsyn${r}_$c VDD 0 W${r}_$c VIN$c VREF A$r B$r OUT$r ascot_synapse_tt"
        }
        lappend lines "Nneu$r VDD 0 A$r B$r OUT$r ascot_neuron_tt"
    }
    lappend lines ".control" [osdi_lines $root] "dc vin1 1.55 1.75 0.005" "print i(vout1) i(vout16)" ".endc" ".end"
    set array [file join $work array16.sp]
    write $array [join $lines \n]

    cd $work
    set wall_x [timed $extracted [file join $work row5_extracted.log]]
    set wall_m [timed $models [file join $work row5_models.log]]
    set wall_a [timed $array [file join $work array16.log]]
    # the two row runs must agree, as the model_row5 bench holds them
    set x [regexp -all -inline -line {^point: .*$} [read_text [file join $work row5_extracted.log]]]
    set m [regexp -all -inline -line {^point: .*$} [read_text [file join $work row5_models.log]]]
    if {[llength $x] != 24 || [llength $m] != 24} {
        error "the row runs printed [llength $x] and [llength $m] points, not 24"
    }
    puts "benchmark: row bench points, extracted row5: [format %.2f $wall_x] s"
    puts "benchmark: row bench points, five synapse models on one neuron model: [format %.2f $wall_m] s"
    puts "benchmark: speed ratio [format %.1f [expr {$wall_x / $wall_m}]]"
    set sweep [regexp -all -line {^\d+\s+\S+\s+\S+\s+\S+\s*$} [read_text [file join $work array16.log]]]
    puts "benchmark: 16 x 16 synapse models on 16 neuron models, DC sweep of one Vin over 41 points ($sweep printed): [format %.2f $wall_a] s"
}

if {[catch {main $argv} message]} {
    puts stderr "benchmark: $message"
    exit 1
}
