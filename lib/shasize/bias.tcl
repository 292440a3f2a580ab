# Sizing and netlist of the bias block

namespace eval shasize::bias {
    # Devices in um. The stage's PMOS current sources are integer multiples of pmirror,
    # and its NMOS cascodes of ncasc, at the same L and finger width.
    # The ncasc to vbn_bottom aspect ratio sets x1, the stage's load drain, and is chosen to keep
    # the load 20 mV or more out of triode at ff and 0 C. vbn_bottom is kept off the 0.15 um
    # minimum because the tables miss its narrow-width shift there by 40 mV at ff.
    variable devices {
        pmirror       {w 8    l 4  ng 2}
        vbn_source    {w 4    l 4  ng 1}
        ref_diode     {w 8    l 4  ng 2}
        ref_stack     {w 0.15 l 10 ng 1}
        ref_cascode   {w 8    l 4  ng 2}
        ncasc         {w 24   l 1  ng 3}
        vbn_bottom    {w 0.3  l 10 ng 1}
        start_pull    {w 0.15 l 10 ng 1}
        start_sense   {w 0.15 l 10 ng 1}
        start_inject  {w 0.5  l 1  ng 1}
    }

    # Width ratio of the degenerated device to ref_diode, and stacked pull-up devices
    variable ratio 8
    variable pull_count 3

    # Reference current aimed at, per branch at tt and 37 C
    variable iref_target 0.25e-6

    # rppd unit of five 20 um segments, near 52 kohm
    variable resistor {w 0.5 l 20 b 4}

    # rppd model constants (resistors_mod.lib and cornerRES.lib)
    variable rppd {
        sheet {typ 260.0 wcs 286.0 bcs 234.0}
        kappa 1.85 head 0.18 dw 0.006 xw 0.006 contact 35e-6 tc1 170e-6 tc2 0.4e-6 tnom 27.0
    }

    # Bias runs by MOS corner, temperature and resistor corner
    variable runs {
        tt37 {corner tt temp typ res typ}
        ss70 {corner ss temp max res wcs}
        ff0  {corner ff temp min res bcs}
        ff70 {corner ff temp max res bcs}
        ss0  {corner ss temp min res wcs}
        fs70 {corner fs temp max res bcs}
        fs0  {corner fs temp min res bcs}
        sf70 {corner sf temp max res wcs}
        sf0  {corner sf temp min res wcs}
    }

    # Runs that stand for no sizing corner: their currents are predicted for the supply budget,
    # and they set no headroom
    variable budget_runs {fs70 fs0 sf70 sf0}

    # Stage corner each run stands for
    variable run_corners {
        tt37 tt ss70 ss ff0 ff ff70 {fast_hot_lo fast_hot_hi} ss0 slow_cold fs70 fs_hot fs0 fs_cold sf70 sf_hot sf0 sf_cold
    }

    # Common-mode headroom, with the pair's L and VDS until the stage has chosen them
    variable pair_l 3.0
    variable pair_vds 0.45
    variable vcm_margin 0.025
    variable drop_margin 0.02
    variable cascode_vds_min 0.1
}

# Bias run that stands for a stage corner
proc shasize::bias::run_of {corner} {
    variable run_corners
    dict for {run names} $run_corners {
        if {$corner in $names} {
            return $run
        }
    }
    error "bias: no run stands for corner '$corner'"
}

# Pseudo-resistor drop the headroom is taken with at each run, from the stage's predicted drop
# at the run's corners plus drop_margin and never above drop_max, or drop_max without one
proc shasize::bias::run_drops {drop_max stage_drops} {
    variable runs
    variable run_corners
    variable drop_margin
    variable budget_runs
    set result [dict create]
    foreach run [dict keys $runs] {
        set drop $drop_max
        if {$run in $budget_runs} {
            continue
        }
        if {[dict size $stage_drops] > 0} {
            set drop 0.0
            foreach corner [dict get $run_corners $run] {
                if {![dict exists $stage_drops $corner]} {
                    error "bias: no stage drop at $corner"
                }
                set value [dict get $stage_drops $corner]
                if {![shasize::finite $value] || $value < 0} {
                    error "bias: stage drop at $corner is not a voltage: '$value'"
                }
                set drop [expr {max($drop, min($value + $drop_margin, $drop_max))}]
            }
        }
        dict set result $run $drop
    }
    set largest [tcl::mathfunc::max {*}[dict values $result]]
    foreach run $budget_runs {
        dict set result $run $largest
    }
    return $result
}

# Spec values the bias block reads
proc shasize::bias::spec_values {spec} {
    set values [dict create]
    foreach {key name} {
        vdd_min supply.vdd_min vdd_typ supply.vdd_typ
        temp_min temp.min temp_typ temp.typ temp_max temp.max
        budget bias.supply_budget vcm_budget vcm.supply_budget
        tail_vsd stage1.tail_vsd_min drop_max stage1.drop_max pair_gmid stage1.pair_gmid
    } {
        dict set values $key [shasize::spec::get $spec $name]
    }
    foreach {key name} {budget bias.supply_budget vcm_budget vcm.supply_budget} {
        if {[shasize::spec::unit $spec $name] ne "uA"} {
            error "$name must be given in uA, got '[shasize::spec::unit $spec $name]'"
        }
        if {[dict get $values $key] <= 0} {
            error "$name must be positive, got [dict get $values $key]"
        }
    }
    return $values
}

proc shasize::bias::device {name key} {
    variable devices
    return [dict get $devices $name $key]
}

# rppd unit resistance in ohm at a resistor corner and temperature
proc shasize::bias::unit_ohm {res temp} {
    variable resistor
    variable rppd
    set w [expr {[dict get $resistor w] * 1e-6}]
    set l [expr {[dict get $resistor l] * 1e-6}]
    set b [dict get $resistor b]
    set weff [expr {$w + [dict get $rppd dw] * 1e-6}]
    set leff [expr {($b + 1) * $l + (2.0 / [dict get $rppd kappa] * $weff + [dict get $rppd head] * 1e-6) * $b}]
    set sheet [dict get $rppd sheet $res]
    set delta [expr {$temp - [dict get $rppd tnom]}]
    set body [expr {$sheet * $leff / ($weff + [dict get $rppd xw] * 1e-6)}]
    set body [expr {$body * (1.0 + [dict get $rppd tc1] * $delta + [dict get $rppd tc2] * $delta * $delta)}]
    return [expr {$body + 2.0 * [dict get $rppd contact] / $w}]
}

proc shasize::bias::clamp {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# VGS at which a device carries the current density (A per um), by bisection
proc shasize::bias::vgs_for {table temp l vds vsb density} {
    set vds [clamp $vds 0.05 0.9]
    set vsb [clamp $vsb 0.0 0.4]
    if {[shasize::lookup::at $table id -temp $temp -l $l -vds $vds -vsb $vsb -vgs 1.2] < $density} {
        error "bias: no VGS up to 1.2 V carries [format %.3g $density] A/um (l $l um, $temp C)"
    }
    return [shasize::lookup::vgs_at_density $table $temp $l $vds $vsb $density 30]
}

# Diode-connected device, so VDS follows VGS
proc shasize::bias::diode_vgs {table temp l vsb density} {
    set vgs 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set vgs [vgs_for $table $temp $l $vgs $vsb $density]
    }
    return $vgs
}

# Tables of one corner, loaded once
proc shasize::bias::tables {dir corner} {
    variable loaded
    foreach type {nmos pmos} {
        set path [file join $dir $corner sg13_lv_$type.tsv]
        if {![info exists loaded($path)]} {
            set loaded($path) [shasize::lookup::load $path]
        }
        dict set result $type $loaded($path)
    }
    return $result
}

# Node voltages of the reference core at current I, with the drop across R
proc shasize::bias::core {nmos temp current} {
    variable ratio
    set w1 [device ref_diode w]
    set l1 [device ref_diode l]
    set vgs1 [diode_vgs $nmos $temp $l1 0.0 [expr {$current / $w1}]]
    set stack [diode_vgs $nmos $temp [device ref_stack l] $vgs1 [expr {$current / [device ref_stack w]}]]
    set ngc [expr {$vgs1 + $stack}]

    # The cascode's source sits above the table's 0.4 V VSB, so the body effect is taken at 0.4 V
    set d2 $vgs1
    for {set pass 0} {$pass < 2} {incr pass} {
        set vgs_c [vgs_for $nmos $temp [device ref_cascode l] 0.3 $d2 [expr {$current / [device ref_cascode w]}]]
        set d2 [expr {$ngc - $vgs_c}]
    }

    # Degenerated device carries the same current at VGS1 less the drop
    set wide [expr {$ratio * $w1}]
    set low 0.0
    set high [expr {min($vgs1, 0.4)}]
    for {set step 0} {$step < 30} {incr step} {
        set drop [expr {0.5 * ($low + $high)}]
        set id [shasize::lookup::at $nmos id -temp $temp -l $l1 \
            -vds [clamp [expr {$d2 - $drop}] 0.05 0.9] -vsb $drop -vgs [expr {$vgs1 - $drop}]]
        if {$id * $wide > $current} {
            set low $drop
        } else {
            set high $drop
        }
    }
    return [dict create vgs1 $vgs1 ngc $ngc d2 $d2 drop [expr {0.5 * ($low + $high)}]]
}

# Reference current for n_ref rppd units, by fixed-point iteration on I = drop(I) / R
proc shasize::bias::solve_current {nmos temp resistance} {
    variable iref_target
    set current $iref_target
    for {set pass 0} {$pass < 12} {incr pass} {
        set next [expr {[dict get [core $nmos $temp $current] drop] / $resistance}]
        if {abs($next - $current) < 1e-4 * $current} {
            return $next
        }
        set current $next
    }
    error "bias: the reference current did not settle at $temp C (last [format %.4g $current] A)"
}

# x1 and vbn of the stage's cascode replica at the vbn branch current
proc shasize::bias::replica {nmos temp current} {
    set top_w [device ncasc w]
    set top_l [device ncasc l]
    set low 0.02
    set high 0.4
    for {set step 0} {$step < 30} {incr step} {
        set vx [expr {0.5 * ($low + $high)}]
        set vgs_top [diode_vgs $nmos $temp $top_l $vx [expr {$current / $top_w}]]
        set vbn [expr {$vx + $vgs_top}]
        set id [shasize::lookup::at $nmos id -temp $temp -l [device vbn_bottom l] \
            -vds $vx -vsb 0.0 -vgs $vbn]
        if {$id * [device vbn_bottom w] > $current} {
            set high $vx
        } else {
            set low $vx
        }
    }
    return [dict create vx $vx vbn $vbn]
}

# Source-gate voltage of the stage's input pair at the run's share of its tt current density
proc shasize::bias::pair_vsg {pmos temp l vds density} {
    return [vgs_for $pmos $temp $l $vds 0.0 $density]
}

# Least and greatest of a dict of named values, as {least_name least greatest_name greatest}
proc shasize::bias::extremes {values} {
    if {[dict size $values] == 0} {
        error "bias: no values to compare"
    }
    set least_name ""
    set greatest_name ""
    dict for {name value} $values {
        if {![shasize::finite $value]} {
            error "bias: value of $name is not a number: '$value'"
        }
        if {$least_name eq "" || $value < $least} {
            set least_name $name
            set least $value
        }
        if {$greatest_name eq "" || $value > $greatest} {
            set greatest_name $name
            set greatest $value
        }
    }
    return [list $least_name $least $greatest_name $greatest]
}

# Branch currents (uA) and gm (uS, as gm/ID from the tables times the current) of the bias block's
# device groups at one run, at supply VDD. The start-up leak in the supply current is taken as at
# tt, picoamperes there; it is no branch that shasize sets (the check shows it, not judged).
proc shasize::bias::group_predictions {tablesdir point vdd vbn_share pull} {
    variable ratio
    set tables [tables $tablesdir [dict get $point corner]]
    set nmos [dict get $tables nmos]
    set pmos [dict get $tables pmos]
    foreach key {current temp ngc vgs1 d2 drop vsg vx vbn} {
        set $key [dict get $point $key]
    }
    set vbn_current [expr {$current * $vbn_share}]
    set vbp [expr {$vdd - $vsg}]

    # group: table, device, current, VDS, VSB
    set groups [dict create \
        pmirror [list $pmos pmirror $current $vsg 0.0] \
        vbn_source [list $pmos vbn_source $vbn_current [expr {$vdd - $vbn}] 0.0] \
        ref_diode [list $nmos ref_diode $current $vgs1 0.0] \
        ref_stack [list $nmos ref_stack $current [expr {$ngc - $vgs1}] $vgs1] \
        ref_cascode [list $nmos ref_cascode $current [expr {$vbp - $d2}] $d2] \
        ref_wide [list $nmos ref_wide $current [expr {$d2 - $drop}] $drop] \
        ncasc [list $nmos ncasc $vbn_current [expr {$vbn - $vx}] $vx] \
        vbn_bottom [list $nmos vbn_bottom $vbn_current $vx 0.0]]
    set result [dict create]
    dict for {group row} $groups {
        lassign $row handle device branch vds vsb
        if {$device eq "ref_wide"} {
            set w [expr {$ratio * [device ref_diode w]}]
            set l [device ref_diode l]
        } else {
            set w [device $device w]
            set l [device $device l]
        }
        set gm [shasize::lookup::gm $handle $temp $l [clamp $vds 0.05 0.9] [clamp $vsb 0.0 0.4] $branch $w]
        dict set result gm.$group [expr {$gm * 1e6}]
    }
    dict set result current.reference [expr {$current * 1e6}]
    dict set result current.vcm [expr {$current * 1e6}]
    dict set result current.vbn [expr {$vbn_current * 1e6}]
    dict set result current.supply [expr {((3.0 + $vbn_share) * $current + $pull) * 1e6}]
    return $result
}

# STAGE_DROPS: corner -> predicted drop, empty for drop_max at every run.
# PAIR: l_um and vds of the stage's pair, empty for pair_l and pair_vds.
proc shasize::bias::size {spec tablesdir {stage_drops {}} {pair {}}} {
    variable runs
    variable ratio
    variable iref_target
    variable resistor
    variable pull_count
    variable vcm_margin
    variable cascode_vds_min
    variable pair_l
    variable pair_vds
    variable budget_runs

    set values [spec_values $spec]
    dict with values {}
    set drops [run_drops $drop_max $stage_drops]
    if {[dict size $pair] > 0} {
        foreach key {l_um vds} {
            if {![dict exists $pair $key]} {
                error "bias: the pair has no $key"
            }
        }
        set pair_l [shasize::number [dict get $pair l_um] "pair l_um"]
        set pair_vds [shasize::number [dict get $pair vds] "pair vds"]
    }
    set temps [dict create min $temp_min typ $temp_typ max $temp_max]
    set vbn_share [expr {double([device vbn_source w]) / [device pmirror w]}]

    # Resistor count for the aimed current at tt
    set tt [tables $tablesdir tt]
    set unit_typ [unit_ohm typ $temp_typ]
    set drop [dict get [core [dict get $tt nmos] $temp_typ $iref_target] drop]
    set n_ref [expr {max(1, round($drop / $iref_target / $unit_typ))}]

    # Reference current and node voltages at every run
    foreach {run setting} $runs {
        dict with setting {}
        set t [dict get $temps $temp]
        set nmos [dict get [tables $tablesdir $corner] nmos]
        set pmos [dict get [tables $tablesdir $corner] pmos]
        set unit [unit_ohm $res $t]
        set current [solve_current $nmos $t [expr {$n_ref * $unit}]]
        set nodes [core $nmos $t $current]
        set rep [replica $nmos $t [expr {$current * $vbn_share}]]
        set vsg [diode_vgs $pmos $t [device pmirror l] 0.0 \
            [expr {$current / [device pmirror w]}]]
        dict set predicted $run [dict create current $current unit $unit temp $t corner $corner \
            ngc [dict get $nodes ngc] vgs1 [dict get $nodes vgs1] d2 [dict get $nodes d2] drop [dict get $nodes drop] \
            vsg $vsg vx [dict get $rep vx] vbn [dict get $rep vbn]]
    }
    set iref [dict get $predicted tt37 current]

    # Common mode from the headroom at vdd_min, scaled with I times R at each run: each tail keeps
    # tail_vsd under the VSG of its pair, the OTA's above the drop and the CMFB's at the common mode
    set pmos_tt [dict get $tt pmos]
    set density [shasize::lookup::at $pmos_tt id -temp $temp_typ -l $pair_l -vds $pair_vds -vsb 0.0 -gmid $pair_gmid]
    set scale_typ [expr {$iref * $unit_typ}]
    set limits [dict create]
    set fits [dict create]

    # The CMFB pair's gates sit at the common mode and its tail needs the same VSD as the pair's
    set cmfb_pair $shasize::stage::cmfb_pair
    set cmfb_density [shasize::lookup::at $pmos_tt id -temp $temp_typ -l [dict get $cmfb_pair l_um] \
        -vds [dict get $cmfb_pair vds] -vsb 0.0 -gmid [dict get $cmfb_pair gmid]]
    foreach {run setting} $runs {
        set corner [dict get $setting corner]
        set point [dict get $predicted $run]
        set share [expr {[dict get $point current] / $iref}]
        set vsg_pair [pair_vsg [dict get [tables $tablesdir $corner] pmos] [dict get $point temp] \
            $pair_l $pair_vds [expr {$density * $share}]]
        set vsg_cmfb [pair_vsg [dict get [tables $tablesdir $corner] pmos] [dict get $point temp] \
            [dict get $cmfb_pair l_um] [dict get $cmfb_pair vds] [expr {$cmfb_density * $share}]]
        set limit [expr {min($vdd_min - $tail_vsd - [dict get $drops $run] - $vsg_pair, $vdd_min - $tail_vsd - $vsg_cmfb)}]
        set scale [expr {[dict get $point current] * [dict get $point unit] / $scale_typ}]
        dict set predicted $run vsg_pair $vsg_pair
        dict set predicted $run vcm_limit $limit
        dict set predicted $run scale $scale
        if {$run in $budget_runs} {
            continue
        }
        dict set limits $run [expr {$limit / $scale}]
        dict set fits $run [expr {($limit - $vcm_margin) / $scale}]
    }
    # The margin holds in each run's own volts, where the common mode scales with the reference
    lassign [extremes $limits] tightest vcm_limit
    lassign [extremes $fits] - vcm_fit
    set n_vcm [expr {int(floor($vcm_fit / ($iref * $unit_typ)))}]
    if {$n_vcm < 1} {
        error "bias: no common mode fits the headroom at $vdd_min V (limit [format %.3f $vcm_limit] V at tt, set by $tightest)"
    }
    set vcm [expr {$n_vcm * $iref * $unit_typ}]
    foreach {run setting} $runs {
        set point [dict get $predicted $run]
        set run_vcm [expr {$vcm * [dict get $point scale]}]
        dict set predicted $run vcm $run_vcm
        if {$run_vcm - [dict get $point vx] < $cascode_vds_min} {
            error "bias: at $run vcm [format %.3f $run_vcm] V leaves the stage's cascode under $cascode_vds_min V above x1 ([format %.3f [dict get $point vx]] V)"
        }
    }

    # Start-up pull-up leak at tt, estimated as one device's current over the stack count
    set point [dict get $predicted tt37]
    set vbp [expr {$vdd_typ - [dict get $point vsg]}]
    set pull_vsg [expr {max(0.0, $vbp - [dict get $point ngc])}]
    set pull [expr {[shasize::lookup::at $pmos_tt id -temp $temp_typ -l [device start_pull l] \
        -vds 0.3 -vsb [clamp [dict get $point vsg] 0.0 0.4] -vgs $pull_vsg] * [device start_pull w] / $pull_count}]

    # Branch currents at tt and the budgets
    set reference [expr {(2.0 + $vbn_share) * $iref + $pull}]
    set vcm_current $iref
    set budget_a [expr {$budget * 1e-6}]
    set vcm_budget_a [expr {$vcm_budget * 1e-6}]
    if {$reference > $budget_a} {
        error "bias: reference, vbn branch and start-up need [format %.3f [expr {$reference * 1e6}]] uA at tt, over bias.supply_budget $budget uA"
    }
    if {$vcm_current > $vcm_budget_a} {
        error "bias: common-mode reference needs [format %.3f [expr {$vcm_current * 1e6}]] uA at tt, over vcm.supply_budget $vcm_budget uA"
    }

    # Design keys
    set design [dict create]
    dict set design bias.iref_ua [format %.4g [expr {$iref * 1e6}]]
    dict set design bias.r_ohm [format %.6g [expr {$n_ref * $unit_typ}]]
    dict set design bias.rvcm_ohm [format %.6g [expr {$n_vcm * $unit_typ}]]
    dict set design bias.vcm_v [format %.4g $vcm]
    dict set design bias.vcm_limit_v [format %.4g $vcm_limit]
    dict set design bias.vbp_v [format %.4g $vbp]
    dict set design bias.vbn_v [format %.4g [dict get $point vbn]]
    dict set design bias.vx_v [format %.4g [dict get $point vx]]
    dict set design bias.ratio $ratio
    dict set design bias.pair.l_um $pair_l
    dict set design bias.pair.vds_v $pair_vds
    dict set design bias.reference_ua [format %.4g [expr {$reference * 1e6}]]
    dict set design bias.vcm_branch_ua [format %.4g [expr {$vcm_current * 1e6}]]
    dict set design bias.startup_ua [format %.3g [expr {$pull * 1e6}]]
    dict set design bias.idd_ua [format %.4g [expr {($reference + $vcm_current) * 1e6}]]

    foreach name {pmirror vbn_source ref_diode ref_stack ref_cascode ncasc vbn_bottom start_pull start_sense start_inject} {
        dict set design bias.$name.w_um [device $name w]
        dict set design bias.$name.l_um [device $name l]
        dict set design bias.$name.ng [device $name ng]
    }
    dict set design bias.ref_wide.w_um [expr {$ratio * [device ref_diode w]}]
    dict set design bias.ref_wide.l_um [device ref_diode l]
    dict set design bias.ref_wide.ng [expr {$ratio * [device ref_diode ng]}]
    dict set design bias.pmirror.i_ua [format %.4g [expr {$iref * 1e6}]]
    dict set design bias.ncasc.i_ua [format %.4g [expr {$iref * $vbn_share * 1e6}]]
    dict set design bias.start_pull.count $pull_count
    dict set design bias.res.w_um [dict get $resistor w]
    dict set design bias.res.l_um [dict get $resistor l]
    dict set design bias.res.bends [dict get $resistor b]
    dict set design bias.res.unit_ohm [format %.6g $unit_typ]
    dict set design bias.res.n_ref $n_ref
    dict set design bias.res.n_vcm $n_vcm

    # Predictions at each run
    set currents [dict create]
    foreach {run setting} $runs {
        set point [dict get $predicted $run]
        set current [dict get $point current]
        dict set currents $run $current
        dict set design bias.$run.iref_ua [format %.4g [expr {$current * 1e6}]]
        dict set design bias.$run.vcm_v [format %.4g [dict get $point vcm]]
        dict set design bias.$run.vbn_v [format %.4g [dict get $point vbn]]
        dict set design bias.$run.vx_v [format %.4g [dict get $point vx]]
        dict set design bias.$run.vsg_v [format %.4g [dict get $point vsg]]
        dict set design bias.$run.pair_vsg_v [format %.4g [dict get $point vsg_pair]]
        dict set design bias.$run.drop_v [format %.4g [dict get $drops $run]]
        dict set design bias.$run.vcm_margin_v [format %.4g [expr {[dict get $point vcm_limit] - [dict get $point vcm]}]]
        dict set design bias.$run.idd_ua [format %.4g [expr {(3.0 + $vbn_share) * $current * 1e6}]]
    }

    # Branch currents and gm of every device group at each corner from its run
    variable run_corners
    dict for {run names} $run_corners {
        if {$run in $budget_runs} {
            continue
        }
        foreach name $names {
            set vdd [dict get [shasize::corners::get $name] vdd]
            dict for {key value} [group_predictions $tablesdir [dict get $predicted $run] $vdd $vbn_share $pull] {
                dict set design bias.$key.${name}_[expr {[string match gm.* $key] ? "us" : "ua"}] [format %.4g $value]
            }
        }
    }
    lassign [extremes $currents] -> low -> high
    dict set design bias.iref_min_ua [format %.4g [expr {$low * 1e6}]]
    dict set design bias.iref_max_ua [format %.4g [expr {$high * 1e6}]]
    return $design
}

# Subcircuit text of the bias block from the design keys
proc shasize::bias::netlist {design {generator "shasize size spec/channel.spec"}} {
    set pmos sg13_lv_pmos
    set nmos sg13_lv_nmos
    set lines [list "* Generated by $generator" ".subckt bias vbp vbn vcm vpr vprfb vdd vss"]

    lappend lines "* reference"
    lappend lines [shasize::netlist::device $design bias.pmirror xmpd vbp vbp vdd vdd $pmos]
    lappend lines [shasize::netlist::device $design bias.pmirror xmpr ngc vbp vdd vdd $pmos]
    lappend lines [shasize::netlist::device $design bias.ref_stack xmc1 ngc ngc ng vss $nmos]
    lappend lines [shasize::netlist::device $design bias.ref_diode xmn1 ng ng vss vss $nmos]
    lappend lines [shasize::netlist::device $design bias.ref_cascode xmc2 vbp ngc d2 vss $nmos]
    lappend lines [shasize::netlist::device $design bias.ref_wide xmn2 d2 ng s2 vss $nmos]

    set w [shasize::netlist::um [shasize::netlist::value $design bias.res.w_um]]
    set l [shasize::netlist::um [shasize::netlist::value $design bias.res.l_um]]
    set bends [shasize::netlist::value $design bias.res.bends]
    foreach {prefix first last count} [list rr s2 vss [shasize::netlist::value $design bias.res.n_ref] \
            rc vcm vss [shasize::netlist::value $design bias.res.n_vcm]] {
        if {![string is integer -strict $count] || $count < 1} {
            error "bias: resistor count '$count' is not a positive integer"
        }
        set from $first
        for {set index 1} {$index <= $count} {incr index} {
            set to [expr {$index == $count ? $last : "$prefix$index"}]
            lappend lines "x$prefix$index $from $to vss rppd w=$w l=$l b=$bends"
            set from $to
        }
    }

    lappend lines "* common-mode reference"
    lappend lines [shasize::netlist::device $design bias.pmirror xmpc vcm vbp vdd vdd $pmos]

    lappend lines "* cascode bias"
    lappend lines [shasize::netlist::device $design bias.vbn_source xmpn vbn vbp vdd vdd $pmos]
    lappend lines [shasize::netlist::device $design bias.ncasc xmt vbn vbn xr vss $nmos]
    lappend lines [shasize::netlist::device $design bias.vbn_bottom xmb xr vbn vss vss $nmos]

    # Start-up pull-up hangs from vbp and is gated by ngc, so its leak is a few pA at tt
    lappend lines "* start-up"
    set count [shasize::netlist::value $design bias.start_pull.count]
    set from vbp
    for {set index 1} {$index <= $count} {incr index} {
        set to [expr {$index == $count ? "st" : "su$index"}]
        lappend lines [shasize::netlist::device $design bias.start_pull xmu$index $to ngc $from vdd $pmos]
        set from $to
    }
    lappend lines [shasize::netlist::device $design bias.start_sense xmd st vcm vss vss $nmos]
    lappend lines [shasize::netlist::device $design bias.start_inject xms vbp st ngc vss $nmos]

    lappend lines {*}[loop_netlist $design]
    lappend lines ".ends bias" ""
    return [join $lines \n]
}

# The pseudo-resistor bias loop: a PMOS stack under vbp feeds an NMOS mirror whose diode has
# pr.mirror.ratio fingers to the output's one and pulls the replica current out of dr, the replica holds that current from vcm at the VSG its followers
# and sinks give it, and the amplifier on dr drives vpr. The sinks' gate is the port vprfb, so
# that a bench can break the loop there, and the channel joins it to vpr.
proc shasize::bias::loop_netlist {design} {
    set pmos sg13_lv_pmos
    set nmos sg13_lv_nmos
    set copies [shasize::netlist::value $design pr.replica.copies]
    if {![string is integer -strict $copies] || $copies < 1} {
        error "pr.replica.copies '$copies' is not a whole number of at least 1"
    }
    set mirror [shasize::netlist::value $design pr.mirror.stack]
    set lines [list "* pseudo-resistor bias loop"]
    lappend lines {*}[shasize::netlist::stack $design pr.mirror_source xmq iq vbp vdd vdd $pmos [shasize::netlist::value $design pr.mirror_source.stack] q]
    set ratio [shasize::netlist::value $design pr.mirror.ratio]
    set diode [dict merge $design [dict create pr.diode.w_um [expr {$ratio * [shasize::netlist::value $design pr.mirror.w_um]}] \
        pr.diode.l_um [shasize::netlist::value $design pr.mirror.l_um] pr.diode.ng [expr {$ratio * [shasize::netlist::value $design pr.mirror.ng]}]]]
    lappend lines {*}[shasize::netlist::stack $diode pr.diode xmqd iq iq vss vss sg13_hv_nmos $mirror qd]
    lappend lines {*}[shasize::netlist::stack $design pr.mirror xmqo dr iq vss vss sg13_hv_nmos $mirror qo]
    lappend lines [shasize::netlist::device $design pr.replica xrep dr gr vcm vcm $pmos]
    for {set copy 1} {$copy <= $copies} {incr copy} {
        lappend lines {*}[shasize::netlist::stack $design pr.follower xrf$copy vdd vcm gr vss $nmos [shasize::netlist::value $design pr.follower.stack] rf${copy}_]
        lappend lines {*}[shasize::netlist::stack $design pr.sink xrs$copy gr vprfb vss vss sg13_hv_nmos [shasize::netlist::value $design pr.sink.stack] rs${copy}_]
    }
    lappend lines {*}[shasize::netlist::stack $design pr.amp xma vpr dr vss vss $nmos [shasize::netlist::value $design pr.amp.stack] a]
    lappend lines [shasize::netlist::device $design pr.amp_load xmal vpr vbp vdd vdd $pmos]
    set w [shasize::netlist::um [shasize::netlist::value $design pr.cc.w_um]]
    set l [shasize::netlist::um [shasize::netlist::value $design pr.cc.l_um]]
    lappend lines "xcc dr vpr cap_cmim w=$w l=$l"
    return $lines
}
