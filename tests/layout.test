package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set out [file join $root build tests layout]
file mkdir $out
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Runs the stage generator and returns its exit code and output
proc draw {design gds} {
    global root
    set code [catch {exec klayout -zz -r [file join $root layout stage.py] -rd design=$design -rd out=$gds 2>@1} text]
    return [list $code $text]
}

test layout-example "the example design draws stage1 with every unit counted" -body {
    file delete [file join $out example.gds]
    lassign [draw [file join $cases design_example.tcl] [file join $out example.gds]] code text
    list $code [file exists [file join $out example.gds]] \
        [regexp {'cin_p': 71, 'cin_n': 71, 'cf_p': 5, 'cf_n': 5} $text]
} -result {0 1 1}

test layout-missing-key "a design without a size fails and names it" -body {
    lassign [draw [file join $cases layout_missing_key.tcl] [file join $out missing.gds]] code text
    list $code [regexp {no value for stage1.casc.l_um} $text] [file exists [file join $out missing.gds]]
} -result {1 1 0}

test layout-garbled "a garbled design line fails and names its line" -body {
    lassign [draw [file join $cases design_garbled.tcl] [file join $out garbled.gds]] code text
    list $code [regexp {design_garbled.tcl:2: expected} $text]
} -result {1 1}

test layout-missing-file "a missing design file fails" -body {
    lassign [draw [file join $cases no_such_design.tcl] [file join $out none.gds]] code text
    list $code [regexp {no_such_design.tcl} $text]
} -result {1 1}

cleanupTests
