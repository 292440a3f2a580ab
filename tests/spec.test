package require tcltest 2
namespace import tcltest::*
set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require shasize
set cases [file join $root tests cases]

test spec-read "entries keep their value and unit" -body {
    set spec [shasize::spec::read [file join $cases spec_good.spec]]
    list [shasize::spec::get $spec stage1.cap_unit] [shasize::spec::unit $spec stage1.cap_unit] \
        [shasize::spec::get $spec stage1.cf_units] [shasize::spec::unit $spec stage1.cf_units]
} -result {400.0 fF 5.0 {}}

test spec-missing-file "a missing spec file fails" -body {
    shasize::spec::read [file join $cases no_such.spec]
} -returnCodes error -match glob -result "cannot read *no_such.spec"

test spec-garbled "a value that is not a number fails" -body {
    shasize::spec::read [file join $cases spec_garbled.spec]
} -returnCodes error -match glob -result "*spec_garbled.spec:2:*"

test spec-not-finite "inf and nan are refused as values" -body {
    list [catch {shasize::spec::parse {supply.vdd_min inf V} infinite} first] $first \
        [catch {shasize::spec::parse {supply.vdd_min nan V} missing} second] $second
} -result {1 {infinite:1: value of supply.vdd_min is not a number: 'inf'} 1 {missing:1: value of supply.vdd_min is not a number: 'nan'}}

test number-edges "a number just inside the double range is kept and one past it refused" -body {
    list [shasize::number 1e308 x] [catch {shasize::number 1e309 x} message] $message
} -result {1e+308 1 {x: '1e309' is not a number}}

test spec-twice "an entry given twice fails" -body {
    shasize::spec::read [file join $cases spec_twice.spec]
} -returnCodes error -match glob -result "*given twice*"

test spec-empty "a spec with no entries fails" -body {
    shasize::spec::parse "# nothing\n\n" empty
} -returnCodes error -result "empty: no entries"

test spec-unknown "asking for an entry the spec lacks fails" -body {
    shasize::spec::get [shasize::spec::read [file join $cases spec_good.spec]] stage2.cap_unit
} -returnCodes error -result "spec has no entry 'stage2.cap_unit'"

test spec-not-evaluated "brackets in a value are data, never run" -body {
    shasize::spec::parse {supply.vdd_min [exit] V} bracket
} -returnCodes error -match glob -result "*not a number*"

cleanupTests
