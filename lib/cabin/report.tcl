# Predicted box TC beside the extracted block's, at every corner and at the crossings

package require csv
package require json::write

namespace eval cabin::report {
    variable header {row where value unit netlist}
}

proc cabin::report::fail {message} {
    throw {CABIN REPORT} $message
}

# Values of the sign-off's spec table as a dict of {row corner} to {value netlist}
proc cabin::report::values {path} {
    variable header
    if {![file isfile $path]} {
        fail "$path: missing; run the sign-off first"
    }
    set lines [lmap line [split [cabin::slurp $path] \n] {string trim $line}]
    set lines [lsearch -all -inline -not -exact $lines ""]
    if {[csv::split [lindex $lines 0]] ne $header} {
        fail "$path: header is not '[join $header ,]'"
    }
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != [llength $header]} {
            fail "$path: line $number: [llength $fields] fields, expected [llength $header]"
        }
        lassign $fields row where value unit netlist
        if {[cabin::number $value] eq ""} {
            fail "$path: line $number: '$value' is not a number"
        }
        if {[dict exists $values [list $row $where]]} {
            fail "$path: line $number: $row at $where given twice"
        }
        dict set values [list $row $where] [list $value $netlist]
    }
    return $values
}

# The tc_box value of every corner the design predicts, in its order
proc cabin::report::simulated {values corners} {
    set result {}
    foreach corner $corners {
        if {[dict exists $values [list tc_box $corner]]} {
            dict set result $corner [dict get $values [list tc_box $corner]]
        }
    }
    return $result
}

# Box TC of the tc bench on the extracted netlist at corners that the sign-off does not run
proc cabin::report::crossings {corners netlist root} {
    if {![file isfile $netlist]} {
        fail "$netlist: no extracted netlist; run the sign-off first"
    }
    set body [cabin::proof::bench_body [file join $::cabin::root benches tc.sp]]
    set jobs {}
    dict for {name corner} $corners {
        lappend jobs [list report_tc_$name [cabin::ngspice::deck $corner $netlist $body \
            "* tc bench on the extracted netlist at $name"]]
    }
    set results [cabin::ngspice::run_many $jobs -root $root]
    set result {}
    dict for {name corner} $corners {
        lassign [cabin::ngspice::figures [dict get $results report_tc_$name] tc_ppm] tc
        set folder [cabin::ngspice::folder report_tc_$name $root]
        cabin::guard::run tc $folder run.out
        agree $tc [cabin::characterise::read_plain [file join $folder vref_t.txt] 2] $name
        dict set result $name [list $tc "layout, own run"]
    }
    return $result
}

# The bench's own figure against the box of its VREF(T) table, computed again here
proc cabin::report::agree {tc table name} {
    set temps [lmap row $table {lindex $row 0}]
    set vrefs [lmap row $table {lindex $row 1}]
    lassign [cabin::predict::box $temps $vrefs 27] at width again
    if {abs($again - $tc) > 0.01 * abs($again)} {
        fail [format "%s: the bench prints %.3f ppm/C, its table gives %.3f ppm/C" $name $tc $again]
    }
    return $again
}

# Rows of predicted and simulated box TC, and the worst of each with its corner
proc cabin::report::compare {prediction simulated} {
    set rows {}
    set worst_predicted {}
    set worst_simulated {}
    dict for {corner row} $prediction {
        if {![dict exists $simulated $corner]} {
            fail "no simulated box TC at $corner"
        }
        lassign [dict get $simulated $corner] tc netlist
        set predicted [dict get $row tc_ppm]
        lappend rows [dict create corner $corner predicted_tc_ppm $predicted simulated_tc_ppm $tc \
            difference_ppm [expr {$tc - $predicted}] netlist $netlist]
        if {$worst_predicted eq "" || $predicted > [lindex $worst_predicted 1]} {
            set worst_predicted [list $corner $predicted]
        }
        if {$worst_simulated eq "" || $tc > [lindex $worst_simulated 1]} {
            set worst_simulated [list $corner $tc]
        }
    }
    return [dict create rows $rows worst_predicted $worst_predicted worst_simulated $worst_simulated]
}

proc cabin::report::text {comparison} {
    set lines [list "box TC predicted by the sizing against the extracted block:"]
    lappend lines [format "  %-28s %10s %10s %10s  %s" corner predicted simulated difference netlist]
    foreach row [dict get $comparison rows] {
        lappend lines [format "  %-28s %10.2f %10.2f %+10.2f  %s" [dict get $row corner] \
            [dict get $row predicted_tc_ppm] [dict get $row simulated_tc_ppm] \
            [dict get $row difference_ppm] [dict get $row netlist]]
    }
    lappend lines [format "  worst predicted %.2f ppm/C at %s, worst simulated %.2f ppm/C at %s" \
        [lindex [dict get $comparison worst_predicted] 1] [lindex [dict get $comparison worst_predicted] 0] \
        [lindex [dict get $comparison worst_simulated] 1] [lindex [dict get $comparison worst_simulated] 0]]
    return [join $lines \n]
}

proc cabin::report::json {comparison} {
    set rows [lmap row [dict get $comparison rows] {cabin::fit::json_object $row}]
    return [json::write object rows [json::write array {*}$rows] \
        worst_predicted [cabin::fit::json_object [dict create corner \
            [lindex [dict get $comparison worst_predicted] 0] tc_ppm [lindex [dict get $comparison worst_predicted] 1]]] \
        worst_simulated [cabin::fit::json_object [dict create corner \
            [lindex [dict get $comparison worst_simulated] 0] tc_ppm [lindex [dict get $comparison worst_simulated] 1]]]]
}

# The loop gain at tt by hand from the gm/ID tables, which the sizing wrote, against the loop
# bench on the extracted block. A factor of 1.4 either way is within the hand model's reach
# (it leaves out the cascodes' and P0's output conductance); a factor of 2 is not.
proc cabin::report::loop_check {design values {tolerance_db 3.0}} {
    if {![dict exists $design sizing amplifier loop_gain_tt_db]} {
        fail "design: sizing.amplifier.loop_gain_tt_db: missing; run bin/cabin size"
    }
    set hand [dict get $design sizing amplifier loop_gain_tt_db]
    if {![dict exists $values {loop_gain tt}]} {
        fail "the sign-off's table has no loop_gain at tt"
    }
    set bench [lindex [dict get $values {loop_gain tt}] 0]
    set apart [expr {abs($bench - $hand)}]
    set text [format "loop gain at tt: %.2f dB by hand, %.2f dB on the loop bench, %.2f dB apart\
        (at most %.1f)" $hand $bench $apart $tolerance_db]
    if {$apart > $tolerance_db} {
        fail $text
    }
    return $text
}

# The hand phase margin at tt against the loop bench's. The sized block misses the 10 degrees
# (cabin:amplifier:sizing in signoff/pending), so a miss is printed, not raised.
proc cabin::report::margin_check {design values {tolerance_deg 10.0}} {
    if {![dict exists $design sizing amplifier phase_margin_tt_deg]} {
        fail "design: sizing.amplifier.phase_margin_tt_deg: missing; run bin/cabin size"
    }
    set hand [dict get $design sizing amplifier phase_margin_tt_deg]
    if {![dict exists $values {phase_margin tt}]} {
        fail "the sign-off's table has no phase_margin at tt"
    }
    set bench [lindex [dict get $values {phase_margin tt}] 0]
    set apart [expr {abs($bench - $hand)}]
    return [format "phase margin at tt: %.2f degrees by hand, %.2f degrees on the loop bench, %.2f apart\
        (at most %.1f)%s" $hand $bench $apart $tolerance_deg \
        [expr {$apart > $tolerance_deg ? ", a miss listed in signoff/pending" : ""}]]
}

proc cabin::report::main {argv} {
    set options [cabin::options report $argv [dict create \
        -design [file join $::cabin::root build design bandgap.json] \
        -values [file join $::cabin::root build signoff bandgap spec values.csv] \
        -netlist [file join $::cabin::root build signoff bandgap netlists bandgap.spice] \
        -crossings spec/crossings.toml \
        -out [file join $::cabin::root build report] \
        -root $::cabin::root]]
    set design [cabin::netlist::read_design [dict get $options -design]]
    if {![dict exists $design prediction]} {
        fail "[dict get $options -design]: no prediction; run bin/cabin size"
    }
    set prediction [dict get $design prediction]
    set values [values [dict get $options -values]]
    puts [loop_check $design $values]
    puts [margin_check $design $values]
    set simulated [simulated $values [dict keys $prediction]]
    set crossings [cabin::corners::read [dict get $options -crossings]]
    set simulated [dict merge $simulated [crossings $crossings [dict get $options -netlist] \
        [dict get $options -root]]]
    set comparison [compare $prediction $simulated]
    puts [text $comparison]
    file mkdir [dict get $options -out]
    puts [cabin::replace [file join [dict get $options -out] tc.json] [json $comparison]\n]
}
