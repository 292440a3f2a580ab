# ngspice runs in folders of their own, with the results read back as data

namespace eval shasize::ngspice {
    variable deck_name deck.sp
    variable log_name ngspice.log

    # Lines of the log that make a run fail. Gmin and source stepping print
    # "failed" on the way to a good operating point, so those are let through.
    # An operating point found only by the transient fallback is refused, because it
    # can leave a node held by picoamperes hundreds of millivolts from its true value.
    variable fatal_patterns {
        {Transient op started}
        {Error}
        {error:}
        {no such vector}
        {could not find}
        {is not available}
        {failed}
        {aborted}
        {[Tt]imestep too small}
        {too many args}
    }
    variable benign_patterns {
        {stepping failed}
    }
}

proc shasize::ngspice::kit_spiceinit {kit} {
    set path [file join [shasize::kit_root $kit] libs.tech ngspice .spiceinit]
    if {![file readable $path]} {
        error "kit '$kit' has no ngspice .spiceinit at $path"
    }
    return $path
}

# One thread in every run, added after .control when the deck does not say it
proc shasize::ngspice::single_thread {text} {
    set lines [split $text \n]
    set control -1
    set index 0
    foreach line $lines {
        if {[regexp -nocase {^\s*set\s+num_threads\s*=\s*(\S+)} $line -> count]} {
            if {$count ne "1"} {
                error "deck asks for num_threads=$count, but every run must use one thread"
            }
            return $text
        }
        if {$control < 0 && [regexp -nocase {^\s*\.control\s*$} $line]} {
            set control $index
        }
        incr index
    }
    if {$control < 0} {
        error "deck has no .control section to hold 'set num_threads=1'"
    }
    return [join [linsert $lines [expr {$control + 1}] "set num_threads=1"] \n]
}

proc shasize::ngspice::parse_options {arguments defaults} {
    set options $defaults
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {[string index $name 0] ne "-" || ![dict exists $defaults $key]} {
            error "unknown option '$name' (known: [join [lmap k [dict keys $defaults] {string cat - $k}] {, }])"
        }
        dict set options $key $value
    }
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    return $options
}

# Write the deck and start ngspice in the background; returns the channel
proc shasize::ngspice::start {folder text args} {
    variable deck_name
    variable log_name
    set options [parse_options $args {kit ihp-sg13g2}]
    set kit [dict get $options kit]

    set spiceinit [kit_spiceinit $kit]
    if {[auto_execok ngspice] eq ""} {
        error "ngspice is not on PATH"
    }
    set text [single_thread $text]

    file mkdir $folder
    file delete -force [file join $folder $log_name]
    shasize::write_file [file join $folder $deck_name] $text
    file copy -force $spiceinit [file join $folder .spiceinit]

    # ngspice reads .spiceinit from its working folder, and the kit's file
    # finds the models through PDK, which the machine may set to another kit.
    set here [pwd]
    set saved [expr {[info exists ::env(PDK)] ? $::env(PDK) : ""}]
    set ::env(PDK) $kit
    try {
        cd $folder
        set channel [open |[list ngspice -b $deck_name 2>@1] r]
    } finally {
        cd $here
        if {$saved eq ""} {
            unset -nocomplain ::env(PDK)
        } else {
            set ::env(PDK) $saved
        }
    }

    variable output
    variable ended
    set output($channel) ""
    set ended($channel) 0
    fconfigure $channel -blocking 0 -translation lf
    fileevent $channel readable [list shasize::ngspice::collect $channel]
    return $channel
}

# Output arrives through the event loop, so runs can go in parallel
proc shasize::ngspice::collect {channel} {
    variable output
    variable ended
    variable finished
    append output($channel) [read $channel]
    if {[eof $channel]} {
        fileevent $channel readable {}
        set ended($channel) 1
        set finished $channel
    }
}

# Wait for a run started by start, then check its log and read its results
proc shasize::ngspice::finish {folder channel} {
    variable log_name
    variable output
    variable ended
    fconfigure $channel -blocking 1
    fileevent $channel readable {}
    append output($channel) [read $channel]
    set text $output($channel)
    unset output($channel) ended($channel)

    set status 0
    try {
        close $channel
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } trap CHILDKILLED {message options} {
        set status "killed by [lindex [dict get $options -errorcode] 2]"
    }
    set log [file join $folder $log_name]
    shasize::write_file $log $text
    return [read_log $log $status]
}

proc shasize::ngspice::run {folder text args} {
    return [finish $folder [start $folder $text {*}$args]]
}

# Runs in parallel, JOBS at a time, each ngspice on one thread in a folder of its own. RUNS is a
# dict key -> {folder text}. DONE, when given, is a command prefix called with the key, the folder,
# the run's results and its seconds as each run ends, in the event loop. Returns key -> results; a run that
# fails, or whose DONE fails, is reported with the others once every run has ended.
proc shasize::ngspice::run_all {runs jobs {done {}} args} {
    set waiting [dict keys $runs]
    set running [dict create]
    set results [dict create]
    set failures {}
    while {[llength $waiting] || [dict size $running]} {
        while {[llength $waiting] && [dict size $running] < $jobs} {
            set key [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
            lassign [dict get $runs $key] folder text
            file delete -force $folder
            dict set running [start $folder $text {*}$args] [list $key $folder [clock milliseconds]]
        }
        vwait shasize::ngspice::finished
        foreach channel [dict keys $running] {
            if {!$shasize::ngspice::ended($channel)} {
                continue
            }
            lassign [dict get $running $channel] key folder begin
            dict unset running $channel
            if {[catch {
                set result [finish $folder $channel]
                if {$done ne ""} {
                    {*}$done $key $folder $result [expr {([clock milliseconds] - $begin) / 1000.0}]
                }
            } message]} {
                lappend failures "$key: $message"
            } else {
                dict set results $key $result
            }
        }
    }
    if {[llength $failures]} {
        error "[llength $failures] of [dict size $runs] runs failed:\n[join $failures \n]"
    }
    return $results
}

# Every `name = value` line of a log, or an error quoting the first bad line
proc shasize::ngspice::read_log {log {status 0}} {
    variable fatal_patterns
    variable benign_patterns
    set results [dict create]
    set number 0
    foreach line [split [shasize::read_file $log] \n] {
        incr number
        set fatal 0
        foreach pattern $fatal_patterns {
            if {[regexp -- $pattern $line]} {
                set fatal 1
            }
        }
        foreach pattern $benign_patterns {
            if {[regexp -- $pattern $line]} {
                set fatal 0
            }
        }
        if {$fatal} {
            error "ngspice error at $log:$number: [string trim $line]"
        }
        if {[regexp {^\s*([^\s=]+)\s*=\s*(\S+)} $line -> name value]} {
            if {![shasize::finite $value]} {
                error "ngspice printed a value that is not a number at $log:$number: [string trim $line]"
            }
            dict set results $name [expr {double($value)}]
        }
    }
    if {$status ne "0"} {
        error "ngspice exited with status $status, see $log"
    }
    if {[dict size $results] == 0} {
        error "ngspice printed no 'name = value' line in $log"
    }
    return $results
}

# Columns of a wrdata file, or with -names a dict from the header's names
proc shasize::ngspice::read_wrdata {path args} {
    if {$args ni {{} -names}} {
        error "usage: read_wrdata PATH ?-names?"
    }
    set text [shasize::read_file $path]
    set names {}
    set columns {}
    set width -1
    set rows 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {$width < 0 && $rows == 0 && $names eq "" && ![string is double -strict [lindex $fields 0]]} {
            set names $fields
            continue
        }
        if {$width < 0} {
            set width [llength $fields]
            if {$names ne "" && [llength $names] != $width} {
                error "$path:$number: [llength $names] names in the header but $width values"
            }
            set columns [lrepeat $width {}]
        } elseif {[llength $fields] != $width} {
            error "$path:$number: expected $width values, found [llength $fields]"
        }
        set index 0
        foreach field $fields {
            if {![shasize::finite $field]} {
                error "$path:$number: '$field' is not a number"
            }
            lset columns $index end+1 [expr {double($field)}]
            incr index
        }
        incr rows
    }
    if {$rows == 0} {
        error "$path: no data rows"
    }
    if {$args eq ""} {
        return $columns
    }

    if {$names eq ""} {
        error "$path: no header line with vector names (set wr_vecnames before wrdata)"
    }
    set named [dict create]
    foreach name $names column $columns {
        if {[dict exists $named $name] && [dict get $named $name] ne $column} {
            error "$path: vector name '$name' appears twice with different values"
        }
        dict set named $name $column
    }
    return $named
}
