package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

proc refusal {path} {
    try {
        cabin::corners::read $path
    } trap {CABIN CORNERS} {message} {
        return $message
    }
    return accepted
}

test corners-config {the sign-off configuration gives the locked corners and our own} -body {
    set corners [cabin::corners::read signoff/bandgap.toml]
    list [dict keys $corners] [dict get $corners slow_devices_fast_passives]
} -result {{tt slow_cold fast_hot fast_hot_low slow_devices_fast_passives fast_devices_slow_passives\
fast_cold slow_hot_low} {process ss res bcs cap bcs hbt wcs vdd 3.3 temp 27}}

test corners-include {an included file comes first; comments and other tables are skipped} -body {
    cabin::corners::read tests/cases/corners_include.toml
} -result {tt {process tt res typ cap typ hbt typ vdd 3.3 temp 27} cold {process ss res wcs cap wcs hbt wcs vdd 2.7 temp -40}}

test corners-garbled {a line of a corner that does not read fails} -body {
    refusal tests/cases/corners_garbled.toml
} -result {tests/cases/corners_garbled.toml: line 8: '= 3.3' is neither a string nor a number}

test corners-missing-key {a corner without its temperature fails} -body {
    refusal tests/cases/corners_missing_key.toml
} -result {tests/cases/corners_missing_key.toml: a corner has no temp}

test corners-twice {a corner given twice fails} -body {
    refusal tests/cases/corners_twice.toml
} -result {tests/cases/corners_twice.toml: corner tt given twice}

test corners-missing-file {a missing configuration fails} -body {
    refusal tests/cases/no_such.toml
} -result {tests/cases/no_such.toml: no such configuration}

test corners-libraries {a corner selects the kit's sections} -body {
    set lines [cabin::corners::libraries {process ff res wcs cap wcs hbt bcs vdd 3.3 temp 27}]
    lmap line $lines {list [file tail [lindex $line 1]] [lindex $line 2]}
} -result {{cornerMOShv.lib mos_ff} {cornerRES.lib res_wcs} {cornerCAP.lib cap_wcs} {cornerHBT.lib hbt_bcs}}

cleanupTests
