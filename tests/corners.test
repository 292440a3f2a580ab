# Corner and crossing lookup
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize

test corners-1.1 {sign-off corners carry their sections, temperature and supply} -body {
    lmap name {tt ss ff} {
        set corner [shasize::corners::get $name]
        dict with corner {list $mos $res $cap $temp $vdd}
    }
} -result {{mos_tt res_typ cap_typ 37 1.2} {mos_ss res_wcs cap_wcs 70 1.08} {mos_ff res_bcs cap_bcs 0 1.32}}

test corners-1.2 {crossings carry their sections, temperature and supply} -body {
    lmap name {fast_hot_lo fast_hot_hi slow_cold} {
        set corner [shasize::corners::get $name]
        dict with corner {list $mos $res $cap $temp $vdd $table}
    }
} -result {{mos_ff res_bcs cap_bcs 70 1.08 ff} {mos_ff res_bcs cap_bcs 70 1.32 ff} {mos_ss res_wcs cap_wcs 0 1.08 ss}}

test corners-1.3 {deck header names the kit's sections, the thick-oxide models with the lv ones} -body {
    shasize::corners::header ss
} -result ".lib cornerMOSlv.lib mos_ss\n.lib cornerMOShv.lib mos_ss\n.lib cornerRES.lib res_wcs\n.lib cornerCAP.lib cap_wcs\n.temp 70\n.param vsupply=1.08"

test corners-1.5 {the skewed crossings carry their sections, temperature, supply and table} -body {
    lmap name {fs_hot fs_cold sf_hot sf_cold} {
        set corner [shasize::corners::get $name]
        dict with corner {list $mos $res $cap $temp $vdd $table}
    }
} -result {{mos_fs res_bcs cap_bcs 70 1.32 fs} {mos_fs res_bcs cap_bcs 0 1.32 fs} {mos_sf res_wcs cap_wcs 70 1.08 sf} {mos_sf res_wcs cap_wcs 0 1.08 sf}}

test corners-1.6 {the skewed crossings stay apart from the sizing corners} -body {
    list [shasize::corners::names] [shasize::corners::extra_names]
} -result {{tt ss ff fast_hot_lo fast_hot_hi slow_cold} {fs_hot fs_cold sf_hot sf_cold}}

test corners-1.4 {every section named in a header of any corner or crossing exists in the kit's files} -body {
    set models [file join [shasize::kit_root] libs.tech ngspice models]
    set missing {}
    foreach name [concat [shasize::corners::names] [shasize::corners::extra_names]] {
        foreach line [split [shasize::corners::header $name] \n] {
            if {[regexp {^\.lib (\S+) (\S+)$} $line -> file section]} {
                set text [shasize::read_file [file join $models $file]]
                if {![regexp -line -nocase "^\\.lib\\s+$section\\s*\$" $text]} {
                    lappend missing $file:$section
                }
            }
        }
    }
    set missing
} -result {}

test corners-2.1 {an unknown corner name is refused, naming the skewed crossings among the known} -body {
    shasize::corners::get sf_warm
} -returnCodes error -result {unknown corner 'sf_warm' (known: tt, ss, ff, fast_hot_lo, fast_hot_hi, slow_cold, fs_hot, fs_cold, sf_hot, sf_cold)}

test corners-2.2 {an empty corner name is refused} -body {
    shasize::corners::header {}
} -returnCodes error -match glob -result {unknown corner '' *}

test corners-2.3 {capacitor factor follows the section} -body {
    lmap name {tt ss ff} {shasize::corners::cap_factor $name}
} -result {1.0 1.1 0.9}

cleanupTests
