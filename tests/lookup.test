# Tests of the gm/ID table reader and lookup, on a small table of closed formulas
package require tcltest 2
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize

set small [file join $root tests cases lookup_small.tsv]
set work [file join $root build tests lookup]
file delete -force $work
file mkdir $work

proc near {value expected {relative 1e-9}} {
    expr {abs($value - $expected) <= $relative * abs($expected)}
}

# Variants of the small table, written beside the other test output
proc variant {name edit} {
    global small work
    set lines [split [string trimright [shasize::read_file $small] \n] \n]
    set lines [apply [list lines $edit] $lines]
    set path [file join $work $name]
    shasize::write_file $path "[join $lines \n]\n"
    return $path
}

proc drop_column {lines column} {
    set header [split [lindex $lines 1] \t]
    set index [lsearch -exact $header $column]
    return [lmap line $lines {
        if {[string index $line 0] eq "#"} {
            set line
        } else {
            join [lreplace [split $line \t] $index $index] \t
        }
    }]
}

set table [shasize::lookup::load $small]
set at37 {-temp 37 -vsb 0 -vds 0.1}

# Reading by name

test lookup-1.1 {columns come back in the file's order} -body {
    shasize::lookup::columns $table
} -result {sid gm vds ig l_um cgdol temp vgs id cgd vsb gds gmb cgg cgs cgb cgsol vth sfl sigs sigd}

test lookup-1.2 {gate current ig read by name} -body {
    near [shasize::lookup::at $table ig -temp 0 -l 1 -vds 0.3 -vsb 0 -vgs 0.2] 2.5e-15
} -result 1

test lookup-1.3 {cgd and its overlap cgdol read by name} -body {
    list [near [shasize::lookup::at $table cgd -temp 0 -l 1 -vds 0.3 -vsb 0 -vgs 0.2] 3e-16] \
        [near [shasize::lookup::at $table cgdol -temp 0 -l 1 -vds 0.3 -vsb 0 -vgs 0.2] 3.9e-16]
} -result {1 1}

test lookup-1.4 {rows in falling VGS order read the same as rising} -body {
    list [near [shasize::lookup::at $table cgg -temp 0 -l 2 -vds 0.1 -vsb 0 -vgs 0.1] 1.04e-13] \
        [near [shasize::lookup::at $table cgg -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0.1] 1.03e-13]
} -result {1 1}

# Interpolation

test lookup-2.1 {interpolation in L, VDS, VSB and VGS against the hand value} -body {
    # cgg = 1e-15 (1 + 1.25 + 10*0.15 + 100*0.05 + 1000*0.125)
    near [shasize::lookup::at $table cgg -temp 37 -l 1.25 -vds 0.15 -vsb 0.05 -vgs 0.125] 1.3375e-13
} -result 1

test lookup-2.2 {temperature is taken from its own rows} -body {
    list [near [shasize::lookup::at $table vth -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0] 0.3] \
        [near [shasize::lookup::at $table vth -temp 37 -l 1 -vds 0.1 -vsb 0 -vgs 0] 0.263]
} -result {1 1}

test lookup-2.3 {gm/ID column derived from gm and id} -body {
    near [shasize::lookup::at $table gmid -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0.1] 25
} -result 1

# gm/ID side and peak

test lookup-3.1 {peak after the first point (l 1) and at it (l 2)} -body {
    list [near [shasize::lookup::gmid_max $table {*}$at37 -l 1] 25] \
        [near [shasize::lookup::gmid_max $table {*}$at37 -l 2] 25]
} -result {1 1}

test lookup-3.2 {gm/ID 22 on the strong-inversion side when the peak comes second} -body {
    # crossings at VGS 0.04 (weak side) and 0.13 (strong side)
    near [shasize::lookup::at $table vgs {*}$at37 -l 1 -gmid 22] 0.13
} -result 1

test lookup-3.3 {gm/ID 22 when the peak comes first} -body {
    near [shasize::lookup::at $table vgs {*}$at37 -l 2 -gmid 22] 0.06
} -result 1

test lookup-3.4 {column at a gm/ID} -body {
    # gm/ID 22 lies 0.3 of the way from VGS 0.1 (25) to 0.2 (15), so VGS 0.13, and id is
    # interpolated in its logarithm between 2.2e-6 and 3.3e-6 at temp 0
    near [shasize::lookup::at $table id -temp 0 -l 1 -vds 0.1 -vsb 0 -gmid 22] [expr {2.2e-6 * 1.5 ** 0.3}]
} -result 1

test lookup-3.9 {between two VGS points id is their geometric mean and cgg their arithmetic mean} -body {
    # id = 1e-6 (1 + 10 vgs)(1.1) and cgg = 1e-15 (1 + 1 + 1 + 1000 vgs) at l 1, vds 0.1, temp 0
    list [near [shasize::lookup::at $table id -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0.15] [expr {sqrt(2.2e-6 * 3.3e-6)}]] \
        [near [shasize::lookup::at $table cgg -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0.15] 153e-15]
} -result {1 1}

test lookup-3.11 {where one of the two VGS points holds no current, id falls back to a straight line} -body {
    # row 4 of the file is temp 0, l 1, vsb 0, vds 0.1 at vgs 0.1; its id is set to zero
    set path [variant zero_id.tsv {
        set fields [split [lindex $lines 3] \t]
        lset lines 3 [join [lreplace $fields 8 8 0] \t]
        set lines
    }]
    set zero [shasize::lookup::load $path]
    near [shasize::lookup::at $zero id -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0.15] [expr {3.3e-6 / 2}]
} -result 1

test lookup-3.10 {across L the flicker density follows its power of L and cgg stays linear} -body {
    # sfl = 1e-22 (1 + vgs) / l is exact in log-log; cgg = 1e-15 (1 + l + 1 + 200) is linear in l
    list [near [shasize::lookup::at $table sfl -temp 0 -l 1.5 -vds 0.1 -vsb 0 -vgs 0.2] [expr {1.2e-22 / 1.5}]] \
        [near [shasize::lookup::at $table cgg -temp 0 -l 1.5 -vds 0.1 -vsb 0 -vgs 0.2] 203.5e-15]
} -result {1 1}

test lookup-3.5 {gm/ID at the peak is the peak VGS} -body {
    near [shasize::lookup::at $table vgs {*}$at37 -l 1 -gmid 25] 0.1
} -result 1

test lookup-3.6 {gm/ID just past the peak fails} -body {
    shasize::lookup::at $table vgs {*}$at37 -l 1 -gmid 25.001
} -returnCodes error -match glob -result {gm/ID 25.001 is above the peak 25 at*}

test lookup-3.7 {gm/ID just below the strong-inversion end fails} -body {
    shasize::lookup::at $table vgs {*}$at37 -l 1 -gmid 3.999
} -returnCodes error -match glob -result {gm/ID 3.999 is below the table's strong-inversion end 4 at*}

test lookup-3.8 {gm/ID at the strong-inversion end is the last VGS} -body {
    near [shasize::lookup::at $table vgs {*}$at37 -l 1 -gmid 4] 0.4
} -result 1

# Requests at and past the table's edges

test lookup-4.1 {edges of every axis are inside} -body {
    list [near [shasize::lookup::at $table cgg -temp 37 -l 2 -vds 0.3 -vsb 0.2 -vgs 0.4] 4.26e-13] \
        [near [shasize::lookup::at $table cgg -temp 0 -l 1 -vds 0.1 -vsb 0 -vgs 0] 3e-15]
} -result {1 1}

foreach {name option value message} {
    l-above -l 2.001 {l_um 2.001 is outside the table's range 1.0 to 2.0*}
    l-below -l 0.999 {l_um 0.999 is outside the table's range 1.0 to 2.0*}
    vds-above -vds 0.301 {vds 0.301 is outside*}
    vds-below -vds 0.099 {vds 0.099 is outside*}
    vsb-above -vsb 0.201 {vsb 0.201 is outside*}
    vsb-below -vsb -0.001 {vsb -0.001 is outside*}
    vgs-above -vgs 0.401 {vgs 0.401 is outside*}
    vgs-below -vgs -0.001 {vgs -0.001 is outside*}
    temp-between -temp 36 {temperature 36.0 is not in the table, which has 0.0, 37.0 C*}
} {
    test lookup-4.$name "$option $value fails" -body {
        set request [dict create -temp 37 -l 1 -vds 0.1 -vsb 0 -vgs 0.2]
        dict set request $option $value
        shasize::lookup::at $table cgg {*}$request
    } -returnCodes error -match glob -result $message
}

test lookup-4.10 {both -vgs and -gmid fail} -body {
    shasize::lookup::at $table id {*}$at37 -l 1 -vgs 0.1 -gmid 20
} -returnCodes error -result {give exactly one of -vgs and -gmid}

test lookup-4.11 {missing -temp fails} -body {
    shasize::lookup::at $table id -l 1 -vds 0.1 -vsb 0 -vgs 0.1
} -returnCodes error -result {missing option -temp}

test lookup-4.12 {unknown column fails} -body {
    shasize::lookup::at $table cgdd {*}$at37 -l 1 -vgs 0.1
} -returnCodes error -match glob -result {no column 'cgdd' in *lookup_small.tsv}

test lookup-4.13 {unknown handle fails} -body {
    shasize::lookup::at nosuchtable id {*}$at37 -l 1 -vgs 0.1
} -returnCodes error -result {'nosuchtable' is not a loaded table}

# Broken tables

foreach column {ig cgdol cgd} {
    test lookup-5.no-$column "table without $column fails" -body {
        shasize::lookup::load [variant no_$column.tsv "drop_column \$lines $column"]
    } -returnCodes error -match glob -result "*no_$column.tsv:2: the header has no column '$column'"
}

test lookup-5.1 {garbled number fails naming file and line} -body {
    shasize::lookup::load [variant garbled.tsv {lset lines 6 [regsub {^[^\t]+} [lindex $lines 6] 1e-2x5]; set lines}]
} -returnCodes error -match glob -result {*garbled.tsv:7: sid '1e-2x5' is not a number}

test lookup-5.2 {short row fails naming file and line} -body {
    shasize::lookup::load [variant short.tsv {lset lines 9 [join [lrange [split [lindex $lines 9] \t] 0 end-1] \t]; set lines}]
} -returnCodes error -match glob -result {*short.tsv:10: expected 21 fields, found 20}

test lookup-5.3 {empty field fails rather than reading zero} -body {
    shasize::lookup::load [variant blank.tsv {lset lines 4 [regsub {\t[^\t]+\t} [lindex $lines 4] "\t\t"]; set lines}]
} -returnCodes error -match glob -result {*blank.tsv:5: gm '' is not a number}

test lookup-5.4 {missing file fails} -body {
    shasize::lookup::load [file join $work nosuch.tsv]
} -returnCodes error -match glob -result {cannot read *nosuch.tsv}

test lookup-5.5 {missing row of the grid fails} -body {
    shasize::lookup::load [variant hole.tsv {lreplace $lines 12 16}]
} -returnCodes error -match glob -result {*hole.tsv: no rows at temp, l_um, vsb, vds = *}

test lookup-5.6 {header only fails} -body {
    shasize::lookup::load [variant header.tsv {lrange $lines 0 1}]
} -returnCodes error -match glob -result {*header.tsv: no rows}

cleanupTests
