# Channel start-up with the power-on reset released early and never released, against the bench's own reset
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
cd $root
set env(PDK) ihp-sg13g2

set scratch build/tests/startup
file delete -force $scratch
file mkdir $scratch

# start-up limit of the sign-off rows, in ms
set limit_ms 10

# The reset line of a case file: its one vrst line, after the comment line that opens the file
proc case_reset {path} {
    set lines [split [string trim [shasize::read_file $path]] \n]
    if {![string match "\\**" [lindex $lines 0]]} {
        error "$path does not open with a comment line"
    }
    set found [lsearch -all -inline -regexp $lines {^vrst\s}]
    if {[llength $found] != 1} {
        error "$path holds [llength $found] vrst lines, not one"
    }
    return [lindex $found 0]
}

# The generated start-up bench at tt with a 1 ms ramp and a 1 kHz tone, made runnable around the
# cells. RESET, when given, replaces the bench's own vrst line.
proc startup_deck {{reset {}}} {
    set lines [split [shasize::read_file benches/startup.sp] \n]
    set title [lindex $lines 0]
    if {![string match "channel startup bench: *" $title]} {
        error "benches/startup.sp opens with '$title', not its title line"
    }
    set body [lrange $lines 1 end]
    set index [lsearch -all -regexp $body {^vrst\s}]
    if {[llength $index] != 1} {
        error "benches/startup.sp holds [llength $index] vrst lines, not one"
    }
    if {$reset ne ""} {
        lset body [lindex $index 0] $reset
    }
    set includes [lmap cell {bias stage1 stage2 channel} {string cat ".include " [file normalize cells/$cell.spice]}]
    return [join [list $title [shasize::corners::header tt] ".param vdd=1.2 tramp=1m ftone=1000" {*}$includes {*}$body] \n]
}

# Each run is 65 to 80 s, so the three go in parallel. Returns name -> {0 results} or {1 message}.
proc run_decks {decks} {
    set running [dict create]
    dict for {name deck} $decks {
        dict set running $name [shasize::ngspice::start [file join $::scratch $name] $deck]
    }
    set outcomes [dict create]
    dict for {name channel} $running {
        while {!$shasize::ngspice::ended($channel)} {
            vwait shasize::ngspice::finished
        }
    }
    dict for {name channel} $running {
        set code [catch {shasize::ngspice::finish [file join $::scratch $name] $channel} result]
        dict set outcomes $name [list $code $result]
    }
    return $outcomes
}

# deck assembly
test startup-1.1 {the runnable deck keeps the bench title first, then the tt models, the parameters and the four cells} -body {
    set lines [split [startup_deck] \n]
    list [string match "channel startup bench: *" [lindex $lines 0]] [lindex $lines 1] \
        [lsearch -inline $lines {.param vdd=*}] \
        [llength [lsearch -all -regexp $lines {^\.include /.*/cells/(bias|stage1|stage2|channel)\.spice$}]] \
        [lsearch -all -inline -regexp $lines {^vrst\s}]
} -result {1 {.lib cornerMOSlv.lib mos_tt} {.param vdd=1.2 tramp=1m ftone=1000} 4 {{vrst rst 0 dc 0 pwl(0 0 {tramp} {vdd} {tramp+1m} {vdd} {tramp+1m+1u} 0)}}}

test startup-1.2 {each case's vrst line takes the place of the bench's own} -body {
    lmap name {early held} {
        set reset [case_reset tests/cases/startup_rst_$name.sp]
        set lines [split [startup_deck $reset] \n]
        list [llength [lsearch -all -regexp $lines {^vrst\s}]] [expr {[lsearch -exact $lines $reset] > 0}]
    }
} -result {{1 1} {1 1}}

test startup-1.3 {a case file without a vrst line fails} -body {
    case_reset tests/cases/startup_rst_none.sp
} -returnCodes error -result {tests/cases/startup_rst_none.sp holds 0 vrst lines, not one}

# the three runs
set outcomes [run_decks [dict create \
    own [startup_deck] \
    early [startup_deck [case_reset tests/cases/startup_rst_early.sp]] \
    held [startup_deck [case_reset tests/cases/startup_rst_held.sp]]]]
dict for {name outcome} $outcomes {
    lassign $outcome code result
    if {$code} {
        puts "startup $name: $result"
    } else {
        puts "startup $name: settle_ms [dict get $result settle_ms], gain_ms [dict get $result gain_ms], offset_end_mv [dict get $result offset_end_mv]"
    }
}

# The figures of a run, or the run's error
proc figures {name} {
    lassign [dict get $::outcomes $name] code result
    if {$code} {
        error $result
    }
    lmap figure {settle_ms gain_ms} {
        if {![dict exists $result $figure]} {
            error "startup $name printed no $figure"
        }
        dict get $result $figure
    }
}

test startup-2.1 {with its own reset the bench prints settle_ms and gain_ms} -body {
    llength [figures own]
} -result 2

test startup-2.2 {a reset released at 0.2 ms of the ramp still gives both figures, each at least as long as with the bench's own reset} -body {
    lassign [figures own] own_settle own_gain
    lassign [figures early] settle gain
    list [expr {$settle >= $own_settle}] [expr {$gain >= $own_gain}]
} -result {1 1}

# Both settle_ms can reach the end of the span, so the distance left at the end is compared as well
test startup-2.3 {a reset released at 0.2 ms of the ramp ends at least as far from the operating point as the bench's own reset} -body {
    lassign [dict get $outcomes own] own_code own
    lassign [dict get $outcomes early] early_code early
    expr {!$own_code && !$early_code && [dict get $early offset_end_mv] >= [dict get $own offset_end_mv]}
} -result 1

test startup-2.4 {a reset never released gives both figures, each past the start-up limit} -body {
    lassign [figures held] settle gain
    list [expr {$settle > $limit_ms}] [expr {$gain > $limit_ms}]
} -result {1 1}

cleanupTests
