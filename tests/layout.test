package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
set out [file join $root build tests layout]
file mkdir $out
set env(KLAYOUT_PATH) [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech klayout]

# Runs a generator (stage or bias) and returns its exit code and output
proc draw {design gds {generator stage}} {
    global root
    set code [catch {exec klayout -zz -r [file join $root layout $generator.py] -rd design=$design -rd out=$gds 2>@1} text]
    return [list $code $text]
}

# Writes a copy of the design file without the lines that match pattern
proc without {design pattern copy} {
    set handle [open $design]
    set lines [lsearch -all -inline -not [split [read $handle] \n] $pattern]
    close $handle
    set handle [open $copy w]
    puts $handle [join $lines \n]
    close $handle
}

# Writes a copy of the example design with the reset-switch lines of the committed design added
proc with_reset {copy} {
    global root cases
    set handle [open [file join $root design channel.tcl]]
    set lines [lsearch -all -inline [split [read $handle] \n] {set reset.*}]
    close $handle
    set handle [open [file join $cases design_example.tcl]]
    set text [read $handle]
    close $handle
    set handle [open $copy w]
    puts $handle [string trimright $text \n]
    puts $handle [join $lines \n]
    close $handle
    return $copy
}

test layout-example "the example design draws stage1 with every unit counted" -body {
    file delete [file join $out example.gds]
    set design [with_reset [file join $out example_reset.tcl]]
    lassign [draw $design [file join $out example.gds]] code text
    list $code [file exists [file join $out example.gds]] \
        [regexp {'cin_p': 71, 'cin_n': 71, 'cf_p': 5, 'cf_n': 5} $text]
} -result {0 1 1}

test layout-missing-key "a design without a size fails and names it" -body {
    without [file join $cases design_example.tcl] {set stage1.casc.l_um *} [file join $out missing_key.tcl]
    file delete [file join $out missing.gds]
    lassign [draw [file join $out missing_key.tcl] [file join $out missing.gds]] code text
    list $code [regexp {no value for stage1.casc.l_um} $text] [file exists [file join $out missing.gds]]
} -result {1 1 0}

test layout-missing-stack "a design without the stack of the pseudo-resistor PMOS fails and names it" -body {
    without [file join $cases design_example.tcl] {set stage1.pr.stack *} [file join $out missing_stack.tcl]
    file delete [file join $out missing_stack.gds]
    lassign [draw [file join $out missing_stack.tcl] [file join $out missing_stack.gds]] code text
    list $code [regexp {no value for stage1.pr.stack} $text] [file exists [file join $out missing_stack.gds]]
} -result {1 1 0}

test layout-missing-sink "a design without the sink length fails and names it" -body {
    without [file join $cases design_example.tcl] {set pr.sink.l_um *} [file join $out missing_sink.tcl]
    lassign [draw [file join $out missing_sink.tcl] [file join $out missing_sink.gds]] code text
    list $code [regexp {no value for pr.sink.l_um} $text]
} -result {1 1}

test layout-missing-reset "a design without the reset-switch length fails and names it" -body {
    without [with_reset [file join $out example_reset.tcl]] {set reset.l_um *} [file join $out missing_reset.tcl]
    file delete [file join $out missing_reset.gds]
    lassign [draw [file join $out missing_reset.tcl] [file join $out missing_reset.gds]] code text
    list $code [regexp {no value for reset.l_um} $text] [file exists [file join $out missing_reset.gds]]
} -result {1 1 0}

test layout-garbled "a garbled design line fails and names its line" -body {
    lassign [draw [file join $cases design_garbled.tcl] [file join $out garbled.gds]] code text
    list $code [regexp {design_garbled.tcl:2: expected} $text]
} -result {1 1}

test layout-missing-file "a missing design file fails" -body {
    lassign [draw [file join $cases no_such_design.tcl] [file join $out none.gds]] code text
    list $code [regexp {no_such_design.tcl} $text]
} -result {1 1}

test layout-bias "the committed design draws the bias block" -body {
    file delete [file join $out bias.gds]
    lassign [draw [file join $root design channel.tcl] [file join $out bias.gds] bias] code text
    list $code [file exists [file join $out bias.gds]] [regexp {^bias: [0-9.]+ x [0-9.]+ um} $text]
} -result {0 1 1}

test layout-bias-missing-key "a design without the resistor unit fails and names it" -body {
    without [file join $root design channel.tcl] {set bias.res.l_um *} [file join $out bias_missing_key.tcl]
    lassign [draw [file join $out bias_missing_key.tcl] [file join $out bias_missing.gds] bias] code text
    list $code [regexp {no value for bias.res.l_um} $text]
} -result {1 1}

test layout-bias-missing-copies "a design without the count of replica copies fails and names it" -body {
    without [file join $root design channel.tcl] {set pr.replica.copies *} [file join $out bias_missing_copies.tcl]
    lassign [draw [file join $out bias_missing_copies.tcl] [file join $out bias_missing_copies.gds] bias] code text
    list $code [regexp {no value for pr.replica.copies} $text]
} -result {1 1}

cleanupTests
