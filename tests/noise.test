# Noise report: predicted terms, the pair at W and W/2, and the bench made runnable
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
cd $root
set scratch build/tests/noise

proc noise_design {} {
    return [dict create stage1.noise.pair_thermal.tt_uv 3 stage1.noise.pair_flicker.tt_uv 4 \
        stage1.noise.gate_shot.tt_uv 0 stage1.noise.pr_shot.tt_uv 0 stage1.noise.load.tt_uv 0 \
        stage1.noise.cmfb.tt_uv 0 channel.noise.stage2_uv 12 stage1.noise.total.tt_uv 5 stage1.noise.half_w_uv 9]
}

test noise-1.1 {terms add in power: 3, 4 and 12 uV make 13 uV} -body {
    dict get [shasize::noise::terms [noise_design]] total
} -result 13.0

test noise-1.2 {a missing, garbled or negative term fails} -body {
    list [catch {shasize::noise::terms [dict remove [noise_design] stage1.noise.pr_shot.tt_uv]} a] $a \
        [catch {shasize::noise::terms [dict replace [noise_design] stage1.noise.load.tt_uv 4u]} b] $b \
        [catch {shasize::noise::terms [dict replace [noise_design] stage1.noise.load.tt_uv -0.01]} c] $c
} -result {1 {design has no entry 'stage1.noise.pr_shot.tt_uv'} 1 {stage1.noise.load.tt_uv: '4u' is not a number} 1 {noise term '-0.01' uVrms is negative}}

test noise-1.3 {the pair at W and W/2 each add stage 2 in power, whichever is larger} -body {
    set rows [shasize::noise::widths [noise_design]]
    set swapped [shasize::noise::widths [dict replace [noise_design] stage1.noise.total.tt_uv 9 stage1.noise.half_w_uv 5]]
    list [dict get $rows full] [dict get $rows half] [dict get $swapped full] [dict get $swapped half]
} -result {13.0 15.0 15.0 13.0}

test noise-1.4 {the report gives each term's share, the bench figure and both widths} -body {
    set text [shasize::noise::markdown [dict replace [noise_design] stage1.pair.w_um 100] 14.3 test]
    list [regexp {\| stage-1 pair, flicker \| 4.00 \| 9% \|} $text] [regexp {\| stage 2 \| 12.00 \| 85% \|} $text] \
        [regexp {\| noise bench at tt \| 14.30 \|} $text] [regexp {lies \+10.0% from} $text] \
        [regexp {\| W/2 = 50 um \| 15.00 \|} $text]
} -result {1 1 1 1 1}

test noise-2.1 {the runnable bench carries the corner's models and every cell after the title} -body {
    set lines [split [shasize::noise::bench_deck benches/noise.sp tt cells] \n]
    list [string match "channel noise bench*" [lindex $lines 0]] [lindex $lines 1] \
        [llength [lsearch -all -regexp $lines {^\.include .*/cells/(bias|stage1|stage2|channel)\.spice$}]]
} -result {1 {.lib cornerMOSlv.lib mos_tt} 4}

test noise-2.2 {a missing cell folder and a deck without a title fail} -body {
    list [catch {shasize::noise::bench_deck benches/noise.sp tt tests/cases/nothing} a] [string match "cannot read *bias.spice" $a] \
        [catch {shasize::noise::bench_deck tests/cases/noise_untitled.sp tt cells} b] $b
} -result {1 1 1 {tests/cases/noise_untitled.sp has no title line}}

test noise-2.3 {a bench that prints no figure fails} -body {
    shasize::noise::command [list -bench tests/cases/noise_silent.sp -out $scratch/silent -report $scratch/silent.md]
} -returnCodes error -result {noise: the bench printed no vin_uvrms}

# The noise bench against its prediction: a factor of 2 in any large term would move the total
# by more than 20%
test noise-3.1 {the noise bench at tt is within 10 percent of the predicted total} -body {
    shasize::noise::command [list -out $scratch/bench -report $scratch/noise.md]
    regexp {lies ([-+0-9.]+)% from} [shasize::read_file $scratch/noise.md] -> percent
    expr {abs($percent) < 10}
} -result 1

cleanupTests
