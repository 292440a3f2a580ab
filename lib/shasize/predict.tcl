# The prediction check: every figure shasize predicts for a sized block against ngspice

namespace eval shasize::predict {
    variable limit_pct 20.0
    variable aim_pct 10.0
    variable cells {bias stage1 stage2 channel}

    # Each sized block and its instance in the channel
    variable blocks {bias xb stage1 xs1 stage2 xs2}

    # Device groups of a block kind: group, then its sides, each a list of instance patterns.
    # A figure is the sum over one side, averaged over the sides.
    # The pseudo-resistor followers and sinks count every element's, at the top device of each stack.
    variable groups {
        stage {
            pair {{xm1_*} {xm2_*}} tail {{xmt}} load {{xm3} {xm4}} casc {{xm5} {xm6}}
            cmfb_pair {{xmc1} {xmc2} {xmc3} {xmc4}} cmfb_tail {{xmct1} {xmct2}} cmfb_diode {{xmd}}
            follower {{xpf_*_1}} sink {{xps_*_1}}
        }
        bias {
            pmirror {{xmpd} {xmpr} {xmpc}} vbn_source {{xmpn}} ref_diode {{xmn1}} ref_stack {{xmc1}}
            ref_cascode {{xmc2}} ref_wide {{xmn2}} ncasc {{xmt}} vbn_bottom {{xmb}}
            pr_replica {{xrep}} pr_follower {{xrf*_1}} pr_sink {{xrs*_1}} pr_amp {{xma_1}} pr_amp_load {{xmal}}
            pr_mirror_source {{xmq_1}} pr_mirror_in {{xmqd_1}} pr_mirror_out {{xmqo_1}}
        }
    }
    variable branches {
        stage {pair {{xm1_*} {xm2_*}} tail {{xmt}} cmfb_tail {{xmct1} {xmct2}} cmfb_diode {{xmd}} follower {{xpf_*_1}} sink {{xps_*_1}}}
        bias {
            reference {{xmpd}} vcm {{xmpc}} vbn {{xmpn}}
            pr_replica {{xrep}} pr_follower {{xrf*_1}} pr_sink {{xrs*_1}} pr_amp {{xma_1}} pr_amp_load {{xmal}}
            pr_mirror_source {{xmq_1}} pr_mirror_in {{xmqd_1}} pr_mirror_out {{xmqo_1}}
        }
    }

    # Currents shown beside the figures and not judged: the start-up stack's leak is no branch
    # current that shasize sets. Its top device is simulated, and shasize's estimate at tt shown.
    variable leaks {bias startup {xmu1} bias.startup_ua}

    # Noise groups of a stage: instance patterns and the PSP noise sources counted. The pair's
    # flicker noise is its device total less every other source, because PSP names both of its
    # flicker sources alike. igig carries the part of the channel noise correlated with the gate.
    variable pair_sources {idid ididedge igig igs igd ibs ibd rgate rbulk rdrain rsource rjund rjuns rwell}
    variable noise_groups {
        pair_thermal {{xm1_* xm2_*} {idid ididedge igig}}
        pair_flicker {{xm1_* xm2_*} flicker}
        gate_shot {{xm1_* xm2_*} {igs igd}}
        pr_shot {{xpa_* xpb_*} total}
        pr_bias {{xpf_* xps_*} total}
        load {{xm3 xm4 xm5 xm6} total}
        cmfb {{xmc* xmd xmt} total}
        reset {{xmr*} total}
    }

    # Output and open-loop nodes of each stage, as channel nodes
    variable outputs {stage1 {xdut.midp xdut.midn} stage2 {outp outn}}

    # ngspice's integral and ours of the same input noise may differ by this share
    variable integral_tolerance 0.01
}

# Error in percent of a prediction; BASE stands in for a prediction of zero
proc shasize::predict::error_pct {predicted simulated {base {}}} {
    foreach value [list $predicted $simulated] {
        if {![shasize::finite $value]} {
            error "'$value' is not a number"
        }
    }
    if {$base eq ""} {
        set base $predicted
    }
    if {![shasize::finite $base] || $base == 0} {
        error "no prediction to hold $simulated against"
    }
    return [expr {100.0 * ($simulated - $predicted) / abs($base)}]
}

proc shasize::predict::verdict {error} {
    variable limit_pct
    return [expr {abs($error) <= $limit_pct ? "pass" : "FAIL"}]
}

# The row of ROWS with the largest error magnitude, the first on a tie
proc shasize::predict::worst {rows} {
    if {[llength $rows] == 0} {
        error "no figures to pick the worst from"
    }
    set chosen {}
    foreach row $rows {
        set error [shasize::number [dict get $row error] "error of [dict get $row figure]"]
        if {$chosen eq "" || abs($error) > abs([dict get $chosen error])} {
            set chosen $row
        }
    }
    return $chosen
}

# Instances of a block's netlist as a dict name -> {nodes model}, with its ports
proc shasize::predict::read_cell {path name} {
    set text [shasize::read_file $path]
    set ports {}
    set devices [dict create]
    set inside 0
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0 || [string index $line 0] eq "*"} {
            continue
        }
        set first [string tolower [lindex $fields 0]]
        if {$first eq ".subckt" && [lindex $fields 1] eq $name} {
            set ports [lrange $fields 2 end]
            set inside 1
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $first 0] eq "x"} {
            set model [lsearch -inline -regexp [lrange $fields 1 end] {^sg13_(lv_[np]mos|hv_nmos)$}]
            if {$model ne ""} {
                dict set devices [lindex $fields 0] [list [lrange $fields 1 4] $model]
            }
        }
    }
    if {$ports eq ""} {
        error "$path holds no subcircuit '$name'"
    }
    if {[dict size $devices] == 0} {
        error "$path: subcircuit '$name' has no MOS device"
    }
    return [dict create ports $ports devices $devices]
}

# Instances matching any of PATTERNS, in netlist order; none is an error
proc shasize::predict::members {devices patterns where} {
    set found {}
    foreach name [dict keys $devices] {
        foreach pattern $patterns {
            if {[string match $pattern $name]} {
                lappend found $name
                break
            }
        }
    }
    if {[llength $found] == 0} {
        error "$where: no instance matches [join $patterns {, }]"
    }
    return $found
}

# Stage cell with the pair's gates split from the feedback network: a large inductor keeps the
# operating point, and a large capacitor drives the gates from a differential source of 1 V
proc shasize::predict::open_loop_cell {text stage} {
    set lines {}
    set split {p 0 n 0}
    set ended 0
    foreach line [split $text \n] {
        if {[regexp {^(xm1_\S+\s+\S+\s+)gp(\s.*)$} $line -> head tail]} {
            set line "${head}gpo$tail"
            dict incr split p
        } elseif {[regexp {^(xm2_\S+\s+\S+\s+)gn(\s.*)$} $line -> head tail]} {
            set line "${head}gno$tail"
            dict incr split n
        } elseif {[regexp -nocase "^\\.ends\\s+$stage\\s*\$" $line]} {
            lappend lines "* loop broken at the pair's gates" "lopen_p gp gpo 1e6" "lopen_n gn gno 1e6" \
                "copen_p gpo drive_p 1" "copen_n gno drive_n 1" \
                "vopen_p drive_p 0 dc 0 ac 0.5" "vopen_n drive_n 0 dc 0 ac -0.5"
            set ended 1
        }
        lappend lines $line
    }
    if {[dict get $split p] == 0 || [dict get $split n] == 0} {
        error "$stage: no input pair device on gp and gn to split"
    }
    if {!$ended} {
        error "$stage: no '.ends $stage' line"
    }
    return [join $lines \n]
}

# A check deck of the channel at one corner: cells (with STAGE's opened when asked), sources,
# load, the guarded operating point and BODY
proc shasize::predict::deck {title corner cells_dir design body {ac 1} {open {}}} {
    variable cells
    set load [shasize::benches::load_ff $design]
    set lines [list "$title at $corner (generated by shasize check)" [shasize::corners::header $corner] \
        ".param vdd=[dict get [shasize::corners::get $corner] vdd]"]
    foreach cell $cells {
        set path [file normalize [file join $cells_dir $cell.spice]]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        if {$cell eq $open} {
            lappend lines [open_loop_cell [shasize::read_file $path] $cell]
        } else {
            lappend lines ".include $path"
        }
    }
    lappend lines ".option gmin=1e-15 rshunt=1e15 itl1=5000" "vsupply vdd 0 {vdd}" "vin inp inn dc 0 ac $ac" "vcommon inn 0 dc 0" \
        "xdut inp inn outp outn 0 vdd 0 channel" "cloadp outp 0 ${load}f" "cloadn outn 0 ${load}f" "" \
        ".control" "set num_threads=1" [shasize::benches::guard $design] "" $body ".endc" ".end" ""
    return [join $lines \n]
}

proc shasize::predict::vector_name {instance model} {
    return "@n.xdut.$instance.n$model"
}

# Operating point: drain current and gm of every MOS device, and the supply current
proc shasize::predict::op_body {netlists} {
    variable blocks
    set lines {}
    set index 0
    foreach {block instance} $blocks {
        dict for {name row} [dict get $netlists $block devices] {
            lassign $row nodes model
            set quantities [expr {[string match {xp[ab]_*} $name] ? {ids gm gds} : {ids gm}}]
            foreach quantity $quantities {
                incr index
                lappend lines "let q$index = [vector_name $instance.$name $model]\[$quantity\]" \
                    "echo $block.$name.$quantity = \$&q$index"
            }
        }
    }
    lappend lines "let supply = -i(vsupply)" {echo supply = $&supply}
    foreach {stage first second} {stage1 xdut.xs1 {xdut.midn xdut.midp} stage2 xdut.xs2 {outn outp}} {
        foreach side {p n} gate {gp gn} output $second {
            lappend lines "let d_${stage}_$side = v($first.$gate) - v($output)" "echo $stage.drop_$side = \$&d_${stage}_$side"
        }
    }
    return [join $lines \n]
}

# Conductance (nS) of each pseudo-resistor element of a stage from the op results: the gds of its
# devices in series, each side's alike, averaged over the sides; and the stage's drop (V),
# averaged over the sides
proc shasize::predict::element_figures {results stage devices} {
    set figures [dict create]
    set index 1
    while {[llength [dict keys $devices xpa_p${index}_*]] > 0} {
        set sum 0.0
        foreach side {p n} {
            set resistance 0.0
            foreach name [members $devices [list xpa_$side${index}_* xpb_$side${index}_*] $stage] {
                set gds [need $results $stage.$name.gds "op"]
                if {$gds <= 0} {
                    error "op: $stage $name has no conductance ($gds S)"
                }
                set resistance [expr {$resistance + 1.0 / $gds}]
            }
            set sum [expr {$sum + 1e9 / $resistance}]
        }
        dict set figures pr.g$index [expr {$sum / 2}]
        incr index
    }
    if {$index == 1} {
        error "$stage: no pseudo-resistor element xpa_p1_* to judge"
    }
    dict set figures drop [expr {([need $results $stage.drop_p "op"] + [need $results $stage.drop_n "op"]) / 2}]
    return $figures
}

# Gain at 1 kHz and band edges of each stage, stage 2 against stage 1's output
proc shasize::predict::ac_body {} {
    return [join {
        "ac dec 40 1m 1meg"
        "let first = mag(v(xdut.midp) - v(xdut.midn))"
        "let second = mag((v(outp) - v(outn)) / (v(xdut.midp) - v(xdut.midn)))"
        "meas ac stage1_gain find first at=1k"
        "meas ac stage2_gain find second at=1k"
        "let edge1 = first * 0 + vecmax(first) / sqrt(2)"
        "let edge2 = second * 0 + vecmax(second) / sqrt(2)"
        "meas ac stage1_f_low when first=edge1 rise=1"
        "meas ac stage1_f_high when first=edge1 fall=last"
        "meas ac stage2_f_low when second=edge2 rise=1"
        "meas ac stage2_f_high when second=edge2 fall=last"
    } \n]
}

# Open-loop gain of one stage from its split gates to its outputs, and where it crosses 1
proc shasize::predict::open_body {stage} {
    variable outputs
    variable blocks
    lassign [dict get $outputs $stage] plus minus
    set instance [dict get $blocks $stage]
    return [join [list "ac dec 20 1k 1g" \
        "let open = mag((v($plus) - v($minus)) / (v(xdut.$instance.gpo) - v(xdut.$instance.gno)))" \
        "meas ac ${stage}_ugf when open=1 fall=1"] \n]
}

# Noise at one stage's output: the spectra of every device of that stage, and the channel's
# output and input-referred spectra, one wrdata file a device
proc shasize::predict::noise_body {stage netlists} {
    variable outputs
    variable blocks
    variable pair_sources
    lassign [dict get $outputs $stage] plus minus
    set instance [dict get $blocks $stage]
    set lines [list "noise v($plus,$minus) vin dec 40 200 10k 1" "setplot noise1" "set wr_singlescale" "set wr_vecnames" \
        "wrdata spectra.dat onoise_spectrum inoise_spectrum"]
    set devices [dict get $netlists $stage devices]
    set pair [members $devices {xm1_* xm2_*} $stage]
    dict for {name row} $devices {
        set total "onoise_n.xdut.$instance.$name.n[lindex $row 1]"
        set vectors [list $total]
        if {$name in $pair} {
            foreach source $pair_sources {
                lappend vectors ${total}_$source
            }
        }
        lappend lines "wrdata $name.dat [join $vectors { }]"
    }
    lappend lines "setplot noise2" {echo inoise_total = $&inoise_total}
    return [join $lines \n]
}

proc shasize::predict::need {results key where} {
    if {![dict exists $results $key]} {
        error "$where: ngspice printed no $key"
    }
    return [dict get $results $key]
}

# Figure of a group from the op results: the sum over each side, averaged over the sides
proc shasize::predict::group_value {results block devices sides quantity} {
    set sum 0.0
    foreach side $sides {
        foreach name [members $devices $side $block] {
            set sum [expr {$sum + abs([need $results $block.$name.$quantity "op"])}]
        }
    }
    return [expr {$sum / [llength $sides]}]
}

# Supply current of each block: the devices whose source or drain is its vdd port (the followers
# hang from vdd by their drains). Together they must carry the channel's supply current, or a
# branch was missed.
proc shasize::predict::supplies {results netlists} {
    variable blocks
    set supplies [dict create]
    set total 0.0
    foreach {block instance} $blocks {
        set vdd_node [lindex [dict get $netlists $block ports] end-1]
        set sum 0.0
        dict for {name row} [dict get $netlists $block devices] {
            if {$vdd_node in [lrange [lindex $row 0] 0 2]} {
                set sum [expr {$sum + abs([need $results $block.$name.ids "op"])}]
            }
        }
        dict set supplies $block $sum
        set total [expr {$total + $sum}]
    }
    set supply [need $results supply "op"]
    if {$supply <= 0 || abs($total - $supply) > 0.01 * $supply} {
        error [format "op: the blocks' supply devices carry %.4g uA but the channel draws %.4g uA" [expr {$total * 1e6}] [expr {$supply * 1e6}]]
    }
    return $supplies
}

# Trapezoid integral of VALUES over the frequencies
proc shasize::predict::integrate {freqs values} {
    if {[llength $freqs] < 2 || [llength $freqs] != [llength $values]} {
        error "cannot integrate [llength $values] values over [llength $freqs] frequencies"
    }
    set sum 0.0
    for {set index 1} {$index < [llength $freqs]} {incr index} {
        set step [expr {[lindex $freqs $index] - [lindex $freqs $index-1]}]
        if {$step <= 0} {
            error "frequencies do not rise at point $index"
        }
        set sum [expr {$sum + 0.5 * $step * ([lindex $values $index] + [lindex $values $index-1])}]
    }
    return $sum
}

proc shasize::predict::column {data name path} {
    if {![dict exists $data $name]} {
        error "$path has no vector $name"
    }
    return [dict get $data $name]
}

# Spectra of a noise run: frequencies, output and input-referred densities, and ngspice's total,
# with our integral of the input-referred density held to ngspice's
proc shasize::predict::spectra {folder results} {
    variable integral_tolerance
    set path [file join $folder spectra.dat]
    set data [shasize::ngspice::read_wrdata $path -names]
    set freqs [column $data frequency $path]
    set output [column $data onoise_spectrum $path]
    set input [column $data inoise_spectrum $path]
    set total [need $results inoise_total "noise in $folder"]
    set ours [expr {sqrt([integrate $freqs [lmap value $input {expr {$value ** 2}}]])}]
    if {$total <= 0 || abs($ours / $total - 1) > $integral_tolerance} {
        error [format "%s: the input noise integrates to %.4g V here and %.4g V in ngspice" $folder $ours $total]
    }
    return [dict create freqs $freqs output $output input $input]
}

# Input-referred noise (V rms) of each group of one stage, referred with GAIN2, the squared gain
# from the stage's input to the run's output at each frequency
proc shasize::predict::stage_noise {folder stage netlists gain2 freqs} {
    variable noise_groups
    variable pair_sources
    variable blocks
    set instance [dict get $blocks $stage]
    set devices [dict get $netlists $stage devices]
    set power [dict create]
    dict for {name row} $devices {
        set path [file join $folder $name.dat]
        set data [shasize::ngspice::read_wrdata $path -names]
        if {[column $data frequency $path] ne $freqs} {
            error "$path: frequencies differ from the run's spectra"
        }
        set total "onoise_n.xdut.$instance.$name.n[lindex $row 1]"
        set densities [dict create total [lmap value [column $data $total $path] {expr {$value ** 2}}]]
        if {[dict exists $data ${total}_idid]} {
            set rest [lrepeat [llength $freqs] 0.0]
            foreach source $pair_sources {
                set values [lmap value [column $data ${total}_$source $path] {expr {$value ** 2}}]
                dict set densities $source $values
                set rest [lmap sum $rest value $values {expr {$sum + $value}}]
            }
            dict set densities flicker [lmap all [dict get $densities total] sum $rest {expr {max($all - $sum, 0.0)}}]
        }
        dict for {source values} $densities {
            dict set power $name $source [integrate $freqs [lmap value $values gain $gain2 {expr {$value / $gain}}]]
        }
    }

    set result [dict create]
    set stage_total 0.0
    dict for {name sources} $power {
        set stage_total [expr {$stage_total + [dict get $sources total]}]
    }
    dict set result total [expr {sqrt($stage_total)}]
    dict for {group row} $noise_groups {
        lassign $row patterns sources
        set sum 0.0
        foreach name [members $devices $patterns $stage] {
            foreach source $sources {
                if {![dict exists $power $name $source]} {
                    error "$folder: no $source noise of $stage $name"
                }
                set sum [expr {$sum + [dict get $power $name $source]}]
            }
        }
        dict set result $group [expr {sqrt($sum)}]
    }
    return $result
}

# Every run of one corner, as key -> {folder text}
proc shasize::predict::corner_runs {corner folder cells_dir design netlists} {
    set runs [dict create]
    dict set runs $corner/op [list [file join $folder op] [deck "check op" $corner $cells_dir $design [op_body $netlists]]]
    dict set runs $corner/ac [list [file join $folder ac] [deck "check ac" $corner $cells_dir $design [ac_body]]]
    foreach stage {stage1 stage2} {
        dict set runs $corner/open_$stage [list [file join $folder open_$stage] \
            [deck "check open loop of $stage" $corner $cells_dir $design [open_body $stage] 0 $stage]]
        dict set runs $corner/noise_$stage [list [file join $folder noise_$stage] \
            [deck "check noise at $stage's output" $corner $cells_dir $design [noise_body $stage $netlists]]]
    }
    return $runs
}

# Simulated figures of one corner: block -> figure -> value in the prediction's unit
proc shasize::predict::corner_figures {corner folder results netlists} {
    variable groups
    variable branches
    variable blocks
    set op [dict get $results $corner/op]
    set figures [dict create]
    foreach {block instance} $blocks {
        set kind [expr {$block eq "bias" ? "bias" : "stage"}]
        set devices [dict get $netlists $block devices]
        dict for {group sides} [dict get $groups $kind] {
            dict set figures $block gm.$group [expr {1e6 * [group_value $op $block $devices $sides gm]}]
        }
        dict for {branch sides} [dict get $branches $kind] {
            dict set figures $block current.$branch [expr {1e6 * [group_value $op $block $devices $sides ids]}]
        }
    }
    foreach stage {stage1 stage2} {
        dict for {figure value} [element_figures $op $stage [dict get $netlists $stage devices]] {
            dict set figures $stage $figure $value
        }
    }
    dict for {block value} [supplies $op $netlists] {
        dict set figures $block current.supply [expr {$value * 1e6}]
    }
    variable leaks
    foreach {block name patterns key} $leaks {
        dict set figures leaks $block.$name [expr {1e6 * [group_value $op $block [dict get $netlists $block devices] [list $patterns] ids]}]
    }

    set ac [dict get $results $corner/ac]
    foreach stage {stage1 stage2} {
        foreach figure {gain f_low f_high} {
            dict set figures $stage $figure [need $ac ${stage}_$figure "ac at $corner"]
        }
        dict set figures $stage ugf [need [dict get $results $corner/open_$stage] ${stage}_ugf "open loop at $corner"]
    }

    # Stage 1 is referred through its own gain, stage 2 through the channel's gain over stage 1's
    set first [spectra [file join $folder noise_stage1] [dict get $results $corner/noise_stage1]]
    set second [spectra [file join $folder noise_stage2] [dict get $results $corner/noise_stage2]]
    if {[dict get $first freqs] ne [dict get $second freqs]} {
        error "noise at $corner: the two runs differ in frequency"
    }
    set freqs [dict get $first freqs]
    set gain1 [lmap out [dict get $first output] in [dict get $first input] {expr {($out / $in) ** 2}}]
    set gain2 [lmap out [dict get $second output] in [dict get $second input] before $gain1 {expr {($out / $in) ** 2 / $before}}]
    foreach stage {stage1 stage2} gain [list $gain1 $gain2] {
        dict for {group value} [stage_noise [file join $folder noise_$stage] $stage $netlists $gain $freqs] {
            dict set figures $stage noise.$group [expr {$value * 1e6}]
        }
    }
    return $figures
}

# Comparison rows of one corner: each prediction of the design against its simulated figure
proc shasize::predict::corner_rows {corner design figures} {
    variable groups
    variable branches
    set rows {}
    dict for {block values} [dict remove $figures leaks] {
        dict for {figure simulated} $values {
            set parts [split $figure .]
            set kind [lindex $parts 0]
            switch -- $kind {
                gm { set unit us }
                current { set unit ua }
                noise { set unit uv }
                gain { set unit vv }
                drop { set unit v }
                pr { set unit ns }
                default { set unit hz }
            }
            set key "$block.$figure.${corner}_$unit"
            set predicted [shasize::number [shasize::netlist::value $design $key] $key]
            set base {}
            if {$kind eq "noise" && $predicted == 0} {
                set base [shasize::number [shasize::netlist::value $design $block.noise.total.${corner}_uv] $block.noise.total]
            }
            set row [dict create block $block figure $figure kind [expr {$kind in {gain f_low f_high} ? "closed loop" : ($kind eq "pr" ? "element" : $kind)}] \
                corner $corner unit $unit predicted $predicted simulated $simulated \
                error [error_pct $predicted $simulated $base] zero [expr {$base ne ""}]]
            dict set row verdict [verdict [dict get $row error]]
            lappend rows $row
        }
    }
    return $rows
}

proc shasize::predict::unit_label {unit} {
    return [dict get {us uS ua uA uv uVrms vv V/V hz Hz v V ns nS} $unit]
}

# Worst row of each block and kind at each corner, in first-seen order
proc shasize::predict::worst_rows {rows} {
    set sets [dict create]
    foreach row $rows {
        dict lappend sets [list [dict get $row block] [dict get $row kind] [dict get $row corner]] $row
    }
    return [lmap key [dict keys $sets] {worst [dict get $sets $key]}]
}

# ROWS are the judged figures, LEAKS corner -> {name -> simulated uA} and ESTIMATES name -> uA
proc shasize::predict::markdown {rows generator {leaks {}} {estimates {}}} {
    variable limit_pct
    variable aim_pct
    set within [llength [lmap row $rows {expr {abs([dict get $row error]) <= $aim_pct ? 1 : [continue]}}]]
    set failed [llength [lmap row $rows {expr {[dict get $row verdict] eq "FAIL" ? 1 : [continue]}}]]
    set lines [list "Generated by $generator" "" "# Predictions against ngspice" "" \
        "Each figure that shasize size predicts for the bias block and the two stages is set against ngspice runs of the committed netlists, wired as the channel. The gm and currents come from .op, the unity-gain frequency from .ac with the pair's gates split from the feedback network by a 1 MH inductor and driven through 1 F, the gain and band edges of each stage from .ac of the closed loop, and the noise from .noise with each device's contribution referred to the stage's input and integrated from 200 Hz to 10 kHz. A figure passes within ${limit_pct}% of its prediction, and we aim for ${aim_pct}%. Noise that shasize predicts as zero (the CMFB, tail and their like drive both outputs alike) is judged in percent of the stage's predicted total." "" \
        [format "%d figures, %d within %g%%, %d past %g%%." [llength $rows] $within $aim_pct $failed $limit_pct] "" \
        "## Worst error of each block and kind" "" \
        "| block | kind | corner | figure | predicted | simulated | error % | verdict |" "|---|---|---|---|---|---|---|---|"]
    foreach row [worst_rows $rows] {
        lappend lines [row_line $row 1]
    }
    lappend lines "" "## Every figure" "" "| block | figure | corner | predicted | simulated | error % | verdict |" "|---|---|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [row_line $row 0]
    }
    if {[dict size $leaks]} {
        lappend lines "" "## Shown, not judged" "" \
            "The start-up pull-up stack of the bias block leaks a current that shasize bounds but does not set, so it is no branch of the check. Its top device is simulated at each corner, beside shasize's estimate at tt. Its gates sit at ngc, so it conducts where vbp rises above ngc by more than a threshold's share." "" \
            "| leak | corner | estimate at tt (uA) | simulated (uA) |" "|---|---|---|---|"
        dict for {corner values} $leaks {
            dict for {name value} $values {
                lappend lines [format "| %s | %s | %.4g | %.4g |" $name $corner [dict get $estimates $name] $value]
            }
        }
    }
    return "[join $lines \n]\n"
}

proc shasize::predict::row_line {row with_kind} {
    set figure "[dict get $row figure] ([unit_label [dict get $row unit]])"
    set error [format %+.1f [dict get $row error]]
    if {[dict get $row zero]} {
        append error " of the total"
    }
    set cells [list [dict get $row block]]
    if {$with_kind} {
        lappend cells [dict get $row kind] [dict get $row corner] $figure
    } else {
        lappend cells $figure [dict get $row corner]
    }
    lappend cells [format %.4g [dict get $row predicted]] [format %.4g [dict get $row simulated]] $error [dict get $row verdict]
    return "| [join $cells { | }] |"
}

proc shasize::predict::command {arguments} {
    variable blocks
    variable limit_pct
    variable aim_pct
    set options [shasize::command_options $arguments [dict create -design design/channel.tcl -cells cells -corners tt,ss,ff \
        -out build/check -report reports/predictions.md -jobs 2] \
        "shasize check ?-design FILE? ?-cells DIR? ?-corners tt,ss,ff? ?-out DIR? ?-report FILE? ?-jobs N?"]
    set jobs [dict get $options -jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, got '$jobs'"
    }
    set design [shasize::netlist::read_design [dict get $options -design]]
    set corners [split [dict get $options -corners] ,]
    foreach corner $corners {
        shasize::corners::get $corner
    }
    set cells_dir [dict get $options -cells]
    set netlists [dict create]
    foreach {block instance} $blocks {
        dict set netlists $block [read_cell [file join $cells_dir $block.spice] $block]
    }

    set runs [dict create]
    foreach corner $corners {
        set runs [dict merge $runs [corner_runs $corner [file join [dict get $options -out] $corner] $cells_dir $design $netlists]]
    }
    set results [shasize::ngspice::run_all $runs $jobs]
    variable leaks
    set estimates [dict create]
    foreach {block name patterns key} $leaks {
        dict set estimates $block.$name [shasize::number [shasize::netlist::value $design $key] $key]
    }
    set rows {}
    set shown [dict create]
    foreach corner $corners {
        set figures [corner_figures $corner [file join [dict get $options -out] $corner] $results $netlists]
        lappend rows {*}[corner_rows $corner $design $figures]
        dict set shown $corner [dict get $figures leaks]
    }

    set generator "shasize check -corners [join $corners ,]"
    shasize::write_file [dict get $options -report] [markdown $rows $generator $shown $estimates]
    set failed 0
    foreach row $rows {
        if {[dict get $row verdict] eq "FAIL" || abs([dict get $row error]) > $aim_pct} {
            puts [format "check: %-6s %-24s %-3s predicted %-10.4g simulated %-10.4g %+7.1f%% %s" [dict get $row block] \
                [dict get $row figure] [dict get $row corner] [dict get $row predicted] [dict get $row simulated] \
                [dict get $row error] [dict get $row verdict]]
        }
        if {[dict get $row verdict] eq "FAIL"} {
            incr failed
        }
    }
    set within [llength [lmap row $rows {expr {abs([dict get $row error]) <= $aim_pct ? 1 : [continue]}}]]
    puts [format "check: %d figures, %d within %g%%, %d past %g%%; wrote %s" [llength $rows] $within $aim_pct $failed $limit_pct [dict get $options -report]]
    if {$failed} {
        error "$failed predictions lie more than $limit_pct% from ngspice"
    }
}
