package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root lib]
package require cabin
cd $root
configure -tmpdir [file join $root build tests]

proc failure {script} {
    try {
        uplevel 1 $script
    } trap {CABIN REPORT} {message} {
        return $message
    }
    return passed
}

test report-values {the spec table is read by row and corner} -body {
    set values [cabin::report::values tests/cases/report_values.csv]
    list [dict get $values {tc_box slow_cold}] [dict get $values {mc_sigma {tt, sigma of 40 samples}}] \
        [dict size $values]
} -result {{14.236 layout} {3.87 layout} 4}

test report-values-garbled {a value that is not a number fails with its line} -body {
    failure {cabin::report::values tests/cases/report_values_garbled.csv}
} -result {tests/cases/report_values_garbled.csv: line 2: '10.3O54' is not a number}

test report-values-short {a line with a field missing fails} -body {
    failure {cabin::report::values tests/cases/report_values_short.csv}
} -result {tests/cases/report_values_short.csv: line 2: 4 fields, expected 5}

test report-values-header {a table with another header fails} -body {
    failure {cabin::report::values tests/cases/report_values_header.csv}
} -result {tests/cases/report_values_header.csv: header is not 'row,where,value,unit,netlist'}

test report-values-twice {a row given twice at one place fails} -body {
    failure {cabin::report::values tests/cases/report_values_twice.csv}
} -result {tests/cases/report_values_twice.csv: line 3: tc_box at tt given twice}

test report-values-missing {a missing table fails} -body {
    failure {cabin::report::values tests/cases/no_such_values.csv}
} -result {tests/cases/no_such_values.csv: missing; run the sign-off first}

test report-compare-order {the worst predicted and simulated corners in either order} -body {
    set prediction [dict create a {tc_ppm 30} b {tc_ppm 20}]
    set simulated [dict create a {25 layout} b {31 layout}]
    set one [cabin::report::compare $prediction $simulated]
    set reversed [dict create b {tc_ppm 20} a {tc_ppm 30}]
    set two [cabin::report::compare $reversed $simulated]
    list [dict get $one worst_predicted] [dict get $one worst_simulated] \
        [dict get $two worst_predicted] [dict get $two worst_simulated]
} -result {{a 30} {b 31} {a 30} {b 31}}

test report-compare-missing {a predicted corner without a simulated value fails} -body {
    failure {cabin::report::compare [dict create a {tc_ppm 30}] {}}
} -result {no simulated box TC at a}

test report-no-netlist {the crossings need the extracted netlist} -body {
    failure {cabin::report::crossings {x {}} tests/cases/no_such_netlist.spice [temporaryDirectory]}
} -result {tests/cases/no_such_netlist.spice: no extracted netlist; run the sign-off first}

test report-agree {a bench figure a factor of two off its own table fails} -body {
    set table {{-40 1.000} {27 1.001} {125 1.0016}}
    set box [expr {0.0016 / (1.001 * 165) * 1e6}]
    list [format %.3f [cabin::report::agree $box $table x]] \
        [failure {cabin::report::agree [expr {2 * $box}] $table x}]
} -result {9.687 {x: the bench prints 19.375 ppm/C, its table gives 9.687 ppm/C}}

# hand loop gain against the loop bench

proc loop_design {db} {
    return [dict create sizing [dict create amplifier [dict create loop_gain_tt_db $db]]]
}

test report-loop-inside {2.99 dB apart in either sense passes} -body {
    set values [dict create {loop_gain tt} {70.00 extracted}]
    list [string match "*2.99 dB apart*" [cabin::report::loop_check [loop_design 72.99] $values]] \
        [string match "*2.99 dB apart*" [cabin::report::loop_check [loop_design 67.01] $values]]
} -result {1 1}

test report-loop-outside {3.01 dB apart in either sense fails} -body {
    set values [dict create {loop_gain tt} {70.00 extracted}]
    list [catch {cabin::report::loop_check [loop_design 73.01] $values}] \
        [catch {cabin::report::loop_check [loop_design 66.99] $values}]
} -result {1 1}

test report-loop-missing {a design without the hand figure, or a table without the bench's, fails} -body {
    list [catch {cabin::report::loop_check {} [dict create {loop_gain tt} {70 extracted}]} a] $a \
        [catch {cabin::report::loop_check [loop_design 70] [dict create {tc_box tt} {9 extracted}]} b] $b
} -result {1 {design: sizing.amplifier.loop_gain_tt_db: missing; run bin/cabin size} 1 {the sign-off's table has no loop_gain at tt}}

proc margin_design {degrees} {
    dict create sizing [dict create amplifier [dict create phase_margin_tt_deg $degrees]]
}

test report-margin-inside {9.99 degrees apart in either sense is within} -body {
    set values [dict create {phase_margin tt} {70.00 extracted}]
    list [cabin::report::margin_check [margin_design 79.99] $values] \
        [cabin::report::margin_check [margin_design 60.01] $values]
} -result {{phase margin at tt: 79.99 degrees by hand, 70.00 degrees on the loop bench, 9.99 apart (at most 10.0)} {phase margin at tt: 60.01 degrees by hand, 70.00 degrees on the loop bench, 9.99 apart (at most 10.0)}}

test report-margin-outside {10.01 degrees apart in either sense is printed as a miss} -body {
    set values [dict create {phase_margin tt} {70.00 extracted}]
    list [string match "*10.01 apart*, a miss*" [cabin::report::margin_check [margin_design 80.01] $values]] \
        [string match "*10.01 apart*, a miss*" [cabin::report::margin_check [margin_design 59.99] $values]]
} -result {1 1}

test report-margin-missing {a design without the hand figure, or a table without the bench's, fails} -body {
    list [catch {cabin::report::margin_check {} [dict create {phase_margin tt} {70 extracted}]} a] $a \
        [catch {cabin::report::margin_check [margin_design 70] [dict create {tc_box tt} {9 extracted}]} b] $b
} -result {1 {design: sizing.amplifier.phase_margin_tt_deg: missing; run bin/cabin size} 1 {the sign-off's table has no phase_margin at tt}}

cleanupTests
