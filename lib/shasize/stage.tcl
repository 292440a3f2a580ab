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
    variable cmfb_pair {l_um 4 gmid 12 vds 0.3}
    variable finger_grid_um 0.05

    # Pseudo-resistor forms studied at every corner: W um, L um, elements in series, and devices
    # stacked with one gate in each direction of an element (1 when not given). A stack of k devices
    # leaks like one device k times as long at the fast-hot crossing, yet drops only some tens of mV
    # more at slow-cold, where k elements in series would drop k times as much.
    variable pr_forms {
        {0.15 10 1} {0.3 10 1} {0.5 10 1} {1 10 1} {2 10 1} {0.5 5 1} {0.5 2 1} {1 2 1} {10 1 1}
        {0.75 3 1} {1 4 1} {1.5 6 1} {2 8 1}
        {0.3 10 2} {1 10 2} {2 10 2} {0.5 2 2} {10 1 2}
        {1 10 3} {10 1 3}
        {0.15 10 1 2} {0.15 10 1 3} {0.3 10 1 2} {0.3 10 1 3}
    }
    # Gate capacitance of a pseudo-resistor across Cf, at most this share of Cf at tt, so that it
    # moves the gain and its spread little
    variable pr_cap_share 0.05
    variable pr_step_v 0.002
    variable pr_stop_v 0.6
    # Currents (A) at which each form's own noise is simulated, and the frequency of that run.
    # Each element's noise current comes from a .noise run of the element alone, with every
    # device of both directions in it, since its middle nodes and reverse devices keep it below
    # the shot noise of one device at the same current and drop.
    variable pr_noise_currents {1e-14 3e-14 1e-13 3e-13 1e-12 3e-12 1e-11 3e-11 1e-10 3e-10 1e-9}
    variable pr_noise_hz 1000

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
    set total 0.0
    foreach value [dict values $terms] {
        set total [expr {$total + $value}]
    }
    dict set terms total $total
    return $terms
}

# Gate capacitance of the pseudo-resistor across Cf at one corner (fF). Both devices of an element
# have gate and bulk on opposite nodes, so each adds its cgg and source overlap, and elements in
# series divide it. The forward device sits at VSG equal to its drop and the reverse one at zero.
# A stack counts each of its devices whole, which overstates it, because the lower channel lies near the gate.
proc shasize::stage::pr_cap {tablesdir name w l series drop {stack 1}} {
    set corner [shasize::corners::get $name]
    set pmos [table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set per_device [expr {max($drop / $series, 0.05)}]
    set total 0.0
    foreach vgs [list $per_device 0.0] {
        set arguments [list -temp [dict get $corner temp] -l $l -vds $per_device -vsb 0 -vgs $vgs]
        set total [expr {$total + ([shasize::lookup::at $pmos cgg {*}$arguments] + [shasize::lookup::at $pmos cgsol {*}$arguments]) * $w}]
    }
    return [expr {$total * 1e15 * $stack / $series}]
}

# A pseudo-resistor form as the list w l series stack
proc shasize::stage::form_parts {form} {
    if {[llength $form] ni {3 4}} {
        error "pseudo-resistor form '$form' is not 'W L series ?stack?'"
    }
    lassign $form w l series stack
    if {$stack eq ""} {
        set stack 1
    }
    foreach value [list $w $l $series $stack] {
        shasize::number $value "pseudo-resistor form '$form'"
    }
    if {$series < 1 || $stack < 1 || $series != int($series) || $stack != int($stack)} {
        error "pseudo-resistor form '$form' needs whole series and stack counts of at least 1"
    }
    return [list $w $l [expr {int($series)}] [expr {int($stack)}]]
}

# Label of a form in reports
proc shasize::stage::form_label {w l stack} {
    set label [format %g/%g $w $l]
    if {$stack > 1} {
        append label " stack $stack"
    }
    return $label
}

# Capacitances of the feedback network at one corner (fF), with the pair's own
proc shasize::stage::network {side factor n_in n_f pair w_pair temp {pr_ff 0.0}} {
    variable wire_cf_ff
    variable boltzmann
    variable q
    set unit [cap_value $side $factor]
    set cin [expr {$n_in * $unit}]
    set cf [expr {$n_f * $unit}]
    set cgdol [expr {[dict get $pair cgdol] * $w_pair * 1e15}]
    set cp [expr {([dict get $pair cgg] + [dict get $pair cgsol] + [dict get $pair cgdol]) * $w_pair * 1e15}]
    set cf_total [expr {$cf + $cgdol + $wire_cf_ff + $pr_ff}]
    return [dict create unit_ff $unit cin_ff $cin cf_ff $cf cf_total_ff $cf_total cp_ff $cp \
        cgdol_ff $cgdol noise_gain [expr {($cin + $cf + $cp + $wire_cf_ff + $pr_ff) / $cin}] \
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

# Pseudo-resistor curves I(V) for every form at one corner, by a direct ngspice run. Each element is
# a diode-connected PMOS carrying the gate current forward and its mirror image across the same two
# nodes, so the element conducts both ways; the curve is the element's current with the input node
# V above the output. In a stack both directions share the middle nodes, which the forward current
# then holds, because a node between two reverse devices alone would float on femtoamperes.
proc shasize::stage::diode_curves {folder name} {
    variable pr_forms
    variable pr_step_v
    variable pr_stop_v
    set lines [list "* shasize pseudo-resistor study, corner $name" [shasize::corners::header $name] \
        ".option gmin=1e-15" "vsweep s0 0 0"]
    set saves {}
    set forms [lsort -unique [lmap form $pr_forms {
        lassign [form_parts $form] w l series stack
        list $w $l $stack
    }]]
    set index 0
    foreach form $forms {
        lassign $form w l stack
        incr index
        lappend lines "vs$index s$index x$index 0" "ex$index x$index 0 s0 0 1"
        foreach device [pr_element xf$index xr$index s$index 0 m${index}_ $stack] {
            lappend lines "[join $device] sg13_lv_pmos w=${w}u l=${l}u ng=1"
        }
        lappend saves "i(vs$index)"
    }
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" \
        "dc vsweep 0 $pr_stop_v $pr_step_v" "wrdata diode.dat [join $saves { }]" \
        "echo points = 1" ".endc" ".end" ""
    shasize::ngspice::run $folder [join $lines \n]
    set columns [shasize::ngspice::read_wrdata [file join $folder diode.dat]]
    if {[llength $columns] != [llength $forms] + 1} {
        error "pseudo-resistor study at $name: expected [expr {[llength $forms] + 1}] columns, found [llength $columns]"
    }
    set voltage [lindex $columns 0]
    set curves [dict create]
    set index 0
    foreach form $forms {
        # the sweep source sees the element's current flowing out of its plus node
        incr index
        dict set curves $form [list $voltage [lmap a [lindex $columns $index] {expr {-$a}}]]
    }
    return $curves
}

# Noise current density (A^2/Hz) against current of one element of FORM {w l stack} at corner
# NAME: current and density pairs, one .noise run of the element alone at each of
# pr_noise_currents, fed by a current source to which the noise is referred. Kept for the run of
# shasize, since the forms and corners repeat.
proc shasize::stage::element_noise_curve {folder name form} {
    variable pr_noise_currents
    variable pr_noise_hz
    variable noise_curves
    set key [list $name $form]
    if {[info exists noise_curves] && [dict exists $noise_curves $key]} {
        return [dict get $noise_curves $key]
    }
    lassign $form w l stack
    set lines [list "* shasize pseudo-resistor noise, form [join $form /], corner $name" [shasize::corners::header $name] \
        ".option gmin=1e-15"]
    set level 0
    foreach current $pr_noise_currents {
        incr level
        lappend lines "in$level 0 n$level dc $current ac 1"
        foreach device [pr_element xf$level xr$level n$level 0 m${level}_ $stack] {
            lappend lines "[join $device] sg13_lv_pmos w=${w}u l=${l}u ng=1"
        }
    }
    # The two-hertz band around pr_noise_hz integrates to twice the density there
    set low [expr {$pr_noise_hz - 1}]
    set high [expr {$pr_noise_hz + 1}]
    lappend lines ".control" "set num_threads=1"
    for {set index 1} {$index <= $level} {incr index} {
        lappend lines "noise v(n$index) in$index lin 2 $low $high" "echo noise_$index = \$&inoise_total" "destroy all"
    }
    lappend lines ".endc" ".end" ""
    set results [shasize::ngspice::run [file join $folder [join [list prnoise $name {*}$form] _]] [join $lines \n]]
    set curve {}
    set index 0
    foreach current $pr_noise_currents {
        incr index
        if {![dict exists $results noise_$index] || [dict get $results noise_$index] <= 0} {
            error "pseudo-resistor noise at $name: no figure for form [join $form /] at $current A"
        }
        lappend curve $current [expr {[dict get $results noise_$index] ** 2 / ($high - $low)}]
    }
    dict set noise_curves $key $curve
    return $curve
}

# Noise current density (A^2/Hz) of one side's pseudo-resistor PR (a pick of study_pr) at corner
# NAME carrying CURRENT: its elements in series share the noise of one
proc shasize::stage::pr_noise {folder name pr current} {
    set form [list [dict get $pr w] [dict get $pr l] [dict get $pr stack]]
    return [expr {[element_noise [element_noise_curve $folder $name $form] $current] / [dict get $pr series]}]
}

# Noise current density (A^2/Hz) of an element carrying CURRENT, interpolated in log-log from
# NOISE of element_noise_curve
proc shasize::stage::element_noise {noise current} {
    if {$current <= 0} {
        error "pseudo-resistor current '$current' is not above zero"
    }
    set first [lindex $noise 0]
    set last [lindex $noise end-1]
    if {$current < $first || $current > $last} {
        error [format "pseudo-resistor current %.3g A lies outside the noise runs from %.3g to %.3g A" $current $first $last]
    }
    set xs {}
    set ys {}
    foreach {i s} $noise {
        lappend xs [expr {log($i)}]
        lappend ys [expr {log($s)}]
    }
    return [expr {exp([shasize::lookup::interpolate $xs $ys [expr {log($current)}]])}]
}

# One pseudo-resistor element from the input node to the output, as {name drain gate source bulk}
# of each device. The forward chain FORWARD has source and well at the input side and every gate
# on the output, and the reverse chain REVERSE the other way round, both through the middle nodes
# PREFIX1 and on. A lone device keeps its chain's name.
proc shasize::stage::pr_element {forward reverse input output prefix stack} {
    set middle {}
    for {set level 1} {$level < $stack} {incr level} {
        lappend middle $prefix$level
    }
    set devices {}
    foreach name [list $forward $reverse] chain [list [concat $input $middle $output] [concat $output [lreverse $middle] $input]] {
        set upper [lindex $chain 0]
        set lower [lindex $chain end]
        for {set level 1} {$level <= $stack} {incr level} {
            set label [expr {$stack == 1 ? $name : "${name}_$level"}]
            lappend devices [list $label [lindex $chain $level] $lower [lindex $chain [expr {$level - 1}]] $upper]
        }
    }
    return $devices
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

# Voltage across one diode carrying CURRENT and its small-signal resistance there
proc shasize::stage::diode_at {curve current} {
    lassign $curve voltages currents
    set previous_v 0.0
    set previous_i 0.0
    foreach v $voltages i $currents {
        if {$i >= $current && $i > $previous_i} {
            set slope [expr {($v - $previous_v) / ($i - $previous_i)}]
            return [list [expr {$previous_v + ($current - $previous_i) * $slope}] $slope]
        }
        set previous_v $v
        set previous_i $i
    }
    error "diode does not reach [format %.3g $current] A within the sweep"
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

# Time after power-up until the gain at f_test is within loss_db of its final value. The input node
# rises to its output through the reverse device, whose conductance falls as C / t while the current
# decays, and that conductance across Cf is a low edge of C / (2 pi Cf t). The time is where that edge
# costs loss_db at f_test. A reverse device too weak to reach that decay is slower, which only the
# start-up bench shows.
proc shasize::stage::startup_time {node_ff cf_ff f_test loss_db} {
    foreach value [list $node_ff $cf_ff $f_test $loss_db] {
        if {[shasize::number $value "start-up input"] <= 0} {
            error "start-up input '$value' is not above zero"
        }
    }
    set edge [expr {$f_test * sqrt(10 ** ($loss_db / 10.0) - 1)}]
    return [expr {$node_ff / (2 * acos(-1) * $cf_ff * $edge)}]
}

# Every pseudo-resistor form at every corner: drop, resistance, low edge, the tail VSD at slow-cold
# and its gate capacitance across Cf at tt
proc shasize::stage::study_pr {spec tablesdir curves per_corner stage} {
    variable pr_forms
    variable pr_cap_share
    set f_limit [expr {[dict get [f_low_shares $spec] $stage] * (1 - [need $spec margin.f_low])}]
    set vsd_min [need $spec $stage.tail_vsd_min]
    set drop_max [need $spec $stage.drop_max]
    set study {}
    foreach form $pr_forms {
        lassign [form_parts $form] w l series stack
        set row [dict create w $w l $l series $series stack $stack ok 1 fails {}]
        foreach name [dict keys $per_corner] {
            set data [dict get $per_corner $name]
            set curve [dict get $curves $name [list $w $l $stack]]

            # The pair's VSD is its VSG plus the drop, and its gate current follows VSD
            set drop 0.1
            for {set pass 0} {$pass < 4} {incr pass} {
                set ig [interpolate [dict get $data ig_curve] [expr {[dict get $data vsg] + $drop}]]
                lassign [diode_at $curve $ig] v r
                set drop [expr {$v * $series}]
            }
            set resistance [expr {$r * $series}]
            set f_low [expr {1.0 / (2 * acos(-1) * $resistance * [dict get $data cf_total_ff] * 1e-15)}]
            set shot [interpolate [dict get $data shot_curve] [expr {[dict get $data vsg] + $drop}]]
            dict set row $name [dict create drop $drop r $resistance f_low $f_low ig $ig shot $shot]
            if {$f_low > $f_limit} {
                dict set row ok 0
                dict lappend row fails "low edge at $name"
            }
            if {$drop > $drop_max} {
                dict set row ok 0
                dict lappend row fails "drop at $name"
            }
        }
        set slow [dict get $per_corner slow_cold]
        set vsd [expr {[dict get $slow vdd] - [dict get $slow vcm] - [dict get $row slow_cold drop] - [dict get $slow vsg]}]
        dict set row tail_vsd $vsd
        if {$vsd < $vsd_min} {
            dict set row ok 0
            dict lappend row fails "tail VSD"
        }
        set cap [pr_cap $tablesdir tt $w $l $series [dict get $row tt drop] $stack]
        dict set row cap_ff $cap
        if {$cap > $pr_cap_share * [dict get $per_corner tt cf_ff]} {
            dict set row ok 0
            dict lappend row fails "gate capacitance"
        }
        lappend study $row
    }
    return $study
}

# The form that holds the low edge and the tail VSD with the most headroom, fewer devices on a tie
proc shasize::stage::pick_pr {study} {
    set chosen {}
    foreach row $study {
        if {![dict get $row ok]} {
            continue
        }
        if {$chosen eq "" || [dict get $row tail_vsd] > [dict get $chosen tail_vsd] + 1e-3
                || ([dict get $row tail_vsd] > [dict get $chosen tail_vsd] - 1e-3
                    && [dict get $row series] * [dict get $row stack] < [dict get $chosen series] * [dict get $chosen stack])} {
            set chosen $row
        }
    }
    return $chosen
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

# Pseudo-resistor study of the chosen pair as a Markdown table
proc shasize::stage::study_markdown {study stage generator} {
    variable pr_cap_share
    set names [shasize::corners::names]
    set lines [list "Generated by $generator" "" "# Pseudo-resistor forms for [string map {stage {stage }} $stage]" "" \
        "Each element of a form is a diode-connected PMOS that carries the gate current from the input node to the output, with a second one across the same nodes the other way round, so the element conducts in both directions. A stack of k puts k devices in series each way, every gate on the far node of its direction, and both directions share the middle nodes. Each form carries the chosen pair's gate current at every corner and crossing. Every cell gives the low edge in Hz and the drop in mV, from curves of both devices simulated with the kit's models. The tail VSD is at slow_cold. The gate capacitance of both devices across Cf is at tt, and may be at most [format %g [expr {100 * $pr_cap_share}]]% of Cf." "" \
        "| W/L um | series | [join $names { | }] | tail VSD mV | cap fF | holds |" \
        "|---|---|[string repeat ---| [llength $names]]---|---|---|"]
    foreach row $study {
        set cells [list [form_label [dict get $row w] [dict get $row l] [dict get $row stack]] [dict get $row series]]
        foreach name $names {
            lappend cells [format "%.0f Hz, %.0f mV" [dict get $row $name f_low] [expr {1000 * [dict get $row $name drop]}]]
        }
        lappend cells [format %.0f [expr {1000 * [dict get $row tail_vsd]}]] [format %.1f [dict get $row cap_ff]] \
            [expr {[dict get $row ok] ? "yes" : "no"}]
        lappend lines "| [join $cells { | }] |"
    }
    return "[join $lines \n]\n"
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

proc shasize::stage::study_text {study} {
    set lines {}
    foreach row $study {
        set text [format "%s um x%d: tail VSD %.3f V" [form_label [dict get $row w] [dict get $row l] [dict get $row stack]] [dict get $row series] [dict get $row tail_vsd]]
        foreach name [shasize::corners::names] {
            append text [format ", %s %.0f Hz %.0f mV" $name [dict get $row $name f_low] [expr {1000 * [dict get $row $name drop]}]]
        }
        append text [format ", %.1f fF" [dict get $row cap_ff]]
        if {[llength [dict get $row fails]] > 0} {
            append text " (fails: [join [dict get $row fails] {, }])"
        }
        lappend lines $text
    }
    return [join $lines \n]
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

# Closed-loop gain at 1 kHz with the overlap, wiring, loop gain and low edge counted
proc shasize::stage::gain {caps gm gds f_low} {
    set cin [dict get $caps cin_ff]
    set cf [dict get $caps cf_total_ff]
    set beta [expr {$cf / ($cin + $cf + [dict get $caps cp_ff] - [dict get $caps cgdol_ff])}]
    set loop [expr {$gm / $gds * $beta}]
    set high_pass [expr {1.0 / sqrt(1 + ($f_low / 1000.0) ** 2)}]
    return [expr {$cin / $cf / (1 + 1.0 / $loop) * $high_pass}]
}

proc shasize::stage::size {spec tablesdir bias folder {stage stage1} {previous {}} {next {}}} {
    variable q
    variable load
    variable casc
    variable cmfb_pair
    variable pair_vds
    variable load_vds_v

    # Spec entries used below, so that a missing one fails first
    if {$stage ni {stage1 stage2}} {
        error "unknown stage '$stage' (known: stage1, stage2)"
    }
    foreach name [list supply.vdd_min supply.vdd_typ supply.vdd_max temp.min temp.typ temp.max \
        channel.noise_max channel.noise_rest channel.f_low_max channel.f_high_min channel.band_low channel.band_high \
        channel.load_max margin.noise margin.f_low margin.f_high stage2.cap_unit stage2.gain stage2.cf_units stage2.f_low_ratio \
        $stage.gain $stage.cap_unit $stage.cf_units $stage.pair_gmid $stage.load_gmid $stage.tail_vsd_min $stage.drop_max \
        $stage.supply_budget $stage.startup_loss_db $stage.gain_tol_db $stage.swing_v cmfb.supply_budget \
        device.finger_w_min device.finger_w_max] {
        need $spec $name
    }
    if {$stage eq "stage2"} {
        foreach name {stage1.gain_vv stage1.f_high.ss_hz} {
            shasize::number [shasize::netlist::value $previous $name] $name
        }
    }
    set w_min [need $spec device.finger_w_min]
    set w_max [need $spec device.finger_w_max]

    # Unit mirror device of the bias block
    set unit_w [bias_value $bias bias.pmirror.w_um]
    set unit_l [bias_value $bias bias.pmirror.l_um]
    set unit_ng [expr {int([bias_value $bias bias.pmirror.ng])}]
    set unit_i [expr {[bias_value $bias bias.pmirror.i_ua] * 1e-6}]
    set vcm [bias_value $bias bias.vcm_v]

    # Every stage device copied from the bias block keeps its finger inside the model range
    foreach name {bias.pmirror bias.ncasc} {
        if {[dict exists $bias $name.w_um]} {
            shasize::netlist::check_fingers $name [bias_value $bias $name.w_um] [dict get $bias $name.ng] $w_min $w_max
        }
    }

    # Capacitor unit and counts. Stage 1 is loaded by stage 2's input capacitors (estimated from the
    # spec until stage 2 is sized), and stage 2 by the converter's input on each output.
    set side [cap_side [need $spec $stage.cap_unit]]
    set n_f [expr {int([need $spec $stage.cf_units])}]
    set n_in [expr {int(round([need $spec $stage.gain] * $n_f))}]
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

    # Diode curves of every pseudo-resistor form at every corner
    set curves [dict create]
    foreach name [shasize::corners::names] {
        dict set curves $name [diode_curves [file join $folder pr_$name] $name]
    }

    # Least tail current, in whole mirror units, with a pair L whose pseudo-resistor holds the
    # low edge and headroom and whose worst sign-off noise meets the budget
    # The crossings are held to the noise limit itself, the sign-off corners to it less the margin.
    # Stage 1 takes what channel.noise_rest leaves, and stage 2 takes channel.noise_rest referred
    # to its own input through stage 1's gain.
    set rest_noise_uv [need $spec channel.noise_rest]
    if {$stage eq "stage1"} {
        set budget [expr {sqrt(([need $spec channel.noise_max] * (1 - [need $spec margin.noise])) ** 2 - $rest_noise_uv ** 2) * 1e-6}]
        set crossing_budget [expr {sqrt([need $spec channel.noise_max] ** 2 - $rest_noise_uv ** 2) * 1e-6}]
    } else {
        set ahead [need $spec stage1.gain]
        set budget [expr {$rest_noise_uv * (1 - [need $spec margin.noise]) * $ahead * 1e-6}]
        set crossing_budget [expr {$rest_noise_uv * $ahead * 1e-6}]
    }
    set cmfb_units [expr {max(1, int(floor([need $spec cmfb.supply_budget] * 1e-6 / 2 / $unit_i + 1e-9)))}]
    set cmfb_i [expr {2 * $cmfb_units * $unit_i}]
    set band [list [need $spec channel.band_low] [need $spec channel.band_high]]
    set temp [need $spec temp.typ]
    set chosen {}
    set closest {}
    for {set units 2} {$units * $unit_i + $cmfb_i <= [need $spec $stage.supply_budget] * 1e-6 + 1e-12} {incr units} {
        set i_side [expr {$units * $unit_i / 2}]
        set tried {}
        foreach candidate [pair_candidates $spec $tablesdir $i_side $stage] {
            set sizing [dict create l_pair [dict get $candidate l] w_pair [dict get $candidate w] \
                i_side $i_side w_load [dict get $candidate w_load]]
            # Each corner at the current the bias block gives there
            set per_corner [dict create]
            foreach name [shasize::corners::names] {
                set corner [shasize::corners::get $name]
                set corner_sizing [dict replace $sizing i_side [corner_current $bias $i_side $name]]
                lassign [corner_points $tablesdir $name $corner_sizing] op load_op
                set caps [network $side [shasize::corners::cap_factor $name] $n_in $n_f $op [dict get $sizing w_pair] [dict get $corner temp]]
                set gate [gate_curves $tablesdir $name $corner_sizing]
                dict set per_corner $name [dict merge $caps [dict create op $op load_op $load_op \
                    ig_curve [dict get $gate ig] shot_curve [dict get $gate shot] vsg [dict get $op vgs] vdd [dict get $corner vdd] \
                    vcm [bias_at $bias vcm_v $name]]]
            }
            set study [study_pr $spec $tablesdir $curves $per_corner $stage]
            set pr [pick_pr $study]
            set record [dict create l [dict get $candidate l] w [dict get $candidate w] pr [expr {$pr ne ""}]]
            if {$pr eq ""} {
                lappend tried $record
                if {$closest eq ""} {
                    set closest $study
                }
                continue
            }
            set worst 0.0
            set fits 1
            foreach name [shasize::corners::names] {
                set data [dict get $per_corner $name]
                set terms [noise_terms [dict get $data op] [dict get $data load_op] [dict get $sizing w_pair] \
                    [dict get $sizing w_load] $data [dict get $pr $name shot] [pr_noise $folder $name $pr [dict get $pr $name ig]] $band]
                set noise [expr {sqrt([dict get $terms total])}]
                if {$name eq "tt"} {
                    dict set record flicker [expr {sqrt([dict get $terms pair_flicker])}]
                    dict set record shot [expr {sqrt([dict get $terms gate_shot] + [dict get $terms pr_shot])}]
                }
                if {$name in $shasize::corners::signoff} {
                    set worst [expr {max($worst, $noise)}]
                    set fits [expr {$fits && $noise <= $budget}]
                } else {
                    set fits [expr {$fits && $noise <= $crossing_budget}]
                }
            }
            lappend tried [dict merge $record [dict create worst $worst fits $fits]]
            if {$fits && ($chosen eq "" || $worst < [dict get $chosen worst])} {
                set chosen [dict merge $candidate [dict create units $units i_side $i_side worst $worst \
                    per_corner $per_corner pr $pr study $study]]
            }
        }
        if {$chosen ne ""} {
            variable last_candidates
            dict set last_candidates $stage $tried
            break
        }
    }
    if {$chosen eq ""} {
        set text "no tail current within $stage.supply_budget meets the $stage noise budget of [format %.2f [expr {$budget * 1e6}]] uVrms with a diode pseudo-resistor"
        if {$closest ne ""} {
            append text " (pseudo-resistor study at the least current:\n[study_text $closest])"
        }
        error $text
    }
    dict with chosen {}

    # Pseudo-resistor capacitance across Cf at every corner
    set pr_ff [dict create]
    foreach name [shasize::corners::names] {
        dict set pr_ff $name [pr_cap $tablesdir $name [dict get $pr w] [dict get $pr l] [dict get $pr series] [dict get $pr $name drop] [dict get $pr stack]]
    }
    variable last_study
    dict set last_study $stage $study
    set w_pair $w
    set l_pair $l
    set ng_pair $ng

    # Loads, cascodes, CMFB
    lassign [fingers $w_load 1 $w_max] w_load ng_load
    set l_load [dict get $load l_um]
    set ratio [expr {$i_side / ($cmfb_units * $unit_i)}]
    lassign [fingers [expr {$w_load / $ratio}] 1 $w_max] w_diode ng_diode
    set nmos_tt [table $tablesdir tt sg13_lv_nmos]
    set pmos_tt [table $tablesdir tt sg13_lv_pmos]
    # Cascodes are whole copies of the bias block's vbn replica device when it gives one. Where
    # those leave a load or cascode below VDSAT at the stage's swing, a narrower cascode lowers
    # x1, and the width with the most margin over corners is taken.
    set margin_sizing [dict create i_side $i_side l_load $l_load w_load $w_load swing [need $spec $stage.swing_v]]
    if {[dict exists $bias bias.ncasc.w_um]} {
        set copies [expr {max(1, round($i_side / ([bias_value $bias bias.ncasc.i_ua] * 1e-6)))}]
        set w_casc [expr {$copies * [bias_value $bias bias.ncasc.w_um]}]
        set l_casc [bias_value $bias bias.ncasc.l_um]
        set ng_casc [expr {$copies * int([bias_value $bias bias.ncasc.ng])}]
        dict set margin_sizing rep_density [expr {[bias_value $bias bias.ncasc.i_ua] * 1e-6 / [bias_value $bias bias.ncasc.w_um]}]
        dict set margin_sizing l_casc $l_casc
        dict set margin_sizing w_casc $w_casc
        set margins [margins $tablesdir $bias $margin_sizing]
        if {[least_margin $margins] < 0} {
            set best [least_margin $margins]
            foreach factor {1.5 2 3 4 6 8 12 16 24 32} {
                lassign [fingers [expr {$w_casc / $factor}] 1 $w_max] w_try ng_try
                if {$w_try < $w_min} {
                    break
                }
                set trial [margins $tablesdir $bias [dict replace $margin_sizing w_casc $w_try]]
                if {[least_margin $trial] > $best} {
                    set best [least_margin $trial]
                    set chosen_casc [list $w_try $ng_try]
                }
            }
            if {[info exists chosen_casc]} {
                lassign $chosen_casc w_casc ng_casc
                dict set margin_sizing w_casc $w_casc
            }
        }
    } else {
        set l_casc [dict get $casc l_um]
        set casc_density [density_at_gmid $nmos_tt $temp $l_casc [dict get $casc vds] [dict get $casc vsb] [dict get $casc gmid]]
        lassign [fingers [expr {$i_side / $casc_density}] 1 $w_max] w_casc ng_casc
        dict set margin_sizing l_casc $l_casc
        dict set margin_sizing w_casc $w_casc
    }
    set margins [margins $tablesdir $bias $margin_sizing]
    check_margins $margins $stage

    set cmfb_density [density_at_gmid $pmos_tt $temp [dict get $cmfb_pair l_um] [dict get $cmfb_pair vds] 0 [dict get $cmfb_pair gmid]]
    lassign [fingers [expr {max($cmfb_units * $unit_i / 2 / $cmfb_density, $w_min)}] 1 $w_max] w_cmfb ng_cmfb

    # Output conductance at each corner: the pair's own, and the cascoded load's with the load
    # drain at the bias block's x1 level when it gives one
    set x1 [expr {[dict exists $bias bias.vx_v] ? [bias_value $bias bias.vx_v] : $load_vds_v}]
    if {[dict exists $bias bias.vx_v]} {
        set x1 [expr {$x1 - ([bias_at $bias vx_v tt] - [dict get $margins tt x1])}]
    }
    set loop_gain [dict create]
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set nmos [table $tablesdir [dict get $corner table] sg13_lv_nmos]
        set t [dict get $corner temp]
        set op [dict get $per_corner $name op]
        set current [corner_current $bias $i_side $name]
        set load_out [point $nmos $t $l_load [expr {max($x1, 0.05)}] 0 [expr {$current / $w_load}]]
        set casc_out [point $nmos $t $l_casc [expr {max($vcm - $x1, 0.05)}] [expr {min($x1, 0.4)}] [expr {$current / $w_casc}]]
        set g_load [expr {[dict get $load_out gds] * $w_load * [dict get $casc_out gds] / [dict get $casc_out gm]}]
        dict set loop_gain $name [dict create gm [expr {[dict get $op gm] * $w_pair}] \
            gds [expr {[dict get $op gds] * $w_pair + $g_load}]]
    }

    set gm [dict get $loop_gain tt gm]
    set tt [dict get $per_corner tt]

    # Cin count that centres the gain, in dB, between the least and greatest over the corners and crossings
    set target [need $spec $stage.gain]
    set best_error {}
    for {set count [expr {$n_in - 3}]} {$count <= $n_in + 12} {incr count} {
        set values {}
        foreach name [shasize::corners::names] {
            set corner [shasize::corners::get $name]
            set caps [network $side [shasize::corners::cap_factor $name] $count $n_f [dict get $per_corner $name op] $w_pair [dict get $corner temp] [dict get $pr_ff $name]]
            lappend values [gain $caps [dict get $loop_gain $name gm] [dict get $loop_gain $name gds] [dict get $pr $name f_low]]
        }
        set middle [expr {sqrt([tcl::mathfunc::min {*}$values] * [tcl::mathfunc::max {*}$values])}]
        if {$best_error eq "" || abs(log($middle / $target)) < $best_error} {
            set best_error [expr {abs(log($middle / $target))}]
            set best_count $count
        }
    }
    set n_in $best_count

    # Final figures at every corner with the chosen counts and pseudo-resistor
    set design [dict create]
    set figures [dict create]
    foreach name [shasize::corners::names] {
        set data [dict get $per_corner $name]
        set corner [shasize::corners::get $name]
        set caps [network $side [shasize::corners::cap_factor $name] $n_in $n_f [dict get $data op] $w_pair [dict get $corner temp] [dict get $pr_ff $name]]
        set terms [noise_terms [dict get $data op] [dict get $data load_op] $w_pair $w_load $caps \
            [dict get $pr $name shot] [pr_noise $folder $name $pr [dict get $pr $name ig]] $band]
        dict set figures $name [dict create caps $caps terms $terms]
        dict set design $stage.f_low.${name}_hz [format %.4g [expr {1.0 / (2 * acos(-1) * [dict get $pr $name r] * [dict get $caps cf_total_ff] * 1e-15)}]]
        dict set design $stage.drop.${name}_v [format %.4g [dict get $pr $name drop]]
        foreach term {pair_thermal pair_flicker gate_shot pr_shot load cmfb total} {
            dict set design $stage.noise.$term.${name}_uv [format %.4g [expr {1e6 * sqrt([dict get $terms $term])}]]
        }
        dict set design $stage.gain.${name}_vv [format %.4g [gain $caps [dict get $loop_gain $name gm] \
            [dict get $loop_gain $name gds] [dict get $pr $name f_low]]]
    }

    # Gain at every corner within the stage's share of the channel's tolerance
    check_gain [dict filter $design key $stage.gain.*] [need $spec $stage.gain] [need $spec $stage.gain_tol_db]

    # Sizes
    set keys [dict create \
        $stage.pair.w_um $w_pair $stage.pair.l_um $l_pair $stage.pair.ng $ng_pair \
        $stage.tail.w_um [expr {$units * $unit_w}] $stage.tail.l_um $unit_l $stage.tail.ng [expr {$units * $unit_ng}] \
        $stage.load.w_um $w_load $stage.load.l_um $l_load $stage.load.ng $ng_load \
        $stage.casc.w_um $w_casc $stage.casc.l_um $l_casc $stage.casc.ng $ng_casc \
        $stage.cmfb_pair.w_um $w_cmfb $stage.cmfb_pair.l_um [dict get $cmfb_pair l_um] $stage.cmfb_pair.ng $ng_cmfb \
        $stage.cmfb_tail.w_um [expr {$cmfb_units * $unit_w}] $stage.cmfb_tail.l_um $unit_l $stage.cmfb_tail.ng [expr {$cmfb_units * $unit_ng}] \
        $stage.cmfb_diode.w_um $w_diode $stage.cmfb_diode.l_um $l_load $stage.cmfb_diode.ng $ng_diode \
        $stage.pr.w_um [dict get $pr w] $stage.pr.l_um [dict get $pr l] $stage.pr.ng 1 $stage.pr.series [dict get $pr series] \
        $stage.pr.stack [dict get $pr stack] \
        $stage.cap.w_um $side $stage.cap.l_um $side $stage.cap.n_in $n_in $stage.cap.n_f $n_f]
    foreach {prefix} {pair tail load casc cmfb_pair cmfb_tail cmfb_diode pr} {
        shasize::netlist::check_fingers $stage.$prefix [dict get $keys $stage.$prefix.w_um] [dict get $keys $stage.$prefix.ng] $w_min $w_max
    }
    set pair_segment_ng [expr {$ng_pair / 4}]
    shasize::netlist::check_fingers $stage.pair [expr {$w_pair / 4.0}] $pair_segment_ng $w_min $w_max
    dict for {key value} $keys {
        dict set design $key [format %.6g $value]
    }

    # Currents
    dict set design $stage.pair.i_ua [format %.4g [expr {$i_side * 1e6}]]
    dict set design $stage.tail.i_ua [format %.4g [expr {2 * $i_side * 1e6}]]
    dict set design $stage.cmfb.i_ua [format %.4g [expr {$cmfb_i * 1e6}]]
    dict set design $stage.supply_ua [format %.4g [expr {(2 * $i_side + $cmfb_i) * 1e6}]]

    # Predicted figures at tt
    set caps [dict get $figures tt caps]
    set terms [dict get $figures tt terms]
    set op [dict get $per_corner tt op]
    dict set design $stage.pair.gm_us [format %.4g [expr {$gm * 1e6}]]
    dict set design $stage.pair.gmid [format %.4g [expr {[dict get $op gm] / [dict get $op id]}]]
    dict set design $stage.pair.vsg_v [format %.4g [dict get $op vgs]]
    dict set design $stage.pair.ig_pa [format %.4g [expr {[dict get $pr tt ig] * 1e12}]]
    check_cin [dict get $caps cin_ff] [dict get $caps cp_ff]
    dict set design $stage.cp_ff [format %.4g [dict get $caps cp_ff]]
    dict set design $stage.cin_ff [format %.4g [dict get $caps cin_ff]]
    dict set design $stage.cf_ff [format %.4g [dict get $caps cf_ff]]
    dict set design $stage.cf_total_ff [format %.4g [dict get $caps cf_total_ff]]
    dict set design $stage.pr.cap_ff [format %.4g [dict get $pr_ff tt]]
    dict set design $stage.noise_gain [format %.4g [dict get $caps noise_gain]]
    dict set design $stage.gain_vv [dict get $design $stage.gain.tt_vv]

    # Device groups at every corner, at the currents the bias block gives there
    dict set design $stage.load_ff [format %.4g $load_ff]
    set groups [dict create pair [list $w_pair $l_pair] tail [list [expr {$units * $unit_w}] $unit_l] \
        load [list $w_load $l_load] casc [list $w_casc $l_casc] cmfb_pair [list $w_cmfb [dict get $cmfb_pair l_um]] \
        cmfb_tail [list [expr {$cmfb_units * $unit_w}] $unit_l] cmfb_diode [list $w_diode $l_load]]
    foreach name [shasize::corners::names] {
        set point [dict merge [dict get $per_corner $name] [dict get $margins $name] \
            [dict create drop [dict get $pr $name drop] scale [corner_current $bias 1.0 $name]]]
        set predicted [group_predictions $tablesdir $name $groups $point $i_side $cmfb_i]
        dict for {key value} $predicted {
            dict set design $stage.$key [format %.4g $value]
        }

        # Unity-gain frequency into the stage's load with Cf in series with the input side, and the
        # high edge. Stage 1's load is stage 2's input once stage 2 is sized, else the grounded estimate.
        set caps_corner [dict get $figures $name caps]
        foreach key {cin cf_total cp} {
            dict set design $stage.$key.${name}_ff [format %.4g [dict get $caps_corner ${key}_ff]]
        }
        set cf_total [expr {[dict get $caps_corner cf_total_ff] * 1e-15}]
        set beta [expr {$cf_total / (([dict get $caps_corner cin_ff] + [dict get $caps_corner cp_ff]) * 1e-15 + $cf_total)}]
        if {$next eq ""} {
            set load_corner [dict create c [expr {$load_ff * 1e-15}]]
        } else {
            set load_corner [next_load $next $name]
        }
        # The pair's gm is the table's gm at the pair's operating point at this corner's current
        set gm_pair [expr {[dict get $per_corner $name op gm] * $w_pair}]
        lassign [loop_edges $gm_pair $cf_total $beta $load_corner] ugf f_high
        dict set design $stage.ugf.${name}_hz [format %.4g $ugf]
        dict set design $stage.f_high.${name}_hz [format %.4g $f_high]
    }
    # Stage 2's edge is judged in cascade with stage 1's
    set f_high_need [expr {[need $spec channel.f_high_min] / (1 - [need $spec margin.f_high])}]
    set f_high [dict get $design $stage.f_high.ss_hz]
    if {$stage eq "stage2"} {
        set f_high [high_edge [list [dict get $previous stage1.f_high.ss_hz] $f_high]]
    }
    if {$f_high < $f_high_need} {
        error "$stage high edge [format %.4g $f_high] Hz at ss is under [format %.0f $f_high_need] Hz"
    }

    # Cascode gate bias asked of the bias block when it gives no replica device
    if {![dict exists $bias bias.ncasc.w_um]} {
        set casc_op [point $nmos_tt $temp $l_casc [dict get $casc vds] $load_vds_v [expr {$i_side / $w_casc}]]
        dict set design $stage.vbn_v [format %.4g [expr {$load_vds_v + [dict get $casc_op vgs]}]]
    }

    # Headroom at slow-cold
    set slow [dict get $per_corner slow_cold]
    dict set design $stage.tail_vsd_v [format %.4g [dict get $pr tail_vsd]]
    dict set design $stage.vcm_max_v [format %.4g [expr {[dict get $slow vdd] - [need $spec $stage.tail_vsd_min] - [dict get $pr slow_cold drop] - [dict get $slow vsg]}]]

    # Start-up to within the spec's loss of the 1 kHz gain, the longest over corners
    set startup 0.0
    foreach name [shasize::corners::names] {
        set data [dict get $figures $name caps]
        set node [expr {[dict get $data cin_ff] + [dict get $data cf_total_ff] + [dict get $data cp_ff]}]
        set startup [expr {max($startup, [startup_time $node [dict get $data cf_total_ff] 1000.0 [need $spec $stage.startup_loss_db]])}]
    }
    dict set design $stage.startup_s [format %.3g $startup]

    # Low-edge shares of the two stages, and stage 1's worst predicted edge
    set shares [f_low_shares $spec]
    dict set design $stage.f_low.share_hz [format %.4g [dict get $shares $stage]]

    # Noise at tt at half the pair width, for the planted fault
    set half [expr {$w_pair / 2}]
    lassign [corner_points $tablesdir tt [dict create l_pair $l_pair w_pair $half i_side $i_side w_load $w_load]] op_half load_half
    set caps_half [network $side 1.0 $n_in $n_f $op_half $half $temp [dict get $pr_ff tt]]
    set terms_half [noise_terms $op_half $load_half $half $w_load $caps_half \
        [expr {([dict get $op_half sigs] + [dict get $op_half sigd]) * $half}] \
        [pr_noise $folder tt $pr [expr {[dict get $op_half ig] * $half}]] $band]
    dict set design $stage.noise.half_w_uv [format %.4g [expr {1e6 * sqrt([dict get $terms_half total])}]]
    dict for {name row} $margins {
        dict set design $stage.load_margin.${name}_v [format %.4g [dict get $row load]]
        dict set design $stage.casc_margin.${name}_v [format %.4g [dict get $row casc]]
    }
    dict set design $stage.noise.budget_uv [format %.4g [expr {$budget * 1e6}]]
    dict set design $stage.noise.crossing_budget_uv [format %.4g [expr {$crossing_budget * 1e6}]]
    return $design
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

# Operating-point check of stage 1 with its bias block at each corner

# Verdict over corners from a dict corner -> {tail_vsd drop_p drop_n load_margin casc_margin}:
# the least tail VSD, the largest drop and the least VDS margin, each with where it lies
proc shasize::stage::op_verdict {rows vsd_min drop_max} {
    shasize::number $vsd_min "tail VSD limit"
    shasize::number $drop_max "drop limit"
    if {[dict size $rows] == 0} {
        error "no operating points to judge"
    }
    set least_corner ""
    set worst_corner ""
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
    set drop_ok [expr {$worst <= $drop_max}]
    set margin_ok [expr {$margin_least >= 0}]
    return [dict create ok [expr {$vsd_ok && $drop_ok && $margin_ok}] \
        vsd_ok $vsd_ok least_corner $least_corner least $least \
        drop_ok $drop_ok worst_corner $worst_corner worst $worst \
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
        ".option gmin=1e-15" \
        ".include $bias" \
        ".include $stage" \
        "vdd vdd 0 {vsupply}" \
        "xb vbp vbn vcm vdd 0 bias" \
        "vinp inp vcm 0" \
        "vinn inn vcm 0" \
        "xs inp inn outp outn vcm vbp vbn vcmfb vcmfb vdd 0 stage1" \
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
        "Stage 1 and its bias block from [dict get $options -cells], at each corner's supply and temperature. The tail VSD must stay at or above $vsd_min V and the OTA's input-to-output drop at or below $drop_max V. The load and cascode margins are VDS less VDSAT of xm3 and xm5, and must not be negative." "" \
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
        set verdict [op_verdict $rows $vsd_min $drop_max]
        dict with verdict {
            lappend lines "" [format "Least tail VSD %.1f mV at %s, %s. Largest drop %.1f mV at %s, %s. Least VDS margin %.1f mV at %s, %s." \
                [expr {$least * 1e3}] $least_corner [expr {$vsd_ok ? "at or above the limit" : "below the limit"}] \
                [expr {$worst * 1e3}] $worst_corner [expr {$drop_ok ? "at or below the limit" : "above the limit"}] \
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
        error "op: the operating points break stage1.tail_vsd_min or stage1.drop_max, or put a load or cascode below VDSAT"
    }
}
