# Small helpers shared by every part of shasize

namespace eval shasize {}

# Kit root, refusing a kit that is not installed on this machine
proc shasize::kit_root {{kit ihp-sg13g2}} {
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory [file join $path libs.tech ngspice]]} {
        error "kit '$kit' is not installed under $::env(PDK_ROOT)"
    }
    return $path
}

proc shasize::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

proc shasize::write_file {path text} {
    file mkdir [file dirname $path]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# A finite number: Tcl reads inf and nan as doubles, so they are refused here
proc shasize::finite {value} {
    if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
        return 0
    }
    return [expr {$number == $number && $number > -Inf && $number < Inf}]
}

# A number as a Tcl double, or an error naming where it came from
proc shasize::number {value where} {
    if {![finite $value]} {
        error "$where: '$value' is not a number"
    }
    return [expr {double($value)}]
}

# Command options as a dict from their defaults; an odd count or an unknown option fails
proc shasize::command_options {arguments defaults usage} {
    if {[llength $arguments] % 2} {
        error "usage: $usage"
    }
    set options $defaults
    foreach {key value} $arguments {
        if {![dict exists $defaults $key]} {
            error "unknown option '$key' (known: [join [dict keys $defaults] {, }])"
        }
        dict set options $key $value
    }
    return $options
}
