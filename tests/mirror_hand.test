# Unit cases for the mirror hand-calculation procs

package require tcltest
namespace import tcltest::*

set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] checks mirror_hand.tcl]

# scratch files under build
set scratch [file join [file dirname $here] build tests mirror_hand]
file mkdir $scratch
configure -tmpdir $scratch

set names {id_p3 gds_p3}

# parse
test parse-1 {reads every name, ngspice exponent style} -body {
    mirror_hand::parse "Doing analysis\nid_p3 = 2.99999E-06\ngds_p3 = 5.01562E-08\n" $names
} -result {id_p3 2.99999e-6 gds_p3 5.01562e-8}

test parse-2 {ignores names it was not asked for} -body {
    dict keys [mirror_hand::parse "vds_in_p3 = 1.2\nid_p3 = 3e-6\ngds_p3 = 5e-8" $names]
} -result {id_p3 gds_p3}

test parse-3 {a missing line is an error} -body {
    mirror_hand::parse "id_p3 = 3e-6\n" $names
} -returnCodes error -result {parse: no line gives gds_p3}

test parse-4 {a name with nothing after it is an error} -body {
    mirror_hand::parse "id_p3 = 3e-6\ngds_p3 =\n" $names
} -returnCodes error -result {parse: gds_p3 = '' is not a number}

test parse-5 {a garbled value is an error} -body {
    mirror_hand::parse "id_p3 = 3e-6\ngds_p3 = 5.0156x-08\n" $names
} -returnCodes error -result {parse: gds_p3 = '5.0156x-08' is not a number}

test parse-6 {nan from a failed expression is an error} -body {
    mirror_hand::parse "id_p3 = nan\ngds_p3 = 5e-8\n" $names
} -returnCodes error -result {parse: id_p3 = 'nan' is not a number}

test parse-7 {trailing text on the line is an error} -body {
    mirror_hand::parse "id_p3 = 3e-6 A\ngds_p3 = 5e-8\n" $names
} -returnCodes error -result {parse: id_p3 = '3e-6 A' is not a number}

test parse-8 {a name printed twice is an error} -body {
    mirror_hand::parse "id_p3 = 3e-6\ngds_p3 = 5e-8\nid_p3 = 15e-6\n" $names
} -returnCodes error -result {parse: id_p3 is printed twice}

test parse-9 {empty output is an error} -body {
    mirror_hand::parse "" $names
} -returnCodes error -result {parse: no line gives id_p3}

# estimate
test estimate-1 {output VDS above the diode gives a positive error} -body {
    format %.4f [mirror_hand::estimate 3e-6 4e-8 0.96 1.65]
} -result 0.9200

test estimate-2 {output VDS below the diode gives a negative error} -body {
    format %.4f [mirror_hand::estimate 15e-6 2e-7 1.70 1.65]
} -result -0.0667

test estimate-3 {equal VDS gives no error} -body {
    mirror_hand::estimate 3e-6 4e-8 1.65 1.65
} -result 0.0

test estimate-4 {zero current is an error} -body {
    mirror_hand::estimate 0 4e-8 0.96 1.65
} -returnCodes error -result {estimate: drain current 0 is not positive}

# agrees, with the limit 0.3 * |simulated| + 0.05
test agrees-1 {inside the limit above} -body {
    mirror_hand::agrees 1.34 1.0
} -result 1

test agrees-2 {just past the limit above} -body {
    mirror_hand::agrees 1.36 1.0
} -result 0

test agrees-3 {inside the limit below} -body {
    mirror_hand::agrees 0.66 1.0
} -result 1

test agrees-4 {just past the limit below} -body {
    mirror_hand::agrees 0.64 1.0
} -result 0

test agrees-5 {just past the limit for a negative value} -body {
    list [mirror_hand::agrees -1.34 -1.0] [mirror_hand::agrees -1.36 -1.0]
} -result {1 0}

test agrees-6 {a factor of two either way fails} -body {
    list [mirror_hand::agrees 2.0 1.0] [mirror_hand::agrees 0.5 1.0]
} -result {0 0}

test agrees-7 {a wrong sign fails} -body {
    mirror_hand::agrees -0.7 0.7
} -result 0

test agrees-8 {the floor covers values near zero} -body {
    list [mirror_hand::agrees 0.04 -0.008] [mirror_hand::agrees 0.06 -0.008]
} -result {1 0}

test agrees-9 {unequal values in both orders, the limit follows the simulated value} -body {
    list [mirror_hand::agrees 1.0 0.7] [mirror_hand::agrees 0.7 1.0]
} -result {0 1}

# model_lines
set library [makeFile {
* test library
.lib tt
.param corner_factor=1
.include "models/fet.spice"
.lib shared.lib.spice common
.endl tt

.lib ss
.include models/ss.spice
.endl ss
} models.lib.spice]
makeFile {
.lib common
.include common.spice
.endl common
} shared.lib.spice
set folder [file dirname [file normalize $library]]

test model_lines-1 {writes out nested sections with whole paths} -body {
    mirror_hand::model_lines $library tt
} -result [list .param\ corner_factor=1 ".include $folder/models/fet.spice" ".include $folder/common.spice"]

test model_lines-2 {stops at the end of its own section} -body {
    mirror_hand::model_lines $library ss
} -result [list ".include $folder/models/ss.spice"]

test model_lines-3 {a missing section is an error} -body {
    mirror_hand::model_lines $library ff
} -returnCodes error -match glob -result {model_lines: * has no section ff}

removeFile models.lib.spice
removeFile shared.lib.spice

cleanupTests
