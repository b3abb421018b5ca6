# Table of the corner-crossing study, from the logs of signoff sim
#
#   tclsh checks/crossings.tcl --config signoff/crossings.toml --logs build/crossings \
#       --limits "signoff/otanps.limits.toml signoff/otanps.toml" --run TEXT > doc/corner_study.csv
#
# Each crossing has two logs of signoff sim calls at that corner alone, the
# benches in LOGS/CORNER.txt and the offset's mismatch samples in
# LOGS/CORNER.mismatch.txt, so every status in the table is signoff's verdict
# at the crossing. The table lists each row's worst value there as signoff prints
# it. A log that ends early, a row line that does not read, or a crossing
# that judged other rows than the rest stops the table.

package require fileutil

namespace eval crossings {
    variable row_line {^row ([A-Za-z0-9_]+), (met|missed): (\S+) (\S+) \(([^()]+)\) at ([^;]+)(; ([0-9]+) values? from (\S+) to (\S+)(, ([0-9]+) outside)?)?$}
}

proc crossings::text {path} {
    if {![file isfile $path]} {
        error "crossings: $path is missing"
    }
    fileutil::cat $path
}

# The name and cell keys of every [[HEADER]] table of a TOML file, in order
proc crossings::tables {path header} {
    set tables {}
    set inside 0
    foreach line [split [text $path] \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            set inside [expr {$line eq "\[\[$header\]\]"}]
            if {$inside} {
                lappend tables {}
            }
        } elseif {$inside && [regexp {^(name|cell)\s*=\s*"([A-Za-z0-9_]+)"$} $line -> key value]} {
            lset tables end [dict replace [lindex $tables end] $key $value]
        }
    }
    return $tables
}

# Corner names of the study's own [[corner]] tables, in their order
proc crossings::corners {path} {
    set names {}
    foreach table [tables $path corner] {
        if {[dict exists $table name]} {
            lappend names [dict get $table name]
        }
    }
    if {[llength $names] == 0} {
        error "crossings: $path has no corner"
    }
    return $names
}

# Cell of every [[spec]] row in the given files, as a dict
proc crossings::cells {paths} {
    set cells {}
    foreach path $paths {
        foreach table [tables $path spec] {
            if {[dict exists $table name] && [dict exists $table cell] && ![dict exists $cells [dict get $table name]]} {
                dict set cells [dict get $table name] [dict get $table cell]
            }
        }
    }
    if {[dict size $cells] == 0} {
        error "crossings: no rows in $paths"
    }
    return $cells
}

# Rows that one log judged, in its order: name status worst unit limit where values outside
proc crossings::judged {text source} {
    variable row_line
    set lines [split [string trimright $text] \n]
    if {![string match "Not a sign-off.*" [lindex $lines end]]} {
        error "crossings: $source does not end with signoff sim's closing line"
    }
    set rows {}
    foreach line $lines {
        if {![string match "row *" $line]} {
            continue
        }
        if {![regexp $row_line $line -> name status worst unit limit where range count - - - outside]} {
            error "crossings: $source: a row line does not read: $line"
        }
        if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $worst]} {
            error "crossings: $source: row $name has no number for its worst value ($worst)"
        }
        # signoff leaves out the count and range when every value is the same
        if {$range eq ""} {
            set outside [expr {$status eq "met" ? 0 : "all"}]
        } elseif {$outside eq ""} {
            set outside 0
        }
        if {($status eq "met") != ($outside eq "0")} {
            error "crossings: $source: row $name is $status with $outside values outside its limit"
        }
        lappend rows [list $name $status $worst $unit $limit [string trim $where] $count $outside]
    }
    if {[llength $rows] == 0} {
        error "crossings: $source judged no row"
    }
    return $rows
}

proc crossings::csv_field {value} {
    if {[regexp {[",]} $value]} {
        return "\"[string map {\" \"\"} $value]\""
    }
    return $value
}

# The whole table as CSV lines, blocks in the order of their first row
proc crossings::table {config logs limit_files run} {
    set cells [cells $limit_files]
    set names [corners $config]
    set found {}
    set expected {}
    foreach corner $names {
        set rows {}
        foreach log [list $corner.txt $corner.mismatch.txt] {
            set source [file join $logs $log]
            foreach entry [judged [text $source] $source] {
                set name [lindex $entry 0]
                if {[dict exists $rows $name]} {
                    error "crossings: the logs of $corner judge the row $name twice"
                }
                dict set rows $name $entry
            }
        }
        set judged [lsort [dict keys $rows]]
        if {$expected eq ""} {
            set expected $judged
        } elseif {$judged ne $expected} {
            error "crossings: the logs of $corner judged the rows {$judged}, those of the first crossing {$expected}"
        }
        dict set found $corner $rows
    }

    set blocks {}
    foreach row $expected {
        if {![dict exists $cells $row]} {
            error "crossings: row $row has no cell in $limit_files"
        }
    }
    dict for {row cell} $cells {
        if {$row in $expected && ![string match *_twin* $row]} {
            dict lappend blocks $cell $row
        }
    }

    set lines [list "Block,Row,Limit,Crossing,Where,Worst,Unit,Status,Values,Outside,Run"]
    dict for {cell rows} $blocks {
        foreach row $rows {
            foreach corner $names {
                lassign [dict get $found $corner $row] - status worst unit limit where count outside
                lappend lines [join [lmap field [list $cell $row $limit $corner $where $worst $unit $status $count $outside $run] {
                    csv_field $field
                }] ,]
            }
        }
    }
    return $lines
}

proc crossings::main {arguments} {
    set options [dict create --config "" --logs "" --limits "" --run ""]
    if {[llength $arguments] % 2} {
        error "usage: tclsh checks/crossings.tcl --config FILE --logs FOLDER --limits FILES --run TEXT"
    }
    foreach {key value} $arguments {
        if {![dict exists $options $key]} {
            error "crossings: unknown option $key"
        }
        dict set options $key $value
    }
    dict for {key value} $options {
        if {$value eq ""} {
            error "crossings: $key is missing"
        }
    }
    puts [join [table [dict get $options --config] [dict get $options --logs] \
        [dict get $options --limits] [dict get $options --run]] \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
