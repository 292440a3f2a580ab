# gm/ID tables of the lv MOS devices, one ngspice run per corner

namespace eval shasize::tables {
    variable corners {tt ss ff sf fs}
    variable devices {sg13_lv_nmos sg13_lv_pmos sg13_hv_nmos}
    variable temperatures {0 37 70}
    variable lengths {0.13 0.2 0.3 0.5 0.75 1 1.5 2 3 4 6 8 10}

    # The thick-oxide NMOS starts at its own least L
    variable hv_lengths {0.45 0.6 1 2 4 10}

    # Stacks of 1/10 um lv devices with one gate: the current per um of k in series over that of
    # one 5/10 um device, the finger of the gm/ID tables, at each VGS of stack_vgs, and the gm/ID
    # of the drain-side device over that of the 5 um device. The lv models carry pocket implants
    # at both ends of every device, so a stack carries less (NMOS) or about as much (PMOS) as one
    # device k times as long would, no table in L reaches past 10 um, and a 1 um NMOS finger
    # carries some 40% less per um than a 5 um one. A PMOS stack's body is on its source, an NMOS
    # stack's on ground with its source at the stack's VSB.
    variable stack_counts {1 2 3 4 5 6 8 10 12}
    variable stack_vgs {0.1 0.2 0.3 0.4 0.5}
    variable stack_bias {sg13_lv_nmos {vsb 0.3 vds 0.8} sg13_lv_pmos {vsb 0 vds 0.6}}
    variable vgs_step 0.025
    variable vgs_stop 1.2
    variable vds_values {0.05 0.1 0.2 0.3 0.45 0.6 0.9}
    variable vsb_values {0 0.2 0.4}
    variable width_um 5
    variable boltzmann 1.380649e-23

    # Table columns and the PSP operating-point variable behind each
    variable columns {temp l_um vgs vds vsb id gm gds gmb ig cgg cgs cgd cgb cgsol cgdol vth sid sfl sigs sigd}
    variable sources {
        id ids gm gm gds gds gmb gmb ig ige
        cgg cgg cgs cgs cgd cgd cgb cgb cgsol cgsol cgdol cgdol
        vth vth sid sid sfl sfl sigs sigs sigd sigd
    }
}

proc shasize::tables::usage {} {
    return "usage: shasize tables ?-corners tt,ss,ff,sf,fs? ?-out build/tables? ?-kit ihp-sg13g2? ?-jobs N?"
}

proc shasize::tables::device_name {device index} {
    return "[dict get {sg13_lv_nmos n sg13_lv_pmos p sg13_hv_nmos h} $device]$index"
}

# Lengths swept for one device
proc shasize::tables::lengths_of {device} {
    variable lengths
    variable hv_lengths
    return [expr {$device eq "sg13_hv_nmos" ? $hv_lengths : $lengths}]
}

proc shasize::tables::vector {device index variable} {
    return "@n.x[device_name $device $index].n$device\[$variable\]"
}

# Operating points of every sweep, in the order the deck writes them
proc shasize::tables::sweeps {} {
    variable temperatures
    variable vsb_values
    variable vds_values
    set list {}
    foreach temp $temperatures {
        foreach vsb $vsb_values {
            foreach vds $vds_values {
                lappend list [list $temp $vsb $vds]
            }
        }
    }
    return $list
}

proc shasize::tables::data_name {device sweep} {
    return "$device.$sweep.dat"
}

# The sweep deck of one corner
proc shasize::tables::deck {corner} {
    variable devices
    variable sources
    variable width_um
    variable vgs_step
    variable vgs_stop

    set lines [list "* shasize tables, MOS sweep at mos_$corner"]
    lappend lines ".lib cornerMOSlv.lib mos_$corner" ".lib cornerMOShv.lib mos_$corner" ""

    # The NMOS source sits at ground and the PMOS terminals are the NMOS
    # ones mirrored through unity inverting VCVS, so one sweep covers both.
    lappend lines "vgs g 0 0" "vds d 0 0" "vsb 0 b 0"
    lappend lines "egp gp 0 g 0 -1" "edp dp 0 d 0 -1" "ebp bp 0 b 0 -1" ""

    # Devices
    foreach device $devices {
        set index 0
        set nodes [expr {$device eq "sg13_lv_pmos" ? "dp gp 0 bp" : "d g 0 b"}]
        foreach length [lengths_of $device] {
            lappend lines "x[device_name $device $index] $nodes $device w=${width_um}u l=${length}u ng=1"
            incr index
        }
    }

    lappend lines "" ".control" "set num_threads=1" "set wr_vecnames" "set wr_singlescale"
    set vectors [dict create]
    foreach device $devices {
        set list {}
        for {set index 0} {$index < [llength [lengths_of $device]]} {incr index} {
            foreach variable [lsort -unique [dict values $sources]] {
                lappend list [vector $device $index $variable]
            }
        }
        dict set vectors $device $list
    }
    lappend lines "save [join [concat {*}[dict values $vectors]] { }]"

    # Sweeps
    set temp ""
    set sweep 0
    foreach point [sweeps] {
        lassign $point next vsb vds
        if {$next ne $temp} {
            set temp $next
            lappend lines "option temp=$temp"
        }
        lappend lines "alter vsb dc=$vsb" "alter vds dc=$vds" "dc vgs 0 $vgs_stop $vgs_step"
        foreach device $devices {
            lappend lines "wrdata [data_name $device $sweep] [join [dict get $vectors $device] { }]"
        }
        lappend lines "destroy all"
        incr sweep
    }
    lappend lines "echo sweeps = $sweep" ".endc" ".end" ""
    return [join $lines \n]
}

# Table rows of one device from the wrdata files of a finished run
proc shasize::tables::rows {folder device} {
    variable sources
    variable width_um
    variable columns

    set rows {}
    set sweep 0
    foreach point [sweeps] {
        lassign $point temp vsb vds
        set path [file join $folder [data_name $device $sweep]]
        set data [shasize::ngspice::read_wrdata $path -names]
        if {![dict exists $data v-sweep]} {
            error "$path: no v-sweep column"
        }
        set vgs_list [dict get $data v-sweep]
        set index 0
        foreach length [lengths_of $device] {
            set values [dict create]
            foreach column [lrange $columns 5 end] {
                set name [vector $device $index [dict get $sources $column]]
                if {![dict exists $data $name]} {
                    error "$path: no column '$name'"
                }
                dict set values $column [dict get $data $name]
            }

            # PSP gives the PMOS values in NMOS sense, so only the gate
            # current, whose direction changes along the sweep, needs abs().
            set count 0
            foreach vgs $vgs_list {
                set row [list $temp $length [format %.4g $vgs] $vds $vsb]
                dict for {column list} $values {
                    set value [lindex $list $count]
                    switch -- $column {
                        vth { lappend row [format %.6g $value] }
                        ig { lappend row [format %.6g [expr {abs($value) / $width_um}]] }
                        default { lappend row [format %.6g [expr {$value / $width_um}]] }
                    }
                }
                lappend rows [join $row \t]
                incr count
            }
            incr index
        }
        incr sweep
    }
    return $rows
}

proc shasize::tables::write {path corner rows} {
    variable columns
    variable width_um
    set text "# Generated by shasize tables at mos_$corner from fingers of ${width_um} um\n[join $columns \t]\n[join $rows \n]\n"
    shasize::write_file $path.part $text
    file rename -force $path.part $path
}

# Corner runs in parallel, each ngspice on one thread in a folder of its own
proc shasize::tables::build {corner_list out kit jobs} {
    variable devices
    set runs [dict create]
    foreach corner $corner_list {
        file delete -force {*}[lmap device $devices {file join $out $corner $device.tsv}] [file join $out $corner stacks.tsv] [file join $out $corner thermal.tsv]
        dict set runs $corner [list [file join $out $corner run] [deck $corner]]
        dict set runs $corner/stacks [list [file join $out $corner stacks] [stack_deck $corner]]
    }
    shasize::ngspice::run_all $runs $jobs [list shasize::tables::store $out] -kit $kit
}

# The tables of one finished corner run, with its row count and SECONDS, the run's own time
proc shasize::tables::store {out corner folder results seconds} {
    variable devices
    if {[string match */stacks $corner]} {
        return [store_stacks $out [file dirname $corner] $results]
    }
    set count 0
    foreach device $devices {
        set rows [rows $folder $device]
        write [file join $out $corner $device.tsv] $corner $rows
        incr count [llength $rows]
    }
    file delete {*}[glob -nocomplain -directory $folder *.dat]
    puts [format "tables: %-2s %6d rows %6.1f s" $corner $count $seconds]
    flush stdout
}

proc shasize::tables::command {arguments} {
    variable corners
    set options [dict create corners [join $corners ,] out build/tables kit ihp-sg13g2 jobs 2]
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value\n[usage]"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {[string index $name 0] ne "-" || ![dict exists $options $key]} {
            error "unknown option '$name'\n[usage]"
        }
        dict set options $key $value
    }

    set corner_list [split [dict get $options corners] {, }]
    set corner_list [lsearch -all -inline -not -exact $corner_list {}]
    if {[llength $corner_list] == 0} {
        error "no corners given\n[usage]"
    }
    foreach corner $corner_list {
        if {$corner ni $corners} {
            error "unknown corner '$corner' (known: [join $corners {, }])"
        }
    }
    set jobs [dict get $options jobs]
    if {![string is integer -strict $jobs] || $jobs < 1} {
        error "-jobs must be a positive integer, got '$jobs'"
    }
    set kit [dict get $options kit]
    shasize::kit_root $kit

    set unique {}
    foreach corner $corner_list {
        if {$corner ni $unique} {
            lappend unique $corner
        }
    }
    build $unique [dict get $options out] $kit $jobs
}

# The stack deck of one corner: each device kind in stacks of every count at each temperature
# and VGS, with the lower source at the kind's VSB and the drain at its VDS above it
proc shasize::tables::stack_deck {corner} {
    variable stack_counts
    variable stack_bias
    variable stack_vgs
    variable temperatures
    variable boltzmann
    set lines [list "* shasize tables, stacks of 1/10 um devices at mos_$corner" ".lib cornerMOSlv.lib mos_$corner" ""]
    dict for {device bias} $stack_bias {
        dict with bias {}
        set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
        set source [expr {$sign * $vsb}]
        set bulk [expr {$device eq "sg13_lv_pmos" ? "s$device" : "0"}]
        lappend lines "vs$device s$device 0 $source" "vg$device g$device 0 [expr {$source + $sign * [lindex $stack_vgs 0]}]" \
            "vd$device d$device 0 [expr {$source + $sign * $vds}]"
        foreach count $stack_counts {
            set top d$device
            for {set level 1} {$level <= $count} {incr level} {
                set bottom [expr {$level == $count ? "m${device}_$count" : "n${device}_${count}_$level"}]
                lappend lines "x${device}_${count}_$level $top g$device $bottom $bulk $device w=1u l=10u ng=1"
                set top $bottom
            }
            lappend lines "v${device}_$count m${device}_$count s$device 0"
        }
        lappend lines "x${device}_wide d$device g$device w$device $bulk $device w=5u l=10u ng=1" "v${device}_wide w$device s$device 0" \
            "x${device}_zero s$device g$device s$device $bulk $device w=5u l=10u ng=1"
    }
    # Figures are kept in variables and printed after the last op, since a note that op writes on
    # its own stream can land inside an echoed line
    set echoes [list]
    set index 0
    lappend lines ".control" "set num_threads=1"
    foreach temp $temperatures {
        lappend lines "option temp=$temp"
        foreach vgs $stack_vgs {
            dict for {device bias} $stack_bias {
                set sign [expr {$device eq "sg13_lv_pmos" ? -1 : 1}]
                lappend lines "alter vg$device dc = [expr {$sign * ([dict get $bias vsb] + $vgs)}]"
            }
            lappend lines "op"
            dict for {device bias} $stack_bias {
                set wide "i(v${device}_wide)"
                set gm_wide "@n.x${device}_wide.n$device\[gm\]"
                foreach count $stack_counts {
                    set tag ${device}_${count}_${temp}_$vgs
                    incr index
                    lappend lines "let r = abs(5 * i(v${device}_$count) / $wide)" "set r$index = \"\$&r\"" \
                        "let q = abs(@n.x${device}_${count}_1.n$device\[gm\] * $wide / i(v${device}_$count) / $gm_wide)" \
                        "set q$index = \"\$&q\""
                    lappend echoes "echo ratio_$tag = \$r$index" "echo gmratio_$tag = \$q$index"
                }
                set zero "@n.x${device}_zero.n$device"
                incr index
                lappend lines "let t = $zero\[sid\] / (4 * $boltzmann * [expr {$temp + 273.15}] * $zero\[gds\])" "set t$index = \"\$&t\""
                lappend echoes "echo thermal_${device}_${temp}_$vgs = \$t$index"
            }
        }
    }
    lappend lines {*}$echoes ".endc" ".end" ""
    return [join $lines \n]
}

proc shasize::tables::store_stacks {out corner results} {
    variable stack_counts
    variable stack_bias
    variable stack_vgs
    variable temperatures
    set figure {apply {{results corner key} {
        if {![dict exists $results $key] || ![shasize::finite [dict get $results $key]]} {
            error "stacks at $corner: no figure $key"
        }
        return [format %.6g [dict get $results $key]]
    }}}

    # both tables are read whole before either is written
    set stacks [list "# Generated by shasize tables at mos_$corner from stacks of 1/10 um devices" "device\tcount\ttemp\tvgs\tratio\tgm_ratio"]
    set thermal [list "# Generated by shasize tables at mos_$corner: drain noise over 4 k T gds of a 5/10 um device at VDS 0" \
        "device\ttemp\tvgs\tthermal"]
    foreach device [dict keys $stack_bias] {
        foreach count $stack_counts {
            foreach temp $temperatures {
                foreach vgs $stack_vgs {
                    set tag ${device}_${count}_${temp}_$vgs
                    lappend stacks [join [list $device $count $temp $vgs [{*}$figure $results $corner ratio_$tag] \
                        [{*}$figure $results $corner gmratio_$tag]] \t]
                }
            }
        }
        foreach temp $temperatures {
            foreach vgs $stack_vgs {
                lappend thermal [join [list $device $temp $vgs [{*}$figure $results $corner thermal_${device}_${temp}_$vgs]] \t]
            }
        }
    }
    foreach {name rows} [list stacks.tsv $stacks thermal.tsv $thermal] {
        set path [file join $out $corner $name]
        shasize::write_file $path.part "[join $rows \n]\n"
        file rename -force $path.part $path
    }
}
