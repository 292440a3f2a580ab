# The prediction check: its limit, its pick of the worst, its refusals of broken runs, and one
# hand calculation for each kind of figure at tt, set against the check's own ngspice runs
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
cd $root
set env(PDK) ihp-sg13g2

set scratch build/tests/predict
file delete -force $scratch
file mkdir $scratch

proc row {figure error} {
    return [dict create block stage1 figure $figure kind gm corner tt error $error]
}

# The 20% limit, for errors of both signs

test predict-1.1 {an error of 19.9% passes and 20.1% fails, above the prediction} -body {
    list [shasize::predict::verdict [shasize::predict::error_pct 100.0 119.9]] \
        [shasize::predict::verdict [shasize::predict::error_pct 100.0 120.1]]
} -result {pass FAIL}

test predict-1.2 {an error of -19.9% passes and -20.1% fails, below the prediction} -body {
    list [shasize::predict::verdict [shasize::predict::error_pct 100.0 80.1]] \
        [shasize::predict::verdict [shasize::predict::error_pct 100.0 79.9]]
} -result {pass FAIL}

test predict-1.3 {the error is taken against the prediction, not the simulation} -body {
    format %.3f [shasize::predict::error_pct 2.0 3.0]
} -result 50.000

test predict-1.4 {a zero prediction is judged against the base it is given} -body {
    list [format %.1f [shasize::predict::error_pct 0.0 0.5 10.0]] \
        [catch {shasize::predict::error_pct 0.0 0.5} message] $message
} -result {5.0 1 {no prediction to hold 0.5 against}}

test predict-1.5 {a simulated figure that is no number fails} -body {
    shasize::predict::error_pct 1.0 nan
} -returnCodes error -result {'nan' is not a number}

# The worst of a set

test predict-2.1 {the larger error magnitude is the worst in either order, of either sign} -body {
    set a [row gm.pair 5.0]
    set b [row gm.tail -12.0]
    list [dict get [shasize::predict::worst [list $a $b]] figure] [dict get [shasize::predict::worst [list $b $a]] figure]
} -result {gm.tail gm.tail}

test predict-2.2 {a positive worst is picked over a smaller negative one in either order} -body {
    set a [row gm.pair 15.0]
    set b [row gm.tail -3.0]
    list [dict get [shasize::predict::worst [list $a $b]] figure] [dict get [shasize::predict::worst [list $b $a]] figure]
} -result {gm.pair gm.pair}

test predict-2.3 {no rows give no worst} -body {
    shasize::predict::worst {}
} -returnCodes error -result {no figures to pick the worst from}

test predict-2.4 {the worst of each block and kind is kept apart by corner} -body {
    set rows [list [dict replace [row gm.pair 4.0] corner tt] [dict replace [row gm.tail 9.0] corner tt] \
        [dict replace [row gm.pair -7.0] corner ss]]
    lmap one [shasize::predict::worst_rows $rows] {list [dict get $one corner] [dict get $one figure]}
} -result {{tt gm.tail} {ss gm.pair}}

# Broken runs fail with a clear message

test predict-3.1 {an ngspice run that errors fails the check} -body {
    set deck "broken run\nxnothing a b nosuchcell\n.control\nop\necho x = 1\n.endc\n.end\n"
    shasize::ngspice::run_all [dict create broken [list $scratch/broken $deck]] 1
} -returnCodes error -match glob -result {1 of 1 runs failed:*broken: *}

test predict-3.2 {an operating point that prints a garbled figure fails the check} -body {
    set deck "garbled op\nr1 a 0 1k\nv1 a 0 1\n.control\nop\necho bias.xmpd.ids = 1.2e-7x\n.endc\n.end\n"
    shasize::ngspice::run_all [dict create garbled [list $scratch/garbled $deck]] 1
} -returnCodes error -match glob -result {*garbled: ngspice printed a value that is not a number*bias.xmpd.ids = 1.2e-7x*}

test predict-3.3 {an operating-point log whose figure line lost its equals sign leaves the figure missing} -body {
    set results [shasize::ngspice::read_log tests/cases/predict_op_garbled.txt]
    shasize::predict::group_value $results bias [dict create xmpd {{vbp vbp vdd vdd} sg13_lv_pmos}] {{xmpd}} ids
} -returnCodes error -result {op: ngspice printed no bias.xmpd.ids}

test predict-3.4 {a supply current that the blocks' devices do not add up to fails} -body {
    set netlists [dict create]
    foreach block {bias stage1 stage2} {
        dict set netlists $block [dict create ports {a vdd vss} devices [dict create xm1 {{d g vdd vdd} sg13_lv_pmos}]]
    }
    set results [dict create bias.xm1.ids 1e-6 stage1.xm1.ids 2e-6 stage2.xm1.ids 1e-6 supply 4.1e-6]
    shasize::predict::supplies $results $netlists
} -returnCodes error -result {op: the blocks' supply devices carry 4 uA but the channel draws 4.1 uA}

test predict-3.5 {a cell file without the subcircuit fails} -body {
    shasize::predict::read_cell cells/bias.spice stage9
} -returnCodes error -result {cells/bias.spice holds no subcircuit 'stage9'}

# The check's own runs at tt, shared by the cases below
set design [shasize::netlist::read_design design/channel.tcl]
set netlists [dict create]
foreach block {bias stage1 stage2} {
    dict set netlists $block [shasize::predict::read_cell cells/$block.spice $block]
}
set out $scratch/tt
set results [shasize::ngspice::run_all [shasize::predict::corner_runs tt $out cells $design $netlists] 2]
set figures [shasize::predict::corner_figures tt $out $results $netlists]

proc value {key} {
    global design
    return [shasize::netlist::value $design $key]
}

# A noise folder like the check's own with one per-device file edited
proc noise_copy {name edit} {
    global out scratch
    set folder $scratch/$name
    file delete -force $folder
    file copy $out/noise_stage1 $folder
    set path $folder/xm1_1.dat
    set lines [split [string trimright [shasize::read_file $path] \n] \n]
    shasize::write_file $path "[join [apply [list lines $edit] $lines] \n]\n"
    return $folder
}

proc stage1_noise {folder} {
    global netlists out results
    set first [shasize::predict::spectra $out/noise_stage1 [dict get $results tt/noise_stage1]]
    set freqs [dict get $first freqs]
    set gain [lmap o [dict get $first output] i [dict get $first input] {expr {($o / $i) ** 2}}]
    return [shasize::predict::stage_noise $folder stage1 $netlists $gain $freqs]
}

test predict-3.6 {a noise run whose per-device file lacks the gate-source vector fails} -body {
    set folder [noise_copy missing {
        set header [regexp -all -inline {\S+} [lindex $lines 0]]
        set index [lsearch -exact $header onoise_n.xdut.xs1.xm1_1.nsg13_lv_pmos_igs]
        lmap line $lines {join [lreplace [regexp -all -inline {\S+} $line] $index $index] " "}
    }]
    stage1_noise $folder
} -returnCodes error -match glob -result {*xm1_1.dat has no vector onoise_n.xdut.xs1.xm1_1.nsg13_lv_pmos_igs}

test predict-3.7 {a noise run without a device's file fails} -body {
    set folder [noise_copy absent {set lines}]
    file delete $folder/xm3.dat
    stage1_noise $folder
} -returnCodes error -match glob -result {*xm3.dat*}

test predict-3.8 {the unedited copy reads back as the check's own figures} -body {
    set folder [noise_copy same {set lines}]
    expr {abs([dict get [stage1_noise $folder] total] * 1e6 - [dict get $figures stage1 noise.total]) < 1e-9}
} -result 1

# One hand calculation per kind at tt, against the check's simulated figure

test predict-4.1 {stage-1 pair gm is its gm/ID from the table at its density times its current, within 5%} -body {
    set table [shasize::lookup::load build/tables/tt/sg13_lv_pmos.tsv]
    set id [expr {[dict get $figures stage1 current.pair] * 1e-6}]
    set w [value stage1.pair.w_um]
    set l [value stage1.pair.l_um]
    set vgs [shasize::lookup::vgs_at_density $table 37 $l 0.4 0 [expr {$id / $w}]]
    set hand [expr {[shasize::lookup::at $table gmid -temp 37 -l $l -vds 0.4 -vsb 0 -vgs $vgs] * $id * 1e6}]
    set simulated [dict get $figures stage1 gm.pair]
    list [expr {abs($hand / $simulated - 1) < 0.05}] [format "hand %.3g uS, simulated %.3g uS" $hand $simulated]
} -match glob -result {1 *}

test predict-4.2 {stage-2 unity-gain frequency is gm over 2 pi times its load and Cf's share, within 10%} -body {
    # 1 pF on each output, and Cf in series with the input side: Cf (1 - beta)
    set cf [expr {[value stage2.cf_total_ff] * 1e-15}]
    set beta [expr {$cf / (([value stage2.cin_ff] + [value stage2.cp_ff]) * 1e-15 + $cf)}]
    set load [expr {[value channel.load_ff] * 1e-15 + $cf * (1 - $beta)}]
    set hand [expr {[dict get $figures stage2 gm.pair] * 1e-6 / (2 * acos(-1) * $load)}]
    set simulated [dict get $figures stage2 ugf]
    list [expr {abs($hand / $simulated - 1) < 0.10}] [format "hand %.4g Hz, simulated %.4g Hz" $hand $simulated]
} -match glob -result {1 *}

test predict-4.3 {stage-1 pair thermal noise is 4kT gamma / gm of each side through the noise gain, within 10%} -body {
    # gamma is the kit model's own at the pair's point, sid / (4kT gm) from the table: near 1.2,
    # well above the textbook n/2 of weak inversion (about 0.7 here), whose figure lies 21% under
    # the run
    set table [shasize::lookup::load build/tables/tt/sg13_lv_pmos.tsv]
    set k 1.380649e-23
    set t [expr {37 + 273.15}]
    set gm [expr {[dict get $figures stage1 gm.pair] * 1e-6}]
    set id [expr {[dict get $figures stage1 current.pair] * 1e-6}]
    set w [value stage1.pair.w_um]
    set l [value stage1.pair.l_um]
    set point [list -temp 37 -l $l -vds 0.4 -vsb 0 -vgs [shasize::lookup::vgs_at_density $table 37 $l 0.4 0 [expr {$id / $w}]]]
    set gamma [expr {[shasize::lookup::at $table sid {*}$point] / (4 * $k * $t * [shasize::lookup::at $table gm {*}$point])}]
    set band [expr {10000.0 - 200.0}]
    set hand [expr {1e6 * sqrt(2 * 4 * $k * $t * $gamma / $gm * [value stage1.noise_gain] ** 2 * $band)}]
    set simulated [dict get $figures stage1 noise.pair_thermal]
    list [expr {abs($hand / $simulated - 1) < 0.10}] [format "gamma %.3g, hand %.3g uVrms, simulated %.3g uVrms" $gamma $hand $simulated]
} -match glob -result {1 *}

test predict-4.4 {stage-1 pair flicker noise is the table's sfl over gm squared through the noise gain, within 10%} -body {
    set table [shasize::lookup::load build/tables/tt/sg13_lv_pmos.tsv]
    set gm [expr {[dict get $figures stage1 gm.pair] * 1e-6}]
    set id [expr {[dict get $figures stage1 current.pair] * 1e-6}]
    set w [value stage1.pair.w_um]
    set l [value stage1.pair.l_um]
    set vgs [shasize::lookup::vgs_at_density $table 37 $l 0.4 0 [expr {$id / $w}]]
    set sfl [expr {[shasize::lookup::at $table sfl -temp 37 -l $l -vds 0.4 -vsb 0 -vgs $vgs] * $w}]
    set hand [expr {1e6 * sqrt(2 * $sfl / $gm ** 2 * [value stage1.noise_gain] ** 2 * log(10000.0 / 200.0))}]
    set simulated [dict get $figures stage1 noise.pair_flicker]
    list [expr {abs($hand / $simulated - 1) < 0.10}] [format "hand %.3g uVrms, simulated %.3g uVrms" $hand $simulated]
} -match glob -result {1 *}

test predict-4.5 {stage-1 closed-loop gain is Cin over Cf, within 5%} -body {
    set hand [expr {[value stage1.cin_ff] / [value stage1.cf_total_ff]}]
    set simulated [dict get $figures stage1 gain]
    list [expr {abs($hand / $simulated - 1) < 0.05}] [format "hand %.4g, simulated %.4g" $hand $simulated]
} -match glob -result {1 *}

test predict-4.6 {stage-1 currents add up: the tail is both sides of the pair, the supply the tail and CMFB tails} -body {
    set pair [dict get $figures stage1 current.pair]
    set tail [dict get $figures stage1 current.tail]
    set cmfb [dict get $figures stage1 current.cmfb_tail]
    set supply [dict get $figures stage1 current.supply]
    # current.cmfb_tail is the mean of the two CMFB tails, as current.pair is the mean of the sides
    list [expr {abs(2 * $pair / $tail - 1) < 0.01}] [expr {abs(($tail + 2 * $cmfb) / $supply - 1) < 0.01}] \
        [format "pair %.4g, tail %.4g, CMFB tail %.4g, supply %.4g uA" $pair $tail $cmfb $supply]
} -match glob -result {1 1 *}

# The loop edges of a stage

test predict-5.1 {into a grounded load the edges are gm over 2 pi C and beta times that} -body {
    lassign [shasize::stage::loop_edges 10e-6 1e-12 0.1 {c 1e-12}] ugf edge
    set c [expr {1e-12 + 1e-12 * 0.9}]
    list [expr {abs($ugf / (10e-6 / (2 * acos(-1) * $c)) - 1) < 1e-6}] [expr {abs($edge / $ugf / 0.1 - 1) < 1e-6}]
} -result {1 1}

test predict-5.2 {a closed-loop next stage loads far less than its input capacitors well above its edge} -body {
    set next {cin 4.9e-12 cf 0.32e-12 cp 0.03e-12 ugf 860e3}
    lassign [shasize::stage::loop_edges 42e-6 2.15e-12 0.06 $next] ugf_next
    lassign [shasize::stage::loop_edges 42e-6 2.15e-12 0.06 {c 4.9e-12}] ugf_full
    lassign [shasize::stage::loop_edges 42e-6 2.15e-12 0.06 [dict create c [expr {4.9e-12 * 0.35e-12 / 5.25e-12}]]] ugf_series
    list [expr {$ugf_next > 2.5 * $ugf_full}] [expr {abs($ugf_next / $ugf_series - 1) < 0.05}]
} -result {1 1}

test predict-5.3 {a stage whose unity gain lies outside 1 Hz to 1 THz fails} -body {
    shasize::stage::loop_edges 1e-20 1e-12 0.1 {c 1e-12}
} -returnCodes error -match glob -result {ugf of gm 1e-20 S lies outside 1 Hz to 1 THz}

# Pseudo-resistor groups and element figures

set example_cell $scratch/example_stage1.spice
shasize::write_file $example_cell [shasize::netlist::stage [shasize::netlist::read_design tests/cases/design_example.tcl] stage1]
set example [dict get [shasize::predict::read_cell $example_cell stage1] devices]

test predict-6.1 {the noise groups of a stage hold every device once, the element PMOS in pr_shot and the followers and sinks in pr_bias} -body {
    set seen [dict create]
    dict for {group row} $shasize::predict::noise_groups {
        if {$group in {pair_flicker gate_shot}} {
            continue
        }
        foreach name [shasize::predict::members $example [lindex $row 0] stage1] {
            dict lappend seen $name $group
        }
    }
    set twice [dict keys [dict filter $seen script {name groups} {expr {[llength $groups] > 1}}]]
    list [expr {[dict size $seen] == [dict size $example]}] $twice \
        [llength [dict keys [dict filter $seen value pr_shot]]] [llength [dict keys [dict filter $seen value pr_bias]]]
} -result {1 {} 16 16}

test predict-6.2 {the follower and sink figures take the drain-side device of each stack, one an element} -body {
    set stage [dict get $shasize::predict::groups stage]
    list [shasize::predict::members $example [lindex [dict get $stage follower] 0] stage1] \
        [shasize::predict::members $example [lindex [dict get $stage sink] 0] stage1]
} -result {{xpf_p1_1 xpf_p2_1 xpf_n1_1 xpf_n2_1} {xps_p1_1 xps_p2_1 xps_n1_1 xps_n2_1}}

test predict-6.3 {the op run reads gds of the element PMOS alone} -body {
    set body [split [shasize::predict::op_body [dict create bias [dict create devices {}] stage1 [dict create devices $example] stage2 [dict create devices {}]]] \n]
    list [llength [lsearch -all -regexp $body {^let q\d+ = @n\.xdut\.xs1\.xp[ab]_\S+\[gds\]$}]] \
        [llength [lsearch -all -regexp $body {^let q\d+ = @n\.xdut\.xs1\.xp[fs]_\S+\[gds\]$}]] \
        [llength [lsearch -all -regexp $body {^let q\d+ = @n\.xdut\.xs1\.xp[fs]_\S+\[gm\]$}]]
} -result {16 0 16}

# Element devices of two elements in series, one device a side, with op results: gds in S and drops in V
set pair_devices [dict create]
foreach name {xpa_p1_1 xpb_p1_1 xpa_n1_1 xpb_n1_1 xpa_p2_1 xpb_p2_1 xpa_n2_1 xpb_n2_1 xpf_p1_1 xps_p1_1} {
    dict set pair_devices $name {{d g s b} sg13_lv_pmos}
}
set pair_results [dict create stage1.xpa_p1_1.gds 2e-9 stage1.xpb_p1_1.gds 2e-9 stage1.xpa_n1_1.gds 4e-9 stage1.xpb_n1_1.gds 4e-9 \
    stage1.xpa_p2_1.gds 1e-9 stage1.xpb_p2_1.gds 3e-9 stage1.xpa_n2_1.gds 3e-9 stage1.xpb_n2_1.gds 1e-9 \
    stage1.drop_p 0.01 stage1.drop_n 0.03]

test predict-6.4 {each element's conductance is its two devices in series, averaged over the sides, and the drop is the sides' mean} -body {
    dict map {key value} [shasize::predict::element_figures $pair_results stage1 $pair_devices] {format %.4g $value}
} -result {pr.g1 1.5 pr.g2 0.75 drop 0.02}

test predict-6.5 {an element device without a conductance, or with none printed, fails} -body {
    list [catch {shasize::predict::element_figures [dict replace $pair_results stage1.xpb_n2_1.gds 0.0] stage1 $pair_devices} a] $a \
        [catch {shasize::predict::element_figures [dict remove $pair_results stage1.xpa_p2_1.gds] stage1 $pair_devices} b] $b
} -result {1 {op: stage1 xpb_n2_1 has no conductance (0.0 S)} 1 {op: ngspice printed no stage1.xpa_p2_1.gds}}

test predict-6.6 {a stage without elements, or with one side missing, fails} -body {
    list [catch {shasize::predict::element_figures $pair_results stage1 [dict remove $pair_devices xpa_p1_1 xpb_p1_1 xpa_p2_1 xpb_p2_1]} a] $a \
        [catch {shasize::predict::element_figures $pair_results stage1 [dict remove $pair_devices xpa_n2_1 xpb_n2_1]} b] $b
} -result {1 {stage1: no pseudo-resistor element xpa_p1_* to judge} 1 {stage1: no instance matches xpa_n2_*, xpb_n2_*}}

test predict-6.7 {element conductances are held to the design's nS figures and the drop to its V figure} -body {
    set rows [shasize::predict::corner_rows tt {stage1.pr.g1.tt_ns 1.2 stage1.drop.tt_v 0.025} {stage1 {pr.g1 1.5 drop 0.02}}]
    lmap row $rows {list [dict get $row figure] [dict get $row kind] [dict get $row unit] [format %.1f [dict get $row error]]}
} -result {{pr.g1 element ns 25.0} {drop drop v -20.0}}

test predict-6.8 {the check's own run gives a conductance for every element of each stage and the stage's drop} -body {
    lmap stage {stage1 stage2} {
        list [llength [dict keys [dict get $figures $stage] pr.g*]] [dict exists $figures $stage drop]
    }
} -result [list [list [value stage1.pr.series] 1] [list [value stage2.pr.series] 1]]

cleanupTests
