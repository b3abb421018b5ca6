# Thick-oxide layout rules for sky130A, in um, read off the Magic DRC deck of the PDK
# (sky130A.tech, drc section) and the KLayout deck sky130A_mr.drc.

namespace eval ascot {
    variable rules

    # rule name, value in um, what it limits
    foreach {name value about} {
        grid          0.005  "manufacturing grid (x.1b)"
        poly.13       0.50   "thick-oxide gate length"
        model.wmin    0.42   "smallest W of the g5v0d10v5 devices in the PDK device table"
        difftap.14    0.29   "thick-oxide diffusion width"
        difftap.15a   0.30   "thick-oxide diffusion spacing"
        difftap.15b   0.37   "thick-oxide n diffusion to p tap spacing"
        difftap.17    0.33   "n-well enclosure of thick-oxide p diffusion"
        difftap.19    0.33   "n-well enclosure of thick-oxide n tap"
        difftap.9     0.34   "n diffusion to n-well spacing"
        difftap.11    0.13   "p tap to n-well spacing"
        difftap.20    0.76   "diffusion in n-well to p tap spacing"
        poly.2        0.21   "poly spacing"
        poly.4        0.075  "poly to diffusion spacing"
        poly.7        0.25   "diffusion extension past a gate"
        poly.8        0.13   "poly extension past a gate"
        licon.1       0.17   "contact size"
        licon.5a      0.04   "diffusion enclosure of contact"
        licon.5c      0.06   "diffusion enclosure of contact, one direction"
        licon.7       0.12   "tap enclosure of tap contact, one direction"
        licon.8a      0.08   "poly enclosure of poly contact, one direction"
        licon.9       0.235  "poly contact to p diffusion spacing"
        licon.11      0.055  "diffusion contact to gate spacing"
        li.1          0.17   "local interconnect width"
        li.3          0.17   "local interconnect spacing"
        li.5          0.08   "local interconnect enclosure of contact, two adjacent edges"
        ct.1          0.17   "mcon size"
        m1.1          0.14   "metal 1 width"
        m1.2          0.14   "metal 1 spacing"
        m1.5          0.06   "metal 1 enclosure of mcon, two adjacent edges"
        via.1a        0.15   "via 1 size"
        via.4a        0.055  "metal 1 enclosure of via 1"
        via.5a        0.085  "metal 1 enclosure of via 1, two adjacent edges"
        m2.1          0.14   "metal 2 width"
        m2.2          0.14   "metal 2 spacing"
        m2.5          0.085  "metal 2 enclosure of via 1, two adjacent edges"
        via2.1a       0.20   "via 2 size"
        via2.4        0.04   "metal 2 enclosure of via 2"
        via2.4a       0.085  "metal 2 enclosure of via 2, one direction"
        met3.1        0.30   "metal 3 width"
        met3.2        0.30   "metal 3 spacing"
        met3.4        0.065  "metal 3 enclosure of via 2"
        via3.1        0.20   "via 3 size"
        via3.4        0.06   "metal 3 enclosure of via 3"
        via3.5        0.09   "metal 3 enclosure of via 3, two adjacent edges"
        met3.6        0.24   "metal 3 area"
        met4.1        0.30   "metal 4 width"
        met4.2        0.30   "metal 4 spacing"
        met4.3        0.065  "metal 4 enclosure of via 3"
        capm.1        1.00   "MIM capacitor (capm) width"
        capm.2a       0.84   "capm spacing"
        capm.3        0.14   "metal 3 enclosure of capm"
        capm.4        0.14   "capm enclosure of via 3"
        capm.8        0.10   "capm spacing to via 2"
        capm.11       1.34   "capm spacing to metal 3 that is not its plate (Magic; the KLayout deck's capm.2b_a asks 1.2 um from the plate, which is the same)"
        nwell.1       0.84   "n-well width"
        nwell.8       2.00   "thick-oxide n-well spacing"
        LU            15.0   "diffusion to the centre of the nearest tap contact of its substrate or well, the larger of x and y (LU.2 for n diffusion and p tap, LU.3 for p diffusion and n tap)"
    } {
        dict set rules $name [list $value $about]
    }

    proc rule {name} {
        variable rules
        if {![dict exists $rules $name]} {
            error "ascot: no rule named '$name'"
        }
        return [lindex [dict get $rules $name] 0]
    }
}
