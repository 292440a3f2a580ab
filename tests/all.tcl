# Runs every tests/*.test file and closes with one summary line
package require tcltest 2

set here [file dirname [file normalize [info script]]]

# listed misses: failing cases that stay in and do not fail the run
set misses [dict create]
set handle [open [file join $here misses.txt]]
foreach line [split [read $handle] \n] {
    if {[regexp {^\s*([^#\s]\S*)\s+(.+)$} $line -> name reason]} {
        dict set misses $name $reason
    }
}
close $handle

set passed 0
set failed 0
set skipped 0
set missed [list]
set failures [list]
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} log
    puts $log
    if {![regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $log -> total p s f]} {
        puts "[file tail $file]: no tcltest summary"
        lappend failures [file tail $file]
        continue
    }
    incr passed $p
    incr skipped $s
    set names [list]
    foreach {line name} [regexp -all -inline -line {^==== (\S+) FAILED$} $log] {
        lappend names $name
    }
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend missed $name
        } else {
            lappend failures $name
        }
    }
    if {[llength $names] != $f} {
        lappend failures "[file tail $file]: $f failed but the names were not all read"
    }
}

foreach name $missed {
    puts "listed miss: $name ([dict get $misses $name])"
}
foreach name [dict keys $misses] {
    if {$name ni $missed} {
        puts "listed miss $name did not fail: remove it from tests/misses.txt"
        lappend failures $name
    }
}
foreach name $failures {
    puts "failed: $name"
}

# a skipped case counts as failed, because nothing may be skipped
set failed [expr {[llength $failures] + $skipped}]
puts "[llength $missed] listed misses"
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
