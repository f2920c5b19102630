package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
package require json
cd $root
configure -tmpdir [file join $root build tests]

set scratch [makeDirectory matching]
set cases [file join $root tests cases]
set models [file join $env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]

proc failure {script} {
    try {
        uplevel 1 $script
    } on error {message options} {
        return [list [dict get $options -errorcode] $message]
    }
    return "no error"
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc rounded {row} {
    lmap key {seeds mean_mv lowest_mv highest_mv sigma_mv stderr_mv} {format %.5f [dict get $row $key]}
}

# Statistics

# Mean 1044, squares 16 + 4 + 0 + 4 + 16 = 40, sigma sqrt(40 / 4) = 3.16228 mV,
# standard error 3.16228 / sqrt(2 x 4) = 1.11803 mV
test matching-statistics-hand {sigma and standard error of five samples against the hand values} -body {
    rounded [cabin::matching::statistics hbt {1040 1042 1044 1046 1048}]
} -result {5.00000 1044.00000 1040.00000 1048.00000 3.16228 1.11803}

test matching-statistics-order {lowest and highest come out the same in any order} -body {
    lmap vrefs {{1041 1043 1047} {1047 1043 1041} {1043 1047 1041}} {
        set row [cabin::matching::statistics mos $vrefs]
        list [dict get $row lowest_mv] [dict get $row highest_mv]
    }
} -result {{1041 1047} {1041 1047} {1041 1047}}

test matching-statistics-equal {the same VREF for every seed fails rather than giving zero} -body {
    failure {cabin::matching::statistics resistor {1000.0 1000.0 1000.0}}
} -result [list {CABIN MATCHING} \
    "resistor: VREF is 1000.0 mV for every seed, so the mismatch section changed nothing"]

# sqrt(9 + 16 + 144) = 13 mV; standard error sqrt(0.9^2 + 1.6^2 + 14.4^2) / 13
# = 14.51654 / 13 = 1.11666 mV
test matching-quadrature-hand {sum in quadrature and its standard error against the hand values} -body {
    lmap value [cabin::matching::quadrature {{3 0.3} {4 0.4} {12 1.2}}] {format %.5f $value}
} -result {13.00000 1.11666}

test matching-quadrature-order {the sum does not depend on which group is largest} -body {
    lmap pairs {{{12 1.2} {4 0.4} {3 0.3}} {{4 0.4} {12 1.2} {3 0.3}}} {
        lmap value [cabin::matching::quadrature $pairs] {format %.5f $value}
    }
} -result {{13.00000 1.11666} {13.00000 1.11666}}

# Decks

test matching-deck {the MOS group's deck has its seed, the kit sections, the sign-off's tolerance, the bias and the netlist} -body {
    set netlist [file join $cases standin_bandgap.spice]
    set body [cabin::proof::bench_body benches/mc.sp]
    set deck [cabin::matching::deck mos 17 $netlist $body]
    set lines [split $deck \n]
    list [string equal [lrange $lines 1 9] [list ".option seed=17" \
            ".lib [file join $models cornerMOShv.lib] mos_tt_mismatch" \
            ".lib [file join $models cornerRES.lib] res_typ" \
            ".lib [file join $models cornerCAP.lib] cap_typ" \
            ".lib [file join $models cornerHBT.lib] hbt_typ" \
            ".option $cabin::ngspice::options" ".temp 27" ".param vdd=3.3" ".include $netlist"]] \
        [string equal [join [lrange $lines 10 end] \n] $body] \
        [regexp {echo "vref_mv = } $deck]
} -result {1 1 1}

test matching-sections {each group switches on only its own mismatch sections} -body {
    lmap group {hbt mos resistor all} {
        set deck [cabin::matching::deck $group 1 [file join $cases standin_bandgap.spice] ""]
        list $group [regexp -all -inline {\S+_mismatch} $deck]
    }
} -result [list {hbt hbt_typ_mismatch} {mos mos_tt_mismatch} {resistor res_typ_mismatch} \
    {all {mos_tt_mismatch res_typ_mismatch hbt_typ_mismatch}}]

test matching-kit-sections {every section of every group is in the kit's corner files} -body {
    foreach {group corner} $cabin::matching::groups {
        cabin::matching::check_sections [cabin::corners::libraries $corner]
    }
} -result {}

test matching-kit-section-missing {a section name the kit file lacks fails, a prefix of one too} -body {
    lmap section {mos_tt_mismatches mos_tt_mis} {
        failure {cabin::matching::check_sections [list ".lib [file join $models cornerMOShv.lib] $section"]}
    }
} -result [list [list {CABIN MATCHING} "[file join $models cornerMOShv.lib]: no section mos_tt_mismatches"] \
    [list {CABIN MATCHING} "[file join $models cornerMOShv.lib]: no section mos_tt_mis"]]

# Inputs

test matching-terms {the sizing terms are read from the design} -body {
    cabin::matching::read_terms [file join $cases matching_design.json]
} -result {hbt 2.5 mos 2.0 resistor 1.0}

test matching-terms-missing {a design without its sizing fails naming the key} -body {
    failure {cabin::matching::read_terms tests/cases/design_small.json}
} -result [list {CABIN MATCHING} \
    "tests/cases/design_small.json: no sizing.hbt_sigma_mv; cabin size writes it"]

test matching-terms-garbled {a term that is not a number fails} -body {
    failure {cabin::matching::read_terms tests/cases/matching_design_garbled.json}
} -result [list {CABIN MATCHING} \
    "tests/cases/matching_design_garbled.json: sizing.hbt_sigma_mv is not a sigma in mV (about 2.5)"]

test matching-missing-netlist {a missing netlist fails before any run} -body {
    set netlist [file join $scratch none.spice]
    failure {cabin::matching::run -netlist $netlist -design tests/cases/matching_design.json -root $scratch}
} -result [list {CABIN MATCHING} "[file join $scratch none.spice]: no netlist;\
    signoff run signoff/bandgap.toml --only drc,lvs,pex extracts it"]

test matching-seeds {fewer than three seeds, or not a whole number, fails} -body {
    lmap count {2 x 2.5} {
        failure {cabin::matching::run -seeds $count -netlist tests/cases/standin_bandgap.spice \
            -design tests/cases/matching_design.json -root $scratch}
    }
} -result [lmap count {2 x 2.5} {
    list {CABIN MATCHING} "-seeds $count: give a whole number of at least 3"
}]

# Results of runs

test matching-vref {a run's vref is read} -body {
    cabin::matching::vref {vref_mv 1040.81 vce_max_v 0.64} run_folder
} -result 1040.81

test matching-vref-garbled {a garbled or missing vref stops the command naming the run folder} -body {
    lmap name {matching_run_garbled.out matching_run_nan.out matching_run_unit.out} {
        set result [cabin::ngspice::parse [viewFile $name $cases]]
        failure {cabin::matching::vref $result build/run/matching_hbt_7}
    }
} -result [list \
    {{CABIN MATCHING} {build/run/matching_hbt_7: figure vref_mv is not a finite number (1040.8l)}} \
    {{CABIN MATCHING} {build/run/matching_hbt_7: figure vref_mv is not a finite number (nan)}} \
    {{CABIN MATCHING} {build/run/matching_hbt_7: figure vref_mv missing}}]

test matching-standin {two seeds of one group on the stand-in run, one folder each} -body {
    set vrefs [cabin::matching::measure hbt {1 2} tests/cases/standin_bandgap.spice \
        [cabin::proof::bench_body benches/mc.sp] $scratch]
    list [dict keys $vrefs] [lmap vref [dict get $vrefs hbt] {near $vref 1000 0.01}] \
        [file isfile [file join $scratch build run matching_hbt_2 deck.sp]]
} -result {hbt {1 1} 1}

test matching-failed-run {a run that fails stops the command naming its folder} -body {
    set bare [makeFile ".subckt bandgap VDD VSS VREF\nR1 VREF VSS 1k\nR2 VDD VREF 2k\n.ends bandgap" \
        bare.spice $scratch]
    failure {cabin::matching::measure resistor 1 $bare [cabin::proof::bench_body benches/mc.sp] $scratch}
} -match glob -result [list {CABIN NGSPICE} "[file join $scratch build run matching_resistor_1]: *"]

test matching-fallback {a sample whose operating point came from the transient fallback stops the command} -body {
    failure {cabin::matching::measure all 1 tests/cases/standin_fallback.spice \
        [cabin::proof::bench_body benches/mc.sp] $scratch}
} -match glob -result [list {CABIN NGSPICE} "[file join $scratch build run matching_all_1]: Note: Transient op started"]

test matching-json {the split file is JSON with a null ratio where a term is zero} -body {
    set row [dict create group mos sections {mos_tt_mismatch res_typ cap_typ hbt_typ} seeds 3 \
        mean_mv 1044 lowest_mv 1041 highest_mv 1047 sigma_mv 3 stderr_mv 1.2 term_mv 0 \
        term allowed ratio "" vref_mv {1041 1044 1047}]
    set result [dict create netlist x.spice design x.json temp_c 27 vdd_v 3.3 first_seed 1 seeds 3 \
        rows [list $row] quadrature_mv 3 quadrature_stderr_mv 1.2 all_to_quadrature 1]
    set groups [dict get [json::json2dict [cabin::matching::json $result]] groups]
    list [llength $groups] [dict get [lindex $groups 0] ratio] [dict get [lindex $groups 0] vref_mv] \
        [dict get [lindex $groups 0] sections]
} -result {1 null {1041 1044 1047} {mos_tt_mismatch res_typ cap_typ hbt_typ}}

cleanupTests
