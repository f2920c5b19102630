package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
package require json
cd $root
configure -tmpdir [file join $root build tests]

# Message of a spec refusal, or "accepted"
proc refusal {path} {
    try {
        cabin::spec::read $path
    } trap {CABIN SPEC} {message} {
        return $message
    }
    return accepted
}

# Runs bin/cabin in a folder of its own and returns {status stdout stderr files}
proc cabin_cli {args} {
    set folder [makeDirectory cli]
    file delete -force {*}[glob -nocomplain -directory $folder *]
    set out [makeFile {} cli.out]
    set err [makeFile {} cli.err]
    set here [pwd]
    cd $folder
    set status 0
    try {
        exec [info nameofexecutable] [file join $::root bin cabin] {*}$args > $out 2> $err
    } trap CHILDSTATUS {message options} {
        set status [lindex [dict get $options -errorcode] 2]
    } finally {
        cd $here
    }
    set files [glob -nocomplain -tails -directory $folder *]
    return [list $status [viewFile $out] [viewFile $err] $files]
}

test spec-1 {the block spec is read with its values} {
    set spec [cabin::spec::read spec/bandgap.yaml]
    list [dict get $spec block] [dict get $spec kit] \
        [dict get $spec supply] [dict get $spec temperature min_c] \
        [dict get $spec output vref_v] [dict size [dict get $spec limits]] \
        [dict get $spec limits tc_ppm] [dict get $spec devices hbt]
} {bandgap ihp-sg13g2 {min_v 2.7 nominal_v 3.3 max_v 3.6} -40 1.04 8 35 npn13G2}

test spec-2 {a missing field is named with the file} {
    refusal tests/cases/spec_missing_field.yaml
} {tests/cases/spec_missing_field.yaml: supply.max_v: missing}

test spec-3 {an open flow mapping is refused, not read as half a spec} {
    refusal tests/cases/spec_garbled.yaml
} "tests/cases/spec_garbled.yaml: document: unclosed '\{' from line 5"

test spec-4 {tab indentation is refused} -body {
    refusal tests/cases/spec_tabs.yaml
} -match glob -result {tests/cases/spec_tabs.yaml: document: not valid YAML (*Tabs*)}

test spec-5 {a kit other than ihp-sg13g2 is refused} {
    refusal tests/cases/spec_nokit.yaml
} {tests/cases/spec_nokit.yaml: kit: unknown kit nokit, only ihp-sg13g2 is installed}

test spec-6 {a word where a number belongs is refused} {
    refusal tests/cases/spec_not_number.yaml
} {tests/cases/spec_not_number.yaml: limits.idd_ua: not a finite number (lots)}

test spec-7 {infinity is not a limit} {
    refusal tests/cases/spec_not_finite.yaml
} {tests/cases/spec_not_finite.yaml: limits.tc_ppm: not a finite number (.inf)}

test spec-8 {a minimum above the maximum is refused} {
    refusal tests/cases/spec_min_above_max.yaml
} {tests/cases/spec_min_above_max.yaml: temperature.min_c: must be below temperature.nominal_c (130 >= 27)}

test spec-9 {supplies must be positive} {
    refusal tests/cases/spec_negative_supply.yaml
} {tests/cases/spec_negative_supply.yaml: supply.min_v: must be above 0 (-2.7)}

test spec-10 {an unknown field is refused} {
    refusal tests/cases/spec_unknown_field.yaml
} {tests/cases/spec_unknown_field.yaml: limits.vbe_min_v: unknown field}

test spec-11 {prose is not a spec} {
    refusal tests/cases/spec_prose.yaml
} {tests/cases/spec_prose.yaml: document: not a mapping}

test spec-12 {a missing file is refused} {
    refusal tests/cases/no_such_spec.yaml
} {tests/cases/no_such_spec.yaml: document: no such file}

test spec-13 {cabin spec prints the spec as JSON} {
    lassign [cabin_cli spec [file join $root spec bandgap.yaml]] status out err
    set spec [json::json2dict $out]
    list $status $err [dict get $spec kit] [dict get $spec supply max_v] \
        [dict get $spec temperature min_c] [dict get $spec devices capacitor]
} {0 {} ihp-sg13g2 3.6 -40 cap_cmim}

test spec-14 {a refused spec exits with 2 and writes nothing} {
    cabin_cli spec [file join $root tests cases spec_nokit.yaml]
} [list 2 {} "[file join $root tests cases spec_nokit.yaml]: kit: unknown kit nokit, only ihp-sg13g2 is installed" {}]

test spec-15 {other failures exit with 1} {
    lindex [cabin_cli frobnicate] 0
} 1

cleanupTests
