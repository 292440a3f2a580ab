# Tests of the ngspice wrapper
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize

set work [file join $root build tests ngspice]
file delete -force $work
file mkdir $work

proc divider {lines} {
    return "* divider\nv1 top 0 1.2\nr1 top mid 10k\nr2 mid 0 20k\n.control\nop\n[join $lines \n]\n.endc\n.end\n"
}

# Runs

test ngspice-1.1 {divider prints the hand value 1.2 V * 20k / 30k} -body {
    set results [shasize::ngspice::run [file join $work divider] [divider {{let v_mid = v(mid)} {print v_mid}}]]
    expr {abs([dict get $results v_mid] - 0.8) < 1e-9}
} -result 1

test ngspice-1.2 {run folder holds the deck with one thread, the kit's .spiceinit and the log} -body {
    set folder [file join $work divider]
    list [file exists [file join $folder .spiceinit]] \
        [file exists [file join $folder ngspice.log]] \
        [regexp -line {^set num_threads=1$} [shasize::read_file [file join $folder deck.sp]]]
} -result {1 1 1}

test ngspice-1.3 {every name = value line comes back} -body {
    set results [shasize::ngspice::run [file join $work two] [divider {{print v(mid)} {print v(top)}}]]
    list [lsort [dict keys $results]] [dict get $results v(top)]
} -result {{v(mid) v(top)} 1.2}

test ngspice-1.4 {deck asking for four threads fails} -body {
    shasize::ngspice::run [file join $work threads] [divider {{set num_threads=4} {print v(mid)}}]
} -returnCodes error -match glob -result {*num_threads=4*one thread*}

test ngspice-1.5 {deck without a control section fails} -body {
    shasize::ngspice::run [file join $work nocontrol] "* no control\nv1 a 0 1\nr1 a 0 1k\n.op\n.end\n"
} -returnCodes error -match glob -result {*no .control section*}

# Failures

test ngspice-2.1 {unknown subcircuit is an error quoting the log} -body {
    shasize::ngspice::run [file join $work error] "* error\nv1 a 0 1\nxq a 0 nosuchsub\n.control\nop\nprint v(a)\n.endc\n.end\n"
} -returnCodes error -match glob -result {ngspice error at *ngspice.log:*unknown subckt*}

test ngspice-2.2 {value that is not a number fails} -body {
    shasize::ngspice::run [file join $work garbled] [divider {{echo "v_mid = 0.8x"}}]
} -returnCodes error -match glob -result {*not a number*v_mid = 0.8x*}

test ngspice-2.3 {run that prints no result fails} -body {
    shasize::ngspice::run [file join $work empty] [divider {}]
} -returnCodes error -match glob -result {*no 'name = value' line*}

test ngspice-2.4 {missing vector fails} -body {
    shasize::ngspice::run [file join $work vector] [divider {{print v(mid)} {print v(nothere)}}]
} -returnCodes error -match glob -result {*ngspice error*nothere*}

test ngspice-2.5 {failed measure fails} -body {
    shasize::ngspice::run [file join $work measure] \
        "* measure\nv1 top 0 pulse(0 1.2 1n 1n 1n 10n 20n)\nr1 top mid 10k\nr2 mid 0 20k\n.control\ntran 1n 30n\nmeas tran t_high when v(mid)=1.0\nprint v(mid)\\\[0\\\]\n.endc\n.end\n"
} -returnCodes error -match glob -result {*ngspice error*t_high*}

test ngspice-2.6 {kit missing under PDK_ROOT fails clearly} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $work nokitroot]
    file mkdir $::env(PDK_ROOT)
} -body {
    shasize::ngspice::run [file join $work nokit] [divider {{print v(mid)}}]
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -returnCodes error -match glob -result {kit 'ihp-sg13g2' is not installed under *nokitroot}

test ngspice-2.7 {non-zero exit fails even without an error line} -body {
    shasize::ngspice::run [file join $work exit] [divider {{print v(mid)} {quit 3}}]
} -returnCodes error -match glob -result {ngspice exited with status 3*}

test ngspice-2.8 {gmin stepping that fails on the way to an operating point is let through} -body {
    shasize::write_file [file join $work stepping.log] "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nv_out = 0.6\n"
    shasize::ngspice::read_log [file join $work stepping.log]
} -result {v_out 0.6}

test ngspice-2.9 {aborted run fails} -body {
    shasize::write_file [file join $work aborted.log] "v_out = 0.6\nrun simulation(s) aborted\n"
    shasize::ngspice::read_log [file join $work aborted.log]
} -returnCodes error -match glob -result {ngspice error at *aborted.log:2: run simulation(s) aborted}

test ngspice-2.10 {an operating point reached by the transient fallback fails} -body {
    shasize::write_file [file join $work fallback.log] "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\nv_out = 0.6\n"
    shasize::ngspice::read_log [file join $work fallback.log]
} -returnCodes error -match glob -result {ngspice error at *fallback.log:2: Note: Transient op started}

# wrdata files

test ngspice-3.1 {wrdata pairs come back as columns} -body {
    set folder [file join $work wrdata]
    shasize::ngspice::run $folder "* wrdata\nv1 top 0 0\nr1 top mid 10k\nr2 mid 0 30k\n.control\ndc v1 0 1 0.5\nwrdata mid.dat v(mid) v(top)\necho points = 3\n.endc\n.end\n"
    lmap column [shasize::ngspice::read_wrdata [file join $folder mid.dat]] {
        lmap value $column {format %.4g $value}
    }
} -result {{0 0.5 1} {0 0.375 0.75} {0 0.5 1} {0 0.5 1}}

test ngspice-3.2 {wrdata header gives columns by name} -body {
    set folder [file join $work wrnames]
    shasize::ngspice::run $folder "* wrdata\nv1 top 0 0\nr1 top mid 10k\nr2 mid 0 30k\n.control\nset wr_vecnames\nset wr_singlescale\ndc v1 0 1 0.5\nwrdata mid.dat v(mid) v(top)\necho points = 3\n.endc\n.end\n"
    set data [shasize::ngspice::read_wrdata [file join $folder mid.dat] -names]
    list [lsort [dict keys $data]] [lmap value [dict get $data v(mid)] {format %.4g $value}]
} -result {{v(mid) v(top) v-sweep} {0 0.375 0.75}}

test ngspice-3.3 {missing wrdata file fails} -body {
    shasize::ngspice::read_wrdata [file join $work nowhere.dat]
} -returnCodes error -match glob -result {cannot read *nowhere.dat}

test ngspice-2.2a {a nan printed by ngspice fails} -body {
    shasize::ngspice::run [file join $work printed_nan] [divider {{echo "v_mid = nan"}}]
} -returnCodes error -match glob -result {*not a number*v_mid = nan*}

test ngspice-2.2b {an inf printed by ngspice fails} -body {
    shasize::ngspice::run [file join $work printed_inf] [divider {{echo "v_mid = inf"}}]
} -returnCodes error -match glob -result {*not a number*v_mid = inf*}

test ngspice-2.2c {a save line too long for ngspice fails instead of saving nothing} -body {
    shasize::ngspice::run [file join $work long_save] [divider [list "save [string repeat {v(mid) } 1200]" {echo "v_mid = 0.8"}]]
} -returnCodes error -match glob -result {*too many args*}

test ngspice-3.4 {garbled wrdata number fails with its line} -body {
    shasize::write_file [file join $work garbled.dat] " 0 1\n 0.5 0.4x\n"
    shasize::ngspice::read_wrdata [file join $work garbled.dat]
} -returnCodes error -match glob -result {*garbled.dat:2: '0.4x' is not a number}

test ngspice-3.5 {short wrdata row fails with its line} -body {
    shasize::write_file [file join $work short.dat] " 0 1\n 0.5 0.4\n 1\n"
    shasize::ngspice::read_wrdata [file join $work short.dat]
} -returnCodes error -match glob -result {*short.dat:3: expected 2 values, found 1}

test ngspice-3.6 {empty wrdata file fails} -body {
    shasize::write_file [file join $work empty.dat] ""
    shasize::ngspice::read_wrdata [file join $work empty.dat]
} -returnCodes error -match glob -result {*empty.dat: no data rows}

test ngspice-3.7 {names asked of a file without a header fail} -body {
    shasize::write_file [file join $work plain.dat] " 0 1\n"
    shasize::ngspice::read_wrdata [file join $work plain.dat] -names
} -returnCodes error -match glob -result {*plain.dat: no header line*}

cleanupTests
