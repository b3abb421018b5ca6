# Datasheet of the library's blocks, typed out from one sign-off run
#
# The run folder is signoff's build/signoff/NAME (spec/table.md,
# spec/values.csv and report.json). Any input that cannot be read in full
# stops the generator, and no page is written.

package require csv
package require json
source [file join [file dirname [file dirname [file normalize [info script]]]] layout pins.tcl]

namespace eval datasheet {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable table_header {| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |}
    variable values_header {row where value unit netlist}

    # pictures under doc/pictures and what they show; the curves are drawn at
    # tt and at the corner of the largest bilinear error
    variable curve_row bilinear_error
    variable pictures {
        transfer_vw.png  {Iout against Vw at the five Vin of the bilinear grid, on the extracted multiplier at tt and at %s}
        transfer_vin.png {Iout against Vin at five Vw, on the extracted multiplier at tt and at %s}
        layout_synapse.png {the synapse tile}
        layout_multiplier.png {the multiplier, one synapse on the neuron}
        layout_row5_hold.png {row5_hold, five synapses with their hold cells on one neuron}
    }

    # the efficiency of the translinear multiplier in "Low Power Design
    # Techniques and Neural Applications: translinear primitive cells",
    # section "Results (measurements)"
    variable published {mcps_per_mw 740 mcps_per_mm2 133}

    # points that a row's bench leaves out, printed beside the row
    variable bandwidth_points "taken at Vin of 1.60, 1.65 and 1.70 V, so the ends of the input range (1.55 and 1.75 V) are not covered"
    variable row_notes [list bandwidth $bandwidth_points]
}

proc datasheet::read_file {path what} {
    if {![file isfile $path]} {
        error "$what $path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    if {[string trim $text] eq ""} {
        error "$what $path is empty"
    }
    return $text
}

proc datasheet::is_number {text} {
    variable number
    regexp $number $text
}

# configuration

# One TOML value on one line: a string, a number, true or false, or an array
# or inline table on that line, kept as written.
proc datasheet::toml_value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"\\]*)"\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^(true|false)\s*(#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([-+0-9.eE]+)\s*(#.*)?$} $text -> value] && [is_number $value]} {
        return $value
    }
    if {[regexp {^(\[[^\]\[]*\]|\{[^\}\{]*\})\s*(#.*)?$} $text -> value]} {
        return $value
    }
    error "$where: cannot read the value '$text'"
}

# The [[spec]], [[corner]], [[goal]] and [[cell]] tables of a configuration
# and of the file it includes. Other tables are passed over unread, but every
# line of these four must parse. Rows of an included file are the
# specification's, the rest the project's own.
proc datasheet::read_config {path {origin own}} {
    set lines [split [read_file $path configuration] \n]
    set records {}
    set kind ""
    set record {}
    set count 0
    foreach line $lines {
        incr count
        set where "$path:$count"
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[?([A-Za-z_.]+)\]\]?\s*(#.*)?$} $line -> table]} {
            if {$kind ne ""} {
                lappend records [list $kind $record]
            }
            set kind [expr {$table in {spec corner goal cell} && [string match {\[\[*} $line] ? $table : ""}]
            set record [dict create origin $origin]
            continue
        }
        if {$kind eq ""} {
            if {[regexp {^include\s*=\s*(.*)$} $line -> value]} {
                set included [toml_value $value $where]
                foreach item [read_config $included specification] {
                    lappend records $item
                }
            }
            continue
        }
        if {![regexp {^([A-Za-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$where: cannot read the line '$line'"
        }
        dict set record $key [toml_value $value $where]
    }
    if {$kind ne ""} {
        lappend records [list $kind $record]
    }
    return $records
}

proc datasheet::config_part {records kind} {
    set part {}
    foreach item $records {
        lassign $item name record
        if {$name eq $kind} {
            lappend part $record
        }
    }
    return $part
}

# sign-off results

proc datasheet::read_table {path} {
    variable table_header
    set lines [split [string trim [read_file $path "spec table"]] \n]
    if {[string trim [lindex $lines 0]] ne $table_header} {
        error "$path: the first line is not signoff's table header"
    }
    if {![regexp {^\|(---\|){8}$} [string trim [lindex $lines 1]]]} {
        error "$path:2: no header rule under the table header"
    }
    set rows {}
    set count 2
    foreach line [lrange $lines 2 end] {
        incr count
        set line [string trim $line]
        if {![regexp {^\|(.*)\|$} $line -> inner]} {
            error "$path:$count: cannot read the line '$line'"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {[llength $cells] != 8} {
            error "$path:$count: [llength $cells] cells where the table has 8"
        }
        lassign $cells about limit worst unit where least greatest status
        foreach value [list $worst $least $greatest] {
            if {![is_number $value]} {
                error "$path:$count: '$value' is not a number"
            }
        }
        if {$unit eq ""} {
            error "$path:$count: the row '$about' gives its value without a unit"
        }
        if {![regexp {^(met|missed)( on the schematic)?( \(stretch\))?$} $status]} {
            error "$path:$count: unknown status '$status'"
        }
        if {[dict exists $rows $about]} {
            error "$path:$count: the row '$about' is given twice"
        }
        dict set rows $about [dict create limit $limit worst $worst unit $unit \
            where $where least $least greatest $greatest status $status]
    }
    return $rows
}

proc datasheet::read_values {path} {
    variable values_header
    set lines [split [string trim [read_file $path "spec values"]] \n]
    if {[csv::split [string trim [lindex $lines 0]]] ne $values_header} {
        error "$path: the first line is not signoff's values header"
    }
    set values {}
    set count 1
    foreach line [lrange $lines 1 end] {
        incr count
        set line [string trim $line]
        if {![csv::iscomplete $line] || [catch {csv::split $line} fields] || [llength $fields] != 5} {
            error "$path:$count: cannot read the line '$line'"
        }
        lassign $fields row where value unit netlist
        if {$row eq "" || $where eq "" || $netlist eq ""} {
            error "$path:$count: cannot read the line '$line'"
        }
        if {![is_number $value]} {
            error "$path:$count: '$value' is not a number"
        }
        if {$unit eq ""} {
            error "$path:$count: the value of $row at $where has no unit"
        }
        dict lappend values $row [dict create where $where value $value unit $unit]
    }
    return $values
}

proc datasheet::read_report {path} {
    set text [read_file $path report]
    if {[catch {json::json2dict $text} report]} {
        error "$path: not a readable report ($report)"
    }
    foreach key {figures verdict version} {
        if {![dict exists $report $key]} {
            error "$path: the report has no '$key'"
        }
    }
    return $report
}

proc datasheet::figure {report name} {
    if {![dict exists $report figures $name]} {
        error "the report has no figure $name"
    }
    set value [dict get $report figures $name]
    if {![is_number $value]} {
        error "the report's figure $name is '$value', not a number"
    }
    return $value
}

# The pins of a LEF macro in order, each with direction, use and first layer
proc datasheet::read_lef {path} {
    set text [read_file $path LEF]
    if {![regexp {\n\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> width height] \
            || ![is_number $width] || ![is_number $height]} {
        error "$path: no SIZE line"
    }
    # Pins are read line by line, because a pattern with a back reference
    # to the pin's name takes Tcl's regexp seconds on a 4 kB abstract.
    set bodies {}
    set name ""
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        if {$name eq ""} {
            if {[lindex $words 0] eq "PIN" && [llength $words] >= 2} {
                set name [lindex $words 1]
                set body [join [lrange $words 2 end]]
            }
        } elseif {[lindex $words 0] eq "END" && [lindex $words 1] eq $name} {
            lappend bodies $name $body
            set name ""
        } else {
            append body \n $line
        }
    }

    set pins {}
    foreach {name body} $bodies {
        set details {}
        foreach {key pattern} {direction {DIRECTION\s+(\S+)\s*;} use {USE\s+(\S+)\s*;} layer {LAYER\s+(\S+)\s*;}} {
            if {![regexp $pattern $body -> value]} {
                error "$path: pin $name has no [string toupper $key]"
            }
            dict set details $key [string tolower $value]
        }
        dict set pins $name $details
    }
    if {[dict size $pins] == 0} {
        error "$path: no pins"
    }
    return [dict create width $width height $height pins $pins]
}

# Rows of the paper's steering stand apart from the project's own
proc datasheet::origin {spec} {
    if {[dict exists $spec cell] && [dict get $spec cell] in {multiplier_published otanps_published}} {
        return published
    }
    dict get $spec origin
}

# limits and worst values

proc datasheet::limits {spec} {
    set min [expr {[dict exists $spec min] ? [dict get $spec min] : ""}]
    set max [expr {[dict exists $spec max] ? [dict get $spec max] : ""}]
    if {$min eq "" && $max eq ""} {
        error "row [dict get $spec name] has no limit"
    }
    list $min $max
}

# Distance inside the limits, negative past them
proc datasheet::margin {value min max} {
    set margins {}
    if {$min ne ""} {
        lappend margins [expr {$value - $min}]
    }
    if {$max ne ""} {
        lappend margins [expr {$max - $value}]
    }
    tcl::mathfunc::min {*}$margins
}

# The value of least margin and where it was taken; the first of equal ones
proc datasheet::worst {values min max} {
    if {[llength $values] == 0} {
        error "no values"
    }
    set chosen ""
    foreach item $values {
        set margin [margin [dict get $item value] $min $max]
        if {$chosen eq "" || $margin < [dict get $chosen margin]} {
            set chosen [dict replace $item margin $margin]
        }
    }
    return $chosen
}

# The corner part of a where, without the Monte Carlo note
proc datasheet::corner_of {where} {
    lindex [split $where ,] 0
}

proc datasheet::at_corner {values corner} {
    lmap item $values {expr {[corner_of [dict get $item where]] eq $corner ? $item : [continue]}}
}

proc datasheet::limit_text {min max} {
    if {$min ne "" && $max ne ""} {
        return "[show $min] to [show $max]"
    }
    if {$min ne ""} {
        return "at least [show $min]"
    }
    return "at most [show $max]"
}

# The table's limit in numbers, to hold it to the configuration
proc datasheet::table_limits {text} {
    set min ""
    set max ""
    foreach part [split $text ,] {
        set part [string trim $part]
        if {[regexp {^at least (\S+)$} $part -> value] && [is_number $value]} {
            set min $value
        } elseif {[regexp {^at most (\S+)$} $part -> value] && [is_number $value]} {
            set max $value
        } else {
            error "cannot read the limit '$text'"
        }
    }
    list $min $max
}

proc datasheet::same {a b} {
    expr {$a eq $b || ($a ne "" && $b ne "" && abs($a - $b) <= 1e-9 * max(abs($a), abs($b), 1e-30))}
}

# Five significant figures, as the table prints them
proc datasheet::close_to_printed {value printed} {
    expr {abs($value - $printed) <= 1e-4 * max(abs($value), abs($printed)) + 1e-12}
}

proc datasheet::show {value} {
    if {$value eq ""} {
        return "n/a"
    }
    set text [format %.5g $value]
    if {[string match *e* $text]} {
        return $text
    }
    if {[string first . $text] >= 0} {
        set text [string trimright [string trimright $text 0] .]
    }
    return $text
}

# One line of the datasheet for each row of the configuration, checked
# against the table: the same limit, and a worst value and corner that the
# values hold.
proc datasheet::rows {specs table values} {
    set lines {}
    foreach spec $specs {
        foreach key {name about} {
            if {![dict exists $spec $key]} {
                error "a row of the configuration has no $key"
            }
        }
        set name [dict get $spec name]
        set about [dict get $spec about]
        if {![dict exists $table $about]} {
            error "row $name is missing from the spec table"
        }
        if {![dict exists $values $name]} {
            error "row $name has no values"
        }
        set printed [dict get $table $about]
        lassign [limits $spec] min max
        lassign [table_limits [dict get $printed limit]] table_min table_max
        if {![same $min $table_min] || ![same $max $table_max]} {
            error "row $name: the table's limit '[dict get $printed limit]' is not the configuration's"
        }
        set unit [dict get $printed unit]
        if {[dict exists $spec unit] && [dict get $spec unit] ne $unit} {
            error "row $name: the table gives $unit where the configuration gives [dict get $spec unit]"
        }
        set row_values [dict get $values $name]
        foreach item $row_values {
            if {[dict get $item unit] ne $unit} {
                error "row $name: a value in [dict get $item unit] where the table gives $unit"
            }
        }

        set worst [worst $row_values $min $max]
        if {![close_to_printed [dict get $worst value] [dict get $printed worst]]} {
            error "row $name: the values' worst [dict get $worst value] is not the table's [dict get $printed worst]"
        }
        set corners {}
        foreach item $row_values {
            if {[same [dict get $item value] [dict get $worst value]]} {
                lappend corners [dict get $item where]
            }
        }
        if {[dict get $printed where] ni $corners} {
            error "row $name: the table's worst is at [dict get $printed where], where the values do not reach it"
        }

        set typical ""
        set at_tt [at_corner $row_values tt]
        if {[llength $at_tt] > 0} {
            set typical [dict get [worst $at_tt $min $max] value]
        }

        set margin [dict get $worst margin]
        set met [string match met* [dict get $printed status]]
        if {$met != ($margin >= 0)} {
            error "row $name: the margin [show $margin] and the status '[dict get $printed status]' disagree"
        }
        lappend lines [dict create name $name about $about unit $unit \
            limit [limit_text $min $max] typical $typical worst [dict get $worst value] \
            where [dict get $worst where] margin $margin status [dict get $printed status] \
            stretch [expr {[dict exists $spec stretch] && [dict get $spec stretch] eq "true"}] \
            origin [origin $spec] values $row_values min $min max $max]
    }

    set known [lmap spec $specs {dict get $spec about}]
    foreach about [dict keys $table] {
        if {$about ni $known} {
            error "the spec table's row '$about' is not in the configuration"
        }
    }
    return $lines
}

# Twice the bandwidth per synapse power and per synapse area, from the rows'
# worst values at tt and the tile's area
proc datasheet::efficiency {rows area_um2} {
    set found {}
    foreach row $rows {
        set name [dict get $row name]
        if {$name ni {bandwidth supply_current}} {
            continue
        }
        if {[dict get $row typical] eq ""} {
            error "row $name has no value at tt"
        }
        dict set found $name [dict get $row typical]
        dict set found $name.unit [dict get $row unit]
    }
    foreach {name unit} {bandwidth MHz supply_current uA} {
        if {![dict exists $found $name]} {
            error "no row $name for the efficiency"
        }
        if {[dict get $found $name.unit] ne $unit} {
            error "row $name is in [dict get $found $name.unit], not $unit"
        }
    }
    set rate [expr {2 * [dict get $found bandwidth]}]
    set power_mw [expr {[dict get $found supply_current] * 3.3 / 1000.0}]
    set area_mm2 [expr {$area_um2 / 1e6}]
    dict create rate $rate power_mw $power_mw area_mm2 $area_mm2 \
        mcps_per_mw [expr {$rate / $power_mw}] mcps_per_mm2 [expr {$rate / $area_mm2}]
}

# the page

proc datasheet::markdown_row {cells} {
    return "| [join $cells { | }] |"
}

# A page without its measured numbers and the commit: the rows, limits,
# units and statuses, the blocks and their pins. Two whole runs of one design
# print some values apart in the last digit, so the committed page is held to
# a new run by this part alone.
proc datasheet::skeleton {text} {
    set kept {
        "Binding rows of the specification" {0 1 6 7}
        "Stretch rows of the specification" {0 1 6 7}
        "Own binding rows" {0 1 6 7}
        "Own stretch rows" {0 1 6 7}
        "The published steering, for comparison" {0 1 6 7}
        "Efficiency" {0 3}
        "Worst value at each corner" {0}
        "Run" {0 1}
    }
    set section ""
    set lines {}
    foreach line [split $text \n] {
        if {[regexp {^## (.*)$} $line -> section]} {
            lappend lines $line
            continue
        }
        if {![dict exists $kept $section] || ![regexp {^\|(.*)\|$} $line -> inner]} {
            lappend lines $line
            continue
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]
        if {$section eq "Run" && [lindex $cells 0] eq "Commit"} {
            continue
        }
        lappend lines [markdown_row [lmap column [dict get $kept $section] {lindex $cells $column}]]
    }
    return [join $lines \n]
}

proc datasheet::row_table {rows} {
    variable row_notes
    set lines [list [markdown_row {Row Limit {Worst at tt} Worst {Worst corner} Margin Unit Status}]]
    lappend lines [markdown_row [lrepeat 8 ---]]
    foreach row $rows {
        set text "[dict get $row about] (`[dict get $row name]`)"
        if {[dict exists $row_notes [dict get $row name]]} {
            append text ", [dict get $row_notes [dict get $row name]]"
        }
        lappend lines [markdown_row [list $text \
            [dict get $row limit] [show [dict get $row typical]] [show [dict get $row worst]] \
            [dict get $row where] [show [dict get $row margin]] [dict get $row unit] [dict get $row status]]]
    }
    return $lines
}

# The rows of a run, each held to the configuration
proc datasheet::run_rows {run_dir config_path} {
    set records [read_config $config_path]
    set specs [config_part $records spec]
    if {[llength $specs] == 0} {
        error "$config_path: no rows"
    }
    set table [read_table [file join $run_dir spec table.md]]
    set values [read_values [file join $run_dir spec values.csv]]
    list $records [rows $specs $table $values]
}

proc datasheet::worst_corner {rows name} {
    foreach row $rows {
        if {[dict get $row name] eq $name} {
            return [corner_of [dict get $row where]]
        }
    }
    error "no row $name"
}

proc datasheet::page {run_dir config_path commit command picture_dir} {
    variable pictures
    variable published
    variable bandwidth_points
    variable curve_row

    lassign [run_rows $run_dir $config_path] records rows
    set corners [config_part $records corner]
    set report [read_report [file join $run_dir report.json]]
    set curve_corner [worst_corner $rows $curve_row]

    foreach file [dict keys $pictures] {
        if {![file isfile [file join $picture_dir $file]]} {
            error "picture [file join $picture_dir $file] is missing"
        }
    }

    set lines [list "*Generated by `tclsh doc/datasheet.tcl` from the sign-off run named at the end. Edit the generator, not this page.*" ""]
    lappend lines "# ascot-tiles datasheet" ""
    lappend lines "The library's blocks are the OTANPS synapse tile, the neuron that sums up to five of them, and the weight-hold cell that keeps a synapse's weight on a MIM capacitor. Each row below was measured by signoff on the extracted layout at every corner, unless its status says the schematic. The worst value is the one of least margin, and the margin is its distance inside the limit (negative when missed)." ""

    # operating conditions
    set processes {}
    set temps {}
    set supplies {}
    foreach corner $corners {
        foreach {key list} {process processes temp temps vdd supplies} {
            if {![dict exists $corner $key]} {
                error "corner [dict get $corner name] has no $key"
            }
            if {[dict get $corner $key] ni [set $list]} {
                lappend $list [dict get $corner $key]
            }
        }
    }
    lappend lines "## Operating conditions" ""
    lappend lines [markdown_row {Quantity Value}] [markdown_row {--- ---}]
    lappend lines [markdown_row [list "VDD" "[join $supplies {, }] V, and 3.0 and 3.6 V at the supply-end rows. Above about 3.4 V at ff -40 C, and at 3.6 V at fs -40 C, the supply current exceeds 12 uA (page \"Corner-crossing study\")"]]
    lappend lines [markdown_row {VREF "1.65 V, held by the user"}]
    lappend lines [markdown_row {"Vin" "1.55 to 1.75 V"}]
    lappend lines [markdown_row {"Vw" "0 V to VDD (a held weight can never exceed VDD)"}]
    lappend lines [markdown_row [list "Process corners" [join $processes {, }]]]
    lappend lines [markdown_row [list "Temperature" "[join $temps {, }] C"]]
    lappend lines [markdown_row [list "Corners" [join [lmap corner $corners {dict get $corner name}] {, }]]]
    lappend lines ""

    # blocks
    lappend lines "## Blocks" ""
    lappend lines "The size is the LEF abstract's, and the area is signoff's bounding box of the layout." ""
    lappend lines [markdown_row {Block {Size (um)} {Area (um2)} Pins}] [markdown_row {--- --- --- ---}]
    set abstracts {}
    foreach cell [config_part $records cell] {
        if {[dict exists $cell lef]} {
            set block [dict get $cell name]
            set abstract [read_lef [dict get $cell lef]]
            dict set abstracts $block $abstract
            lappend lines [markdown_row [list $block "[dict get $abstract width] x [dict get $abstract height]" \
                [format %.0f [figure $report $block.area_um2]] [join [dict keys [dict get $abstract pins]] { }]]]
        }
    }
    if {[dict size $abstracts] == 0} {
        error "$config_path: no cell has a LEF"
    }
    lappend lines ""
    foreach block [dict keys $abstracts] {
        lappend lines "### Pins of $block" ""
        lappend lines [markdown_row {Pin Direction Use Layer Function}] [markdown_row {--- --- --- --- ---}]
        dict for {name pin} [dict get $abstracts $block pins] {
            lappend lines [markdown_row [list $name [dict get $pin direction] [dict get $pin use] \
                [dict get $pin layer] [lindex [pins::lookup $block $name] 2]]]
        }
        lappend lines ""
    }

    # rows
    set groups {
        {specification 0 "Binding rows of the specification"}
        {specification 1 "Stretch rows of the specification"}
        {own 0 "Own binding rows"}
        {own 1 "Own stretch rows"}
        {published 1 "The published steering, for comparison"}
    }
    foreach group $groups {
        lassign $group origin stretch title
        set chosen [lmap row $rows {
            expr {[dict get $row origin] eq $origin && [dict get $row stretch] == $stretch ? $row : [continue]}
        }]
        if {$origin eq "published"} {
            lappend lines "## $title" ""
            lappend lines "The paper's own steering is kept as a schematic and run on the same benches, so that the comparison with \"OTANPS synapse linear relation multiplier circuit\" is measured. These rows gate nothing." ""
            lappend lines {*}[row_table $chosen] ""
            continue
        }
        if {[llength $chosen] == 0} {
            continue
        }
        lappend lines "## $title" ""
        lappend lines {*}[row_table $chosen] ""
    }

    # efficiency
    set typical [efficiency $rows [figure $report synapse.area_um2]]
    lappend lines "## Efficiency" ""
    lappend lines "One synapse computes 2 f-3dB connections per second. The goals of the run take the worst bandwidth and the worst supply current, which come from different corners, and the typical column takes both at tt. The bandwidth is $bandwidth_points. The translinear multiplier of \"Low Power Design Techniques and Neural Applications: translinear primitive cells\" (section \"Results (measurements)\") is quoted for comparison." ""
    lappend lines [markdown_row {Figure {Worst (goals)} {At tt} {Translinear multiplier}}] [markdown_row {--- --- --- ---}]
    lappend lines [markdown_row [list "MCPS per mW" [show [figure $report efficiency_mcps_per_mw]] \
        [show [dict get $typical mcps_per_mw]] [dict get $published mcps_per_mw]]]
    lappend lines [markdown_row [list "MCPS per mm2" [show [figure $report efficiency_mcps_per_mm2]] \
        [show [dict get $typical mcps_per_mm2]] [dict get $published mcps_per_mm2]]]
    lappend lines ""

    # corners
    set names [lmap corner $corners {dict get $corner name}]
    lappend lines "## Worst value at each corner" ""
    lappend lines "Rows measured at every corner of the specification, binding rows first. Rows taken at other points (the supply-end rows and the area) are in the tables above only." ""
    lappend lines [markdown_row [concat Row $names]] [markdown_row [lrepeat [expr {[llength $names] + 1}] ---]]
    foreach row [lsort -command {apply {{a b} {expr {[dict get $a stretch] - [dict get $b stretch]}}}} $rows] {
        set cells [list "[dict get $row name] ([dict get $row unit])"]
        set complete 1
        foreach name $names {
            set at [at_corner [dict get $row values] $name]
            if {[llength $at] == 0} {
                set complete 0
                break
            }
            lappend cells [show [dict get [worst $at [dict get $row min] [dict get $row max]] value]]
        }
        if {$complete} {
            lappend lines [markdown_row $cells]
        }
    }
    lappend lines ""

    # pictures
    lappend lines "## Pictures" ""
    foreach {file text} $pictures {
        set text [format $text $curve_corner]
        lappend lines "!\[$text\](pictures/$file)" "" "*[string toupper [string index $text 0]][string range $text 1 end].*" ""
    }

    # run
    lappend lines "## Run" ""
    lappend lines [markdown_row {Item Value}] [markdown_row {--- ---}]
    lappend lines [markdown_row [list Commit $commit]]
    lappend lines [markdown_row [list Command "`$command`"]]
    lappend lines [markdown_row [list signoff [dict get $report version]]]
    lappend lines [markdown_row [list Verdict [dict get $report verdict]]]
    return [join $lines \n]\n
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    set usage "usage: tclsh doc/datasheet.tcl --run DIR --config FILE --pictures DIR --commit ID --command TEXT --out FILE
       tclsh doc/datasheet.tcl --run DIR --config FILE --worst-corner ROW
       tclsh doc/datasheet.tcl --skeleton PAGE"
    set options {}
    foreach {key value} $::argv {
        if {$key ni {--run --config --pictures --commit --command --out --worst-corner --skeleton} || $value eq ""} {
            puts stderr $usage
            exit 2
        }
        dict set options [string range $key 2 end] $value
    }
    if {[dict keys $options] eq "skeleton"} {
        if {[catch {datasheet::skeleton [datasheet::read_file [dict get $options skeleton] datasheet]} text]} {
            puts stderr "datasheet: $text"
            exit 1
        }
        puts $text
        exit 0
    }
    if {[lsort [dict keys $options]] eq {config run worst-corner}} {
        if {[catch {
            lassign [datasheet::run_rows [dict get $options run] [dict get $options config]] - rows
            datasheet::worst_corner $rows [dict get $options worst-corner]
        } corner]} {
            puts stderr "datasheet: $corner"
            exit 1
        }
        puts $corner
        exit 0
    }
    if {[dict size $options] != 6 || [dict exists $options worst-corner] || [dict exists $options skeleton]} {
        puts stderr $usage
        exit 2
    }
    dict with options {
        if {[catch {datasheet::page $run $config $commit $command $pictures} text]} {
            puts stderr "datasheet: $text"
            exit 1
        }
        set channel [open $out w]
        puts -nonewline $channel $text
        close $channel
        puts "datasheet: wrote $out"
    }
}
