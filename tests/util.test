# Command options shared by the shasize commands
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize

test options-1.1 {a given option replaces its default and the others stay} -body {
    shasize::command_options {-out build/x} {-design d.tcl -out build/noise} "shasize noise"
} -result {-design d.tcl -out build/x}

test options-1.2 {an unknown option and an option without its value fail} -body {
    list [catch {shasize::command_options {-outt x} {-out y} "shasize noise"} a] $a \
        [catch {shasize::command_options {-out} {-out y} "shasize noise ?-out DIR?"} b] $b
} -result {1 {unknown option '-outt' (known: -out)} 1 {usage: shasize noise ?-out DIR?}}

cleanupTests
