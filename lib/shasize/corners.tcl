# Sign-off corners and corner crossings of the channel

namespace eval shasize::corners {
    # name: MOS section, resistor section, capacitor section, temperature C, supply V
    variable list {
        tt          {mos mos_tt res res_typ cap cap_typ temp 37 vdd 1.2}
        ss          {mos mos_ss res res_wcs cap cap_wcs temp 70 vdd 1.08}
        ff          {mos mos_ff res res_bcs cap cap_bcs temp 0 vdd 1.32}
        fast_hot_lo {mos mos_ff res res_bcs cap cap_bcs temp 70 vdd 1.08}
        fast_hot_hi {mos mos_ff res res_bcs cap cap_bcs temp 70 vdd 1.32}
        slow_cold   {mos mos_ss res res_wcs cap cap_wcs temp 0 vdd 1.08}
    }
    # Crossings of the skewed processes, where the pseudo-resistor loop's supply and bias are checked
    variable extra {
        fs_hot      {mos mos_fs res res_bcs cap cap_bcs temp 70 vdd 1.32}
        fs_cold     {mos mos_fs res res_bcs cap cap_bcs temp 0 vdd 1.32}
        sf_hot      {mos mos_sf res res_wcs cap cap_wcs temp 70 vdd 1.08}
        sf_cold     {mos mos_sf res res_wcs cap cap_wcs temp 0 vdd 1.08}
    }
    variable signoff {tt ss ff}
    variable crossings {fast_hot_lo fast_hot_hi slow_cold}
}

proc shasize::corners::names {} {
    variable list
    return [dict keys $list]
}

# Corner dictionary: name, mos, res, cap, temp, vdd and the table corner
proc shasize::corners::get {name} {
    variable list
    variable extra
    set all [dict merge $list $extra]
    if {![dict exists $all $name]} {
        error "unknown corner '$name' (known: [join [dict keys $all] {, }])"
    }
    set corner [dict get $all $name]
    dict set corner name $name
    dict set corner table [string range [dict get $corner mos] 4 end]
    return $corner
}

# Model sections, temperature and supply lines of a deck; the supply is the parameter vsupply
proc shasize::corners::header {name} {
    set corner [get $name]
    dict with corner {
        return [join [list \
            ".lib cornerMOSlv.lib $mos" \
            ".lib cornerMOShv.lib $mos" \
            ".lib cornerRES.lib $res" \
            ".lib cornerCAP.lib $cap" \
            ".temp $temp" \
            ".param vsupply=$vdd"] \n]
    }
}

# Cap_cmim area factor of the corner's capacitor section
proc shasize::corners::cap_factor {name} {
    return [dict get {cap_typ 1.0 cap_wcs 1.1 cap_bcs 0.9} [dict get [get $name] cap]]
}

proc shasize::corners::extra_names {} {
    variable extra
    return [dict keys $extra]
}
