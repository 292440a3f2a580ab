# Tests of the gate-biased pseudo-resistor model on closed forms and small tables of our own
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize

set cases [file join $root tests cases pseudo]
set tables [file join $cases tables]
set spec [shasize::spec::read [file join $cases channel.spec]]
set q 1.602176634e-19
set ut [shasize::pseudo::ut 37]
set pi [expr {acos(-1)}]

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

proc atanh {x} {
    expr {0.5 * log((1 + $x) / (1 - $x))}
}

# Trade rows as pick reads them
proc row {series worst {fails {}}} {
    dict create series $series worst $worst fails $fails
}

# Chain: closed forms without leakage
test pseudo-1.1 {drop and conductance of one and of three elements follow the closed form} -body {
    set i0 1e-11
    set ig 4e-12
    lmap series {1 3} {
        set chain [shasize::pseudo::chain $i0 $ig 0 $series $ut]
        list [near [dict get $chain drop] [expr {$series * 2 * $ut * [atanh [expr {$ig / $i0}]]}]] \
            [near [dict get $chain g] [expr {($i0 ** 2 - $ig ** 2) / (2 * $i0 * $ut) / $series}]]
    }
} -result {{1 1} {1 1}}

test pseudo-1.2 {a gate current just under saturation in either sense keeps the closed form} -body {
    set i0 1e-11
    lmap ig [list [expr {0.999 * $i0}] [expr {-0.999 * $i0}]] {
        set chain [shasize::pseudo::chain $i0 $ig 0 2 $ut]
        list [near [dict get $chain drop] [expr {4 * $ut * [atanh [expr {$ig / $i0}]]}]] \
            [near [dict get $chain g] [expr {($i0 ** 2 - $ig ** 2) / (4 * $i0 * $ut)}]] \
            [near [dict get $chain ratio] [expr {1 / 0.999}]]
    }
} -result {{1 1 1} {1 1 1}}

test pseudo-1.3 {a gate current just past I0 saturates the element} -body {
    shasize::pseudo::chain 1e-11 1.001e-11 0 2 $ut
} -returnCodes error -match glob -result {pseudo-resistor saturates*}

test pseudo-1.4 {a negative gate current just past I0 saturates the element} -body {
    shasize::pseudo::chain 1e-11 -1.001e-11 0 2 $ut
} -returnCodes error -match glob -result {pseudo-resistor saturates*}

test pseudo-1.5 {leakage that adds up over the elements saturates the second element only} -body {
    set one [catch {shasize::pseudo::chain 1e-11 5e-12 -3e-12 1 $ut}]
    set two [catch {shasize::pseudo::chain 1e-11 5e-12 -3e-12 2 $ut} message]
    list $one $two [string match {pseudo-resistor saturates*} $message]
} -result {0 1 1}

test pseudo-1.6 {currents of each element leave a leak at every middle node} -body {
    shasize::pseudo::chain_currents 10 2 3
} -result {{10 8} {8 6} {6 4}}

test pseudo-1.7 {I0 over the largest device current, with the largest at the input or at the output} -body {
    set into [shasize::pseudo::chain 1e-11 2e-12 5e-13 2 $ut]
    set out [shasize::pseudo::chain 1e-11 2e-12 -5e-13 2 $ut]
    set negative [shasize::pseudo::chain 1e-11 -2e-12 5e-13 2 $ut]
    list [near [dict get $into ratio] 5.0] [near [dict get $out ratio] [expr {1e-11 / 3e-12}]] \
        [near [dict get $negative ratio] [expr {1e-11 / 3e-12}]] [dict get [shasize::pseudo::chain 1e-11 0 0 2 $ut] ratio]
} -result {1 1 1 Inf}

test pseudo-1.8 {series counts of zero, under zero and between whole numbers are refused} -body {
    lmap series {0 -1 2.5 0.999} {
        list [catch {shasize::pseudo::chain 1e-11 0 0 $series $ut} message] $message
    }
} -result {{1 {pseudo-resistor series count '0' is not a whole number of at least 1}} {1 {pseudo-resistor series count '-1' is not a whole number of at least 1}} {1 {pseudo-resistor series count '2.5' is not a whole number of at least 1}} {1 {pseudo-resistor series count '0.999' is not a whole number of at least 1}}}

test pseudo-1.9 {a garbled series count fails with an error naming the series count} -body {
    lmap series {abc 1O} {
        list [catch {shasize::pseudo::chain 1e-11 0 0 $series $ut} message] [string match "*series count*" $message]
    }
} -result {{1 1} {1 1}}

test pseudo-1.10 {an I0 at or under zero, or garbled, is refused} -body {
    lmap i0 {0 -1e-12 1e-11x} {
        list [catch {shasize::pseudo::chain $i0 0 0 1 $ut} message] [string match "pseudo-resistor I0*'$i0'*" $message]
    }
} -result {{1 1} {1 1} {1 1}}

test pseudo-1.11 {noise at zero gate current is 4 q I0 a device divided over the count} -body {
    set i0 1e-11
    lmap series {1 2 4} {
        set chain [shasize::pseudo::chain $i0 0 0 $series $ut]
        set g [dict get $chain g]
        set sum 0.0
        foreach device [dict get $chain devices] {
            set sum [expr {$sum + 4 * $q * $i0 / $device ** 2}]
        }
        list [near [dict get $chain noise] [expr {$g ** 2 * $sum}]] [near [dict get $chain noise] [expr {2 * $q * $i0 / $series}]] \
            [llength [dict get $chain devices]]
    }
} -result {{1 1 2} {1 1 4} {1 1 8}}

test pseudo-1.12 {the I0 for a conductance gives that conductance back, and a conductance at zero is refused} -body {
    set i0 [shasize::pseudo::i0_for 2e-10 3e-12 $ut]
    list [near [dict get [shasize::pseudo::chain $i0 3e-12 0 1 $ut] g] 2e-10] [catch {shasize::pseudo::i0_for 0 0 $ut}]
} -result {1 1}

# Ladder with middle-node shunt
set chain [shasize::pseudo::chain 1e-11 3e-12 5e-13 3 $ut]
set devices [dict get $chain devices]
set sources [dict get $chain sources]
set shunt 1e-13

test pseudo-2.1 {ladder noise at a very low frequency equals the chain's white noise} -body {
    near [shasize::pseudo::ladder_noise $devices $sources $shunt 1e-6] [dict get $chain noise] 1e-6
} -result 1

test pseudo-2.2 {ladder noise at a very high frequency equals the first device's own density} -body {
    list [near [shasize::pseudo::ladder_noise $devices $sources $shunt 1e12] [lindex $sources 0] 1e-6] \
        [near [lindex $sources 0] [expr {2 * $q * (2 * 1e-11 + 3e-12)}]]
} -result {1 1}

test pseudo-2.3 {band noise lies between the ladder noise at the band's ends} -body {
    set band [shasize::pseudo::band_noise $devices $sources $shunt {200 10000}]
    list [expr {$band > [shasize::pseudo::ladder_noise $devices $sources $shunt 200]}] \
        [expr {$band < [shasize::pseudo::ladder_noise $devices $sources $shunt 10000]}] \
        [expr {$band > [dict get $chain noise]}] [expr {$band < [lindex $sources 0]}]
} -result {1 1 1 1}

test pseudo-2.4 {band noise without shunt equals the white noise within 1%} -body {
    near [shasize::pseudo::band_noise $devices $sources 0 {200 10000}] [dict get $chain noise] 0.01
} -result 1

test pseudo-2.5 {without shunt the chain passes its own conductance at any frequency} -body {
    lmap f {1 1000 1e6} {
        lassign [shasize::pseudo::transfer $devices 0 $f] real imaginary
        list [near $real [dict get $chain g]] [expr {abs($imaginary) < 1e-9 * $real}]
    }
} -result {{1 1} {1 1} {1 1}}

test pseudo-2.6 {without shunt the low edge is g / (2 pi Cf) within 2%} -body {
    set g [dict get $chain g]
    lmap edge {3 50 2000} {
        set cf [expr {$g / (2 * $pi * $edge)}]
        near [shasize::pseudo::ladder_edge $devices 0 $cf] $edge 0.02
    }
} -result {1 1 1}

test pseudo-2.10 {low edges over the channel's range read within 2% of g / (2 pi Cf)} -body {
    set g [dict get $chain g]
    lmap edge {1.5 10 100 300} {
        near [shasize::pseudo::ladder_edge $devices 0 [expr {$g / (2 * $pi * $edge)}]] $edge 0.02
    }
} -result {1 1 1 1}

test pseudo-2.7 {a low edge just under the sweep's 1 Hz start is an error} -body {
    shasize::pseudo::ladder_edge $devices 0 [expr {[dict get $chain g] / (2 * $pi * 0.9)}]
} -returnCodes error -result {the stage's response does not rise through its low edge between 1 Hz and 100 kHz}

test pseudo-2.8 {a low edge just over the sweep's 100 kHz end is an error} -body {
    shasize::pseudo::ladder_edge $devices 0 [expr {[dict get $chain g] / (2 * $pi * 110000)}]
} -returnCodes error -result {the stage's response does not rise through its low edge between 1 Hz and 100 kHz}

test pseudo-2.9 {middle-node shunt leaves the low-frequency conductance and pass alone} -body {
    lassign [shasize::pseudo::transfer $devices $shunt 1e-3] real
    set cf 2e-12
    set f 1000.0
    set y [expr {[dict get $chain g] / (2 * $pi * $f)}]
    list [near $real [dict get $chain g] 1e-6] [near [shasize::pseudo::pass $devices 0 $cf $f] [expr {$cf / hypot($cf, $y)}]]
} -result {1 1}

# THD and settling
test pseudo-3.1 {THD of a small swing follows the third harmonic of tanh} -body {
    set i0 1e-10
    set cf 2e-12
    set result {}
    foreach series {1 2} {
        set swing [expr {0.05 * 2 * $series * $ut}]
        set third [expr {$i0 * 0.05 ** 3 / 12}]
        set expected [expr {20 * log10($third / (2 * $pi * 3000 * $cf) / $swing)}]
        lappend result [expr {abs([shasize::pseudo::chain_thd $series $i0 $ut $swing $cf 1000.0] - $expected) < 0.05}]
    }
    set result
} -result {1 1}

test pseudo-3.2 {THD refuses a zero series count, a zero swing and a garbled capacitance} -body {
    list [catch {shasize::pseudo::chain_thd 0 1e-10 $ut 0.01 2e-12 1000} first] $first \
        [catch {shasize::pseudo::chain_thd 1 1e-10 $ut 0 2e-12 1000} second] $second \
        [catch {shasize::pseudo::chain_thd 1 1e-10 $ut 0.01 2pF 1000} third] $third
} -result {1 {THD series '0' is not above zero} 1 {THD swing '0' is not above zero} 1 {THD Cf: '2pF' is not a number}}

test pseudo-3.3 {a drop just inside the 10 mV band needs no settling and one just past it does} -body {
    set node 1e-11
    set g 1e-9
    list [shasize::pseudo::settle_time $node $g 0.0099] [shasize::pseudo::settle_time $node $g -0.0099] \
        [near [shasize::pseudo::settle_time $node $g 0.0101] [expr {$node / $g * log(1.01)}]] \
        [near [shasize::pseudo::settle_time $node $g -0.05] [expr {$node / $g * log(5)}]]
} -result {0.0 0.0 1 1}

test pseudo-3.4 {settling refuses a zero node capacitance, a zero conductance and a garbled drop} -body {
    list [catch {shasize::pseudo::settle_time 0 1e-9 0.05}] [catch {shasize::pseudo::settle_time 1e-11 0 0.05}] \
        [catch {shasize::pseudo::settle_time 1e-11 1e-9 5mV} message] $message
} -result {1 1 1 {drop: '5mV' is not a number}}

# Stack table
test pseudo-4.1 {a figure between two VGS rows is linear, with the rows written in falling VGS} -body {
    list [near [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 2 0.3 ratio] 0.30] \
        [near [shasize::pseudo::stack_gm_ratio $tables tt sg13_lv_pmos 2 0.35] 1.275] \
        [near [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 1 0.25 ratio] 0.65]
} -result {1 1 1}

test pseudo-4.2 {a figure outside the VGS rows is held at the end rows} -body {
    list [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 2 0.1 ratio] [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 2 0.5 ratio] \
        [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 2 0.1 gm_ratio] [shasize::pseudo::stack_figure $tables tt sg13_lv_pmos 2 0.5 gm_ratio]
} -result {0.24 0.36 1.2 1.3}

test pseudo-4.3 {1 um devices give the table's figure, 5 um the stack share, and widths between are linear in 1/W} -body {
    set share [expr {0.30 / 0.7}]
    list [near [shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 2 0.3 1] 0.30] \
        [near [shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 2 0.3 5] $share] \
        [near [shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 2 0.3 2.5] [expr {$share * (1 + (0.7 - 1) * (1 / 2.5 - 0.2) / 0.8)}]] \
        [near [shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 1 0.3 5] 1.0] \
        [near [shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 2 0.3] 0.30]
} -result {1 1 1 1 1}

test pseudo-4.4 {rows of each device, count and temperature are kept apart and sorted in VGS} -body {
    set rows [shasize::pseudo::read_stacks [file join $tables tt stacks.tsv]]
    list [dict size $rows] [dict get $rows {sg13_lv_pmos 2 37}] [dict get $rows {sg13_lv_pmos 1 0}]
} -result {4 {{0.2 0.24 1.2} {0.4 0.36 1.3}} {{0.2 0.5 1.0} {0.4 0.7 1.0}}}

test pseudo-4.5 {a missing stack table fails and names the file} -body {
    shasize::pseudo::stack_ratio [file join $cases absent] tt sg13_lv_pmos 2 0.3
} -returnCodes error -match glob -result {cannot read */pseudo/absent/tt/stacks.tsv}

test pseudo-4.6 {a stack line with five columns fails and names the file} -body {
    shasize::pseudo::stack_ratio [file join $cases short_line] tt sg13_lv_pmos 1 0.3
} -returnCodes error -match glob -result "*/pseudo/short_line/tt/stacks.tsv: expected 'device count temp vgs ratio gm_ratio', got 'sg13_lv_pmos\t1\t37\t0.4\t0.8'"

test pseudo-4.7 {a stack ratio that is not a number fails and names the file} -body {
    shasize::pseudo::stack_ratio [file join $cases word_value] tt sg13_lv_pmos 1 0.3
} -returnCodes error -match glob -result {*/pseudo/word_value/tt/stacks.tsv: expected*0.8x*}

test pseudo-4.8 {a stack count that is not a number fails and names the file} -body {
    shasize::pseudo::stack_ratio [file join $cases word_key] tt sg13_lv_pmos 1 0.3
} -returnCodes error -match glob -result {*/pseudo/word_key/tt/stacks.tsv*}

test pseudo-4.9 {a stack table without rows fails and names the file} -body {
    shasize::pseudo::stack_ratio [file join $cases headers_only] tt sg13_lv_pmos 1 0.3
} -returnCodes error -match glob -result {*/pseudo/headers_only/tt/stacks.tsv holds no stack rows}

test pseudo-4.10 {a stack table without the corner's temperature fails and names the file} -body {
    shasize::pseudo::stack_ratio $tables ss sg13_lv_pmos 1 0.3
} -returnCodes error -match glob -result {*/pseudo/tables/ss/stacks.tsv has no stack of 1 sg13_lv_pmos at 70 C}

test pseudo-4.11 {a stack table without the count fails and names the file} -body {
    shasize::pseudo::stack_ratio $tables tt sg13_lv_pmos 3 0.3
} -returnCodes error -match glob -result {*/pseudo/tables/tt/stacks.tsv has no stack of 3 sg13_lv_pmos at 37 C}

test pseudo-4.12 {a stack table without the device fails and names the file} -body {
    shasize::pseudo::stack_figure $tables tt sg13_hv_nmos 1 0.3 ratio
} -returnCodes error -match glob -result {*/pseudo/tables/tt/stacks.tsv has no stack of 1 sg13_hv_nmos at 37 C}

# Thermal factor
test pseudo-5.1 {the thermal factor is linear in VGS between rows and held at the end rows} -body {
    list [near [shasize::pseudo::thermal_factor $tables tt 0.2] 1.8] [shasize::pseudo::thermal_factor $tables tt 0.0] \
        [shasize::pseudo::thermal_factor $tables tt 0.5]
} -result {1 1.7 1.9}

test pseudo-5.2 {a missing thermal table fails and names the file} -body {
    shasize::pseudo::thermal_factor [file join $cases absent] tt 0.2
} -returnCodes error -match glob -result {cannot read */pseudo/absent/tt/thermal.tsv}

test pseudo-5.3 {a thermal line with three columns fails and names the file} -body {
    shasize::pseudo::thermal_factor [file join $cases short_line] tt 0.2
} -returnCodes error -match glob -result "*/pseudo/short_line/tt/thermal.tsv: expected 'device temp vgs thermal', got 'sg13_lv_pmos\t37\t0.3'"

test pseudo-5.4 {a thermal factor that is not a number fails and names the file} -body {
    shasize::pseudo::thermal_factor [file join $cases word_value] tt 0.2
} -returnCodes error -match glob -result {*/pseudo/word_value/tt/thermal.tsv: expected*nan*}

test pseudo-5.5 {a thermal temperature that is not a number fails and names the file} -body {
    shasize::pseudo::thermal_factor [file join $cases word_key] tt 0.2
} -returnCodes error -match glob -result {*/pseudo/word_key/tt/thermal.tsv*}

test pseudo-5.6 {a thermal table without rows fails and names the file} -body {
    shasize::pseudo::thermal_factor [file join $cases headers_only] tt 0.2
} -returnCodes error -match glob -result {*/pseudo/headers_only/tt/thermal.tsv has no sg13_lv_pmos row at 37 C}

test pseudo-5.7 {a thermal table without the corner's temperature fails and names the file} -body {
    shasize::pseudo::thermal_factor $tables ss 0.2
} -returnCodes error -match glob -result {*/pseudo/tables/ss/thermal.tsv has no sg13_lv_pmos row at 70 C}

# Pick, extremes and the trade's summary
test pseudo-6.1 {the least noise is taken among equal counts, in either order} -body {
    list [dict get [shasize::pseudo::pick [list [row 2 1e-6] [row 2 2e-6]] 1e-6] worst] \
        [dict get [shasize::pseudo::pick [list [row 2 2e-6] [row 2 1e-6]] 1e-6] worst]
} -result {1e-6 1e-6}

test pseudo-6.2 {within 1% of the budget the fewest in series is taken, in either order} -body {
    set budget 2e-6
    set fewer [row 2 [expr {1e-6 + 0.0099 * $budget}]]
    set more [row 3 1e-6]
    list [dict get [shasize::pseudo::pick [list $more $fewer] $budget] series] [dict get [shasize::pseudo::pick [list $fewer $more] $budget] series]
} -result {2 2}

test pseudo-6.3 {just past 1% of the budget the least noise is taken, in either order} -body {
    set budget 2e-6
    set fewer [row 2 [expr {1e-6 + 0.0101 * $budget}]]
    set more [row 3 1e-6]
    list [dict get [shasize::pseudo::pick [list $more $fewer] $budget] series] [dict get [shasize::pseudo::pick [list $fewer $more] $budget] series]
} -result {3 3}

test pseudo-6.4 {within the 1% the least noise breaks a tie of counts, in either order} -body {
    set budget 2e-6
    set first [row 2 1.01e-6]
    set second [row 2 1.005e-6]
    list [dict get [shasize::pseudo::pick [list $first $second [row 3 1e-6]] $budget] worst] \
        [dict get [shasize::pseudo::pick [list [row 3 1e-6] $second $first] $budget] worst]
} -result {1.005e-6 1.005e-6}

test pseudo-6.5 {a candidate that breaks a limit is never taken, and none holding gives nothing} -body {
    list [dict get [shasize::pseudo::pick [list [row 1 1e-7 {{drop at tt}}] [row 3 1e-6]] 2e-6] series] \
        [shasize::pseudo::pick [list [row 1 1e-7 {{drop at tt}}] [row 2 1e-7 {{low edge at ss}}]] 2e-6]
} -result {3 {}}

test pseudo-6.6 {the greatest and the least of a figure over the corners, in either order} -body {
    set first [dict create figures [dict create tt {f_low 10.0} ss {f_low 20.0}]]
    set second [dict create figures [dict create ss {f_low 20.0} tt {f_low 10.0}]]
    list [shasize::pseudo::row_extreme $first f_low] [shasize::pseudo::row_extreme $second f_low] \
        [shasize::pseudo::row_extreme $first f_low min] [shasize::pseudo::row_extreme $second f_low min]
} -result {{20.0 ss} {20.0 ss} {10.0 tt} {10.0 tt}}

test pseudo-6.7 {the trade's summary counts each broken limit} -body {
    shasize::pseudo::trade_text [list [row 1 1e-6 {{low edge at tt} {drop at ss}}] [row 2 1e-6 {{low edge at tt}}] [row 3 1e-6]]
} -result {3 elements tried, broken by: low edge at tt 2, drop at ss 1}

# Limits and judge
set limits [shasize::pseudo::limits $spec stage1]
set holds {f_low 200.0 tau 0.029 ratio 2.01 drop 0.05 tail_vsd 0.11}

proc verdict {changes {thd -66.1}} {
    global limits holds
    shasize::pseudo::judge [dict create tt $holds ss [dict merge $holds $changes]] $limits $thd
}

test pseudo-7.1 {limits come from the spec, with the THD margin under channel.thd_max} -body {
    list [near [dict get $limits f_low] [expr {[dict get [shasize::stage::f_low_shares $spec] stage1] * 0.9}]] \
        [near [dict get $limits tau] 0.03] [dict get $limits ratio] [dict get $limits thd] [dict get $limits drop_max] \
        [dict get $limits drop_min] [dict get $limits tail_vsd] [dict get $limits swing]
} -result {1 1 2.0 -66.0 0.1 -0.03 0.1 0.014}

test pseudo-7.2 {a candidate just inside every limit breaks nothing} -body {
    list [verdict [dict create f_low [expr {0.99 * [dict get $limits f_low]}] tau 0.0297 ratio 2.01 drop 0.099 tail_vsd 0.101]] \
        [verdict {drop -0.0299}]
} -result {{} {}}

test pseudo-7.3 {a low edge just over its share breaks the low edge} -body {
    verdict [dict create f_low [expr {1.01 * [dict get $limits f_low]}]]
} -result {{low edge at ss}}

test pseudo-7.4 {a time constant just over node_tau_max breaks it} -body {
    verdict {tau 0.0303}
} -result {{time constant at ss}}

test pseudo-7.5 {I0 just under ig_ratio_min times the current breaks the gate current} -body {
    verdict {ratio 1.99}
} -result {{gate current at ss}}

test pseudo-7.6 {a drop just over drop_max or just under drop_min breaks the drop} -body {
    list [verdict {drop 0.101}] [verdict {drop -0.0301}]
} -result {{{drop at ss}} {{drop at ss}}}

test pseudo-7.7 {a tail VSD just under its least breaks it} -body {
    verdict {tail_vsd 0.099}
} -result {{tail VSD at ss}}

test pseudo-7.8 {THD just over channel.thd_max less the margin breaks it} -body {
    verdict {} -65.9
} -result {{THD at slow_cold}}

test pseudo-7.9 {a limit broken at both corners is named at each} -body {
    shasize::pseudo::judge [dict create tt [dict merge $holds {tau 0.031}] ss [dict merge $holds {tau 0.031}]] $limits -70
} -result {{time constant at tt} {time constant at ss}}

# Trade over two corners of our own
proc trade_data {base_tt base_cold {ig 0.0}} {
    set data [dict create ig_curve [list 0.0 $ig 1.0 $ig] vsg 0.3 cf_total_ff 2000 cin_ff 7000 cp_ff 1000 shot_band 1e10 vdd 1.2 vcm 0.6]
    dict create tt [dict merge $data [dict create base_v2 $base_tt]] slow_cold [dict merge $data [dict create base_v2 $base_cold]]
}

set loop [dict create \
    tt [dict create density 1e-12 ig_um 0.0 ut $ut thermal 1.0 one 1.0 shares {1 1.0 2 0.5} slope 0.0 name tt] \
    slow_cold [dict create density 1e-12 ig_um 0.0 ut [shasize::pseudo::ut 0] thermal 1.0 one 1.0 shares {1 1.0 2 0.5} slope 0.0 name slow_cold]]
set element [dict create series 2 i0 [shasize::pseudo::i0_for 2e-9 0 $ut] w 1 stack 1]

test pseudo-8.1 {the trade's worst noise is the greatest over the corners, in either order} -body {
    set first [lindex [shasize::pseudo::trade $spec stage1 [trade_data 4e-12 1e-12] $loop [list $element]] 0]
    set second [lindex [shasize::pseudo::trade $spec stage1 [trade_data 1e-12 4e-12] $loop [list $element]] 0]
    list [dict get $first fails] [near [dict get $first worst] 2e-6 1e-6] [dict get $second fails] [near [dict get $second worst] 2e-6 1e-6]
} -result {{} 1 {} 1}

test pseudo-8.2 {a gate current that saturates the element is kept as a broken row} -body {
    set rows [shasize::pseudo::trade $spec stage1 [trade_data 1e-12 1e-12 1e-9] $loop [list $element]]
    set fails [dict get [lindex $rows 0] fails]
    list [llength $fails] [lindex $fails 0] [dict get [lindex $rows 0] worst]
} -result {1 {gate current saturates the element} Inf}

test pseudo-8.3 {any other error of a candidate stops the trade} -body {
    shasize::pseudo::trade $spec stage1 [trade_data 1e-12 1e-12] $loop [list [dict replace $element series 0]]
} -returnCodes error -result {pseudo-resistor series count '0' is not a whole number of at least 1}

test pseudo-8.4 {a corner's I0 follows its density and its narrow-width and stack shares over those at tt} -body {
    set corners [dict create tt [dict merge [dict get $loop tt] {replica_w 6.4}] \
        slow_cold [dict merge [dict get $loop slow_cold] {density 2e-12 one 1.3 shares {1 1.0 2 0.6} replica_w 6.4}]]
    set stacked [dict replace $element w 1 stack 2 i0 1e-11]
    set figures [shasize::pseudo::evaluate $stacked [trade_data 1e-12 1e-12] $corners]
    set narrow [expr {1.3 / (1 + 0.3 * (1 / 6.4 - 0.2) / 0.8)}]
    near [dict get $figures slow_cold i0] [expr {1e-11 * 2 * 0.6 * $narrow / 0.5}] 1e-6
} -result 1

test pseudo-8.5 {the narrow-width share is taken against the replica's own fingers} -body {
    set point [dict merge [dict get $loop tt] {one 1.3}]
    list [near [shasize::pseudo::point_share $point 1 6.4 6.4] 1.0 1e-9] \
        [near [shasize::pseudo::point_share $point 2 1 5] [expr {0.5 * 1.3}] 1e-9] \
        [expr {[shasize::pseudo::point_share $point 1 1 6.4] > [shasize::pseudo::point_share $point 1 2 6.4]}]
} -result {1 1 1}

test pseudo-8.6 {a stack without a share at the point fails} -body {
    shasize::pseudo::point_share [dict get $loop tt] 3 1 6.4
} -returnCodes error -result {no stack share of 3 devices at tt}

# three passes of the drop leave I0 within about 1e-4 of its fixed point
test pseudo-8.7 {the slope lifts I0 with half the drop, and none leaves it} -body {
    set data [dict get [trade_data 1e-12 1e-12 2e-12] tt]
    set point [dict get $loop tt]
    set flat [shasize::pseudo::corner_figures $element $data $point 1e-11 {} 0.0]
    set lifted [shasize::pseudo::corner_figures $element $data $point 1e-11 {} 3.3]
    list [near [dict get $flat i0] 1e-11 1e-12] \
        [near [dict get $lifted i0] [expr {1e-11 * exp(3.3 * [dict get $lifted drop] / 2)}] 1e-3]
} -result {1 1}

# Spec entries and candidates
test pseudo-9.1 {limits without pr.thd_margin_db fail and name it} -body {
    shasize::pseudo::limits [dict remove $spec pr.thd_margin_db] stage2
} -returnCodes error -result {spec has no entry 'pr.thd_margin_db'}

test pseudo-9.2 {stage-1 candidates without pr.element_w_min fail and name it} -body {
    shasize::pseudo::stage1_candidates [dict remove $spec pr.element_w_min] {currents {tt 1e-9}} 5e-11
} -returnCodes error -result {spec has no entry 'pr.element_w_min'}

test pseudo-9.3 {stage-2 candidates without pr.element_w_min fail and name it} -body {
    shasize::pseudo::stage2_candidates [dict remove $spec pr.element_w_min] $tables 1e-12 6.4
} -returnCodes error -result {spec has no entry 'pr.element_w_min'}

test pseudo-9.4 {the replica current without pr.replica_share fails and names it, and a zero share is refused} -body {
    set bias {bias.pmirror.i_ua 0.5}
    list [catch {shasize::pseudo::replica_currents $tables $bias [dict remove $spec pr.replica_share]} first] $first \
        [catch {shasize::pseudo::replica_currents $tables $bias [dict replace $spec pr.replica_share {0.0 {}}]} second] $second
} -result {1 {spec has no entry 'pr.replica_share'} 1 {pr.replica_share '0.0' is not above zero}}

test pseudo-9.5 {the loop's stacks without pr.supply_budget, pr.vpr_min or pr.sink_vds_ut fail and name each} -body {
    lmap name {pr.supply_budget pr.vpr_min pr.sink_vds_ut} {
        catch {shasize::pseudo::loop_stacks $tables [dict remove $spec $name] {} {} 1e-12 8} message
        set message
    }
} -result {{spec has no entry 'pr.supply_budget'} {spec has no entry 'pr.vpr_min'} {spec has no entry 'pr.sink_vds_ut'}}

test pseudo-9.6 {stage-1 candidates cover every count and finger, on the grid between the width limits} -body {
    set list [shasize::pseudo::stage1_candidates $spec {currents {tt 1e-9}} 5e-11]
    set widths [lmap candidate $list {dict get $candidate w}]
    set grid [lmap w $widths {expr {abs($w / 0.05 - round($w / 0.05)) < 1e-6}}]
    list [llength $list] [tcl::mathfunc::min {*}$widths] [tcl::mathfunc::max {*}$widths] [lsort -unique $grid] \
        [dict get [lindex $list 0] w] [near [dict get [lindex $list 0] i0] 2.5e-10]
} -result {138 1.0 5.0 1 5.0 1}

# Common mode against the sinks' floor and the tails' ceiling
set vcm_design [dict create bias.vcm_v 0.6 stage1.pr.sink_vds.slow_cold_v 0.2 stage2.pr.sink_vds.slow_cold_v 0.3 \
    stage1.vcm_max_v 0.8 stage2.vcm_max_v 0.7]
set margin [expr {4 * [shasize::pseudo::ut 0]}]

test pseudo-10.1 {the floor is the highest and the ceiling the lowest of the stages, in either order} -body {
    set swapped [dict replace $vcm_design stage1.pr.sink_vds.slow_cold_v 0.3 stage2.pr.sink_vds.slow_cold_v 0.2 \
        stage1.vcm_max_v 0.7 stage2.vcm_max_v 0.8]
    lmap design [list $vcm_design $swapped] {
        set keys [shasize::pseudo::vcm_keys $spec $design]
        list [near [dict get $keys pr.vcm_floor.slow_cold_v] [expr {0.4 + $margin}] 1e-3] [dict get $keys pr.vcm_ceiling.slow_cold_v]
    }
} -result {{1 0.7} {1 0.7}}

test pseudo-10.2 {a common mode just under the sinks' floor is refused} -body {
    shasize::pseudo::vcm_keys $spec [dict replace $vcm_design stage1.pr.sink_vds.slow_cold_v [expr {$margin - 0.001}]]
} -returnCodes error -match glob -result {the common mode at slow_cold (0.600 V) lies outside 0.601 V*}

test pseudo-10.3 {a common mode just over the tails' ceiling is refused} -body {
    shasize::pseudo::vcm_keys $spec [dict replace $vcm_design stage2.vcm_max_v 0.599]
} -returnCodes error -match glob -result {the common mode at slow_cold (0.600 V) lies outside * to 0.599 V, *}

test pseudo-10.4 {the common mode without pr.sink_vds_ut fails and names it} -body {
    shasize::pseudo::vcm_keys [dict remove $spec pr.sink_vds_ut] $vcm_design
} -returnCodes error -result {spec has no entry 'pr.sink_vds_ut'}

cleanupTests
