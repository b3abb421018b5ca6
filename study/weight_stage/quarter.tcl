# Synapse netlist with the replica strings at a fraction of the Vw strings' current
#
#   tclsh study/weight_stage/quarter.tcl M2_UNITS M3_UNITS > study/weight_stage/quarterNN_MM.spice
#
# Each replica string is M2_UNITS (nfet) or M3_UNITS (pfet) units long and
# returns through a 1:4 mirror of one diode finger and four output fingers.

proc string_of {name gate rail top units model width length} {
    set lines {}
    set node $rail
    for {set unit 1} {$unit <= $units} {incr unit} {
        set drain [expr {$unit == $units ? $top : "${name}_$unit"}]
        lappend lines "X${name}_$unit $drain $gate $node $rail $model w=$width l=$length"
        set node $drain
    }
    return $lines
}

proc fingers_of {name drain gate rail count model width length} {
    set lines {}
    for {set finger 1} {$finger <= $count} {incr finger} {
        lappend lines "X${name}_$finger $drain $gate $rail $rail $model w=$width l=$length"
    }
    return $lines
}

if {[llength $argv] != 2 || ![string is integer -strict [lindex $argv 0]] || ![string is integer -strict [lindex $argv 1]]
        || [lindex $argv 0] < 1 || [lindex $argv 1] < 1} {
    puts stderr "usage: tclsh study/weight_stage/quarter.tcl M2_UNITS M3_UNITS"
    exit 1
}
lassign $argv m2 m3
set nfet sky130_fd_pr__nfet_g5v0d10v5
set pfet sky130_fd_pr__pfet_g5v0d10v5

set lines [list "* quarter${m2}_$m3: replica strings of $m2 and $m3 units into 1:4 mirrors, typed out by study/weight_stage/quarter.tcl" \
    ".include otanps_sizes.spice" ".subckt synapse VDD VSS VW VIN VREF A B C" ""]
lappend lines "* strings on Vw" {*}[string_of M1 VW VSS T 6 $nfet {{w_m1}} {{l_m1u}}] \
    {*}[string_of M8 VW VDD T 2 $pfet {{w_m8}} {{l_m8u}}] ""
lappend lines "* replicas on VREF" {*}[string_of M2 VREF VSS D $m2 $nfet {{w_m1}} {{l_m1u}}] \
    {*}[string_of M3 VREF VDD E $m3 $pfet {{w_m8}} {{l_m8u}}] ""
lappend lines "* mirrors into T" {*}[fingers_of M9 D D VDD 1 $pfet {{w_m9}} {{l_m9}}] \
    {*}[fingers_of M10 T D VDD 4 $pfet {{w_m9}} {{l_m9}}] \
    {*}[fingers_of M11 E E VSS 1 $nfet {{w_m11}} {{l_m11}}] \
    {*}[fingers_of M12 T E VSS 4 $nfet {{w_m11}} {{l_m11}}] ""
lappend lines "* input pairs" "XM4 A VIN T VSS $nfet w={w_m4} l={l_m4}" "XM5 C VREF T VSS $nfet w={w_m4} l={l_m4}" \
    "XM13 C VIN T VDD $pfet w={w_m13} l={l_m13}" "XM14 B VREF T VDD $pfet w={w_m13} l={l_m13}" ".ends synapse"
puts [join $lines \n]
