# Full scale of a built multiplier at tt, from our own flat extraction

# signoff will not extract a cell whose ports are shorted, so this check
# extracts the layout itself, joins merged ports again with 0 V sources and
# runs the fullscale testbench, whose 10 kOhm series resistors keep the
# shorted inputs solvable.

namespace eval fullscale {
    variable ports {VDD VSS VW VIN VREF OUT}
    variable limit 1.0
    variable values 4
}

# port pairs that Magic reports as merged
proc fullscale::merged {log} {
    set pairs {}
    foreach {line first second} [regexp -all -inline -line {Ports "([^"]+)" and "([^"]+)" are electrically shorted} $log] {
        if {[list $first $second] ni $pairs} {
            lappend pairs [list $first $second]
        }
    }
    return $pairs
}

# The subcircuit line of the extracted netlist, as {name ports}.
proc fullscale::header {netlist} {
    set found [regexp -all -inline -line {^\.subckt[ \t]+(\S+)((?:[ \t]+\S+)*)[ \t]*$} $netlist]
    if {[llength $found] != 3} {
        error "the extracted netlist holds [expr {[llength $found] / 3}] subcircuits, not one"
    }
    return [list [lindex $found 1] [string trim [lindex $found 2]]]
}

# A subcircuit with the bench's ports around the flat one. A port that the
# extraction dropped must have been merged into one it kept.
proc fullscale::wrapper {name kept merged} {
    variable ports
    foreach port $kept {
        if {$port ni $ports} {
            error "the extracted cell has a port $port that the testbench does not drive"
        }
    }
    set joins {}
    foreach port $ports {
        if {$port in $kept} {
            continue
        }
        set partner ""
        foreach pair $merged {
            foreach {first second} $pair break
            if {$first eq $port && $second in $kept} {
                set partner $second
            } elseif {$second eq $port && $first in $kept} {
                set partner $first
            }
        }
        if {$partner eq ""} {
            error "the extracted cell has no port $port and no report of it being merged"
        }
        lappend joins "Vjoin_$port $partner $port 0"
    }
    return [join [list ".subckt multiplier [join $ports]" "Xflat [join $kept] $name" {*}$joins ".ends"] \n]
}

# the fullscale testbench without its title line and .end
proc fullscale::body {deck} {
    set lines [split [string trimright $deck \n] \n]
    if {[string trim [lindex $lines end]] ne ".end"} {
        error "the testbench does not end with .end"
    }
    return [join [lrange $lines 1 end-1] \n]
}

# The signed currents the testbench prints. A line naming the figure that
# does not hold a number stops the check.
proc fullscale::currents {output} {
    variable values
    set currents {}
    foreach line [split $output \n] {
        if {![string match *signed_iout_ua* $line]} {
            continue
        }
        if {![regexp {^\s*signed_iout_ua\s*=\s*(\S+)\s*$} $line -> value] || ![string is double -strict $value]
                || [string match -nocase *nan* $value] || [string match -nocase *inf* $value]} {
            error "unreadable line: $line"
        }
        lappend currents $value
    }
    if {[llength $currents] != $values} {
        error "the testbench printed [llength $currents] signed currents, not $values"
    }
    return $currents
}

# least signed current against the limit, as {least met}
proc fullscale::judge {currents} {
    variable limit
    if {[llength $currents] == 0} {
        error "no currents to judge"
    }
    set least [lindex [lsort -real $currents] 0]
    return [list $least [expr {$least >= $limit}]]
}

proc fullscale::run {root magdir cell folder} {
    global env
    set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set magic [list magic -dnull -noconsole -rcfile [file join $pdk_root sky130A libs.tech magic sky130A.magicrc]]

    # extraction
    file delete -force $folder
    file mkdir [file join $folder extract]
    set env(ASCOT_EXTRACT_CELL) $cell
    set env(ASCOT_EXTRACT_DIR) $magdir
    set env(ASCOT_EXTRACT_OUT) [file join $folder extract]
    set code [catch {exec {*}$magic [file join $root checks extract_flat.tcl] < /dev/null 2>@1} log]
    set channel [open [file join $folder extract.log] w]
    puts $channel $log
    close $channel
    set spice [file join $folder extract ${cell}_flat.spice]
    if {$code || ![regexp -line {^extract: wrote} $log] || ![file isfile $spice]} {
        error "extraction failed, see [file join $folder extract.log]"
    }

    # testbench
    set channel [open $spice]
    set netlist [read $channel]
    close $channel
    foreach {name kept} [header $netlist] break
    set channel [open [file join $root benches fullscale.sp]]
    set bench [body [read $channel]]
    close $channel
    set deck [join [list \
        "full scale of the flat extraction of $cell at tt" \
        ".include tt_models.spice" \
        [list .include $spice] \
        [wrapper $name $kept [merged $log]] \
        ".param vdd = 3.3" \
        $bench \
        ".end"] \n]
    set channel [open [file join $folder fullscale.sp] w]
    puts $channel $deck
    close $channel

    source [file join $root checks deck.tcl]
    set output [run_deck $root [file join $folder fullscale.sp] [file join $folder sim]]
    return [list [merged $log] [judge [currents $output]]]
}

# standalone run: tclsh checks/fullscale.tcl MAGDIR CELL FOLDER

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    if {[llength $argv] != 3} {
        puts "fullscale-check: FAIL usage: tclsh checks/fullscale.tcl MAGDIR CELL FOLDER"
        exit 1
    }
    foreach {magdir cell folder} $argv break
    if {[catch {fullscale::run $root [file normalize $magdir] $cell [file normalize $folder]} result]} {
        puts "fullscale-check: FAIL check stopped: $result"
        exit 1
    }
    foreach {merged judged} $result break
    foreach {least met} $judged break
    foreach pair $merged {
        puts "fullscale-check: ports [join $pair { and }] are one net in the layout"
    }
    if {!$met} {
        puts "fullscale-check: FAIL full scale missed: least signed Iout $least uA at tt, limit $fullscale::limit uA"
        exit 1
    }
    puts "fullscale-check: PASS least signed Iout $least uA at tt, limit $fullscale::limit uA"
}
