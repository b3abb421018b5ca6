# Reader of the primitive parameter grid, for the layout build (Magic) and the netlist typer (tclsh)

namespace eval grid {
    # primitive, its parameter count (least, most) and each parameter's kind
    variable primitives {
        device       {4 4 {type size size count}}
        mirror       {6 6 {type size size count count order}}
        pair_cc      {5 5 {type size size count count}}
        device_array {5 5 {type size size count connection}}
        guard_ring   {2 3 {kind box size}}
    }
}

proc grid::check_value {kind value} {
    switch -- $kind {
        type {set good [expr {$value in {n p}}]}
        kind {set good [expr {$value in {ptap ntap}}]}
        size {set good [expr {[string is double -strict $value] && $value > 0}]}
        count {set good [expr {[string is integer -strict $value] && $value >= 1}]}
        order {set good [expr {$value in {in_top out_top}}]}
        connection {set good [expr {$value in {series parallel}}]}
        box {
            set good [expr {[llength $value] == 4}]
            foreach number $value {
                if {![string is double -strict $number]} {set good 0}
            }
        }
    }
    return $good
}

# Sets of a table file as a list of {name primitive parameters}, in file order.
# Any line that is not a well-formed set stops the read.
proc grid::read {path} {
    variable primitives
    if {![file isfile $path]} {
        error "grid: table $path is missing"
    }
    set grid_sets ""
    if {[catch {source $path} message]} {
        error "grid: table $path does not read as Tcl: $message"
    }
    if {[string trim $grid_sets] eq ""} {
        error "grid: table $path sets no grid_sets"
    }

    set sets {}
    set names {}
    set number 0
    foreach line [split $grid_sets \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[catch {llength $line}]} {
            error "grid: line $number of grid_sets is not a Tcl list: $line"
        }
        set parameters [lassign $line name primitive]
        if {![dict exists $primitives $primitive]} {
            error "grid: line $number of grid_sets names an unknown primitive '$primitive'"
        }
        if {![regexp "^grid_${primitive}_\[1-9\]\[0-9\]*\$" $name]} {
            error "grid: line $number of grid_sets: cell name '$name' is not grid_${primitive}_N"
        }
        if {$name in $names} {
            error "grid: line $number of grid_sets: cell $name is named twice"
        }
        lassign [dict get $primitives $primitive] least most kinds
        set count [llength $parameters]
        if {$count < $least || $count > $most} {
            error "grid: line $number of grid_sets: $primitive takes $least to $most parameters, $name has $count"
        }
        foreach value $parameters kind [lrange $kinds 0 [expr {$count - 1}]] {
            if {![check_value $kind $value]} {
                error "grid: line $number of grid_sets: '$value' is not a $kind for $name"
            }
        }
        lappend names $name
        lappend sets [list $name $primitive $parameters]
    }
    return $sets
}
