# The stages of the recording channel sized from design equations and the gm/ID tables

namespace eval shasize::stage {
    variable q 1.602176634e-19
    variable boltzmann 1.380649e-23

    # cap_cmim: area density in fF/um2 at cap_typ, edge density in fF/um (the kit's CJSW, same at every corner)
    variable cap_area_ff 1.5
    variable cap_edge_ff 0.04
    variable cap_grid_um 0.05

    # Wiring across each Cf, counted with the pair's gate-drain overlap
    variable wire_cf_ff 5.0

    # Device choices: L in um, gm/ID at tt and 37 C, and the VDS the tables are read at
    variable pair_lengths {1 1.5 2 2.5 3 3.5 4 5 6}
    variable pair_vds 0.4
    variable load {l_um 10 vds 0.2}
    variable casc {l_um 2 gmid 20 vds 0.2 vsb 0.25}
    # Load drain (cascode source) at tt, which sets vbn with the cascode's VGS
    variable load_vds_v 0.25
    variable cmfb_pair {l_um 4 gmid 20 vds 0.3}
    variable finger_grid_um 0.05

    variable tables [dict create]
}

# Spec entries and bias keys, each an error when missing
proc shasize::stage::need {spec name} {
    return [shasize::spec::get $spec $name]
}

proc shasize::stage::bias_value {bias name} {
    if {![dict exists $bias $name]} {
        error "bias has no entry '$name'"
    }
    return [shasize::number [dict get $bias $name] "bias $name"]
}

# Bias value at the run standing for a corner, or the tt value when the bias gives no runs
proc shasize::stage::bias_at {bias name corner} {
    set run [shasize::bias::run_of $corner]
    if {[dict exists $bias bias.$run.$name]} {
        return [bias_value $bias bias.$run.$name]
    }
    return [bias_value $bias bias.$name]
}

# Stage current at a corner: the current at tt scaled with the bias block's reference there
proc shasize::stage::corner_current {bias current name} {
    if {![dict exists $bias bias.iref_ua]} {
        return $current
    }
    return [expr {$current * [bias_at $bias iref_ua $name] / [bias_value $bias bias.iref_ua]}]
}

# VDS less VDSAT of the load and the cascode at each corner, with VDSAT taken as 2/(gm/ID) and
# at least 4.5 UT. That lies 3 to 25 mV above the PSP vdss at the stage-1 operating points. The
# cascode is judged with its output at the low end of the stage's swing.
proc shasize::stage::margins {tablesdir bias sizing} {
    variable boltzmann
    variable q
    variable load_vds_v
    set result [dict create]
    dict with sizing {}
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set nmos [table $tablesdir [dict get $corner table] sg13_lv_nmos]
        set temp [dict get $corner temp]
        set ut [expr {$boltzmann * ($temp + 273.15) / $q}]
        set current [corner_current $bias $i_side $name]
        set x1 [expr {[dict exists $bias bias.vx_v] ? [bias_at $bias vx_v $name] : $load_vds_v}]

        # A cascode denser than the replica sits higher in VGS under the same vbn, and lowers x1 by that much
        if {[dict exists $sizing rep_density] && abs($i_side / $w_casc / $rep_density - 1) > 1e-6} {
            set scale [expr {$current / $i_side}]
            set vsb [expr {min($x1, 0.4)}]
            set replica [point $nmos $temp $l_casc 0.2 $vsb [expr {$rep_density * $scale}]]
            set own [point $nmos $temp $l_casc 0.2 $vsb [expr {$current / $w_casc}]]
            set x1 [expr {$x1 - ([dict get $own vgs] - [dict get $replica vgs])}]
        }
        set vcm [bias_at $bias vcm_v $name]
        set row [dict create x1 $x1 vcm $vcm]
        set low [expr {$vcm - ([dict exists $sizing swing] ? [dict get $sizing swing] : 0.0)}]
        foreach part {load casc} l [list $l_load $l_casc] w [list $w_load $w_casc] \
                vds [list $x1 [expr {$low - $x1}]] vsb [list 0.0 $x1] {
            if {$vds <= 0.05} {
                dict set row $part [expr {$vds - 0.05}]
                continue
            }
            set op [point $nmos $temp $l [expr {min($vds, 0.9)}] [expr {min(max($vsb, 0.0), 0.4)}] [expr {$current / $w}]]
            set vdsat [expr {max(2.0 * [dict get $op id] / [dict get $op gm], 4.5 * $ut)}]
            dict set row $part [expr {$vds - $vdsat}]
        }
        dict set result $name $row
    }
    return $result
}

# Least of the load and cascode margins over corners
proc shasize::stage::least_margin {margins} {
    set least {}
    dict for {name row} $margins {
        foreach part {load casc} {
            set value [dict get $row $part]
            if {$least eq "" || $value < $least} {
                set least $value
            }
        }
    }
    return $least
}

# Least load and cascode margin over corners, as {part corner margin}; below zero fails
proc shasize::stage::check_margins {margins {stage stage1}} {
    if {[dict size $margins] == 0} {
        error "no load or cascode margins to judge"
    }
    set least_corner ""
    dict for {name row} $margins {
        foreach part {load casc} {
            if {![dict exists $row $part]} {
                error "corner $name has no $part margin"
            }
            set value [shasize::number [dict get $row $part] "$part margin at $name"]
            if {$least_corner eq "" || $value < $least} {
                set least_part $part
                set least_corner $name
                set least $value
            }
        }
    }
    if {$least < 0} {
        set device [dict get {load load casc cascode} $least_part]
        error [format "%s: the %s at %s is predicted %.1f mV below VDSAT" [string map {stage {stage }} $stage] $device $least_corner [expr {-1e3 * $least}]]
    }
    return [list $least_part $least_corner $least]
}

proc shasize::stage::table {dir corner device} {
    variable tables
    set path [file join $dir $corner $device.tsv]
    if {![dict exists $tables $path]} {
        dict set tables $path [shasize::lookup::load $path]
    }
    return [dict get $tables $path]
}

# Table columns of one device at a current density (A per um of width), VGS found by bisection
proc shasize::stage::point {handle temp l vds vsb density} {
    set vgs [shasize::lookup::vgs_at_density $handle $temp $l $vds $vsb $density]
    set result [dict create vgs $vgs]
    foreach column {id gm gds ig cgg cgsol cgdol sid sfl sigs sigd} {
        dict set result $column [shasize::lookup::at $handle $column -temp $temp -l $l -vds $vds -vsb $vsb -vgs $vgs]
    }
    return $result
}

proc shasize::stage::density_at_gmid {handle temp l vds vsb gmid} {
    return [shasize::lookup::at $handle id -temp $temp -l $l -vds $vds -vsb $vsb -gmid $gmid]
}

# Width rounded to whole fingers on the grid, ng a multiple of STEP, every finger inside the model range
proc shasize::stage::fingers {w_um step w_max} {
    variable finger_grid_um
    set ng [expr {$step * int(ceil($w_um / ($step * $w_max) - 1e-9))}]
    set ng [expr {max($ng, $step)}]
    set finger [expr {$finger_grid_um * round($w_um / $ng / $finger_grid_um)}]
    return [list [expr {$finger * $ng}] $ng]
}

# Unit capacitor: side in um and value in fF at a corner's area factor
proc shasize::stage::cap_side {unit_ff} {
    variable cap_area_ff
    variable cap_edge_ff
    variable cap_grid_um
    set side [expr {(-4 * $cap_edge_ff + sqrt(16 * $cap_edge_ff ** 2 + 4 * $cap_area_ff * $unit_ff)) / (2 * $cap_area_ff)}]
    return [expr {$cap_grid_um * round($side / $cap_grid_um)}]
}

proc shasize::stage::cap_value {side factor} {
    variable cap_area_ff
    variable cap_edge_ff
    return [expr {$factor * $cap_area_ff * $side ** 2 + 4 * $cap_edge_ff * $side}]
}

# Noise terms in V^2 over the band, input-referred, for one corner. GATE_NOISE is the shot noise
# density (A^2/Hz) of one side's gate current and PR_NOISE that of one side's pseudo-resistor.
proc shasize::stage::noise_terms {pair load_op w_pair w_load caps gate_noise pr_noise band} {
    lassign $band f1 f2
    set gm [expr {[dict get $pair gm] * $w_pair}]
    set gain_noise [dict get $caps noise_gain]
    set cin [expr {[dict get $caps cin_ff] * 1e-15}]
    set ng2 [expr {$gain_noise ** 2}]
    set log_band [expr {log($f2 / $f1)}]
    set shot_band [expr {(1.0 / $f1 - 1.0 / $f2) / (2 * acos(-1) * $cin) ** 2}]

    set terms [dict create]
    dict set terms pair_thermal [expr {2 * [dict get $pair sid] * $w_pair / $gm ** 2 * ($f2 - $f1) * $ng2}]
    dict set terms pair_flicker [expr {2 * [dict get $pair sfl] * $w_pair / $gm ** 2 * $log_band * $ng2}]
    dict set terms gate_shot [expr {2 * $gate_noise * $shot_band}]

    dict set terms pr_shot [expr {2 * $pr_noise * $shot_band}]

    set load_thermal [expr {2 * [dict get $load_op sid] * $w_load / $gm ** 2 * ($f2 - $f1) * $ng2}]
    set load_flicker [expr {2 * [dict get $load_op sfl] * $w_load / $gm ** 2 * $log_band * $ng2}]
    dict set terms load [expr {$load_thermal + $load_flicker}]
    dict set terms cmfb 0.0
    dict set terms pr_bias 0.0
    dict set terms reset 0.0
    set total 0.0
    foreach value [dict values $terms] {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}

# Capacitances of the feedback network at one corner (fF), with the pair's own
proc shasize::stage::network {side factor n_in n_f pair w_pair temp} {
    variable wire_cf_ff
    variable boltzmann
    variable q
    set unit [cap_value $side $factor]
    set cin [expr {$n_in * $unit}]
    set cf [expr {$n_f * $unit}]
    set cgdol [expr {[dict get $pair cgdol] * $w_pair * 1e15}]
    set cp [expr {([dict get $pair cgg] + [dict get $pair cgsol] + [dict get $pair cgdol]) * $w_pair * 1e15}]
    set cf_total [expr {$cf + $cgdol + $wire_cf_ff}]
    return [dict create unit_ff $unit cin_ff $cin cf_ff $cf cf_total_ff $cf_total cp_ff $cp \
        cgdol_ff $cgdol noise_gain [expr {($cin + $cf + $cp + $wire_cf_ff) / $cin}] \
        ut [expr {$boltzmann * ($temp + 273.15) / $q}]]
}

# Operating points of pair and loads at one corner for a given sizing
proc shasize::stage::corner_points {tablesdir name sizing} {
    variable pair_vds
    variable load
    set corner [shasize::corners::get $name]
    set temp [dict get $corner temp]
    set table_corner [dict get $corner table]
    set pmos [table $tablesdir $table_corner sg13_lv_pmos]
    set nmos [table $tablesdir $table_corner sg13_lv_nmos]
    dict with sizing {
        set pair [point $pmos $temp $l_pair $pair_vds 0 [expr {$i_side / $w_pair}]]
        set load_op [point $nmos $temp [dict get $load l_um] [dict get $load vds] 0 [expr {$i_side / $w_load}]]
    }
    return [list $pair $load_op]
}

# Pair width at the spec's gm/ID for each candidate L, with the load width
proc shasize::stage::pair_candidates {spec tablesdir i_side stage} {
    variable pair_lengths
    variable pair_vds
    variable load
    set gmid [need $spec $stage.pair_gmid]
    set temp [need $spec temp.typ]
    set w_max [need $spec device.finger_w_max]
    set pmos [table $tablesdir tt sg13_lv_pmos]
    set nmos [table $tablesdir tt sg13_lv_nmos]
    set load_density [density_at_gmid $nmos $temp [dict get $load l_um] [dict get $load vds] 0 [need $spec $stage.load_gmid]]
    set list {}
    foreach l $pair_lengths {
        set density [density_at_gmid $pmos $temp $l $pair_vds 0 $gmid]
        lassign [fingers [expr {$i_side / $density}] 4 $w_max] w ng
        lappend list [dict create l $l w $w ng $ng w_load [expr {$i_side / $load_density}]]
    }
    return $list
}

# Linear interpolation in a list of x y pairs, held at the ends
proc shasize::stage::interpolate {pairs x} {
    set previous {}
    foreach {x1 y1} $pairs {
        if {$x <= $x1} {
            if {$previous eq ""} {
                return $y1
            }
            lassign $previous x0 y0
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
        set previous [list $x1 $y1]
    }
    return [lindex $pairs end]
}

# Gate current of one pair side against its VSD at one corner, at the pair's current density, and
# the shot noise density of that current (PSP's sigs plus sigd, which count the gate-to-channel and
# overlap parts of each edge apart and so exceed 2q Ig where those flow in opposite senses)
proc shasize::stage::gate_curves {tablesdir name sizing} {
    set corner [shasize::corners::get $name]
    set pmos [table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set ig {}
    set shot {}
    dict with sizing {
        foreach vds {0.15 0.25 0.35 0.45 0.55 0.65 0.75} {
            set op [point $pmos [dict get $corner temp] $l_pair $vds 0 [expr {$i_side / $w_pair}]]
            lappend ig $vds [expr {[dict get $op ig] * $w_pair}]
            lappend shot $vds [expr {([dict get $op sigs] + [dict get $op sigd]) * $w_pair}]
        }
    }
    return [dict create ig $ig shot $shot]
}

# Low edge of first-order high-pass edges in cascade: the f where the product of
# 1 + (edge / f)^2 over the edges reaches 2, found by bisection
proc shasize::stage::cascade_edge {edges} {
    if {[llength $edges] == 0} {
        error "no low edges to combine"
    }
    set high 0.0
    foreach edge $edges {
        set edge [shasize::number $edge "low edge"]
        if {$edge <= 0} {
            error "low edge '$edge' is not above zero"
        }
        set high [expr {$high + $edge * $edge}]
    }
    set low 0.0
    set high [expr {2 * sqrt($high)}]
    for {set step 0} {$step < 100} {incr step} {
        set f [expr {($low + $high) / 2}]
        set product 1.0
        foreach edge $edges {
            set product [expr {$product * (1 + ($edge / $f) ** 2)}]
        }
        if {$product > 2} {
            set low $f
        } else {
            set high $f
        }
    }
    return [expr {($low + $high) / 2}]
}

# High edge of first-order low-pass edges in cascade, the same bisection on the reciprocals
proc shasize::stage::high_edge {edges} {
    set reciprocals {}
    foreach edge $edges {
        set edge [shasize::number $edge "high edge"]
        if {$edge <= 0} {
            error "high edge '$edge' is not above zero"
        }
        lappend reciprocals [expr {1.0 / $edge}]
    }
    return [expr {1.0 / [cascade_edge $reciprocals]}]
}

# Shares of the channel's low-edge limit for the two stages. Stage 2 takes stage2.f_low_ratio of
# stage 1's edge, and the two edges in cascade reach channel.f_low_max exactly: with u = (f1 / limit)^2
# and a = ratio^2, (1 + u)(1 + a u) = 2.
proc shasize::stage::f_low_shares {spec} {
    set limit [need $spec channel.f_low_max]
    set ratio [need $spec stage2.f_low_ratio]
    if {$limit <= 0} {
        error "channel.f_low_max '$limit' is not above zero"
    }
    if {$ratio <= 0 || $ratio > 1} {
        error "stage2.f_low_ratio '$ratio' is not above 0 and at most 1"
    }
    set a [expr {$ratio ** 2}]
    set u [expr {(sqrt((1 + $a) ** 2 + 4 * $a) - (1 + $a)) / (2 * $a)}]
    set first [expr {$limit * sqrt($u)}]
    return [dict create stage1 $first stage2 [expr {$ratio * $first}]]
}

# Predicted gain at every corner within tolerance_db of the target, as {key dB} of the furthest
proc shasize::stage::check_gain {gains target tolerance_db} {
    if {[dict size $gains] == 0} {
        error "no predicted gains to judge"
    }
    set middle [expr {20 * log10($target)}]
    set furthest {}
    dict for {key value} $gains {
        set db [expr {20 * log10([shasize::number $value $key])}]
        if {$furthest eq "" || abs($db - $middle) > abs([lindex $furthest 1] - $middle)} {
            set furthest [list $key $db]
        }
    }
    if {abs([lindex $furthest 1] - $middle) > $tolerance_db} {
        error [format "%s is %.2f dB, more than %g dB from %.2f dB" [lindex $furthest 0] [lindex $furthest 1] $tolerance_db $middle]
    }
    return $furthest
}

# Cin must be at least three times the pair's gate capacitance, to hold the noise gain near one
proc shasize::stage::check_cin {cin_ff cp_ff} {
    if {$cin_ff < 3 * $cp_ff} {
        error [format "Cin %.4g fF is less than three times the pair's Cp of %.4g fF" $cin_ff $cp_ff]
    }
    return [expr {double($cin_ff) / $cp_ff}]
}

# Worst predicted low edge of a stage over corners and crossings, as {corner Hz}
proc shasize::stage::worst_f_low {design stage} {
    set worst {}
    foreach name [shasize::corners::names] {
        set value [shasize::number [shasize::netlist::value $design $stage.f_low.${name}_hz] "$stage.f_low.${name}_hz"]
        if {$worst eq "" || $value > [lindex $worst 1]} {
            set worst [list $name $value]
        }
    }
    return $worst
}

# Low-edge budget of the two stages, with each stage's worst predicted edge, as a Markdown table
proc shasize::stage::budget_markdown {spec design} {
    set shares [f_low_shares $spec]
    set margin [need $spec margin.f_low]
    set lines [list "# Low-edge budget" "" \
        [format "The channel's low edge may reach %g Hz. Stage 2's edge is held to %g of stage 1's, and the two first-order edges in cascade then reach the limit exactly (%.1f Hz for these shares). Each stage is sized to its share less %g%%." \
            [need $spec channel.f_low_max] [need $spec stage2.f_low_ratio] [cascade_edge [dict values $shares]] [expr {100 * $margin}]] "" \
        "| stage | share Hz | sized to Hz | predicted worst Hz | where |" "|---|---|---|---|---|"]
    foreach stage {stage1 stage2} {
        set share [dict get $shares $stage]
        set row [format "| %s | %.1f | %.1f |" $stage $share [expr {$share * (1 - $margin)}]]
        if {[dict exists $design $stage.f_low.tt_hz]} {
            lassign [worst_f_low $design $stage] where worst
            append row [format " %.1f | %s |" $worst $where]
        } else {
            append row " not sized yet | |"
        }
        lappend lines $row
    }
    return "[join $lines \n]\n"
}

# Pair lengths tried at the chosen tail current, as a Markdown table
proc shasize::stage::candidates_markdown {candidates} {
    set lines [list "# Pair length at the chosen tail current" "" \
        "Every pair length is tried at the least tail current that meets the noise budget. The flicker and the shot term (gate and pseudo-resistor shot noise together) are input-referred at tt, and the worst noise is over tt, ss and ff." "" \
        "| L um | W um | W L um2 | pseudo-resistor holds | flicker uVrms | shot uVrms | worst uVrms | meets budget |" \
        "|---|---|---|---|---|---|---|---|"]
    foreach row $candidates {
        set w [dict get $row w]
        set l [dict get $row l]
        if {![dict get $row pr]} {
            lappend lines [format "| %g | %g | %.0f | no | | | | no |" $l $w [expr {$w * $l}]]
            continue
        }
        lappend lines [format "| %g | %g | %.0f | yes | %.2f | %.2f | %.2f | %s |" $l $w [expr {$w * $l}] \
            [expr {[dict get $row flicker] * 1e6}] [expr {[dict get $row shot] * 1e6}] [expr {[dict get $row worst] * 1e6}] \
            [expr {[dict get $row fits] ? "yes" : "no"}]]
    }
    return "[join $lines \n]\n"
}

# Stage 2's input as the load of stage 1 at one corner: its input capacitors in series with its gate
# node, where Cf carries the stage's loop gain (one pole, unity gain at its predicted UGF)
proc shasize::stage::next_load {next corner} {
    set load [dict create]
    foreach {key name} {cin cin cf cf_total cp cp} {
        set value [shasize::netlist::value $next stage2.$name.${corner}_ff]
        dict set load $key [expr {[shasize::number $value stage2.$name.${corner}_ff] * 1e-15}]
    }
    set value [shasize::netlist::value $next stage2.ugf.${corner}_hz]
    dict set load ugf [shasize::number $value stage2.ugf.${corner}_hz]
    dict for {key value} $load {
        if {$value <= 0} {
            error "stage 2's $key at $corner is '$value', not above zero"
        }
    }
    return $load
}

# Admittance {real imaginary} in S of LOAD at angular frequency OMEGA: either {c F} grounded, or a
# closed-loop stage's input {cin cf cp ugf}, Y = jw Cin (jw (Cf + Cp) + Cf wu) / (jw Ctot + Cf wu)
proc shasize::stage::load_admittance {load omega} {
    if {[dict exists $load c]} {
        return [list 0.0 [expr {$omega * [dict get $load c]}]]
    }
    dict with load {
        set total [expr {$cin + $cf + $cp}]
        set miller [expr {$cf * 2 * acos(-1) * $ugf}]
        set num_r $miller
        set num_i [expr {$omega * ($cf + $cp)}]
        set den [expr {$miller ** 2 + ($omega * $total) ** 2}]
        set ratio_r [expr {($num_r * $miller + $num_i * $omega * $total) / $den}]
        set ratio_i [expr {($num_i * $miller - $num_r * $omega * $total) / $den}]
    }
    set c [expr {$omega * [dict get $load cin]}]
    return [list [expr {-$c * $ratio_i}] [expr {$c * $ratio_r}]]
}

# Whether the open-loop gain (KIND ugf) or the closed-loop gain relative to midband (KIND edge) of a
# stage of transconductance GM with feedback CF (F) and feedback factor BETA into LOAD lies above
# 1 or 1/sqrt(2) at frequency F (Hz)
proc shasize::stage::loop_above {kind gm cf beta load f} {
    set omega [expr {2 * acos(-1) * $f}]
    lassign [load_admittance $load $omega] real imaginary
    set imaginary [expr {$imaginary + $omega * $cf * (1 - $beta)}]
    set y [expr {hypot($real, $imaginary)}]
    if {$kind eq "ugf"} {
        return [expr {$gm / $y > 1.0}]
    }
    # |T / (1 + T)| with the loop gain T = beta gm / Y
    set t_r [expr {$beta * $gm * $real / $y ** 2}]
    set t_i [expr {-$beta * $gm * $imaginary / $y ** 2}]
    return [expr {hypot($t_r, $t_i) / hypot(1 + $t_r, $t_i) > sqrt(0.5)}]
}

# Open-loop unity-gain frequency and closed-loop high edge (Hz), each found by bisection in log
# frequency between 1 Hz and 1 THz (see loop_above)
proc shasize::stage::loop_edges {gm cf beta load} {
    set results {}
    foreach kind {ugf edge} {
        set low 0.0
        set high 12.0
        if {![loop_above $kind $gm $cf $beta $load 1.0] || [loop_above $kind $gm $cf $beta $load 1e12]} {
            error "$kind of gm [format %.4g $gm] S lies outside 1 Hz to 1 THz"
        }
        for {set step 0} {$step < 60} {incr step} {
            set middle [expr {($low + $high) / 2}]
            if {[loop_above $kind $gm $cf $beta $load [expr {10 ** $middle}]]} {
                set low $middle
            } else {
                set high $middle
            }
        }
        lappend results [expr {10 ** (($low + $high) / 2)}]
    }
    return $results
}

# Closed-loop gain at 1 kHz with the overlap, wiring and loop gain counted, and RESPONSE, the
# pseudo-resistor's share of the midband left at 1 kHz
proc shasize::stage::gain {caps gm gds response} {
    set cin [dict get $caps cin_ff]
    set cf [dict get $caps cf_total_ff]
    set beta [expr {$cf / ($cin + $cf + [dict get $caps cp_ff] - [dict get $caps cgdol_ff])}]
    set loop [expr {$gm / $gds * $beta}]
    return [expr {$cin / $cf / (1 + 1.0 / $loop) * $response}]
}

# Currents (uA) and gm (uS, as gm/ID from the tables times the current) of every device group at
# one corner, for one side of the stage where it has two. POINT holds the corner's pair VSG, vdd,
# common mode, load drain x1, pseudo-resistor drop and the current scale against tt. GROUPS maps
# each group to its width and length in um.
proc shasize::stage::group_predictions {tablesdir name groups point i_side cmfb_i} {
    variable pair_vds
    variable cmfb_pair
    set corner [shasize::corners::get $name]
    set temp [dict get $corner temp]
    set pmos [table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set nmos [table $tablesdir [dict get $corner table] sg13_lv_nmos]
    foreach key {vsg vdd vcm x1 drop scale} {
        set $key [dict get $point $key]
    }
    set clip {apply {{value} {expr {min(max($value, 0.05), 0.9)}}}}

    # Branch currents
    set currents [dict create pair [expr {$i_side * $scale}] tail [expr {2 * $i_side * $scale}] \
        load [expr {$i_side * $scale}] casc [expr {$i_side * $scale}] cmfb_pair [expr {$cmfb_i / 4 * $scale}] \
        cmfb_tail [expr {$cmfb_i / 2 * $scale}] cmfb_diode [expr {$cmfb_i / 2 * $scale}]]

    # Each group's VDS and VSB: the tail sits under the common mode, drop and pair VSG, the CMFB tail
    # under the common mode and the CMFB pair's VSG, and the CMFB diode at its own VGS
    lassign [dict get $groups cmfb_pair] w l
    set cmfb_vsg [shasize::lookup::vgs_at_density $pmos $temp $l [dict get $cmfb_pair vds] 0 [expr {[dict get $currents cmfb_pair] / $w}]]
    lassign [dict get $groups cmfb_diode] w l
    set diode_vgs [shasize::bias::diode_vgs $nmos $temp $l 0.0 [expr {[dict get $currents cmfb_diode] / $w}]]
    set bias_points [dict create \
        pair [list $pmos $pair_vds 0] \
        tail [list $pmos [{*}$clip [expr {$vdd - $vcm - $drop - $vsg}]] 0] \
        load [list $nmos [{*}$clip $x1] 0] \
        casc [list $nmos [{*}$clip [expr {$vcm - $x1}]] [expr {min(max($x1, 0.0), 0.4)}]] \
        cmfb_pair [list $pmos [dict get $cmfb_pair vds] 0] \
        cmfb_tail [list $pmos [{*}$clip [expr {$vdd - $vcm - $cmfb_vsg}]] 0] \
        cmfb_diode [list $nmos [{*}$clip $diode_vgs] 0]]

    set result [dict create]
    dict for {group size} $groups {
        lassign $size w l
        lassign [dict get $bias_points $group] handle vds vsb
        set current [dict get $currents $group]
        dict set result gm.$group.${name}_us [expr {1e6 * [shasize::lookup::gm $handle $temp $l $vds $vsb $current $w]}]
    }
    foreach branch {pair tail cmfb_tail cmfb_diode} {
        dict set result current.$branch.${name}_ua [expr {1e6 * [dict get $currents $branch]}]
    }
    dict set result current.supply.${name}_ua [expr {1e6 * (2 * $i_side + $cmfb_i) * $scale}]
    return $result
}

# Predicted figures of the whole channel from those of its stages: gain, band edges in cascade,
# noise at the channel input with stage 2's referred through stage 1's gain, and supply current
proc shasize::stage::channel_figures {spec design} {
    set figures [dict create channel.load_ff [format %.4g [expr {[need $spec channel.load_max] * 1000.0}]]]
    foreach name [shasize::corners::names] {
        set value {}
        foreach stage {stage1 stage2} {
            foreach key {gain.${name}_vv f_low.${name}_hz noise.total.${name}_uv} {
                set key [subst $key]
                dict set value $stage $key [shasize::number [shasize::netlist::value $design $stage.$key] $stage.$key]
            }
        }
        set first [dict get $value stage1]
        set second [dict get $value stage2]
        set gain [expr {[dict get $first gain.${name}_vv] * [dict get $second gain.${name}_vv]}]
        dict set figures channel.gain.${name}_db [format %.4g [expr {20 * log10($gain)}]]
        dict set figures channel.f_low.${name}_hz [format %.4g [cascade_edge [list [dict get $first f_low.${name}_hz] [dict get $second f_low.${name}_hz]]]]
        dict set figures channel.noise.${name}_uv [format %.4g [expr {hypot([dict get $first noise.total.${name}_uv], \
            [dict get $second noise.total.${name}_uv] / [dict get $first gain.${name}_vv])}]]
    }
    foreach name [shasize::corners::names] {
        dict set figures channel.f_high.${name}_hz [format %.4g [high_edge [list \
            [shasize::netlist::value $design stage1.f_high.${name}_hz] [shasize::netlist::value $design stage2.f_high.${name}_hz]]]]
    }
    dict set figures channel.noise.stage2_uv [format %.4g [expr {[shasize::netlist::value $design stage2.noise.total.tt_uv] \
        / [shasize::netlist::value $design stage1.gain.tt_vv]}]]
    set supply 0.0
    foreach key {stage1.supply_ua stage2.supply_ua bias.idd_ua} {
        set supply [expr {$supply + [shasize::number [shasize::netlist::value $design $key] $key]}]
    }
    dict set figures channel.supply_ua [format %.4g $supply]
    return $figures
}

# The reset switches of both stages (one lv NMOS finger each) and the timing of rst, from the spec
proc shasize::stage::reset_keys {spec} {
    set design [dict create reset.ng 1]
    foreach name {reset.w_um reset.l_um reset.hold_ms reset.fall_us channel.startup_gain_pct} {
        set value [shasize::number [need $spec $name] $name]
        if {$value <= 0} {
            error "$name ($value) is not above zero"
        }
        dict set design $name [format %.6g $value]
    }
    if {[dict get $design channel.startup_gain_pct] >= 100} {
        error "channel.startup_gain_pct ([dict get $design channel.startup_gain_pct]) is not under 100"
    }

    # the switch is checked against the model's finger and length ranges as the netlist writes it
    shasize::netlist::mos reset in rst out vss sg13_lv_nmos [dict get $design reset.w_um] [dict get $design reset.l_um] 1
    return $design
}

# Operating-point check of stage 1 with its bias block at each corner

# Verdict over corners from a dict corner -> {tail_vsd drop_p drop_n load_margin casc_margin}:
# the least tail VSD, the largest and least drop and the least VDS margin, each with where it lies
proc shasize::stage::op_verdict {rows vsd_min drop_min drop_max} {
    shasize::number $vsd_min "tail VSD limit"
    shasize::number $drop_min "least drop"
    shasize::number $drop_max "drop limit"
    if {[dict size $rows] == 0} {
        error "no operating points to judge"
    }
    set least_corner ""
    set worst_corner ""
    set lowest_corner ""
    set margin_corner ""
    dict for {name row} $rows {
        foreach key {tail_vsd drop_p drop_n load_margin casc_margin} {
            if {![dict exists $row $key]} {
                error "corner $name has no $key"
            }
        }
        set vsd [shasize::number [dict get $row tail_vsd] "tail VSD at $name"]
        if {$least_corner eq "" || $vsd < $least} {
            set least_corner $name
            set least $vsd
        }
        foreach side {p n} {
            set drop [shasize::number [dict get $row drop_$side] "drop of side $side at $name"]
            if {$worst_corner eq "" || $drop > $worst} {
                set worst_corner "$name side $side"
                set worst $drop
            }
            if {$lowest_corner eq "" || $drop < $lowest} {
                set lowest_corner "$name side $side"
                set lowest $drop
            }
        }
        foreach part {load casc} {
            set margin [shasize::number [dict get $row ${part}_margin] "$part margin at $name"]
            if {$margin_corner eq "" || $margin < $margin_least} {
                set margin_corner "$name $part"
                set margin_least $margin
            }
        }
    }
    set vsd_ok [expr {$least >= $vsd_min}]
    set drop_ok [expr {$worst <= $drop_max && $lowest >= $drop_min}]
    set margin_ok [expr {$margin_least >= 0}]
    return [dict create ok [expr {$vsd_ok && $drop_ok && $margin_ok}] \
        vsd_ok $vsd_ok least_corner $least_corner least $least \
        drop_ok $drop_ok worst_corner $worst_corner worst $worst lowest_corner $lowest_corner lowest $lowest \
        margin_ok $margin_ok margin_corner $margin_corner margin_least $margin_least]
}

proc shasize::stage::op_deck {name cells} {
    set stage [file normalize [file join $cells stage1.spice]]
    set bias [file normalize [file join $cells bias.spice]]
    foreach path [list $stage $bias] {
        if {![file readable $path]} {
            error "cannot read $path"
        }
    }
    set pair_p [join [lmap k {1 2 3 4} {string cat "@n.xs.xm1_$k.nsg13_lv_pmos\[ids\]"}] +]
    set pair_n [join [lmap k {1 2 3 4} {string cat "@n.xs.xm2_$k.nsg13_lv_pmos\[ids\]"}] +]
    set load @n.xs.xm3.nsg13_lv_nmos
    set casc @n.xs.xm5.nsg13_lv_nmos
    return [join [list \
        "* shasize op: stage 1 with its bias block, corner $name" \
        [shasize::corners::header $name] \
        ".option gmin=1e-15 rshunt=1e15" \
        ".include $bias" \
        ".include $stage" \
        "vdd vdd 0 {vsupply}" \
        "xb vbp vbn vcm vpr vpr vdd 0 bias" \
        "vinp inp vcm 0" \
        "vinn inn vcm 0" \
        "xs inp inn outp outn outp outn vcm vbp vbn vcmfb vcmfb vpr 0 vdd 0 stage1" \
        ".control" \
        "set num_threads=1" \
        "optran 0 1 1 0 1m 0" \
        "op" \
        "let drop_p = v(xs.gp)-v(outn)" \
        "let drop_n = v(xs.gn)-v(outp)" \
        "let pair_p = abs($pair_p)" \
        "let pair_n = abs($pair_n)" \
        "let tail_vsd = v(vdd)-v(xs.tail)" \
        "let idd = -i(vdd)" \
        "let vcm_v = v(vcm)" \
        "let out_cm = (v(outp)+v(outn))/2" \
        "let load_margin = $load\[vds\]-$load\[vdss\]" \
        "let casc_margin = $casc\[vds\]-$casc\[vdss\]" \
        "print drop_p drop_n pair_p pair_n tail_vsd idd vcm_v out_cm load_margin casc_margin" \
        ".endc" ".end" ""] \n]
}

proc shasize::stage::op_command {arguments} {
    set options [shasize::command_options $arguments [dict create -design design/channel.tcl -corners tt,ss,ff -cells cells -spec spec/channel.spec \
        -out build/op -report reports/stage1_op.md] \
        "shasize op ?-design FILE? ?-corners tt,ss,ff? ?-cells DIR? ?-spec FILE? ?-out DIR? ?-report FILE?"]
    set design [shasize::netlist::read_design [dict get $options -design]]
    set spec [shasize::spec::read [dict get $options -spec]]
    set vsd_min [shasize::spec::get $spec stage1.tail_vsd_min]
    set drop_max [shasize::spec::get $spec stage1.drop_max]
    set drop_min [shasize::spec::get $spec stage1.drop_min]
    set names [split [dict get $options -corners] ,]
    foreach name $names {
        shasize::corners::get $name
    }
    set keys {drop_p drop_n pair_p pair_n tail_vsd idd vcm_v out_cm load_margin casc_margin}

    set rows [dict create]
    set failures {}
    foreach name $names {
        set folder [file join [dict get $options -out] $name]
        if {[catch {shasize::ngspice::run $folder [op_deck $name [dict get $options -cells]]} result]} {
            lappend failures "$name: $result"
            continue
        }
        set missing [lmap key $keys {expr {[dict exists $result $key] ? [continue] : $key}}]
        if {[llength $missing] > 0} {
            lappend failures "$name: ngspice printed no [join $missing {, }]"
            continue
        }
        dict set rows $name $result
    }

    set lines [list "Generated by shasize op -design [dict get $options -design] -corners [dict get $options -corners]" "" \
        "# Stage 1 operating points" "" \
        "Stage 1 and its bias block from [dict get $options -cells], at each corner's supply and temperature. The tail VSD must stay at or above $vsd_min V and the OTA's input-to-output drop between $drop_min and $drop_max V. The load and cascode margins are VDS less VDSAT of xm3 and xm5, and must not be negative." "" \
        "| corner | v(gp)-v(outn) mV | v(gn)-v(outp) mV | pair p uA | pair n uA | tail VSD mV | vcm mV | output CM mV | supply uA | load margin mV | cascode margin mV |" \
        "|---|---|---|---|---|---|---|---|---|---|---|"]
    dict for {name row} $rows {
        dict with row {
            lappend lines [format "| %s | %.1f | %.1f | %.3f | %.3f | %.1f | %.1f | %.1f | %.3f | %.1f | %.1f |" $name \
                [expr {$drop_p * 1e3}] [expr {$drop_n * 1e3}] [expr {$pair_p * 1e6}] [expr {$pair_n * 1e6}] \
                [expr {$tail_vsd * 1e3}] [expr {$vcm_v * 1e3}] [expr {$out_cm * 1e3}] [expr {$idd * 1e6}] \
                [expr {$load_margin * 1e3}] [expr {$casc_margin * 1e3}]]
        }
    }
    set verdict [dict create ok 0]
    if {[dict size $rows] > 0} {
        set verdict [op_verdict $rows $vsd_min $drop_min $drop_max]
        dict with verdict {
            lappend lines "" [format "Least tail VSD %.1f mV at %s, %s. Drop from %.1f mV at %s to %.1f mV at %s, %s. Least VDS margin %.1f mV at %s, %s." \
                [expr {$least * 1e3}] $least_corner [expr {$vsd_ok ? "at or above the limit" : "below the limit"}] \
                [expr {$lowest * 1e3}] $lowest_corner [expr {$worst * 1e3}] $worst_corner [expr {$drop_ok ? "inside the band" : "outside the band"}] \
                [expr {$margin_least * 1e3}] $margin_corner [expr {$margin_ok ? "in saturation" : "below VDSAT"}]]
        }
    }
    foreach failure $failures {
        lappend lines "" "Run failed: $failure"
    }
    shasize::write_file [dict get $options -report] "[join $lines \n]\n"
    puts [join [lrange $lines 6 end] \n]

    if {[llength $failures] > 0} {
        error "op: [llength $failures] run(s) failed: [join $failures {; }]"
    }
    if {![dict get $verdict ok]} {
        error "op: the operating points break stage1.tail_vsd_min, stage1.drop_min or stage1.drop_max, or put a load or cascode below VDSAT"
    }
}

# Sizing of one stage

# Spec entries and earlier figures a stage needs, checked first so that a missing one fails
# before any work
proc shasize::stage::check_inputs {spec stage previous} {
    if {$stage ni {stage1 stage2}} {
        error "unknown stage '$stage' (known: stage1, stage2)"
    }
    foreach name [list supply.vdd_min supply.vdd_typ supply.vdd_max temp.min temp.typ temp.max \
        channel.noise_max channel.noise_rest channel.f_low_max channel.f_high_min channel.band_low channel.band_high \
        channel.load_max channel.thd_max margin.noise margin.f_low margin.f_high stage2.cap_unit stage2.gain stage2.cf_units \
        stage2.f_low_ratio stage2.swing_v $stage.gain $stage.cap_unit $stage.cf_units $stage.pair_gmid $stage.load_gmid \
        $stage.tail_vsd_min $stage.drop_max $stage.drop_min $stage.node_tau_max $stage.supply_budget $stage.gain_tol_db \
        $stage.swing_v cmfb.supply_budget device.finger_w_min device.finger_w_max pr.element_w_min $stage.ig_ratio_min \
        pr.sink_vds_ut pr.vpr_min pr.supply_budget pr.replica_share pr.thd_margin_db] {
        need $spec $name
    }
    if {$stage eq "stage2"} {
        foreach name {stage1.gain_vv stage1.f_high.ss_hz stage1.pr.replica_ng stage1.pr.w_um} {
            shasize::number [shasize::netlist::value $previous $name] $name
        }
    }
}

# Mirror unit, capacitor array, load and noise budgets of a stage. Stage 1 is loaded by stage 2's
# input capacitors (estimated from the spec until stage 2 is sized), and stage 2 by the
# converter's input on each output. Stage 1 takes what channel.noise_rest leaves of the noise,
# and stage 2 takes channel.noise_rest referred to its own input through stage 1's gain. The
# crossings are held to the noise limit itself, the sign-off corners to it less the margin.
proc shasize::stage::setup {spec bias stage next} {
    set w_min [need $spec device.finger_w_min]
    set w_max [need $spec device.finger_w_max]
    foreach name {bias.pmirror bias.ncasc} {
        if {[dict exists $bias $name.w_um]} {
            shasize::netlist::check_fingers $name [bias_value $bias $name.w_um] [dict get $bias $name.ng] $w_min $w_max
        }
    }
    set unit_i [expr {[bias_value $bias bias.pmirror.i_ua] * 1e-6}]
    set n_f [expr {int([need $spec $stage.cf_units])}]
    if {$next ne ""} {
        if {$stage ne "stage1"} {
            error "$stage drives no later stage"
        }
        set given [shasize::netlist::value $next stage2.cin_ff]
        set load_ff [shasize::number $given stage2.cin_ff]
        if {$load_ff <= 0} {
            error "load '$given' fF is not above zero"
        }
    } elseif {$stage eq "stage1"} {
        set load_ff [expr {round([need $spec stage2.gain] * [need $spec stage2.cf_units]) * [need $spec stage2.cap_unit]}]
    } else {
        set load_ff [expr {[need $spec channel.load_max] * 1000.0}]
    }
    set rest [need $spec channel.noise_rest]
    set limit [need $spec channel.noise_max]
    set margin [need $spec margin.noise]
    if {$stage eq "stage1"} {
        set budget [expr {sqrt(($limit * (1 - $margin)) ** 2 - $rest ** 2) * 1e-6}]
        set crossing_budget [expr {sqrt($limit ** 2 - $rest ** 2) * 1e-6}]
    } else {
        set ahead [need $spec stage1.gain]
        set budget [expr {$rest * (1 - $margin) * $ahead * 1e-6}]
        set crossing_budget [expr {$rest * $ahead * 1e-6}]
    }
    set cmfb_units [expr {max(1, int(floor([need $spec cmfb.supply_budget] * 1e-6 / 2 / $unit_i + 1e-9)))}]
    return [dict create w_min $w_min w_max $w_max unit_i $unit_i unit_w [bias_value $bias bias.pmirror.w_um] \
        unit_l [bias_value $bias bias.pmirror.l_um] unit_ng [expr {int([bias_value $bias bias.pmirror.ng])}] \
        vcm [bias_value $bias bias.vcm_v] side [cap_side [need $spec $stage.cap_unit]] n_f $n_f \
        n_in [expr {int(round([need $spec $stage.gain] * $n_f))}] load_ff $load_ff budget $budget \
        crossing_budget $crossing_budget cmfb_units $cmfb_units cmfb_i [expr {2 * $cmfb_units * $unit_i}] \
        band [list [need $spec channel.band_low] [need $spec channel.band_high]] temp [need $spec temp.typ]]
}

# Replica loop and element candidates. Stage 1 sets the replica at the density that leaves every
# sink its headroom under the larger swing of the two stages, and stage 2 works at the density
# that stage 1 chose.
proc shasize::stage::element_setup {spec tablesdir bias stage previous} {
    set mirror [shasize::pseudo::replica_currents $tablesdir $bias $spec]
    if {$stage eq "stage1"} {
        set swing [expr {max([need $spec stage1.swing_v], [need $spec stage2.swing_v])}]
        set density [shasize::pseudo::density_limit $tablesdir $bias $mirror [need $spec pr.sink_vds_ut] $swing]
        set candidates [shasize::pseudo::stage1_candidates $spec $mirror $density]
    } else {
        set count [shasize::netlist::value $previous stage1.pr.replica_ng]
        set w [shasize::netlist::value $previous stage1.pr.w_um]
        set density [expr {[dict get $mirror currents tt] / ($count * $w)}]
        set candidates [shasize::pseudo::stage2_candidates $spec $tablesdir $density $w]
    }
    set loop [shasize::pseudo::loop_corners $tablesdir $bias $mirror $density]
    if {$stage ne "stage1"} {
        dict for {name point} $loop {
            dict set loop $name replica_w $w
        }
    }
    return [dict create mirror $mirror density $density candidates $candidates loop $loop]
}

# Inputs of the element trade at every corner for one sizing: pair and load points, the
# capacitances with N_IN input units, the pair's gate current and shot noise against its VSD,
# and the noise without the pseudo-resistor with the referral of the pseudo-resistor's
proc shasize::stage::corner_data {tablesdir bias setup sizing n_in} {
    lassign [dict get $setup band] f1 f2
    set per_corner [dict create]
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set corner_sizing [dict replace $sizing i_side [corner_current $bias [dict get $sizing i_side] $name]]
        lassign [corner_points $tablesdir $name $corner_sizing] op load_op
        set caps [network [dict get $setup side] [shasize::corners::cap_factor $name] $n_in [dict get $setup n_f] \
            $op [dict get $sizing w_pair] [dict get $corner temp]]
        set gate [gate_curves $tablesdir $name $corner_sizing]
        set shot [interpolate [dict get $gate shot] [dict get $op vgs]]
        set terms [noise_terms $op $load_op [dict get $sizing w_pair] [dict get $sizing w_load] $caps $shot 0.0 [dict get $setup band]]
        set cin [expr {[dict get $caps cin_ff] * 1e-15}]
        dict set per_corner $name [dict merge $caps [dict create op $op load_op $load_op \
            ig_curve [dict get $gate ig] shot_curve [dict get $gate shot] vsg [dict get $op vgs] vdd [dict get $corner vdd] \
            vcm [bias_at $bias vcm_v $name] base_v2 [dict get $terms total] band [dict get $setup band] \
            shot_band [expr {(1.0 / $f1 - 1.0 / $f2) / (2 * acos(-1) * $cin) ** 2}]]]
    }
    return $per_corner
}

# Worst noise of a trade's pick over the sign-off corners, whether every corner meets its budget,
# and the flicker and shot terms at tt
proc shasize::stage::candidate_noise {setup per_corner sizing element} {
    set worst 0.0
    set fits 1
    dict for {name figures} [dict get $element figures] {
        set noise [expr {sqrt([dict get $figures noise])}]
        if {$name in $shasize::corners::signoff} {
            set worst [expr {max($worst, $noise)}]
            set fits [expr {$fits && $noise <= [dict get $setup budget]}]
        } else {
            set fits [expr {$fits && $noise <= [dict get $setup crossing_budget]}]
        }
    }
    set data [dict get $per_corner tt]
    set terms [noise_terms [dict get $data op] [dict get $data load_op] [dict get $sizing w_pair] [dict get $sizing w_load] \
        $data [interpolate [dict get $data shot_curve] [dict get $data vsg]] [dict get $element figures tt noise_pr] [dict get $setup band]]
    return [dict create worst $worst fits $fits flicker [expr {sqrt([dict get $terms pair_flicker])}] \
        shot [expr {sqrt([dict get $terms gate_shot] + [dict get $terms pr_shot])}]]
}

# Whether the noise without the pseudo-resistor leaves room in the budget at every corner, so
# that a pair too noisy on its own is not traded at all
proc shasize::stage::base_fits {setup per_corner} {
    dict for {name data} $per_corner {
        set budget [dict get $setup [expr {$name in $shasize::corners::signoff ? "budget" : "crossing_budget"}]]
        if {sqrt([dict get $data base_v2]) > $budget} {
            return 0
        }
    }
    return 1
}

# Least tail current, in whole mirror units, with a pair L whose element holds its limits and
# whose worst noise meets the budget, and of those the least noise
proc shasize::stage::search {spec tablesdir bias setup elements stage} {
    variable last_candidates
    set unit_i [dict get $setup unit_i]
    set limit [expr {[need $spec $stage.supply_budget] * 1e-6 + 1e-12}]
    set closest {}
    for {set units 2} {$units * $unit_i + [dict get $setup cmfb_i] <= $limit} {incr units} {
        set i_side [expr {$units * $unit_i / 2}]
        set tried {}
        set chosen {}
        foreach candidate [pair_candidates $spec $tablesdir $i_side $stage] {
            set sizing [dict create l_pair [dict get $candidate l] w_pair [dict get $candidate w] \
                i_side $i_side w_load [dict get $candidate w_load]]
            set per_corner [corner_data $tablesdir $bias $setup $sizing [dict get $setup n_in]]
            if {![base_fits $setup $per_corner]} {
                lappend tried [dict create l [dict get $candidate l] w [dict get $candidate w] pr 0 base 1]
                continue
            }
            set trade [shasize::pseudo::trade $spec $stage $per_corner [dict get $elements loop] [dict get $elements candidates]]
            set element [shasize::pseudo::pick $trade [dict get $setup budget]]
            set record [dict create l [dict get $candidate l] w [dict get $candidate w] pr [expr {$element ne ""}] base 0]
            if {$element eq ""} {
                lappend tried $record
                if {$closest eq ""} {
                    set closest $trade
                }
                continue
            }
            set noise [candidate_noise $setup $per_corner $sizing $element]
            lappend tried [dict merge $record $noise]
            if {[dict get $noise fits] && ($chosen eq "" || [dict get $noise worst] < [dict get $chosen worst])} {
                set chosen [dict merge $candidate [dict create units $units i_side $i_side worst [dict get $noise worst] \
                    element $element trade $trade]]
            }
        }
        if {$chosen ne ""} {
            dict set last_candidates $stage $tried
            return $chosen
        }
    }
    set text [format "no tail current within $stage.supply_budget meets the $stage noise budget of %.2f uVrms with a gate-biased pseudo-resistor" \
        [expr {[dict get $setup budget] * 1e6}]]
    if {$closest ne ""} {
        append text " (at the least current: [shasize::pseudo::trade_text $closest])"
    }
    error $text
}

# Cascodes are whole copies of the bias block's vbn replica device when it gives one. Where those
# leave a load or cascode below VDSAT at the stage's swing, a narrower cascode lowers x1, and the
# width with the most margin over corners is taken.
proc shasize::stage::cascodes {spec tablesdir bias setup sizing stage} {
    variable casc
    set w_max [dict get $setup w_max]
    set i_side [dict get $sizing i_side]
    if {![dict exists $bias bias.ncasc.w_um]} {
        set l_casc [dict get $casc l_um]
        set nmos [table $tablesdir tt sg13_lv_nmos]
        set density [density_at_gmid $nmos [dict get $setup temp] $l_casc [dict get $casc vds] [dict get $casc vsb] [dict get $casc gmid]]
        lassign [fingers [expr {$i_side / $density}] 1 $w_max] w_casc ng_casc
        dict set sizing l_casc $l_casc
        dict set sizing w_casc $w_casc
        return [list $sizing $ng_casc [margins $tablesdir $bias $sizing]]
    }
    set copies [expr {max(1, round($i_side / ([bias_value $bias bias.ncasc.i_ua] * 1e-6)))}]
    set w_casc [expr {$copies * [bias_value $bias bias.ncasc.w_um]}]
    set ng_casc [expr {$copies * int([bias_value $bias bias.ncasc.ng])}]
    dict set sizing rep_density [expr {[bias_value $bias bias.ncasc.i_ua] * 1e-6 / [bias_value $bias bias.ncasc.w_um]}]
    dict set sizing l_casc [bias_value $bias bias.ncasc.l_um]
    dict set sizing w_casc $w_casc
    set margins [margins $tablesdir $bias $sizing]
    set best [least_margin $margins]
    if {$best < 0} {
        foreach factor {1.5 2 3 4 6 8 12 16 24 32} {
            lassign [fingers [expr {$w_casc / $factor}] 1 $w_max] w_try ng_try
            if {$w_try < [dict get $setup w_min]} {
                break
            }
            set trial [margins $tablesdir $bias [dict replace $sizing w_casc $w_try]]
            if {[least_margin $trial] > $best} {
                set best [least_margin $trial]
                set margins $trial
                set ng_casc $ng_try
                dict set sizing w_casc $w_try
            }
        }
    }
    return [list $sizing $ng_casc $margins]
}

# Pair gm and output conductance at each corner: the pair's own, and the cascoded load's with the
# load drain at the bias block's x1 level when it gives one
proc shasize::stage::loop_gains {tablesdir bias setup sizing margins per_corner} {
    variable load_vds_v
    dict with sizing {}
    set vcm [dict get $setup vcm]
    set x1 $load_vds_v
    if {[dict exists $bias bias.vx_v]} {
        set x1 [expr {[bias_value $bias bias.vx_v] - ([bias_at $bias vx_v tt] - [dict get $margins tt x1])}]
    }
    set result [dict create]
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set nmos [table $tablesdir [dict get $corner table] sg13_lv_nmos]
        set t [dict get $corner temp]
        set op [dict get $per_corner $name op]
        set current [corner_current $bias $i_side $name]
        set load_out [point $nmos $t $l_load [expr {max($x1, 0.05)}] 0 [expr {$current / $w_load}]]
        set casc_out [point $nmos $t $l_casc [expr {max($vcm - $x1, 0.05)}] [expr {min($x1, 0.4)}] [expr {$current / $w_casc}]]
        set g_load [expr {[dict get $load_out gds] * $w_load * [dict get $casc_out gds] / [dict get $casc_out gm]}]
        dict set result $name [dict create gm [expr {[dict get $op gm] * $w_pair}] \
            gds [expr {[dict get $op gds] * $w_pair + $g_load}]]
    }
    return $result
}

# Input capacitors, in whole units, that centre the gain in dB between the least and greatest
# over the corners and crossings
proc shasize::stage::centre_cin {spec setup sizing gains per_corner element stage} {
    set target [need $spec $stage.gain]
    set n_in [dict get $setup n_in]
    set best {}
    for {set count [expr {$n_in - 3}]} {$count <= $n_in + 12} {incr count} {
        set values {}
        foreach name [shasize::corners::names] {
            set corner [shasize::corners::get $name]
            set caps [network [dict get $setup side] [shasize::corners::cap_factor $name] $count [dict get $setup n_f] \
                [dict get $per_corner $name op] [dict get $sizing w_pair] [dict get $corner temp]]
            lappend values [gain $caps [dict get $gains $name gm] [dict get $gains $name gds] [dict get $element $name response]]
        }
        set middle [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
        if {$best eq "" || abs(log($middle / $target)) < $best} {
            set best [expr {abs(log($middle / $target))}]
            set chosen $count
        }
    }
    return $chosen
}

# Widths of the pair, loads, CMFB pair and CMFB diode of the chosen candidate
proc shasize::stage::device_sizes {spec tablesdir setup chosen stage} {
    variable load
    variable cmfb_pair
    set w_max [dict get $setup w_max]
    set unit_i [dict get $setup unit_i]
    set cmfb_units [dict get $setup cmfb_units]
    set i_side [dict get $chosen i_side]
    lassign [fingers [dict get $chosen w_load] 1 $w_max] w_load ng_load
    lassign [fingers [expr {$w_load / ($i_side / ($cmfb_units * $unit_i))}] 1 $w_max] w_diode ng_diode
    set pmos [table $tablesdir tt sg13_lv_pmos]
    set density [density_at_gmid $pmos [dict get $setup temp] [dict get $cmfb_pair l_um] [dict get $cmfb_pair vds] 0 [dict get $cmfb_pair gmid]]
    lassign [fingers [expr {max($cmfb_units * $unit_i / 2 / $density, [dict get $setup w_min])}] 1 $w_max] w_cmfb ng_cmfb
    return [dict create w_pair [dict get $chosen w] l_pair [dict get $chosen l] ng_pair [dict get $chosen ng] \
        units [dict get $chosen units] i_side $i_side w_load $w_load ng_load $ng_load l_load [dict get $load l_um] \
        w_diode $w_diode ng_diode $ng_diode w_cmfb $w_cmfb ng_cmfb $ng_cmfb swing [need $spec $stage.swing_v]]
}

# Noise, gain, low edge and drop at every corner with the final counts and element
proc shasize::stage::figure_keys {setup sizing per_corner element gains stage} {
    set design [dict create]
    foreach name [shasize::corners::names] {
        set data [dict get $per_corner $name]
        set figures [dict get $element $name]
        set shot [interpolate [dict get $data shot_curve] [expr {[dict get $data vsg] + [dict get $figures drop]}]]
        set terms [noise_terms [dict get $data op] [dict get $data load_op] [dict get $sizing w_pair] [dict get $sizing w_load] \
            $data $shot [dict get $figures noise_pr] [dict get $setup band]]
        dict set design $stage.f_low.${name}_hz [format %.4g [dict get $figures f_low]]
        dict set design $stage.drop.${name}_v [format %.4g [dict get $figures drop]]
        foreach term {pair_thermal pair_flicker gate_shot pr_shot pr_bias load cmfb reset total} {
            dict set design $stage.noise.$term.${name}_uv [format %.4g [expr {1e6 * sqrt([dict get $terms $term])}]]
        }
        dict set design $stage.gain.${name}_vv [format %.4g [gain $data [dict get $gains $name gm] \
            [dict get $gains $name gds] [dict get $figures response]]]
    }
    return $design
}

# Device sizes, with every finger inside the model range and the pair in four whole segments
proc shasize::stage::size_keys {setup sizing ng_casc stage} {
    variable cmfb_pair
    dict with setup {}
    dict with sizing {}
    set keys [dict create \
        $stage.pair.w_um $w_pair $stage.pair.l_um $l_pair $stage.pair.ng $ng_pair \
        $stage.tail.w_um [expr {$units * $unit_w}] $stage.tail.l_um $unit_l $stage.tail.ng [expr {$units * $unit_ng}] \
        $stage.load.w_um $w_load $stage.load.l_um $l_load $stage.load.ng $ng_load \
        $stage.casc.w_um $w_casc $stage.casc.l_um $l_casc $stage.casc.ng $ng_casc \
        $stage.cmfb_pair.w_um $w_cmfb $stage.cmfb_pair.l_um [dict get $cmfb_pair l_um] $stage.cmfb_pair.ng $ng_cmfb \
        $stage.cmfb_tail.w_um [expr {$cmfb_units * $unit_w}] $stage.cmfb_tail.l_um $unit_l $stage.cmfb_tail.ng [expr {$cmfb_units * $unit_ng}] \
        $stage.cmfb_diode.w_um $w_diode $stage.cmfb_diode.l_um $l_load $stage.cmfb_diode.ng $ng_diode \
        $stage.cap.w_um $side $stage.cap.l_um $side $stage.cap.n_in $n_in $stage.cap.n_f $n_f]
    foreach prefix {pair tail load casc cmfb_pair cmfb_tail cmfb_diode} {
        shasize::netlist::check_fingers $stage.$prefix [dict get $keys $stage.$prefix.w_um] [dict get $keys $stage.$prefix.ng] $w_min $w_max
    }
    shasize::netlist::check_fingers $stage.pair [expr {$w_pair / 4.0}] [expr {$ng_pair / 4}] $w_min $w_max
    set design [dict create]
    dict for {key value} $keys {
        dict set design $key [format %.6g $value]
    }
    dict set design $stage.pair.i_ua [format %.4g [expr {$i_side * 1e6}]]
    dict set design $stage.tail.i_ua [format %.4g [expr {2 * $i_side * 1e6}]]
    dict set design $stage.cmfb.i_ua [format %.4g [expr {$cmfb_i * 1e6}]]
    dict set design $stage.supply_ua [format %.4g [expr {(2 * $i_side + $cmfb_i) * 1e6}]]
    dict set design $stage.load_ff [format %.4g $load_ff]
    return $design
}

# Figures at tt that the reports and the noise command read
proc shasize::stage::tt_keys {per_corner sizing gains element stage} {
    set data [dict get $per_corner tt]
    set op [dict get $data op]
    check_cin [dict get $data cin_ff] [dict get $data cp_ff]
    set design [dict create]
    dict set design $stage.pair.gm_us [format %.4g [expr {[dict get $gains tt gm] * 1e6}]]
    dict set design $stage.pair.gmid [format %.4g [expr {[dict get $op gm] / [dict get $op id]}]]
    dict set design $stage.pair.vsg_v [format %.4g [dict get $op vgs]]
    dict set design $stage.pair.ig_pa [format %.4g [expr {[dict get $element tt ig] * 1e12}]]
    foreach key {cp cin cf cf_total} {
        dict set design $stage.${key}_ff [format %.4g [dict get $data ${key}_ff]]
    }
    dict set design $stage.noise_gain [format %.4g [dict get $data noise_gain]]
    return $design
}

# Device groups, capacitances, unity-gain frequency and high edge at every corner, at the
# currents the bias block gives there. The unity-gain frequency is into the stage's load with Cf
# in series with the input side: stage 2's input once stage 2 is sized, else the grounded estimate.
proc shasize::stage::corner_keys {tablesdir bias setup sizing margins per_corner element stage next} {
    variable cmfb_pair
    dict with setup {}
    dict with sizing {}
    set groups [dict create pair [list $w_pair $l_pair] tail [list [expr {$units * $unit_w}] $unit_l] \
        load [list $w_load $l_load] casc [list $w_casc $l_casc] cmfb_pair [list $w_cmfb [dict get $cmfb_pair l_um]] \
        cmfb_tail [list [expr {$cmfb_units * $unit_w}] $unit_l] cmfb_diode [list $w_diode $l_load]]
    set design [dict create]
    foreach name [shasize::corners::names] {
        set data [dict get $per_corner $name]
        set point [dict merge $data [dict get $margins $name] \
            [dict create drop [dict get $element $name drop] scale [corner_current $bias 1.0 $name]]]
        dict for {key value} [group_predictions $tablesdir $name $groups $point $i_side $cmfb_i] {
            dict set design $stage.$key [format %.4g $value]
        }
        foreach key {cin cf_total cp} {
            dict set design $stage.$key.${name}_ff [format %.4g [dict get $data ${key}_ff]]
        }
        set cf_total [expr {[dict get $data cf_total_ff] * 1e-15}]
        set beta [expr {$cf_total / (([dict get $data cin_ff] + [dict get $data cp_ff]) * 1e-15 + $cf_total)}]
        if {$next eq ""} {
            set load_corner [dict create c [expr {$load_ff * 1e-15}]]
        } else {
            set load_corner [next_load $next $name]
        }
        lassign [loop_edges [expr {[dict get $data op gm] * $w_pair}] $cf_total $beta $load_corner] ugf f_high
        dict set design $stage.ugf.${name}_hz [format %.4g $ugf]
        dict set design $stage.f_high.${name}_hz [format %.4g $f_high]
    }
    return $design
}

# Stage 2's high edge is judged in cascade with stage 1's, at ss
proc shasize::stage::check_f_high {spec design stage previous} {
    set need [expr {[need $spec channel.f_high_min] / (1 - [need $spec margin.f_high])}]
    set f_high [dict get $design $stage.f_high.ss_hz]
    if {$stage eq "stage2"} {
        set f_high [high_edge [list [dict get $previous stage1.f_high.ss_hz] $f_high]]
    }
    if {$f_high < $need} {
        error "$stage high edge [format %.4g $f_high] Hz at ss is under [format %.0f $need] Hz"
    }
}

# Headroom at slow-cold, the margins of the loads and cascodes, the noise budgets, the cascode
# gate bias asked of a bias block without a replica, and the noise at tt at half the pair width
# for the planted fault
proc shasize::stage::other_keys {spec tablesdir bias setup sizing margins per_corner element stage} {
    variable casc
    variable load_vds_v
    dict with sizing {}
    set design [dict create]
    set slow [dict get $per_corner slow_cold]
    dict set design $stage.tail_vsd_v [format %.4g [dict get $element slow_cold tail_vsd]]
    dict set design $stage.vcm_max_v [format %.4g [expr {[dict get $slow vdd] - [need $spec $stage.tail_vsd_min] \
        - [dict get $element slow_cold drop] - [dict get $slow vsg]}]]
    dict set design $stage.f_low.share_hz [format %.4g [dict get [f_low_shares $spec] $stage]]
    dict set design $stage.drop_min_v [format %.4g [need $spec $stage.drop_min]]
    dict set design $stage.drop_max_v [format %.4g [need $spec $stage.drop_max]]
    dict for {name row} $margins {
        dict set design $stage.load_margin.${name}_v [format %.4g [dict get $row load]]
        dict set design $stage.casc_margin.${name}_v [format %.4g [dict get $row casc]]
    }
    dict set design $stage.noise.budget_uv [format %.4g [expr {[dict get $setup budget] * 1e6}]]
    dict set design $stage.noise.crossing_budget_uv [format %.4g [expr {[dict get $setup crossing_budget] * 1e6}]]
    if {![dict exists $bias bias.ncasc.w_um]} {
        set nmos [table $tablesdir tt sg13_lv_nmos]
        set op [point $nmos [dict get $setup temp] $l_casc [dict get $casc vds] $load_vds_v [expr {$i_side / $w_casc}]]
        dict set design $stage.vbn_v [format %.4g [expr {$load_vds_v + [dict get $op vgs]}]]
    }

    # Half the pair width carries half its gate current through the same element
    set half [expr {$w_pair / 2}]
    lassign [corner_points $tablesdir tt [dict create l_pair $l_pair w_pair $half i_side $i_side w_load $w_load]] op load_op
    set caps [network [dict get $setup side] 1.0 [dict get $setup n_in] [dict get $setup n_f] $op $half [dict get $setup temp]]
    set figures [dict get $element tt]
    set series [llength [dict get $figures elements]]
    set chain [shasize::pseudo::chain [dict get $figures i0] [expr {[dict get $op ig] * $half}] [dict get $figures leak] \
        $series [dict get $caps ut]]

    # the element's thermal factor and ladder, as at the full width
    set full [shasize::pseudo::chain [dict get $figures i0] [dict get $figures ig] [dict get $figures leak] $series [dict get $caps ut]]
    set pr_noise [expr {[dict get $chain noise] * [dict get $figures noise_pr] / [dict get $full noise]}]
    set terms [noise_terms $op $load_op $half $w_load $caps [expr {([dict get $op sigs] + [dict get $op sigd]) * $half}] \
        $pr_noise [dict get $setup band]]
    dict set design $stage.noise.half_w_uv [format %.4g [expr {1e6 * sqrt([dict get $terms total])}]]
    return $design
}

proc shasize::stage::size {spec tablesdir bias {stage stage1} {previous {}} {next {}}} {
    variable last_trade
    check_inputs $spec $stage $previous
    set setup [setup $spec $bias $stage $next]
    set elements [element_setup $spec $tablesdir $bias $stage $previous]
    set chosen [search $spec $tablesdir $bias $setup $elements $stage]
    dict set last_trade $stage [dict get $chosen trade]
    set element [dict get $chosen element]

    # Loads, cascodes and CMFB, then the Cin count that centres the gain
    lassign [cascodes $spec $tablesdir $bias $setup [device_sizes $spec $tablesdir $setup $chosen $stage] $stage] sizing ng_casc margins
    check_margins $margins $stage
    set per_corner [corner_data $tablesdir $bias $setup $sizing [dict get $setup n_in]]
    set density [expr {$stage eq "stage1" ? [dict get $element i0] / [dict get $element w] : [dict get $elements density]}]
    set loop [shasize::pseudo::loop_corners $tablesdir $bias [dict get $elements mirror] $density]
    set figures [shasize::pseudo::final $tablesdir $element $per_corner $loop]
    set gains [loop_gains $tablesdir $bias $setup $sizing $margins $per_corner]
    dict set setup n_in [centre_cin $spec $setup $sizing $gains $per_corner $figures $stage]

    # Final figures with the chosen counts
    set per_corner [corner_data $tablesdir $bias $setup $sizing [dict get $setup n_in]]
    set figures [shasize::pseudo::final $tablesdir $element $per_corner $loop]
    set design [figure_keys $setup $sizing $per_corner $figures $gains $stage]
    check_gain [dict filter $design key $stage.gain.*] [need $spec $stage.gain] [need $spec $stage.gain_tol_db]
    set design [dict merge $design [size_keys $setup $sizing $ng_casc $stage] [tt_keys $per_corner $sizing $gains $figures $stage]]
    dict set design $stage.gain_vv [dict get $design $stage.gain.tt_vv]
    set design [dict merge $design [corner_keys $tablesdir $bias $setup $sizing $margins $per_corner $figures $stage $next] \
        [other_keys $spec $tablesdir $bias $setup $sizing $margins $per_corner $figures $stage] \
        [shasize::pseudo::element_keys $spec $element $figures $per_corner $stage]]
    check_f_high $spec $design $stage $previous
    return $design
}
