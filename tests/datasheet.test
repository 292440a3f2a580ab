# Datasheet: rows, sign-off values, the table and the plots
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
cd $root
set cases tests/cases

test datasheet-1.1 {rows keep their plain keys and skip inline tables and other tables} -body {
    set rows [shasize::datasheet::read_rows $cases/datasheet_rows.toml]
    list [llength $rows] [dict get [lindex $rows 0] min] [dict get [lindex $rows 1] stretch] [dict exists [lindex $rows 1] at] \
        [dict exists [lindex $rows 0] cells]
} -result {3 45.0 true 0 0}

test datasheet-1.2 {a line that is not key = value and a row without a name fail} -body {
    list [catch {shasize::datasheet::read_rows $cases/datasheet_garbled.toml} a] $a \
        [catch {shasize::datasheet::read_rows $cases/datasheet_nameless.toml} b] $b
} -result {1 {tests/cases/datasheet_garbled.toml:3: not 'key = value': figure "ac.gain_db"} 1 {tests/cases/datasheet_nameless.toml: a [[spec]] row has no name}}

test datasheet-2.1 {a garbled value, another header and an empty file fail} -body {
    set empty build/tests/datasheet/empty.csv
    shasize::write_file $empty "row,where,value,unit,netlist\n"
    list [catch {shasize::datasheet::read_values $cases/datasheet_garbled.csv} a] $a \
        [catch {shasize::datasheet::read_values $cases/datasheet_header.csv} b] $b \
        [catch {shasize::datasheet::read_values $empty} c] [string match "*no values" $c]
} -result {1 {tests/cases/datasheet_garbled.csv:2: not 'row,where,value,unit,netlist': gain,tt sample 1,46.7O,dB,schematic} 1 {tests/cases/datasheet_header.csv: unexpected header 'row,where,value'} 1 1}

test datasheet-3.1 {the table gives each corner, the sample range in either order, and the least to the greatest of a sweep} -body {
    set rows [shasize::datasheet::read_rows $cases/datasheet_rows.toml]
    set values [shasize::datasheet::read_values $cases/datasheet_values.csv]
    set reversed [dict replace $values gain [lreverse [dict get $values gain]]]
    set one [split [shasize::datasheet::table $rows $values {tt ss ff}] \n]
    set two [split [shasize::datasheet::table $rows $reversed {tt ss ff}] \n]
    list [lrange $one 2 end] [expr {$one eq $two}]
} -result {{{| gain | channel | at least 45.0, at most 47.0 | dB | not run | not run | not run | 3 samples, 46.71 to 46.76 |} {| thd (stretch) | channel | at most -56 | dB | -49 | not run | -39.2 |  |} {| stage1_f_low | stage1 | at most 264.7 |  | 67.3 | not run | not run |  |}} 1}

test datasheet-3.2 {rows whose runs gave no value are named from the report's items and notes} -body {
    set missing [shasize::datasheet::missing_samples $cases/datasheet_report.json]
    list [lsort [dict keys $missing]] [dict get $missing gain] [dict get $missing cmrr]
} -result {{cmrr gain} {no figure: 3 of 40 runs gave no value} {no figure: 2 of 40 runs gave no value}}

test datasheet-3.3 {a report without a spec check and a missing report fail} -body {
    list [catch {shasize::datasheet::missing_samples $cases/datasheet_nospec.json} a] $a \
        [catch {shasize::datasheet::missing_samples $cases/nothing.json} b]
} -result {1 {tests/cases/datasheet_nospec.json: no spec check} 1}

test datasheet-4.1 {the plot run's gain at 1 kHz agrees with the ac bench's within 0.05 dB} -body {
    set design [shasize::netlist::read_design design/channel.tcl]
    set plots [shasize::datasheet::plots $design cells build/tests/datasheet/plots build/tests/datasheet/png]
    set bench [shasize::noise::bench_deck benches/ac.sp tt cells]
    set result [shasize::ngspice::run build/tests/datasheet/ac $bench]
    expr {abs([dict get $plots gain_1k] - [dict get $result gain_db]) < 0.05}
} -result 1

test datasheet-4.2 {the plot run without a cell fails} -body {
    shasize::datasheet::plot_deck tests/cases/nothing [dict create channel.load_ff 1000]
} -returnCodes error -match glob -result {cannot read */tests/cases/nothing/bias.spice}

test datasheet-5.1 {the port table gives rst with the design's hold and fall times and switch size} -body {
    set design [dict create reset.hold_ms 1.5 reset.fall_us 2 reset.w_um 0.15 reset.l_um 10]
    set text [shasize::datasheet::ports_table $design]
    list [regexp -line {^\| rst \| input \| power-on reset, active high: from power-up until at least 1\.5 ms after vdd is within its range, then low within 2 us and held low\. .*\(0\.15/10 um\)} $text] \
        [regexp -all -line {^\| (inp, inn|outp, outn|rst|vdd, vss) \|} $text]
} -result {1 4}

test datasheet-5.2 {a port table without the hold time, or with a garbled fall time, fails} -body {
    set design [dict create reset.hold_ms 1 reset.fall_us 1 reset.w_um 0.15 reset.l_um 10]
    list [catch {shasize::datasheet::ports_table [dict remove $design reset.hold_ms]} message] $message \
        [catch {shasize::datasheet::ports_table [dict replace $design reset.fall_us 1u]} message] $message
} -result {1 {design has no entry 'reset.hold_ms'} 1 {reset.fall_us: '1u' is not a number}}

cleanupTests
