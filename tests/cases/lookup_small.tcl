# Writes tests/cases/lookup_small.tsv, the small lookup table of closed formulas (tclsh tests/cases/lookup_small.tcl)
set columns {sid gm vds ig l_um cgdol temp vgs id cgd vsb gds gmb cgg cgs cgb cgsol vth sfl sigs sigd}
set gmids {1 {20 25 15 8 4} 2 {25 20 15 8 4}}
set lines [list "# Lookup test table from closed formulas, written by tests/cases/lookup_small.tcl: id = 1e-6 (1+10 vgs)(1+vds)(1+vsb)(1+temp/100)/l, gm = gmid(l,vgs) id with gmid {20 25 15 8 4} at l 1 and {25 20 15 8 4} at l 2, cgg = 1e-15 (1+l+10 vds+100 vsb+1000 vgs), ig = 1e-15 (2+vgs+vds), cgd = 1e-16 (1+10 vgs), cgdol = 3e-16 (1+vds), vth = 0.3 - 0.001 temp + 0.1 vsb, sigs = 3.2e-34 (1+vgs), sigd = 1.6e-34 (1+vds); columns shuffled, l 2 rows in falling vgs" \
    [join $columns \t]]
foreach temp {0 37} {
    foreach l {1 2} {
        foreach vsb {0 0.2} {
            foreach vds {0.1 0.3} {
                set steps {0 1 2 3 4}
                if {$l == 2} {
                    set steps [lreverse $steps]
                }
                foreach step $steps {
                    set vgs [expr {$step / 10.0}]
                    set id [expr {1e-6 * (1 + 10 * $vgs) * (1 + $vds) * (1 + $vsb) * (1 + $temp / 100.0) / $l}]
                    set gm [expr {[lindex [dict get $gmids $l] $step] * $id}]
                    set cgg [expr {1e-15 * (1 + $l + 10 * $vds + 100 * $vsb + 1000 * $vgs)}]
                    set row [dict create sid [expr {1e-25 * (1 + $vgs)}] gm $gm vds $vds \
                        ig [expr {1e-15 * (2 + $vgs + $vds)}] l_um $l cgdol [expr {3e-16 * (1 + $vds)}] \
                        temp $temp vgs $vgs id $id cgd [expr {1e-16 * (1 + 10 * $vgs)}] vsb $vsb \
                        gds [expr {0.2 * $id}] gmb [expr {0.2 * $gm}] cgg $cgg cgs [expr {0.6 * $cgg}] \
                        cgb [expr {0.3 * $cgg}] cgsol 4e-16 vth [expr {0.3 - 0.001 * $temp + 0.1 * $vsb}] sfl [expr {1e-22 * (1 + $vgs) / $l}] \
                        sigs [expr {3.2e-34 * (1 + $vgs)}] sigd [expr {1.6e-34 * (1 + $vds)}]]
                    lappend lines [join [lmap name $columns {format %g [dict get $row $name]}] \t]
                }
            }
        }
    }
}
set handle [open [file join [file dirname [info script]] lookup_small.tsv] w]
puts $handle [join $lines \n]
close $handle
