# LEF abstracts of the placed blocks, run in Magic with the sky130A rc file
drc off
set here [file dirname [file normalize [info script]]]
set mag_dir [expr {[info exists env(ASCOT_MAG)] ? $env(ASCOT_MAG) : "build/mag"}]
set lef_dir [expr {[info exists env(ASCOT_LEF)] ? $env(ASCOT_LEF) : "build/lef"}]
set cells [expr {[info exists env(ASCOT_LEF_CELLS)] ? $env(ASCOT_LEF_CELLS) \
    : {synapse neuron multiplier row5 weight_hold row5_hold}}]

# direction and use of each port, by block and by name
set kinds {
    *           {VDD {inout power} VSS {inout ground} VREF {input analog}
                 VW* {input analog} VIN* {input analog} WBL {input analog}
                 WE* {input signal} OUT {output analog}}
    synapse     {A {output analog} B {output analog} C {output analog}}
    neuron      {A {input analog} B {input analog} C {output analog}}
    weight_hold {VW {output analog}}
}

proc port_kind {cell name} {
    foreach scope [list $cell *] {
        if {![dict exists $::kinds $scope]} {
            continue
        }
        foreach {pattern kind} [dict get $::kinds $scope] {
            if {[string match $pattern $name]} {
                return $kind
            }
        }
    }
    error "no direction and use for port $name of $cell"
}

file mkdir $lef_dir
addpath $mag_dir
set status 0
foreach cell $cells {
    if {![file isfile [file join $mag_dir $cell.mag]]} {
        puts "lef: $cell failed: [file join $mag_dir $cell.mag] is missing"
        set status 1
        break
    }
    load $cell
    box 0 0 0 0

    # The kinds are set in memory only, so the built .mag is left as drawn.
    set count 0
    if {[catch {
        for {set index [port first]} {$index >= 0} {set index [port $index next]} {
            set name [port $index name]
            lassign [port_kind $cell $name] direction use
            port $name class $direction
            port $name use $use
            incr count
            if {$index == [port last]} {
                break
            }
        }
    } message]} {
        puts "lef: $cell failed: $message"
        set status 1
        break
    }
    if {$count == 0} {
        puts "lef: $cell failed: no ports"
        set status 1
        break
    }

    lef write [file join $lef_dir $cell.lef] -hide
    puts "lef: wrote $cell ($count pins)"
}
exit $status
