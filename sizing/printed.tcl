# Strict reader of the "name = number" lines that our decks print

namespace eval printed {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Every name must be printed exactly once with a number. A missing or
# garbled line is an error, never a zero, so a broken deck cannot pass.
proc printed::values {text names} {
    variable number
    set values [dict create]

    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=(.*)$} $line -> name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        set value [string trim $value]
        if {[dict exists $values $name]} {
            error "$name is printed twice"
        }
        if {![regexp $number $value]} {
            error "$name = '$value' is not a number"
        }
        dict set values $name [expr {double($value)}]
    }

    foreach name $names {
        if {![dict exists $values $name]} {
            error "no line gives $name"
        }
    }
    return $values
}
