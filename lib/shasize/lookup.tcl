# gm/ID table lookup with interpolation in L, VDS, VSB and VGS, linear or in the logarithm

namespace eval shasize::lookup {
    variable required {temp l_um vgs vds vsb id gm gds gmb ig cgg cgs cgd cgb cgsol cgdol vth sid sfl sigs sigd}
    variable tables
    variable slices
    variable count 0

    # Columns that grow about exponentially with VGS in weak inversion. Between two VGS points
    # that are both above zero they are interpolated in their logarithm, which is exact for an
    # exponential: a straight line between points 25 mV apart overstates the drain current there
    # by up to 5% and its square, the flicker density, by up to 20%. Across L, where these
    # columns follow about a power of L (the flicker density near 1/L^2), they are interpolated
    # in the logarithm of both, and across VDS and VSB in their own logarithm. Where any of the
    # points is zero or below, they fall back to straight lines. The other columns stay linear
    # in L, VDS, VSB and VGS.
    variable logarithmic {id gm gds gmb sid sfl}

    # Grid values closer than this are the same point
    variable tolerance 1e-9

    # Each cached slice holds about a thousand numbers, so a sizing loop that
    # walks L or VDS finely would grow the cache without end. It is cleared
    # when it reaches this count.
    variable cache_limit 2000
}

proc shasize::lookup::load {path} {
    variable required
    variable tables
    variable count

    set text [shasize::read_file $path]
    set header {}
    set number 0
    set data [dict create]
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set fields [split [string trimright $line \r] \t]

        # Header
        if {$header eq ""} {
            set header $fields
            foreach name $required {
                if {$name ni $header} {
                    error "$path:$number: the header has no column '$name'"
                }
            }
            if {[llength [lsort -unique $header]] != [llength $header]} {
                error "$path:$number: the header names a column twice"
            }
            foreach name {temp l_um vsb vds vgs} {
                set position($name) [lsearch -exact $header $name]
            }
            set width [llength $header]
            continue
        }

        # Row
        if {[llength $fields] != $width} {
            error "$path:$number: expected $width fields, found [llength $fields]"
        }
        set values {}
        foreach field $fields name $header {
            if {![shasize::finite $field]} {
                error "$path:$number: $name '$field' is not a number"
            }
            lappend values [expr {double($field)}]
        }
        set key [lmap name {temp l_um vsb vds} {lindex $values $position($name)}]
        dict lappend data $key [list [lindex $values $position(vgs)] $number $values]
    }
    if {$header eq ""} {
        error "$path: no header line"
    }
    if {[dict size $data] == 0} {
        error "$path: no rows"
    }

    # Grid
    foreach name {temp l_um vsb vds} index {0 1 2 3} {
        set grid($name) [lsort -real -unique [lmap key [dict keys $data] {lindex $key $index}]]
    }
    set vgs_grid {}
    set table [dict create path $path columns $header]
    set slice_map [dict create]
    dict for {key rows} $data {
        set rows [lsort -real -index 0 $rows]
        set vgs_list [lmap row $rows {lindex $row 0}]
        if {[llength [lsort -real -unique $vgs_list]] != [llength $vgs_list]} {
            error "$path: VGS repeats at temp, l_um, vsb, vds = [join $key {, }]"
        }
        if {[llength $vgs_list] < 2} {
            error "$path: fewer than two VGS points at temp, l_um, vsb, vds = [join $key {, }]"
        }
        if {$vgs_grid eq ""} {
            set vgs_grid $vgs_list
        } elseif {$vgs_list ne $vgs_grid} {
            set line [lindex $rows 0 1]
            error "$path:$line: VGS points differ from the rest of the table at temp, l_um, vsb, vds = [join $key {, }]"
        }
        set columns [dict create]
        set index 0
        foreach name $header {
            dict set columns $name [lmap row $rows {lindex $row 2 $index}]
            incr index
        }
        dict set slice_map $key $columns
    }
    foreach temp $grid(temp) {
        foreach length $grid(l_um) {
            foreach vsb $grid(vsb) {
                foreach vds $grid(vds) {
                    if {![dict exists $slice_map [list $temp $length $vsb $vds]]} {
                        error "$path: no rows at temp, l_um, vsb, vds = $temp, $length, $vsb, $vds"
                    }
                }
            }
        }
    }
    dict set table grid [dict create temp $grid(temp) l_um $grid(l_um) vsb $grid(vsb) vds $grid(vds) vgs $vgs_grid]
    dict set table slices $slice_map

    set handle lookup[incr count]
    set tables($handle) $table
    return $handle
}

proc shasize::lookup::table {handle} {
    variable tables
    if {![info exists tables($handle)]} {
        error "'$handle' is not a loaded table"
    }
    return $tables($handle)
}

proc shasize::lookup::columns {handle} {
    return [dict get [table $handle] columns]
}

proc shasize::lookup::grid {handle} {
    return [dict get [table $handle] grid]
}

# Lower grid index and weight of the upper point for VALUE, or an error
proc shasize::lookup::bracket {grid value name path} {
    variable tolerance
    set first [lindex $grid 0]
    set last [lindex $grid end]
    if {$value < $first - $tolerance || $value > $last + $tolerance} {
        error "$name $value is outside the table's range $first to $last ($path)"
    }
    if {[llength $grid] == 1} {
        return {0 0.0}
    }
    set low 0
    set high [expr {[llength $grid] - 1}]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $grid $middle] <= $value} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set below [lindex $grid $low]
    set above [lindex $grid $high]
    set weight [expr {($value - $below) / ($above - $below)}]
    return [list $low [expr {min(1.0, max(0.0, $weight))}]]
}

proc shasize::lookup::parse {arguments allowed} {
    set options [dict create]
    if {[llength $arguments] % 2} {
        error "option '[lindex $arguments end]' has no value"
    }
    foreach {name value} $arguments {
        set key [string trimleft $name -]
        if {[string index $name 0] ne "-" || $key ni $allowed} {
            error "unknown option '$name' (expected [join [lmap a $allowed {string cat - $a}] {, }])"
        }
        if {![shasize::finite $value]} {
            error "$name '$value' is not a number"
        }
        dict set options $key [expr {double($value)}]
    }
    foreach key {temp l vds vsb} {
        if {![dict exists $options $key]} {
            error "missing option -$key"
        }
    }
    return $options
}

# The VGS sweep at one temperature, L, VDS and VSB, interpolated and cached
proc shasize::lookup::slice {handle temp length vds vsb} {
    variable slices
    variable tolerance
    variable cache_limit
    set key [list $handle $temp $length $vds $vsb]
    if {[info exists slices($key)]} {
        return $slices($key)
    }
    if {[array exists slices] && [array size slices] >= $cache_limit} {
        array unset slices
    }

    set table [table $handle]
    set path [dict get $table path]
    set grid [dict get $table grid]
    set match [lsearch -exact -real [dict get $grid temp] $temp]
    if {$match < 0} {
        foreach value [dict get $grid temp] {
            if {abs($value - $temp) <= $tolerance} {
                set match [lsearch -exact [dict get $grid temp] $value]
            }
        }
    }
    if {$match < 0} {
        error "temperature $temp is not in the table, which has [join [dict get $grid temp] {, }] C ($path)"
    }
    set temp_point [lindex [dict get $grid temp] $match]

    # Corner points in L, VSB and VDS, with linear weights and with the L weight taken in log L
    variable logarithmic
    set points {{}}
    set factors {1.0}
    set log_factors {1.0}
    foreach name {l_um vsb vds} value [list $length $vsb $vds] {
        set axis [dict get $grid $name]
        lassign [bracket $axis $value $name $path] low weight
        set log_weight $weight
        if {$name eq "l_um" && $weight > 0.0} {
            set below [lindex $axis $low]
            set log_weight [expr {log($value / $below) / log([lindex $axis $low+1] / $below)}]
            set log_weight [expr {min(1.0, max(0.0, $log_weight))}]
        }
        set next_points {}
        set next_factors {}
        set next_log {}
        foreach point $points factor $factors log_factor $log_factors {
            lappend next_points [linsert $point end [lindex $axis $low]]
            lappend next_factors [expr {$factor * (1.0 - $weight)}]
            lappend next_log [expr {$log_factor * (1.0 - $log_weight)}]
            if {$weight > 0.0} {
                lappend next_points [linsert $point end [lindex $axis $low+1]]
                lappend next_factors [expr {$factor * $weight}]
                lappend next_log [expr {$log_factor * $log_weight}]
            }
        }
        set points $next_points
        set factors $next_factors
        set log_factors $next_log
    }

    set slice_map [dict get $table slices]
    set result [dict create]
    foreach name [dict get $table columns] {
        set lists [lmap point $points {
            lassign $point point_l point_vsb point_vds
            dict get $slice_map [list $temp_point $point_l $point_vsb $point_vds] $name
        }]
        if {[llength $lists] == 1} {
            dict set result $name [lindex $lists 0]
            continue
        }
        set sum [lmap value [lindex $lists 0] {expr {0.0}}]
        set log_sum $sum
        set positive [lmap value $sum {expr {$name in $logarithmic}}]
        foreach list $lists factor $factors log_factor $log_factors {
            set sum [lmap total $sum value $list {expr {$total + $factor * $value}}]
            set positive [lmap flag $positive value $list {expr {$flag && $value > 0.0}}]
            set log_sum [lmap total $log_sum value $list {expr {$value > 0.0 ? $total + $log_factor * log($value) : $total}}]
        }
        dict set result $name [lmap total $sum log_total $log_sum flag $positive {
            expr {$flag ? exp($log_total) : $total}
        }]
    }
    dict set result vgs [dict get $grid vgs]

    # gm/ID and its peak
    set gmid [lmap gm [dict get $result gm] id [dict get $result id] {
        expr {$id > 0.0 ? $gm / $id : 0.0}
    }]
    set peak 0
    set index 0
    foreach value $gmid {
        if {$value > [lindex $gmid $peak]} {
            set peak $index
        }
        incr index
    }
    dict set result gmid $gmid
    dict set result peak $peak
    dict set result path $path
    set slices($key) $result
    return $result
}

# Y at X on the polyline XS YS, or on its logarithm where LOG is 1 and both points are above zero
proc shasize::lookup::interpolate {xs ys x {log 0}} {
    set last [expr {[llength $xs] - 1}]
    set low 0
    set high $last
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $xs $middle] <= $x} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set x0 [lindex $xs $low]
    set x1 [lindex $xs $high]
    set y0 [lindex $ys $low]
    set y1 [lindex $ys $high]
    if {$x1 == $x0} {
        return $y0
    }
    if {$log && $y0 > 0.0 && $y1 > 0.0} {
        return [expr {$y0 * ($y1 / $y0) ** (($x - $x0) / ($x1 - $x0))}]
    }
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
}

# VGS on the strong-inversion side of the gm/ID peak where gm/ID equals G
proc shasize::lookup::vgs_at_gmid {slice target where} {
    set gmid [dict get $slice gmid]
    set vgs [dict get $slice vgs]
    set peak [dict get $slice peak]
    set top [lindex $gmid $peak]
    if {$target > $top} {
        error "gm/ID $target is above the peak [format %.4g $top] at $where"
    }
    set count [llength $gmid]
    for {set index $peak} {$index < $count - 1} {incr index} {
        set high [lindex $gmid $index]
        set low [lindex $gmid $index+1]
        if {$target <= $high && $target >= $low} {
            set x0 [lindex $vgs $index]
            set x1 [lindex $vgs $index+1]
            if {$high == $low} {
                return $x0
            }
            return [expr {$x0 + ($x1 - $x0) * ($high - $target) / ($high - $low)}]
        }
    }
    if {$target == $top} {
        return [lindex $vgs $peak]
    }
    error "gm/ID $target is below the table's strong-inversion end [format %.4g [lindex $gmid end]] at $where"
}

proc shasize::lookup::at {handle column args} {
    set options [parse $args {temp l vds vsb vgs gmid}]
    if {[dict exists $options vgs] == [dict exists $options gmid]} {
        error "give exactly one of -vgs and -gmid"
    }
    set names [concat [columns $handle] gmid]
    if {$column ni $names} {
        error "no column '$column' in [dict get [table $handle] path]"
    }
    dict with options {}
    set slice [slice $handle $temp $l $vds $vsb]
    set vgs_list [dict get $slice vgs]
    set where "temp $temp, l_um $l, vds $vds, vsb $vsb ([dict get $slice path])"

    if {[dict exists $options gmid]} {
        set vgs [vgs_at_gmid $slice $gmid $where]
    } else {
        bracket $vgs_list $vgs vgs [dict get $slice path]
    }
    if {$column eq "vgs"} {
        return $vgs
    }
    if {$column eq "gmid"} {
        set gm [interpolate $vgs_list [dict get $slice gm] $vgs 1]
        set id [interpolate $vgs_list [dict get $slice id] $vgs 1]
        if {$id <= 0.0} {
            error "no drain current at vgs $vgs, so no gm/ID ($where)"
        }
        return [expr {$gm / $id}]
    }
    variable logarithmic
    return [interpolate $vgs_list [dict get $slice $column] $vgs [expr {$column in $logarithmic}]]
}

# VGS at which the device carries DENSITY (A per um of width), by bisection between 0 and 1.2 V
proc shasize::lookup::vgs_at_density {handle temp l vds vsb density {steps 50}} {
    set low 0.0
    set high 1.2
    if {[at $handle id -temp $temp -l $l -vds $vds -vsb $vsb -vgs $high] < $density} {
        error "current density [format %.3g $density] A/um is above the table at L $l um"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set vgs [expr {($low + $high) / 2}]
        if {[at $handle id -temp $temp -l $l -vds $vds -vsb $vsb -vgs $vgs] < $density} {
            set low $vgs
        } else {
            set high $vgs
        }
    }
    return [expr {($low + $high) / 2}]
}

# gm of a device of width W um carrying CURRENT, as its gm/ID at that density times the current
proc shasize::lookup::gm {handle temp l vds vsb current width} {
    if {$current <= 0 || $width <= 0} {
        error "gm needs a current and a width above zero, got $current A and $width um"
    }
    set vgs [vgs_at_density $handle $temp $l $vds $vsb [expr {$current / $width}]]
    return [expr {[at $handle gmid -temp $temp -l $l -vds $vds -vsb $vsb -vgs $vgs] * $current}]
}

proc shasize::lookup::gmid_max {handle args} {
    set options [parse $args {temp l vds vsb}]
    dict with options {}
    set slice [slice $handle $temp $l $vds $vsb]
    return [lindex [dict get $slice gmid] [dict get $slice peak]]
}
