# Datasheet of the channel: the sign-off table at each corner and plots at tt

namespace eval shasize::datasheet {
    variable cells {bias stage1 stage2 channel}
}

# The channel at tt with each output loaded: gain and input-referred noise density over frequency
proc shasize::datasheet::plot_deck {cells_dir design} {
    variable cells
    set lines [list "* channel at tt: gain and input-referred noise density for the datasheet" \
        [shasize::corners::header tt] ".param vdd=[dict get [shasize::corners::get tt] vdd]" \
        ".option gmin=1e-15 rshunt=1e15 itl1=5000"]
    foreach cell $cells {
        set path [file normalize [file join $cells_dir $cell.spice]]
        if {![file readable $path]} {
            error "cannot read $path"
        }
        lappend lines ".include $path"
    }
    set load [shasize::benches::load_ff $design]
    lappend lines "vsupply vdd 0 {vdd}" "vin inp inn dc 0 ac 1" "vcommon inn 0 dc 0" \
        "xdut inp inn outp outn 0 vdd 0 channel" "cloadp outp 0 ${load}f" "cloadn outn 0 ${load}f" \
        ".control" "set num_threads=1" "set wr_singlescale" "optran 0 1 1 0 1m 0" "op" \
        "ac dec 20 1 1meg" "let gain_db = db(v(outp) - v(outn))" "wrdata gain.dat gain_db" \
        "meas ac gain_1k find gain_db at=1k" \
        "noise v(outp,outn) vin dec 20 10 100k" "setplot noise1" "let density = inoise_spectrum * 1e9" \
        "wrdata noise.dat density" "let density_1k = density\[40\]" "echo density_1k = \$&density_1k" \
        ".endc" ".end" ""
    return [join $lines \n]
}

# Two columns of numbers, at least two rows, every value finite
proc shasize::datasheet::read_curve {path} {
    set columns [shasize::ngspice::read_wrdata $path]
    if {[llength $columns] != 2} {
        error "$path: expected 2 columns, found [llength $columns]"
    }
    lassign $columns x y
    if {[llength $x] < 2} {
        error "$path: fewer than two points"
    }
    return [list $x $y]
}

proc shasize::datasheet::gnuplot_script {data png title ylabel {logy 0}} {
    return [join [list \
        [expr {$logy ? "set logscale y" : "unset logscale y"}] \
        "set terminal pngcairo size 560,360 font 'sans,9'" \
        "set output '$png'" \
        "set logscale x" \
        "set grid" \
        "set format x '10^{%L}'" \
        "set format y [expr {$logy ? {'10^{%L}'} : {'%g'}}]" \
        "set xlabel 'frequency (Hz)'" \
        "set ylabel '$ylabel'" \
        "set title '$title'" \
        "set key off" \
        "plot '$data' using 1:2 with lines lw 2"] \n]
}

# Gain and noise-density plots at tt as small PNGs in out_dir, with the run's data in work
proc shasize::datasheet::plots {design cells_dir work out_dir} {
    if {[auto_execok gnuplot] eq ""} {
        error "gnuplot is not installed"
    }
    set result [shasize::ngspice::run $work [plot_deck $cells_dir $design]]
    foreach key {gain_1k density_1k} {
        if {![dict exists $result $key]} {
            error "the plot run printed no $key"
        }
    }
    set written {}
    foreach {name title ylabel logy} {
        gain "Channel gain at tt, 37 C, 1.2 V" "differential gain (dB)" 0
        noise "Input-referred noise density at tt, 37 C, 1.2 V" "noise density (nV/sqrt(Hz))" 1
    } {
        set curve [read_curve [file join $work $name.dat]]
        set data [file join $work $name.txt]
        shasize::write_file $data "[join [lmap x [lindex $curve 0] y [lindex $curve 1] {format "%.6g %.6g" $x $y}] \n]\n"
        set png [file normalize [file join $out_dir channel_$name.png]]
        file mkdir $out_dir
        set script [file join $work $name.gp]
        shasize::write_file $script "[gnuplot_script [file normalize $data] $png $title $ylabel $logy]\n"
        exec gnuplot $script 2>@1
        if {![file exists $png] || [file size $png] == 0} {
            error "gnuplot wrote no $png"
        }
        lappend written $png
    }
    return [dict create files $written gain_1k [dict get $result gain_1k] density_1k [dict get $result density_1k]]
}

# Rows of a sign-off configuration: each [[spec]] table's plain keys, in file order
proc shasize::datasheet::read_rows {path} {
    set rows {}
    set inside 0
    set number 0
    foreach line [split [shasize::read_file $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend rows $current
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside} {
            continue
        }
        if {![regexp {^([a-z_]+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path:$number: not 'key = value': $line"
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            dict set current $key $text
        } elseif {[shasize::finite $value] || $value in {true false}} {
            dict set current $key $value
        }
    }
    if {$inside} {
        lappend rows $current
    }
    foreach row $rows {
        foreach key {name figure} {
            if {![dict exists $row $key]} {
                error "$path: a \[\[spec\]\] row has no $key"
            }
        }
    }
    return $rows
}

# Sign-off values as a dict row -> list of {where value}, from signoff's values.csv
proc shasize::datasheet::read_values {path} {
    set lines [split [string trim [shasize::read_file $path]] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path: unexpected header '[lindex $lines 0]'"
    }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5 || ![shasize::finite [lindex $fields 2]]} {
            error "$path:$number: not 'row,where,value,unit,netlist': $line"
        }
        lassign $fields row where value
        dict lappend values $row [list $where $value]
    }
    if {[dict size $values] == 0} {
        error "$path: no values"
    }
    return $values
}

proc shasize::datasheet::limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "at least [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "at most [dict get $row max]"
    }
    return [join $parts ", "]
}

# Table of every row: the value at each corner without mismatch (the range where the row sweeps
# temperature, supply or a parameter), and the range over the mismatch samples at tt
proc shasize::datasheet::table {rows values corners {missing {}}} {
    set lines [list "| row | block | limit | unit | [join $corners { | }] | mismatch samples at tt |" \
        "|---|---|---|---|[string repeat ---| [llength $corners]]---|"]
    foreach row $rows {
        set name [dict get $row name]
        set label $name
        if {[dict exists $row stretch] && [dict get $row stretch] eq "true"} {
            append label " (stretch)"
        }
        set cell [expr {[dict exists $row cell] ? [dict get $row cell] : ""}]
        set cells [list $label $cell [limit_text $row] [expr {[dict exists $row unit] ? [dict get $row unit] : ""}]]
        set entries [expr {[dict exists $values $name] ? [dict get $values $name] : {}}]
        foreach corner $corners {
            set found {}
            foreach entry $entries {
                lassign $entry where value
                if {[lindex $where 0] eq $corner && [string first sample $where] < 0} {
                    lappend found $value
                }
            }
            lappend cells [range_text $found "not run"]
        }
        set samples [lmap entry $entries {expr {[string first sample [lindex $entry 0]] >= 0 ? [lindex $entry 1] : [continue]}}]
        if {[dict exists $missing $name]} {
            lappend cells [dict get $missing $name]
        } elseif {[llength $samples]} {
            lappend cells "[llength $samples] samples, [range_text $samples {}]"
        } else {
            lappend cells ""
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# One value, or the least and greatest of several
proc shasize::datasheet::range_text {numbers empty} {
    if {[llength $numbers] == 0} {
        return $empty
    }
    set least [tcl::mathfunc::min {*}$numbers]
    set greatest [tcl::mathfunc::max {*}$numbers]
    if {$least == $greatest} {
        return [format %.4g $least]
    }
    return [format "%.4g to %.4g" $least $greatest]
}

# Rows whose mismatch runs gave no value in signoff's report, as row -> note
proc shasize::datasheet::missing_samples {report} {
    package require json
    set data [json::json2dict [shasize::read_file $report]]
    if {![dict exists $data checks spec items]} {
        error "$report: no spec check"
    }
    set missing [dict create]
    foreach note [expr {[dict exists $data checks spec notes] ? [dict get $data checks spec notes] : {}}] {
        if {[regexp {^stretch row ([a-z0-9_]+), not measured: (\d+) of (\d+) runs gave no value} $note -> row failed total]} {
            dict set missing $row "no figure: $failed of $total runs gave no value"
        }
    }
    foreach item [dict get $data checks spec items] {
        if {[regexp {^([a-z0-9_]+)(/schematic)?$} [dict get $item name] -> row]
                && [dict exists $item text]
                && [regexp {^(\d+) of (\d+) runs gave no value} [dict get $item text] -> failed total]} {
            dict set missing $row "no figure: $failed of $total runs gave no value"
        }
    }
    return $missing
}

# Sizes of the two stages, as a Markdown table
proc shasize::datasheet::stages_table {design} {
    set lines [list "| | stage 1 | stage 2 |" "|---|---|---|"]
    foreach {label format keys} {
        "input pair W/L (um), a side" "%g/%g" {pair.w_um pair.l_um}
        "pair current (uA), a side" "%g" {pair.i_ua}
        "Cin, Cf (fF)" "%g, %g" {cin_ff cf_ff}
        "pseudo-resistor device W/L (um), stack, elements in series" "%g/%g, %g, %g" {pr.w_um pr.l_um pr.stack pr.series}
        "pseudo-resistor I0 at tt (pA)" "%g" {pr.i0.tt_pa}
        "NMOS load W/L (um)" "%g/%g" {load.w_um load.l_um}
        "cascode W/L (um)" "%g/%g" {casc.w_um casc.l_um}
        "supply current with CMFB (uA)" "%g" {supply_ua}
        "predicted gain at tt (V/V)" "%g" {gain_vv}
    } {
        set cells [list $label]
        foreach stage {stage1 stage2} {
            set numbers [lmap key $keys {shasize::number [shasize::netlist::value $design $stage.$key] $stage.$key}]
            lappend cells [format $format {*}$numbers]
        }
        lappend lines "| [join $cells { | }] |"
    }
    return [join $lines \n]
}

# Channel ports, with the power-on reset's timing from the design
proc shasize::datasheet::ports_table {design} {
    set hold [format %g [shasize::number [shasize::netlist::value $design reset.hold_ms] reset.hold_ms]]
    set fall [format %g [shasize::number [shasize::netlist::value $design reset.fall_us] reset.fall_us]]
    set width [format %g [shasize::number [shasize::netlist::value $design reset.w_um] reset.w_um]]
    set length [format %g [shasize::number [shasize::netlist::value $design reset.l_um] reset.l_um]]
    return [join [list \
        "| port | direction | function |" \
        "|---|---|---|" \
        "| inp, inn | input | electrode and reference, through Cin of stage 1 |" \
        "| outp, outn | output | differential output to the converter, 1 pF each |" \
        "| rst | input | power-on reset, active high: from power-up until at least $hold ms after vdd is within its range, then low within $fall us and held low. While high it closes an lv NMOS switch ($width/$length um) from each OTA input to its own output in both stages. |" \
        "| vdd, vss | supply | 1.08 to 1.32 V |"] \n]
}

proc shasize::datasheet::command {arguments} {
    set options [shasize::command_options $arguments [dict create -design design/channel.tcl -cells cells -values build/signoff/channel/spec/values.csv \
        -report build/signoff/channel/report.json -config signoff/channel.toml -limits signoff/channel.limits.toml \
        -work build/datasheet -out doc/channel.md] \
        "shasize datasheet ?-design FILE? ?-values CSV? ?-report JSON? ?-out FILE?"]
    dict with options {}
    set design [shasize::netlist::read_design ${-design}]
    set rows [concat [read_rows ${-limits}] [read_rows ${-config}]]
    set values [read_values ${-values}]
    set missing [missing_samples ${-report}]
    if {![regexp {"version":\s*"([^"]+)"} [shasize::read_file ${-report}] -> version]} {
        error "${-report}: no signoff version"
    }
    set when [clock format [file mtime ${-values}] -format "%Y-%m-%d %H:%M UTC" -gmt 1]
    set plots [plots $design ${-cells} ${-work} [file dirname ${-out}]]
    set gain [format %.2f [dict get $plots gain_1k]]
    set density [format %.0f [dict get $plots density_1k]]
    set names [lmap path [dict get $plots files] {file tail $path}]

    set text [join [list \
        "Generated by shasize datasheet from ${-values}" "" \
        "# Recording channel" "" \
        "The channel amplifies the signal of one electrode of the implanted probe by 46 dB in two capacitive-feedback stages on a 1.2 V supply. Each stage is a PMOS input pair with cascoded NMOS loads, a transistor-level CMFB loop and gate-biased pseudo-resistors across its feedback capacitors, and one bias block feeds both stages, sets the output common mode and biases the pseudo-resistors from a replica loop (vpr). Stage 2 drives the converter's sampling capacitor of 1 pF on each output." "" \
        "## Ports" "" \
        [ports_table $design] "" \
        "## Sizes" "" \
        "The sizes come from shasize size (design/channel.tcl)." "" \
        [stages_table $design] "" \
        "## Figures on the schematic" "" \
        "The table gives every row of the specification and of the project measured by `signoff run signoff/channel.toml` (signoff $version), whose figures were written at $when. A corner cell is the bench at that corner without mismatch, and the last column is the range over the mismatch samples at tt. signoff gives a row no figure when any of its runs fails, and a run fails when ngspice finds no operating point, because every bench turns off ngspice's transient fallback, or when a transient stops early. The locked rows with mismatch run at tt only, so each is held at every corner again by its row ending in _corners. The area row waits for the channel's layout and is not measured. The rows of the channel and of stage 2 are measured on the schematic, because neither is laid out yet, and the rows of stage 1 on stage 1 and the bias block extracted." "" \
        [table $rows $values {tt ss ff} $missing] "" \
        "## Gain and noise at tt" "" \
        "Both plots are the channel at tt, 37 C and 1.2 V with 1 pF on each output, from one ngspice run of shasize datasheet. The gain is $gain dB at 1 kHz and the input-referred noise density is $density nV/sqrt(Hz) there." "" \
        "!\[Differential gain against frequency\]([lindex $names 0])" "" \
        "!\[Input-referred noise density against frequency\]([lindex $names 1])" ""] \n]
    shasize::write_file ${-out} $text
    puts "datasheet: wrote ${-out} and [join [dict get $plots files] {, }]"
}
