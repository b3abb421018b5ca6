# Own full-scale check on the flat extraction: parsing, judging and one run against the schematic

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root checks fullscale.tcl]
source [file join [file dirname $here] checks deck.tcl]

set warning {Warning:  Ports "VREF" and "VIN" are electrically shorted.}

# merged ports

test fullscale-1.1 "a merge reported twice is one pair" -body {
    fullscale::merged "$warning\nExtracting multiplier_flat\n$warning\n"
} -result {{VREF VIN}}

test fullscale-1.2 "no warning, no pairs" -body {
    fullscale::merged "Extracting multiplier_flat\n"
} -result {}

# subcircuit line

test fullscale-2.1 "one subcircuit gives its name and ports" -body {
    fullscale::header "* title\n.subckt multiplier_flat VDD VSS VW VIN OUT\nX0 a b c d e\n.ends\n"
} -result {multiplier_flat {VDD VSS VW VIN OUT}}

test fullscale-2.2 "two subcircuits are refused" -body {
    fullscale::header ".subckt a VDD\n.ends\n.subckt b VDD\n.ends\n"
} -returnCodes error -match glob -result "*holds 2 subcircuits*"

test fullscale-2.3 "no subcircuit is refused" -body {
    fullscale::header "X0 a b c d e\n"
} -returnCodes error -match glob -result "*holds 0 subcircuits*"

# wrapper

test fullscale-3.1 "all six ports kept, nothing joined" -body {
    fullscale::wrapper flat {VDD VSS VW VIN VREF OUT} {}
} -result ".subckt multiplier VDD VSS VW VIN VREF OUT\nXflat VDD VSS VW VIN VREF OUT flat\n.ends"

test fullscale-3.2 "a merged port is joined to the one kept" -body {
    fullscale::wrapper flat {VDD VSS VW VIN OUT} {{VREF VIN}}
} -result ".subckt multiplier VDD VSS VW VIN VREF OUT\nXflat VDD VSS VW VIN OUT flat\nVjoin_VREF VIN VREF 0\n.ends"

test fullscale-3.3 "the merge is found in either order" -body {
    fullscale::wrapper flat {VDD VSS VW VREF OUT} {{VREF VIN}}
} -result ".subckt multiplier VDD VSS VW VIN VREF OUT\nXflat VDD VSS VW VREF OUT flat\nVjoin_VIN VREF VIN 0\n.ends"

test fullscale-3.4 "a dropped port with no merge is refused" -body {
    fullscale::wrapper flat {VDD VSS VW VIN OUT} {}
} -returnCodes error -match glob -result "*no port VREF*"

test fullscale-3.5 "a port the testbench does not drive is refused" -body {
    fullscale::wrapper flat {VDD VSS VW VIN VREF OUT X0} {}
} -returnCodes error -match glob -result "*port X0*"

# testbench body

test fullscale-4.1 "title and .end are taken off" -body {
    fullscale::body "title\nVdd VDD 0 3.3\n.end\n"
} -result "Vdd VDD 0 3.3"

test fullscale-4.2 "a deck without .end is refused" -body {
    fullscale::body "title\nVdd VDD 0 3.3\n"
} -returnCodes error -match glob -result "*does not end with .end*"

# printed currents

set four "signed_iout_ua = 1.2\nsigned_iout_ua = 1.3\nsigned_iout_ua = 2.1\nsigned_iout_ua = 2.2\n"

test fullscale-5.1 "four currents are read" -body {
    fullscale::currents "Note: noise\n$four"
} -result {1.2 1.3 2.1 2.2}

test fullscale-5.2 "three currents are refused" -body {
    fullscale::currents "signed_iout_ua = 1.2\nsigned_iout_ua = 1.3\nsigned_iout_ua = 2.1\n"
} -returnCodes error -match glob -result "*printed 3 signed currents*"

test fullscale-5.3 "nan is refused" -body {
    fullscale::currents [string map {2.2 nan} $four]
} -returnCodes error -match glob -result "*unreadable line*"

test fullscale-5.4 "a garbled number is refused" -body {
    fullscale::currents [string map {2.2 2.2e} $four]
} -returnCodes error -match glob -result "*unreadable line*"

test fullscale-5.5 "empty output is refused" -body {
    fullscale::currents ""
} -returnCodes error -match glob -result "*printed 0 signed currents*"

# judging

test fullscale-6.1 "just under the limit misses" -body {
    fullscale::judge {0.99 1.5 2.0 2.1}
} -result {0.99 0}

test fullscale-6.2 "just over the limit meets" -body {
    fullscale::judge {1.01 1.5 2.0 2.1}
} -result {1.01 1}

test fullscale-6.3 "least found with the low value last" -body {
    fullscale::judge {1.5 2.0 2.1 0.9}
} -result {0.9 0}

test fullscale-6.4 "least found with the low value first" -body {
    fullscale::judge {0.9 2.1 2.0 1.5}
} -result {0.9 0}

test fullscale-6.5 "a negative current misses" -body {
    fullscale::judge {1.8 1.8 2.3 -0.04}
} -result {-0.04 0}

test fullscale-6.6 "nothing to judge is refused" -body {
    fullscale::judge {}
} -returnCodes error -match glob -result "*no currents*"

# whole runs

test fullscale-7.1 "a missing layout stops the check" -body {
    fullscale::run $root [file join $root build tests nolayout] multiplier [file join $root build tests fullscale_missing]
} -returnCodes error -match glob -result "*extraction failed*"

# The flat extraction at tt is compared with the schematic testbench at tt.
# Both see the same devices, so 5 % catches a lost pair or a halved tail.
test fullscale-7.2 "extracted least current lies within 5 % of the schematic" -body {
    set result [fullscale::run $root [file join $root build mag] multiplier [file join $root build tests fullscale_clean]]
    set extracted [lindex $result 1 0]

    set channel [open [file join $root benches fullscale.sp]]
    set bench [fullscale::body [read $channel]]
    close $channel
    set folder [file join $root build tests fullscale_schematic]
    file mkdir $folder
    set deck [file join $folder schematic.sp]
    set channel [open $deck w]
    puts $channel [join [list "full scale of the schematic multiplier at tt" \
        ".include tt_models.spice" ".include netlist/synapse.spice" \
        ".include netlist/neuron.spice" ".include netlist/multiplier.spice" \
        ".param vdd = 3.3" $bench ".end"] \n]
    close $channel
    set schematic [lindex [fullscale::judge [fullscale::currents [run_deck $root $deck [file join $folder sim]]]] 0]

    list [lindex $result 0] [expr {$extracted >= 1.0}] [expr {abs($extracted / $schematic - 1) < 0.05}]
} -result {{} 1 1}

cleanupTests
