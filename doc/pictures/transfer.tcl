# Transfer curves of the extracted multiplier at the corners given, drawn by gnuplot
#
# run: tclsh doc/pictures/transfer.tcl tt sf_cold

namespace eval transfer {
    variable inputs {1.55 1.60 1.65 1.70 1.75}
    variable weights {0 0.825 1.65 2.475 3.3}
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable tolerance 1e-6
    variable config build/pictures/pictures.toml
    variable runs build/signoff/pictures.sim.transfer/spec/transfer
}

proc transfer::configuration {} {
    return [join {
        {include = "signoff/otanps.limits.toml"}
        {}
        {[library]}
        {cells = ["neuron", "synapse", "multiplier"]}
        {layout = "build/mag/{cell}.mag"}
        {mag_path = ["build/mag"]}
        {schematic = "netlist/{cell}.spice"}
        {}
        {[[cell]]}
        {name = "multiplier"}
        {parasitics = "rc"}
        {}
        {[spice]}
        {options = "klu"}
        {}
        {[[bench]]}
        {name = "transfer"}
        {deck = "doc/pictures/transfer.sp"}
    } \n]
}

# The expected value that a curve's level matches, or "" for none
proc transfer::level {value expected} {
    variable tolerance
    foreach candidate $expected {
        if {abs($value - $candidate) < $tolerance} {
            return $candidate
        }
    }
    return ""
}

# The "vw_curve: VIN VW IOUT" and "vin_curve: VW VIN IOUT" lines of a run log, as
# sweep (vw or vin), then level, then a flat list of swept value and current.
# A curve line that does not parse, or a curve with no points, stops the pictures.
proc transfer::parse {text} {
    variable number
    variable inputs
    variable weights
    set curves [dict create vw {} vin {}]
    foreach line [split $text \n] {
        if {![string match *_curve* $line]} {
            continue
        }
        if {![regexp {^\s*(vw|vin)_curve:(.*)$} $line -> sweep rest]} {
            error "parse: curve line '[string trim $line]' is not one of the bench's"
        }
        set words [regexp -all -inline {\S+} $rest]
        if {[llength $words] != 3} {
            error "parse: curve line '[string trim $line]' does not hold three values"
        }
        foreach word $words {
            if {![regexp $number $word]} {
                error "parse: curve line '[string trim $line]' holds '$word', which is not a number"
            }
        }
        lassign [lmap word $words {expr {double($word)}}] value swept current
        set expected [expr {$sweep eq "vw" ? $inputs : $weights}]
        set key [level $value $expected]
        if {$key eq ""} {
            error "parse: curve line '[string trim $line]' is at $value V, which is no level of the bench"
        }
        set points {}
        if {[dict exists $curves $sweep $key]} {
            set points [dict get $curves $sweep $key]
        }
        lappend points $swept $current
        dict set curves $sweep $key $points
    }
    foreach {sweep expected name} [list vw $inputs Vin vin $weights Vw] {
        foreach key $expected {
            if {![dict exists $curves $sweep $key]} {
                error "parse: the $sweep curve at $name = $key V has no points"
            }
        }
    }
    return $curves
}

proc transfer::load {log} {
    if {![file readable $log]} {
        error "no run log at $log"
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    parse $text
}

# One file a sweep, one block a curve with a header row for gnuplot's key, Iout in uA
proc transfer::write_data {curves corner directory} {
    variable inputs
    variable weights
    foreach {sweep name levels} [list vw Vin $inputs vin Vw $weights] {
        set path [file join $directory transfer_${sweep}_$corner.dat]
        set channel [open $path w]
        set blocks {}
        foreach key $levels {
            set points [dict get $curves $sweep $key]
            set rows [list [format {"%s = %s V" "Iout (uA)"} $name $key]]
            foreach {swept current} $points {
                lappend rows [format "%.4f %.6f" $swept [expr {$current * 1e6}]]
            }
            lappend blocks [join $rows \n]
        }
        puts $channel [join $blocks \n\n\n]
        close $channel
    }
}

proc transfer::simulate {corner} {
    variable config
    variable runs
    set folder [file join $runs $corner]
    file delete -force $folder
    set start [clock milliseconds]
    if {[catch {exec signoff sim $config transfer --corner $corner 2>@1} output]} {
        error "signoff sim at $corner failed:\n$output"
    }
    puts [format "pictures: transfer at %s took %.0f s" $corner [expr {([clock milliseconds] - $start) / 1000.0}]]
    file join $folder run.log
}

proc transfer::main {corners} {
    variable config
    if {[llength $corners] == 0} {
        error "give the corners, for example: tclsh doc/pictures/transfer.tcl tt sf_cold"
    }
    set work build/pictures
    file mkdir $work
    set channel [open $config w]
    puts $channel [configuration]
    close $channel

    foreach corner $corners {
        set curves [load [simulate $corner]]
        write_data $curves $corner $work
    }

    # gnuplot draws into build/ first, so a failed plot leaves the committed pictures alone.
    foreach sweep {vw vin} {
        file delete -force [file join $work transfer_$sweep.png]
    }
    set settings [format {corners='%s'; data='%s'} [join $corners] $work]
    if {[catch {exec gnuplot -e $settings doc/pictures/transfer.gp 2>@1} output]} {
        error "gnuplot failed:\n$output"
    }
    foreach sweep {vw vin} {
        set picture [file join $work transfer_$sweep.png]
        if {![file isfile $picture] || [file size $picture] == 0} {
            error "gnuplot wrote no $picture"
        }
        file copy -force $picture doc/pictures
        puts "pictures: wrote doc/pictures/transfer_$sweep.png ([expr {[file size $picture] / 1024}] kB)"
    }
}

if {[info exists argv0] && [file normalize [info script]] eq [file normalize $argv0]} {
    cd [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    if {[catch {transfer::main $argv} message]} {
        puts stderr "pictures: $message"
        exit 1
    }
}
