# Stage-1 sizing: refusals, the operating-point verdict and one prediction against ngspice
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
cd $root

set spec [shasize::spec::read tests/cases/stage_channel.spec]
set bias [shasize::netlist::read_design tests/cases/stage_bias.tcl]
set tables build/tables
set scratch build/tests/stage

# Finger range
test stage-1.1 {a finger at each limit is accepted} -body {
    list [shasize::netlist::check_fingers m 10.0 1 0.15 10.0] [shasize::netlist::check_fingers m 0.15 1 0.15 10.0]
} -result {10.0 0.15}

test stage-1.2 {a mirror unit with a 10.01 um finger is refused} -body {
    shasize::stage::size $spec $tables [dict replace $bias bias.pmirror.w_um 10.01 bias.pmirror.ng 1]
} -returnCodes error -match glob -result {bias.pmirror: finger width 10.01 um is outside 0.15 to 10* um}

test stage-1.3 {a cascode unit with a 0.149 um finger is refused} -body {
    shasize::stage::size $spec $tables [dict merge $bias {bias.ncasc.w_um 0.149 bias.ncasc.l_um 1 bias.ncasc.ng 1 bias.ncasc.i_ua 0.125}]
} -returnCodes error -match glob -result {bias.ncasc: finger width 0.149 um is outside 0.15 to 10* um}

test stage-1.4 {pair widths are split into four segments of whole fingers} -body {
    lassign [shasize::stage::fingers 95.3 4 10.0] w ng
    list [expr {$ng % 4}] [expr {$w / $ng <= 10.0}] [expr {$ng >= 12}]
} -result {0 1 1}

# Missing and garbled inputs
test stage-2.1 {a spec without a needed entry fails} -body {
    shasize::stage::size [dict remove $spec stage1.pair_gmid] $tables $bias
} -returnCodes error -result {spec has no entry 'stage1.pair_gmid'}

test stage-2.2 {a spec without the drop limit fails} -body {
    shasize::stage::size [dict remove $spec stage1.drop_max] $tables $bias
} -returnCodes error -result {spec has no entry 'stage1.drop_max'}

test stage-2.6 {a spec without the least drop fails} -body {
    shasize::stage::size [dict remove $spec stage1.drop_min] $tables $bias
} -returnCodes error -result {spec has no entry 'stage1.drop_min'}

test stage-2.7 {a spec without the sinks' headroom or the loop's supply budget fails} -body {
    list [catch {shasize::stage::size [dict remove $spec pr.sink_vds_ut] $tables $bias} a] $a \
        [catch {shasize::stage::size [dict remove $spec pr.supply_budget] $tables $bias} b] $b
} -result {1 {spec has no entry 'pr.sink_vds_ut'} 1 {spec has no entry 'pr.supply_budget'}}

test stage-2.3 {a bias without the common mode fails} -body {
    shasize::stage::size $spec $tables [dict remove $bias bias.vcm_v]
} -returnCodes error -result {bias has no entry 'bias.vcm_v'}

test stage-2.4 {a garbled bias value fails} -body {
    shasize::stage::size $spec $tables [dict replace $bias bias.pmirror.i_ua 0.25u]
} -returnCodes error -result {bias bias.pmirror.i_ua: '0.25u' is not a number}

test stage-2.5 {stage 2 without stage 1's replica fingers, or with a garbled element width, fails} -body {
    set first {stage1.gain_vv 14 stage1.f_high.ss_hz 50000 stage1.pr.replica_ng 6 stage1.pr.w_um 6.4}
    list [catch {shasize::stage::size $spec $tables $bias stage2 [dict remove $first stage1.pr.replica_ng]} a] $a \
        [catch {shasize::stage::size $spec $tables $bias stage2 [dict replace $first stage1.pr.w_um 6.4u]} b] $b
} -result {1 {design has no entry 'stage1.pr.replica_ng'} 1 {stage1.pr.w_um: '6.4u' is not a number}}

# Unit capacitor
test stage-3.1 {a 400 fF unit is a 16.3 um square} -body {
    set side [shasize::stage::cap_side 400]
    list $side [format %.1f [shasize::stage::cap_value $side 1.0]]
} -result {16.3 401.1}

# Operating-point verdict
test stage-3.2 {Cin just under three times Cp is refused} -body {
    shasize::stage::check_cin 2999 1000
} -returnCodes error -match glob -result {Cin 2999 fF is less than three times*}

test stage-3.3 {Cin of three times Cp and more is kept} -body {
    list [shasize::stage::check_cin 3000 1000] [format %.2f [shasize::stage::check_cin 30490 1077]]
} -result {3.0 28.31}

# Rows of operating points: tail VSD, then the drops of both sides, with load and cascode margins of 50 mV
proc rows {args} {
    set rows [dict create]
    foreach {name vsd drop_p drop_n} $args {
        dict set rows $name [dict create tail_vsd $vsd drop_p $drop_p drop_n $drop_n load_margin 0.05 casc_margin 0.05]
    }
    return $rows
}

proc margin_verdict {rows} {
    set result [shasize::stage::op_verdict $rows 0.1 -0.03 0.2]
    return [dict values [dict filter $result key ok margin_corner margin_least]]
}

proc verdict {rows} {
    set result [shasize::stage::op_verdict $rows 0.1 -0.03 0.2]
    return [dict values [dict filter $result key ok least_corner least worst_corner worst]]
}

proc low_verdict {rows} {
    set result [shasize::stage::op_verdict $rows 0.1 -0.03 0.2]
    return [dict values [dict filter $result key ok drop_ok lowest_corner lowest]]
}

test stage-4.1 {a tail VSD just below the limit fails} -body {
    verdict [rows tt 0.3 0.1 0.1 slow_cold 0.0999 0.15 0.15]
} -result {0 slow_cold 0.0999 {slow_cold side p} 0.15}

test stage-4.2 {a tail VSD just above the limit passes} -body {
    verdict [rows tt 0.3 0.1 0.1 slow_cold 0.1001 0.15 0.15]
} -result {1 slow_cold 0.1001 {slow_cold side p} 0.15}

test stage-4.3 {the least tail VSD is found when it comes first} -body {
    verdict [rows slow_cold 0.0999 0.1 0.1 tt 0.3 0.1 0.1 ff 0.5 0.1 0.1]
} -result {0 slow_cold 0.0999 {slow_cold side p} 0.1}

test stage-4.4 {the least tail VSD is found when it comes last} -body {
    verdict [rows ff 0.5 0.1 0.1 tt 0.3 0.1 0.1 slow_cold 0.0999 0.1 0.1]
} -result {0 slow_cold 0.0999 {ff side p} 0.1}

test stage-4.5 {a corner without a tail VSD fails} -body {
    shasize::stage::op_verdict {tt {tail_vsd 0.3 drop_p 0.1 drop_n 0.1 load_margin 0.05 casc_margin 0.05} ss {drop_p 0.1 drop_n 0.1 load_margin 0.05 casc_margin 0.05}} 0.1 -0.03 0.2
} -returnCodes error -result {corner ss has no tail_vsd}

test stage-4.6 {a garbled tail VSD fails} -body {
    shasize::stage::op_verdict {tt {tail_vsd nan0 drop_p 0.1 drop_n 0.1 load_margin 0.05 casc_margin 0.05}} 0.1 -0.03 0.2
} -returnCodes error -result {tail VSD at tt: 'nan0' is not a number}

test stage-4.7 {no operating points fail} -body {
    shasize::stage::op_verdict {} 0.1 -0.03 0.2
} -returnCodes error -result {no operating points to judge}

test stage-4.8 {the larger drop is picked in either order of the sides} -body {
    list [verdict [rows tt 0.3 0.102 0.101]] [verdict [rows tt 0.3 0.101 0.102]]
} -result {{1 tt 0.3 {tt side p} 0.102} {1 tt 0.3 {tt side n} 0.102}}

test stage-4.10 {a drop just above the limit fails and just below passes} -body {
    list [verdict [rows tt 0.3 0.2001 0.1]] [verdict [rows tt 0.3 0.1999 0.1]]
} -result {{0 tt 0.3 {tt side p} 0.2001} {1 tt 0.3 {tt side p} 0.1999}}

test stage-4.11 {the larger drop is found in either order of the corners} -body {
    list [verdict [rows ss 0.3 0.12 0.1 slow_cold 0.3 0.18 0.1]] [verdict [rows slow_cold 0.3 0.18 0.1 ss 0.3 0.12 0.1]]
} -result {{1 ss 0.3 {slow_cold side p} 0.18} {1 slow_cold 0.3 {slow_cold side p} 0.18}}

test stage-4.16 {a drop just under the least fails and just above passes} -body {
    list [low_verdict [rows tt 0.3 -0.0301 0.01]] [low_verdict [rows tt 0.3 0.01 -0.0299]]
} -result {{0 0 {tt side p} -0.0301} {1 1 {tt side n} -0.0299}}

test stage-4.17 {the least drop is found in either order of the sides and of the corners} -body {
    list [low_verdict [rows ss 0.3 0.01 -0.02 ff 0.3 -0.01 0.02]] [low_verdict [rows ff 0.3 0.02 -0.01 ss 0.3 -0.02 0.01]]
} -result {{1 1 {ss side n} -0.02} {1 1 {ss side p} -0.02}}

test stage-4.18 {a garbled least drop limit fails} -body {
    shasize::stage::op_verdict [rows tt 0.3 0.01 0.01] 0.1 -30m 0.2
} -returnCodes error -result {least drop: '-30m' is not a number}

test stage-4.12 {a corner without a drop fails} -body {
    shasize::stage::op_verdict {tt {tail_vsd 0.3 drop_p 0.1 load_margin 0.05 casc_margin 0.05}} 0.1 -0.03 0.2
} -returnCodes error -result {corner tt has no drop_n}

test stage-4.13 {a load just below VDSAT fails and just above passes} -body {
    set below [rows tt 0.3 0.1 0.1]
    dict set below tt load_margin -0.0001
    set above [rows tt 0.3 0.1 0.1]
    dict set above tt load_margin 0.0001
    list [margin_verdict $below] [margin_verdict $above]
} -result {{0 {tt load} -0.0001} {1 {tt load} 0.0001}}

test stage-4.14 {the least margin is found in either order of the corners and parts} -body {
    set first [rows ss 0.3 0.1 0.1 ff 0.3 0.1 0.1]
    dict set first ff casc_margin 0.02
    set second [rows ff 0.3 0.1 0.1 ss 0.3 0.1 0.1]
    dict set second ff casc_margin 0.02
    list [margin_verdict $first] [margin_verdict $second]
} -result {{1 {ff casc} 0.02} {1 {ff casc} 0.02}}

test stage-4.15 {a corner without a cascode margin fails} -body {
    shasize::stage::op_verdict {tt {tail_vsd 0.3 drop_p 0.1 drop_n 0.1 load_margin 0.05}} 0.1 -0.03 0.2
} -returnCodes error -result {corner tt has no casc_margin}

test stage-4.9 {an unknown corner in the op command fails} -body {
    shasize::stage::op_command {-design tests/cases/design_example.tcl -corners tt,hot}
} -returnCodes error -match glob -result {unknown corner 'hot'*}

# Prediction against ngspice: gm of an 88.2/3 um pair device at 1.5 uA, tt, 37 C, VSD near 0.4 V
test stage-5.1 {pair gm from the tables is within 10 percent of ngspice} -body {
    set table [shasize::stage::table $tables tt sg13_lv_pmos]
    set point [shasize::stage::point $table 37 3 0.4 0 [expr {1.5e-6 / 88.2}]]
    set predicted [expr {[dict get $point gm] * 88.2}]
    set deck [join [list "* pair device gm" [shasize::corners::header tt] \
        "i1 0 s 1.5u" "vg g 0 0.1" "vd d 0 0" \
        "xp d g s s sg13_lv_pmos w=88.2u l=3u ng=12" \
        ".control" "set num_threads=1" "op" \
        "let gm_sim = @n.xp.nsg13_lv_pmos\[gm\]" "let vsd = v(s)" "print gm_sim vsd" ".endc" ".end" ""] \n]
    set result [shasize::ngspice::run $scratch/gm $deck]
    set simulated [dict get $result gm_sim]
    list [expr {abs($predicted / $simulated - 1) < 0.1}] [expr {abs([dict get $result vsd] - 0.4) < 0.05}]
} -result {1 1}

# Whole sizing on the stage test spec and the bias block of the committed design. Stage 1 is
# sized once here and stage 2 behind it in stage-6.2.
set settled [dict filter [shasize::netlist::read_design design/channel.tcl] key bias.*]

test stage-6.1 {a sized stage 1 has every key, the pair in four segments, Cin over three Cp, its element at least pr.element_w_min wide and its drop inside the band at every corner} -body {
    set sized_stage1 [shasize::stage::size $spec $tables $settled]
    set problems {}
    foreach prefix {pair tail load casc cmfb_pair cmfb_tail cmfb_diode pr} {
        foreach part {w_um l_um ng} {
            if {![dict exists $sized_stage1 stage1.$prefix.$part]} {
                lappend problems "no stage1.$prefix.$part"
            }
        }
    }
    foreach key {stage1.pr.series stage1.pr.stack stage1.pr.replica_ng stage1.cap.w_um stage1.cap.l_um stage1.cap.n_in
        stage1.cap.n_f stage1.pair.i_ua stage1.cmfb.i_ua stage1.pair.gm_us stage1.pair.gmid stage1.cp_ff stage1.cin_ff
        stage1.cf_ff stage1.gain_vv stage1.ugf.tt_hz stage1.tail_vsd_v stage1.vcm_max_v stage1.noise.total.tt_uv
        stage1.noise.pr_shot.tt_uv stage1.noise.pr_bias.tt_uv stage1.f_low.fast_hot_lo_hz stage1.drop.slow_cold_v
        stage1.drop_min_v stage1.drop_max_v stage1.f_low.share_hz stage1.pr.i0.tt_pa stage1.pr.vsg.ff_v
        stage1.pr.tau.slow_cold_ms stage1.pr.settle.tt_ms stage1.pr.sink_vds.slow_cold_v stage1.pr.thd.slow_cold_db} {
        if {![dict exists $sized_stage1 $key]} {
            lappend problems "no $key"
        }
    }
    if {[dict get $sized_stage1 stage1.pair.ng] % 4} {
        lappend problems "pair ng not a multiple of 4"
    }
    if {[dict get $sized_stage1 stage1.cp_ff] * 3 > [dict get $sized_stage1 stage1.cin_ff]} {
        lappend problems "Cin under 3 Cp"
    }
    if {[dict get $sized_stage1 stage1.pr.w_um] < [shasize::spec::get $spec pr.element_w_min]} {
        lappend problems "element narrower than pr.element_w_min"
    }
    foreach name [shasize::corners::names] {
        set drop [dict get $sized_stage1 stage1.drop.${name}_v]
        if {$drop < [shasize::spec::get $spec stage1.drop_min] || $drop > [shasize::spec::get $spec stage1.drop_max]} {
            lappend problems "drop outside its band at $name"
        }
    }
    set problems
} -result {}

# The op command's pair current against the tail's mirror ratio times the bias unit current
test stage-7.1 {both pair halves at tt add up to the tail current within 10 percent} -body {
    set design [shasize::netlist::read_design design/channel.tcl]
    set ratio [expr {[dict get $design stage1.tail.w_um] / [dict get $design bias.pmirror.w_um]}]
    set tail [expr {$ratio * [dict get $design bias.pmirror.i_ua] * 1e-6}]
    set result [shasize::ngspice::run $scratch/op_tt [shasize::stage::op_deck tt cells]]
    set pair [expr {[dict get $result pair_p] + [dict get $result pair_n]}]
    expr {abs($pair / $tail - 1) < 0.1}
} -result 1

# Predicted gain with the pair's gate-drain overlap across Cf, against the stage1 bench's .ac at tt
test stage-7.2 {predicted stage-1 gain at tt is within 1 percent of the bench, tighter than the overlap across Cf} -body {
    set design [shasize::netlist::read_design design/channel.tcl]
    set bench [split [shasize::netlist::stage_bench $design stage1] \n]
    set deck [join [list [lindex $bench 0] [shasize::corners::header tt] ".param vdd=1.2" \
        ".include [file normalize cells/bias.spice]" ".include [file normalize cells/stage1.spice]" \
        {*}[lrange $bench 1 end]] \n]
    set result [shasize::ngspice::run $scratch/bench_tt $deck]
    set error [expr {[dict get $design stage1.gain.tt_vv] / [dict get $result gain_vv] - 1}]
    expr {abs($error) < 0.01}
} -result 1

# Load and cascode margins
test stage-8.1 {a load just below VDSAT fails} -body {
    shasize::stage::check_margins {tt {load 0.03 casc 0.05} ff {load -0.0001 casc 0.05}}
} -returnCodes error -result {stage 1: the load at ff is predicted 0.1 mV below VDSAT}

test stage-8.2 {a cascode just below VDSAT fails} -body {
    shasize::stage::check_margins {tt {load 0.03 casc 0.05} slow_cold {load 0.03 casc -0.0001}}
} -returnCodes error -result {stage 1: the cascode at slow_cold is predicted 0.1 mV below VDSAT}

test stage-8.3 {margins just above zero pass} -body {
    shasize::stage::check_margins {tt {load 0.0001 casc 0.05} ff {load 0.03 casc 0.0002}}
} -result {load tt 0.0001}

test stage-8.4 {the least margin is found in either order} -body {
    list [shasize::stage::check_margins {ff {load 0.02 casc 0.05} tt {load 0.03 casc 0.01}}] \
        [shasize::stage::check_margins {tt {load 0.03 casc 0.01} ff {load 0.02 casc 0.05}}]
} -result {{casc tt 0.01} {casc tt 0.01}}

test stage-8.5 {a corner without a cascode margin fails} -body {
    shasize::stage::check_margins {tt {load 0.03}}
} -returnCodes error -result {corner tt has no casc margin}

test stage-8.6 {a garbled margin fails} -body {
    shasize::stage::check_margins {tt {load 30m casc 0.05}}
} -returnCodes error -result {load margin at tt: '30m' is not a number}

test stage-8.7 {no margins fail} -body {
    shasize::stage::check_margins {}
} -returnCodes error -result {no load or cascode margins to judge}

test stage-8.8 {the design gives a load and a cascode margin at every corner, none below zero} -body {
    set design [shasize::netlist::read_design design/channel.tcl]
    set values {}
    foreach name [shasize::corners::names] {
        lappend values [dict get $design stage1.load_margin.${name}_v] [dict get $design stage1.casc_margin.${name}_v]
    }
    list [llength $values] [expr {[tcl::mathfunc::min {*}$values] >= 0}]
} -result {12 1}

# Low-edge budget of the two stages
test stage-9.1 {two equal first-order edges reach -3 dB together at f0 over the root of root 2 less 1} -body {
    format %.4f [expr {[shasize::stage::cascade_edge {100 100}] / (100 / sqrt(sqrt(2) - 1))}]
} -result 1.0000

test stage-9.2 {unequal edges give one cascade edge in either order, above the larger edge} -body {
    set one [shasize::stage::cascade_edge {250 40}]
    set two [shasize::stage::cascade_edge {40 250}]
    list [format %.3f $one] [expr {$one == $two}] [expr {$one > 250}]
} -result {256.171 1 1}

test stage-9.3 {no edges, a zero edge and a garbled edge fail} -body {
    list [catch {shasize::stage::cascade_edge {}} a] $a \
        [catch {shasize::stage::cascade_edge {100 0}} b] $b \
        [catch {shasize::stage::cascade_edge {100 1OO}} c] $c
} -result {1 {no low edges to combine} 1 {low edge '0.0' is not above zero} 1 {low edge: '1OO' is not a number}}

test stage-9.4 {the shares at a ratio of 0.4 meet the channel's limit in cascade} -body {
    set shares [shasize::stage::f_low_shares $spec]
    list [format %.1f [dict get $shares stage1]] [format %.1f [dict get $shares stage2]] \
        [format %.3f [shasize::stage::cascade_edge [dict values $shares]]]
} -result {264.7 105.9 300.000}

test stage-9.5 {a ratio of 1 gives equal shares and one just past it fails} -body {
    set equal [shasize::stage::f_low_shares [dict replace $spec stage2.f_low_ratio {1.0 {}}]]
    list [format %.1f [dict get $equal stage1]] [format %.1f [dict get $equal stage2]] \
        [catch {shasize::stage::f_low_shares [dict replace $spec stage2.f_low_ratio {1.0001 {}}]} message] $message
} -result {193.1 193.1 1 {stage2.f_low_ratio '1.0001' is not above 0 and at most 1}}

test stage-9.6 {a ratio of zero fails and a small one leaves nearly all of the limit to stage 1} -body {
    set small [shasize::stage::f_low_shares [dict replace $spec stage2.f_low_ratio {0.001 {}}]]
    list [catch {shasize::stage::f_low_shares [dict replace $spec stage2.f_low_ratio {0.0 {}}]} message] $message \
        [format %.1f [dict get $small stage1]]
} -result {1 {stage2.f_low_ratio '0.0' is not above 0 and at most 1} 300.0}

test stage-9.7 {a spec without the ratio fails} -body {
    shasize::stage::f_low_shares [dict remove $spec stage2.f_low_ratio]
} -returnCodes error -result {spec has no entry 'stage2.f_low_ratio'}

# Predicted gain against the stage's tolerance: 14.14 V/V is 23.009 dB, so 22.509 to 23.509 dB
test stage-9.8 {a gain just inside the band passes and just outside fails, on either side} -body {
    list [lindex [shasize::stage::check_gain {g.tt 13.350} 14.14 0.5] 0] \
        [catch {shasize::stage::check_gain {g.tt 13.348} 14.14 0.5}] \
        [lindex [shasize::stage::check_gain {g.ff 14.976} 14.14 0.5] 0] \
        [catch {shasize::stage::check_gain {g.ff 14.980} 14.14 0.5}]
} -result {g.tt 1 g.ff 1}

test stage-9.9 {the furthest gain is named in either order} -body {
    list [catch {shasize::stage::check_gain {g.tt 14.1 g.ss 13.0} 14.14 0.5} a] $a \
        [catch {shasize::stage::check_gain {g.ss 13.0 g.tt 14.1} 14.14 0.5} b] $b
} -result {1 {g.ss is 22.28 dB, more than 0.5 dB from 23.01 dB} 1 {g.ss is 22.28 dB, more than 0.5 dB from 23.01 dB}}

test stage-9.10 {no gains and a garbled gain fail} -body {
    list [catch {shasize::stage::check_gain {} 14.14 0.5} a] $a [catch {shasize::stage::check_gain {g.tt 14,1} 14.14 0.5} b] $b
} -result {1 {no predicted gains to judge} 1 {g.tt: '14,1' is not a number}}

# A transient from the operating point with the bench's simulator options holds the input nodes.
# At the default gmin of 1e-12 S the same deck drifts gp down by about 50 mV in 50 ms.
test stage-12.1 {gp moves under 5 mV in 50 ms of transient from the operating point at tt} -body {
    set design [shasize::netlist::read_design design/channel.tcl]
    set option [lsearch -inline [split [shasize::netlist::stage_bench $design stage1] \n] {.option gmin=*}]
    set deck [join [list "* stage-1 input node in a quiet transient" [shasize::corners::header tt] $option \
        ".include [file normalize cells/bias.spice]" ".include [file normalize cells/stage1.spice]" \
        "vdd vdd 0 1.2" "xb vbp vbn vcm vpr vpr vdd 0 bias" "vinp inp 0 0" "vinn inn 0 0" \
        "xs inp inn outp outn outp outn vcm vbp vbn vcmfb vcmfb vpr 0 vdd 0 stage1" "cp outp 0 3.55p" "cn outn 0 3.55p" \
        ".control" "set num_threads=1" "tran 100u 50m" \
        "meas tran gp_start find v(xs.gp) at=0.1m" "meas tran gp_end find v(xs.gp) at=50m" ".endc" ".end" ""] \n]
    set result [shasize::ngspice::run $scratch/quiet $deck]
    list $option [expr {abs([dict get $result gp_end] - [dict get $result gp_start]) < 0.005}]
} -result {{.option gmin=1e-15 rshunt=1e15} 1}

# The sign-off rows that hold stage 1 to numbers of the spec file
proc row_bound {name key} {
    set text [shasize::read_file signoff/channel.toml]
    set found {}
    foreach block [lrange [regexp -all -inline -indices {\[\[spec\]\]} $text] 0 end] {
        set start [lindex $block 1]
        set end [string first {[[} $text $start]
        set body [string range $text $start [expr {$end < 0 ? "end" : $end - 1}]]
        if {[regexp "\nname = \"$name\"\n" $body] && [regexp -line "^$key = (\\S+)$" $body -> value]} {
            lappend found $value
        }
    }
    if {[llength $found] != 1} {
        error "signoff/channel.toml: [llength $found] rows named $name with a $key"
    }
    return [lindex $found 0]
}

test stage-11.1 {both stage-1 low-edge rows hold stage 1 to its share} -body {
    set share [format %.1f [dict get [shasize::stage::f_low_shares [shasize::spec::read spec/channel.spec]] stage1]]
    list [expr {[row_bound stage1_f_low max] == $share}] [expr {[row_bound stage1_f_low_mc max] == $share}]
} -result {1 1}

test stage-11.2 {the stage-1 gain row is the spec's gain within its tolerance} -body {
    set channel [shasize::spec::read spec/channel.spec]
    set middle [expr {20 * log10([shasize::spec::get $channel stage1.gain])}]
    set tolerance [shasize::spec::get $channel stage1.gain_tol_db]
    list [format %.2f [expr {$middle - $tolerance}]] [row_bound stage1_gain_mc min] \
        [format %.2f [expr {$middle + $tolerance}]] [row_bound stage1_gain_mc max]
} -result {22.51 22.51 23.51 23.51}

test stage-11.3 {the drop rows hold the spec's drop limit} -body {
    set limit [expr {1000 * [shasize::spec::get [shasize::spec::read spec/channel.spec] stage1.drop_max]}]
    list [expr {[row_bound stage1_drop_p_mc max] == $limit}] [expr {[row_bound stage1_drop_n_mc max] == $limit}]
} -result {1 1}

test stage-11.4 {a row that is not there fails} -body {
    row_bound stage1_nothing max
} -returnCodes error -result {signoff/channel.toml: 0 rows named stage1_nothing with a max}

# Stage 2 behind stage 1
test stage-6.2 {stage 2 sized behind stage 1 keeps every key, with its cascode margins at its own swing} -body {
    if {![info exists sized_stage1]} {
        set sized_stage1 [shasize::stage::size $spec $tables $settled]
    }
    set design [shasize::stage::size $spec $tables $settled stage2 $sized_stage1]
    set problems {}
    foreach key {stage2.pair.w_um stage2.pr.stack stage2.pr.series stage2.casc.w_um stage2.cin_ff stage2.f_low.share_hz
        stage2.f_high.ss_hz stage2.noise.total.tt_uv stage2.tail_vsd_v stage2.pr.i0.tt_pa stage2.drop_min_v} {
        if {![dict exists $design $key]} {
            lappend problems "no $key"
        }
    }
    foreach name [shasize::corners::names] {
        foreach part {load casc} {
            if {[dict get $design stage2.${part}_margin.${name}_v] < 0} {
                lappend problems "$part below VDSAT at $name"
            }
        }
    }
    set problems
} -result {}

test stage-6.3 {stage 2 without stage 1's figures fails} -body {
    shasize::stage::size $spec $tables $bias stage2 {}
} -returnCodes error -result {design has no entry 'stage1.gain_vv'}

test stage-6.4 {an unknown stage, a next stage with zero or garbled input capacitance, and a stage 2 with a next stage fail} -body {
    list [catch {shasize::stage::size $spec $tables $bias stage3} a] $a \
        [catch {shasize::stage::size $spec $tables $bias stage1 {} {stage2.cin_ff 0}} b] $b \
        [catch {shasize::stage::size $spec $tables $bias stage1 {} {stage2.cin_ff 4.8p}} c] $c \
        [catch {shasize::stage::size $spec $tables $bias stage2 {stage1.gain_vv 14 stage1.f_high.ss_hz 50000 stage1.pr.replica_ng 6 stage1.pr.w_um 6.4} {stage2.cin_ff 4800}} d] $d
} -result {1 {unknown stage 'stage3' (known: stage1, stage2)} 1 {load '0' fF is not above zero} 1 {stage2.cin_ff: '4.8p' is not a number} 1 {stage2 drives no later stage}}

# Least load or cascode margin
test stage-14.1 {the least margin is found in either order} -body {
    list [shasize::stage::least_margin {tt {load 0.02 casc 0.05} ff {load 0.03 casc 0.01}}] \
        [shasize::stage::least_margin {ff {load 0.03 casc 0.01} tt {load 0.02 casc 0.05}}] \
        [shasize::stage::least_margin {tt {load -0.001 casc 0.05} ff {load 0.03 casc 0.01}}]
} -result {0.01 0.01 -0.001}

test stage-14.2 {a stage-2 margin just below zero names stage 2} -body {
    shasize::stage::check_margins {tt {load 0.03 casc -0.0001}} stage2
} -returnCodes error -result {stage 2: the cascode at tt is predicted 0.1 mV below VDSAT}

# High edges in cascade
test stage-15.1 {two equal first-order high edges fall 3 dB together at f0 times the root of root 2 less 1} -body {
    format %.4f [expr {[shasize::stage::high_edge {50000 50000}] / (50000 * sqrt(sqrt(2) - 1))}]
} -result 1.0000

test stage-15.2 {unequal high edges give one edge in either order, below the lower edge} -body {
    set one [shasize::stage::high_edge {51240 46430}]
    set two [shasize::stage::high_edge {46430 51240}]
    list [expr {$one == $two}] [expr {$one < 46430}] [expr {$one > 46430 * sqrt(sqrt(2) - 1)}]
} -result {1 1 1}

test stage-15.3 {a zero and a garbled high edge fail} -body {
    list [catch {shasize::stage::high_edge {50000 0}} a] $a [catch {shasize::stage::high_edge {5e4 x}} b] $b
} -result {1 {high edge '0.0' is not above zero} 1 {high edge: 'x' is not a number}}

# Channel figures from the two stages
proc channel_design {} {
    set design [dict create]
    foreach name [shasize::corners::names] {
        dict set design stage1.gain.${name}_vv 14.0
        dict set design stage2.gain.${name}_vv 10.0
        dict set design stage1.f_low.${name}_hz 100
        dict set design stage2.f_low.${name}_hz 100
        dict set design stage1.noise.total.${name}_uv 6.0
        dict set design stage2.noise.total.${name}_uv 112.0
    }
    foreach name [shasize::corners::names] {
        dict set design stage1.f_high.${name}_hz 50000
        dict set design stage2.f_high.${name}_hz 50000
    }
    dict set design stage1.supply_ua 4
    dict set design stage2.supply_ua 1
    dict set design bias.idd_ua 1.5
    return $design
}

test stage-16.1 {channel gain, edges, noise and supply against hand values} -body {
    set figures [shasize::stage::channel_figures $spec [channel_design]]
    list [dict get $figures channel.gain.tt_db] [dict get $figures channel.f_low.ss_hz] \
        [dict get $figures channel.f_high.tt_hz] [dict get $figures channel.noise.ff_uv] [dict get $figures channel.supply_ua]
} -result {42.92 155.4 3.218e+04 10 6.5}

test stage-16.2 {a channel without stage 2's gain at a corner fails} -body {
    shasize::stage::channel_figures $spec [dict remove [channel_design] stage2.gain.ss_vv]
} -returnCodes error -result {design has no entry 'stage2.gain.ss_vv'}

# Reset switches and the start-up timing from the spec
test stage-17.1 {the reset keys come from the spec, one finger a switch} -body {
    shasize::stage::reset_keys $spec
} -result {reset.ng 1 reset.w_um 0.15 reset.l_um 10 reset.hold_ms 1 reset.fall_us 1 channel.startup_gain_pct 1}

test stage-17.2 {a spec without any one of the five entries fails with its name} -body {
    lmap name {reset.w_um reset.l_um reset.hold_ms reset.fall_us channel.startup_gain_pct} {
        catch {shasize::stage::reset_keys [dict remove $spec $name]} message
        set message
    }
} -result {{spec has no entry 'reset.w_um'} {spec has no entry 'reset.l_um'} {spec has no entry 'reset.hold_ms'} {spec has no entry 'reset.fall_us'} {spec has no entry 'channel.startup_gain_pct'}}

test stage-17.3 {a zero or negative entry fails with its name} -body {
    set seen {}
    foreach name {reset.w_um reset.l_um reset.hold_ms reset.fall_us channel.startup_gain_pct} {
        foreach value {0 -1} {
            catch {shasize::stage::reset_keys [dict replace $spec $name [list $value {}]]} message
            lappend seen $message
        }
    }
    set seen
} -result {{reset.w_um (0.0) is not above zero} {reset.w_um (-1.0) is not above zero} {reset.l_um (0.0) is not above zero} {reset.l_um (-1.0) is not above zero} {reset.hold_ms (0.0) is not above zero} {reset.hold_ms (-1.0) is not above zero} {reset.fall_us (0.0) is not above zero} {reset.fall_us (-1.0) is not above zero} {channel.startup_gain_pct (0.0) is not above zero} {channel.startup_gain_pct (-1.0) is not above zero}}

test stage-17.4 {a garbled entry fails} -body {
    shasize::stage::reset_keys [dict replace $spec reset.hold_ms {1ms ms}]
} -returnCodes error -result {reset.hold_ms: '1ms' is not a number}

test stage-17.5 {a switch length of 10 um is kept and one of 10.01 um fails} -body {
    list [dict get [shasize::stage::reset_keys [dict replace $spec reset.l_um {10 um}]] reset.l_um] \
        [catch {shasize::stage::reset_keys [dict replace $spec reset.l_um {10.01 um}]} message] $message
} -result {10 1 {reset: L 10.01 um is outside 0.13 to 10 um}}

test stage-17.6 {a switch of 0.15 um is kept and one just under it fails, as does one just past a 10 um finger} -body {
    list [dict get [shasize::stage::reset_keys [dict replace $spec reset.w_um {0.15 um}]] reset.w_um] \
        [catch {shasize::stage::reset_keys [dict replace $spec reset.w_um {0.149 um}]} a] $a \
        [catch {shasize::stage::reset_keys [dict replace $spec reset.w_um {10.01 um}]} b] $b
} -result {0.15 1 {reset: finger width 0.149 um is outside 0.15 to 10.0 um} 1 {reset: finger width 10.01 um is outside 0.15 to 10.0 um}}

test stage-17.7 {unequal width and length each go to their own key, in either order} -body {
    list [shasize::stage::reset_keys [dict replace $spec reset.w_um {0.5 um} reset.l_um {2 um}]] \
        [shasize::stage::reset_keys [dict replace $spec reset.w_um {2 um} reset.l_um {0.5 um}]]
} -result {{reset.ng 1 reset.w_um 0.5 reset.l_um 2 reset.hold_ms 1 reset.fall_us 1 channel.startup_gain_pct 1} {reset.ng 1 reset.w_um 2 reset.l_um 0.5 reset.hold_ms 1 reset.fall_us 1 channel.startup_gain_pct 1}}

# A share that the keys take must also make a start-up deck, because the size command writes the
# design and the cells before the channel benches
test stage-17.8 {a start-up gain share of 100%, which the start-up deck refuses, is refused with the reset keys} -body {
    set keys [dict replace $spec channel.startup_gain_pct {100 %}]
    list [catch {shasize::stage::reset_keys $keys} message] [string match *channel.startup_gain_pct* $message]
} -result {1 1}

cleanupTests
