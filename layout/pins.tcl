# Pins of the placed blocks: LEF direction and use, and what each carries

namespace eval pins {
    # by block, then for every block; the first pattern that matches wins
    variable table {
        synapse {
            A {output analog {pair current into the neuron's pfet diode}}
            B {output analog {pair current into the neuron's nfet diode}}
            C {output analog {output current, summed on the neuron's output}}
        }
        neuron {
            A {input analog {sum of the synapses' A currents, into the pfet diode M6}}
            B {input analog {sum of the synapses' B currents, into the nfet diode M15}}
            C {output analog {output current, A copied in by M7 less B copied out by M16}}
        }
        weight_hold {
            VW {output analog {held weight, to the synapse's VW}}
        }
        * {
            VDD  {inout power {supply, 3.3 V}}
            VSS  {inout ground ground}
            VREF {input analog {reference, 1.65 V, held by the user}}
            VIN* {input analog {input, 1.55 to 1.75 V}}
            VW*  {input analog {weight, 0 V to VDD}}
            WBL  {input analog {write level, 0 V to VDD, shared by the row's hold cells}}
            WE*  {input signal {write enable, high writes, 3.3 V logic}}
            OUT  {output analog {output current, into a node held at 1.65 V}}
        }
    }
}

# Direction, use and description of one pin
proc pins::lookup {block name} {
    variable table
    foreach scope [list $block *] {
        if {![dict exists $table $scope]} {
            continue
        }
        foreach {pattern pin} [dict get $table $scope] {
            if {[string match $pattern $name]} {
                return $pin
            }
        }
    }
    error "no direction and use for pin $name of $block"
}
