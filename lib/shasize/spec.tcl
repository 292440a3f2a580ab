# Spec file reader: `name value [unit]` lines, read as data and never evaluated

namespace eval shasize::spec {}

proc shasize::spec::parse {text {where spec}} {
    set spec [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] < 2 || [llength $words] > 3} {
            error "$where:$number: expected 'name value \[unit\]', got '$line'"
        }
        lassign $words name value unit
        if {![regexp {^[a-z][a-z0-9_]*(\.[a-z0-9_]+)+$} $name]} {
            error "$where:$number: bad name '$name'"
        }
        if {![shasize::finite $value]} {
            error "$where:$number: value of $name is not a number: '$value'"
        }
        if {[dict exists $spec $name]} {
            error "$where:$number: $name is given twice"
        }
        dict set spec $name [list [expr {double($value)}] $unit]
    }
    if {[dict size $spec] == 0} {
        error "$where: no entries"
    }
    return $spec
}

proc shasize::spec::read {path} {
    return [parse [shasize::read_file $path] $path]
}

# The number as written in the spec file, in the unit the file gives
proc shasize::spec::get {spec name} {
    if {![dict exists $spec $name]} {
        error "spec has no entry '$name'"
    }
    return [lindex [dict get $spec $name] 0]
}

proc shasize::spec::unit {spec name} {
    if {![dict exists $spec $name]} {
        error "spec has no entry '$name'"
    }
    return [lindex [dict get $spec $name] 1]
}
