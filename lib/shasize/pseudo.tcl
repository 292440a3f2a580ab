# Gate-biased pseudo-resistors: the element, its bias loop and the choice of each stage's low edge

namespace eval shasize::pseudo {
    variable q 1.602176634e-19
    variable boltzmann 1.380649e-23

    # Element devices are read from the tables at this L and VDS, and each is drawn in its own
    # n-well at the element's middle node
    variable element_l 10.0
    variable i0_vds 0.2
    variable leak_vds 0.05
    variable grid_um 0.05
    # Width (um) of the finger of the gm/ID tables
    variable table_finger_um 5.0

    # Devices of every element and of the loop in the bias block (W and L in um). The follower's
    # VGS sets its current, so it is 1 um wide, where the 5 um-finger tables still hold it, and
    # long, so that its current stays small where the NMOS threshold lies far under the PMOS one.
    # The sink and the NMOS mirror into the replica are thick-oxide devices, whose threshold keeps
    # their VGS some 0.3 V or more above vss at every corner. An lv NMOS near zero VGS at ff,
    # 70 C leaks as much as the follower asks, and an lv mirror diode sits under 2 UT there, out
    # of saturation, so its copy runs over by a quarter.
    variable follower {w 1 l 10}
    variable sink {w 2 l 10}
    variable amp {w 1 l 10}
    variable amp_load {w 1 l 10}
    variable mirror_source {w 4 l 10}
    variable mirror {w 2 l 10}

    # Devices in series tried for the follower, the sink and the NMOS mirror into the replica.
    # A stack with one gate acts as one device as many times as long, so it cuts the current
    # without the narrow-width error of a thinner device.
    variable stacks {1 2 3 4 5 6 8 10 12}

    # The replica branch has this many follower and sink copies in parallel, which lifts the pole
    # of the replica's gate node by as much and leaves each copy at the element's bias
    variable replica_copies 3

    # The PMOS stack under vbp runs at this many times the replica current, and the NMOS mirror
    # divides it down, so that the PMOS keeps the 4 um fingers the tables are close to
    variable mirror_ratio 8

    # Points where the supply of the followers and the loop is held to its budget
    variable budget_names {fs_hot fast_hot_hi}

    # Candidates of the low-edge trade: replica fingers for stage 1, I0 steps for stage 2
    variable replica_fingers {4 5 6 7 8 9 10 11 12 13 14 16 18 20 22 24 27 30 33 36 40 44 48}
    variable i0_step 1.08
    variable series_max 6

    # Loop unity gain is held to this share of the replica gate node's pole at every corner
    variable pole_share 0.25

    # THD estimate: odd harmonics counted and samples of one period
    variable harmonics {3 5 7 9}
    variable samples 256

    # A drop within this of its final value needs no settling after the reset
    variable settle_band_v 0.01
}

proc shasize::pseudo::ut {temp} {
    variable q
    variable boltzmann
    return [expr {$boltzmann * ($temp + 273.15) / $q}]
}

# Currents (A) of each device of a chain of SERIES elements: the gate current IG enters at the
# input, and LEAK (one element's own gate current) leaves at every middle node. Each element
# gives {current into its first device, current out of its second}.
proc shasize::pseudo::chain_currents {ig leak series} {
    set currents {}
    for {set index 0} {$index < $series} {incr index} {
        lappend currents [list [expr {$ig - $index * $leak}] [expr {$ig - ($index + 1) * $leak}]]
    }
    return $currents
}

# Drop (V), conductance (S), noise current density at the input (A^2/Hz) and the least I0 over
# the largest device current of a chain of elements whose devices each carry I0 in saturation.
# A device from an outer node to the middle node carries I = I0 (exp(x/UT) - 1), and one from the
# middle node out I = I0 (1 - exp(-y/UT)). Without leakage the element's conductance is
# (I0^2 - Ig^2) / (2 I0 UT) and its drop 2 UT atanh(Ig / I0).
proc shasize::pseudo::chain {i0 ig leak series ut} {
    variable q
    foreach {name value} [list I0 $i0 "gate current" $ig leak $leak UT $ut] {
        shasize::number $value "pseudo-resistor $name"
    }
    if {$i0 <= 0 || $ut <= 0} {
        error "pseudo-resistor I0 '$i0' and UT '$ut' must be above zero"
    }
    if {![string is double -strict $series] || $series < 1 || $series != int($series)} {
        error "pseudo-resistor series count '$series' is not a whole number of at least 1"
    }
    set drop 0.0
    set resistance 0.0
    set weighted 0.0
    set largest 0.0
    set elements {}
    set devices {}
    set sources {}
    foreach pair [chain_currents $ig $leak $series] {
        lassign $pair first second
        set largest [expr {max($largest, abs($first), abs($second))}]
        if {$i0 + $first <= 0 || $i0 - $second <= 0} {
            error [format "pseudo-resistor saturates: %.3g A through a device of I0 %.3g A" [expr {max(abs($first), abs($second))}] $i0]
        }
        set g_first [expr {($i0 + $first) / $ut}]
        set g_second [expr {($i0 - $second) / $ut}]
        set drop [expr {$drop + $ut * log(1 + $first / $i0) - $ut * log(1 - $second / $i0)}]
        set element [expr {1.0 / (1.0 / $g_first + 1.0 / $g_second)}]
        lappend elements $element
        lappend devices $g_first $g_second
        lappend sources [expr {2 * $q * (2 * $i0 + $first)}] [expr {2 * $q * (2 * $i0 - $second)}]
        set resistance [expr {$resistance + 1.0 / $element}]
        set weighted [expr {$weighted + 2 * $q * (2 * $i0 + $first) / $g_first ** 2 + 2 * $q * (2 * $i0 - $second) / $g_second ** 2}]
    }
    set g [expr {1.0 / $resistance}]
    set ratio [expr {$largest > 0 ? $i0 / $largest : Inf}]
    return [dict create drop $drop g $g noise [expr {$g ** 2 * $weighted}] ratio $ratio elements $elements devices $devices \
        sources $sources]
}

# Element current I0 that gives conductance G with gate current IG, from G = (I0^2 - Ig^2) / (2 I0 UT)
proc shasize::pseudo::i0_for {g ig ut} {
    if {$g <= 0} {
        error "pseudo-resistor conductance '$g' is not above zero"
    }
    return [expr {$ut * $g + sqrt(($ut * $g) ** 2 + $ig ** 2)}]
}

# THD (dB) that a chain of SERIES elements of current I0 adds to a stage whose output swings
# AMPLITUDE (V) a side at F (Hz) across feedback capacitance CF (F). Each element sees its share
# of the swing and passes I0 tanh(v / 2 UT), and the odd harmonics of that current flow into Cf.
proc shasize::pseudo::chain_thd {series i0 ut amplitude cf f} {
    variable harmonics
    variable samples
    foreach {name value} [list series $series I0 $i0 UT $ut swing $amplitude Cf $cf frequency $f] {
        if {[shasize::number $value "THD $name"] <= 0} {
            error "THD $name '$value' is not above zero"
        }
    }
    set pi [expr {acos(-1)}]
    set power 0.0
    foreach order $harmonics {
        set cosine 0.0
        set sine 0.0
        for {set index 0} {$index < $samples} {incr index} {
            set phase [expr {2 * $pi * $index / $samples}]
            set current [expr {$i0 * tanh($amplitude * sin($phase) / (2 * $series * $ut))}]
            set cosine [expr {$cosine + $current * cos($order * $phase)}]
            set sine [expr {$sine + $current * sin($order * $phase)}]
        }
        set harmonic [expr {2 * hypot($cosine, $sine) / $samples}]
        set power [expr {$power + ($harmonic / (2 * $pi * $order * $f * $cf)) ** 2}]
    }
    if {$power <= 0} {
        return -Inf
    }
    return [expr {10 * log10($power) - 20 * log10($amplitude)}]
}

# Time for the input node to settle its final drop into the band after the reset releases it
# at zero drop: the node's time constant times the log of drop over band, or zero within the band
proc shasize::pseudo::settle_time {node_f g drop} {
    variable settle_band_v
    if {[shasize::number $node_f "node capacitance"] <= 0 || [shasize::number $g "element conductance"] <= 0} {
        error "settling needs a node capacitance and a conductance above zero"
    }
    set drop [expr {abs([shasize::number $drop "drop"])}]
    if {$drop <= $settle_band_v} {
        return 0.0
    }
    return [expr {$node_f / $g * log($drop / $settle_band_v)}]
}

# Complex numbers as {real imaginary}
proc shasize::pseudo::complex_multiply {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc shasize::pseudo::complex_divide {a b} {
    lassign $a ar ai
    lassign $b br bi
    set d [expr {$br ** 2 + $bi ** 2}]
    return [list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]]
}

# Admittance (S, complex) that a chain passes from its output to its input held at AC ground,
# at F (Hz): the devices' conductances DEVICES in series two to an element, with SHUNT (F) from
# each middle node to ground. This is 1 / B of the chain's ABCD matrix.
proc shasize::pseudo::transfer {devices shunt f} {
    set omega [expr {2 * acos(-1) * $f}]
    set matrix {{1 0} {0 0} {0 0} {1 0}}
    set index 0
    foreach g $devices {
        lassign $matrix a b c d
        # series conductance: B += A / g, D += C / g
        set b [list [expr {[lindex $b 0] + [lindex $a 0] / $g}] [expr {[lindex $b 1] + [lindex $a 1] / $g}]]
        set d [list [expr {[lindex $d 0] + [lindex $c 0] / $g}] [expr {[lindex $d 1] + [lindex $c 1] / $g}]]
        if {$index % 2 == 0} {
            # shunt at the middle node: A += B jwC, C += D jwC
            set y [list 0.0 [expr {$omega * $shunt}]]
            set a [lmap x $a z [complex_multiply $b $y] {expr {$x + $z}}]
            set c [lmap x $c z [complex_multiply $d $y] {expr {$x + $z}}]
        }
        set matrix [list $a $b $c $d]
        incr index
    }
    return [complex_divide {1.0 0.0} [lindex $matrix 1]]
}

# Noise current density (A^2/Hz) that a chain drives into its input at F, with both ends at AC
# ground: each device of DEVICES (S) carries a noise current of density from SOURCES (A^2/Hz),
# and SHUNT (F) sits from each middle node to ground, so above g / (2 pi SHUNT) an inner device's
# noise no longer divides over the whole chain. A nodal solve of the inner nodes, one source at
# a time.
proc shasize::pseudo::ladder_noise {devices sources shunt f} {
    set omega [expr {2 * acos(-1) * $f}]
    set count [expr {[llength $devices] - 1}]
    set total 0.0
    foreach source $sources index [lsort -integer [lmap x $devices {incr k}]] {
        # rows of the inner nodes 1..count: diagonal, and the current injected
        set diagonal {}
        set inject {}
        for {set node 1} {$node <= $count} {incr node} {
            set y [expr {$node % 2 == 1 ? $omega * $shunt : 0.0}]
            lappend diagonal [list [expr {[lindex $devices $node-1] + [lindex $devices $node]}] $y]
            # a unit source across device INDEX, from node index to node index-1
            lappend inject [expr {$node == $index - 1 ? 1.0 : ($node == $index ? -1.0 : 0.0)}]
        }
        set voltages [tridiagonal $devices $diagonal $inject]
        # current into the input: through the first device, and the source itself if it is there
        lassign [lindex $voltages 0] vr vi
        if {$count == 0} {
            set vr 0.0
            set vi 0.0
        }
        set ir [expr {[lindex $devices 0] * $vr + ($index == 1 ? 1.0 : 0.0)}]
        set ii [expr {[lindex $devices 0] * $vi}]
        set total [expr {$total + $source * ($ir ** 2 + $ii ** 2)}]
    }
    return $total
}

# Solve of the inner nodes of a chain: off-diagonal -g between nodes, DIAGONAL complex, INJECT
# real. Voltages as complex pairs.
proc shasize::pseudo::tridiagonal {devices diagonal inject} {
    set count [llength $diagonal]
    set primes {}
    set values {}
    for {set node 0} {$node < $count} {incr node} {
        set d [lindex $diagonal $node]
        set rhs [list [lindex $inject $node] 0.0]
        if {$node > 0} {
            set g [lindex $devices $node]
            # d -= g^2 / d_prev', rhs += g * rhs_prev' / d_prev'
            set ratio [complex_divide [list $g 0.0] [lindex $primes end]]
            set d [lmap x $d z [complex_multiply $ratio [list $g 0.0]] {expr {$x - $z}}]
            set rhs [lmap x $rhs z [complex_multiply $ratio [lindex $values end]] {expr {$x + $z}}]
        }
        lappend primes $d
        lappend values $rhs
    }
    set voltages [lrepeat $count {0.0 0.0}]
    for {set node [expr {$count - 1}]} {$node >= 0} {incr node -1} {
        set rhs [lindex $values $node]
        if {$node < $count - 1} {
            set g [lindex $devices $node+1]
            set rhs [lmap x $rhs z [complex_multiply [list $g 0.0] [lindex $voltages $node+1]] {expr {$x + $z}}]
        }
        lset voltages $node [complex_divide $rhs [lindex $primes $node]]
    }
    return $voltages
}

# White noise density (A^2/Hz) that gives, through 1 / (2 pi f Cin), the same integral over BAND
# {f1 f2} as the ladder's noise, on 20 points a decade
proc shasize::pseudo::band_noise {devices sources shunt band} {
    lassign $band f1 f2
    set steps [expr {max(2, int(ceil(20 * log10($f2 / $f1))))}]
    set sum 0.0
    set previous {}
    for {set step 0} {$step <= $steps} {incr step} {
        set f [expr {$f1 * ($f2 / $f1) ** ($step / double($steps))}]
        set value [expr {[ladder_noise $devices $sources $shunt $f] / $f ** 2}]
        if {$previous ne ""} {
            lassign $previous f0 v0
            set sum [expr {$sum + ($f - $f0) * ($value + $v0) / 2}]
        }
        set previous [list $f $value]
    }
    return [expr {$sum / (1.0 / $f1 - 1.0 / $f2)}]
}

# Magnitude of a stage's response at F against its ideal midband Cin / Cf, with the chain across
# Cf (F): Cf / (Cf + Y / jw)
proc shasize::pseudo::pass {devices shunt cf f} {
    set y [transfer $devices $shunt $f]
    set omega [expr {2 * acos(-1) * $f}]
    lassign [complex_divide $y [list 0.0 $omega]] yr yi
    return [expr {$cf / hypot($cf + $yr, $yi)}]
}

# Low edge (Hz) of that response, where it first rises through its peak (at least the midband)
# over root 2 on a sweep of 40 points a decade from 1 Hz to 100 kHz, as the ac bench reads it
proc shasize::pseudo::ladder_edge {devices shunt cf} {
    set points {}
    for {set step 0} {$step <= 200} {incr step} {
        set f [expr {10 ** ($step / 40.0)}]
        lappend points $f [pass $devices $shunt $cf $f]
    }
    set peak [tcl::mathfunc::max 1.0 {*}[lmap {f value} $points {set value}]]
    set edge [expr {$peak / sqrt(2)}]
    set previous {}
    foreach {f value} $points {
        if {$value >= $edge} {
            if {$previous eq ""} {
                break
            }
            lassign $previous f0 v0
            return [expr {exp(log($f0) + (log($f) - log($f0)) * ($edge - $v0) / ($value - $v0))}]
        }
        set previous [list $f $value]
    }
    error "the stage's response does not rise through its low edge between 1 Hz and 100 kHz"
}

# Width and length (um) of one of the shared devices
proc shasize::pseudo::device {name} {
    variable $name
    return [list [dict get [set $name] w] [dict get [set $name] l]]
}

proc shasize::pseudo::clip {value low high} {
    return [expr {min(max($value, $low), $high)}]
}

# Current per um of STACK lv devices of kind DEVICE, each W um wide (1 unless given), in series
# with one gate at VGS over the tables' own per um, from the stack table of the corner NAME's
# process at its temperature. The table holds 1 um devices against the tables' 5 um finger, and
# a width between takes the narrow-width share linear in 1/W.
proc shasize::pseudo::stack_ratio {tablesdir name device stack vgs {w 1}} {
    set one [stack_figure $tablesdir $name $device 1 $vgs ratio]
    return [expr {[stack_figure $tablesdir $name $device $stack $vgs ratio] / $one * [narrow $one $w]}]
}

# Current per um of a device W um wide over the tables' 5 um finger, from ONE, that of 1 um
proc shasize::pseudo::narrow {one w} {
    variable table_finger_um
    return [expr {1 + ($one - 1) * (1.0 / $w - 1.0 / $table_finger_um) / (1 - 1.0 / $table_finger_um)}]
}

# gm/ID of the drain-side device of such a stack over that of one device alone at VGS
proc shasize::pseudo::stack_gm_ratio {tablesdir name device stack vgs} {
    return [stack_figure $tablesdir $name $device $stack $vgs gm_ratio]
}

# One column of the stack table, linear in VGS between its rows and held at the end rows
proc shasize::pseudo::stack_figure {tablesdir name device stack vgs column} {
    set corner [shasize::corners::get $name]
    set path [file join $tablesdir [dict get $corner table] stacks.tsv]
    set rows [read_stacks $path]
    set key [list $device $stack [dict get $corner temp]]
    if {![dict exists $rows $key]} {
        error "$path has no stack of $stack $device at [dict get $corner temp] C"
    }
    set index [expr {$column eq "ratio" ? 1 : 2}]
    return [shasize::stage::interpolate [concat {*}[lmap row [dict get $rows $key] {list [lindex $row 0] [lindex $row $index]}]] $vgs]
}

# gm (S) of the drain-side device of SERIES lv devices of kind DEVICE, each W wide and L long,
# with one gate, carrying CURRENT with the stack's VDS and VSB: the stack's VGS from the tables
# with the stack table's share, and the drain-side device's gm/ID from the stack table
proc shasize::pseudo::stack_gm {tablesdir name device handle temp l vds vsb current w series} {
    set vgs 0.3
    for {set pass 0} {$pass < 3} {incr pass} {
        set share [stack_ratio $tablesdir $name $device $series $vgs $w]
        set vgs [shasize::lookup::vgs_at_density $handle $temp $l $vds $vsb [expr {$current / ($w * $share)}]]
    }
    set gmid [shasize::lookup::at $handle gmid -temp $temp -l $l -vds $vds -vsb $vsb -vgs $vgs]
    return [expr {$current * $gmid * [stack_gm_ratio $tablesdir $name $device $series $vgs]}]
}

# Drain noise of an lv PMOS at zero VDS over 4 k T gds at VGS, from the tables' thermal file of
# the corner NAME. The kit's PMOS model carries a thermal noise coefficient (fnto 1.85 in its
# parameter file), so a pseudo-resistor device is some 1.85 times noisier than shot noise gives.
proc shasize::pseudo::thermal_factor {tablesdir name vgs} {
    set corner [shasize::corners::get $name]
    set path [file join $tablesdir [dict get $corner table] thermal.tsv]
    set rows [read_keyed $path {device temp vgs thermal} 2]
    set key [list sg13_lv_pmos [dict get $corner temp]]
    if {![dict exists $rows $key]} {
        error "$path has no sg13_lv_pmos row at [dict get $corner temp] C"
    }
    return [shasize::stage::interpolate [concat {*}[dict get $rows $key]] $vgs]
}

# The stack table at PATH as a dict from {device count temp} to rows {vgs ratio gm_ratio} in
# rising VGS
proc shasize::pseudo::read_stacks {path} {
    set rows [read_keyed $path {device count temp vgs ratio gm_ratio} 3]
    if {[dict size $rows] == 0} {
        error "$path holds no stack rows"
    }
    return $rows
}

# A table of the stack run at PATH with the columns HEADER, as a dict from its first KEYS columns
# to the rest of each row in rising order of the first of those. The device column is a name, a
# count a whole number and every other column a number. Each path is read once.
proc shasize::pseudo::read_keyed {path header keys} {
    variable keyed_tables
    if {[info exists keyed_tables] && [dict exists $keyed_tables $path]} {
        return [dict get $keyed_tables $path]
    }
    set rows [dict create]
    foreach line [split [shasize::read_file $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#" || [string match device\t* $line]} {
            continue
        }
        set fields [split $line \t]
        set good [expr {[llength $fields] == [llength $header]}]
        foreach field $fields column $header {
            if {$good && $column ne "device"} {
                set good [expr {$column eq "count" ? [string is integer -strict $field] : [shasize::finite $field]}]
            }
        }
        if {!$good} {
            error "$path: expected '[join $header]', got '$line'"
        }
        dict lappend rows [lrange $fields 0 $keys-1] [lrange $fields $keys end]
    }
    dict for {key list} $rows {
        dict set rows $key [lsort -real -index 0 $list]
    }
    dict set keyed_tables $path $rows
    return $rows
}

# Current of the replica at a corner: the PMOS stack of STACK devices under vbp at the bias
# block's VSG there, divided by the NMOS mirror's ratio
proc shasize::pseudo::replica_current {tablesdir name bias stack} {
    variable mirror_ratio
    set corner [shasize::corners::get $name]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set vsg [shasize::stage::bias_at $bias vsg_v $name]
    lassign [device mirror_source] w l
    set id [shasize::lookup::at $pmos id -temp [dict get $corner temp] -l $l -vds 0.9 -vsb 0 -vgs $vsg]
    if {$stack < 1 || $stack != int($stack)} {
        error "pseudo-resistor mirror stack '$stack' is not a whole number of at least 1"
    }
    return [expr {$id * $w * [stack_ratio $tablesdir $name sg13_lv_pmos $stack $vsg $w] / $mirror_ratio}]
}
# VGS (V) at which a device carries DENSITY (A per um) with its source on vss, or zero where its
# current at zero VGS already exceeds that
proc shasize::pseudo::gate_voltage {handle temp l vds density} {
    if {[shasize::lookup::at $handle id -temp $temp -l $l -vds $vds -vsb 0 -vgs 0] >= $density} {
        return 0.0
    }
    return [shasize::lookup::vgs_at_density $handle $temp $l $vds 0 $density]
}

# The replica branch at one corner, with the replica carrying DENSITY (A per um of its fingers)
# from its source and well on vcm: its VSG, the follower current that holds it, the gate node gr
# and the sink's gate vpr. STACKS gives the devices in series of the follower and of the sink.
proc shasize::pseudo::loop_point {tablesdir name bias density stacks} {
    variable element_l
    variable i0_vds
    set corner [shasize::corners::get $name]
    set temp [dict get $corner temp]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
    set vcm [shasize::stage::bias_at $bias vcm_v $name]
    set vsg [shasize::lookup::vgs_at_density $pmos $temp $element_l $i0_vds 0 $density]
    set gr [expr {$vcm - $vsg}]
    lassign [device follower] w_f l_f
    set i_f [expr {$w_f * [stack_ratio $tablesdir $name sg13_lv_nmos [dict get $stacks follower] $vsg $w_f] * [shasize::lookup::at $nmos id -temp $temp -l $l_f \
        -vds [clip [expr {[dict get $corner vdd] - $gr}] 0.05 0.9] -vsb [clip $gr 0 0.4] -vgs $vsg]}]
    lassign [device sink] w_s l_s
    set thick [shasize::stage::table $tablesdir [dict get $corner table] sg13_hv_nmos]
    set vpr [gate_voltage $thick $temp $l_s [clip $gr 0.05 0.9] [expr {$i_f * [dict get $stacks sink] / $w_s}]]
    set ig [shasize::lookup::at $pmos ig -temp $temp -l $element_l -vds 0.05 -vsb 0 -vgs $vsg]
    set one [stack_figure $tablesdir $name sg13_lv_pmos 1 $vsg ratio]
    set shares [dict create]
    foreach count [set [namespace current]::stacks] {
        dict set shares $count [expr {[stack_figure $tablesdir $name sg13_lv_pmos $count $vsg ratio] / $one}]
    }
    set point [dict create vcm $vcm vsg $vsg gr $gr i_f $i_f vpr $vpr density $density ig_um $ig \
        thermal [thermal_factor $tablesdir $name $vsg] one $one shares $shares \
        ut [ut $temp] temp $temp vdd [dict get $corner vdd] stacks $stacks name $name]

    # I0 rises with the middle node, because the follower's body effect lowers its VGS less
    set step 0.01
    set low [element_vsg $tablesdir $name $point $vcm]
    set high [element_vsg $tablesdir $name $point [expr {$vcm + $step}]]
    set ratio [expr {[shasize::lookup::at $pmos id -temp $temp -l $element_l -vds $i0_vds -vsb 0 -vgs $high] \
        / [shasize::lookup::at $pmos id -temp $temp -l $element_l -vds $i0_vds -vsb 0 -vgs $low]}]
    dict set point slope [expr {log($ratio) / $step}]
    return $point
}

# Share of the tables' per-um current that an element of STACK devices W um wide carries at a
# loop POINT, over that of the replica's W_REP um fingers
proc shasize::pseudo::point_share {point stack w w_rep} {
    set one [dict get $point one]
    if {![dict exists $point shares $stack]} {
        error "no stack share of $stack devices at [dict get $point name]"
    }
    return [expr {[dict get $point shares $stack] * [narrow $one $w] / [narrow $one $w_rep]}]
}

# VSG of an element whose middle node sits at MIDDLE, where its follower carries the loop's
# current with the body effect of its own source
proc shasize::pseudo::element_vsg {tablesdir name point middle} {
    set corner [shasize::corners::get $name]
    set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
    lassign [device follower] w l
    set low 0.0
    set high [expr {min($middle, 0.8)}]
    for {set step 0} {$step < 40} {incr step} {
        set vsg [expr {($low + $high) / 2}]
        set gate [expr {$middle - $vsg}]
        set current [expr {$w * [stack_ratio $tablesdir $name sg13_lv_nmos [dict get $point stacks follower] $vsg $w] * [shasize::lookup::at $nmos id -temp [dict get $point temp] -l $l \
            -vds [clip [expr {[dict get $point vdd] - $gate}] 0.05 0.9] -vsb [clip $gate 0 0.4] -vgs $vsg]}]
        if {$current < [dict get $point i_f]} {
            set low $vsg
        } else {
            set high $vsg
        }
    }
    return [expr {($low + $high) / 2}]
}

# Replica current at every corner and crossing, with the PMOS stack that makes it the spec's
# share of a tail unit at tt
proc shasize::pseudo::replica_currents {tablesdir bias spec} {
    set unit [expr {[shasize::stage::bias_value $bias bias.pmirror.i_ua] * 1e-6}]
    set share [shasize::spec::get $spec pr.replica_share]
    if {$share <= 0} {
        error "pr.replica_share '$share' is not above zero"
    }
    set stack [expr {max(1, round([replica_current $tablesdir tt $bias 1] / ($share * $unit)))}]
    set currents [dict create]
    foreach name [concat [shasize::corners::names] [shasize::corners::extra_names]] {
        dict set currents $name [replica_current $tablesdir $name $bias $stack]
    }
    return [dict create stack $stack currents $currents]
}

# Loop points at every corner with the replica at DENSITY (A per um) at tt, scaled at the other
# corners with the replica current
proc shasize::pseudo::loop_corners {tablesdir bias mirror density {stacks {follower 1 sink 1}} {names {}}} {
    set currents [dict get $mirror currents]
    set points [dict create]
    if {$names eq ""} {
        set names [shasize::corners::names]
    }
    foreach name $names {
        set scaled [expr {$density * [dict get $currents $name] / [dict get $currents tt]}]
        dict set points $name [loop_point $tablesdir $name $bias $scaled $stacks]
    }
    return $points
}

# Largest replica density at tt (A per um) whose gate node leaves the sink SINK_VDS_UT thermal
# voltages under it at every corner, with the middle node at vcm less the full swing SWING
proc shasize::pseudo::density_limit {tablesdir bias mirror sink_ut swing} {
    set low [expr {log(1e-13)}]
    set high [expr {log(1e-8)}]
    if {![sink_holds $tablesdir $bias $mirror [expr {exp($low)}] $sink_ut $swing]} {
        error [format "no element density down to %.3g A/um leaves the follower's sink %g UT at the negative peak" [expr {exp($low)}] $sink_ut]
    }
    for {set step 0} {$step < 20} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[sink_holds $tablesdir $bias $mirror [expr {exp($middle)}] $sink_ut $swing]} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {exp($low)}]
}

proc shasize::pseudo::sink_holds {tablesdir bias mirror density sink_ut swing} {
    variable element_l
    variable i0_vds
    set currents [dict get $mirror currents]
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
        set temp [dict get $corner temp]
        set scaled [expr {$density * [dict get $currents $name] / [dict get $currents tt]}]
        set vsg [shasize::lookup::vgs_at_density $pmos $temp $element_l $i0_vds 0 $scaled 30]
        if {[shasize::stage::bias_at $bias vcm_v $name] - $vsg - $swing < $sink_ut * [ut $temp]} {
            return 0
        }
    }
    return 1
}

# Figures of one element of current CURRENT at one corner: DATA holds the stage's pair gate current
# curve and VSG, its capacitances in fF and its noise without the pseudo-resistor with that
# noise's referral, and POINT the loop there. With SHUNT, the capacitance from each middle node to
# ground, the low edge and the response at 1 kHz come from the chain as a ladder. Without it the
# chain is a plain conductance across Cf. SLOPE (per V) lifts CURRENT with the middle node, which
# sits half the drop above the output common mode.
proc shasize::pseudo::corner_figures {element data point current {shunt {}} {slope 0.0}} {
    set series [dict get $element series]
    set leak [expr {2 * [dict get $element stack] * [dict get $element w] * [dict get $point ig_um]}]
    set drop 0.0
    set given $current
    for {set pass 0} {$pass < 3} {incr pass} {
        set current [expr {$given * exp($slope * $drop / 2)}]
        set ig [shasize::stage::interpolate [dict get $data ig_curve] [expr {[dict get $data vsg] + $drop}]]
        set figures [chain $current $ig $leak $series [dict get $point ut]]
        set drop [dict get $figures drop]
    }
    if {$shunt ne ""} {
        dict set figures noise [band_noise [dict get $figures devices] [dict get $figures sources] $shunt [dict get $data band]]
    }
    dict set figures noise [expr {[dict get $figures noise] * [dict get $point thermal]}]
    set g [dict get $figures g]
    set cf [expr {[dict get $data cf_total_ff] * 1e-15}]
    set node [expr {([dict get $data cin_ff] + [dict get $data cf_total_ff] + [dict get $data cp_ff]) * 1e-15}]
    if {$shunt eq ""} {
        set f_low [expr {$g / (2 * acos(-1) * $cf)}]
        set response [expr {1.0 / sqrt(1 + ($f_low / 1000.0) ** 2)}]
    } else {
        set f_low [ladder_edge [dict get $figures devices] $shunt $cf]
        set response [pass [dict get $figures devices] $shunt $cf 1000.0]
    }
    return [dict create i0 $current ig $ig leak $leak drop $drop g $g elements [dict get $figures elements] \
        ratio [dict get $figures ratio] noise_pr [dict get $figures noise] f_low $f_low response $response \
        noise [expr {[dict get $data base_v2] + 2 * [dict get $figures noise] * [dict get $data shot_band]}] \
        tau [expr {$node / $g}] settle [settle_time $node $g $drop] \
        tail_vsd [expr {[dict get $data vdd] - [dict get $data vcm] - $drop - [dict get $data vsg]}]]
}

# Figures of ELEMENT {series i0 w stack} at every corner of PER_CORNER, with I0 given at tt and
# scaled over the corners with the loop's density in LOOP
proc shasize::pseudo::evaluate {element per_corner loop} {
    set stack [dict get $element stack]
    set w [dict get $element w]
    set w_rep [expr {[dict exists $loop tt replica_w] ? [dict get $loop tt replica_w] : $w}]
    set reference [expr {[dict get $loop tt density] * [point_share [dict get $loop tt] $stack $w $w_rep]}]
    set result [dict create]
    dict for {name data} $per_corner {
        set point [dict get $loop $name]
        set current [expr {[dict get $element i0] * [dict get $point density] * [point_share $point $stack $w $w_rep] / $reference}]
        dict set result $name [corner_figures $element $data $point $current {} [dict get $point slope]]
    }
    return $result
}

# I0 of ELEMENT's devices at one corner with its middle node at MIDDLE: the follower holds their
# VSG, and a stack of k devices with one gate carries what one device k times as long would
proc shasize::pseudo::element_i0 {tablesdir name point element middle} {
    variable element_l
    variable i0_vds
    set corner [shasize::corners::get $name]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set vsg [element_vsg $tablesdir $name $point $middle]
    set density [shasize::lookup::at $pmos id -temp [dict get $point temp] -l $element_l -vds $i0_vds -vsb 0 -vgs $vsg]
    return [list [expr {$density * [dict get $element w] * [stack_ratio $tablesdir $name sg13_lv_pmos [dict get $element stack] $vsg [dict get $element w]]}] $vsg]
}

# Figures of ELEMENT at every corner with I0 from the tables at its own middle node, which sits
# at the output common mode plus half the drop
proc shasize::pseudo::final {tablesdir element per_corner loop} {
    set result [dict create]
    dict for {name data} $per_corner {
        set point [dict get $loop $name]
        set drop 0.0
        for {set pass 0} {$pass < 3} {incr pass} {
            set middle [expr {[dict get $data vcm] + $drop / 2}]
            lassign [element_i0 $tablesdir $name $point $element $middle] current vsg
            set shunt [middle_shunt $tablesdir $name $point $element $middle $vsg]
            set figures [corner_figures $element $data $point $current $shunt]
            set drop [dict get $figures drop]
        }
        dict set figures vsg $vsg
        dict set figures shunt $shunt
        dict set result $name $figures
    }
    return $result
}

# Capacitance (F) from an element's middle node to AC ground: its follower's gate less the part
# toward its source, which follows, and the share of the element devices' gate capacitance that
# the follower's gain under one leaves unbootstrapped
proc shasize::pseudo::middle_shunt {tablesdir name point element middle vsg} {
    variable element_l
    set corner [shasize::corners::get $name]
    set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set temp [dict get $point temp]
    set gate [expr {$middle - $vsg}]
    lassign [device follower] w_f l_f
    set arguments [list -temp $temp -l $l_f -vds [clip [expr {[dict get $point vdd] - $gate}] 0.05 0.9] -vsb [clip $gate 0 0.4] -vgs $vsg]
    foreach column {cgb cgd cgs gm gmb gds} {
        set $column [shasize::lookup::at $nmos $column {*}$arguments]
    }
    set follows [expr {$gm / ($gm + $gmb + $gds)}]
    set stack [dict get $point stacks follower]
    set follower [expr {($cgb + $cgd + (1 - $follows) * $cgs) * $w_f * $stack}]
    set own [shasize::lookup::at $pmos cgg -temp $temp -l $element_l -vds 0.05 -vsb 0 -vgs $vsg]
    return [expr {$follower + (1 - $follows) * 2 * $own * [dict get $element w] * [dict get $element stack]}]
}

# Limits of a stage's element choice from the spec
proc shasize::pseudo::limits {spec stage} {
    set get {apply {{spec name} {shasize::spec::get $spec $name}}}
    set f_low [expr {[dict get [shasize::stage::f_low_shares $spec] $stage] * (1 - [{*}$get $spec margin.f_low])}]
    return [dict create f_low $f_low tau [expr {[{*}$get $spec $stage.node_tau_max] * 1e-3}] \
        ratio [{*}$get $spec $stage.ig_ratio_min] thd [expr {[{*}$get $spec channel.thd_max] + [{*}$get $spec pr.thd_margin_db]}] \
        drop_max [{*}$get $spec $stage.drop_max] drop_min [{*}$get $spec $stage.drop_min] \
        tail_vsd [{*}$get $spec $stage.tail_vsd_min] swing [{*}$get $spec $stage.swing_v]]
}

# What a candidate breaks: each corner's figures against LIMITS, and its THD at slow-cold
proc shasize::pseudo::judge {figures limits thd} {
    set fails {}
    dict for {name row} $figures {
        foreach {key test label} {
            f_low {$value > [dict get $limits f_low]} "low edge"
            tau {$value > [dict get $limits tau]} "time constant"
            ratio {$value < [dict get $limits ratio]} "gate current"
            drop {$value > [dict get $limits drop_max] || $value < [dict get $limits drop_min]} "drop"
            tail_vsd {$value < [dict get $limits tail_vsd]} "tail VSD"
        } {
            set value [dict get $row $key]
            if $test {
                lappend fails "$label at $name"
            }
        }
    }
    if {$thd > [dict get $limits thd]} {
        lappend fails "THD at slow_cold"
    }
    return $fails
}

# Every candidate element with its figures, its THD at slow-cold and what it breaks
proc shasize::pseudo::trade {spec stage per_corner loop candidates} {
    set limits [limits $spec $stage]
    set rows {}
    foreach element $candidates {
        if {[catch {evaluate $element $per_corner $loop} figures]} {
            if {![string match "pseudo-resistor saturates*" $figures]} {
                error $figures
            }
            lappend rows [dict merge $element [dict create fails {"gate current saturates the element"} worst Inf]]
            continue
        }
        set slow [dict get $figures slow_cold]
        set thd [chain_thd [dict get $element series] [dict get $slow i0] [dict get $loop slow_cold ut] \
            [dict get $limits swing] [expr {[dict get $per_corner slow_cold cf_total_ff] * 1e-15}] 1000.0]
        set worst [tcl::mathfunc::max {*}[lmap row [dict values $figures] {dict get $row noise}]]
        lappend rows [dict merge $element [dict create figures $figures thd $thd worst [expr {sqrt($worst)}] \
            fails [judge $figures $limits $thd]]]
    }
    return $rows
}

# The candidate that holds every limit with the least worst noise. Candidates within 1% of the
# stage's noise budget BUDGET of that noise count as equal, and of those the one with the fewest
# elements in series is taken, then the least noise.
proc shasize::pseudo::pick {rows budget} {
    set held [lmap row $rows {expr {[llength [dict get $row fails]] == 0 ? $row : [continue]}}]
    if {[llength $held] == 0} {
        return {}
    }
    set least [tcl::mathfunc::min {*}[lmap row $held {dict get $row worst}]]
    set chosen {}
    foreach row $held {
        if {[dict get $row worst] > $least + 0.01 * $budget} {
            continue
        }
        if {$chosen eq "" || [dict get $row series] < [dict get $chosen series]
                || ([dict get $row series] == [dict get $chosen series] && [dict get $row worst] < [dict get $chosen worst])} {
            set chosen $row
        }
    }
    return $chosen
}

# Width rounded up to the grid, never under W_MIN
proc shasize::pseudo::grid_width {w w_min} {
    variable grid_um
    return [expr {$grid_um * ceil(max($w, $w_min) / $grid_um - 1e-9)}]
}

# Stage-1 candidates: every series count with every replica finger count, each finger a device
# of the element, at the replica density DENSITY or under it where the widest finger allows
proc shasize::pseudo::stage1_candidates {spec mirror density} {
    variable replica_fingers
    variable series_max
    set w_min [shasize::spec::get $spec pr.element_w_min]
    set w_max [shasize::spec::get $spec device.finger_w_max]
    set current [dict get $mirror currents tt]
    set list {}
    for {set series 1} {$series <= $series_max} {incr series} {
        foreach count $replica_fingers {
            set i0 [expr {$current / $count}]
            set w [expr {min([grid_width [expr {$i0 / $density}] $w_min], $w_max)}]
            lappend list [dict create series $series replica $count i0 $i0 w $w stack 1]
        }
    }
    return $list
}

# Stage-2 candidates: every series count with I0 in steps of i0_step, each device as wide as its
# I0 at DENSITY, the replica's current per um of its W_REP um fingers, asks, and stacked where
# that would be under the least element width
proc shasize::pseudo::stage2_candidates {spec tablesdir density w_rep} {
    variable stacks
    variable i0_step
    variable series_max
    variable grid_um
    set w_min [shasize::spec::get $spec pr.element_w_min]
    set w_max [shasize::spec::get $spec device.finger_w_max]
    set list {}
    set seen {}
    variable element_l
    variable i0_vds
    set pmos [shasize::stage::table $tablesdir [dict get [shasize::corners::get tt] table] sg13_lv_pmos]
    set vsg [shasize::lookup::vgs_at_density $pmos [dict get [shasize::corners::get tt] temp] $element_l $i0_vds 0 $density]
    set least [stack_ratio $tablesdir tt sg13_lv_pmos [lindex $stacks end] $vsg $w_min]
    for {set i0 [expr {$density * $w_min * $least}]} {$i0 <= $density * $w_max} {set i0 [expr {$i0 * $i0_step}]} {
        set width [expr {$i0 / $density}]
        foreach stack $stacks {
            if {$width >= $w_min * [stack_ratio $tablesdir tt sg13_lv_pmos $stack $vsg $w_min] - 1e-12} {
                break
            }
        }
        set guess [expr {max($w_min, $width / [stack_ratio $tablesdir tt sg13_lv_pmos $stack $vsg $w_min])}]
        set w [expr {max($w_min, $grid_um * round($width / [stack_ratio $tablesdir tt sg13_lv_pmos $stack $vsg $guess] / $grid_um))}]
        if {[list $w $stack] in $seen} {
            continue
        }
        lappend seen [list $w $stack]
        for {set series 1} {$series <= $series_max} {incr series} {
            lappend list [dict create series $series i0 [expr {$density * $w * [stack_ratio $tablesdir tt sg13_lv_pmos $stack $vsg $w] \
                / [stack_ratio $tablesdir tt sg13_lv_pmos 1 $vsg $w_rep]}] w $w stack $stack]
        }
    }
    return $list
}

# Sizing corners and the skewed crossings, where the loop's supply and headroom are held too
proc shasize::pseudo::loop_names {} {
    return [concat [shasize::corners::names] [shasize::corners::extra_names]]
}

# Current (A) the followers and the loop draw at one point: every follower of the stages and the
# replica's copies, the mirror into the replica and the amplifier
proc shasize::pseudo::loop_supply {point amp i_rep followers} {
    variable replica_copies
    variable mirror_ratio
    return [expr {($followers + $replica_copies) * [dict get $point i_f] + $mirror_ratio * $i_rep + [dict get $amp i_a]}]
}

# Devices in series of the follower, the sink, the NMOS mirror and the amplifier, each the fewest
# that hold its rule at every point: the supply under BUDGET (A), vpr at VPR_MIN or above so that
# the loop amplifier stays out of triode where the lv NMOS leaks most, the mirror diode's VGS at
# SINK_UT thermal voltages or more so that it is saturated, and the amplifier's VGS, which sets the
# replica's drain, leaving as much to the mirror's output
proc shasize::pseudo::loop_stacks {tablesdir spec bias mirror density followers} {
    variable stacks
    variable replica_copies
    set budget [expr {[shasize::spec::get $spec pr.supply_budget] * 1e-6}]
    set vpr_min [shasize::spec::get $spec pr.vpr_min]
    set sink_ut [shasize::spec::get $spec pr.sink_vds_ut]
    set result [dict create copies $replica_copies mirror [mirror_stack $tablesdir $mirror $sink_ut] amp 1 sink 1]
    foreach {part rule} {follower supply sink vpr amp drain} {
        set found 0
        foreach stack $stacks {
            dict set result $part $stack
            set worst [loop_worst $tablesdir $bias $mirror $density $result $followers $rule $sink_ut]
            if {($rule eq "supply" && $worst <= $budget) || ($rule eq "vpr" && $worst >= $vpr_min) || ($rule eq "drain" && $worst >= 0)} {
                set found 1
                break
            }
        }
        if {!$found} {
            error [format "pseudo-resistor loop: no %s of up to %d devices in series holds its rule (worst %.4g)" $part $stack $worst]
        }
    }
    return $result
}

# Greatest supply at the hot crossings, least vpr, or the least headroom of the replica's drain
# over its floor, over every point of the loop
proc shasize::pseudo::loop_worst {tablesdir bias mirror density stacks followers rule sink_ut} {
    variable budget_names
    set worst {}
    set names [expr {$rule eq "supply" ? $budget_names : [loop_names]}]
    dict for {name point} [loop_corners $tablesdir $bias $mirror $density $stacks $names] {
        set amp [amp_point $tablesdir $name $bias $point]
        switch -- $rule {
            supply { set value [expr {-[loop_supply $point $amp [dict get $mirror currents $name] $followers]}] }
            vpr { set value [dict get $point vpr] }
            drain { set value [expr {min([dict get $amp dr], [dict get $amp replica_vsd]) - $sink_ut * [dict get $point ut]}] }
        }
        set worst [expr {$worst eq "" ? $value : min($worst, $value)}]
    }
    return [expr {$rule eq "supply" ? -$worst : $worst}]
}

# Fewest NMOS devices in series for the mirror into the replica, so that its diode holds
# SINK_UT thermal voltages of VGS at every point
proc shasize::pseudo::mirror_stack {tablesdir mirror sink_ut} {
    variable stacks
    lassign [device mirror] w l
    foreach stack $stacks {
        set held 1
        foreach name [loop_names] {
            set corner [shasize::corners::get $name]
            set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_hv_nmos]
            set temp [dict get $corner temp]
            set vgs [shasize::bias::diode_vgs $nmos $temp $l 0 [expr {[dict get $mirror currents $name] * $stack / $w}]]
            if {$vgs < $sink_ut * [ut $temp]} {
                set held 0
                break
            }
        }
        if {$held} {
            return $stack
        }
    }
    error "pseudo-resistor loop: no NMOS mirror of up to $stack devices in series holds $sink_ut UT of VGS"
}

# Loop amplifier at one point: its load's current from vbp and the replica's drain dr at the
# amplifier's VGS
proc shasize::pseudo::amp_point {tablesdir name bias point} {
    set corner [shasize::corners::get $name]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
    set temp [dict get $corner temp]
    set vpr [dict get $point vpr]
    lassign [device amp_load] w_load l_load
    set vsg [shasize::stage::bias_at $bias vsg_v $name]
    set current [expr {$w_load * [stack_ratio $tablesdir $name sg13_lv_pmos 1 $vsg $w_load] * [shasize::lookup::at $pmos id -temp $temp -l $l_load \
        -vds [clip [expr {[dict get $corner vdd] - $vpr}] 0.05 0.9] -vsb 0 -vgs $vsg]}]
    lassign [device amp] w l
    set dr [shasize::lookup::vgs_at_density $nmos $temp $l [clip $vpr 0.05 0.9] 0 [expr {$current * [dict get $point stacks amp] / $w}]]
    return [dict create i_a $current dr $dr replica_vsd [expr {[dict get $point vcm] - $dr}]]
}

# Miller capacitance (F) that holds the loop's unity gain at pole_share of the replica gate
# node's pole at every point. From vpr to the replica current the loop's transconductance is the
# sinks' gm over the followers' source conductance (gm + gmb) times the replica's gm, and the gate
# node's pole is that source conductance over the replica's gate capacitance.
proc shasize::pseudo::miller {tablesdir loop mirror fingers w1} {
    variable element_l
    variable i0_vds
    variable pole_share
    set largest 0.0
    dict for {name point} $loop {
        set corner [shasize::corners::get $name]
        set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
        set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
        set temp [dict get $point temp]
        set stacks [dict get $point stacks]
        set arguments [list -temp $temp -l $element_l -vds $i0_vds -vsb 0 -vgs [dict get $point vsg]]
        set cgg [expr {([shasize::lookup::at $pmos cgg {*}$arguments] + [shasize::lookup::at $pmos cgsol {*}$arguments] \
            + [shasize::lookup::at $pmos cgdol {*}$arguments]) * $fingers * $w1}]
        set gm_rep [expr {[shasize::lookup::at $pmos gmid {*}$arguments] * [dict get $mirror currents $name]}]
        lassign [device follower] w_f l_f
        set arguments [list -temp $temp -l $l_f -vds [clip [expr {[dict get $point vdd] - [dict get $point gr]}] 0.05 0.9] \
            -vsb [clip [dict get $point gr] 0 0.4] -vgs [dict get $point vsg]]
        set source [expr {[dict get $stacks copies] * $w_f * [stack_ratio $tablesdir $name sg13_lv_nmos [dict get $stacks follower] [dict get $point vsg] $w_f] \
            * ([shasize::lookup::at $nmos gm {*}$arguments] + [shasize::lookup::at $nmos gmb {*}$arguments])}]
        lassign [device sink] w_s l_s
        set thick [shasize::stage::table $tablesdir [dict get $corner table] sg13_hv_nmos]
        set gm_sink [expr {[dict get $stacks copies] * [shasize::lookup::gm $thick $temp $l_s [clip [dict get $point gr] 0.05 0.9] 0 \
            [dict get $point i_f] [expr {$w_s / double([dict get $stacks sink])}]]}]
        set capacitance [expr {$gm_rep * $gm_sink / $source / ($pole_share * $source / $cgg)}]
        set largest [expr {max($largest, $capacitance)}]
    }
    return $largest
}

# Current (uA) and gm (uS) of every loop device in the bias block at one point, as figures of the
# bias block's groups pr_*. The replica branch's followers and sinks count all their copies. In a
# stack the figure is the drain-side device's.
proc shasize::pseudo::loop_predictions {tablesdir name bias point amp i_rep mirror_stack} {
    variable element_l
    variable mirror_ratio
    set corner [shasize::corners::get $name]
    set pmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_pmos]
    set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
    set temp [dict get $point temp]
    set vdd [dict get $point vdd]
    set stacks [dict get $point stacks]
    set copies [dict get $stacks copies]
    set i_f [dict get $point i_f]
    set i_a [dict get $amp i_a]
    set n_stack [dict get $stacks mirror]
    set thick [shasize::stage::table $tablesdir [dict get $corner table] sg13_hv_nmos]
    lassign [device mirror] w_mirror l_mirror
    set diode [shasize::bias::diode_vgs $thick $temp $l_mirror 0 [expr {$i_rep * $n_stack / $w_mirror}]]

    # group: table, device, current of one, VDS, VSB, devices in series, copies in parallel
    set groups [dict create \
        pr_replica [list $pmos replica $i_rep [dict get $amp replica_vsd] 0 1 1] \
        pr_follower [list $nmos follower $i_f [expr {$vdd - [dict get $point gr]}] [dict get $point gr] [dict get $stacks follower] $copies] \
        pr_sink [list $thick sink $i_f [dict get $point gr] 0 [dict get $stacks sink] $copies] \
        pr_amp [list $nmos amp $i_a [dict get $point vpr] 0 [dict get $stacks amp] 1] \
        pr_amp_load [list $pmos amp_load $i_a [expr {$vdd - [dict get $point vpr]}] 0 1 1] \
        pr_mirror_source [list $pmos mirror_source [expr {$mirror_ratio * $i_rep}] [expr {$vdd - $diode}] 0 [dict get $stacks source] 1] \
        pr_mirror_in [list $thick mirror $i_rep $diode 0 $n_stack $mirror_ratio] \
        pr_mirror_out [list $thick mirror $i_rep [dict get $amp dr] 0 $n_stack 1]]
    set result [dict create]
    dict for {group row} $groups {
        lassign $row handle device current vds vsb series parallel
        if {$device eq "replica"} {
            set w [expr {$i_rep / [dict get $point density]}]
            set l $element_l
        } else {
            lassign [device $device] w l
        }
        set kind [dict get {pr_replica sg13_lv_pmos pr_follower sg13_lv_nmos pr_sink sg13_hv_nmos pr_amp sg13_lv_nmos
            pr_amp_load sg13_lv_pmos pr_mirror_source sg13_lv_pmos pr_mirror_in sg13_hv_nmos pr_mirror_out sg13_hv_nmos} $group]
        if {$kind eq "sg13_hv_nmos" || $device eq "replica"} {
            set gm [shasize::lookup::gm $handle $temp $l [clip $vds 0.05 0.9] [clip $vsb 0 0.4] $current [expr {$w / double($series)}]]
        } else {
            set gm [stack_gm $tablesdir $name $kind $handle $temp $l [clip $vds 0.05 0.9] [clip $vsb 0 0.4] $current $w $series]
        }
        dict set result gm.$group [expr {1e6 * $gm * $parallel}]
        dict set result current.$group [expr {1e6 * $current * $parallel}]
    }
    return $result
}

# Followers in the channel: one for each element of both sides of both stages
proc shasize::pseudo::follower_count {design} {
    set count 0
    foreach stage {stage1 stage2} {
        incr count [expr {2 * int([shasize::number [shasize::netlist::value $design $stage.pr.series] $stage.pr.series])}]
    }
    return $count
}

# The bias loop of the pseudo-resistors, sized once both stages have chosen their elements: the
# stacks, the amplifier, the Miller capacitor and the supply budget, with the design keys of its
# devices and their predicted figures
proc shasize::pseudo::size_loop {tablesdir spec bias design} {
    variable mirror_ratio
    set mirror [replica_currents $tablesdir $bias $spec]
    set fingers [expr {int([shasize::number [shasize::netlist::value $design stage1.pr.replica_ng] stage1.pr.replica_ng])}]
    set w1 [shasize::number [shasize::netlist::value $design stage1.pr.w_um] stage1.pr.w_um]
    set density [expr {[dict get $mirror currents tt] / ($fingers * $w1)}]
    set followers [follower_count $design]
    set stacks [loop_stacks $tablesdir $spec $bias $mirror $density $followers]
    dict set stacks source [dict get $mirror stack]
    set loop [loop_corners $tablesdir $bias $mirror $density $stacks [loop_names]]
    set keys [dict merge [cap_keys [miller $tablesdir $loop $mirror $fingers $w1]] [loop_size_keys $mirror $fingers $w1 $stacks]]
    dict for {name point} $loop {
        set amp [amp_point $tablesdir $name $bias $point]
        set i_rep [dict get $mirror currents $name]
        dict set keys pr.supply.${name}_ua [format %.4g [expr {1e6 * [loop_supply $point $amp $i_rep $followers]}]]
        dict set keys pr.vpr.${name}_v [format %.4g [dict get $point vpr]]
        dict set keys pr.vsg.${name}_v [format %.4g [dict get $point vsg]]
        dict set keys pr.dr.${name}_v [format %.4g [dict get $amp dr]]
        if {$name ni [shasize::corners::names]} {
            continue
        }
        dict for {key value} [loop_predictions $tablesdir $name $bias $point $amp $i_rep [dict get $stacks mirror]] {
            dict set keys bias.$key.${name}_[expr {[string match gm.* $key] ? "us" : "ua"}] [format %.4g $value]
        }
        set own [expr {1e6 * ([dict get $stacks copies] * [dict get $point i_f] + $mirror_ratio * $i_rep + [dict get $amp i_a])}]
        set block [shasize::number [shasize::netlist::value $design bias.current.supply.${name}_ua] bias.current.supply]
        dict set keys bias.current.supply.${name}_ua [format %.4g [expr {$block + $own}]]
        if {$name eq "tt"} {
            set block [shasize::number [shasize::netlist::value $design bias.idd_ua] bias.idd_ua]
            dict set keys bias.idd_ua [format %.4g [expr {$block + $own}]]
        }
    }
    foreach stage {stage1 stage2} {
        set keys [dict merge $keys [stage_predictions $tablesdir $design $loop $stage]]
    }
    return [dict merge $keys [vcm_keys $spec $design]]
}

# Miller capacitor as one MIM square on the grid (fF and side in um)
proc shasize::pseudo::cap_keys {farad} {
    set side [shasize::stage::cap_side [expr {$farad * 1e15}]]
    if {$side ** 2 > 5625} {
        error [format "pseudo-resistor loop: a Miller capacitor of %.3g pF is over the kit's 5625 um2 for one MIM" [expr {$farad * 1e12}]]
    }
    return [dict create pr.cc.w_um [format %.4g $side] pr.cc.l_um [format %.4g $side] \
        pr.cc.need_ff [format %.4g [expr {$farad * 1e15}]] pr.cc.c_ff [format %.4g [shasize::stage::cap_value $side 1.0]]]
}

proc shasize::pseudo::loop_size_keys {mirror fingers w1 stacks} {
    variable element_l
    set keys [dict create pr.replica.w_um [format %.6g [expr {$fingers * $w1}]] pr.replica.l_um $element_l pr.replica.ng $fingers \
        pr.replica.copies [dict get $stacks copies] pr.mirror.ratio [set [namespace current]::mirror_ratio] pr.irep_ua [format %.4g [expr {1e6 * [dict get $mirror currents tt]}]]]
    foreach name {follower sink amp amp_load mirror_source mirror} {
        lassign [device $name] w l
        dict set keys pr.$name.w_um $w
        dict set keys pr.$name.l_um $l
        dict set keys pr.$name.ng 1
    }
    foreach {name part} {follower follower sink sink mirror mirror mirror_source source amp amp} {
        dict set keys pr.$name.stack [dict get $stacks $part]
    }
    return $keys
}

# Followers and sink tops of one stage at every corner: their total current and gm, added to the
# stage's supply. Each follower's VGS is the element's VSG and its source sits one VSG under the
# middle node.
proc shasize::pseudo::stage_predictions {tablesdir design loop stage} {
    set count [expr {2 * int([shasize::netlist::value $design $stage.pr.series])}]
    lassign [device follower] w_f l_f
    lassign [device sink] w_s l_s
    set keys [dict create]
    foreach name [shasize::corners::names] {
        set corner [shasize::corners::get $name]
        set nmos [shasize::stage::table $tablesdir [dict get $corner table] sg13_lv_nmos]
        set point [dict get $loop $name]
        set stacks [dict get $point stacks]
        set i_f [dict get $point i_f]
        set vsg [shasize::number [shasize::netlist::value $design $stage.pr.vsg.${name}_v] $stage.pr.vsg]
        set gate [expr {[shasize::stage::bias_at $design vcm_v $name] - $vsg}]
        set temp [dict get $point temp]
        set gm_f [stack_gm $tablesdir $name sg13_lv_nmos $nmos $temp $l_f [clip [expr {[dict get $point vdd] - $gate}] 0.05 0.9] \
            [clip $gate 0 0.4] $i_f $w_f [dict get $stacks follower]]
        set thick [shasize::stage::table $tablesdir [dict get $corner table] sg13_hv_nmos]
        set gm_s [shasize::lookup::gm $thick $temp $l_s [clip $gate 0.05 0.9] 0 $i_f [expr {$w_s / double([dict get $stacks sink])}]]
        dict set keys $stage.gm.follower.${name}_us [format %.4g [expr {1e6 * $count * $gm_f}]]
        dict set keys $stage.current.follower.${name}_ua [format %.4g [expr {1e6 * $count * $i_f}]]
        dict set keys $stage.gm.sink.${name}_us [format %.4g [expr {1e6 * $count * $gm_s}]]
        dict set keys $stage.current.sink.${name}_ua [format %.4g [expr {1e6 * $count * $i_f}]]
        set supply [shasize::number [shasize::netlist::value $design $stage.current.supply.${name}_ua] $stage.current.supply]
        dict set keys $stage.current.supply.${name}_ua [format %.4g [expr {$supply + 1e6 * $count * $i_f}]]
    }
    set supply [shasize::number [shasize::netlist::value $design $stage.supply_ua] $stage.supply_ua]
    dict set keys $stage.supply_ua [format %.4g [expr {$supply + 1e6 * $count * [dict get $loop tt i_f]}]]
    return $keys
}

# Design keys of a stage's element: its devices, and at every corner its I0, the conductance of
# the chain and of each element (nS), its VSG, I0 over the largest device current, the input
# node's time constant and settling after the reset (ms), and the sink's VDS at the negative peak
# of the swing under the element nearest the output
proc shasize::pseudo::element_keys {spec element figures per_corner stage} {
    set series [dict get $element series]
    set swing [shasize::spec::get $spec $stage.swing_v]
    set keys [dict create $stage.pr.w_um [format %.6g [dict get $element w]] $stage.pr.l_um [set [namespace current]::element_l] \
        $stage.pr.ng 1 $stage.pr.stack [dict get $element stack] $stage.pr.series $series]
    if {[dict exists $element replica]} {
        dict set keys $stage.pr.replica_ng [dict get $element replica]
    }
    dict for {name row} $figures {
        dict set keys $stage.pr.i0.${name}_pa [format %.4g [expr {1e12 * [dict get $row i0]}]]
        dict set keys $stage.pr.leak.${name}_pa [format %.4g [expr {1e12 * [dict get $row leak]}]]
        dict set keys $stage.pr.g.${name}_ns [format %.4g [expr {1e9 * [dict get $row g]}]]
        set index 0
        foreach g [dict get $row elements] {
            dict set keys $stage.pr.g[incr index].${name}_ns [format %.4g [expr {1e9 * $g}]]
        }
        dict set keys $stage.pr.vsg.${name}_v [format %.4g [dict get $row vsg]]
        dict set keys $stage.pr.ratio.$name [format %.4g [dict get $row ratio]]
        dict set keys $stage.pr.tau.${name}_ms [format %.4g [expr {1e3 * [dict get $row tau]}]]
        dict set keys $stage.pr.settle.${name}_ms [format %.4g [expr {1e3 * [dict get $row settle]}]]
        set middle [expr {[dict get $per_corner $name vcm] + [dict get $row drop] / (2.0 * $series)}]
        dict set keys $stage.pr.sink_vds.${name}_v [format %.4g [expr {$middle - [dict get $row vsg] - $swing * (2 * $series - 1) / (2.0 * $series)}]]
    }
    set slow [dict get $figures slow_cold]
    dict set keys $stage.pr.thd.slow_cold_db [format %.4g [chain_thd $series [dict get $slow i0] [ut [dict get [shasize::corners::get slow_cold] temp]] \
        $swing [expr {[dict get $per_corner slow_cold cf_total_ff] * 1e-15}] 1000.0]]
    return $keys
}

# One line for each limit that the trade's candidates break, with how many break it
proc shasize::pseudo::trade_text {rows} {
    set counts [dict create]
    foreach row $rows {
        foreach fail [dict get $row fails] {
            dict incr counts $fail
        }
    }
    return "[llength $rows] elements tried, broken by: [join [lmap {fail count} $counts {string cat $fail " " $count}] {, }]"
}

# Worst of one figure over the corners of a trade row, as {value corner}, the greatest or least
proc shasize::pseudo::row_extreme {row key {sense max}} {
    set chosen {}
    dict for {name figures} [dict get $row figures] {
        set value [dict get $figures $key]
        if {$chosen eq "" || ($sense eq "max" ? $value > [lindex $chosen 0] : $value < [lindex $chosen 0])} {
            set chosen [list $value $name]
        }
    }
    return $chosen
}

proc shasize::pseudo::trade_cells {row} {
    if {![dict exists $row figures]} {
        return [list - - - - - - [lindex [dict get $row fails] 0]]
    }
    lassign [row_extreme $row f_low] f_low where
    lassign [row_extreme $row tau] tau
    lassign [row_extreme $row settle] settle
    lassign [row_extreme $row ratio min] ratio
    set fails [dict get $row fails]
    return [list [format "%.0f (%s)" $f_low $where] [format %.1f [expr {1e3 * $tau}]] [format %.1f [expr {1e3 * $settle}]] \
        [format %.2f $ratio] [format %.2f [expr {1e6 * [dict get $row worst]}]] [format %.1f [dict get $row thd]] \
        [expr {[llength $fails] ? "[lindex $fails 0][expr {[llength $fails] > 1 ? " and [expr {[llength $fails] - 1}] more" : ""}]" : "yes"}]]
}

# I0 at tt of a trade row as evaluated, or as the candidate gives it where it saturated
proc shasize::pseudo::row_i0 {row} {
    if {[dict exists $row figures tt i0]} {
        return [dict get $row figures tt i0]
    }
    return [dict get $row i0]
}

# The low-edge trade of a stage's chosen pair as Markdown: the chosen series count at every I0
# tried, then the best of each series count
proc shasize::pseudo::trade_markdown {rows chosen stage budget} {
    set label [string map {stage {stage }} $stage]
    set lines [list "# Pseudo-resistor of $label" "" \
        "Each element is two PMOS devices in series with their sources and n-well joined at a middle node, whose gates a follower holds one VSG under it. The bias loop sets that VSG so that each device carries I0, and a chain of elements gives a conductance near (I0^2 - Ig^2) / (2 I0 UT) over the count. A larger I0 raises the low edge and the pseudo-resistor's noise, and shortens the input node's time constant, so the choice trades noise against start-up within the low-edge budget. shasize takes the element with the least worst noise that keeps the low edge in its share, the time constant under $stage.node_tau_max, I0 at least $stage.ig_ratio_min times the largest device current, the drop in its band and the estimated THD at slow-cold under channel.thd_max less pr.thd_margin_db, and of those within 1% of the stage's noise budget from the least noise it takes the fewest elements. The settling time is the time constant times the log of the drop over 10 mV, the time the node needs once a reset releases it at zero drop. Each corner's I0 follows the replica's current with the element's own width and stack, and rises with its middle node, half the drop above the output common mode. Figures are the worst over the corners and crossings. The chosen element's final figures in design/channel.tcl add each middle node's capacitance as a ladder." ""]
    set series [dict get $chosen series]
    lappend lines "## $series in series, I0 from 0.4 to 2.5 times the choice" "" \
        "| device W/L um | stack | I0 at tt pA | low edge Hz | time constant ms | settling ms | I0 over current | noise uVrms | THD at slow-cold dB | holds |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach row $rows {
        set ratio [expr {[dict get $row i0] / [dict get $chosen i0]}]
        if {[dict get $row series] != $series || $ratio < 0.4 || $ratio > 2.5} {
            continue
        }
        set cells [list [format %g/%g [dict get $row w] [set [namespace current]::element_l]] [dict get $row stack] \
            [format %.1f [expr {1e12 * [row_i0 $row]}]] {*}[trade_cells $row]]
        if {$row eq $chosen} {
            set cells [lmap cell $cells {string cat "**" $cell "**"}]
        }
        lappend lines "| [join $cells { | }] |"
    }
    lappend lines "" "## Best of each series count" "" \
        "| in series | device W/L um | I0 at tt pA | low edge Hz | time constant ms | settling ms | I0 over current | noise uVrms | THD at slow-cold dB | holds |" \
        "|---|---|---|---|---|---|---|---|---|---|"
    foreach count [lsort -integer -unique [lmap row $rows {dict get $row series}]] {
        set group [lmap row $rows {expr {[dict get $row series] == $count ? $row : [continue]}}]
        set best [pick $group $budget]
        if {$best eq ""} {
            lappend lines "| $count | none holds | | | | | | | | [trade_text $group] |"
            continue
        }
        lappend lines "| $count | [format %g/%g [dict get $best w] [set [namespace current]::element_l]] | [format %.1f [expr {1e12 * [row_i0 $best]}]] | [join [trade_cells $best] { | }] |"
    }
    return "[join $lines \n]\n"
}

# The common mode at slow-cold against the floor that the follower sinks need under the element
# nearest each stage's output at its negative peak, and the ceiling that each tail allows
proc shasize::pseudo::vcm_keys {spec design} {
    set name slow_cold
    set ut [ut [dict get [shasize::corners::get $name] temp]]
    set sink_ut [shasize::spec::get $spec pr.sink_vds_ut]
    set vcm [shasize::stage::bias_at $design vcm_v $name]
    set floor 0.0
    set ceiling Inf
    foreach stage {stage1 stage2} {
        set vds [shasize::number [shasize::netlist::value $design $stage.pr.sink_vds.${name}_v] $stage.pr.sink_vds]
        set floor [expr {max($floor, $vcm - $vds + $sink_ut * $ut)}]
        set ceiling [expr {min($ceiling, [shasize::number [shasize::netlist::value $design $stage.vcm_max_v] $stage.vcm_max_v])}]
    }
    if {$vcm < $floor || $vcm > $ceiling} {
        error [format "the common mode at slow_cold (%.3f V) lies outside %.3f V, where the follower sinks keep %g UT at the negative peak, to %.3f V, where the tails keep their VSD" $vcm $floor $sink_ut $ceiling]
    }
    return [dict create pr.vcm_floor.${name}_v [format %.4g $floor] pr.vcm_ceiling.${name}_v [format %.4g $ceiling]]
}
